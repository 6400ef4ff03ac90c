# Verify run verify_mj_hand2

This report was written by `misa-swing verify`.

- Command: `misa-swing verify --name verify_mj_hand2 --sizes design/mj_hand.toml --corners signoff --benches prbs,idle --jobs 2`
- Commit: d1d7dfd
- Sizes: `design/mj_hand.toml` (hand sizing, doc/mj_hand_sizing.md section 3)
- Corners: signoff set, 7 points
- Benches: prbs, idle, at schematic level with the pi3 wire of each corner's variant
- Simulations: 14 in 14 decks, ngspice one thread each, 2 at once, 73 s of CPU

## 1. Worst case over corners

Each row's worst case over the corners, the corner that set it and the margin against the limit (negative where the row fails) are listed below.

| Row | Figure | Limit | Worst | Corner | Margin | Result |
|-----|--------|-------|-------|--------|--------|--------|
| bit_errors | prbs.bit_errors | max 0 | 0 | tt | 0 | pass |
| bits_checked | prbs.bits_checked | min 254 | 254 | tt | 0 | pass |
| data_rate | prbs.rate_gbps | min 1 | 1 | tt | 0 | pass |
| swing_min | prbs.swing_min_v | min 0.35 | 0.3708 | ss_hot | 0.02084 | pass |
| swing_max | prbs.swing_max_v | max 0.65 | 0.5971 | ff_hot | 0.05294 | pass |
| delay | prbs.delay_ps | max 350 | 591.3 | ss_hot | -241.3 | FAIL |
| energy | prbs.energy_pj | max 0.3 | 0.09068 | ff_hot | 0.2093 | pass |
| idle_current | idle.current_ua | max 1 | 0.3402 | ff_hot | 0.6598 | pass |
| hold_errors | idle.hold_errors | max 0 | 0 | tt | 0 | pass |

The wire's greatest peak at the receiver's input is 0.869 V (peak_v), at ff_hot. No row limits it, because the swing rows sample the wire only at bit ends.

## 2. Figures at each corner

The main figures at every corner are listed below. A delay shown as "no edge" means that at least one edge did not reach dout.

| Corner | bit errors | swing min V | swing max V | peak V | delay ps | wire delay ps | energy pJ | step | ripple | idle uA | hold errors | held high V | held low V | first errors | first delay ps | pulse return ps |
|--------|------------|-------------|-------------|--------|----------|---------------|-----------|------|--------|---------|-------------|-------------|------------|--------------|----------------|-----------------|
| tt | 0 | 0.406 | 0.433 | 0.813 | 449 | 224 | 0.064 | - | - | 0.0074 | 0 | 1.050 | 0.067 | - | - | - |
| ss_cold | 0 | 0.486 | 0.486 | 0.846 | 572 | 300 | 0.066 | - | - | 0.0006 | 0 | 0.940 | 0.186 | - | - | - |
| ss_hot | 0 | 0.371 | 0.414 | 0.801 | 591 | 293 | 0.067 | - | - | 0.0234 | 0 | 1.064 | 0.069 | - | - | - |
| ff_cold | 0 | 0.440 | 0.468 | 0.835 | 325 | 170 | 0.063 | - | - | 0.0219 | 0 | 0.999 | 0.092 | - | - | - |
| ff_hot | 0 | 0.433 | 0.597 | 0.869 | 341 | 181 | 0.091 | - | - | 0.3402 | 0 | 1.110 | 0.062 | - | - | - |
| sf_cold | 0 | 0.445 | 0.466 | 0.864 | 443 | 233 | 0.062 | - | - | 0.0191 | 0 | 0.965 | 0.110 | - | - | - |
| fs_hot | 0 | 0.381 | 0.484 | 0.835 | 450 | 236 | 0.077 | - | - | 0.0877 | 0 | 1.052 | 0.069 | - | - | - |

## 3. Rows not measured here

The rows below are not measured by this run.

- psrr_step (psrr.step_coeff): the psrr bench was not asked for
- psrr_ripple (psrr.ripple_coeff): the psrr bench was not asked for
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
