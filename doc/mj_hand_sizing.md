# MJ baseline: hand sizing

## 1. Design

The MJ baseline drives the wire with two mechanisms in parallel. A boost PMOS
to vdd and a boost NMOS to vss carry each transition from the rail, and a sense
inverter on the wire ends the boost once the wire has crossed its threshold. A
diode-connected pair, the same output stage as the DDC, holds the level
afterwards and sets the level the wire drifts to during a long hold. The
reconstruction of the circuit from its publication is described in the
baseline document (doc/baselines.md, section 4).

The devices of the driver are listed below with their hand sizes. All are lv
devices at L = 0.13 um and one finger, except where the table says otherwise.
The sizes are those of `design/mj_hand.toml`.

| Instance | Type | W (um) | Role |
|----------|------|--------|------|
| XMN1, XMP1 | nmos, pmos | 1.0, 2.0 | first pre-driver inverter, `din` to `din_b` |
| XMN2, XMP2 | nmos, pmos | 2.0, 4.0 (two fingers) | second pre-driver inverter, `din_b` to `gate` |
| XMNU | nmos | 2.0 | diode-connected pull-up, drain on vdd, source on the wire |
| XMPD | pmos | 2.0 | diode-connected pull-down, drain on vss, source and n-well on the wire |
| XMNS, XMPS | nmos, pmos | 1.0, 2.0 | sense inverter, wire to `sense` |
| XMNA1, XMNA2, XMPA1, XMPA2 | nmos, pmos | 1.0, 1.0 | NAND of `gate` and `sense`, drives `up_b` |
| XMPO1, XMPO2, XMNO1, XMNO2 | pmos, nmos | 2.0, 0.5 | NOR of `gate` and `sense`, drives `down` |
| XMPB | pmos | 2.2 | boost pull-up, on while `din` is high and the wire is below the sense threshold |
| XMNB | nmos | 1.1 | boost pull-down, on while `din` is low and the wire is above the sense threshold |

The receiver and the wire are those of the first link, so the baseline differs
from the first link only in its driver.

## 2. Objective

MJ is not expected to meet the full specification, because its held levels
come from the same diode pair as the DDC's. The hand sizing therefore has an
objective of its own, which the hand-sized point meets and which a later search
must use to reproduce it. It is stated below and recorded in the
`[objective]` table of `design/mj_hand.toml`.

| Item | Value |
|------|-------|
| Corner | tt, 27 °C, 1.2 V, typical wire |
| Bench | prbs (PRBS7 at 1 Gb/s, 254 compared bits) and idle |
| Objective | least energy per bit (`prbs.energy_pj`) |
| Wire delay | at most 230 ps, from `din` to the far end of the wire crossing the middle of its own swing, worst edge |
| Swing at the far end | at least 0.40 V (least over bits) and at most 0.60 V (greatest over bits) |
| Bit errors | none |
| Idle current | at most 1 uA |
| Run drift | at least 23 mV (`prbs.long_high_v` − `prbs.long_low_v` − `prbs.swing_min_v`, section 3.8) |

A search reproduces the hand sizing when each width it searches (section 6.1)
lies within 25 % of the hand value and the wire delay within 15 % of the hand
figure.

## 3. Hand calculation

### 3.1 Device data

The device currents come from the DC sweep of the kit's lv models in the
sweep report (`runs/mj_dc_sweep/report.md`, written by
`python -m misa_swing.dcsweep` from `tests/cases/mj_dc_sweep/sweep.sp`). The
capacitances come from `tests/cases/mj_dc_sweep/charge.sp`, which ramps one
terminal of a 1 um device over 1.2 V in 1 ns and averages the charging
current. The values used at tt are listed below, per um of width.

| Quantity | nmos | pmos |
|----------|------|------|
| on current, 1.2 V across the device | 400.5 uA | 211.5 uA |
| on current, 0.9 V | 381.6 uA | 196.9 uA |
| on current, 0.6 V | 351.9 uA | 173.1 uA |
| follower current, wire at 0.3 / 0.5 / 0.7 V (nmos) and 0.9 / 0.7 / 0.5 V (pmos) | 129 / 29.5 / 1.33 uA | 83.8 / 29.0 / 3.78 uA |
| gate capacitance over the full swing | 1.689 fF | 1.434 fF |
| drain capacitance over the full swing, gate off | 0.911 fF | 0.749 fF |

A logic stage's delay is taken as C·(VDD/2)/I with I the mean on current over
the output's first half swing (1.2 to 0.6 V across the device), doubled
because each input is a ramp as slow as the stage's own output. A series pair
gives half the current of one device.

