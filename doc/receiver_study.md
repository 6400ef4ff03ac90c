# Receiver study: a fast level-converting receiver on the own driver

## 1. Design

The chosen link is the kick-and-clamp driver `grd_kick` with the armed latch
receiver `armed`, sized in `design/grd_kick.toml`. The receiver meets the delay
row at the seven sign-off corners of the study's link run with 20 fF on dout,
the link meets every measured row over the full set of 45 corners at schematic
level (section 9), and its held states are fixed by DC paths from the wire.

The driver holds the wire at 0 V while din is low, with a 20 um NMOS
pull-down. On a rising edge a 16 um PMOS kick from vdd is on for three fast
inverter delays (about 50 to 80 ps), which lifts the far end of the wire past
1 V. A clamp of three stacked diode-connected NMOS (20 um each) is then
switched to vss for three slow inverter delays and pulls the wire back to a
ground-referenced knee. While din is high the hold of `grd` (a switched
diode-connected PMOS 0.15/15 um into ten diode-connected 0.15/0.13 um NMOS)
keeps the wire at its held level. The kick gives the receiver's wire-gated
NMOS a gate far above the held level early in the bit, and the bit-end level,
where the swing rows sample, is the clamp's knee.

The receiver is a latch of two nodes. A 16 um wire-gated NMOS pulls sb low
when the wire rises. A 12 um common-gate NMOS from the wire pulls rb low when
the wire falls. Its gate vb is the driver's hold stack copied in type, size
and body connection, 100 devices long and fed by a PMOS current source of ten
15 um segments of two 0.15 um fingers with the gate on vss, so vb sits above
the held high level. Each node has a weak PMOS pull-up (0.15/2 um) gated by the other node,
and a PMOS pair (2 um) restores it for three inverter delays after the other
node falls. The output is driven straight from the latch. sb gates an 8 um
pull-up and rbn (rb through a high-threshold 0.3/3 um inverter) a 4 um
pull-down, and each is in series with a device gated by dq, a copy of dout two
slow inverters later. Only the driver for the next edge is armed, so the
leading latch node sets dout without waiting for the other node to be
restored. A weak pair (0.3 um) from sb and rbn holds dout in both held states.

The figures of this study are for the receiver as it was studied, at commit
d4b7a24. The `armed` template has since changed in two places (signed-off
link document, section 1). Each restore pair is now gated by its own node's copy two
inverters on in place of the other node's copy three inverters on, and dq
falls only while sb is high.

The cells and sizes are listed below.

| File | Contents |
|------|----------|
| `misa_swing/templates/drivers/grd_kick.spice.j2` | kick-and-clamp driver |
| `misa_swing/templates/receivers/armed.spice.j2` | armed latch receiver |
| `misa_swing/templates/receivers/tracking.spice.j2` | tracking receiver of the first and second schemes |
| `design/grd_kick.toml` | third scheme, the chosen link |
| `design/grd_kick_tracking.toml` | second scheme |
| `design/grd.toml` | first scheme |
| `tests/cases/receiver_study/devices_ff_hot.sp`, `devices_fs_hot.sp` | device currents of section 3 |

The receiver is selected by `[receiver] topology` in the sizes file, and a
name without a template is refused. At the time of the study the signed-off
link was the first link (now `design/first_link.toml`), and neither `grd_kick`
nor `armed` had a layout; both are now the signed-off link.

## 2. Schemes

Three schemes were built and measured. Each is a template of `swing_rx` with
the same ports, and the second and third change the own driver.

| # | Driver | Receiver | Sizes | Change against the scheme before |
|---|--------|----------|-------|----------------------------------|
| 1 | `grd` | `tracking` | `design/grd.toml` | the first latch receiver of the own driver's level study |
| 2 | `grd_kick` | `tracking` | `design/grd_kick_tracking.toml` | driver overshoots the wire and clamps it back |
| 3 | `grd_kick` | `armed` | `design/grd_kick.toml` | reset bias raised above the held level, output armed from the latch |

