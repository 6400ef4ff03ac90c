# Verify run verify_ddc

This report was written by `misa-swing verify`.

- Command: `misa-swing verify --name verify_ddc`
- Commit: 21d4405
- Sizes: `design/sizes.toml` (hand sizing, doc/first_link.md section 2)
- Corners: full set, 45 points
- Benches: prbs, idle, hold, psrr, at schematic level with the pi3 wire of each corner's variant
- Simulations: 180 in 180 decks, ngspice one thread each, 8 at once, 2100 s of CPU

## 1. Worst case over corners

Each row's worst case over the corners, the corner that set it and the margin against the limit (negative where the row fails) are listed below.

| Row | Figure | Limit | Worst | Corner | Margin | Result |
|-----|--------|-------|-------|--------|--------|--------|
| bit_errors | prbs.bit_errors | max 0 | 0 | tt_m40_lo | 0 | pass |
| bits_checked | prbs.bits_checked | min 254 | 254 | tt_m40_lo | 0 | pass |
| data_rate | prbs.rate_gbps | min 1 | 1 | tt_m40_lo | 0 | pass |
| swing_min | prbs.swing_min_v | min 0.35 | 0.1137 | ss_m40_hi | -0.2363 | FAIL |
| swing_max | prbs.swing_max_v | max 0.65 | 0.7811 | ff_125_lo | -0.1311 | FAIL |
| delay | prbs.delay_ps | max 350 | 1143 | ss_m40_hi | -793.4 | FAIL |
| energy | prbs.energy_pj | max 0.3 | 0.08166 | ff_125_hi | 0.2183 | pass |
| psrr_step | psrr.step_coeff | max 0.3 | 0.9385 | sf_m40_lo | -0.6385 | FAIL |
| psrr_ripple | psrr.ripple_coeff | max 0.3 | 0.9146 | sf_27_lo | -0.6146 | FAIL |
| idle_current | idle.current_ua | max 1 | 0.2655 | ff_125_lo | 0.7345 | pass |
| hold_errors | idle.hold_errors | max 0 | 0 | tt_m40_lo | 0 | pass |
| hold_first_errors | hold.first_bit_errors | max 0 | 0 | tt_m40_lo | 0 | pass |
| hold_first_delay | hold.first_delay_ps | max 350 | 1293 | ss_m40_hi | -943 | FAIL |

## 2. Figures at each corner

The main figures at every corner are listed below. A delay shown as "no edge" means that at least one edge did not reach dout.

