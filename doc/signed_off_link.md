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
8/8 um NMOS capacitor. The latch nodes `sb` and `rb` have weak pull-ups. A
PMOS pair restores each node while the other node is low, and is held off by
the node's own copy two inverter delays later, so it stays off while the wire
pulls its node down and, once on, runs until the node is high. `dout` is
driven from the latch by armed pull-up and pull-down stages. The arming signal
`dq` falls only while `sb` is high, so if both latch nodes are low the pull-up
is never armed again, `dout` settles low and cannot oscillate.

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
| restore delays | XMNXS1-2, XMNXR1-2 and PMOS | tap 0.15 / 0.3, then 0.3 / 0.6 l 0.5 |
| rb inverter | XMNI, XMPI | 0.32 / 2.98 |
| output | XMPF1-2, XMNF1-2, XMPO, XMNO | 9.44 (ng 2), 4.13, 0.3 / 0.3 |
| arming delay | XMND1, XMPD1 | 0.3 / 0.6 l 0.5 |
| arming gate | XMND2-3, XMPD2 | 0.6 / 0.6 |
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
| `swing_rx` | 382.81 x 24.74 | 9471 |
| `swing_link` | 2484.80 x 24.74 | 61474 |

The receiver's length is set by the ten 15 um-long bias PMOS in one row. The
drawn wire between the pins is 2008.6 um (`make drawncheck`), with 4.30 um of
wire at each end. The pi3 model against Magic's extraction of the drawn wire
(`make pi3check`) gives an R ratio of 1.0025, a C ratio of 1.0053 and a step
delay ratio of 0.9971.

The extraction puts 3.4 to 11 fF of wiring on each of the driver's timing
nodes, 3.3 to 3.7 fF on each restore delay node of the receiver, 18.6 fF on
`sb` and 13.5 fF on `rb`. The search simulated the schematic, which carries
none of this, and the misses of section 4 come from it. The column floor plan
keeps each delay chain beside the restore pair that it gates and a free track
row between `sb` and `rb`, and the gate of the arming signal sits at the far
end of the output stage, so that only `sb` and `dq` run to it.

## 4. Sign-off figures

The figures below are from a local `signoff run signoff/swing_link.toml` on
the cells, layouts and benches of the commit that gave the receiver its
present restore and arming (verdict SIGNOFF OPEN, every miss in
`signoff/pending`). `.ci/run` at a32aa9c gave the same figures. Each row holds at every corner on the extracted cells
joined by the pi3 wire of the corner's variant.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | fs_hot | Result |
|-----|-------|----|---------|--------|---------|--------|---------|--------|--------|
| bit_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met |
| swing_min (V) | >= 0.35 | 0.480 | 0.575 | 0.465 | 0.477 | 0.368 | 0.551 | 0.389 | met |
| swing_max (V) | <= 0.65 | 0.573 | 0.695 | 0.664 | 0.512 | 0.447 | 0.626 | 0.514 | missed |
| delay (ps) | <= 350 | 300.9 | 377.2 | 376.6 | 250.5 | 266.8 | 284.7 | 328.3 | missed |
| energy (pJ/bit) | <= 0.3 | 0.276 | 0.282 | 0.282 | 0.270 | 0.277 | 0.277 | 0.276 | met |
| psrr_step | <= 0.3 | 0.195 | 0.555 | 1.111 | 0.148 | 0.124 | 0.217 | 0.229 | missed |
| psrr_ripple | <= 0.3 | 0.135 | 0.323 | 0.579 | 0.127 | 0.108 | 0.147 | 0.145 | missed |
| psrr_bit_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met |
| psrr_extra_edges | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met |
| idle_current (uA) | <= 1 | 0.151 | 0.101 | 0.125 | 0.245 | 0.818 | 0.159 | 0.349 | met |
| hold_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met |
| hold_first_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met |
| hold_first_delay (ps) | <= 350 | 301.3 | 377.2 | 376.6 | 254.6 | 267.9 | 284.7 | 325.7 | missed |

The psrr_bit_errors and psrr_extra_edges rows count, on each link of the
psrr bench that sees a step or ripple, the bits of dout that differ from the
pattern and the dout edges beyond those of din, over the 66 bits after the
preamble. The drawn-link rows run the extracted `swing_link` with its drawn
wire. They are listed below.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | fs_hot | Result |
|-----|-------|----|---------|--------|---------|--------|---------|--------|--------|
| drawn_bit_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met |
| drawn_swing_min (V) | >= 0.35 | 0.484 | 0.570 | 0.459 | 0.494 | 0.382 | 0.557 | 0.391 | met |
| drawn_swing_max (V) | <= 0.65 | 0.589 | 0.706 | 0.674 | 0.536 | 0.474 | 0.642 | 0.531 | missed |
| drawn_delay (ps) | <= 350 | 348.1 | 408.7 | 402.4 | 308.3 | 320.4 | 330.6 | 373.0 | missed |
| drawn_energy (pJ/bit) | <= 0.3 | 0.269 | 0.270 | 0.270 | 0.268 | 0.275 | 0.271 | 0.269 | met |
| drawn_psrr_step | <= 0.3 | 0.211 |  |  |  |  | 0.241 |  | met |
| drawn_psrr_ripple | <= 0.3 | 0.144 |  |  |  | 0.128 |  |  | met |
| drawn_psrr_bit_errors | 0 | 0 | 0 | 0 |  |  | 0 |  | met |
| drawn_psrr_extra_edges | 0 | 0 | 0 | 0 |  |  | 0 |  | met |