The first scheme is the tracking receiver of the own driver's level study. Its
reset gate vb is a copy of the hold at a lower density, 29 to 60 mV below the
held high level, and its output is a three-stage taper from sb. The second
scheme keeps that receiver and changes only the driver. The third scheme
keeps the kick driver and changes three things in the receiver, each of which
a probe of the second scheme showed to hold most of the delay. The reset bias
was raised by 0.09 to 0.20 V, because at the old bias the reset device turned
on only when the wire had fallen to about 0.1 V. The fall path through the
restore of sb and a three-stage taper was replaced by the armed output, which
saves the restore time (about 200 ps at ss_hot) and two stages. The set
device was doubled to 16 um, because with the kick it sees up to 1 V on its
gate and its drain then carries the node's load.

## 3. Device currents in the held states

Before the armed receiver was built, the currents of its wire-side devices
were worked out from the kit's device models at ff_hot and fs_hot
(`tests/cases/receiver_study/devices_ff_hot.sp` and `devices_fs_hot.sp`, run
with ngspice at 1 um width). A device is on when its gate sees the level of
an edge and off in the held state that leaves its drain at vdd. The currents
per um are listed below.

| Device and state | Gate V | Source V | Drain V | ff_hot nA/um | fs_hot nA/um |
|------------------|--------|----------|---------|--------------|--------------|
| set, wire at V_H of scheme 1 | 0.375 / 0.387 | 0 | 0.6 | 5513 | 4246 |
| set, wire at V_H of scheme 3 | 0.419 / 0.417 | 0 | 0.6 | 9358 | 6354 |
| set, wire at 1.0 V during the kick | 1.0 | 0 | 0.6 | 244456 | 220969 |
| set, wire held low | 0 | 0 | 1.2 | 6.67 | 3.28 |
| reset of scheme 1, wire at 0 V | vb = 0.337 / 0.346 | 0 | 0.6 | 3221 | 2296 |
| reset of scheme 3, wire at 0 V | vb = 0.514 / 0.537 | 0 | 0.6 | 23627 | 22070 |
| reset of scheme 1, wire held high | 0.337 / 0.346 | V_H | 1.2 | 0.72 | 0.32 |
| reset of scheme 3, wire held high | 0.514 / 0.537 | V_H | 1.2 | 11.06 | 9.44 |

The on-to-off ratios follow. The set device of the third scheme has a ratio
of 1400 (ff_hot) and 1940 (fs_hot) at the held level and over 36000 during
the kick, and its reset device 2140 and 2340. The first scheme's reset device
has a ratio of 4440 and 7270 but carries only 3.2 and 2.3 uA/um when the wire
is at 0 V, seven and ten times less than the third. The raised bias thus
trades a ratio about half as large for seven to ten times the drive.

Every device whose gate lies within about 0.2 V of its threshold in a held
state is counted below for the third scheme at ff_hot, with its width and the
held state that puts vdd on its drain.

| Device | Width um | Held state | Estimate nA |
|--------|----------|------------|-------------|
| set | 16 | wire low | 107 |
| reset | 12 | wire high | 133 |
| bias source and replica | 0.15 | both | 30 to 50 |

The estimate is 140 to 160 nA with the wire low and 160 to 180 nA with the
wire high before the logic's own leakage. The receiver's measured current in
the link at ff_hot is 388 nA and 390 nA (run `rxstudy_link_armed`,
section 5), so about half is the off-state leakage of its inverters and
output devices at 125 °C. With the wire held high the reset device pushes its
current into the wire, where the driver's hold stack sinks it, and this lifts
the held high level at ff_hot from 0.374 V (scheme 2) to 0.421 V (scheme 3).

## 4. Bias

