# Own driver grd: level study and first tracking receiver

## 1. Design

The own driver `grd` holds both wire levels against ground. While din is low
an NMOS pull-down holds the wire at 0 V, which costs no static current and
follows no supply. A rising edge is driven from vdd by an NMOS boost whose
gate is charged for three inverter delays after din rises and is discharged
by an NMOS gated by the wire itself, so the boost ends near an NMOS threshold
above ground. While din is high a weak hold path keeps the wire at the knee of
a diode stack. The boost gate is held at vss by the pre-driver for the whole
of a low bit (design review, finding 17).

The hold path is the subject of the level study in sections 2 to 5. The chosen
hold is a switched diode-connected PMOS (0.15/15 um) from vdd into a stack of
ten diode-connected minimum NMOS (0.15/0.13 um) to vss. The PMOS passes less
current as the wire rises and more as the temperature rises, and the second
trend offsets the stack's fall in V_GS with temperature.

The receiver `tracking` is a latch with a DC path from the wire in both held
states. A wire-gated NMOS (8 um) pulls node sb low when the wire rises, which
sets dout high. A common-gate NMOS (8 um) from the wire pulls node rb low when
the wire falls, which sets dout low. Its gate vb is a copy of the driver's
hold path (a diode-connected PMOS into a stack of ten diode-connected NMOS of
the same type and body connection) at a lower current density, so vb stays
29 to 60 mV below the held high level at every corner (run `grd_levels`) and
the common-gate device is off there. Each latch node has a weak PMOS pull-up gated by the
other node, which its pull-down beats at the held wire level. A PMOS pair
restores each node for three inverter delays after the other node falls and
is off in both held states. The output is a three-stage taper for the
benches' 20 fF.

The files are listed below.

| File | Contents |
|------|----------|
| `misa_swing/templates/drivers/grd.spice.j2` | the grd driver |
| `misa_swing/templates/receivers/tracking.spice.j2` | the tracking receiver |
| `design/grd.toml` | sizes of both, with the first link's wire |
| `tests/cases/grd_levels/attempt1.sp` to `attempt3.sp` | hold paths of the three attempts |
| `misa_swing/levels.py`, `misa_swing/templates/levels.sp.j2` | the DC level study |
| `misa_swing/rxcheck.py` | receiver thresholds and the long-hold transient |

The grd driver and the tracking receiver are in the tool and have no layout.
At the time of this study the signed-off link was the first link (now `design/first_link.toml`).

## 2. DC level study

Each scheme is solved at the DC operating point with din held high and held
low, at the seven sign-off corners, each at vdd of 1.1, 1.2 and 1.3 V. The
full link (`python -m misa_swing.levels --sizes design/grd.toml`) joins the
driver and the receiver through the pi3 wire of the corner's variant, with
every driver and receiver on its own supply source so that their currents
read apart, and 20 fF on dout. The attempt decks
(`python -m misa_swing.levels --deck tests/cases/grd_levels/attemptN.sp`)
hold only the hold path of a scheme and the driver's pull-down as its
leakage load.

The figures are defined below.

| Figure | Definition |
|--------|------------|
| V_H, V_L | wire at the receiver input with din held high and held low |
| held swing | V_H - V_L at 1.2 V |
| headroom | vdd - V_H at 1.2 V, the voltage left across the hold path |
| idle current | the worse of the two held states, driver and receiver together |
| supply coefficient | the largest change of V_H or V_L for vdd at 1.1 or 1.3 V, over 0.1 V |

A scheme passes when its held swing lies within 0.3675 to 0.6175 V at every
corner (the 0.35 to 0.65 V window with 5 % margin), its supply coefficient is
at most 0.3 at every corner, its idle current at ff_hot is at most 1 uA, and
no held bit is lost.

## 3. Attempts

Three schemes were recorded as attempts. They were chosen after DC sweeps of
keeper and clamp sizes in a scratch folder, which are not committed. The
results below are those of runs `grd_levels_attempt1` to `grd_levels_attempt3`.

