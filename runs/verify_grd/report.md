# Verify run verify_grd

This report was written by `misa-swing verify`.

- Command: `misa-swing verify --sizes design/grd.toml --corners signoff --benches prbs,psrr,idle --name verify_grd --jobs 7`
- Commit: 2b6c2ff
- Sizes: `design/grd.toml` (level study and first tracking receiver, doc/grd_levels.md)
- Corners: signoff set, 7 points
- Benches: prbs, psrr, idle, at schematic level with the pi3 wire of each corner's variant
- Simulations: 21 in 21 decks, ngspice one thread each, 7 at once, 3745 s of CPU

## 1. Worst case over corners

Each row's worst case over the corners, the corner that set it and the margin against the limit (negative where the row fails) are listed below.

| Row | Figure | Limit | Worst | Corner | Margin | Result |
|-----|--------|-------|-------|--------|--------|--------|
| bit_errors | prbs.bit_errors | max 0 | 94 | ss_cold | -94 | FAIL |
| bits_checked | prbs.bits_checked | min 254 | 254 | tt | 0 | pass |
| data_rate | prbs.rate_gbps | min 1 | 1 | tt | 0 | pass |
| swing_min | prbs.swing_min_v | min 0.35 | 0.419 | fs_hot | 0.06901 | pass |
| swing_max | prbs.swing_max_v | max 0.65 | 0.5481 | sf_cold | 0.1019 | pass |
| delay | prbs.delay_ps | max 350 | 8483 | ss_cold | -8133 | FAIL |
| energy | prbs.energy_pj | max 0.3 | 0.1039 | sf_cold | 0.1961 | pass |
| psrr_step | psrr.step_coeff | max 0.3 | 0.8572 | ss_cold | -0.5572 | FAIL |
| psrr_ripple | psrr.ripple_coeff | max 0.3 | 0.4451 | ss_cold | -0.1451 | FAIL |
| idle_current | idle.current_ua | max 1 | 0.509 | ff_hot | 0.491 | pass |
| hold_errors | idle.hold_errors | max 0 | 0 | tt | 0 | pass |

## 2. Figures at each corner

The main figures at every corner are listed below. A delay shown as "no edge" means that at least one edge did not reach dout.

| Corner | bit errors | swing min V | swing max V | delay ps | wire delay ps | energy pJ | step | ripple | idle uA | hold errors | held high V | held low V | first errors | first delay ps |
|--------|------------|-------------|-------------|----------|---------------|-----------|------|--------|---------|-------------|-------------|------------|--------------|----------------|
| tt | 0 | 0.466 | 0.498 | 1009 | 202 | 0.100 | 0.346 | 0.327 | 0.1196 | 0 | 0.492 | 0.000 | - | - |
| ss_cold | 94 | 0.510 | 0.547 | 8483 | 290 | 0.097 | 0.857 | 0.445 | 0.0476 | 0 | 0.571 | 0.000 | - | - |
| ss_hot | 0 | 0.459 | 0.494 | 1244 | 253 | 0.101 | 0.363 | 0.342 | 0.0873 | 0 | 0.487 | 0.000 | - | - |
| ff_cold | 0 | 0.469 | 0.495 | 789 | 155 | 0.100 | 0.353 | 0.313 | 0.2176 | 0 | 0.481 | 0.000 | - | - |
| ff_hot | 0 | 0.443 | 0.456 | 738 | 141 | 0.101 | 0.355 | 0.350 | 0.5090 | 0 | 0.375 | 0.000 | - | - |
| sf_cold | 0 | 0.515 | 0.548 | 1050 | 211 | 0.104 | 0.360 | 0.348 | 0.1144 | 0 | 0.568 | 0.000 | - | - |
| fs_hot | 0 | 0.419 | 0.444 | 986 | 190 | 0.098 | 0.332 | 0.303 | 0.1932 | 0 | 0.387 | 0.000 | - | - |

## 3. Rows not measured here

The rows below are not measured by this run.

- xtalk_glitch (xtalk.glitch_v): no xtalk bench in the tool yet
- xtalk_glitch_shielded (xtalk.glitch_shielded_v): no xtalk bench in the tool yet
- qcrit (qcrit.qcrit_fc): no qcrit bench in the tool yet
- rx_offset (rxoff.offset_mv): mismatch row of the sign-off run (40 samples)
- hold_first_errors (hold.first_bit_errors): the hold bench was not asked for
- hold_first_delay (hold.first_delay_ps): the hold bench was not asked for
- bit_errors_mismatch (prbs.bit_errors): mismatch row of the sign-off run (6 samples)
- hold_errors_mismatch (idle.hold_errors): mismatch row of the sign-off run (20 samples)
- drawn_bit_errors (prbs_drawn.bit_errors): no prbs_drawn bench in the tool yet
- drawn_swing_min (prbs_drawn.swing_min_v): no prbs_drawn bench in the tool yet
- drawn_swing_max (prbs_drawn.swing_max_v): no prbs_drawn bench in the tool yet
- drawn_delay (prbs_drawn.delay_ps): no prbs_drawn bench in the tool yet
- drawn_energy (prbs_drawn.energy_pj): no prbs_drawn bench in the tool yet
- drawn_psrr_step (psrr_drawn.step_coeff): no psrr_drawn bench in the tool yet
- drawn_psrr_ripple (psrr_drawn.ripple_coeff): no psrr_drawn bench in the tool yet