The bias vb is made from diode-connected devices only, fed from vdd by a PMOS
current source and decoupled by an 8 x 8 um NMOS capacitor. It needs no
reference and no second supply. The replica has the hold stack's device
(sg13_lv_nmos, 0.15/0.13 um, body on vss), and 100 of them in series with one
gate set its density far below the hold's. The source has ten segments of
15 um length, each of two parallel 0.15 um fingers, with the gate on vss, and
passes 46 to 102 nA into vb over the sign-off corners. A current source rather
than a diode-connected keeper feeds the stack, because a source passes a
current that changes little with temperature, so vb stays further above the
held level at the cold corners (where the reset needs the drive) than at the
hot ones (where its leakage counts).

The kept bias's vb and its height above the wire's held high level are listed
below at the sign-off corners (run `grd_kick_levels`, din held high).

| Corner | vb mV | Held high mV | vb above held high mV |
|--------|-------|--------------|-----------------------|
| tt | 659.2 | 494.0 | 165.2 |
| ss_cold | 770.4 | 571.5 | 198.9 |
| ss_hot | 658.1 | 500.4 | 157.7 |
| ff_cold | 641.3 | 481.9 | 159.4 |
| ff_hot | 519.4 | 423.2 | 96.2 |
| sf_cold | 748.4 | 568.3 | 180.1 |
| fs_hot | 540.6 | 420.4 | 120.2 |

### 4.1 Rebuild of the 200-device stack

The study first chose a stack of 200 devices fed by ten single 0.15/15 um
segments. One PRBS deck of the link then cost 7.8 times as much CPU at
ss_cold as at tt (158.1 s and 1233.7 s, run `bias_cpu_stack200`). The
time steps are not the cause. A 63 ns probe of the link (not committed) took
3281 and 3287 time points and 8679 and 8544 iterations at ss_cold and tt, but
ngspice's sparse matrix held 44,456 fill-ins at ss_cold against 886 at tt, and
its factorisation took 256 s of the 309 s run. At the first ordering every
node is near 0 V, and at -40 degC the stack's devices then pass so little
current that their pivots fall below the solver's threshold. The ordering
takes its pivots off the diagonal and the long chain fills in densely, so the
cost grows steeply with the stack's length.

A stack of N equal devices with one gate behaves as one device N times as
long, so N devices fed 200/N times the current keep the 200-device stack's
density and vb. The source is scaled by giving each of its segments k
parallel fingers of the same 0.15 um width and 15 um length, which keeps its
narrow-width and long-channel behaviour and so its trend over the corners.
A rebuilt bias is taken only if vb stays within 5 mV of the 200-device
stack's at the seven corners in both held states, the link's idle current at
ff_hot is at most 0.95 uA and one ss_cold PRBS deck costs at most three times
a tt deck (`python -m misa_swing.bias compare`). Three attempts were recorded,
and they are listed below against the present stack. The vb shift is the
attempt's vb less the 200-device stack's, over the seven corners and both held
states. The level study gives vb and the idle current, and the CPU is that of
one tool prbs deck run alone.

| Attempt | Stack | Source fingers | Decap | vb shift mV | Idle at ff_hot uA | CPU tt / ss_cold s | Result |
|---------|-------|----------------|-------|-------------|-------------------|--------------------|--------|
| present | 200 | 1 | 8 x 8 um | 0 | 0.837 | 158.1 / 1233.7 | ss_cold 7.8 times tt |
| 1 | 67 | 3 | 8 x 8 um | +0.7 to +7.0 (ff_hot) | 0.918 | 82.5 / 124.1 | refused, vb 7.0 mV high at ff_hot |
| 2 | 100 | 2 | 8 x 8 um | +0.3 to +4.9 (ff_hot) | 0.880 | 84.7 / 223.9 | taken |
| 3 | 100 | 2 | two 8 x 8 um | -0.1 to +0.3 | 0.872 | 65.2 / 193.5 | meets all three, not taken |