| Corner | bit errors | swing min V | swing max V | delay ps | wire delay ps | energy pJ | step | ripple | idle uA | hold errors | held high V | held low V | first errors | first delay ps |
|--------|------------|-------------|-------------|----------|---------------|-----------|------|--------|---------|-------------|-------------|------------|--------------|----------------|
| tt_m40_lo | 0 | 0.241 | 0.383 | 594 | 174 | 0.048 | 0.927 | 0.906 | 0.0004 | 0 | 1.033 | 0.053 | 0 | 623 |
| tt_m40_typ | 0 | 0.229 | 0.376 | 646 | 191 | 0.050 | 0.927 | 0.902 | 0.0004 | 0 | 1.033 | 0.053 | 0 | 675 |
| tt_m40_hi | 0 | 0.217 | 0.370 | 697 | 209 | 0.052 | 0.926 | 0.898 | 0.0004 | 0 | 1.033 | 0.053 | 0 | 724 |
| tt_27_lo | 0 | 0.319 | 0.489 | 499 | 191 | 0.054 | 0.928 | 0.907 | 0.0015 | 0 | 1.091 | 0.026 | 0 | 559 |
| tt_27_typ | 0 | 0.303 | 0.480 | 535 | 209 | 0.056 | 0.927 | 0.904 | 0.0015 | 0 | 1.091 | 0.026 | 0 | 608 |
| tt_27_hi | 0 | 0.289 | 0.472 | 569 | 227 | 0.058 | 0.927 | 0.901 | 0.0015 | 0 | 1.091 | 0.026 | 0 | 654 |
| tt_125_lo | 0 | 0.447 | 0.660 | 440 | 200 | 0.063 | 0.927 | 0.906 | 0.0572 | 0 | 1.080 | 0.029 | 0 | 470 |
| tt_125_typ | 0 | 0.427 | 0.649 | 472 | 218 | 0.067 | 0.927 | 0.904 | 0.0572 | 0 | 1.080 | 0.029 | 0 | 510 |
| tt_125_hi | 0 | 0.410 | 0.640 | 503 | 235 | 0.070 | 0.926 | 0.902 | 0.0572 | 0 | 1.080 | 0.029 | 0 | 548 |
| ss_m40_lo | 0 | 0.132 | 0.258 | 994 | 166 | 0.039 | 0.927 | 0.865 | 0.0001 | 0 | 0.989 | 0.111 | 0 | 1130 |
| ss_m40_typ | 0 | 0.122 | 0.251 | 1070 | 181 | 0.040 | 0.926 | 0.846 | 0.0001 | 0 | 0.989 | 0.111 | 0 | 1215 |
| ss_m40_hi | 0 | 0.114 | 0.246 | 1143 | 198 | 0.041 | 0.925 | 0.832 | 0.0001 | 0 | 0.989 | 0.111 | 0 | 1293 |
| ss_27_lo | 0 | 0.198 | 0.358 | 782 | 202 | 0.044 | 0.928 | 0.905 | 0.0002 | 0 | 1.069 | 0.028 | 0 | 908 |
| ss_27_typ | 0 | 0.184 | 0.350 | 835 | 221 | 0.046 | 0.927 | 0.900 | 0.0002 | 0 | 1.069 | 0.028 | 0 | 980 |
| ss_27_hi | 0 | 0.173 | 0.343 | 883 | 237 | 0.047 | 0.927 | 0.894 | 0.0002 | 0 | 1.069 | 0.028 | 0 | 1048 |
| ss_125_lo | 0 | 0.320 | 0.525 | 622 | 232 | 0.054 | 0.928 | 0.905 | 0.0157 | 0 | 1.047 | 0.027 | 0 | 678 |
| ss_125_typ | 0 | 0.301 | 0.514 | 665 | 251 | 0.056 | 0.927 | 0.902 | 0.0157 | 0 | 1.047 | 0.027 | 0 | 732 |
| ss_125_hi | 0 | 0.285 | 0.506 | 705 | 268 | 0.058 | 0.926 | 0.898 | 0.0157 | 0 | 1.047 | 0.027 | 0 | 783 |
| ff_m40_lo | 0 | 0.353 | 0.500 | 392 | 160 | 0.057 | 0.928 | 0.908 | 0.0023 | 0 | 1.053 | 0.026 | 0 | 418 |
| ff_m40_typ | 0 | 0.339 | 0.492 | 431 | 177 | 0.060 | 0.928 | 0.905 | 0.0023 | 0 | 1.053 | 0.026 | 0 | 457 |
| ff_m40_hi | 0 | 0.327 | 0.486 | 469 | 194 | 0.062 | 0.928 | 0.903 | 0.0023 | 0 | 1.053 | 0.026 | 0 | 494 |
| ff_27_lo | 0 | 0.434 | 0.608 | 360 | 166 | 0.063 | 0.929 | 0.908 | 0.0117 | 0 | 1.088 | 0.021 | 0 | 392 |
| ff_27_typ | 0 | 0.417 | 0.599 | 388 | 183 | 0.066 | 0.928 | 0.907 | 0.0117 | 0 | 1.088 | 0.021 | 0 | 428 |
| ff_27_hi | 0 | 0.402 | 0.591 | 416 | 199 | 0.069 | 0.928 | 0.905 | 0.0117 | 0 | 1.088 | 0.021 | 0 | 463 |
| ff_125_lo | 0 | 0.565 | 0.781 | 333 | 170 | 0.073 | 0.928 | 0.908 | 0.2655 | 0 | 1.081 | 0.025 | 0 | 348 |
| ff_125_typ | 0 | 0.545 | 0.769 | 359 | 187 | 0.078 | 0.928 | 0.906 | 0.2655 | 0 | 1.081 | 0.025 | 0 | 379 |
| ff_125_hi | 0 | 0.527 | 0.760 | 385 | 203 | 0.082 | 0.927 | 0.904 | 0.2655 | 0 | 1.081 | 0.025 | 0 | 410 |
| sf_m40_lo | 0 | 0.247 | 0.389 | 839 | 176 | 0.050 | 0.938 | 0.913 | 0.0021 | 0 | 1.011 | 0.031 | 0 | 839 |
| sf_m40_typ | 0 | 0.235 | 0.382 | 916 | 195 | 0.052 | 0.937 | 0.892 | 0.0021 | 0 | 1.011 | 0.031 | 0 | 916 |
| sf_m40_hi | 0 | 0.224 | 0.376 | 989 | 214 | 0.053 | 0.935 | 0.872 | 0.0021 | 0 | 1.011 | 0.031 | 0 | 989 |
| sf_27_lo | 0 | 0.325 | 0.495 | 602 | 192 | 0.055 | 0.934 | 0.915 | 0.0085 | 0 | 1.054 | 0.006 | 0 | 602 |
| sf_27_typ | 0 | 0.309 | 0.486 | 658 | 212 | 0.058 | 0.931 | 0.912 | 0.0085 | 0 | 1.054 | 0.006 | 0 | 658 |
| sf_27_hi | 0 | 0.296 | 0.479 | 713 | 230 | 0.060 | 0.929 | 0.909 | 0.0085 | 0 | 1.054 | 0.006 | 0 | 713 |
| sf_125_lo | 0 | 0.455 | 0.668 | 453 | 200 | 0.065 | 0.929 | 0.909 | 0.2043 | 0 | 1.043 | 0.009 | 0 | 453 |
| sf_125_typ | 0 | 0.435 | 0.656 | 495 | 218 | 0.069 | 0.928 | 0.906 | 0.2043 | 0 | 1.043 | 0.009 | 0 | 495 |
| sf_125_hi | 0 | 0.418 | 0.647 | 536 | 235 | 0.072 | 0.927 | 0.904 | 0.2043 | 0 | 1.043 | 0.009 | 0 | 536 |
| fs_m40_lo | 0 | 0.232 | 0.372 | 816 | 172 | 0.048 | 0.926 | 0.899 | 0.0002 | 0 | 1.043 | 0.086 | 0 | 902 |
| fs_m40_typ | 0 | 0.220 | 0.365 | 881 | 190 | 0.050 | 0.926 | 0.895 | 0.0002 | 0 | 1.043 | 0.086 | 0 | 980 |
| fs_m40_hi | 0 | 0.210 | 0.359 | 941 | 206 | 0.051 | 0.925 | 0.891 | 0.0002 | 0 | 1.043 | 0.086 | 0 | 1054 |
| fs_27_lo | 0 | 0.307 | 0.476 | 698 | 190 | 0.054 | 0.928 | 0.905 | 0.0012 | 0 | 1.112 | 0.058 | 0 | 761 |
| fs_27_typ | 0 | 0.292 | 0.467 | 755 | 208 | 0.056 | 0.927 | 0.902 | 0.0012 | 0 | 1.112 | 0.058 | 0 | 830 |
| fs_27_hi | 0 | 0.278 | 0.460 | 808 | 225 | 0.058 | 0.927 | 0.898 | 0.0012 | 0 | 1.112 | 0.058 | 0 | 895 |
| fs_125_lo | 0 | 0.434 | 0.646 | 560 | 202 | 0.063 | 0.927 | 0.906 | 0.0443 | 0 | 1.112 | 0.057 | 0 | 592 |
| fs_125_typ | 0 | 0.414 | 0.634 | 606 | 220 | 0.067 | 0.927 | 0.904 | 0.0443 | 0 | 1.112 | 0.057 | 0 | 646 |
| fs_125_hi | 0 | 0.397 | 0.625 | 650 | 237 | 0.070 | 0.927 | 0.901 | 0.0443 | 0 | 1.112 | 0.057 | 0 | 698 |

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
