# Verify run verify_grd_kick_full

This report was written by `misa-swing verify`.

- Command: `misa-swing verify --sizes design/grd_kick.toml --corners full --benches prbs,hold,idle,psrr --name verify_grd_kick_full --jobs 7`
- Commit: 8982f43, with uncommitted changes
- Sizes: `design/grd_kick.toml` (receiver study, third scheme (section 2), with bias attempt 2 (section 4))
- Corners: full set, 45 points
- Benches: prbs, hold, idle, psrr, at schematic level with the pi3 wire of each corner's variant
- Simulations: 180 in 180 decks, ngspice one thread each, 7 at once, 16289 s of CPU

## 1. Worst case over corners

Each row's worst case over the corners, the corner that set it and the margin against the limit (negative where the row fails) are listed below.

| Row | Figure | Limit | Worst | Corner | Margin | Result |
|-----|--------|-------|-------|--------|--------|--------|
| bit_errors | prbs.bit_errors | max 0 | 0 | tt_m40_lo | 0 | pass |
| bits_checked | prbs.bits_checked | min 254 | 254 | tt_m40_lo | 0 | pass |
| data_rate | prbs.rate_gbps | min 1 | 1 | tt_m40_lo | 0 | pass |
| swing_min | prbs.swing_min_v | min 0.35 | 0.383 | ff_125_lo | 0.03303 | pass |
| swing_max | prbs.swing_max_v | max 0.65 | 0.6394 | ss_m40_hi | 0.01062 | pass |
| delay | prbs.delay_ps | max 350 | 344.3 | ss_125_hi | 5.661 | pass |
| energy | prbs.energy_pj | max 0.3 | 0.2495 | ff_125_hi | 0.05054 | pass |
| psrr_step | psrr.step_coeff | max 0.3 | 0.2777 | ss_m40_lo | 0.02233 | pass |
| psrr_ripple | psrr.ripple_coeff | max 0.3 | 0.2005 | ss_m40_lo | 0.09952 | pass |
| idle_current | idle.current_ua | max 1 | 0.8801 | ff_125_lo | 0.1199 | pass |
| hold_errors | idle.hold_errors | max 0 | 0 | tt_m40_lo | 0 | pass |
| hold_first_errors | hold.first_bit_errors | max 0 | 0 | tt_m40_lo | 0 | pass |
| hold_first_delay | hold.first_delay_ps | max 350 | 344.3 | ss_125_hi | 5.661 | pass |

## 2. Figures at each corner

The main figures at every corner are listed below. A delay shown as "no edge" means that at least one edge did not reach dout.

