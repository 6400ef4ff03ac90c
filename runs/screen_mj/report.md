# Screen run screen_mj

This report was written by `misa-swing screen`.

- Command: `misa-swing screen --sizes design/mj_hand.toml --name screen_mj --jobs 4`
- Commit: 3af9268
- Sizes: `design/mj_hand.toml` (hand sizing, doc/mj_hand_sizing.md section 3)
- Design: pyDOE3 `pbdesign(11)`, 12 runs folded over to 24; factors on columns 1 to 7, dummies on 8 to 11
- Seed: ngspice `.options seed=1` in every deck, so each run with mismatch draws the same sample; no other random draw
- Simulations: 28 prbs decks, one candidate each, ngspice one thread each, 1841 s of CPU

## 1. Ranked factors, delay

Main effect (mean at the high level less the mean at the low level), in ps. Lenth's pseudo standard error over 23 contrasts is 8.758 ps (7.67 degrees of freedom); the margin of error at 95 % is 20.35 ps and the simultaneous margin 39.41 ps.

| Rank | Factor | Effect | Above ME | Above SME |
|------|--------|--------|----------|-----------|
| 1 | corner | -114.9 | yes | yes |
| 2 | supply | -113.1 | yes | yes |
| 3 | thickness | +9.793 | no | no |
| 4 | spacing | -9.703 | no | no |
| 5 | temperature | -5.593 | no | no |
| 6 | mismatch | +3.211 | no | no |
| 7 | width | -2.179 | no | no |

## 2. Ranked factors, energy

Main effect (mean at the high level less the mean at the low level), in pJ. Lenth's pseudo standard error over 23 contrasts is 0.004754 pJ (7.67 degrees of freedom); the margin of error at 95 % is 0.01105 pJ and the simultaneous margin 0.02139 pJ.

| Rank | Factor | Effect | Above ME | Above SME |
|------|--------|--------|----------|-----------|
| 1 | supply | +0.03925 | yes | yes |
| 2 | corner | +0.02016 | yes | no |
| 3 | temperature | +0.01587 | yes | no |
| 4 | spacing | -0.005341 | no | no |
| 5 | thickness | +0.005104 | no | no |
| 6 | mismatch | -0.001452 | no | no |
| 7 | width | +0.0007856 | no | no |

## 3. Every contrast

The effects of the 23 contrasts of the folded design. The dummy, fold and fold-by-column contrasts carry aliased two-factor interactions and noise.

| Contrast | delay ps | energy pJ |
|----------|------|------|
| supply | -113.1 | +0.03925 |
| corner | -114.9 | +0.02016 |
| mismatch | +3.211 | -0.001452 |
| temperature | -5.593 | +0.01587 |
| width | -2.179 | +0.0007856 |
| spacing | -9.703 | -0.005341 |
| thickness | +9.793 | +0.005104 |
| dummy1 | -3.024 | -0.0003441 |
| dummy2 | -3.763 | +0.0001301 |
| dummy3 | -2.973 | +0.000547 |
| dummy4 | -2.452 | +0.0006639 |
| fold | +2.212 | -0.0009831 |
| fold x supply | -3.988 | -0.0047 |
| fold x corner | -6.084 | -0.004199 |
| fold x mismatch | +24.13 | +0.01477 |
| fold x temperature | -16.22 | -0.00674 |
| fold x width | -2.948 | +0.001835 |
| fold x spacing | +26.69 | +0.01375 |
| fold x thickness | +18.9 | +0.003252 |
| fold x dummy1 | -6.507 | +0.003087 |
| fold x dummy2 | +20.57 | +0.002542 |
| fold x dummy3 | +8.07 | +0.005913 |
| fold x dummy4 | +14.97 | +0.00422 |

## 4. Top factor against a direct pair

The top-ranked factor of each response moved alone between its levels, every other factor at its centre (1.2 V, tt, no mismatch, 27 degC, nominal wire). The sign must agree and the direct difference lie within 30% of the screen's effect.

| Response | Factor | Screen effect | At low | At high | Direct | Ratio | Result |
|----------|--------|---------------|--------|---------|--------|-------|--------|
| delay | corner | -114.9 | 287.6 | 179.4 | -108.2 | 0.942 | agrees |
| energy | supply | +0.03925 | 0.05163 | 0.08582 | +0.03419 | 0.871 | agrees |

## 5. Runs

Delay is din at 50 % to the far end crossing the middle of its own swing, worst edge over the pattern; energy is per bit from vdd over the compared bits; swing and the delay to dout are reported beside them. Wire R and C are the pi3 totals.