The runs are `bias_stack200`, `bias_attempt1`, `grd_kick_levels` and
`bias_attempt3` for the level study, `bias_cpu_stack200`, `bias_cpu_attempt1`,
`bias_cpu_kept` and `bias_cpu_attempt3` for the CPU and
`bias_compare_attempt1`, `bias_compare_kept` and `bias_compare_attempt3` for
the judgement. The CPU of the present stack and of attempts 1 and 3 was
measured while other simulations shared the machine, and that of the kept
attempt with at most four decks at once on an otherwise idle machine. The
same tt deck of a 100-device stack took 65.2 s in one run and 84.7 s in the
other, so each ratio carries an uncertainty of about a quarter. The kept
bias's ratio of 2.64 thus meets the condition with less to spare than its
figure suggests. The
sizes of the present stack and of attempts 1 and 3 are kept as
`tests/cases/receiver_study/bias_stack200.toml`, `bias_attempt1.toml` and
`bias_attempt3.toml`.

Every attempt raises vb most at the hot corners, because the decap's gate
current takes a smaller share of a larger bias current. A probe of the
200-device stack alone (not committed) read vb 9.4 mV lower at ff_hot and
2.8 mV lower at tt with the decap than without it. Attempt 1 passes three
times the current past the same decap and misses at ff_hot. Attempt 2 passes
twice the current and lies 0.1 mV inside the 5 mV at ff_hot. Attempt 3 doubles
the decap with the current, so its leakage takes the present share and vb
stays within 0.2 mV. Attempt 2 was taken over attempt 3, because it also
settles at power-up. Attempt 3 charges twice the capacitance with twice the
current, so vb settles as slowly as with the present stack. Its vb is still
17 mV low at ss_hot and 6 mV low at fs_hot 20 us after power-up (run
`bias_attempt3_powerup`). Attempt 2 charges the same decap with twice the
current. Its costs are 4.7 mV more vb and 8 nA more idle
current at ff_hot than attempt 3.

### 4.2 vb by hand

vb was worked out from the kit's device currents at each sign-off corner
(`python -m misa_swing.bias hand`, run `bias_hand`). The source's current is a
DC sweep of its segments into vb. The stack's current is taken as the channel
conductance of one replica segment (5 mV across it, its source at V, gate at
vb) integrated over V from 0 to vb and divided by 100, which is how a series
stack with one gate adds up. vb by hand is where the two currents meet, and it
lies within 2.3 mV of the receiver's simulated vb at every corner (0.6582 V
against 0.6592 V at tt, with 70.3 nA from the source). A single replica device
at 100 times the current reads about 26 mV low at tt, because at its full
drain voltage it shows DIBL that no segment of the stack sees, so the single
device is not used. `tests/test_bias.py` holds the hand figure at tt to the
simulated vb within 20 mV and shows that a stack counted at half its length
falls outside that band.

### 4.3 Power-up

The power-up run ramps vdd from 0 to 1.2 V in 1 us with din held high and held
low, then holds for 20 us (`python -m misa_swing.rxcheck powerup`, run
`grd_kick_powerup`). dout ends at the held bit at every corner, and the end
current equals the operating point's within 1 nA. vb settles to within 5 mV
of its DC value 6.4 to 13.6 us after vdd reaches 1.2 V at every corner, the
slowest at ss_hot, where the source passes the least current. With the
200-device stack it had not settled at ss_hot (about 20 mV low) and fs_hot
(7 mV low) by the end of the run. During those microseconds the reset device
has less drive than in the study's runs, which start from the operating
point.

## 5. Fixed bench

Each receiver was driven through the pi3 wire of the corner's variant from an
ideal source in series with 250 ohm, between 0 V and the first scheme's held
high level of each corner (0.375 to 0.572 V), with 30 ps edges and 20 fF on
dout (`python -m misa_swing.rxstudy bench`). The source does not overshoot,
so this bench shows each receiver at the own driver's plain levels. The
schemes 1 and 2 share the tracking receiver and so one bench run. The armed
receiver ran with the 200-device stack, and the bench was not run again with
the kept bias. The delays from the wire's mid-swing to dout at 50 % are listed
below (runs `rxstudy_bench_tracking` and `rxstudy_bench_armed`).

