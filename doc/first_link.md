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

## 3. Layout

Each cell is drawn by a KLayout script under `layout/` from SG13_dev PCells,
with every size read from `design/sizes.toml`. The cells are clean in the
kit's DRC and match their schematics in LVS in the run of section 4.

| Cell | Area | Notes |
|------|------|-------|
| `swing_drv` | 103.6 um2 (12.7 x 8.2 um) | pre-driver under one vdd n-well, followers in a column, the PMOS follower on an n-well island tied to the wire, wire pad on Metal3 at the right edge |
| `swing_rx` | 47.4 um2 (6.2 x 7.7 um) | one row of NMOS and one of PMOS, wire_in pad on Metal3 at the left edge |
| `swing_link` | 18238 um2 (2026.5 x 9.0 um) | the driver, the 2 mm Metal3 wire between two 1.0 um VSS shields 1.0 um away, the receiver, and Metal2 vdd and vss straps outside the shields |

## 4. Results after extraction

The table below gives the figures of `signoff run signoff/swing_link.toml` on
commit 694e569 (SIGNOFF OPEN: drc, lvs, pex and lock pass, every missed row is
on the pending list). The benches join the extracted driver and receiver
through the pi3 wire of each corner's variant. Bold figures miss their limit.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | fs_hot |
|-----|-------|----|---------|--------|---------|--------|---------|--------|
| bit_errors (bits) | max 0 | 0 | **126** | 0 | 0 | 0 | **128** | 0 |
| bits_checked | min 254 | 254 | 254 | 254 | 254 | 254 | 254 | 254 |
| rate_gbps | min 1.0 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| swing_min_v | min 0.35 | **0.253** | **0.081** | **0.224** | **0.310** | 0.502 | **0.194** | 0.351 |
| swing_max_v | max 0.65 | 0.448 | 0.224 | 0.468 | 0.473 | **0.740** | 0.356 | 0.595 |
| delay_ps | max 350 | **635** | **8080** | **846** | **475** | **392** | **7443** | **745** |
| energy_pj | max 0.3 | 0.067 | 0.044 | 0.069 | 0.068 | 0.091 | 0.059 | 0.081 |
| idle current_ua | max 1.0 | 0.0014 | 0.0001 | 0.016 | 0.0022 | 0.265 | 0.0020 | 0.044 |
| hold_errors | max 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| hold first_bit_errors | max 0 | 0 | **2** | 0 | 0 | 0 | **7** | 0 |
| hold first_delay_ps | max 350 | **746** | **8134** | **970** | **506** | **420** | **8047** | **812** |

Over six mismatch samples at each of ss_cold, ff_hot, sf_cold and fs_hot, every
ss_cold sample and four of the six sf_cold samples lose bits, and the others
lose none. Held bits are kept in all 20 samples at each of the four corners.
At ss_cold and sf_cold the delay runs to the end of the run because edges are
lost, so those figures are bounds rather than delays. The psrr rows are not
measured yet.

The follower's levels are set by two threshold drops, so the swing within a
bit collapses at ss_cold and spreads at ff_hot, and the last part of each edge
follows the subthreshold slope, which keeps the delay above the limit at every
corner. The receiver's fixed threshold lies above the wire's levels at sf_cold.
These are the expected weaknesses of the DDC family that the own driver and
the tracking receiver are meant to remove. The first edge after a level held
from the DC operating point is 28 to 124 ps slower than the worst PRBS edge
at the corners that work, which is expected because the held wire starts
from near a rail (1.05 V or 0.03 V at tt) rather than from its level within a
bit.

## 5. Supply attenuation

The supply attenuation benches of the tool core (doc/tool.md section 6) were
run on the first link both ways. The table below gives the two coefficients
on the extracted cells from the `signoff run signoff/swing_link.toml` of
`.ci/run` on a clean clone of commit 619f1a7 (SIGNOFF OPEN, both rows on the
pending list).

| Corner | step_coeff | ripple_coeff |
|--------|------------|--------------|
| tt | 0.926 | 0.893 |
| ss_cold | 0.920 | 0.809 |
| ss_hot | 0.924 | 0.882 |
| ff_cold | 0.927 | 0.901 |
| ff_hot | 0.927 | 0.904 |
| sf_cold | 0.928 | 0.862 |
| fs_hot | 0.926 | 0.896 |

At schematic level over the full set of 45 corners (`runs/verify_first_link`,
commit 619f1a7),
the step coefficient lies between 0.920 and 0.932, worst at sf_m40_lo (sf,
−40 °C, low wire), and the ripple coefficient between 0.810 and 0.907, worst at
sf_27_lo. Both miss the limit of 0.3 by a factor of
about three at every corner.

The cause is the driver's high level. The NMOS follower's gate is driven from
vdd by the pre-driver, so a step on vdd moves its gate and drain together, and
its source (the wire) follows with the follower's gain. At tt the wire moves by
90 to 93 mV of a 100 mV step at the ends of high bits and by less than 5 mV at
the ends of low bits, where the PMOS follower's gate is at vss. A driver whose
high level is referenced to ground, as planned for `grd`, is needed to meet
the row.

## 6. Full corner set

The verify run on the full set also shows where the first link fails outside
the seven signed-off corners. At fs and −40 °C, which no signed-off corner
covers, the first bit after a hold is lost (2 to 6 errors) at every wire
variant, and the PRBS run loses 24 bits with the high-RC wire. At ss and −40 °C
every wire variant loses bits, the low-RC wire included. The figures of every
point are in section 2 of the run's report.