| Run | Coded | vdd V | Corner | Mismatch | T degC | w | s | t | R ohm | C fF | Delay ps | Energy pJ | Swing min V | Swing max V | dout delay ps | Bit errors |
|-----|-------|-------|--------|----------|--------|---|---|---|-------|------|----------|-----------|-------------|-------------|---------------|------------|
| run01 | `+-+++---+--` | 1.32 | ss | sample | 125 | 1.1 | 0.9 | 0.9 | 357.7 | 189.9 | 235.4 | 0.0843 | 0.425 | 0.495 | 449 | 0 |
| run02 | `-+++---+--+` | 1.08 | ff | sample | 125 | 0.9 | 0.9 | 0.9 | 437.2 | 187.5 | 222.8 | 0.0680 | 0.354 | 0.483 | 422 | 0 |
| run03 | `+++---+--+-` | 1.32 | ff | sample | -40 | 0.9 | 0.9 | 1.1 | 357.7 | 223.0 | 158.3 | 0.1007 | 0.365 | 0.469 | 310 | 0 |
| run04 | `++---+--+-+` | 1.32 | ff | none | -40 | 0.9 | 1.1 | 0.9 | 437.2 | 160.9 | 143.5 | 0.0885 | 0.407 | 0.501 | 275 | 0 |
| run05 | `+---+--+-++` | 1.32 | ss | none | -40 | 1.1 | 0.9 | 0.9 | 357.7 | 189.9 | 221.2 | 0.0733 | 0.485 | 0.486 | 421 | 0 |
| run06 | `---+--+-+++` | 1.08 | ss | none | 125 | 0.9 | 0.9 | 1.1 | 357.7 | 223.0 | 376.6 | 0.0535 | 0.380 | 0.394 | 764 | 0 |
| run07 | `--+--+-+++-` | 1.08 | ss | sample | -40 | 0.9 | 1.1 | 0.9 | 437.2 | 160.9 | 392.0 | 0.0556 | 0.616 | 0.616 | 714 | 0 |
| run08 | `-+--+-+++--` | 1.08 | ff | none | -40 | 1.1 | 0.9 | 1.1 | 292.7 | 225.4 | 245.1 | 0.0544 | 0.379 | 0.391 | 483 | 0 |
| run09 | `+--+-+++---` | 1.32 | ss | none | 125 | 0.9 | 1.1 | 1.1 | 357.7 | 189.7 | 232.6 | 0.0852 | 0.409 | 0.490 | 456 | 0 |
| run10 | `--+-+++---+` | 1.08 | ss | sample | -40 | 1.1 | 1.1 | 1.1 | 292.7 | 192.1 | 415.7 | 0.0596 | 0.594 | 0.594 | 761 | 0 |
| run11 | `-+-+++---+-` | 1.08 | ff | none | 125 | 1.1 | 1.1 | 0.9 | 357.7 | 163.3 | 209.4 | 0.0646 | 0.384 | 0.507 | 400 | 0 |
| run12 | `+++++++++++` | 1.32 | ff | sample | 125 | 1.1 | 1.1 | 1.1 | 292.7 | 192.1 | 168.2 | 0.1311 | 0.459 | 0.674 | 316 | 0 |
| run13 | `-+---+++-++` | 1.08 | ff | none | -40 | 0.9 | 1.1 | 1.1 | 357.7 | 189.7 | 231.4 | 0.0515 | 0.404 | 0.415 | 447 | 0 |
| run14 | `+---+++-++-` | 1.32 | ss | none | -40 | 1.1 | 1.1 | 1.1 | 292.7 | 192.1 | 221.5 | 0.0746 | 0.500 | 0.500 | 417 | 0 |
| run15 | `---+++-++-+` | 1.08 | ss | none | 125 | 1.1 | 1.1 | 0.9 | 357.7 | 163.3 | 347.4 | 0.0498 | 0.454 | 0.462 | 653 | 0 |
| run16 | `--+++-++-+-` | 1.08 | ss | sample | 125 | 1.1 | 0.9 | 1.1 | 292.7 | 225.4 | 384.5 | 0.0551 | 0.409 | 0.418 | 743 | 0 |
| run17 | `-+++-++-+--` | 1.08 | ff | sample | 125 | 0.9 | 1.1 | 1.1 | 357.7 | 189.7 | 221.7 | 0.0678 | 0.366 | 0.486 | 417 | 0 |
| run18 | `+++-++-+---` | 1.32 | ff | sample | -40 | 1.1 | 1.1 | 0.9 | 357.7 | 163.3 | 139.7 | 0.0852 | 0.441 | 0.510 | 265 | 0 |
| run19 | `++-++-+---+` | 1.32 | ff | none | 125 | 1.1 | 0.9 | 1.1 | 292.7 | 225.4 | 177.6 | 0.1449 | 0.418 | 0.657 | 346 | 0 |
| run20 | `+-++-+---++` | 1.32 | ss | sample | 125 | 0.9 | 1.1 | 0.9 | 437.2 | 160.9 | 226.4 | 0.0791 | 0.453 | 0.516 | 421 | 0 |
| run21 | `-++-+---+++` | 1.08 | ff | sample | -40 | 1.1 | 0.9 | 0.9 | 357.7 | 189.9 | 228.9 | 0.0525 | 0.430 | 0.435 | 435 | 0 |
| run22 | `++-+---+++-` | 1.32 | ff | none | 125 | 0.9 | 0.9 | 0.9 | 437.2 | 187.5 | 171.4 | 0.1364 | 0.432 | 0.676 | 335 | 0 |
| run23 | `+-+---+++-+` | 1.32 | ss | sample | -40 | 0.9 | 0.9 | 1.1 | 357.7 | 223.0 | 233.3 | 0.0769 | 0.462 | 0.463 | 447 | 0 |
| run24 | `-----------` | 1.08 | ss | none | -40 | 0.9 | 0.9 | 0.9 | 437.2 | 187.5 | 410.7 | 0.0567 | 0.555 | 0.556 | 773 | 0 |
| corner_low | `direct` | 1.2 | ss | none | 27 | 1 | 1 | 1 | 354.1 | 189.7 | 287.6 | 0.0626 | 0.475 | 0.477 | 559 | 0 |
| corner_high | `direct` | 1.2 | ff | none | 27 | 1 | 1 | 1 | 354.1 | 189.7 | 179.4 | 0.0767 | 0.374 | 0.468 | 353 | 0 |
| supply_low | `direct` | 1.08 | tt | none | 27 | 1 | 1 | 1 | 354.1 | 189.7 | 287.4 | 0.0516 | 0.426 | 0.432 | 572 | 0 |
| supply_high | `direct` | 1.32 | tt | none | 27 | 1 | 1 | 1 | 354.1 | 189.7 | 182.8 | 0.0858 | 0.402 | 0.475 | 367 | 0 |
