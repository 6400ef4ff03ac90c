# Size run size_short

This report was written by `misa-swing size`.

- Command: `misa-swing size --name size_short --trials 24 --generations 2 --population 24 --jobs 8`
- Commit: 6a8a760
- Search space: `design/search.toml`
- Seeds: Optuna TPE seed 1, NSGA-II seed 1; every deck runs mean models, so ngspice draws no random number
- Topologies: ddc, mj, grd_kick
- Budget: 24 Optuna trials, 2 NSGA-II generations of 24, candidates evaluated 8 at a time
- Counts: 24 Optuna trials, 48 NSGA-II candidates on mj, 80 candidates in all
- Simulations: 800 decks' candidates, 4600 s of CPU

## 1. CPU per bench

A timed batch of candidates ran before the search. Its CPU per candidate and bench, and the CPU the whole search is expected to take from it, are listed below.

| Bench | CPU s per candidate |
|-------|---------------------|
| prbs | 80.7 |
| idle | 16.8 |
| psrr | 51.6 |

Expected CPU of the search: 2.98 h for 72 candidates; measured: 1.28 h.

## 2. Resume points

The run was resumed at the points below.

| Phase | At | Note |
|-------|----|------|
| optuna | 0 | 0 trials finished, 8 left running marked failed and asked again |

## 3. Rows not judged in the search

The binding rows below are not constraints of the search.

- Row(name='bits_checked', figure='prbs.bits_checked', limit=254.0, sense='min', unit='bits', stretch=False, samples=None, corners=()): the search pattern compares 40 bits, fewer than sign-off by design
- Row(name='psrr_ripple', figure='psrr.ripple_coeff', limit=0.3, sense='max', unit='', stretch=False, samples=None, corners=()): the search form of the psrr bench has no ripple link
- Row(name='xtalk_glitch', figure='xtalk.glitch_v', limit=0.1, sense='max', unit='V', stretch=True, samples=None, corners=()): stretch row
- Row(name='xtalk_glitch_shielded', figure='xtalk.glitch_shielded_v', limit=0.1, sense='max', unit='V', stretch=True, samples=None, corners=()): stretch row
- Row(name='qcrit', figure='qcrit.qcrit_fc', limit=100.0, sense='min', unit='fC', stretch=True, samples=None, corners=()): stretch row
- Row(name='rx_offset', figure='rxoff.offset_mv', limit=40.0, sense='max', unit='mV', stretch=True, samples=40, corners=('tt',)): stretch row
- Row(name='hold_first_errors', figure='hold.first_bit_errors', limit=0.0, sense='max', unit='bits', stretch=False, samples=None, corners=()): no hold bench in the search
- Row(name='hold_first_delay', figure='hold.first_delay_ps', limit=350.0, sense='max', unit='ps', stretch=False, samples=None, corners=()): no hold bench in the search
- Row(name='bit_errors_mismatch', figure='prbs.bit_errors', limit=0.0, sense='max', unit='bits', stretch=False, samples=6, corners=('ss_cold', 'ff_hot', 'sf_cold', 'fs_hot')): mismatch row of the sign-off run (6 samples)
- Row(name='hold_errors_mismatch', figure='idle.hold_errors', limit=0.0, sense='max', unit='bits', stretch=False, samples=20, corners=('ss_cold', 'ff_hot', 'sf_cold', 'fs_hot')): mismatch row of the sign-off run (20 samples)
- Row(name='drawn_bit_errors', figure='prbs_drawn.bit_errors', limit=0.0, sense='max', unit='bits', stretch=False, samples=None, corners=()): no prbs_drawn bench in the search
- Row(name='drawn_swing_min', figure='prbs_drawn.swing_min_v', limit=0.35, sense='min', unit='V', stretch=False, samples=None, corners=()): no prbs_drawn bench in the search
- Row(name='drawn_swing_max', figure='prbs_drawn.swing_max_v', limit=0.65, sense='max', unit='V', stretch=False, samples=None, corners=()): no prbs_drawn bench in the search
- Row(name='drawn_delay', figure='prbs_drawn.delay_ps', limit=350.0, sense='max', unit='ps', stretch=False, samples=None, corners=()): no prbs_drawn bench in the search
- Row(name='drawn_energy', figure='prbs_drawn.energy_pj', limit=0.3, sense='max', unit='pJ/bit', stretch=False, samples=None, corners=()): no prbs_drawn bench in the search
- Row(name='drawn_psrr_step', figure='psrr_drawn.step_coeff', limit=0.3, sense='max', unit='', stretch=False, samples=None, corners=('tt', 'sf_cold')): no psrr_drawn bench in the search
- Row(name='drawn_psrr_ripple', figure='psrr_drawn.ripple_coeff', limit=0.3, sense='max', unit='', stretch=False, samples=None, corners=('tt', 'ff_hot')): no psrr_drawn bench in the search

## 4. Pareto points of each topology

The points that no other point of the same topology beats on both energy and delay are listed below, with the rows each violates.

### ddc (8 points)

| Point | Energy pJ | Delay ps | Meets every row | Violated rows |
|-------|-----------|----------|-----------------|---------------|
| timing 0 | 0.07171 | 1139.1 | no | swing_min, swing_max, delay, psrr_step |
| optuna 24 | 0.09163 | 1036.8 | no | swing_min, swing_max, delay, psrr_step |
| optuna 31 | 0.09472 | 760.8 | no | swing_min, swing_max, delay, psrr_step |

