# Verify run verify_first_link

This report was written by `misa-swing verify`.

- Command: `misa-swing verify --name verify_first_link`
- Commit: 619f1a7
- Sizes: `design/sizes.toml` (hand sizing, doc/first_link.md section 2)
- Corners: full set, 45 points
- Benches: prbs, idle, hold, psrr, at schematic level with the pi3 wire of each corner's variant
- Simulations: 180 in 180 decks, ngspice one thread each, 8 at once, 2510 s of CPU

## 1. Worst case over corners

Each row's worst case over the corners, the corner that set it and the margin against the limit (negative where the row fails) are listed below.

| Row | Figure | Limit | Worst | Corner | Margin | Result |
|-----|--------|-------|-------|--------|--------|--------|
| bit_errors | prbs.bit_errors | max 0 | 128 | ss_m40_lo | -128 | FAIL |
| bits_checked | prbs.bits_checked | min 254 | 254 | tt_m40_lo | 0 | pass |
| data_rate | prbs.rate_gbps | min 1 | 1 | tt_m40_lo | 0 | pass |
| swing_min | prbs.swing_min_v | min 0.35 | 0.0807 | ss_m40_hi | -0.2693 | FAIL |
| swing_max | prbs.swing_max_v | max 0.65 | 0.7416 | ff_125_lo | -0.09157 | FAIL |
| delay | prbs.delay_ps | max 350 | 8114 | ss_m40_hi | -7764 | FAIL |
| energy | prbs.energy_pj | max 0.3 | 0.101 | ff_125_hi | 0.199 | pass |
| psrr_step | psrr.step_coeff | max 0.3 | 0.9323 | sf_m40_lo | -0.6323 | FAIL |
| psrr_ripple | psrr.ripple_coeff | max 0.3 | 0.9067 | sf_27_lo | -0.6067 | FAIL |
| idle_current | idle.current_ua | max 1 | 0.2655 | ff_125_lo | 0.7345 | pass |
| hold_errors | idle.hold_errors | max 0 | 0 | tt_m40_lo | 0 | pass |
| hold_first_errors | hold.first_bit_errors | max 0 | 7 | sf_m40_typ | -7 | FAIL |
| hold_first_delay | hold.first_delay_ps | max 350 | 8162 | sf_m40_hi | -7812 | FAIL |

## 2. Figures at each corner

The main figures at every corner are listed below. A delay shown as "no edge" means that at least one edge did not reach dout.