| Corner | bit errors | swing min V | swing max V | delay ps | wire delay ps | energy pJ | step | ripple | idle uA | hold errors | held high V | held low V | first errors | first delay ps | pulse return ps |
|--------|------------|-------------|-------------|----------|---------------|-----------|------|--------|---------|-------------|-------------|------------|--------------|----------------|-----------------|
| tt_m40_lo | 0 | 0.538 | 0.559 | 250 | 105 | 0.227 | 0.146 | 0.120 | 0.1590 | 0 | 0.527 | 0.000 | 0 | 250 | 239 |
| tt_m40_typ | 0 | 0.552 | 0.573 | 264 | 113 | 0.232 | 0.159 | 0.131 | 0.1590 | 0 | 0.527 | 0.000 | 0 | 267 | 262 |
| tt_m40_hi | 0 | 0.564 | 0.585 | 288 | 121 | 0.236 | 0.169 | 0.140 | 0.1590 | 0 | 0.527 | 0.000 | 0 | 290 | 286 |
| tt_27_lo | 0 | 0.488 | 0.517 | 255 | 105 | 0.227 | 0.137 | 0.111 | 0.1511 | 0 | 0.494 | 0.000 | 0 | 255 | 244 |
| tt_27_typ | 0 | 0.503 | 0.531 | 268 | 113 | 0.233 | 0.145 | 0.121 | 0.1511 | 0 | 0.494 | 0.000 | 0 | 270 | 267 |
| tt_27_hi | 0 | 0.514 | 0.543 | 291 | 121 | 0.236 | 0.157 | 0.131 | 0.1511 | 0 | 0.494 | 0.000 | 0 | 293 | 290 |
| tt_125_lo | 0 | 0.422 | 0.478 | 255 | 106 | 0.232 | 0.121 | 0.106 | 0.3121 | 0 | 0.460 | 0.000 | 0 | 255 | 250 |
| tt_125_typ | 0 | 0.435 | 0.492 | 272 | 114 | 0.237 | 0.133 | 0.116 | 0.3121 | 0 | 0.460 | 0.000 | 0 | 272 | 271 |
| tt_125_hi | 0 | 0.446 | 0.505 | 293 | 122 | 0.241 | 0.143 | 0.125 | 0.3121 | 0 | 0.460 | 0.000 | 0 | 293 | 293 |
| ss_m40_lo | 0 | 0.579 | 0.613 | 302 | 125 | 0.223 | 0.278 | 0.200 | 0.1013 | 0 | 0.571 | 0.000 | 0 | 302 | 284 |
| ss_m40_typ | 0 | 0.593 | 0.627 | 318 | 135 | 0.230 | 0.272 | 0.183 | 0.1013 | 0 | 0.571 | 0.000 | 0 | 318 | 300 |
| ss_m40_hi | 0 | 0.606 | 0.639 | 333 | 143 | 0.234 | 0.270 | 0.173 | 0.1013 | 0 | 0.571 | 0.000 | 0 | 333 | 315 |
| ss_27_lo | 0 | 0.532 | 0.592 | 313 | 129 | 0.223 | 0.239 | 0.173 | 0.0931 | 0 | 0.541 | 0.000 | 0 | 313 | 294 |
| ss_27_typ | 0 | 0.546 | 0.605 | 329 | 138 | 0.230 | 0.248 | 0.165 | 0.0931 | 0 | 0.541 | 0.000 | 0 | 329 | 309 |
| ss_27_hi | 0 | 0.557 | 0.617 | 344 | 147 | 0.234 | 0.252 | 0.166 | 0.0931 | 0 | 0.541 | 0.000 | 0 | 344 | 323 |
| ss_125_lo | 0 | 0.464 | 0.558 | 315 | 131 | 0.226 | 0.237 | 0.159 | 0.1265 | 0 | 0.500 | 0.000 | 0 | 315 | 300 |
| ss_125_typ | 0 | 0.478 | 0.574 | 330 | 141 | 0.232 | 0.244 | 0.162 | 0.1265 | 0 | 0.500 | 0.000 | 0 | 330 | 314 |
| ss_125_hi | 0 | 0.490 | 0.588 | 344 | 150 | 0.237 | 0.246 | 0.162 | 0.1265 | 0 | 0.500 | 0.000 | 0 | 344 | 332 |
| ff_m40_lo | 0 | 0.493 | 0.510 | 220 | 86 | 0.231 | 0.139 | 0.117 | 0.2450 | 0 | 0.482 | 0.000 | 0 | 224 | 218 |
| ff_m40_typ | 0 | 0.508 | 0.525 | 243 | 93 | 0.236 | 0.151 | 0.127 | 0.2450 | 0 | 0.482 | 0.000 | 0 | 245 | 242 |
| ff_m40_hi | 0 | 0.520 | 0.537 | 266 | 100 | 0.240 | 0.160 | 0.135 | 0.2450 | 0 | 0.482 | 0.000 | 0 | 268 | 265 |
| ff_27_lo | 0 | 0.445 | 0.465 | 222 | 86 | 0.233 | 0.129 | 0.111 | 0.2499 | 0 | 0.450 | 0.000 | 0 | 227 | 221 |
| ff_27_typ | 0 | 0.459 | 0.479 | 244 | 94 | 0.238 | 0.140 | 0.120 | 0.2499 | 0 | 0.450 | 0.000 | 0 | 247 | 243 |
| ff_27_hi | 0 | 0.471 | 0.491 | 266 | 100 | 0.241 | 0.151 | 0.126 | 0.2499 | 0 | 0.450 | 0.000 | 0 | 269 | 265 |
| ff_125_lo | 0 | 0.383 | 0.407 | 224 | 87 | 0.241 | 0.118 | 0.105 | 0.8801 | 0 | 0.423 | 0.000 | 0 | 229 | 224 |
| ff_125_typ | 0 | 0.396 | 0.422 | 244 | 93 | 0.246 | 0.129 | 0.114 | 0.8801 | 0 | 0.423 | 0.000 | 0 | 248 | 244 |
| ff_125_hi | 0 | 0.406 | 0.434 | 265 | 100 | 0.249 | 0.139 | 0.121 | 0.8801 | 0 | 0.423 | 0.000 | 0 | 268 | 264 |
| sf_m40_lo | 0 | 0.559 | 0.580 | 239 | 105 | 0.228 | 0.143 | 0.118 | 0.1586 | 0 | 0.568 | 0.000 | 0 | 239 | 231 |
| sf_m40_typ | 0 | 0.573 | 0.594 | 255 | 112 | 0.235 | 0.157 | 0.129 | 0.1586 | 0 | 0.568 | 0.000 | 0 | 259 | 254 |
| sf_m40_hi | 0 | 0.586 | 0.606 | 278 | 120 | 0.239 | 0.168 | 0.138 | 0.1586 | 0 | 0.568 | 0.000 | 0 | 282 | 277 |
| sf_27_lo | 0 | 0.512 | 0.544 | 242 | 105 | 0.229 | 0.156 | 0.128 | 0.1504 | 0 | 0.536 | 0.000 | 0 | 242 | 235 |
| sf_27_typ | 0 | 0.526 | 0.558 | 258 | 112 | 0.235 | 0.146 | 0.118 | 0.1504 | 0 | 0.536 | 0.000 | 0 | 262 | 257 |
| sf_27_hi | 0 | 0.538 | 0.570 | 281 | 120 | 0.240 | 0.153 | 0.127 | 0.1504 | 0 | 0.536 | 0.000 | 0 | 284 | 280 |
| sf_125_lo | 0 | 0.447 | 0.508 | 242 | 106 | 0.234 | 0.121 | 0.104 | 0.3142 | 0 | 0.509 | 0.000 | 0 | 245 | 241 |
| sf_125_typ | 0 | 0.460 | 0.522 | 262 | 114 | 0.240 | 0.133 | 0.115 | 0.3142 | 0 | 0.509 | 0.000 | 0 | 266 | 262 |
| sf_125_hi | 0 | 0.472 | 0.535 | 284 | 122 | 0.245 | 0.143 | 0.123 | 0.3142 | 0 | 0.509 | 0.000 | 0 | 286 | 283 |
| fs_m40_lo | 0 | 0.515 | 0.536 | 261 | 106 | 0.225 | 0.147 | 0.124 | 0.1595 | 0 | 0.488 | 0.000 | 0 | 261 | 249 |
| fs_m40_typ | 0 | 0.529 | 0.550 | 275 | 113 | 0.229 | 0.161 | 0.134 | 0.1595 | 0 | 0.488 | 0.000 | 0 | 276 | 273 |
| fs_m40_hi | 0 | 0.541 | 0.562 | 298 | 122 | 0.232 | 0.172 | 0.143 | 0.1595 | 0 | 0.488 | 0.000 | 0 | 299 | 297 |
| fs_27_lo | 0 | 0.464 | 0.492 | 269 | 106 | 0.225 | 0.133 | 0.113 | 0.1557 | 0 | 0.457 | 0.000 | 0 | 269 | 255 |
| fs_27_typ | 0 | 0.478 | 0.505 | 282 | 114 | 0.229 | 0.147 | 0.124 | 0.1557 | 0 | 0.457 | 0.000 | 0 | 283 | 279 |
| fs_27_hi | 0 | 0.490 | 0.517 | 304 | 122 | 0.233 | 0.158 | 0.133 | 0.1557 | 0 | 0.457 | 0.000 | 0 | 305 | 303 |
| fs_125_lo | 0 | 0.397 | 0.450 | 269 | 106 | 0.229 | 0.121 | 0.108 | 0.3787 | 0 | 0.420 | 0.000 | 0 | 269 | 263 |
| fs_125_typ | 0 | 0.409 | 0.464 | 285 | 115 | 0.234 | 0.133 | 0.118 | 0.3787 | 0 | 0.420 | 0.000 | 0 | 285 | 285 |
| fs_125_hi | 0 | 0.420 | 0.476 | 308 | 123 | 0.238 | 0.144 | 0.126 | 0.3787 | 0 | 0.420 | 0.000 | 0 | 306 | 307 |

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
