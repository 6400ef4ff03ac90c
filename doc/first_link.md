# First link: hand sizing

This document is the record of the first link. Its sizes are kept in
`design/first_link.toml`, and the signed-off link is now the full search's
winner (the signed-off link document).

## 1. Design

The first link is a DDC driver (the `ddc` template, reconstructed as the
baseline document describes in its section 3), a 2 mm Metal3 wire between two
VSS shields, and a two-stage CMOS receiver. It is a hand sizing whose purpose is to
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
Its model is the pi3 of `benches/wire_pi3.sp`, written by `misa_swing.wire` from
the kit's Magic extraction rules. The rules give 88 mohm/sq, an area
capacitance A of 11.994 aF/um2, a fringe P of 31.352 aF/um per edge and a
sidewall coupling of 37.679 aF/um over the spacing less 0.045 um.

Magic does not add the whole fringe and the whole sidewall. Where a same-layer
neighbour lies within the side halo of 8 um, the substrate keeps only the part
0.6366 atan(0.02 A s) of each edge's fringe, s being the spacing in um, and a
neighbour beyond the halo is not seen at all. The model follows the same rule,
which was compared with Magic on straight wires of Metal3 to Metal5 at 0.3 to
12 um (`tests/cases/magic_fringe/fringe.csv`, within 0.01 % for the ground
share). Magic also moves the sidewall offset onto a 0.01 um grid, so the model
takes the smaller of the kit's offset and the truncated one and its coupling is
never below the extractor's (at most 4.4 % above it, at 0.3 um on Metal3).

The layout may draw up to 6 um of wire at each end between the shielded run
and a cell's pad (`end_um` in the sizes file), and the model counts that
at the run's values per um. The hand calculation for 2012 um at the typical
variant is given below.

| Quantity | Hand value |
|----------|-----------|
| R | 88 mohm/sq x 4024 sq = 354.1 ohm |
| fringe kept past a shield | 0.6366 atan(0.2399) = 0.1499 of 31.352 aF/um = 4.70 aF/um per edge |
| C to ground | 2012 x (11.994 x 0.5 + 2 x 4.70) aF = 31.0 fF |
| C to each shield | 2012 x 37.679 / (1.0 - 0.045) aF = 79.4 fF |
| C in all | 189.7 fF |
| wire alone (area and whole fringe) | 2012 x (5.997 + 62.70) aF = 138.2 fF |
| 50 % delay of an ideal step, open end | 0.3787 R C = 25.4 ps |

A grounded neighbour can only add capacitance, but the extractor's shielded
total falls below the wire alone between about 1.6 and 8 um of spacing (111 fF
against 137 fF for 2 mm at 4 um). Where that happens the model adds the
shortfall to its ground share, so its total never falls below the wire alone at
the same variant. At 1 um no shortfall arises. The low and high variants give
293.8 and 414.5 ohm, and 165.3 and 211.1 fF. Where a variant would invert at
some spacing, the larger of high and typical is taken as high and the smaller
of low and typical as low, element by element.

The first model added the whole fringe to ground and the whole sidewall to each
shield, 295 fF for 2 mm, which counted the field under the shields twice. The
drawn wire extracts to 188.3 fF, so the first model overstated the wire's
capacitance by about half.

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
350 uA on average, which takes 295 fF x 0.15 V / 350 uA = 126 ps with the first
wire model (81 ps with the present 190 fF), and from 0.60 to 0.70 V with about
60 uA, which takes about 490 ps (310 ps). The wire therefore ends a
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
with every size read from the sizes file, then `design/sizes.toml` and now
`design/first_link.toml` (the scripts are now `layout/drv_ddc.py` and
`layout/rx_inverter.py`). The cells are clean in the
kit's DRC and match their schematics in LVS in the run of section 7.

| Cell | Area | Notes |
|------|------|-------|
| `swing_drv` | 103.6 um2 (12.7 x 8.2 um) | pre-driver under one vdd n-well, followers in a column, the PMOS follower on an n-well island tied to the wire, wire pad on Metal3 at the right edge |
| `swing_rx` | 47.4 um2 (6.2 x 7.7 um) | one row of NMOS and one of PMOS, wire_in pad on Metal3 at the left edge |
| `swing_link` | 19233 um2 (2024.5 x 9.5 um) | the driver, the 2 mm Metal3 wire between two 1.0 um VSS shields 1.0 um away, the receiver, and 2 um vdd and vss straps on Metal3 0.5 um outside the shields, which drop to the cells' rails on Metal2 at the ends |