### 3.2 Wire load

The wire's π3 model at the typical variant holds 189.7 fF and 354.1 Ω. The
receiver's input gates add 4.7 fF. The driver adds its boost drains (2.6 fF),
the diode pair's sources (3.3 fF) and the sense inverter's gates (4.6 fF). The
total load is C_t = 204.9 fF.

### 3.3 Levels

The boost stops when the wire crosses the sense inverter's threshold, so in a
steady pattern the wire swings about that threshold. The sense inverter is
balanced (1 um nmos against 2 um pmos, whose on currents differ by a factor of
two), so its threshold is taken as VDD/2 = 0.60 V. The target swing is 0.42 V,
between the objective's 0.40 V floor and the energy that a larger swing costs,
which puts the levels at 0.39 V and 0.81 V.

### 3.4 Delay

The rising edge passes three logic stages before the boost conducts. Their
loads and delays are listed below.

| Stage | Load | Drive | Step delay | With input ramp |
|-------|------|-------|------------|-----------------|
| XMN1 pulls `din_b` down | 11.5 fF | 1 um nmos, 376 uA | 18.4 ps | 36.8 ps |
| XMP2 pulls `gate` up | 17.9 fF | 4 um pmos, 769 uA | 14.0 ps | 27.9 ps |
| NAND pulls `up_b` down | 5.6 fF | two 1 um nmos in series, 188 uA | 17.7 ps | 35.5 ps |

The boost is on 100 ps after `din` crosses 0.6 V. It then lifts the wire from
0.39 V to the middle of the swing, 0.60 V. Over that range the boost PMOS
carries a mean of 181.5 uA/um (399 uA for 2.2 um) and the NMOS of the diode
pair a mean of 36 uA/um (72 uA for 2 um), so I_up = 471 uA. Lifting C_t by
0.21 V takes 91.2 ps. A current driven into a distributed RC line leaves the
far end behind the mean voltage by R·C_t/6, which is 12.1 ps here.

The rising edge thus reaches the middle of its swing at the far end after
100.2 + 91.2 + 12.1 = 204 ps. The falling edge works the same way through the
NOR and the boost NMOS (91.1 ps of logic, I_dn = 461 uA, 93.3 ps of ramp) and
takes 197 ps, so the rising edge sets the wire delay.

### 3.5 Boost width

The logic and the far-end lag take 112 ps of the 230 ps budget, which leaves
118 ps for the ramp and asks for 366 uA. Less the diode pair's 72 uA, the
boost PMOS must be at least 1.61 um wide. It is made 2.2 um, which leaves the
hand model a third of the current as margin, because the model leaves out the
boost's own gate ramp and the receiver's load on the far end. The boost NMOS
is sized to the same current, 2.2 um × 181.5 / 362 = 1.1 um.

A wider boost does not shorten the wire delay much, because the sense loop
lets the wider boost deliver more charge before it stops, so the swing grows
with the boost and the time to mid-swing stays near the loop time. It costs
energy through the larger swing and the larger gate, so the narrowest boost
that meets the delay and the swing floor is the least-energy point.

### 3.6 Diode pair, sense inverter and gates

The diode pair only holds the level between edges and sets the level after a
long hold, so it is made 2 um each, small against the boost. Its current adds
about a sixth to I_up at the start of an edge. Section 3.8 turns the holding
strength of this choice into a limit of the objective. The sense inverter must
follow the wire within a few tens of picoseconds, so it is made at the short length
(1 um and 2 um). At the DC operating point the diode pair pulls the wire
close to a rail, where one sense device is off, so its through current stays
far below the idle row (section 4 gives the held levels). The NAND and NOR are of single 1 um devices, with the NOR's
series PMOS at 2 um so that `down` rises about as fast as `up_b` falls.

### 3.7 Energy

A PRBS7 pattern has 32 rising edges in 127 bits, so 0.252 rising edges per bit.
Each rising edge draws C_t·ΔV from vdd for the wire, and each full cycle of an
internal node draws C·VDD². The energy per bit is estimated below.

| Part | Capacitance | Energy per bit |
|------|-------------|----------------|
| wire, 0.42 V swing | 204.9 fF | 0.026 pJ |
| driver nodes (`din_b`, `gate`, `up_b`, `down`, `sense`, gate-internal nodes) | 50.5 fF | 0.018 pJ |
| receiver nodes and the 20 fF load on `dout` | 29.5 fF | 0.011 pJ |
| total | | 0.055 pJ |

