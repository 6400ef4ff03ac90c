# misa-swing tool core

## 1. Design

The tool evaluates a link design from its sizes file over a set of corners and
reduces every figure to its worst case. It renders each bench from the same
Jinja2 template as the sign-off deck under `benches/`, runs the decks through
spicelib's runner and takes the figures from ngspice's printed lines and raw
files. `misa-swing verify` is the first step built on it.

The modules are listed below.

| Module | Contents |
|--------|----------|
| `misa_swing/corners.py` | corner sets read from the kit's `cornerMOSlv.lib` and the locked limits file |
| `misa_swing/templates/` | cell and bench templates, with `batch.j2` for the control block of both forms |
| `misa_swing/benches.py` | renders a bench in its sign-off form or in the tool's form |
| `misa_swing/runner.py` | writes run folders, starts ngspice through spicelib, reads logs and raw files |
| `misa_swing/post.py` | figures of the prbs, hold and psrr benches from their waveforms |
| `misa_swing/aggregate.py` | worst case of each row over corners, with its corner and margin |
| `misa_swing/cli.py` | the `misa-swing` command |
| `misa_swing/dcsweep.py` | DC sweep of the lv device currents for hand sizing |
| `misa_swing/levels.py` | DC level study of a link or of a hold-path deck, at the sign-off corners and three supplies |
| `misa_swing/rxcheck.py` | receiver input thresholds against the held levels, the 20 us long-hold transient and the power-up check |
| `misa_swing/rxstudy.py` | fixed receiver bench and edge timing of the whole link, with a figures file per run |
| `misa_swing/bias.py` | the armed receiver's bias held to the stack it replaced, the CPU of one deck, and vb by hand |
| `misa_swing/revision.py` | the commit that a run report names |
| `misa_swing/waveplot.py` | far-end wire waveforms of verify runs, drawn as a PNG |
| `misa_swing/branches.py` | energy per bit of each supply branch of the link, against the prbs bench |

## 2. Corners

Each corner loads one process section of `cornerMOSlv.lib` (`mos_tt`, `mos_ss`,
`mos_ff`, `mos_sf`, `mos_fs`, or its `_mismatch` section), sets the temperature
and sets `vdd`, `wire_r` and `wire_c`. The sections are read from the kit under
$PDK_ROOT, and a missing section is an error before any deck is written.

The tool knows three corner sets, which are listed below.

| Set | Points | Source |
|-----|--------|--------|
| full | 45: five processes at −40, 27 and 125 °C, each with the low, typical and high wire | built by the tool, named `PROCESS_TEMP_WIRE` (`ss_m40_hi`) |
| signoff | the seven corners of the specification | the `[[corner]]` tables of `signoff/swing_link.limits.toml` |
| search | `ss_cold`, `ff_hot`, `fs_hot`, `sf_cold` | taken from the signoff set |

Every signed-off corner is a point of the full set, and a test holds them equal.

## 3. Decks and runs

A bench template renders in two forms. The sign-off form is a plain deck for
`signoff run`, which supplies the models, temperature, parameters and cells
itself. The tool's form adds the corner's `.lib`, `.temp` and `.param` lines,
every size of the driver and receiver as a global `.param`, and the cell
netlists rendered with those parameters in place of numbers. Its control block
runs the first candidate, then sets each further candidate with `alterparam`
and `reset`, so the corner's models are loaded once per deck. Candidates in one
deck share the wire model, except in the search's decks, where the pi3's
totals at the corner's variant are parameters (`pi3_r`, `pi3_cg`, `pi3_cs`)
stepped with each candidate's sizes. The search forms of the prbs and psrr
benches are described in the sizing document.

Each deck runs in its own folder under the run folder, with a copy of the
kit's `.spiceinit` beside it, PDK=ihp-sg13g2 and OMP_NUM_THREADS=1. spicelib's
`SimRunner` starts as many decks at once as the process may use cores. No run
has a time limit, so the size of a run is set only by its count of decks and
candidates.