Every bench sets KLU and a 100 Tohm shunt from each node to ground. Without
the shunt KLU finds no operating point at ss_cold for some extracted layouts,
because the nodes between off devices carry only femtoamps there. Because
Magic names the extracted nodes differently from run to run, the shunt alone
still fails for some orders of the nodes, so the prbs, hold and psrr decks
fall back to settling the circuit by a 20 us transient (tool document,
section 3). The figures above came from operating points. One of the 80 idle
mismatch samples (ss_cold, sample 20) gives no value (hold_errors_mismatch),
and the other 79 lose no held bit. The 24 PRBS
mismatch samples have no bit error.

The energy is 2.5 to 2.7 times the full-swing reference's 0.106 pJ per bit on
the same wire (sizing document section 8), against 2.1 times for the schematic.

## 5. Conditions of the figures

The figures of section 4 hold for the source, load and supplies of the
benches, which are listed below.

| Condition | In the benches |
|-----------|----------------|
| din source | two lv inverters, 1/2 um then 2/4 um (NMOS/PMOS width, l 0.13 um), driven from a pattern with 20 ps edges and supplied from their own steady 1.2 V |
| dout load | 20 fF |
| supply of the psrr rows | only the link's vdd is stepped by 100 mV or rippled at 100 MHz, 50 mV amplitude; din's inverters stay on their steady supply |
| start | the DC operating point, with the receiver's bias settled |

The delay is read from din at the link's pin, so it depends on the edge that
the source gives and on the load that dout drives. At tt the drawn link's
delay is 348.1 ps, 1.9 ps inside the limit. With the kit's `sg13g2_buf_1`
driving din in place of the two inverters, the drawn link's delay at tt is
375.9 ps, and with 25 fF on dout it is 351.8 ps. A weaker source or a heavier
load therefore misses the delay row.

The supply coefficients hold for a link whose din logic is on an undisturbed
supply. With din's inverters on the same stepped supply as the link, the
drawn link's step coefficient is 0.327 at tt and 0.368 at sf_cold, over the
0.3 limit. The ripple starts at 18 ns and so meets the data at one phase
only. The ripple coefficients are for that phase, and other phases were not
run and can give larger coefficients.

These delay and coefficient figures come from the prbs_drawn and psrr_drawn
decks of commit a32aa9c, changed only as stated and run locally on the
extracted `swing_link`.

At power-up the receiver's bias vb settles to within 5 mV of its DC value
6.4 to 13.6 us after vdd reaches 1.2 V (receiver study section 4.3). Until
then the reset device has less drive than in the benches, so it cannot pull
rb low in time, and bits sent in the first microseconds after a fast
power-up can be lost. dout can also show the wrong level until the first
edges after that. Data must not be sent before the bias has settled.

## 6. Cost of the ss_cold decks

The 200-device bias was kept (receiver study section 4, design review finding
26). The CPU of one sign-off deck of each bench on the extracted cells is
listed below. All twelve decks ran at once, together with eleven fault decks,
on the 8 cores of this machine, so the figures are larger than those of a
deck run alone and are meant for the comparison of tt with ss_cold.

| Bench | tt (s) | ss_cold (s) |
|-------|--------|-------------|
| prbs | 391.9 | 389.1 |
| hold | 120.4 | 120.7 |
| psrr | 263.4 | 281.2 |
| idle | 6.5 | 9.6 |
| prbs_drawn | 391.0 | 395.2 |
| psrr_drawn | 272.8 | 281.2 |

With KLU and the node shunts the ss_cold decks cost what the tt decks cost.
The spec part of the sign-off took 648 s on 8 cores.

## 7. Faults

The planted faults of the link are listed below, each a patch in `tests/faults/`
applied to a copy of the project. The figures of the two sizing faults come
from the extracted link at the prbs bench's corners, run on a copy with the
patch applied (`make netlists layout`, `signoff extract`).

| Fault | Patch | Result |
|-------|-------|--------|
| `wire_short_vdd` | a Metal1 bar across the kick PMOS's first source strip (vdd) and the drain strip beside it (wire) | fails lvs in `signoff run` |
| `best_case_aggregator` | the aggregator keeps the best case | fails `tests/test_aggregate.py` in `signoff run` |
| `diode_halved` | the clamp XMNQ0-2 at 10.0 um in place of 20.0 um | swing_max 0.655 V at tt, 0.703 V at sf_cold, 0.775 V at ss_cold, 0.757 V at ss_hot; no bit error; not in CI |
| `rx_input_missized` | XMNS at 2.76 um and XMNC at 2.96 um, a factor of four small | delay 382 to 564 ps at every corner; no bit error; not in CI |
| `latch_timed_restore` | restore pairs gated by the other node's copy three inverters on, dq ungated | psrr_bit_errors 30 and psrr_extra_edges 31 at ss_hot (drawn link 25 and 29), none at ss_cold; not in CI |

The two sizing faults move the rows they must fail, but swing_max and delay
already fail without them, so no check passes on the clean link and fails with
the fault. The latch fault fails rows that the clean link meets, but the spec
check as a whole is open on the clean link. All three stand in
`signoff/pending` until the spec check passes on the clean link, and the
design was not changed to catch them.