## 4. Results after extraction

The table below gives the figures of `signoff run signoff/swing_link.toml` on
commit 694e569 (SIGNOFF OPEN: drc, lvs, pex and lock pass, every missed row is
on the pending list). The cells were extracted for capacitance only, and the
benches join the extracted driver and receiver through the first pi3 wire
(295 fF) of each corner's variant. Section 7 gives the present figures. Bold
figures miss their limit.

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

The first verify run on the full set (`runs/verify_first_link`, commit
619f1a7) was made with the π3 wire of 295 fF. It showed failures outside the
seven signed-off corners: at fs and −40 °C the first bit after a hold was lost
(2 to 6 errors) at every wire variant and the PRBS run lost 24 bits with the
high-RC wire, and at ss and −40 °C every wire variant lost bits.

The run was repeated with the present π3 (section 7) as the DDC baseline's
measurement (`runs/verify_ddc`, commit 21d4405, same sizes). No bit is lost at
any of the 45 points, in the PRBS run or after a hold. The swing, delay, supply
attenuation and first-delay rows still fail, and the baseline document
(section 7) lists each with its worst corner.

## 7. R and C extraction and the drawn link

Every cell is now extracted with resistance and capacitance (`parasitics =
"rc"`), the pi3 model shields the fringe as the extractor does (section 2.1),
the supply straps of `swing_link` run on Metal3 beyond the shields (section 3),
and two benches simulate the extracted `swing_link` with its drawn wire. Three
sign-off runs separate the effects of these changes.

| Run | What it holds |
|-----|---------------|
| A | `signoff run signoff/swing_link.toml` of `.ci/run` on a clean clone of commit 72f779f: C only, the first pi3 (295 fF), straps on Metal2 |
| B | the same clone with `parasitics = "rc"` added to the three cells and nothing else changed |
| C | `signoff run signoff/swing_link.toml` of `.ci/run` on a clean clone of commit 127c3d8: R and C, the shielded pi3 (190 fF), straps on Metal3 |

### 7.1 Before and after

The table below gives the figures of the pi3 benches at tt, ss_cold and
ff_hot in each run. Bold figures miss their limit.

| Row | Limit | A tt | B tt | C tt | A ss_cold | B ss_cold | C ss_cold | A ff_hot | B ff_hot | C ff_hot |
|-----|-------|------|------|------|-----------|-----------|-----------|----------|----------|----------|
| bit_errors | max 0 | 0 | 0 | 0 | **126** | **124** | 0 | 0 | 0 | 0 |
| swing_min (V) | min 0.35 | **0.253** | **0.252** | **0.302** | **0.081** | **0.081** | **0.114** | 0.502 | 0.501 | 0.564 |
| swing_max (V) | max 0.65 | 0.448 | 0.448 | 0.478 | 0.224 | 0.223 | 0.245 | **0.740** | **0.740** | **0.779** |
| delay (ps) | max 350 | **635** | **640** | **526** | **8080** | **8084** | **1126** | **392** | **396** | 327 |
| energy (pJ/bit) | max 0.3 | 0.067 | 0.067 | 0.057 | 0.044 | 0.044 | 0.041 | 0.091 | 0.091 | 0.073 |
| psrr_step | max 0.3 | **0.926** | **0.926** | **0.927** | **0.920** | **0.920** | **0.924** | **0.927** | **0.927** | **0.928** |
| psrr_ripple | max 0.3 | **0.893** | **0.893** | **0.903** | **0.809** | **0.809** | **0.841** | **0.904** | **0.904** | **0.907** |
| hold_first_delay (ps) | max 350 | **746** | **752** | **600** | **8134** | **8134** | **1277** | **420** | **424** | 343 |

Resistance alone slows the link by 4 to 6 ps (A to B), because the cells' own
wiring is short. The shielded pi3 carries 36 % less capacitance, which gains
about 110 ps at tt and keeps every bit at ss_cold, where the first link had
lost them. In run C the pi3 benches lose no bit at any of the seven corners,
and the first bit after a hold is kept everywhere. One ss_cold mismatch sample
of six still loses its bits, the swing within a bit being 0.11 V there.