Every transient runs with a maximum step of 20 ps (`tran 2p STOP 0 20p`), in
the sign-off form, the tool's form and the search forms alike. Without a
maximum step ngspice limits the step to TSTEP, here 2 ps, and the grd_kick
driver then stalls ngspice at ss_cold. The step is one constant of the bench
renderer (`MAX_STEP_PS`), and a rendered deck with a tran line that lacks it,
gives another step or does not parse is an error before the deck is written.
The idle bench solves only the operating point and has no transient. Verify
runs made before this change ran their transients at the 2 ps step.

The change from 2 ps to 20 ps moved the figures of the first link as listed
below. The figures come from run max_step_signoff, which holds two signoff
runs at commit 7fe75e9, before and after the change, and each row gives the
largest change over every bench, corner and mismatch sample.

| Figures | Largest change | Where | Tolerance |
|---------|----------------|-------|-----------|
| Delays and latency | +15.8 ps (+1.28 %) | prbs, ss_cold mismatch sample 5 | 1.5 % |
| Delays and latency, mean models only | +7.0 ps (+0.64 %) | prbs_drawn, sf_cold | 1.5 % |
| Swings | +0.72 mV | prbs_drawn `swing_max_v`, ff_cold | 1 mV |
| Energy per bit | −0.47 % | prbs, ss_cold mismatch sample 5 | 1 % |
| Supply coefficients | +0.0008 | psrr `step_coeff`, ff_cold | 0.001 |
| Bit errors, bits checked, edges lost | none | every corner and sample | none |
| Idle currents and held wire levels | none | every corner and sample | none |

The sign-off passed the same 9 of 23 spec items in both runs, and the worst
delay went from 1125.8 ps to 1124.6 ps at ss_cold. A transient now holds about
a tenth of the time points (14,603 against 138,800 in the prbs deck at tt).

Every bench deck, in the sign-off, tool and search forms, sets `.options klu`,
so ngspice solves with KLU in place of its default solver (SPARSE 1.3). At
−40 °C the armed receiver's 100-device bias stack makes the default solver fill
in densely, and KLU orders the matrix for less fill-in. Every deck also sets
`.options rshunt=1e14`, a 100 Tohm shunt from each node to ground. At ss_cold
the nodes between off devices, such as those of the driver's clamp stack,
carry only femtoamps, and without the shunt KLU finds no operating point for
some extracted layouts of the link. A rendered deck that does not hold exactly
one of each line is an error before it is written. The figures in the table
below were taken before the shunt was added.

The shunt alone does not make the ss_cold operating point certain. Magic names
the nodes of the extracted link differently from one extraction to the next,
and with some orders of the nodes KLU still finds no operating point. The
prbs, hold and psrr decks therefore set `optran 1 1 1 1n 20u 0`. Where the
operating point fails, ngspice settles the circuit by a transient of 20 us at
full supply in 1 ns steps, longer than the 13.6 us that the receiver's bias
takes at worst (receiver study section 4.3). On three orders of the extracted
link that failed at ss_cold, the drawn prbs deck then gave no bit error and a
delay of 402.7 ps, against 408.7 ps from the operating point of an order that
converged. The idle deck reads currents at the operating point, which a
settling transient does not give (one such run read 39 uA), so it has no
fallback.

The CPU of one deck of the chosen link with each solver and the largest change
of its figures are listed below. The CPU comes from runs `bias_cpu_kept`
(default solver) and `bias_cpu_klu` (KLU), measured as section 3.1 gives. The
figures come from runs `verify_grd_kick_full` (default solver) and
`verify_grd_kick_klu` (KLU, signoff set), whose decks differ only in the solver
line. The sign-off corners are the points tt_27_typ, ss_m40_hi, ss_125_hi,
ff_m40_lo, ff_125_lo, sf_m40_typ and fs_125_typ of the full set, and each change
is the largest over those seven.