The estimate leaves out the through current of the sense inverter and of the
receiver's input stage while the wire ramps through their thresholds.

### 3.8 Diode pair after a long run

Between edges only the diode pair drives the wire. Once the boost has stopped,
the follower of the current level keeps pulling the wire towards its own held
level with the subthreshold current of the DC sweep (lv device currents for
hand sizing, section 3).
The PMOS follower sits in its own n-well on the wire and the NMOS follower has
its body on vss, as in the sweep's follower configurations. The longer the
run, the further the follower carries the wire, so the far-end levels at the
end of PRBS7's longest runs (seven ones, six zeros) show how strongly each
follower holds it. The diode pair is sized against the run drift, the
distance the followers carry the wire over those runs beyond the levels that
single bits leave:

run drift = long_high_v − long_low_v − swing_min_v

A narrower follower gives a smaller run drift, so the limit is a least value.
The level at the end of a run is not limited on its own, because it also
contains the level at which the boost stops. That level moves with the boost
NMOS, which the search varies as well, and the hand model does not predict it
(section 5). A limit on the level alone would let a wider boost NMOS stand in
for a wider diode PMOS. Measured from the single-bit level, a wider boost works
against the run drift instead, because it leaves the wire where the follower
carries less current.

Between two rows of the sweep the follower current falls by a decade per
slope S10, so with S = S10 / ln 10 the level moves as

ΔV(t) = S · ln(1 + t / τ),  τ = C_t · S / (W · I0)

where I0 is the current per um at the level V0 where the boost leaves the far
end, t counts from that moment and C_t is the load of section 3.2. The hand
model of section 3.3 gives only a target for V0, so V0 and its moment are taken
from the simulated hand point (run `verify_mj_hand2`, corner tt, section 4):
0.404 V after a falling edge and 0.808 V after a rising edge, 0.4 ns after the
`din` edge. The single-bit level is sampled 1 ns after the edge and the end of
the longest run 6 ns (zeros) or 7 ns (ones) after it. The arithmetic for the
2.0 um pair is given below.

| Quantity | Diode PMOS, six zeros | Diode NMOS, seven ones |
|----------|-----------------------|------------------------|
| V0 | 0.404 V | 0.808 V |
| sweep rows used (tt) | 1 uA/um at 0.426 V, 100 nA/um at 0.332 V | 100 nA/um at 0.786 V, 10 nA/um at 0.855 V |
| S10, S | 94 mV, 40.8 mV | 69 mV, 30.0 mV |
| I0 per um | 1 uA × 10^(−22/94) = 0.583 uA | 100 nA × 10^(−22/69) = 48.0 nA |
| W · I0 at 2.0 um | 1.167 uA | 96.0 nA |
| τ | 7.17 ns | 64.0 ns |
| ΔV at the single-bit sample (t = 0.6 ns) | 3.3 mV | 0.3 mV |
| ΔV at the end of the run (t = 5.6 ns, 6.6 ns) | 23.6 mV | 2.9 mV |
| share of the run drift | 20.3 mV | 2.7 mV |

The run drift of the hand point is 20.3 + 2.7 = 23.0 mV. The objective's limit
`run_drift_min` is set to this figure, so the limit binds at the hand point in
the hand model. It keeps the 2.0 um of section 3.6 and gives no new width, so
the hand point is unchanged. The shares at a quarter less and a quarter more
width are listed below.

| Width of the follower | PMOS share | NMOS share |
|-----------------------|------------|------------|
| 1.5 um | 16.3 mV | 2.0 mV |
| 2.0 um | 20.3 mV | 2.7 mV |
| 2.5 um | 23.7 mV | 3.3 mV |

A quarter of the PMOS width moves the run drift by 3.4 to 4.0 mV, so the
limit holds the diode PMOS to the 25 % tolerance as long as the hand figure
lies within about 3.5 mV of the simulated one. The same change of the NMOS
width moves it by 0.6 mV, less than the hand model's own error on the NMOS
share (2.7 mV against 3.6 mV simulated, section 4). The far-end level after
the run of ones is no better, because it follows the boost PMOS, which sets
V0, far more than the NMOS follower. No limit the hand model can work out
holds the diode NMOS to 25 % at tt, so a reproduction holds it at its hand
width and does not search it (section 6.1).

The run-drift criterion was chosen after the first reproduction had missed on
the diode widths (section 6.2), so the second reproduction is not a blind test
of the hand model. Trial simulations at tt, which are not kept in the project,
stepped each boost and diode width one at a time before the choice.
In them the level at the end of the run of zeros fell by about as much per
unit of energy with a wider boost NMOS as with a wider diode PMOS, which is why
the run drift and not the level is limited.

