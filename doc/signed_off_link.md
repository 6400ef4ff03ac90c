# Signed-off link: grd_kick driver and armed receiver

## 1. Design

The link is the full search's winner (run `size_full`, point nsga2 8.5, sizing
document section 8): the `grd_kick` driver, a 2 mm Metal3 wire between two VSS
shields, and the `armed` latch receiver. Its sizes are `design/sizes.toml`,
which both the cell netlists (`cells/*.spice`, rendered by `make netlists`) and
the layout scripts read. The first link (DDC driver, inverter receiver) is kept
as a record in `doc/first_link.md` and `design/first_link.toml`.

The driver holds the wire low through an NMOS pull-down while `din` is low. A
rising edge turns on a PMOS kick from vdd for three fast inverter delays, then
switches a clamp of three stacked diode-connected NMOS to vss for three slow
inverter delays, which pulls the far end back from its overshoot towards a
ground-referenced knee. While `din` is high a diode-connected PMOS from vdd
holds the wire up into a stack of ten diode-connected minimum NMOS.

The receiver senses the wire with a wire-gated set NMOS (XMNS) and a
common-gate reset NMOS (XMNC) whose gate is a bias `vb` set by a long PMOS
source into a 100-device copy of the driver's hold device, decoupled by an
8/8 um NMOS capacitor. The latch nodes `sb` and `rb` have weak pull-ups and are
restored by PMOS pairs for three inverter delays after the other node falls.
`dout` is driven from the latch by armed pull-up and pull-down stages.

The ports are listed below.

| Cell | Ports |
|------|-------|
| `swing_drv` | `din wire vdd vss` |
| `swing_rx` | `wire_in dout vdd vss` |
| `swing_link` | `din dout vdd vss` |

## 2. Sizes

The devices and their sizes are listed below, in um, as `design/sizes.toml`
gives them. All lengths are 0.13 um unless a length is given.

| Group | Devices | Size |
|-------|---------|------|
| pre-driver | XMN1, XMP1 | 3.0 / 6.71 (ng 1 / 2) |
| kick window | XMNK1-3, XMPK1-3 | 0.35 / 0.6 |
| clamp window | XMNC1-3, XMPC1-3 | 0.35 / 0.6, l 0.5 |
| kick gate (NAND) | XMNG1-2, XMPG1-2 | 2.88 / 3.97 |
| kick | XMPKK | 16.07 (ng 4) |
| clamp gate (NOR) | XMNW1-2, XMPW1-2 | 1.0 / 2.0 |
| clamp | XMNQ0-2 | 20.0 (ng 4) each |
| clamp switch | XMNQS | 15.16 (ng 2) |
| pull-down | XMND | 16.45 (ng 4) |
| hold | XMPS, XMPK, XMNH0-9 | 0.5, 0.15 l 15, 0.15 each |
| bias | XMPR0-9, XMNR0-99, XMCAP0 | 0.3 (ng 2) l 15, 0.15 each, 8.0 l 8.0 |
| set, reset | XMNS, XMNC | 11.03 (ng 8), 11.85 (ng 6) |
| weak pull-ups | XMPWS, XMPWR | 0.15 l 2.0 |
| restore | XMPA1-2, XMPB1-2 | 1.89 |
| windows | XMNXS1-3, XMNXR1-3 and PMOS | tap 0.15 / 0.3, then 0.3 / 0.6 l 0.5 |
| rb inverter | XMNI, XMPI | 0.32 / 2.98 |
| output | XMPF1-2, XMNF1-2, XMPO, XMNO | 9.44 (ng 2), 4.13, 0.3 / 0.3 |
| arming delay | XMND1-2, XMPD1-2 | 0.3 / 0.6 l 0.5 |
| wire | Metal3 | 1.45 wide, 1.11 to each shield, 2000 long |

Three drawn widths differ from the sizes file by less than the 1 % that LVS
allows, because a finger is drawn on the 5 nm grid: XMNS at 11.00 um
(1.375 um fingers), XMPKK and XMND within 0.02 um.

## 3. Layout

Every device is an SG13_dev PCell, drawn by `layout/rows.py` in two rows
around a Metal3 routing channel (layout README). The areas read by `signoff
run` are listed below.

| Cell | Size (um) | Area (um2) |
|------|-----------|------------|
| `swing_drv` | 96.40 x 23.62 | 2277 |
| `swing_rx` | 386.53 x 24.74 | 9563 |
| `swing_link` | 2488.53 x 24.74 | 61566 |

The receiver's length is set by the ten 15 um-long bias PMOS in one row. The
drawn wire between the pins is 2008.6 um (`make drawncheck`), with 4.30 um of
wire at each end. The pi3 model against Magic's extraction of the drawn wire
(`make pi3check`) gives an R ratio of 1.0025, a C ratio of 1.0053 and a step
delay ratio of 0.9971.

The extraction puts 3.4 to 11 fF of wiring on each of the driver's timing
nodes, 3.5 to 4 fF on each restore-window node of the receiver, 17 fF on `sb`
and 15 fF on `rb`. The search simulated the schematic, which carries none of
this, and the misses of section 4 come from it. Lumped capacitors on the
schematic receiver at ss_hot showed the mechanism: about 9 fF on each
restore-window node alone loses 94 bits, 3 fF passes, and 4 fF together with
17 fF on both latch nodes loses 107 bits. The layout's column floor plan,
a free track row between `sb` and `rb`, and each restore window drawn beside
its restore pair brought the window nodes from 5 to 9 fF down to 3.5 to 4 fF
and removed every bit error of the pi3 benches.

## 4. Sign-off figures

