# Verify run verify_mj

This report was written by `misa-swing verify`.

- Command: `misa-swing verify --name verify_mj --sizes design/mj_hand.toml`
- Commit: 21d4405, with uncommitted changes
- Sizes: `design/mj_hand.toml` (hand sizing, doc/mj_hand_sizing.md section 3)
- Corners: full set, 45 points
- Benches: prbs, idle, hold, psrr, at schematic level with the pi3 wire of each corner's variant
- Simulations: 180 in 180 decks, ngspice one thread each, 8 at once, 3984 s of CPU

## 1. Worst case over corners

Each row's worst case over the corners, the corner that set it and the margin against the limit (negative where the row fails) are listed below.

| Row | Figure | Limit | Worst | Corner | Margin | Result |
|-----|--------|-------|-------|--------|--------|--------|
| bit_errors | prbs.bit_errors | max 0 | 0 | tt_m40_lo | 0 | pass |
| bits_checked | prbs.bits_checked | min 254 | 254 | tt_m40_lo | 0 | pass |
| data_rate | prbs.rate_gbps | min 1 | 1 | tt_m40_lo | 0 | pass |
| swing_min | prbs.swing_min_v | min 0.35 | 0.337 | ff_27_hi | -0.01295 | FAIL |
| swing_max | prbs.swing_max_v | max 0.65 | 0.5968 | ff_125_lo | 0.05324 | pass |
| delay | prbs.delay_ps | max 350 | 597.6 | ss_27_hi | -247.6 | FAIL |
| energy | prbs.energy_pj | max 0.3 | 0.104 | ff_125_hi | 0.196 | pass |
| psrr_step | psrr.step_coeff | max 0.3 | 0.837 | ff_125_hi | -0.537 | FAIL |
| psrr_ripple | psrr.ripple_coeff | max 0.3 | 0.7799 | ss_m40_hi | -0.4799 | FAIL |
| idle_current | idle.current_ua | max 1 | 0.3402 | ff_125_lo | 0.6598 | pass |
| hold_errors | idle.hold_errors | max 0 | 0 | tt_m40_lo | 0 | pass |
| hold_first_errors | hold.first_bit_errors | max 0 | 0 | tt_m40_lo | 0 | pass |
| hold_first_delay | hold.first_delay_ps | max 350 | 681.4 | ss_125_hi | -331.4 | FAIL |

## 2. Figures at each corner

The main figures at every corner are listed below. A delay shown as "no edge" means that at least one edge did not reach dout.