## 4. Simulated point

The hand point was simulated again at the objective's corner in the verify run
`verify_mj_hand2` (`misa-swing verify --corners signoff --benches prbs,idle`,
corner tt). Every simulated figure below is that run's tt result. The verify
report rounds them and leaves out the far-end levels after the longest runs,
so these were read from the run's kept tt waveform with the prbs bench's own
post-processing, which computes the figures the search judges. The hand
figures and the simulated ones are compared below.

| Figure | Hand | Simulated | Difference |
|--------|------|-----------|------------|
| wire delay | 204 ps | 224 ps | +10 % |
| energy per bit | 0.055 pJ | 0.06397 pJ | +16 % |
| run drift | 23.0 mV | 26.4 mV | +15 % |
| PMOS share, far end 1 ns to 6 ns after the falling edge | 20.3 mV | 22.0 mV (0.4014 to 0.3794 V) | +8 % |
| NMOS share, far end 1 ns to 7 ns after the rising edge | 2.7 mV | 3.6 mV (0.8087 to 0.8123 V) | +33 % |
| swing at the far end, least / greatest | 0.42 V (target) | 0.406 / 0.433 V | |
| far-end level at the end of the longest runs, ones / zeros | not estimated | 0.812 / 0.379 V | |
| peak at the far end | not estimated | 0.813 V | |
| delay to `dout` | not estimated | 449 ps | |
| idle current | not estimated | 0.0074 uA | |
| held levels at the operating point, high / low | not estimated | 1.050 / 0.067 V | |

The point meets every limit of its objective, the run drift with 3.4 mV to
spare. The two shares add up to 25.6 mV and not to 26.4 mV, because the least
swing takes the least high and the greatest low level over every bit, which
are not exactly the first bits of the longest runs. By the slope of section
3.8, 3.4 mV of run drift is worth about a fifth of the PMOS width, so with the
hand's boost widths the limit should bind in simulation near 1.6 um, inside
the tolerance.

The simulated wire delay is 10 % longer than the hand figure. The model's
largest simplification is the ramp, where the boost's current is taken at its
full value from the moment `up_b` crosses 0.6 V, while the boost in fact turns
on over the fall of `up_b`. The simulated energy is 16 % above the estimate,
which leaves out the through current named in section 3.7. An earlier verify
run of the same sizes (`verify_mj`, corner `tt_27_typ`) gave 222 ps and
0.064 pJ. `tests/test_mj_hand.py` runs the point at tt and holds the simulated
wire delay within 15 % of the hand figure and the energy within 25 %, and
holds the simulated point to every row of its objective and its run drift
within 25 % of the hand figure.

Note that the comparison is not a blind prediction. The hand model was written
after trial simulations of MJ at tt that are not kept in the project: a first
sizing with a 0.5 um long sense inverter, whose slow feedback let the boost run
the wire close to both rails, and a small grid of boost and diode widths. The
short sense inverter and the rule that doubles each stage's step delay were
chosen with those trials known.

## 5. Limits of the hand sizing

The swing is not predicted by the hand model beyond its target. It is set by
how much charge the boost delivers before the sense loop stops it, and that
depends on the loop's delay, which changes with the wire's slope at the sense
input. For the same reason the levels where the boost leaves the wire are
taken from simulation in section 3.8. The diode pair's gates are about a tenth
of the driver's switched node capacitance in section 3.7. Each um of diode
PMOS costs about 0.5 fJ per bit through its gate (1.434 fF switched at 0.252
full cycles per bit), under 1 % of the energy per bit, so the energy alone
leaves its width loose and the run-drift limit must hold it. The diode NMOS is
held by no limit at tt (section 3.8). The boost widths are held by the swing
floor and the wire delay, which the simulated hand point meets with 6 mV and
6 ps to spare.

## 6. Reproduction by the search

### 6.1 Searched widths

`misa-swing size --objective design/mj_hand.toml` searches the widths listed
below for the objective of section 2, between the bounds of
`design/search.toml` and with every other size at the hand point. The row that
holds each width at the least energy is given with it.

| Width | Hand | Search bounds | Held by |
|-------|------|---------------|---------|
| boost NMOS (`driver.boost.wn`) | 1.1 um | 0.55 to 3.3 um | swing floor, wire delay of the falling edge (section 3.5) |
| boost PMOS (`driver.boost.wp`) | 2.2 um | 1.1 to 6.6 um | wire delay, swing floor (section 3.5) |
| diode PMOS (`driver.out.wp`) | 2.0 um | 1 to 6 um | run drift (section 3.8) |
| diode NMOS (`driver.out.wn`) | 2.0 um | not searched | held at the hand width (section 3.8) |