| Corner | Tracking rise / fall after a hold ps | Tracking worst PRBS rise / fall ps | Armed rise / fall after a hold ps | Armed worst PRBS rise / fall ps |
|--------|------------------------------|-----------------------------|----------------------------|--------------------------|
| tt | 561 / 1051 | 559 / 971 | 541 / 222 | 523 / 221 |
| ss_cold | 773 / 1820 | no edge / no edge | 755 / 252 | 727 / 317 |
| ss_hot | 604 / 1245 | 602 / 1159 | 578 / 246 | 556 / 286 |
| ff_cold | 496 / 834 | 495 / 773 | 475 / 197 | 462 / 189 |
| ff_hot | 431 / 705 | 430 / 673 | 389 / 176 | 379 / 180 |
| sf_cold | 555 / 1097 | 553 / 999 | 526 / 216 | 511 / 211 |
| fs_hot | 557 / 964 | 555 / 908 | 533 / 216 | 515 / 228 |

On the plain levels the armed receiver's fall takes 176 to 317 ps from the
wire's mid-swing, four to six times less than the tracking receiver's. Its rise is no faster, because a
wire-gated NMOS at the held level carries only 5 to 9 uA/um (section 3), and
the armed receiver relies on the driver's kick for the rise. The tracking
receiver loses four edges of the PRBS stretch at ss_cold.

The static currents and the wire currents of the fixed bench are listed
below in nA. A negative wire current is pushed into the wire.

| Corner | Tracking low / high | Tracking wire low / high | Armed low / high | Armed wire low / high |
|--------|---------------------|--------------------------|------------------|-----------------------|
| tt | 46.5 / 46.1 | -0.09 / -0.01 | 37.6 / 42.3 | -0.20 / -5.09 |
| ss_cold | 20.2 / 20.2 | -0.01 / 0.00 | 37.0 / 37.0 | -0.03 / -0.01 |
| ss_hot | 40.1 / 36.4 | -0.61 / -0.07 | 36.0 / 56.0 | -1.21 / -25.8 |
| ff_cold | 79.5 / 79.3 | -0.10 / 0.00 | 53.5 / 54.9 | -0.29 / -1.36 |
| ff_hot | 333.0 / 218.0 | -15.2 / -6.87 | 387.9 / 860.1 | -32.8 / -448.0 |
| sf_cold | 45.2 / 45.2 | -0.05 / 0.00 | 44.9 / 45.0 | -0.14 / -0.04 |
| fs_hot | 117.3 / 94.8 | -1.28 / -3.06 | 130.3 / 378.8 | -2.69 / -289.0 |

The armed receiver's current with the wire high at ff_hot (860 nA) and fs_hot
(379 nA) is the reset device's leakage at the bench's level, which lies 46 and
31 mV below the kick driver's own held level at those corners. In the link
the driver's level rises with that leakage and the receiver draws 390 nA and
216 nA (section 6). Each static current read from the operating point agrees
with the same figure at the end of a 20 us hold within 0.2 nA, and every held
bit is kept.

## 6. Link

Each scheme was run with its own driver from din to dout with the benches'
input buffer and 20 fF on dout (`python -m misa_swing.rxstudy link`, runs
`rxstudy_link_tracking`, `rxstudy_link_kick_tracking` and
`rxstudy_link_armed`). The worst delay of each scheme over the single bits,
the first edges after a hold and a 40-bit PRBS7 stretch is listed below.