| Bench | tt, default s | tt, KLU s | ss_cold, default s | ss_cold, KLU s | Largest change of a figure |
|-------|---------------|-----------|--------------------|----------------|----------------------------|
| prbs  | 84.7          | 64.5      | 223.9              | 76.0           | delay 4.7e-7 ps, swing min 1.2e-10 V, swing max 4.6e-12 V, energy 2.2e-11 pJ, peak 3.1e-11 V, bit errors none |
| hold  | 41.9          | 47.2      | 143.1              | 50.0           | first delay 8.1e-7 ps, pulse delay 8.1e-7 ps, return delay 2.7e-6 ps, bit errors none |
| idle  | 2.5           | 4.9       | 9.6                | 3.8            | idle current, held levels and hold errors none |
| psrr  | 146.8         | 97.9      | 350.2              | 104.9          | step 1.1e-5 and ripple 2.1e-4, both at tt |

The 28 decks took 1,600 s of CPU with KLU against 2,372 s with the default
solver. Some decks took more CPU with KLU, for example idle at tt (4.9 s
against 2.5 s) and hold at tt (47.2 s against 41.9 s), and these runs cannot
tell the solver's share from that of the load beside `bias_cpu_klu`. Only the
psrr deck at tt took time points that differ by more than a millionth (from
22 ns on), and its coefficients moved by well under the 0.001 tolerance of the
supply coefficients above. The receiver currents and wire levels at the
operating point in run `rxstudy_link_armed`, made with the default solver,
agree with the idle bench of `verify_grd_kick_klu` to every printed digit.
That run's delays come from a bench of their own (gear integration, 10 ps
step) and are not compared.

### 3.1 CPU of the chosen link