| # | Hold path | Held swing V | Worst corner | Coefficient | Idle at ff_hot uA | Result |
|---|-----------|--------------|--------------|-------------|-------------------|--------|
| 1 | PMOS source (0.15/20 um, gate on vss) into one diode NMOS 0.15/0.13 um | 0.266 to 0.559 | ff_hot low | 0.121 | 0.259 | fails the window at ff_hot and fs_hot |
| 2 | the same source into one long diode NMOS 0.15/6 um | 0.334 to 0.543 | ff_hot low | 0.346 | 0.258 | fails the window at ff_hot and fs_hot, and the coefficient at five corners |
| 3 | diode-connected PMOS 0.15/15 um into ten diode NMOS 0.15/0.13 um in series | 0.372 to 0.572 | ff_hot low | 0.289 | 0.143 | passes |

The first attempt is the plain scheme. A short diode at a constant current
spreads by 0.29 V over the corners, more than the 0.25 V of the window with
margin. The second attempt runs a long diode near its zero temperature
coefficient, which narrows the spread to 0.21 V, but the long device sits in
moderate inversion. At ss_hot the source's current rises by 27 % from 1.1 to
1.2 V and the level by 35 mV, about 0.14 V per e-fold of current (run
`grd_levels_attempt2`, section 5), so the supply coefficient reaches 0.35. The third attempt keeps
short devices in weak inversion, which keeps the coefficient low, and takes
the spread out with the keeper. A diode-connected PMOS passes 27 nA at
ss_cold and 143 nA at ff_hot, so its current rises where the stack's V_GS
falls.

## 4. Chosen scheme in the link

The full link with the tracking receiver passes the study (run `grd_levels`).
Its figures at 1.2 V are listed below. V_L is below 0.1 mV at every corner.

| Corner | V_H V | Headroom V | Coefficient | Idle uA | Driver high / low uA | Receiver high / low uA | vb V |
|--------|-------|------------|-------------|---------|----------------------|------------------------|------|
| tt | 0.4915 | 0.7085 | 0.232 | 0.120 | 0.073 / 0.001 | 0.046 / 0.046 | 0.450 |
| ss_cold | 0.5715 | 0.6285 | 0.289 | 0.048 | 0.027 / 0.000 | 0.020 / 0.020 | 0.530 |
| ss_hot | 0.4866 | 0.7134 | 0.242 | 0.087 | 0.051 / 0.006 | 0.036 / 0.040 | 0.427 |
| ff_cold | 0.4815 | 0.7185 | 0.214 | 0.218 | 0.138 / 0.001 | 0.079 / 0.080 | 0.453 |
| ff_hot | 0.3753 | 0.8247 | 0.200 | 0.509 | 0.252 / 0.176 | 0.218 / 0.333 | 0.337 |
| sf_cold | 0.5682 | 0.6318 | 0.245 | 0.114 | 0.069 / 0.000 | 0.045 / 0.045 | 0.525 |
| fs_hot | 0.3866 | 0.8134 | 0.224 | 0.193 | 0.098 / 0.061 | 0.095 / 0.117 | 0.346 |

The least held swing is 0.3753 V at ff_hot, 7.8 mV inside the window with
margin, and the greatest is 0.5715 V at ss_cold. The largest change with
supply is always V_H at 1.1 V. The idle current at ff_hot is set by the
held-low state, where the boost (12 um) and the receiver's set device (8 um)
leak at V_GS = 0 with the full supply across them, and the receiver's replica
takes 79 nA. With the wire held low, the common-gate device is on but its
drain rb sits at the wire's 0 V, so it carries no current. With the wire
held high, the set device is on with its drain sb at 0 V, and the
common-gate device leaks into the wire from rb.

Every internal node is driven in both held states. With din held low the
boost gate bg lies within 0.04 mV of vss at every corner (run `grd_levels`,
section 9). The same study started from `.nodeset` guesses that put each
receiver latch in the state of the other bit (run `grd_levels_wrong`) and
both latch nodes at vdd / 2 (run `grd_levels_mid`) reaches the same
operating point at every corner and supply, within 0.01 nA, with no held bit
lost.

## 5. Check against device currents