### grd_kick (6 points)

| Point | Energy pJ | Delay ps | Meets every row | Violated rows |
|-------|-----------|----------|-----------------|---------------|
| timing 2 | 0.2388 | 332.9 | yes | - |

### mj (66 points)

| Point | Energy pJ | Delay ps | Meets every row | Violated rows |
|-------|-----------|----------|-----------------|---------------|
| timing 1 | 0.08957 | 572.3 | no | delay, psrr_step |
| nsga2 1.4 | 0.08957 | 572.3 | no | delay, psrr_step |
| nsga2 2.3 | 0.09036 | 419.6 | no | swing_max, delay, psrr_step |
| timing 7 | 0.1111 | 408.9 | no | swing_max, delay, psrr_step |
| nsga2 1.2 | 0.1111 | 408.9 | no | swing_max, delay, psrr_step |
| nsga2 2.10 | 0.1112 | 398.2 | no | swing_max, delay, psrr_step |
| nsga2 2.14 | 0.1219 | 369.8 | no | swing_max, delay, psrr_step |

![Energy against delay](pareto.png)

## 5. No point meets every row

The least-violating point of each topology and the rows it violates are listed below.

### ddc: point optuna 31

driver.pre1.wn 1.71, driver.pre1.wp 5.57, driver.pre2.wn 5.29, driver.pre2.wp 10.85, driver.out.wn 29.38, driver.out.wp 29.12, receiver.input.wn 4.42, receiver.input.wp 2.66, receiver.output.wn 3, receiver.output.wp 3.1, wire.metal Metal4, wire.width_factor 3.61331, wire.spacing_um 2.39; violated: swing_min, swing_max, delay, psrr_step.

| Row | Worst | Corner | Limit | Margin |
|-----|-------|--------|-------|--------|
| bit_errors | 0 | ss_cold | 0 | 0 |
| data_rate | 1 | ss_cold | 1 | 0 |
| swing_min | 0.1789 | ss_cold | 0.35 | -0.1711 (violated) |
| swing_max | 0.8502 | ff_hot | 0.65 | -0.2002 (violated) |
| delay | 760.8 | ss_cold | 350 | -410.8 (violated) |
| energy | 0.09472 | ff_hot | 0.3 | 0.2053 |
| psrr_step | 0.9667 | sf_cold | 0.3 | -0.6667 (violated) |
| idle_current | 0.4557 | ff_hot | 1 | 0.5443 |
| hold_errors | 0 | ss_cold | 0 | 0 |

### grd_kick: point timing 2

driver.pre1.wn 3, driver.pre1.wp 6, driver.window.wn 0.3, driver.window.wp 0.6, driver.gate.wn 4, driver.gate.wp 4, driver.kick.wp 16, driver.nor.wn 1, driver.nor.wp 2, driver.clamp.wn 20, driver.switch.wn 16, driver.pull.wn 20, driver.keeper.wp 0.15, driver.hold.wn 0.15, wire.metal Metal3, wire.width_factor 1.25, wire.spacing_um 1; violated: .

| Row | Worst | Corner | Limit | Margin |
|-----|-------|--------|-------|--------|
| bit_errors | 0 | ss_cold | 0 | 0 |
| data_rate | 1 | ss_cold | 1 | 0 |
| swing_min | 0.3827 | ff_hot | 0.35 | 0.03266 |
| swing_max | 0.6392 | ss_cold | 0.65 | 0.01076 |
| delay | 332.9 | ss_cold | 350 | 17.15 |
| energy | 0.2388 | ff_hot | 0.3 | 0.06115 |
| psrr_step | 0.2455 | ss_hot | 0.3 | 0.05447 |
| idle_current | 0.8369 | ff_hot | 1 | 0.1631 |
| hold_errors | 0 | ss_cold | 0 | 0 |

### mj: point nsga2 2.10

driver.pre1.wn 2.11, driver.pre1.wp 4.6, driver.pre2.wn 5.11, driver.pre2.wp 4.82, driver.out.wn 2.08, driver.out.wp 4.2, driver.boost.wn 2.81, driver.boost.wp 6.4, driver.sense.wn 2.2, driver.sense.wp 3.41, driver.nand.wn 2.74, driver.nand.wp 1.56, driver.nor.wn 0.99, driver.nor.wp 1.12, receiver.input.wn 3.27, receiver.input.wp 4.2, receiver.output.wn 2.56, receiver.output.wp 5.43, wire.metal Metal3, wire.width_factor 1.40331, wire.spacing_um 2.42; violated: swing_max, delay, psrr_step.

| Row | Worst | Corner | Limit | Margin |
|-----|-------|--------|-------|--------|
| bit_errors | 0 | ss_cold | 0 | 0 |
| data_rate | 1 | ss_cold | 1 | 0 |
| swing_min | 0.633 | fs_hot | 0.35 | 0.283 |
| swing_max | 0.7632 | ff_hot | 0.65 | -0.1132 (violated) |
| delay | 398.2 | ss_cold | 350 | -48.23 (violated) |
| energy | 0.1112 | ff_hot | 0.3 | 0.1888 |
| psrr_step | 0.6716 | ff_hot | 0.3 | -0.3716 (violated) |
| idle_current | 0.7836 | ff_hot | 1 | 0.2164 |
| hold_errors | 0 | ss_cold | 0 | 0 |