| Corner | Scheme 1 rise / fall ps | Scheme 2 rise / fall ps | Scheme 3 rise / fall ps | Scheme 3 wire rise / fall ps |
|--------|-------------------------|-------------------------|-------------------------|------------------------------|
| tt | 805 / 1079 | 290 / 1017 | 268 / 274 | 113 / 98 |
| ss_cold | 2385 / 2440, 2 edges lost | 357 / 1729, 6 edges lost | 334 / 320 | 144 / 120 |
| ss_hot | 896 / 1325 | 368 / 1245, 2 edges lost | 344 / 339 | 150 / 124 |
| ff_cold | 632 / 838 | 226 / 788 | 203 / 225 | 87 / 77 |
| ff_hot | 389 / 762 | 231 / 701 | 206 / 230 | 87 / 79 |
| sf_cold | 1044 / 1106 | 283 / 1038 | 253 / 261 | 112 / 96 |
| fs_hot | 582 / 1029 | 297 / 966 | 282 / 292 | 115 / 101 |

The third scheme meets the delay row at every sign-off corner, with 6 ps of
margin at ss_hot (rise after a hold low, 343.9 ps) and 11 ps at ss_hot on the
fall (339.4 ps after a single 1). The scheme 3 columns are those of the kept
bias (section 4). With the 200-device stack the rises were the same and the
falls 0.3 to 2.7 ps slower. The wire takes 144 to 150 ps of the rise and
120 to 124 ps of the fall at the slow corners, and the receiver the other 185
to 220 ps. The second scheme shows that the kick alone brings the rise to
within 18 ps of the limit at ss_hot, and that the fall is set by the tracking
receiver's reset. The first scheme misses at every corner.

The receiver's static current in the link and the wire's held levels are
listed below for the third scheme with the kept bias (run
`rxstudy_link_armed`).

| Corner | Receiver, din low nA | Receiver, din high nA | Held high V |
|--------|----------------------|-----------------------|-------------|
| tt | 73.3 | 77.7 | 0.4940 |
| ss_cold | 73.8 | 73.9 | 0.5715 |
| ss_hot | 59.4 | 71.6 | 0.5004 |
| ff_cold | 105.0 | 106.5 | 0.4819 |
| ff_hot | 422.2 | 434.2 | 0.4232 |
| sf_cold | 89.2 | 89.3 | 0.5683 |
| fs_hot | 157.4 | 246.5 | 0.4204 |

## 7. Held states and thresholds

The DC level study of the third scheme (`python -m misa_swing.levels`, run
`grd_kick_levels`) holds din high and low at the seven corners, each at vdd
of 1.1, 1.2 and 1.3 V, with the kept bias. The held high level lies between
0.4204 V (fs_hot) and 0.5715 V (ss_cold), the supply coefficient of the held
level is at most 0.289 (ss_cold), and the idle current of driver and receiver
together is at most 0.880 uA (ff_hot, din high: driver 0.446 uA, receiver
0.434 uA). No held bit is lost. The same study started from `.nodeset` guesses
that put both latch nodes at vdd / 2 (run `grd_kick_levels_mid`) reaches the
same result at every corner and supply. Started from guesses that put each
latch in the state of the other bit, ngspice found no operating point at
ss_cold and 1.1 V with the kit's settings (gmin and source stepping both
failed), so that study stopped there. With the pivot threshold lowered to
1e-18 (run `grd_kick_levels_wrong`, `--option pivtol=1e-18`) it reaches the
free start's levels at every corner and supply, within 0.1 mV and 0.05 nA. The
pivot threshold is the same hazard as the bias's CPU cost (section 4.1), and
the sign-off's idle decks at ss_cold may meet it too.

Note that the kick driver alone holds the wire at 0.346 V at fs_hot and
0.374 V at ff_hot with the tracking receiver (run
`rxstudy_link_kick_tracking`, section 5). With the armed receiver the reset
device's leakage into the wire lifts it to 0.420 and 0.423 V. The held level
of the chosen link thus depends on the receiver's leakage at the hot
corners.