The CPU of one deck of the chosen link (`design/grd_kick.toml`, with the
rebuilt bias of the receiver study's section 4) was measured at the seven
sign-off corners with `python -m misa_swing.bias cpu --benches
prbs,hold,idle,psrr --corners tt,ss_cold,ss_hot,ff_cold,ff_hot,sf_cold,fs_hot`.
Each deck is the tool's full bench of one candidate and is timed by the
kernel's account of its own ngspice process. Run `bias_cpu_kept` used the
default solver with `--jobs 4` on an otherwise idle machine. Run
`bias_cpu_klu` used KLU with `--jobs 1` beside a sizing search that kept the
other cores busy, so its times may read somewhat high. The tt and ss_cold
figures are those of section 3, and the other five corners are listed below.

| Bench | Default solver s         | KLU s                    |
|-------|--------------------------|--------------------------|
| prbs  | 77.4 to 83.9             | 65.8 to 84.8 (ff_cold)   |
| hold  | 41.5 to 95.2 (sf_cold)   | 41.5 to 55.9 (ff_cold)   |
| idle  | 2.2 to 6.0               | 3.4 to 5.5               |
| psrr  | 111.5 to 206.4 (sf_cold) | 100.0 to 111.6 (sf_cold) |

One prbs deck at ss_cold costs 1.18 times a deck at tt with KLU, and 2.64
times with the default solver. Repeated measurements of the same deck
differed by about a quarter.

A sign-off of this link with the benches and mismatch samples of the present
configuration runs 142 decks: prbs, hold, idle and psrr at the seven corners,
prbs_drawn at the seven corners, psrr_drawn at tt, sf_cold and ff_hot, and 6
prbs and 20 idle mismatch samples at each of ss_cold, ff_hot, sf_cold and
fs_hot. Each deck is costed at the figure of its bench and corner in
`bias_cpu_klu`, a drawn deck as its pi3 bench and a mismatch sample as its
corner's deck. The sum is 4,462 s of CPU, of which the prbs mismatch samples
take 1,681 s and the psrr decks 725 s. With every core kept busy the spec
stage then takes about 560 s (9 min) on 8 cores and about 2,230 s (37 min) on
2, and no deck is longer than 112 s (psrr at sf_cold). The rest of CI took
about 6 min in the last run on 8 cores (pytest 300 s, plus installs from a
warm cache, build, pi3check, DRC, LVS and extraction), so a CI run of this
link is expected to take about 15 min on 8 cores and about 43 min on 2.

Costed in the same way from `bias_cpu_kept`, the default solver gave 6,766 s
of CPU, of which the prbs mismatch samples took 2,771 s and the psrr decks
1,176 s. That is a spec stage of about 850 s (14 min) on 8 cores and 3,380 s
(56 min) on 2, a longest deck of 350 s (psrr at ss_cold), and a CI run of
about 20 min on 8 cores and over 60 min on 2.

These are lower figures, because the sign-off decks run on extracted cells,
which hold more nodes than the schematic decks measured here, and they assume
that signoff runs as many decks at once as there are cores. On 2 cores the
estimate with KLU is within CI's hour, where that with the default solver
exceeded it. Because it is a lower figure, a sign-off of this link on 2 cores
can still need fewer mismatch samples, and any such cut goes on the pending
list with its reason.

## 4. Figures and failures

Each candidate's figures are printed as `misa: NAME = VALUE` lines between a
candidate mark and an end mark, or written to a raw file per candidate that
spicelib reads. The cases below stop the step with an error that names the
deck and the corner.

- ngspice exits with an error, or its log holds a line with "error", "fatal",
  "aborted" or "interrupted"
- a `misa:` line that does not parse, a value that is not a finite number, a
  candidate out of order or the end mark missing
- a figure that the bench must print is missing, or a raw file or trace is
  missing or not finite
- the post-processing cannot read the run, for example because din does not
  follow the pattern or a supply disturbance is not as defined

Verify, the screen, the studies and sign-off stop on every one of these cases.
The sizing search runs the candidates of a failed batch deck once more, each
in a deck of its own with the same settings, and keeps a candidate that fails
there too as unsolved, with ngspice's message. It stops with an error only on
too many unsolved candidates, an unsolved hand point or a failed verify deck,
as section 2 of the sizing search document gives.

A link that simulates cleanly but never switches dout is an infeasible
candidate and not an error. Its bit errors are set to the bits compared and its
delay to no edge (infinity), and the caller goes on. An edge that never reaches
dout also records the delay as no edge.

Besides the figures that rows name, the prbs bench gives the wire delay
`wire_delay_ps`, which the hand sizing of a driver and the screen use. For each
din edge, the wire at the far end (`wire_in`) is read at the edge and at the
end of the bit that the edge starts, and the delay runs from the edge to the
first crossing of the middle of those two values in the edge's sense. The
figure is the worst over every edge of the pattern. It is defined however small
the swing is, and an edge where the wire does not move, or moves the wrong way,
counts in `wire_edges_lost` and sets the figure to no edge. The definition was
held to a first-order RC edge, whose middle is crossed t_d + τ·ln 2 after the
edge (`tests/test_post.py`).

## 5. Worst case

The rows are the `[[spec]]` tables of the locked limits file and of
`signoff/swing_link.toml`. The worst case is the greatest value over the
corners for a max row and the least for a min row, and the first corner wins a
tie. The margin is limit minus value for a max row and value minus limit for a
min row, so it is negative where the row fails. A corner that did not switch
makes the candidate infeasible. The mismatch rows of the sign-off configuration
are not aggregated by the tool, which runs mean models. Nor are the rows on the
psrr bench's `dout` figures (section 6), which only the sign-off decks write.

## 6. Supply attenuation bench

Four copies of the link see the same PRBS7 din, each from its own input buffer.
The reference copy keeps `vdd` steady. The second and third get a 100 mV step up
and down (100 ps edges) in the middle of bit 16, and the fourth 100 MHz ripple
of 100 mV peak to peak from the start of bit 16. The wire is sampled at each
receiver input at the bit ends of the prbs bench, and each disturbed copy is
compared with the reference copy at the same instants. The figures are listed
below.

| Figure | Definition |
|--------|------------|
| `step_coeff` | the worse of the two steps: the largest change over the 32 bit ends after the step, over 100 mV |
| `step_up_coeff`, `step_down_coeff` | the same for each step alone |
| `ripple_coeff` | the largest change over the 64 bit ends after the ripple starts, over 50 mV |

The post-processing checks each applied disturbance against its definition at
every sampling instant (within 2 mV) and fails the run where it differs. The
figures were held to a closed form on a wire held only by a 300 Ω and 100 Ω
divider, which gives 0.25 for both steps and 0.25 times the largest sampled
sine for the ripple (`tests/test_psrr.py`).

The sign-off decks (psrr and psrr_drawn) also write `dout` of every copy, so
that a receiver upset by the supply shows even where the wire recovers. Each
`dout` is read as a fraction of its own copy's `vdd` and sampled as the prbs
bench samples it, mid-bit and one latency after din, with the latency taken
from the 16 preamble bits. The 66 bits after the preamble are compared. An
edge of `dout` counts when it passes from below 30 % of `vdd` to above 70 %, or
back, so a `dout` that sits mid-rail adds no edge. Edges are counted between
the sampling instants of the last preamble bit and of the last bit, and the
din edges over the same span one latency earlier, so a copy that follows din
gives equal counts. The figures are listed below.

| Figure | Definition |
|--------|------------|
| `bits_checked`, `din_edges` | bits compared, and din edges among them |
| `ref_bit_errors`, `up_bit_errors`, `down_bit_errors`, `rip_bit_errors` | bits at each copy's `dout` that differ from the pattern |
| `ref_dout_edges`, `up_dout_edges`, `down_dout_edges`, `rip_dout_edges` | `dout` edges of each copy over the compared bits |
| `ref_extra_edges`, `up_extra_edges`, `down_extra_edges`, `rip_extra_edges` | `dout` edges less din edges of each copy, in absolute value |
| `disturbed_bit_errors` | the greatest bit errors of the up, down and rip copies |
| `disturbed_extra_edges` | the greatest extra edges of the up, down and rip copies |

The reference copy's figures do not enter the worst case, because the prbs
bench already holds the undisturbed link. The tool's forms of the bench write
no `dout` and give only the coefficients.

## 7. verify

`misa-swing verify` runs the prbs, idle, hold and psrr benches at every corner
of a set on the design in a sizes file, at schematic level with the π3 wire of
each corner's variant. It prints the worst case of each row, its corner and its
margin, and writes `runs/NAME/report.md` with the command, the commit, the
count of simulations and their CPU time. Its options are listed below.

| Option | Default | Use |
|--------|---------|-----|
| `--sizes` | `design/sizes.toml` | the design |
| `--name` | `verify` | the run folder under `runs/` |
| `--corners` | `full` | `full`, `signoff` or `search` |
| `--benches` | `prbs,idle,hold,psrr` | a subset of the benches |
| `--jobs` | the cores the process may use | decks at once |

The driver of the sizes file is rendered from the template its `topology`
names (`ddc` or `mj`, under `misa_swing/templates/drivers/`), so a baseline
runs through `misa-swing verify` as the first link does. The per-corner table of the report gives the
wire's held levels at the idle bench's operating point beside the prbs figures.

The prbs bench also gives `peak_v`, the highest level of `wire_in` over the
compared bits. The per-corner table lists it, and a line under the worst-case
table gives its greatest value and that corner. No row limits it, because the
swing rows sample the wire only at bit ends.

The command exits with 0 when every measured binding row passes, 1 when one
fails and 2 when the step stops with an error.

## 8. Receiver study

`python -m misa_swing.rxstudy` has two steps. The `bench` step drives
`swing_rx` of a sizes file from a fixed input, so that receiver schemes are
compared on the same edges. The `link` step times the whole link of the sizes
file with the same patterns. Both take the options listed below.

| Option | Default | Use |
|--------|---------|-----|
| `--sizes` | `design/grd.toml` | the design |
| `--name` | `rxstudy_bench` or `rxstudy_link` | the run folder under `runs/` |
| `--corners` | the seven sign-off corners | a comma-separated subset |
| `--runs` | `runs` | the folder that holds the run folders |

The bench source is ideal, with 30 ps edges between 0 and the held high level
V_H of the own driver at the corner (run `grd_levels`). It drives the pi3 wire
of the corner's variant through 250 Ω, which stands in for the driver's
output. The link step runs swing_drv, the pi3 wire and swing_rx behind the
input buffer of the benches. In both steps the receiver has its own supply
source and dout drives 20 fF.

Each corner runs one deck held low and one held high, with 1 ns bits. Each
deck starts from the DC operating point with the input at its first level,
which is the state after a hold of any length. The timed edges are listed
below.

| Edge | Where |
|------|-------|
| rise after hold low | first edge of the deck held low |
| fall after hold high | first edge of the deck held high |
| rise after single 0 | the return to 1 after one 0 bit in a run of five 1s |
| fall after single 1 | the return to 0 after one 1 bit in a run of five 0s |
| PRBS worst rise and fall | the slowest edge of each sense over 40 bits of PRBS7, in the deck held low |

A delay runs from wire_in at V_H / 2 (bench) or din at vdd / 2 (link) to the
dout crossing of vdd / 2 in the same sense. dout is searched only up to the
next input edge of that sense, and an edge without a dout edge reads "no
edge". The link step also gives the delay from din to wire_in at its own
mid-swing, defined as the prbs bench's wire delay, and the receiver's supply
current at the operating point. The bench step gives the receiver's supply
current and the current it draws from the wire at the operating point with
the input held at 0 and at V_H. It also steps the source to each level, holds
it for 20 us with a 10 ns maximum step, and reads the supply current at the
end and whether dout keeps the bit of that level (kept or lost). Every deck
integrates with gear, because the trapezoidal rule rings at the long steps of
the hold.

Each step writes `runs/NAME/figures.json` with every figure of every corner,
then reads it back with `load_figures`, which fails on a missing or garbled
figure, and renders `report.md` from it. A deck that fails or a figure that
cannot be read stops the step and leaves no figures file. The command exits
with 0 when every delay is within 350 ps and no bit is lost, 1 when a figure
misses that, and 2 when a check could not run.

`tests/test_rxstudy.py` holds the bench at tt to four checks. The delay after
a hold low agrees with a deck that runs that edge alone within 10 %. The
rising threshold of a DC sweep of the source agrees with a 2 ms ramp within
20 mV. Levels held 10 mV above and below that threshold are kept and lost.
The supply current at the operating point agrees with the end of the 20 us
hold within 10 % in both states.

## 9. Idle bench

The idle bench solves two links at the DC operating point, one with din held
high and one with din held low. The driver and the receiver of each link are
fed from their own supply sources, so that their currents read apart. The
figures are listed below.

| Figure | Definition |
|--------|------------|
| `current_ua` | the greater of `current_high_ua` and `current_low_ua` (row idle_current) |
| `current_high_ua`, `current_low_ua` | supply current of the driver and the receiver together, din held high or low |
| `drv_current_high_ua`, `drv_current_low_ua` | the driver's part of that current |
| `rx_current_high_ua`, `rx_current_low_ua` | the receiver's part of that current |
| `hold_errors` | held bits with dout on the wrong side of vdd / 2 (row hold_errors) |
| `wire_high_v`, `wire_low_v` | wire_in of each link |

After the figures the bench runs `print allv`, which lists the DC voltage of
every node of the deck as `xrxh.vb = 4.496258e-01`. The nodes of the driver
and the receiver are those under `xdrvh` and `xrxh` (din held high) and
`xdrvl` and `xrxl` (din held low). Lines ending in `#gp`, `#si` or `#noi` are
internal nodes of the kit's transistor model. The print does not name any
node, so it holds on the extracted netlists of the sign-off run as well as on
the tool's schematic netlists, and the same lines appear in the `run.log` of
each. The tool's runner reads only `misa:` lines. The sign-off run reads a
line as a figure only where its name has no instance path, so the top-level
nodes (`dout_h`, `wirein_l` and the like) are recorded as figures that no row
names, and the nodes inside the cells are not.

## 10. Hold bench

Four links start from the DC operating point, which is the state after a hold
of any length, and then get the bits listed below, each 1 ns long.

| Case | Held din | Bits after the hold |
|------|----------|---------------------|
| high | 1 | one 0 bit, then 32 bits of PRBS7 |
| low | 0 | one 1 bit, then 32 bits of PRBS7 |
| high_zero | 1 | one 0 bit, then 1 to the end of the run |
| low_one | 0 | one 1 bit, then 0 to the end of the run |

Every bit is sampled at dout half a bit after its start plus the case's
latency, which is the median delay of its edges and at most three bits. A
delay runs from din at vdd / 2 to the next dout crossing of vdd / 2 in the
same sense. The figures are listed below.

| Figure | Definition |
|--------|------------|
| `first_bit_errors` | bits sampled wrong over all four cases (row hold_first_errors) |
| `first_delay_ps` | delay of the first edge after the hold, the worst of the four cases (row hold_first_delay) |
| `pulse_bit_errors` | bits sampled wrong in high_zero and low_one |
| `pulse_delay_ps` | delay of the first edge, the worse of high_zero and low_one |
| `pulse_return_delay_ps` | delay of the edge back to the held level, the worse of high_zero and low_one |

An edge that never reaches dout reads as no edge in the tool. The sign-off
form prints its delay to the end of the run instead, which is far above the
350 ps limit. Note that the first edge of high_zero is the same edge as that
of high after the same hold, and low starts with the same single 1 bit as
low_one because PRBS7 begins with six zeros. The return edge of high_zero,
a rise after one 0 bit that ends a long high hold, is in no other case.

## 11. Power-up check

`python -m misa_swing.rxcheck powerup` powers up the whole link of a sizes
file at the seven sign-off corners. Its options, which the `thresholds` and
`longhold` steps share, are listed below.

| Option | Default | Use |
|--------|---------|-----|
| `--sizes` | `design/grd.toml` | the design |
| `--name` | `grd_powerup` | the run folder under `runs/` |
| `--runs` | `runs` | the folder that holds the run folders |
| `--jobs` | 4 | ngspice runs at once, at most the cores the process may use |

The bench contains the input buffer of the hold bench, swing_drv, the pi3
wire of the corner's variant, swing_rx and 20 fF on dout. vdd ramps from 0 to
1.2 V in 1 us and is then held for 20 us. The buffer runs from vdd and its
input is tied to vdd (din held high) or to 0 (din held low), so din follows
the supply. The driver and the receiver take their supply through 0 V
sources, which read their currents apart. Each deck solves the DC operating
point at the full supply first, then runs the transient from 0 V with a
10 ns maximum step and gear integration, because the trapezoidal rule rings at
the long steps of the hold. The figures of each corner and held level are
listed below.

| Figure | Definition |
|--------|------------|
| dout at end | dout at 21 us against vdd / 2 |
| dout held after | time after vdd reaches 1.2 V from which dout stays at the held level |
| Total and receiver current | current into the driver and the receiver together, and into the receiver alone, at 21 us |
| vb settles | time after vdd reaches 1.2 V until the receiver's bias node `xrx.vb` stays within 5 mV of its value at the DC operating point, "no bias node" for a receiver without `vb` |

A run passes when dout ends at the held level, the DC operating point holds
it too, both currents at the end are at most 1 uA and vb settles within the
run. A vb that is still outside the band at the end of the run fails the
corner. The step writes `runs/NAME/report.md` and exits with 0 when every run
passes, 1 when one fails and 2 when a run could not be simulated or read.

## 12. Screen

`misa-swing screen` ranks the factors of the architecture's screen by their
effect on the link's delay and energy. The design is pyDOE3's 12-run
Plackett-Burman matrix over 11 columns (`pbdesign(11)`), folded over to 24
runs by appending its negation, so that main effects are clear of two-factor
interactions. The first seven columns carry the factors below and the last
four are dummies.

| Factor | Low | High | Centre | How it reaches the deck |
|--------|-----|------|--------|-------------------------|
| supply | 1.08 V | 1.32 V | 1.2 V | `.param vdd`, the supply of the driver, the receiver and the input buffer |
| corner | ss | ff | tt | `mos_ss` or `mos_ff` of `cornerMOSlv.lib` |
| mismatch | none | one sample | none | the section's `_mismatch` form, with `.options seed=N` in every deck |
| temperature | −40 °C | 125 °C | 27 °C | `.temp` |
| width | 0.9 | 1.1 | 1 | the drawn width in the kit's rules: R as 1/w, area term as w, fringe per edge unchanged |
| spacing | 0.9 | 1.1 | 1 | the drawn spacing in the kit's rules: sidewall coupling and fringe shielding |
| thickness | 0.9 | 1.1 | 1 | R divided by the factor and sidewall coupling multiplied by it, of the metal's thickness in the kit's ITF file |

The wire factors change the pi3 model through `misa_swing.wire.Scale`, and the
floor at the isolated wire's capacitance applies as for any wire; the model
file of each run states its scale. Every run uses the typical wire variant.
The seed is the same in every deck, so each run with mismatch draws the same
sample, and the mismatch factor compares the mean models with that sample.

Each run is one prbs deck through the batched runner. The responses are the
wire delay (`prbs.wire_delay_ps`, din at 50 % to the far end crossing the
middle of its own swing, worst edge) and the energy per bit
(`prbs.energy_pj`), with the swing, the delay to dout and the bit errors
reported beside them. A run whose wire misses a din edge, or whose figures
lack a response or hold a garbled one, stops the screen with an error naming
the run. A run where dout does not switch is kept, because both responses
are still defined.

The main effect of a column is the mean response at its high level less the
mean at its low level. Lenth's pseudo standard error is taken over the 23
contrasts of the folded design (the 11 columns, the fold column and the 11
fold-by-column contrasts): s0 = 1.5 median|c|, PSE = 1.5 median of the |c|
below 2.5 s0, with d = 23 / 3 degrees of freedom. The margin of error is the t
quantile at 0.975 times PSE, and the simultaneous margin the t quantile at
(1 + 0.95^(1/23)) / 2 times PSE. The factors are ranked by the magnitude of
their effect, and a tie keeps the order of the table above.

The top-ranked factor of each response is then moved alone between its levels
with every other factor at its centre, in two more runs. The check agrees
when the direct difference has the screen effect's sign and lies within 30 %
of it. The command writes `runs/NAME/report.md` and `runs/NAME/screen.json`
and exits with 0 when both checks agree, 1 when one misses and 2 when the
screen stops with an error. Its options are listed below.

| Option | Default | Use |
|--------|---------|-----|
| `--sizes` | `design/mj_hand.toml` | the design |
| `--name` | `screen` | the run folder under `runs/` |
| `--seed` | 1 | ngspice's seed in every deck |
| `--rows` | all 24 | a comma-separated subset of runs, simulated with no fit and no direct pair |
| `--jobs` | the cores the process may use | decks at once |

`misa-swing screen-plot FIGURES PNG` draws the effects of every column of
both responses from a run's `screen.json` as bars, with the margin of error
and the simultaneous margin as lines.

## 13. Energy by supply branch

`python -m misa_swing.branches SIZES --name NAME` splits the energy per bit of
the prbs bench by supply branch at one sign-off corner. The driver and receiver
are rendered with literal sizes, and the driver's named devices are moved to
a net of their own. Every terminal of such a device on `vdd` moves, the bulk
included, so each branch also carries its devices' junction and well currents.
The other driver devices on `vdd` are the driver logic. The branch deck is the
prbs deck of the tool with one source at `vdd` per branch, and the input
buffer keeps its own supply. The branches of each driver topology are listed
below.

| Topology | Branches apart from the driver logic |
|----------|--------------------------------------|
| `grd_kick` | kick (`XMPKK`), hold (`XMPS`, `XMPK`) |
| `ddc` | output (`XMNU`) |
| `mj` | output (`XMNU`, `XMPB`) |
| `fullswing` | output (`XMP2`) |

The whole receiver is one branch. A topology with no entry, a named device that
is missing from the cell or has no terminal on `vdd`, or a cell line that is not
a kit device stops the command. Each branch's energy is taken over the compared
bits of the prbs figures, and the report holds the sum against `energy_pj` of
the normal prbs deck, run beside it at the same corner. The options are listed
below.

| Option | Default | Use |
|--------|---------|-----|
| `--corner` | `tt` | a sign-off corner |
| `--name` | none | the run folder under `runs/` |
| `--search` | off | both decks in the 48-bit search form of the prbs bench |
| `--jobs` | 2 | decks at once |