The first attempt also searched the diode NMOS. It was taken out of the search
for the second attempt, because section 3.8 finds no limit that holds it to
the tolerance, and a width that no row holds is set by the sampler.

### 6.2 Attempt 1

The first attempt searched the four widths of the boost and the diode pair
for the objective of section 2 without the run-drift row, with every other
size at the hand point (run `size_mj_reproduction`, commit 90a3418, 40 Optuna
trials and 3 NSGA-II generations of 16, 88 candidates, 5981 s of CPU, four
decks at once). The widths are searched between the bounds of `design/search.toml` (0.55 to 3.3 um
for the boost NMOS, 1.1 to 6.6 um for the boost PMOS, 1 to 6 um for each diode
device). The least-energy point that meets every limit is compared with the
hand point below.

| Figure | Hand | Found | Deviation | Tolerance | Result |
|--------|------|-------|-----------|-----------|--------|
| boost NMOS width | 1.1 um | 1.13 um | +2.7 % | 25 % | within |
| boost PMOS width | 2.2 um | 2.34 um | +6.4 % | 25 % | within |
| diode NMOS width | 2.0 um | 4.19 um | +109.5 % | 25 % | miss |
| diode PMOS width | 2.0 um | 1.26 um | −37.0 % | 25 % | miss |
| wire delay | 204 ps | 227.1 ps | +11.3 % | 15 % | within |

The found point uses 0.0646 pJ per bit, against 0.064 pJ for the simulated hand
point (section 4), so the search did not find a lower energy than the hand
point within its budget. Its swing floor binds (0.417 V against 0.40 V) and its
wire delay is close to the limit (227.1 ps against 230 ps).

The two boost widths are reproduced. The two diode widths miss, for the reason
section 5 gives: the energy hardly depends on them. The feasible points within
2 % of the least energy have diode NMOS widths from 3.28 um to 5.41 um and
diode PMOS widths from 1.26 um to 5.84 um, so the search's choice among them is
set by the sampler and not by the objective. The miss was entered in
`signoff/pending`, and the bounds and the tolerance were left as they are.

### 6.3 Attempt 2

The second attempt searched the three widths of section 6.1 for the objective
with the run-drift row, with the budget and the tolerances of the first (run
`size_mj_reproduction2`, commit 681d0d3 with uncommitted changes, 40 Optuna
trials and 3 NSGA-II generations of 16, 88 candidates of which 82 were
simulated and none was unsolved, 164 decks' candidates, 676 s of CPU, two
decks at once). The least-energy point that meets every limit, nsga2 3.0, is
compared with the hand point below.

| Figure | Hand | Found | Deviation | Tolerance | Result |
|--------|------|-------|-----------|-----------|--------|
| boost NMOS width | 1.1 um | 1.06 um | −3.6 % | 25 % | within |
| boost PMOS width | 2.2 um | 2.20 um | 0.0 % | 25 % | within |
| diode PMOS width | 2.0 um | 2.84 um | +42.0 % | 25 % | miss |
| wire delay | 204 ps | 224.7 ps | +10.1 % | 15 % | within |

The second attempt misses on the diode PMOS. The found point uses 0.06413 pJ
per bit. Its swing floor binds (0.4023 V against 0.40 V), but its run drift is
35.0 mV, 12.0 mV above the limit, so the run-drift row does not hold the
diode PMOS at the found point. The simulated hand point meets every row with
0.06397 pJ (section 4), 0.25 % less than the found point, so the search again
stopped short of the least energy within its budget. The feasible points
within 1 % of the least energy found have diode PMOS widths from 2.27 um to
2.94 um, and those within 2 % from 2.27 um to 5.40 um.

No feasible point with a diode PMOS narrower than 2.27 um was simulated. The
six candidates under 1.6 um all fell short of the run drift, as section 3.8
expects. The four between 1.74 um and 2.14 um failed the wire delay or the run
drift with a boost PMOS of 3.06 um or more, far from the hand point. The row
thus excludes the narrow widths, but the energy, which changes by under 1 %
per um of diode PMOS (section 5), does not draw the search onto the limit
within 88 candidates.

The criterion was fixed before this run and is not changed after it. The miss
stands, and the bounds, the tolerances and the run-drift limit are left as they
are.