The figures below are from `signoff run signoff/swing_link.toml` at commit
9e27740, run locally on this machine (the run made before the closing CI run).
Each row holds at every corner on the extracted cells joined by the pi3 wire of
the corner's variant.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | fs_hot | Result |
|-----|-------|----|---------|--------|---------|--------|---------|--------|--------|
| bit_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met |
| swing_min (V) | >= 0.35 | 0.481 | 0.576 | 0.465 | 0.477 | 0.368 | 0.552 | 0.390 | met |
| swing_max (V) | <= 0.65 | 0.575 | 0.696 | 0.664 | 0.512 | 0.448 | 0.626 | 0.515 | missed |
| delay (ps) | <= 350 | 301.2 | 371.8 | 393.2 | 249.8 | 265.9 | 285.2 | 332.4 | missed |
| energy (pJ/bit) | <= 0.3 | 0.284 | 0.290 | 0.290 | 0.279 | 0.286 | 0.286 | 0.285 | met |
| psrr_step | <= 0.3 | 0.196 | 0.557 | 1.100 | 0.149 | 0.124 | 0.217 | 0.230 | missed |
| psrr_ripple | <= 0.3 | 0.135 | 0.326 | 0.572 | 0.128 | 0.108 | 0.147 | 0.146 | missed |
| idle_current (uA) | <= 1 | 0.151 | 0.101 | 0.126 | 0.245 | 0.857 | 0.159 | 0.366 | met |
| hold_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met |
| hold_first_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met |
| hold_first_delay (ps) | <= 350 | 304.6 | 371.8 | 381.4 | 257.5 | 270.5 | 286.7 | 328.9 | missed |

The drawn-link rows run the extracted `swing_link` with its drawn wire. They
are listed below.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | fs_hot | Result |
|-----|-------|----|---------|--------|---------|--------|---------|--------|--------|
| drawn_bit_errors | 0 | 0 | no value | 73 | 0 | 0 | 0 | 0 | missed |
| drawn_swing_min (V) | >= 0.35 | 0.486 | no value | 0.459 | 0.494 | 0.383 | 0.558 | 0.392 | missed |
| drawn_swing_max (V) | <= 0.65 | 0.590 | no value | 0.674 | 0.536 | 0.475 | 0.644 | 0.532 | missed |
| drawn_delay (ps) | <= 350 | 348.6 | no value | 1680 | 307.7 | 319.4 | 328.7 | 377.5 | missed |
| drawn_energy (pJ/bit) | <= 0.3 | 0.277 | no value | 0.314 | 0.277 | 0.284 | 0.279 | 0.277 | missed |
| drawn_psrr_step | <= 0.3 | 0.214 | | | | | 0.245 | | met |
| drawn_psrr_ripple | <= 0.3 | 0.147 | | | | 0.128 | | | met |

At ss_cold the drawn-link prbs deck gives no value, because ngspice with KLU
finds no transient operating point for the extracted `swing_link`. The same
deck with ngspice's default solver converges (533 s of CPU) with 0 bit errors,
swing_min 0.571 V, swing_max 0.707 V, delay 401.2 ps and 0.278 pJ. One of the
24 PRBS mismatch samples (ss_cold, sample 2) fails the same way; with the
default solver it has 0 bit errors (416 s of CPU). The other 23 samples have no
bit error. KLU also finds no operating point in 9 of the 80 idle mismatch
samples at ss_cold (hold_errors_mismatch). With the default solver all 80
converge with no held bit lost, but single ss_cold samples then take 20 to
75 min, so the idle bench keeps KLU and the row stands in `signoff/pending`.

The energy is 2.6 to 2.7 times the full-swing reference's 0.106 pJ per bit on
the same wire (sizing document section 8), against 2.1 times for the schematic.

## 5. Cost of the ss_cold decks

The 200-device bias was kept (receiver study section 4, design review finding
26). The CPU of one sign-off deck of each bench on the extracted cells, run
alone on this machine, is listed below.

| Bench | tt (s) | ss_cold (s) |
|-------|--------|-------------|
| prbs | 101.8 | 102.0 |
| hold | 73.0 | 72.6 |
| psrr | 167.1 | 173.3 |
| idle (default solver, sample 0) | 5.5 | 25.4 |
| prbs_drawn | 113.0 | 9.5 (no operating point) |

With KLU the ss_cold decks cost what the tt decks cost. The whole sign-off took
125 min of CPU and 22 min on 8 cores, in a run that shared the machine with a
search.

## 6. Faults

The planted faults of the link are listed below, each a patch in `tests/faults/`
applied to a copy of the project. The figures of the two sizing faults come
from the extracted link at the prbs bench's corners, run on a copy with the
patch applied (`make netlists layout`, `signoff extract`).

| Fault | Patch | Result |
|-------|-------|--------|
| `wire_short_vdd` | a Metal1 bar across the kick PMOS's first source strip (vdd) and the drain strip beside it (wire) | fails lvs in `signoff run` |
| `best_case_aggregator` | the aggregator keeps the best case | fails `tests/test_aggregate.py` in `signoff run` |
| `diode_halved` | the clamp XMNQ0-2 at 10.0 um in place of 20.0 um | swing_max 0.669 V at tt, 0.715 V at sf_cold, 0.776 V at ss_cold, 0.757 V at ss_hot; no bit error; not in CI |
| `rx_input_missized` | XMNS at 2.76 um and XMNC at 2.96 um, a factor of four small | delay 406 to 558 ps at every corner; no bit error; not in CI |

The two sizing faults move the rows they must fail, but swing_max and delay
already fail without them, so no check passes on the clean link and fails with
the fault. Both stand in `signoff/pending` until the link meets those rows,
and the design was not changed to catch them.