| Corner | bit errors | swing min V | swing max V | delay ps | wire delay ps | energy pJ | step | ripple | idle uA | hold errors | held high V | held low V | first errors | first delay ps |
|--------|------------|-------------|-------------|----------|---------------|-----------|------|--------|---------|-------------|-------------|------------|--------------|----------------|
| tt_m40_lo | 0 | 0.501 | 0.503 | 406 | 214 | 0.061 | 0.596 | 0.671 | 0.0035 | 0 | 0.979 | 0.131 | 0 | 433 |
| tt_m40_typ | 0 | 0.448 | 0.452 | 440 | 227 | 0.062 | 0.637 | 0.714 | 0.0035 | 0 | 0.979 | 0.131 | 0 | 467 |
| tt_m40_hi | 0 | 0.404 | 0.411 | 471 | 241 | 0.062 | 0.673 | 0.732 | 0.0035 | 0 | 0.979 | 0.131 | 0 | 498 |
| tt_27_lo | 0 | 0.457 | 0.474 | 411 | 212 | 0.062 | 0.543 | 0.598 | 0.0074 | 0 | 1.050 | 0.067 | 0 | 454 |
| tt_27_typ | 0 | 0.407 | 0.433 | 446 | 222 | 0.064 | 0.567 | 0.606 | 0.0074 | 0 | 1.050 | 0.067 | 0 | 491 |
| tt_27_hi | 0 | 0.366 | 0.403 | 479 | 236 | 0.066 | 0.583 | 0.615 | 0.0074 | 0 | 1.050 | 0.067 | 0 | 525 |
| tt_125_lo | 0 | 0.424 | 0.516 | 405 | 214 | 0.073 | 0.699 | 0.547 | 0.0897 | 0 | 1.094 | 0.063 | 0 | 476 |
| tt_125_typ | 0 | 0.381 | 0.490 | 439 | 224 | 0.077 | 0.727 | 0.544 | 0.0897 | 0 | 1.094 | 0.063 | 0 | 517 |
| tt_125_hi | 0 | 0.346 | 0.471 | 470 | 237 | 0.082 | 0.747 | 0.543 | 0.0897 | 0 | 1.094 | 0.063 | 0 | 556 |
| ss_m40_lo | 0 | 0.577 | 0.577 | 518 | 279 | 0.064 | 0.640 | 0.674 | 0.0006 | 0 | 0.940 | 0.186 | 0 | 538 |
| ss_m40_typ | 0 | 0.527 | 0.528 | 545 | 291 | 0.065 | 0.682 | 0.729 | 0.0006 | 0 | 0.940 | 0.186 | 0 | 578 |
| ss_m40_hi | 0 | 0.487 | 0.487 | 573 | 301 | 0.066 | 0.720 | 0.780 | 0.0006 | 0 | 0.940 | 0.186 | 0 | 614 |
| ss_27_lo | 0 | 0.524 | 0.525 | 516 | 277 | 0.062 | 0.601 | 0.659 | 0.0014 | 0 | 1.019 | 0.092 | 0 | 570 |
| ss_27_typ | 0 | 0.475 | 0.477 | 559 | 288 | 0.063 | 0.633 | 0.709 | 0.0014 | 0 | 1.019 | 0.092 | 0 | 614 |
| ss_27_hi | 0 | 0.435 | 0.438 | 598 | 296 | 0.063 | 0.665 | 0.750 | 0.0014 | 0 | 1.019 | 0.092 | 0 | 654 |
| ss_125_lo | 0 | 0.454 | 0.479 | 510 | 270 | 0.062 | 0.540 | 0.555 | 0.0234 | 0 | 1.064 | 0.069 | 0 | 591 |
| ss_125_typ | 0 | 0.408 | 0.442 | 551 | 280 | 0.064 | 0.553 | 0.571 | 0.0234 | 0 | 1.064 | 0.069 | 0 | 638 |
| ss_125_hi | 0 | 0.371 | 0.415 | 589 | 292 | 0.067 | 0.571 | 0.580 | 0.0234 | 0 | 1.064 | 0.069 | 0 | 681 |
| ff_m40_lo | 0 | 0.440 | 0.468 | 324 | 169 | 0.063 | 0.532 | 0.549 | 0.0219 | 0 | 0.999 | 0.092 | 0 | 350 |
| ff_m40_typ | 0 | 0.388 | 0.431 | 352 | 181 | 0.067 | 0.539 | 0.554 | 0.0219 | 0 | 0.999 | 0.092 | 0 | 379 |
| ff_m40_hi | 0 | 0.346 | 0.403 | 378 | 192 | 0.070 | 0.564 | 0.548 | 0.0219 | 0 | 0.999 | 0.092 | 0 | 408 |
| ff_27_lo | 0 | 0.420 | 0.495 | 325 | 168 | 0.071 | 0.662 | 0.505 | 0.0310 | 0 | 1.077 | 0.059 | 0 | 370 |
| ff_27_typ | 0 | 0.374 | 0.468 | 353 | 179 | 0.077 | 0.708 | 0.508 | 0.0310 | 0 | 1.077 | 0.059 | 0 | 404 |
| ff_27_hi | 0 | 0.337 | 0.450 | 380 | 191 | 0.082 | 0.742 | 0.514 | 0.0310 | 0 | 1.077 | 0.059 | 0 | 436 |
| ff_125_lo | 0 | 0.432 | 0.597 | 338 | 179 | 0.090 | 0.814 | 0.632 | 0.3402 | 0 | 1.110 | 0.062 | 0 | 392 |
| ff_125_typ | 0 | 0.391 | 0.576 | 364 | 189 | 0.098 | 0.828 | 0.633 | 0.3402 | 0 | 1.110 | 0.062 | 0 | 429 |
| ff_125_hi | 0 | 0.358 | 0.560 | 390 | 198 | 0.104 | 0.837 | 0.632 | 0.3402 | 0 | 1.110 | 0.062 | 0 | 466 |
| sf_m40_lo | 0 | 0.497 | 0.509 | 406 | 216 | 0.061 | 0.580 | 0.616 | 0.0191 | 0 | 0.965 | 0.110 | 0 | 423 |
| sf_m40_typ | 0 | 0.446 | 0.466 | 440 | 231 | 0.062 | 0.606 | 0.625 | 0.0191 | 0 | 0.965 | 0.110 | 0 | 455 |
| sf_m40_hi | 0 | 0.403 | 0.433 | 472 | 245 | 0.063 | 0.625 | 0.646 | 0.0191 | 0 | 0.965 | 0.110 | 0 | 485 |
| sf_27_lo | 0 | 0.461 | 0.505 | 412 | 213 | 0.062 | 0.483 | 0.496 | 0.0032 | 0 | 1.133 | 0.061 | 0 | 465 |
| sf_27_typ | 0 | 0.414 | 0.469 | 447 | 228 | 0.065 | 0.490 | 0.506 | 0.0032 | 0 | 1.133 | 0.061 | 0 | 505 |
| sf_27_hi | 0 | 0.374 | 0.440 | 480 | 242 | 0.067 | 0.497 | 0.517 | 0.0032 | 0 | 1.133 | 0.061 | 0 | 542 |
| sf_125_lo | 0 | 0.442 | 0.552 | 409 | 215 | 0.073 | 0.579 | 0.516 | 0.0933 | 0 | 1.139 | 0.060 | 0 | 474 |
| sf_125_typ | 0 | 0.398 | 0.522 | 443 | 230 | 0.078 | 0.591 | 0.499 | 0.0933 | 0 | 1.139 | 0.060 | 0 | 516 |
| sf_125_hi | 0 | 0.362 | 0.498 | 475 | 244 | 0.082 | 0.609 | 0.486 | 0.0933 | 0 | 1.139 | 0.060 | 0 | 555 |
| fs_m40_lo | 0 | 0.504 | 0.505 | 397 | 219 | 0.061 | 0.609 | 0.671 | 0.0010 | 0 | 0.988 | 0.159 | 0 | 441 |
| fs_m40_typ | 0 | 0.451 | 0.453 | 429 | 227 | 0.062 | 0.648 | 0.722 | 0.0010 | 0 | 0.988 | 0.159 | 0 | 475 |
| fs_m40_hi | 0 | 0.407 | 0.411 | 458 | 233 | 0.062 | 0.685 | 0.755 | 0.0010 | 0 | 0.988 | 0.159 | 0 | 507 |
| fs_27_lo | 0 | 0.460 | 0.474 | 404 | 219 | 0.061 | 0.620 | 0.613 | 0.0033 | 0 | 1.039 | 0.076 | 0 | 460 |
| fs_27_typ | 0 | 0.410 | 0.433 | 438 | 227 | 0.063 | 0.667 | 0.634 | 0.0033 | 0 | 1.039 | 0.076 | 0 | 497 |
| fs_27_hi | 0 | 0.369 | 0.403 | 469 | 234 | 0.065 | 0.703 | 0.649 | 0.0033 | 0 | 1.039 | 0.076 | 0 | 531 |
| fs_125_lo | 0 | 0.423 | 0.508 | 420 | 224 | 0.072 | 0.812 | 0.618 | 0.0877 | 0 | 1.052 | 0.069 | 0 | 479 |
| fs_125_typ | 0 | 0.381 | 0.484 | 448 | 234 | 0.076 | 0.825 | 0.620 | 0.0877 | 0 | 1.052 | 0.069 | 0 | 520 |
| fs_125_hi | 0 | 0.347 | 0.465 | 474 | 243 | 0.081 | 0.833 | 0.620 | 0.0877 | 0 | 1.052 | 0.069 | 0 | 558 |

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
