# Sizing search

## 1. Design

`misa-swing size` searches the sizes of the link over the driver topologies
of the search-space file `design/search.toml`. For each topology the file names
a base sizes file, the bounds of every driver width, the receiver's template
and the receiver widths that are searched, and the corner of its supply
attenuation deck. One wire table is shared by every topology. The topologies
in the file are listed below.

| Topology | Base sizes | Receiver | Receiver searched | psrr corner |
|----------|-----------|----------|-------------------|-------------|
| ddc | `design/first_link.toml` | inverter | input and output widths | sf_cold |
| mj | `design/mj_hand.toml` | inverter | input and output widths | ff_hot |
| grd_kick | `design/grd_kick.toml` | armed | set, reset, restore, invert, rise and fall widths and the bias source | ss_hot |
| fullswing (reference) | `design/fullswing.toml` | inverter | input and output widths | tt |

Driver and receiver widths run from about half to three times the hand
width, never under 0.15 um a finger. The armed receiver's bias current is
searched as the width of its source PMOS, from the hand width of 0.3 um
(two fingers at the 0.15 um minimum) to 0.9 um. grd_kick's kick, clamp,
switch and window devices are searched with the rest of its driver, because
they set how far the wire overshoots on a rising edge.

The full-swing reference `fullswing` is two inverters on each side of the
wire (`misa_swing/templates/drivers/fullswing.spice.j2` and the inverter
receiver), with no diode-connected device. It stands for the circuit the
low-swing link must beat in energy. Its wire swings 1.2 V and follows vdd, so
it can never meet the swing rows or the supply coefficient (design review,
finding 27). It is held only to bit_errors, data_rate, delay, idle_current and
hold_errors, with the same 5 % margin as the other topologies. Its swing_min,
swing_max, energy and psrr_step are still measured, printed in the report and
marked as not held. The reference is never the winner, never the leading
topology of NSGA-II and never given the 45-corner verify. Its hand point is
in the timed batch, so a reference that ngspice cannot solve stops the run
like any other hand point. The wire metal is one of Metal3, Metal4, Metal5 and
TopMetal1. Its width is searched as a factor of 1 to 4 of the metal's least
width, which is 0.4 um on Metal3 to Metal5 (design-review finding 12, above
the kit's 0.2 um) and 1.64 um on TopMetal1 (TM1.a). The spacing runs from
0.5 um to 3 um, and on TopMetal1 a spacing under 1.64 um (TM1.b) is raised to
it.

## 2. Evaluation of a candidate

Every candidate is judged on the benches below, each at schematic level with
the pi3 wire of the corner's variant.

| Bench | Corners | Figures |
|-------|---------|---------|
| prbs, 48 bits | ss_cold (high-RC wire), ff_hot (low-RC wire), fs_hot, sf_cold | bit errors, swing, delay, energy, wire delay |
| idle | the same four | idle current, held bits |
| psrr, step only | tt and the topology's psrr corner | step coefficient |

The 48-bit pattern holds PRBS7's longest run of ones and of zeros and the
transition after each. The step-only psrr deck has the reference link and the
links stepped up and down, over about 50 bits. Candidates that render the
same cells share a deck at each corner, which loads the corner's models once
and steps through them with `alterparam`, and each candidate's wire reaches
its pi3 model through parameters of the deck. The decks of all three benches
run as one batch, started slowest first (prbs, then psrr, then idle, ss_cold
first in each), so that no core waits for the slowest deck of one bench
before the next bench starts. Only the timed batch runs each bench on its own,
because it measures the CPU of each. Every deck solves with KLU, as the
verify and sign-off decks do (tool description, section 3).

Each figure is reduced to its worst case over the corners. The objectives are
the worst-case energy per bit and the worst-case delay, both minimised. The
wire's peak level at the receiver's input over the compared bits (`peak_v`,
greatest over the corners) is kept with every point and printed in the report
beside the rows. It is never a constraint, because the swing rows sample the
wire only at bit ends and the grd_kick driver drives the far end close to
vdd inside every rising bit. Every
binding row that the search measures is a constraint, with its margin as the
value. The rows the search cannot measure are listed in each report (the bits
checked, because the search pattern is shorter, and the ripple coefficient,
because the search deck has no ripple link). A candidate whose dout never
switches is infeasible, with its bit errors at the bits checked and its delay
as no edge.

A candidate that ngspice cannot solve (no operating point, a time step too
small, or any other failure of its batch deck) is run once more in a deck of
its own. That deck is written with exactly the settings of the batch deck,
which are those of the verify and sign-off decks: the same options and the
same 20 ps maximum step, with no other integration method or tolerance. The
rerun therefore separates an effect of the batch and can never make feasible
a point that verify and sign-off cannot solve (design-review finding 28). A
candidate that fails alone too is unsolved. Each of its constraints is an
infinite shortfall, it is on no Pareto front and is never a finalist or the
winner, and ngspice's message is kept with it in the points file and in the
report, whose header counts such candidates. A rerun that fails with a
missing or unreadable message is unsolved in the same way.

The search stops with an error in the cases below, because the benches are
then more likely at fault than the candidates.

| Case | Stops when |
|------|------------|
| candidates 1 to 40 | more than 4 are unsolved |
| candidates from the 41st on | more than 10 % of them are unsolved |
| hand point of a topology in the timed batch | it is unsolved |
| 45-corner verify of a final point | any deck fails |
| deck that cannot be written | always |

Candidates are counted in the order they were evaluated, the timed batch
first, and an NSGA-II candidate that takes an earlier outcome is not counted
again. The counts are checked after every batch, and a stopped run that is
resumed stops again before it simulates. Note that one unsolved candidate
among the 41st to the 49th already exceeds 10 % of the candidates after the
40th, so the search stops there. An unsolved hand point leaves no timed batch
behind, and a resumed run times the batch again.

## 3. Search

Optuna's multi-objective TPE sampler with a fixed seed explores the
low-swing topologies, which are one categorical variable. The constraints
reach the sampler as each row's shortfall over its limit. The full-swing
reference is then explored in a study of its own, with its own count of
trials (`reference_trials`, 40 by default), so that it takes none of the
low-swing topologies' trials. In one shared study the sampler gave it most of
them, because it alone met its rows from the start (section 7). Both studies
are kept in one journal file in the run folder. pymoo's NSGA-II then refines the leading
topology, and its first population is that topology's best points, filled
with seeded uniform draws. The leading topology is that of the least-energy
point within 5 % of every limit, else of the least-violating point, taken over
every point judged so far (the timed batch and the Optuna trials), the
reference excepted. Its state is saved after every generation.

A stopped run is resumed by the same command. The trial count is a total,
trials left running at the stop are marked failed and asked again with their
own parameters, NSGA-II restarts from its last saved generation, and each
resume point is recorded in the report. A resumed search does not repeat the
samples of an uninterrupted one.

The winner is the feasible point with the least worst-case energy whose every
margin is at least 5 % of its limit (a zero limit must be met exactly). The
least-energy such points on the Pareto front are verified over the 45
corners, one after another, until five pass or none is left, and a point that
fails there is set back as infeasible. Each verify result is kept in the run
folder (`verified.jsonl`), so a resumed run does not verify a point again.
The winner is written to `runs/NAME/winner.toml`. Only a run over every
topology of the space with the default objective also writes it to
`design/winner.toml`, whose `[source]` names the run, the commit and the
point. A run over a subset of the topologies or with `--objective` never
writes into `design/` (design review, finding 30). `design/sizes.toml` is
written by hand from the winner once the winner's topologies have layout
scripts (the signed-off link document), so that layout and LVS never meet a
topology with no layout script. When no point meets every row, the run
ends with an error that names the least-violating point of each topology and
its violated rows, and the report is still written.

The report names every binding row the search leaves out with its reason,
names the rows the reference is not held to with its figures for them, and
sets the winner's and each topology's best worst-case energy and delay
against the reference's as ratios. It states whether any diode topology lies
below the reference's front at the delay limit. Its plot has the delay on a
log axis, the 350 ps and 0.3 pJ limits drawn and each topology's front as a
step line, the reference's dashed.

Before the search, a timed batch of eight candidates (each topology's hand
point, then seeded draws) measures the CPU per candidate of each bench, and
the report gives it with the CPU the whole search is expected to take.

The options are listed below.

| Option | Default | Use |
|--------|---------|-----|
| `--space` | `design/search.toml` | the search space |
| `--name` | `size` | the run folder under `runs/` |
| `--topologies` | every one of the space | a comma-separated subset |
| `--trials` | 120 | Optuna trials in all over the low-swing topologies |
| `--reference-trials` | 40 | Optuna trials of the full-swing reference, in its own study |
| `--generations`, `--population` | 8, 24 | NSGA-II budget |
| `--seed` | 1 | seed of both samplers |
| `--batch` | 8 | candidates evaluated together |
| `--objective` | none | a sizes file whose `[objective]` table the MJ reproduction uses |
| `--finalists` | 5 | final points that must pass the 45-corner verify (0: no verify) |
| `--jobs` | the cores the process may use | decks at once |

## 4. CPU per bench

The timed batch of the short search (eight candidates: the three hand
points, then five seeded draws) measured the CPU per candidate of each bench
below, summed over the bench's corners and averaged over the topologies.

| Bench | CPU s per candidate |
|-------|---------------------|
| prbs, 48 bits, four corners | 80.7 |
| idle, four corners | 16.8 |
| psrr, step only, two corners | 51.6 |

The average hides a spread of about 30 between the topologies. One hand
point alone costs about 13 s (ddc), 20 s (mj) and 584 s (grd_kick, run of
`misa_swing.evaluate` on its hand point at jobs 3), because the kick-and-clamp
driver forces short time steps at ss_cold and ss_hot. From the average, the
72 candidates of the short search were expected to take 2.98 CPU hours. A
search that refines grd_kick costs about ten times more a candidate than one
that refines MJ, so the full budget of 312 candidates over the three
topologies must be restated from the topology that leads.

## 5. Short search (run size_short)

The short search ran 24 Optuna trials and 2 NSGA-II generations of 24
over ddc, mj and grd_kick. Its timed batch ran at commit f45ea79, and the run
was then stopped and resumed at commit 6a8a760 to give the finalists' verify
a maximum time step (section 3). Its report is `runs/size_short/report.md`;
the CPU of the batch in flight at the stop is not in its totals. The run
ended with no point that meets every row with 5 % to spare, and its best
point of each topology is listed below.

| Topology | Point | Energy pJ | Delay ps | Rows that bind |
|----------|-------|-----------|----------|----------------|
| ddc | optuna 31 | 0.0947 | 760.8 | swing_min 0.179 V, swing_max 0.850 V, delay, psrr_step 0.967 |
| mj | nsga2 2.10 | 0.1112 | 398.2 | swing_max 0.763 V, delay, psrr_step |
| grd_kick | timing 2 (the hand point) | 0.2388 | 332.9 | none violated; swing_max (0.639 V against 0.65 V) and delay (17 ps to spare) are inside 5 % |

As the issue expected, neither DDC nor MJ meets the supply coefficient: the
DDC's step coefficient lies between 0.927 and 0.967 over its 8 points and
MJ's between 0.662 and 0.924 over its 66 points, against the limit of 0.3. The
hand point of grd_kick, the receiver study's choice, meets every row measured
at the four search corners, which no searched point of grd_kick did.

The run showed three faults of the search, which were mended after it (the
report was written by the search as it stood at commit 6a8a760):

- The data_rate row has a margin of zero by construction, so no point could
  ever be within 5 % of every limit. It is now met exactly.
- The resumed Optuna sampler, seeded afresh, drew its first eight random
  trials again, so trials 16 to 23 repeated trials 8 to 15. A resumed
  study's sampler is now seeded with the seed plus the trials it holds.
- NSGA-II simulated its seeded first population again (for example nsga2 1.4
  repeats timing 1). A candidate already judged now takes its earlier outcome.

NSGA-II refined mj in that run, because the leading topology is taken from
the Optuna trials, and no grd_kick trial came as close as MJ's least-violating
trial.

## 6. Second short search, stopped

The same short search was run again from the start with the mended search
(commit d5a7803, `--finalists 0`). It stopped in its third batch of Optuna
trials, after 8 timed candidates and 16 trials, because ngspice could not
find the operating point of one grd_kick candidate at ss_cold ("Transient op
failed, timestep too small"). A deck error then stopped the search
(design-review finding 5), so the run wrote no report and none is kept. The
candidate has a 25.9 um kick PMOS, a 25.2 um clamp, a 27.7 um switch and a
35.2 um pull-down (hand point 16, 20, 16 and 20 um), a 0.27 um hold device
(0.15 um) and a wire of 172.7 ohm at the typical variant; its deck is
`batch004/prbs/ss_cold_group0_part0`, third candidate. Its timed batch measured 80.9 s, 19.8 s and 55.5 s of
CPU per candidate for prbs, idle and psrr, close to the first run's.

Such a candidate is now run alone and kept as unsolved (section 2), so one
unsolvable corner of grd_kick's space no longer ends the run. The search still
stops where such candidates pass the counts of section 2. Narrower bounds on
the kick and clamp devices, worked out from the driver's operating point, or
an operating-point aid in every deck (for example `.nodeset` from the
driver's held state) would make fewer candidates unsolved. Neither is built,
and the candidate above has not been run again.

## 7. First start of the full search, stopped

The full search was first started at commit d1d7dfd (`misa-swing size --name
size_full --jobs 7`), with the reference as a fourth topology of the one
Optuna study, the default solver and one batch per bench. It was stopped
during its first NSGA-II generation, and its folder is not kept, so the
figures below are those its points file held at the stop.

| Figure | Value |
|--------|-------|
| CPU per candidate in the timed batch | prbs 27.6 s, idle 5.3 s, psrr 36.6 s |
| Optuna trials by topology | fullswing 91, mj 11, grd_kick 9, ddc 9 (120 in all) |
| CPU of the timed batch and the trials | 3519 s |
| first NSGA-II generation on grd_kick | over 25 min of wall time, not finished |

Three faults were mended before the search was started again (section 8):

- The sampler gave the reference 91 of the 120 trials, because it alone met
  its rows from the start, so the low-swing topologies had 29 between them.
  The reference now has a study of its own.
- One batch per bench left most cores idle behind each bench's slowest decks
  (an idle deck at ss_cold that ngspice solved only alone, after 6 min, held
  the whole generation). Every deck now runs in one batch, slowest first.
- At ss_cold the default solver spends most of a grd_kick deck's CPU on the
  dense fill-in of its matrix. Every bench now solves with KLU, which gives
  the same figures for less CPU (tool description, section 3).

## 8. Full search (run size_full)

The full search ran over ddc, mj and grd_kick with the default budget (120
Optuna trials, 8 NSGA-II generations of 24) and the full-swing reference's 40
trials in its own study, after its timed batch of eight (`misa-swing size
--name size_full --jobs 8`, commit 6e2b392). Its figures below are read from
the run's points file. Its first 45-corner verify (nsga2 8.5) ran every deck
and then stopped the run with an error, because the verify judged every link
row, the crosstalk, qcrit and drawn rows included, which its benches do not
measure. The verify now judges the rows its four benches measure (commit
4c6237a, `test_full_verify_judges_only_the_rows_its_benches_measure`), and
the run was resumed with the same command, which took every search phase from
its files and started that verify again. nsga2 8.5 and nsga2 8.23 then
passed. The verify of nsga2 5.14 stopped the run a second time, because its
hold deck at ss_m40_lo found no transient operating point with KLU and an
unsolved verify deck stopped the whole run. Such a deck now fails its point,
whose note names the deck, and the run goes on to the next final point
(commit b942af9,
`test_failing_verify_deck_fails_the_point_and_the_run_goes_on`). The run was
resumed again with the same command at commit b942af9, at nice 15 beside the
sign-off work, and nsga2 5.14 is recorded as failed. Between that resume and commit
c5e7bec the idle decks of the verify were rendered without KLU, and the
verify decks written in that time solved their operating point with
ngspice's default solver; an idle operating point is the same either way
where both converge. The state of the run at the end of the session is given in
section 10.

The counts and cost of the search are listed below.

| Figure | Value |
|--------|-------|
| candidates | 360 (8 timed, 120 Optuna, 40 reference, 192 NSGA-II) |
| Optuna trials by topology | mj 71, grd_kick 39, ddc 10 |
| leading topology | grd_kick (192 NSGA-II candidates) |
| unsolved candidates | 13 of 360 (none of the first 40, 13 of the 296 after them, 4.4 %), every one grd_kick at ss_cold |
| CPU per candidate in the timed batch | prbs 19.2 s, idle 5.6 s, psrr 33.0 s |
| expected and measured CPU, search phases | 20,363 s and 51,459 s (3,581 decks' candidates) |
| wall time, search phases | 2 h 13 min on 8 cores |

The measured CPU is 2.5 times the expected, because the timed batch averages
over the topologies and NSGA-II refines grd_kick, the costliest of them. Of the
13 unsolved candidates, 9 found no operating point in the idle deck and 4 no
transient operating point in the prbs deck, each at ss_cold and each again
alone. No operating-point aid is built.

The best point of each topology at the four search corners is listed below. A
best point is the least-energy point within 5 % of every held row, else the
least-violating point.

| Topology | Point | Energy pJ | Delay ps | Peak V | Energy to reference | Rows violated |
|----------|-------|-----------|----------|--------|---------------------|---------------|
| grd_kick | nsga2 8.5 | 0.2256 | 326.1 | 1.139 | 2.12 | none, within 5 % of every row |
| ddc | optuna 84 | 0.0963 | 961.4 | 0.981 | 0.91 | swing_min, swing_max, delay, psrr_step |
| mj | optuna 63 | 0.1145 | 418.5 | 0.943 | 1.08 | swing_max, delay, psrr_step |
| fullswing (reference) | reference 32 | 0.1063 | 313.5 | 1.220 | 1.00 | none of its five rows |

No low-swing topology lies below the reference's front at the 350 ps delay
limit. The reference takes 0.1063 pJ there and grd_kick, the only low-swing
topology with a point within 5 % of every row, takes 0.2256 pJ, 2.12 times as
much. DDC and MJ spend less than the reference but miss the delay and the
supply coefficient at every point, as in the short search. Seven grd_kick
points came within 5 % of every row (0.2256 to 0.2517 pJ), all from NSGA-II,
and none of them below 0.22 pJ. The hand point of grd_kick (0.2389 pJ) is
within 5 % of swing_max and delay only. The reference's best point swings
1.198 V at least and 1.201 V at most, has a step coefficient of 1.004 and a
peak of 1.220 V, the rows it is not held to.

The first final point, nsga2 8.5, passed every binding row that the verify
measures over the 45 corners (run size_full, `verified.jsonl`). Its worst
cases below were read from that verify's decks with the project's own
post-processing and aggregation, because the run had not written its report
when the session ended.

| Row | Worst | Corner | Margin |
|-----|-------|--------|--------|
| bit_errors | 0 | every corner | 0 |
| bits_checked | 254 | every corner | 0 |
| swing_min | 0.3772 V | ff_125_lo | 27.2 mV |
| swing_max | 0.6106 V | ss_m40_hi | 39.4 mV |
| delay | 341.2 ps | ss_125_hi | 8.8 ps |
| energy | 0.2349 pJ | ff_125_hi | 0.065 pJ |
| psrr_step | 0.167 | ss_27_lo | 0.133 |
| psrr_ripple | 0.144 | ss_27_lo | 0.156 |
| idle_current | 0.857 uA | ff_125_lo | 0.143 uA |
| hold_errors, hold_first_errors | 0 | every corner | 0 |
| hold_first_delay | 341.2 ps | ss_125_hi | 8.8 ps |

Its energy over the 45 corners is 0.211 to 0.235 pJ and its greatest far-end
peak 1.170 V (sf_m40_lo). The delay keeps 2.5 % of its limit over the full
set, less than the 5 % it keeps at the search corners, and the worst
delay moves from ss_cold to ss_125_hi, a corner the search does not run.

The first NSGA-II population was the 24 best grd_kick points already judged.
The search as run compared Optuna's stepped floats with rounding noise
(0.8200000000000001) against NSGA-II's snapped ones, so it simulated 23 of
them again. Known candidates are matched after rounding since commit ba66cce.

## 9. Energy by supply branch

`python -m misa_swing.branches` puts the kick, the hold and the rest of the
driver (its logic) and the receiver each on a source of its own in the prbs
bench at tt and sets the sum against the normal bench (tool description,
section 13). The chosen link (`design/grd_kick.toml`, run branches_grd_kick)
and the least-energy point of the full search within 5 % of every row
(nsga2 8.5, run branches_nsga2_8_5) are listed below.

| Branch | Chosen link, pJ | nsga2 8.5, pJ |
|--------|-----------------|---------------|
| kick (`XMPKK`) | 0.10317 | 0.09633 |
| hold (`XMPS`, `XMPK`) | 0.00007 | 0.00008 |
| driver logic | 0.06236 | 0.05677 |
| receiver, with the 20 fF on dout | 0.06697 | 0.06678 |
| sum of the branches | 0.23257 | 0.21996 |
| prbs bench, energy_pj | 0.23257 | 0.21996 |

Each sum equals the bench's figure to the five digits shown. The kick takes
44 % of the energy in both. The search's point spends 0.013 pJ less at tt,
in the kick (0.007 pJ) and the driver logic (0.006 pJ). It has a smaller
pull-down (16.45 um against 20 um) and kick gate (2.88 um against 4 um), a
wire of 1.45 um on Metal3 in place of 0.5 um, and its far end peaks lower at
tt (1.075 V against the chosen link's 1.128 V). These runs do not separate
the share of each change. Its receiver draws the same energy, although its
set device is 11.0 um in place of 16 um. The
full-swing reference's whole link at its best point draws 0.1063 pJ at its
worst search corner, less than the kick alone costs at tt.

## 10. What was run and what was not


- `misa-swing size --objective design/mj_hand.toml --name size_mj_reproduction
  --trials 40 --generations 3 --population 16 --jobs 4` at commit 90a3418
  (MJ hand sizing document, section 6).
- `misa-swing size --name size_short --trials 24 --generations 2 --population
  24 --jobs 8`, timed batch at f45ea79, search at 6a8a760 (section 5), and
  its second run at d5a7803, stopped (section 6).
- The 45-corner verify of final points never ran: no point of either short
  search came within 5 % of every row, and the second run was given
  `--finalists 0` because a 45-corner verify of a grd_kick point was
  estimated at several CPU hours from its search decks' cost. The verify
  path is covered only by the synthetic tests.
- The first start of the full search at d1d7dfd, stopped in its first
  NSGA-II generation (section 7).
- `misa-swing size --name size_full --jobs 8` at 6e2b392, every search phase
  done, stopped by the verify's error, and resumed at 4c6237a (section 8). Its
  45-corner verify of the final points was still running at the end of this
  session, so the run has no report yet. The verify path had been run before
  only on synthetic tests, which gave it no row that its benches do not
  measure.
- `misa-swing size --objective design/mj_hand.toml --name
  size_mj_reproduction2 --trials 40 --generations 3 --population 16 --jobs 2`
  (MJ hand sizing document, section 6.3).
- `python -m misa_swing.branches` on the chosen link and on nsga2 8.5 at tt
  (section 9). The winner's branch energy waits for the winner.
