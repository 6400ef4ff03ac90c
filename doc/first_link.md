# First link: hand sizing

## 1. Design

The first link is a DDC-family driver, a 2 mm Metal3 wire between two VSS
shields, and a two-stage CMOS receiver. It is a hand sizing whose purpose is to
carry a complete link through layout, extraction and sign-off. Most binding
rows are not met yet, and each unmet row stands in `signoff/pending`.

The driver `swing_drv` buffers `din` through two inverters (the pre-driver) and
drives the common gate of two followers. The NMOS follower (drain on vdd,
source on the wire) pulls the wire up until its gate-source voltage reaches
the threshold, and the PMOS follower (drain on vss, source on the wire) pulls it
down likewise. The PMOS follower has an n-well of its own, tied to the wire, so
that its threshold carries no body effect. The NMOS follower sits in the
substrate and sees the full body effect of the wire's level.

The receiver `swing_rx` is an input inverter followed by an output inverter.

Its ports are listed below.

| Cell | Ports |
|------|-------|
| `swing_drv` | `din wire vdd vss` |
| `swing_rx` | `wire_in dout vdd vss` |
| `swing_link` | `din dout vdd vss` |

## 2. Hand calculation

### 2.1 Wire

The wire is on Metal3, 0.5 um wide, with a VSS shield 1.0 um away on each side.
The kit's Magic extraction rules give, for 2 mm at the typical variant, the
values below.

| Quantity | Hand value | Rule |
|----------|-----------|------|
| R | 88 mohm/sq x 4000 sq = 352 ohm | `resist` of metal3 |
| C to ground | 2000 x (11.994 x 0.5 + 2 x 31.352) aF = 137.4 fF | area and fringe |
| C to each shield | 2000 x 37.679 / (1.0 - 0.045) aF = 78.9 fF | sidewall with its offset |
| C in all | 295 fF | |
| Elmore delay of the wire alone | R C / 2 = 52 ps | |

A spacing of 1.0 um instead of 0.5 um halves the coupling to each shield
(78.9 fF against 165.6 fF) and takes total capacitance from 469 fF to 295 fF.

### 2.2 Driver

The followers were sized from the kit's device currents at tt (one lv NMOS,
1 um wide and 0.13 um long, gate and drain at 1.2 V, bulk at 0 V, source swept;
deck `tests/cases/follower_current.sp`).

| Source (wire) voltage | NMOS follower current per um |
|-----------------------|------------------------------|
| 0.45 V | 46.7 uA |
| 0.60 V | 9.0 uA |
| 0.70 V | 1.3 uA |

With 16 um of follower the wire is charged from 0.45 to 0.60 V with about
350 uA on average, which takes 295 fF x 0.15 V / 350 uA = 126 ps, and from 0.60
to 0.70 V with about 60 uA, which takes about 490 ps. The wire therefore ends a
1 ns bit near 0.7 to 0.75 V at tt, and a wider follower gains little because the
last part of the rise is set by the subthreshold slope. The PMOS follower is
given the same width. The pre-driver's second stage (3 um and 6 um) drives
about 32 um of follower gate with a fan-out near 4.

### 2.3 Receiver

The input inverter (NMOS and PMOS both 1.5 um) switches near 0.55 to 0.6 V at tt,
near the middle of the wire's levels within a bit (0.47 to 0.74 V). The output
inverter (1 um and 2 um) drives the bench's 20 fF load.

At the DC operating point the followers carry only leakage, so the held wire
reaches 1.0 to 1.1 V when high and 0.03 to 0.12 V when low. At these levels
neither inverter of the receiver has a static path, and the idle current is
leakage. Within a PRBS run, however, the wire sits at 0.35 to 0.95 V at bit
ends, where the input inverter conducts. That current is drawn only while the
link is active and is counted in the energy row. A receiver whose threshold is
referenced to a replica of the driver's level-setting device, with no static
path at the levels within a bit either, is the tracking receiver of a later
step.

## 3. Expected misses

The follower's levels are set by two thresholds, so the swing within a bit is
small at the slow corners and the delay is long. The schematic simulation of
the sign-off decks (`signoff sim signoff/swing_link.toml prbs --schematic`)
gave the figures below before layout.

FIGURES_SCHEMATIC
