# Baseline drivers: DDC and MJ

## 1. Design

The search chooses the driver of `swing_link` among three topologies, each a
Jinja2 template of `swing_drv` with the ports `din wire vdd vss`. The two
baselines are the diode-connected drivers that the reference thesis compares
its own drivers with, DDC and MJ. The third, `grd`, is the project's own and is
not built yet. The topology is the `topology` key of the `[driver]` table in a
sizes file, and the netlist generator refuses a name without a template.

| Topology | Template | Size tables | Sizes file |
|----------|----------|-------------|------------|
| `ddc` | `misa_swing/templates/drivers/ddc.spice.j2` | `pre1`, `pre2`, `out` | `design/first_link.toml` (the first link) |
| `mj` | `misa_swing/templates/drivers/mj.spice.j2` | `pre1`, `pre2`, `out`, `boost`, `sense`, `nand`, `nor` | `design/mj_hand.toml` |

Both baselines use the default receiver `swing_rx` and the wire of the first
link. Only the `ddc` driver has a layout, and the layout script stops on a
sizes file of another topology.

## 2. Sources

The copy of the reference thesis (Mahyuddin, "A Novel Low-Swing Voltage
Driver Design and the Analysis of Its Robustness to the Effects of Process
Variation and External Disturbances", Newcastle University) ends in Section
2.2.1. It holds neither the circuit diagrams of the two drivers (Figures 2.30,
3.6 and 3.7) nor the chapters that describe them (Sections 2.3.2 and 3.3.1),
and the two publications themselves are not in the project. The statements
that the copy does hold, and that the reconstructions below rest on, are
listed below.

| Where in the thesis | Statement |
|---------------------|-----------|
| Abstract | A diode-connected driver has the best attributes among low-swing techniques in power, delay, SNR and area. Its diode-connected output configuration gives high-speed signalling through its high driving capability, and it has issues with adaptability to process variation and with leakage current. |
| Abstract | Other low-swing schemes need voltage generators, low-Vth devices, multiple supplies and reference voltages. |
| Abstract | MJ and DDC are the existing diode-connected driver circuits. DDC stands for dynamic diode-connected, and MJ is named after its designer, J. A. Montiel-Nelson. |
| List of figures | Figure 2.30 is "The MJ driver circuit with diode-connected configuration". Figure 3.4 shows the diode-connected configuration of CMOS devices and the I-V characteristic of an n-channel diode-connected device. |
| Section 1.5.2 and the Chapter 1 reference list | Reference [1] is Garcia, Montiel-Nelson and Nooshabadi, "Adaptive Low/High Voltage Swing CMOS Driver for On-Chip Interconnects", ISCAS 2007, pp. 881-884, among the new low-swing techniques that improve delay, noise immunity and energy. Reference [5] is Ferretti and Beerel, "Low swing signaling using a dynamic diode-connected driver", ESSCIRC 2001, pp. 369-372. |

Everything beyond these statements and the two titles is the project's own
choice, and the tables below mark each step as one or the other. The project's
plan (misa-swing architecture, section 1.2) states the reading taken here: the
DDC's output devices are source followers whose gates are driven so that each
is strongly on at the start of an edge and diode-connected at its end, and MJ
has diode-connected output devices with an adaptive feedback path from the
wire.

## 3. DDC reconstruction

The DDC is the driver of the first link. Its reconstruction is listed
below, step by step.

| Step | Reconstruction | Basis |
|------|----------------|-------|
| 1 | The driver runs from VDD alone, with no reference voltage and no second supply. | the thesis sets diode-connected drivers against schemes that need them |
| 2 | The wire's levels are set by diode-connected devices at the output. | the thesis abstract and the driver's name |
| 3 | Each output device is a diode only while it is selected: the NMOS pull-up has its drain on vdd and its gate driven to vdd, the PMOS pull-down has its drain on vss and its gate driven to vss, and each is off otherwise. This is the "dynamic" of the name as the project reads it. | own choice, after the plan's reading |
| 4 | The pull-up is an NMOS and the pull-down a PMOS, both with the source on the wire, so each gives a strong current at the start of an edge (full gate drive against the opposite level) and stops at a threshold from its rail. | own choice, after the plan's reading |
| 5 | One gate node drives both output devices, because the NMOS turns on only above the wire's level plus its threshold and the PMOS turns off before that, so the two never conduct together. | own choice |
| 6 | The PMOS sits in its own n-well tied to the wire, so its threshold carries no body effect. The NMOS sits in the substrate. | own choice |
| 7 | A two-inverter pre-driver buffers `din`. | own choice |
| 8 | Sizes are those of the first link's hand sizing (first link document, section 2). | own choice |

The DDC baseline is therefore the first link itself, and its measurement below
replaces the first link's earlier verify report (`runs/verify_first_link`),
which was made with the 295 fF π3 model before the extractor's fringe rule was
modelled.

## 4. MJ reconstruction

The MJ reconstruction is listed below, step by step.

| Step | Reconstruction | Basis |
|------|----------------|-------|
| 1 | The driver runs from VDD alone. | as for the DDC |
| 2 | Diode-connected output devices set the held levels. The DDC's output pair is used for them. | Figure 2.30's title; the choice of the DDC's pair is own |
| 3 | The swing adapts: the driver is strong (high-swing drive) at the start of an edge and low-swing once the wire has moved far enough. | the title's "adaptive low/high voltage swing", as the project reads it |
| 4 | The adaptation is a feedback path from the wire itself: a sense inverter on the wire ends the strong drive when the wire crosses its threshold. | the plan's reading; the form (an inverter, a NAND and a NOR) is own |
| 5 | The strong drive is a boost PMOS to vdd and a boost NMOS to vss, on while `din` calls for the edge and the sense inverter says the wire has not yet crossed. | own choice |
| 6 | The sense inverter is of minimum length, because it must follow the wire within tens of picoseconds. | own choice, from the hand sizing |
| 7 | A two-inverter pre-driver buffers `din`, as in the DDC. | own choice |
| 8 | Sizes are the project's hand sizing (MJ hand sizing document). | own choice |

Nothing in the copy says whether the published MJ ends its strong drive from
the wire, from a delay or from its output devices, nor what its feedback
senses. The reconstruction is therefore a driver in the spirit of the title,
not a copy of the published circuit, and its figures stand for this circuit
only.

## 5. Measurement over the full corner set

Both baselines were run with `misa-swing verify` over the full set of 45
corners (five processes, −40, 27 and 125 °C, low, typical and high wire) on
every bench of the tool (prbs, idle, hold and psrr), at schematic level with
the π3 wire of each corner's variant. The reports are `runs/verify_ddc/report.md`
and `runs/verify_mj/report.md`, and the commits they were made at are named in
them.

The worst case of each binding row over the 45 corners is listed below, with
the corner that set it and its margin (negative where the row fails).

| Row | Limit | DDC worst | Corner | Margin | MJ worst | Corner | Margin | First link, earlier run |
|-----|-------|-----------|--------|--------|----------|--------|--------|-------------------------|
| bit_errors | max 0 | 0 | every corner | 0 | 0 | every corner | 0 | 128 (ss_m40_lo) |
| bits_checked | min 254 | 254 | every corner | 0 | 254 | every corner | 0 | 254 |
| data_rate | min 1 Gb/s | 1 | every corner | 0 | 1 | every corner | 0 | 1 |
| swing_min | min 0.35 V | 0.114 | ss_m40_hi | −0.236 | 0.337 | ff_27_hi | −0.013 | 0.081 (ss_m40_hi) |
| swing_max | max 0.65 V | 0.781 | ff_125_lo | −0.131 | 0.597 | ff_125_lo | +0.053 | 0.742 (ff_125_lo) |
| delay | max 350 ps | 1143 | ss_m40_hi | −793 | 598 | ss_27_hi | −248 | 8114 (ss_m40_hi) |
| energy | max 0.3 pJ | 0.082 | ff_125_hi | +0.218 | 0.104 | ff_125_hi | +0.196 | 0.101 (ff_125_hi) |
| psrr_step | max 0.3 | 0.939 | sf_m40_lo | −0.639 | 0.837 | ff_125_hi | −0.537 | 0.932 (sf_m40_lo) |
| psrr_ripple | max 0.3 | 0.915 | sf_27_lo | −0.615 | 0.780 | ss_m40_hi | −0.480 | 0.907 (sf_27_lo) |
| idle_current | max 1 uA | 0.266 | ff_125_lo | +0.735 | 0.340 | ff_125_lo | +0.660 | 0.266 (ff_125_lo) |
| hold_errors | max 0 | 0 | every corner | 0 | 0 | every corner | 0 | 0 |
| hold_first_errors | max 0 | 0 | every corner | 0 | 0 | every corner | 0 | 7 (sf_m40_typ) |
| hold_first_delay | max 350 ps | 1293 | ss_m40_hi | −943 | 681 | ss_125_hi | −331 | 8162 (sf_m40_hi) |

The DDC and MJ columns are from `runs/verify_ddc` and `runs/verify_mj`, both
made at commit 21d4405. The MJ report marks uncommitted changes, which were
edits of documents and of `signoff/pending` only. The last column is the first link's earlier verify run
(`runs/verify_first_link`, commit 619f1a7), with the same sizes as the DDC
column but the π3 wire of 295 fF that the first link document (section 7.1)
replaced. It is given only to show what the wire model changed.

The main figures at the three corners that bound the comparison are listed
below. Section 2 of each report holds every corner.

| Corner | Driver | Bit errors | Swing min / max (V) | Delay (ps) | Wire delay (ps) | Energy (pJ) | psrr step / ripple | Idle (uA) | Held high / low (V) | First delay (ps) |
|--------|--------|------------|---------------------|------------|-----------------|-------------|--------------------|-----------|---------------------|------------------|
| tt_27_typ | DDC | 0 | 0.303 / 0.480 | 535 | 209 | 0.056 | 0.927 / 0.904 | 0.0015 | 1.091 / 0.026 | 608 |
| tt_27_typ | MJ | 0 | 0.407 / 0.433 | 446 | 222 | 0.064 | 0.567 / 0.606 | 0.0074 | 1.050 / 0.067 | 491 |
| ss_m40_typ | DDC | 0 | 0.122 / 0.251 | 1070 | 181 | 0.040 | 0.926 / 0.846 | 0.0001 | 0.989 / 0.111 | 1215 |
| ss_m40_typ | MJ | 0 | 0.527 / 0.528 | 545 | 291 | 0.065 | 0.682 / 0.729 | 0.0006 | 0.940 / 0.186 | 578 |
| ff_125_typ | DDC | 0 | 0.545 / 0.769 | 359 | 187 | 0.078 | 0.928 / 0.906 | 0.2655 | 1.081 / 0.025 | 379 |
| ff_125_typ | MJ | 0 | 0.391 / 0.576 | 364 | 189 | 0.098 | 0.828 / 0.633 | 0.3402 | 1.110 / 0.062 | 429 |

## 6. Far-end waveforms

The far-end wire voltage (`wire_in`) of both baselines over bits 8 to 40 of
the PRBS7 pattern is plotted below at ss, −40 °C and ff, 125 °C with the
typical wire. The plot is `doc/baselines_wire.png`, drawn by
`python -m misa_swing.waveplot` from the raw files of the two verify runs.

![Far-end wire voltage of DDC and MJ at ss_m40_typ and ff_125_typ](baselines_wire.png)

## 7. Comparison

Neither baseline meets the specification. The rows each one misses over the
45 corners are listed below with the worst corner and the shortfall.

| Row | DDC | MJ |
|-----|-----|----|
| swing_min | 0.114 V at ss_m40_hi, 0.236 V short | 0.337 V at ff_27_hi, 0.013 V short |
| swing_max | 0.781 V at ff_125_lo, 0.131 V over | met (0.597 V) |
| delay | 1143 ps at ss_m40_hi, 793 ps over | 598 ps at ss_27_hi, 248 ps over |
| psrr_step | 0.939 at sf_m40_lo, 0.639 over | 0.837 at ff_125_hi, 0.537 over |
| psrr_ripple | 0.915 at sf_27_lo, 0.615 over | 0.780 at ss_m40_hi, 0.480 over |
| hold_first_delay | 1293 ps at ss_m40_hi, 943 ps over | 681 ps at ss_125_hi, 331 ps over |

Both lose no bit at any corner, both hold a bit at the operating point, and
both stay inside the energy and idle rows.

The DDC's swing is the gap between two thresholds, so it spreads from 0.11 V
at ss and −40 °C to 0.78 V at ff and 125 °C. The MJ's swing is set by how far
the wire moves before the sense loop stops the boost, so it stays between
0.34 and 0.60 V over the 45 corners, a window only 13 mV short of the
specification's at its low end. The boost also halves the delay at the slow
corners (545 ps against 1070 ps at ss_m40_typ). MJ meets the 350 ps delay row
at three of the 45 corners (ff with the low-RC wire at every temperature) and
the DDC at one (ff_125_lo). The wire itself reaches its own mid-swing in 168
to 301 ps with MJ and 160 to 268 ps with the DDC, so most of the delay to
`dout` lies in the receiver, whose fixed threshold resolves the swing slowly.

Both drivers pass most of a supply step to the wire. In the DDC the wire's
high level is held by the NMOS follower, whose gate is on vdd (first link
document, section 5). MJ's coefficient is lower at most corners (0.57 at tt
against 0.93) and reaches 0.84 at ff_125_hi. How the supply reaches the MJ's
wire was not analysed further here. Neither baseline references its levels
to ground, which is the purpose of the own driver `grd`.

MJ costs more energy per bit than the DDC at every corner shown: 14 % more at
tt, 26 % at ff_125_typ and 63 % at ss_m40_typ, where its swing is four times
the DDC's. Over the 45 corners MJ spends 0.061 to 0.104 pJ and the DDC 0.039
to 0.082 pJ. In both, the first edge after a long hold is slower than the
PRBS edges, because the held wire lies near a rail (1.05 and 0.07 V for MJ at
tt), farther from the receiver's threshold than the PRBS levels.

Note that the DDC, as the first link, loses no bit at any of the 45 corners in
this run, where the earlier run lost 128 at ss and −40 °C. The sizes did not
change. The difference is the π3 wire, which now holds 190 fF at the typical
variant instead of 295 fF.