The receiver's thresholds were taken from slow ramps of the wire
(`python -m misa_swing.rxcheck thresholds`, run `grd_kick_rx_thresholds`) with
the 200-device stack, and are listed below against the link's held levels of
that run. They were not taken again with the kept bias.

| Corner | Rising V | Falling V | Held high V | Margin to held low V | Margin to held high V |
|--------|----------|-----------|-------------|----------------------|-----------------------|
| tt | 0.3083 | 0.2880 | 0.4939 | 0.288 | 0.186 |
| ss_cold | 0.4057 | 0.2870 | 0.5715 | 0.287 | 0.166 |
| ss_hot | 0.2633 | 0.3182 | 0.5002 | 0.263 | 0.182 |
| ff_cold | 0.3344 | 0.2661 | 0.4819 | 0.266 | 0.148 |
| ff_hot | 0.1422 | 0.3000 | 0.4211 | 0.142 | 0.121 |
| sf_cold | 0.4279 | 0.2917 | 0.5683 | 0.292 | 0.140 |
| fs_hot | 0.1642 | 0.2942 | 0.4187 | 0.164 | 0.125 |

Each held level clears the nearer threshold by at least 0.12 V. At ss_hot,
ff_hot and fs_hot the falling threshold lies above the rising one, as in the
tracking receiver, so a wire that dwells between the two makes dout
oscillate. The check marks every corner as failing, because its DC sweep did
not run at six corners and because of those oscillation bands.

## 8. Reset trade

The reset device's width and its bias were swept on the fixed bench
(`python -m misa_swing.rxstudy sweep`, run `reset_sweep_armed`), with the
200-device stack fed by single-finger segments, before the bias was rebuilt.
The sweep was not run again. A longer
source segment passes less current and lowers vb. The fall at ss_hot is the
slower of the fall after a hold high and the worst PRBS fall. The current is
the receiver's with the wire held high at the bench's level, which at ff_hot
lies 46 mV below the kick driver's own, so it reads higher than in the link.

| Width um | Source segment um | vb - V_H at ss_hot / ff_hot / fs_hot mV | Fall at ss_hot ps | Held high at ff_hot / fs_hot uA |
|----------|-------------------|------------------------------------------|-------------------|---------------------------------|
| 6 | 7.5 | 242 / 222 / 229 | 268.1 | 4.990 / 0.924 |
| 6 | 15 | 171 / 139 / 151 | 307.4 | 0.505 / 0.233 |
| 6 | 30 | 109 / 66 / 84 | 368.2 | 0.247 / 0.104 |
| 12 | 7.5 | 242 / 222 / 229 | 258.0 | 37.08 / 2.593 |
| 12 | 15 (chosen) | 171 / 139 / 151 | 285.9 | 0.860 / 0.379 |
| 12 | 30 | 109 / 66 / 84 | 328.2 | 0.308 / 0.139 |
| 18 | 7.5 | 242 / 222 / 229 | 258.9 | 429.9 / 10.21 |
| 18 | 15 | 171 / 139 / 151 | 283.6 | 1.332 / 0.520 |
| 18 | 30 | 109 / 66 / 84 | 319.8 | 0.370 / 0.174 |

The fall follows the bias more than the width, and the leakage follows the
bias less the held level, as the design review's finding 24 expects. At the
shortest source the leakage grows by two orders with width, because the reset
device then passes well above threshold with the wire high. The sweep's best
point by its own rule (least fall among points within 0.5 uA at ff_hot) is
18 um with the 30 um segment, 319.8 ps and 0.370 uA. The chosen 12 um device
with the 15 um segment is faster on the fall (285.9 ps) and draws 0.860 uA on
the bench, but 0.390 uA in the link (section 6). The best point was not
taken into the link in this release, so its link delay is not known.
## 9. Verify run

The chosen link with the kept bias was run over the full set of 45 corners on
the prbs, hold, idle and psrr benches (`misa-swing verify --sizes
design/grd_kick.toml --corners full --benches prbs,hold,idle,psrr --jobs 7`,
run `verify_grd_kick_full`, 180 decks, 16,289 s of CPU). Every measured row
passes at every point of the set. The worst case of each row is listed below
with the point that set it and its margin.