| Corner | bit errors | swing min V | swing max V | delay ps | energy pJ | step | ripple | idle uA | hold errors | first errors | first delay ps |
|--------|------------|-------------|-------------|----------|-----------|------|--------|---------|-------------|--------------|----------------|
| tt_m40_lo | 0 | 0.201 | 0.358 | 733 | 0.055 | 0.926 | 0.895 | 0.0004 | 0 | 0 | 771 |
| tt_m40_typ | 0 | 0.187 | 0.351 | 804 | 0.057 | 0.925 | 0.888 | 0.0004 | 0 | 0 | 840 |
| tt_m40_hi | 0 | 0.173 | 0.345 | 874 | 0.059 | 0.924 | 0.880 | 0.0004 | 0 | 0 | 907 |
| tt_27_lo | 0 | 0.270 | 0.458 | 604 | 0.063 | 0.927 | 0.899 | 0.0015 | 0 | 0 | 696 |
| tt_27_typ | 0 | 0.253 | 0.450 | 650 | 0.066 | 0.926 | 0.894 | 0.0015 | 0 | 0 | 761 |
| tt_27_hi | 0 | 0.236 | 0.442 | 695 | 0.069 | 0.925 | 0.887 | 0.0015 | 0 | 0 | 824 |
| tt_125_lo | 0 | 0.386 | 0.622 | 531 | 0.077 | 0.926 | 0.901 | 0.0572 | 0 | 0 | 581 |
| tt_125_typ | 0 | 0.364 | 0.611 | 574 | 0.081 | 0.926 | 0.896 | 0.0572 | 0 | 0 | 635 |
| tt_125_hi | 0 | 0.343 | 0.601 | 615 | 0.085 | 0.925 | 0.891 | 0.0572 | 0 | 0 | 688 |
| ss_m40_lo | 128 | 0.101 | 0.236 | 8005 | 0.042 | 0.924 | 0.825 | 0.0001 | 0 | 1 | 8022 |
| ss_m40_typ | 128 | 0.090 | 0.229 | 8063 | 0.043 | 0.922 | 0.818 | 0.0001 | 0 | 1 | 8088 |
| ss_m40_hi | 124 | 0.081 | 0.224 | 8114 | 0.043 | 0.920 | 0.810 | 0.0001 | 0 | 2 | 8152 |
| ss_27_lo | 0 | 0.157 | 0.330 | 950 | 0.050 | 0.926 | 0.889 | 0.0002 | 0 | 0 | 1130 |
| ss_27_typ | 0 | 0.142 | 0.322 | 1016 | 0.052 | 0.925 | 0.880 | 0.0002 | 0 | 0 | 1226 |
| ss_27_hi | 0 | 0.130 | 0.315 | 1078 | 0.053 | 0.924 | 0.865 | 0.0002 | 0 | 0 | 1318 |
| ss_125_lo | 0 | 0.263 | 0.489 | 752 | 0.063 | 0.926 | 0.896 | 0.0157 | 0 | 0 | 840 |
| ss_125_typ | 0 | 0.243 | 0.478 | 807 | 0.066 | 0.925 | 0.889 | 0.0157 | 0 | 0 | 913 |
| ss_125_hi | 0 | 0.224 | 0.469 | 860 | 0.068 | 0.924 | 0.882 | 0.0157 | 0 | 0 | 983 |
| ff_m40_lo | 0 | 0.310 | 0.474 | 486 | 0.068 | 0.927 | 0.902 | 0.0023 | 0 | 0 | 519 |
| ff_m40_typ | 0 | 0.293 | 0.466 | 539 | 0.071 | 0.927 | 0.897 | 0.0023 | 0 | 0 | 571 |
| ff_m40_hi | 0 | 0.278 | 0.460 | 592 | 0.074 | 0.926 | 0.892 | 0.0023 | 0 | 0 | 622 |
| ff_27_lo | 0 | 0.383 | 0.576 | 436 | 0.076 | 0.928 | 0.904 | 0.0117 | 0 | 0 | 488 |
| ff_27_typ | 0 | 0.363 | 0.567 | 474 | 0.080 | 0.928 | 0.900 | 0.0117 | 0 | 0 | 537 |
| ff_27_hi | 0 | 0.345 | 0.559 | 511 | 0.084 | 0.927 | 0.896 | 0.0117 | 0 | 0 | 586 |
| ff_125_lo | 0 | 0.503 | 0.742 | 402 | 0.090 | 0.927 | 0.904 | 0.2655 | 0 | 0 | 430 |
| ff_125_typ | 0 | 0.479 | 0.730 | 438 | 0.096 | 0.927 | 0.900 | 0.2655 | 0 | 0 | 472 |
| ff_125_hi | 0 | 0.457 | 0.720 | 473 | 0.101 | 0.926 | 0.896 | 0.2655 | 0 | 0 | 514 |
| sf_m40_lo | 0 | 0.209 | 0.364 | 1060 | 0.057 | 0.932 | 0.868 | 0.0021 | 0 | 0 | 1060 |
| sf_m40_typ | 126 | 0.195 | 0.357 | 7459 | 0.058 | 0.930 | 0.864 | 0.0021 | 0 | 7 | 8063 |
| sf_m40_hi | 112 | 0.181 | 0.351 | 7480 | 0.059 | 0.929 | 0.860 | 0.0021 | 0 | 7 | 8162 |
| sf_27_lo | 0 | 0.277 | 0.465 | 753 | 0.065 | 0.928 | 0.907 | 0.0085 | 0 | 0 | 753 |
| sf_27_typ | 0 | 0.259 | 0.456 | 830 | 0.068 | 0.928 | 0.902 | 0.0085 | 0 | 0 | 830 |
| sf_27_hi | 0 | 0.243 | 0.448 | 905 | 0.070 | 0.927 | 0.896 | 0.0085 | 0 | 0 | 905 |
| sf_125_lo | 0 | 0.394 | 0.629 | 560 | 0.079 | 0.927 | 0.903 | 0.2043 | 0 | 0 | 560 |
| sf_125_typ | 0 | 0.372 | 0.618 | 618 | 0.083 | 0.926 | 0.898 | 0.2043 | 0 | 0 | 618 |
| sf_125_hi | 0 | 0.351 | 0.609 | 675 | 0.087 | 0.926 | 0.893 | 0.2043 | 0 | 0 | 675 |
| fs_m40_lo | 0 | 0.194 | 0.347 | 1020 | 0.054 | 0.925 | 0.888 | 0.0002 | 0 | 2 | 1143 |
| fs_m40_typ | 0 | 0.180 | 0.340 | 1103 | 0.056 | 0.924 | 0.881 | 0.0002 | 0 | 6 | 1248 |
| fs_m40_hi | 24 | 0.168 | 0.335 | 5516 | 0.057 | 0.923 | 0.872 | 0.0002 | 0 | 6 | 1348 |
| fs_27_lo | 0 | 0.260 | 0.446 | 873 | 0.063 | 0.927 | 0.897 | 0.0012 | 0 | 0 | 969 |
| fs_27_typ | 0 | 0.243 | 0.437 | 948 | 0.065 | 0.926 | 0.891 | 0.0012 | 0 | 1 | 1062 |
| fs_27_hi | 0 | 0.228 | 0.430 | 1018 | 0.068 | 0.925 | 0.884 | 0.0012 | 0 | 2 | 1152 |
| fs_125_lo | 0 | 0.373 | 0.608 | 697 | 0.076 | 0.926 | 0.900 | 0.0443 | 0 | 0 | 751 |
| fs_125_typ | 0 | 0.351 | 0.597 | 758 | 0.080 | 0.926 | 0.896 | 0.0443 | 0 | 0 | 824 |
| fs_125_hi | 0 | 0.330 | 0.587 | 816 | 0.084 | 0.925 | 0.891 | 0.0443 | 0 | 0 | 895 |

## 3. Rows not measured here

The rows below are not measured by this run.

- xtalk_glitch (xtalk.glitch_v): no xtalk bench in the tool yet
- xtalk_glitch_shielded (xtalk.glitch_shielded_v): no xtalk bench in the tool yet
- qcrit (qcrit.qcrit_fc): no qcrit bench in the tool yet
- rx_offset (rxoff.offset_mv): mismatch row of the sign-off run (40 samples)
- bit_errors_mismatch (prbs.bit_errors): mismatch row of the sign-off run (6 samples)
- hold_errors_mismatch (idle.hold_errors): mismatch row of the sign-off run (20 samples)