### 7.2 The pi3 against the drawn wire

`make pi3check` reads the extraction of `signoff extract signoff/swing_link.toml`
and takes the drawn wire as the `wire` net of `swing_link` less the `wire` net
of `swing_drv` and the `wire_in` net of `swing_rx`. Its resistance runs from
the driver's output devices to the receiver's input gates, less each cell's
own resistance from its port to its devices. The figures below are from
`make pi3check` in `.ci/run` on a clean clone of commit 127c3d8.

| Figure | Value |
|--------|-------|
| drawn wire R | 353.1 ohm |
| drawn wire C | 188.3 fF |
| pi3 R at the typical variant | 354.1 ohm (1.0029 of the drawn wire) |
| pi3 C at the typical variant | 189.7 fF (1.0074 of the drawn wire) |
| pi3 step delay against a 50-section ladder of the same totals | 0.9971 |
| drawn wire to vdd | 0.08 fF |
| `wire` net of `swing_link` to vdd | 3.12 fF, of which 3.05 fF lie inside `swing_drv` |

With the supply straps on Metal2, as in run A, the drawn wire extracted to
195.6 fF with 2.2 fF to vdd, because Magic counts fringe from the wire's edges
down to a lower metal within the side halo even past a shield. The straps were
moved onto the wire's own metal, where the shields screen them, and the
layout script now stops if any lower metal lies within 8 um of the run.

### 7.3 Drawn link

The benches `prbs_drawn` and `psrr_drawn` run the extracted `swing_link` and
read the wire at the receiver's input gates (node `wire__label1xt13` of the
extraction, which `make pi3check` checks). The drawn wire is at its typical
extraction at every corner, because signoff extracts each cell once. The
table below gives run C. Bold figures miss their limit.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | fs_hot |
|-----|-------|----|---------|--------|---------|--------|---------|--------|
| drawn_bit_errors | max 0 | 0 | **128** | 0 | 0 | 0 | 0 | 0 |
| drawn_swing_min (V) | min 0.35 | **0.278** | **0.113** | **0.273** | **0.315** | 0.506 | **0.217** | 0.380 |
| drawn_swing_max (V) | max 0.65 | 0.475 | 0.249 | 0.509 | 0.488 | **0.762** | 0.378 | 0.628 |
| drawn_delay (ps) | max 350 | **638** | **7876** | **731** | **554** | **419** | **1105** | **693** |
| drawn_energy (pJ/bit) | max 0.3 | 0.056 | 0.040 | 0.056 | 0.060 | 0.078 | 0.051 | 0.067 |
| drawn_psrr_step | max 0.3 | **0.925** | | | | | **0.929** | |
| drawn_psrr_ripple | max 0.3 | **0.884** | | | | **0.893** | | |

The drawn link is slower than the pi3 link at every corner (638 ps against
526 ps at tt) and loses every bit at ss_cold. Magic writes the straight wire as
one 386 ohm resistor from the driver's end to the receiver's input node and
puts the wire's whole 197 fF on that node, so the extracted wire is one lumped
section with its capacitance at the far end. The receiver is also fed through
the straps, 104 ohm in vdd and 64 ohm in vss. The two effects were put into
the pi3 bench one at a time (`tests/cases/lumped_wire`, run with `signoff sim
tests/cases/lumped_wire/lumped_wire.toml BENCH --corner CORNER` on commit
127c3d8), with the results below.

| Bench | tt delay | ss_cold bit errors | ss_cold delay |
|-------|----------|--------------------|---------------|
| pi3 (run C) | 526 ps | 0 | 1126 ps |
| 353 ohm and 188 fF at the receiver in place of the pi3 | 599 ps | 128 | 7866 ps |
| pi3, receiver fed through 104 and 64 ohm | 530 ps | 0 | 1129 ps |

The lumping accounts for the lost bits at ss_cold and for most of the extra
delay, and the strap resistance for little. The drawn-link rows are therefore
pessimistic about the wire's distribution, while the pi3 rows carry the
corner's wire variant. Both sets of rows are held to the same limits, and the
misses of both are on the pending list.