The held high level of the third attempt at tt is found a second time from
the kit's device currents by a load line. `tests/cases/grd_levels/loadline.sp`
sweeps the keeper branch and the clamp stack apart over the same wire node,
and `tests/test_levels.py` takes the voltage where the two currents are
equal. The load line gives 0.49160 V against 0.49154 V from the operating
point. Half the keeper current moves the load-line level to 0.4641 V, 27 mV
away, so the test holds the difference to 10 mV.

## 6. Receiver thresholds

The receiver alone is ramped quasi-statically from 0 to 0.8 V and back
(`python -m misa_swing.rxcheck thresholds`, run `grd_rx_thresholds`). The
rising threshold is the wire level at which dout crosses vdd / 2 going up,
and the falling threshold the level at which it crosses going down. Both are
listed below against the held levels.

| Corner | Rising V | Falling V | V_H V | Margin to V_L V | Margin to V_H V |
|--------|----------|-----------|-------|-----------------|-----------------|
| tt | 0.2840 | 0.1293 | 0.4915 | 0.129 | 0.208 |
| ss_cold | 0.3836 | 0.1122 | 0.5715 | 0.112 | 0.188 |
| ss_hot | 0.2432 | 0.1436 | 0.4866 | 0.144 | 0.243 |
| ff_cold | 0.2955 | 0.1266 | 0.4815 | 0.127 | 0.186 |
| ff_hot | 0.1344 | 0.1697 | 0.3753 | 0.134 | 0.206 |
| sf_cold | 0.3540 | 0.1369 | 0.5682 | 0.137 | 0.214 |
| fs_hot | 0.1637 | 0.1466 | 0.3866 | 0.147 | 0.223 |

Both thresholds follow the held high level over the corners, the rising one
from 0.13 V at ff_hot to 0.38 V at ss_cold. Each held level clears the
nearer threshold by at least 0.11 V. The thresholds of a DC sweep of the
input agree with the ramp within 0.5 mV at the five corners where the sweep
completes, and `tests/test_rxcheck.py` holds the two within 10 mV at tt.

At ff_hot and fs_hot the falling threshold lies above the rising one. Between
the two (0.134 to 0.170 V at ff_hot) both pull-downs beat their weak
pull-ups, no state is stable, and a slow two-way ramp makes dout toggle 21
times at ff_hot and 7 times at fs_hot. The DC sweep at ff_hot finds no
operating point in that span and stops. A wire that dwells there, which no
held state and no PRBS edge does, would make dout oscillate. This is a
weakness of the present sizing (section 9).

## 7. Transient figures

The link was run with `misa-swing verify` at the seven sign-off corners on the
PRBS, psrr and idle benches, at schematic level with the pi3 wire of each
corner's variant (run `verify_grd`, 3745 s of CPU). A run over the full set of
45 corners was started and stopped after 43 of its 135 decks, because at
about 3 CPU minutes a deck it would not have finished within this release's
work, so no figure of it is quoted. The figures at each corner are listed
below.

| Corner | Bit errors | Swing min V | Swing max V | Delay ps | Wire delay ps | Energy pJ | Step | Ripple | Idle uA |
|--------|------------|-------------|-------------|----------|---------------|-----------|------|--------|---------|
| tt | 0 | 0.466 | 0.498 | 1009 | 202 | 0.100 | 0.346 | 0.327 | 0.120 |
| ss_cold | 94 | 0.510 | 0.547 | 8483 | 290 | 0.097 | 0.857 | 0.445 | 0.048 |
| ss_hot | 0 | 0.459 | 0.494 | 1244 | 253 | 0.101 | 0.363 | 0.342 | 0.087 |
| ff_cold | 0 | 0.469 | 0.495 | 789 | 155 | 0.100 | 0.353 | 0.313 | 0.218 |
| ff_hot | 0 | 0.443 | 0.456 | 738 | 141 | 0.101 | 0.355 | 0.350 | 0.509 |
| sf_cold | 0 | 0.515 | 0.548 | 1050 | 211 | 0.104 | 0.360 | 0.348 | 0.114 |
| fs_hot | 0 | 0.419 | 0.444 | 986 | 190 | 0.098 | 0.332 | 0.303 | 0.193 |

The wire's swing at bit ends lies within 0.419 to 0.548 V at every corner,
inside the 0.35 to 0.65 V window with at least 69 mV of margin, and the far
end crosses its own mid-swing 141 to 290 ps after din. The energy is at most
0.104 pJ per bit and the idle current at most 0.509 uA, both within their
rows, and no held bit is lost.

