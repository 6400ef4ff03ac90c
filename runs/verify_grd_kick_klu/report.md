# Verify run verify_grd_kick_klu

This report was written by `misa-swing verify`.

- Command: `misa-swing verify --sizes design/grd_kick.toml --corners signoff --name verify_grd_kick_klu --jobs 1`
- Commit: ba66cce
- Sizes: `design/grd_kick.toml` (receiver study, third scheme (section 2), with bias attempt 2 (section 4))
- Corners: signoff set, 7 points
- Benches: prbs, idle, hold, psrr, at schematic level with the pi3 wire of each corner's variant
- Simulations: 28 in 28 decks, ngspice one thread each, 1 at once, 1849 s of CPU

## 1. Worst case over corners

Each row's worst case over the corners, the corner that set it and the margin against the limit (negative where the row fails) are listed below.

| Row | Figure | Limit | Worst | Corner | Margin | Result |
|-----|--------|-------|-------|--------|--------|--------|
| bit_errors | prbs.bit_errors | max 0 | 0 | tt | 0 | pass |
| bits_checked | prbs.bits_checked | min 254 | 254 | tt | 0 | pass |
| data_rate | prbs.rate_gbps | min 1 | 1 | tt | 0 | pass |
| swing_min | prbs.swing_min_v | min 0.35 | 0.383 | ff_hot | 0.03303 | pass |
| swing_max | prbs.swing_max_v | max 0.65 | 0.6394 | ss_cold | 0.01062 | pass |
| delay | prbs.delay_ps | max 350 | 344.3 | ss_hot | 5.661 | pass |
| energy | prbs.energy_pj | max 0.3 | 0.2405 | ff_hot | 0.0595 | pass |
| psrr_step | psrr.step_coeff | max 0.3 | 0.2695 | ss_cold | 0.03045 | pass |
| psrr_ripple | psrr.ripple_coeff | max 0.3 | 0.1727 | ss_cold | 0.1273 | pass |
| idle_current | idle.current_ua | max 1 | 0.8801 | ff_hot | 0.1199 | pass |
| hold_errors | idle.hold_errors | max 0 | 0 | tt | 0 | pass |
| hold_first_errors | hold.first_bit_errors | max 0 | 0 | tt | 0 | pass |
| hold_first_delay | hold.first_delay_ps | max 350 | 344.3 | ss_hot | 5.661 | pass |

The wire's greatest peak at the receiver's input is 1.162 V (peak_v), at sf_cold. No row limits it, because the swing rows sample the wire only at bit ends.

## 2. Figures at each corner

The main figures at every corner are listed below. A delay shown as "no edge" means that at least one edge did not reach dout.

| Corner | bit errors | swing min V | swing max V | peak V | delay ps | wire delay ps | energy pJ | step | ripple | idle uA | hold errors | held high V | held low V | first errors | first delay ps | pulse return ps |
|--------|------------|-------------|-------------|--------|----------|---------------|-----------|------|--------|---------|-------------|-------------|------------|--------------|----------------|-----------------|
| tt | 0 | 0.503 | 0.531 | 1.128 | 268 | 113 | 0.233 | 0.145 | 0.121 | 0.1511 | 0 | 0.494 | 0.000 | 0 | 270 | 267 |
| ss_cold | 0 | 0.606 | 0.639 | 1.135 | 333 | 143 | 0.234 | 0.270 | 0.173 | 0.1013 | 0 | 0.571 | 0.000 | 0 | 333 | 315 |
| ss_hot | 0 | 0.490 | 0.588 | 1.120 | 344 | 150 | 0.237 | 0.246 | 0.162 | 0.1265 | 0 | 0.500 | 0.000 | 0 | 344 | 332 |
| ff_cold | 0 | 0.493 | 0.510 | 1.151 | 220 | 86 | 0.231 | 0.139 | 0.117 | 0.2450 | 0 | 0.482 | 0.000 | 0 | 224 | 218 |
| ff_hot | 0 | 0.383 | 0.407 | 1.142 | 224 | 87 | 0.241 | 0.118 | 0.105 | 0.8801 | 0 | 0.423 | 0.000 | 0 | 229 | 224 |
| sf_cold | 0 | 0.573 | 0.594 | 1.162 | 255 | 112 | 0.235 | 0.157 | 0.129 | 0.1586 | 0 | 0.568 | 0.000 | 0 | 259 | 254 |
| fs_hot | 0 | 0.409 | 0.464 | 1.092 | 285 | 115 | 0.234 | 0.133 | 0.118 | 0.3787 | 0 | 0.420 | 0.000 | 0 | 285 | 285 |

## 3. Rows not measured here

The rows below are not measured by this run.

- xtalk_glitch (xtalk.glitch_v): no xtalk bench in the tool yet
- xtalk_glitch_shielded (xtalk.glitch_shielded_v): no xtalk bench in the tool yet
- qcrit (qcrit.qcrit_fc): no qcrit bench in the tool yet
- rx_offset (rxoff.offset_mv): mismatch row of the sign-off run (40 samples)
- bit_errors_mismatch (prbs.bit_errors): mismatch row of the sign-off run (6 samples)
- hold_errors_mismatch (idle.hold_errors): mismatch row of the sign-off run (20 samples)
- drawn_bit_errors (prbs_drawn.bit_errors): no prbs_drawn bench in the tool yet
- drawn_swing_min (prbs_drawn.swing_min_v): no prbs_drawn bench in the tool yet
- drawn_swing_max (prbs_drawn.swing_max_v): no prbs_drawn bench in the tool yet
- drawn_delay (prbs_drawn.delay_ps): no prbs_drawn bench in the tool yet
- drawn_energy (prbs_drawn.energy_pj): no prbs_drawn bench in the tool yet
- drawn_psrr_step (psrr_drawn.step_coeff): no psrr_drawn bench in the tool yet
- drawn_psrr_ripple (psrr_drawn.ripple_coeff): no psrr_drawn bench in the tool yet