| Row | Worst | Point | Margin | Margin as share of the limit |
|-----|-------|-------|--------|------------------------------|
| bit_errors | 0 bits | every point | 0 | - |
| bits_checked | 254 bits | every point | 0 | - |
| data_rate | 1 Gb/s | every point | 0 | - |
| swing_min | 0.383 V | ff_125_lo | 33.0 mV | 9.4 % |
| swing_max | 0.6394 V | ss_m40_hi | 10.6 mV | 1.6 % |
| delay | 344.3 ps | ss_125_hi | 5.7 ps | 1.6 % |
| energy | 0.2495 pJ | ff_125_hi | 0.0505 pJ | 16.8 % |
| psrr_step | 0.2777 | ss_m40_lo | 0.0223 | 7.4 % |
| psrr_ripple | 0.2005 | ss_m40_lo | 0.0995 | 33.2 % |
| idle_current | 0.880 uA | ff_125_lo | 0.120 uA | 12.0 % |
| hold_errors | 0 | every point | 0 | - |
| hold_first_errors | 0 | every point | 0 | - |
| hold_first_delay | 344.3 ps | ss_125_hi | 5.7 ps | 1.6 % |

The delay and the high end of the swing window are the rows that bind. The
delay is 344 ps at ss with the high-RC wire at both 27 and 125 degC, and the
next point (ss_m40_hi) is at 333 ps, so ss with the high-RC wire sets it over
the whole temperature range. The swing window holds 33 mV at its low end and
10.6 mV at its high end, more than the 5 to 7 mV that the probes which chose
the clamp had left. Both the delay and swing_max lie inside the search's 5 %
margin, so the link as sized would not count as a winner of the search.

The energy is 0.223 to 0.250 pJ per bit over the set, inside the 0.3 pJ row
but two to three times what a plain full-swing driver on the same wire spends
(0.087 to 0.107 pJ per bit in the measurement the plan quotes in its section
on receivers; no run of the project holds a full-swing reference yet). The
link thus does not yet do what it exists for.

## 10. Misses and weaknesses

The third scheme with the kept bias meets every measured row over the full set
of 45 corners at schematic level. The following stand open.

- The delay margin is 5.7 ps at ss_125_hi and about the same at ss_27_hi,
  and swing_max has 10.6 mV at ss_m40_hi, both under 5 % of the limit.
- The energy per bit is two to three times that of a full-swing driver on the
  same wire, because the kick drives the far end past 1 V on every rising
  edge.
- The rise relies on the driver's kick. On the fixed bench, whose source
  stops at the held level, the armed receiver's rise takes 389 to 755 ps from
  the wire's mid-swing.
- The held high level at fs_hot and ff_hot rests on the receiver's reset
  leakage. The kick driver alone holds 0.346 V at fs_hot, under the swing
  window.
- The kept bias lies 4.9 mV above the 200-device stack at ff_hot, 0.1 mV
  inside the acceptance of section 4.1.
- The thresholds cross at ss_hot, ff_hot and fs_hot (section 7), and were not
  taken again with the kept bias. The fixed bench and the reset sweep were not
  run again either.
- From a wrong latch state ngspice finds no operating point at ss_cold and
  1.1 V with the kit's settings (section 7). The sign-off's idle decks at
  ss_cold have not been run on this link.
- The CPU ratio of ss_cold to tt (2.64) meets the condition of at most 3,
  but repeated measurements of one deck differed by about a quarter (section
  4.1).
- The armed output disarms its driver two slow inverters after dout
  switches. If the latch's restore took longer, dout would be driven back.
  That race was not measured apart.
- No mismatch, crossings, layout or extracted run exists for the new cells,
  and the signed-off link is still the first link.