Three rows fail. The delay from din to dout is 738 to 1244 ps at six corners,
two to three times the 350 ps row, and at ss_cold the receiver loses 94 of
254 bits. The receiver, not the wire, takes most of the time, because the
far end reaches its mid-swing within 290 ps everywhere. Its set and reset
devices see at most the one-level of 0.42 to 0.55 V on their gates, which is
too little drive for the latch nodes at these sizes. The supply coefficients fail at
every corner, the step from 0.332 to 0.857 and the ripple from 0.303 to
0.445. The bit-end level is set by the boost, whose gate is charged to vdd and
which stops partly as a source follower before the sense discharges its gate,
so a vdd step reaches the wire through the boost. It is largest at ss_cold,
where the sense NMOS is weakest. The DC coefficient of the hold path (0.289 at most) does
not act within the 32 bits that the psrr bench reads.

## 8. Held bits

A held bit is kept. The level study loses no held bit at any corner and supply
from a free, a wrong and a mid-rail start (section 4), and the idle bench of
`verify_grd` finds no hold error at any of the seven corners.

The long-hold transient (`python -m misa_swing.rxcheck longhold`, run
`grd_long_hold`) starts the whole link from its operating point, holds din
for 20 us, then sends one edge, and in two more cases one opposite bit of
1 ns between long holds. Its figures are listed below. In every case dout
kept the held bit at each 1 us sample, and the wire stayed at its held level
from 1 ns to 20 us.

| Corner | Case | First edge ps | Second edge ps | Result |
|--------|------|---------------|----------------|--------|
| ff_hot | held high, falling edge | 751 | - | over 350 ps |
| ff_hot | held low, rising edge | 389 | - | over 350 ps |
| ff_hot | held high, one 0 bit | 751 | 376 | over 350 ps |
| ff_hot | held low, one 1 bit | 389 | 730 | over 350 ps |
| ss_cold | held high, falling edge | 1818 | - | over 350 ps |
| ss_cold | held low, rising edge | 2537 | - | over 350 ps |
| ss_cold | held high, one 0 bit | no edge | no edge | bit lost |
| ss_cold | held low, one 1 bit | no edge | no edge | bit lost |

The first edge after a long hold therefore does not arrive within the delay
limit at either corner, and at ss_cold a single opposite bit between long
holds is lost. The cause is the receiver's speed at the wire's one-level,
which section 7 shows for every edge of the PRBS run as well. At ss_cold the edge
delay of the rising case changed by 59 ps when the time step was halved, more
than the report's 2 ps check, and that case is marked so.

## 9. Misses and weaknesses

The misses and weaknesses of this release of the own driver and receiver are
listed below. The signed-off link is still the first link, whose misses stand
in `signoff/pending`, and the own driver's misses are carried there as
`todo:receiver:delay`.

- The delay row fails at every corner (738 to 8483 ps) and the bit-error row
  at ss_cold (94 bits), from the receiver's speed at the one-level. The first
  edge after a 20 us hold also misses 350 ps at ff_hot and ss_cold, and at
  ss_cold a single opposite bit between long holds is lost.
- The psrr step (0.332 to 0.857) and ripple (0.303 to 0.445) rows fail at
  every corner, because the boost carries vdd onto the bit-end level.
- The receiver's falling threshold lies above its rising one at ff_hot and
  fs_hot, so a wire dwelling between them (0.134 to 0.170 V at ff_hot) makes
  dout oscillate. The weak pull-ups are too weak against the set and reset
  devices at the hot corners.
- Near a threshold some receiver nodes are held only by leakage, so a static
  threshold needs ramps of 4 ms at fs_hot and 400 s at ss_cold to settle.
- The held swing clears the window with margin by only 7.8 mV at ff_hot, and
  the DC supply coefficient reaches 0.289 at ss_cold against 0.3.
- The replica's vb node needs a 64 um2 MOS capacitor to keep the common-gate
  device's coupling from lifting it.
- Mismatch, the crossings and the full 45-corner set were not run on this
  link, and neither cell has a layout.
