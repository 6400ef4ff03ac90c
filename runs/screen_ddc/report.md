# Screen run screen_ddc

This report was written by `misa-swing screen`.

- Command: `misa-swing screen --sizes design/sizes.toml --name screen_ddc --jobs 4`
- Commit: 3af9268
- Sizes: `design/sizes.toml` (hand sizing, doc/first_link.md section 2)
- Design: pyDOE3 `pbdesign(11)`, 12 runs folded over to 24; factors on columns 1 to 7, dummies on 8 to 11
- Seed: ngspice `.options seed=1` in every deck, so each run with mismatch draws the same sample; no other random draw
- Simulations: 26 prbs decks, one candidate each, ngspice one thread each, 969 s of CPU

## 1. Ranked factors, delay

Main effect (mean at the high level less the mean at the low level), in ps. Lenth's pseudo standard error over 23 contrasts is 6.043 ps (7.67 degrees of freedom); the margin of error at 95 % is 14.04 ps and the simultaneous margin 27.2 ps.

| Rank | Factor | Effect | Above ME | Above SME |
|------|--------|--------|----------|-----------|
| 1 | supply | -51.55 | yes | yes |
| 2 | corner | -42.06 | yes | yes |
| 3 | temperature | +29.53 | yes | yes |
| 4 | spacing | -17.83 | yes | no |
| 5 | thickness | +11.96 | no | no |
| 6 | width | -4.193 | no | no |
| 7 | mismatch | -2.955 | no | no |

## 2. Ranked factors, energy

Main effect (mean at the high level less the mean at the low level), in pJ. Lenth's pseudo standard error over 23 contrasts is 0.001016 pJ (7.67 degrees of freedom); the margin of error at 95 % is 0.002361 pJ and the simultaneous margin 0.004573 pJ.

| Rank | Factor | Effect | Above ME | Above SME |
|------|--------|--------|----------|-----------|
| 1 | supply | +0.03628 | yes | yes |
| 2 | corner | +0.02155 | yes | yes |
| 3 | temperature | +0.01773 | yes | yes |
| 4 | thickness | +0.003932 | yes | no |
| 5 | spacing | -0.003793 | yes | no |
| 6 | mismatch | -0.001191 | no | no |
| 7 | width | +0.000576 | no | no |

## 3. Every contrast

The effects of the 23 contrasts of the folded design. The dummy, fold and fold-by-column contrasts carry aliased two-factor interactions and noise.

| Contrast | delay ps | energy pJ |
|----------|------|------|
| supply | -51.55 | +0.03628 |
| corner | -42.06 | +0.02155 |
| mismatch | -2.955 | -0.001191 |
| temperature | +29.53 | +0.01773 |
| width | -4.193 | +0.000576 |
| spacing | -17.83 | -0.003793 |
| thickness | +11.96 | +0.003932 |
| dummy1 | +2.447 | +5.578e-05 |
| dummy2 | +2.318 | +8.381e-05 |
| dummy3 | +2.698 | +0.0002397 |
| dummy4 | -0.3498 | +0.0003464 |
| fold | -0.7689 | -0.0003841 |
| fold x supply | +4.728 | -0.0001325 |
| fold x corner | +2.44 | -0.0009763 |
| fold x mismatch | -9.952 | +0.002836 |
| fold x temperature | -0.1727 | -0.001688 |
| fold x width | -9.278 | -0.00122 |
| fold x spacing | -7.29 | +0.001581 |
| fold x thickness | +4.029 | +0.0004591 |
| fold x dummy1 | -9.017 | +0.0004844 |
| fold x dummy2 | +6.73 | +0.000779 |
| fold x dummy3 | -4.476 | +0.001548 |
| fold x dummy4 | -2.265 | -0.0008593 |

## 4. Top factor against a direct pair

The top-ranked factor of each response moved alone between its levels, every other factor at its centre (1.2 V, tt, no mismatch, 27 degC, nominal wire). The sign must agree and the direct difference lie within 30% of the screen's effect.

| Response | Factor | Screen effect | At low | At high | Direct | Ratio | Result |
|----------|--------|---------------|--------|---------|--------|-------|--------|
| delay | supply | -51.55 | 233.2 | 183.4 | -49.76 | 0.965 | agrees |
| energy | supply | +0.03628 | 0.04011 | 0.07503 | +0.03492 | 0.962 | agrees |

## 5. Runs

Delay is din at 50 % to the far end crossing the middle of its own swing, worst edge over the pattern; energy is per bit from vdd over the compared bits; swing and the delay to dout are reported beside them. Wire R and C are the pi3 totals.

| Run | Coded | vdd V | Corner | Mismatch | T degC | w | s | t | R ohm | C fF | Delay ps | Energy pJ | Swing min V | Swing max V | dout delay ps | Bit errors |
|-----|-------|-------|--------|----------|--------|---|---|---|-------|------|----------|-----------|-------------|-------------|---------------|------------|
| run01 | `+-+++---+--` | 1.32 | ss | sample | 125 | 1.1 | 0.9 | 0.9 | 357.7 | 189.9 | 218.5 | 0.0737 | 0.409 | 0.621 | 523 | 0 |
| run02 | `-+++---+--+` | 1.08 | ff | sample | 125 | 0.9 | 0.9 | 0.9 | 437.2 | 187.5 | 220.9 | 0.0579 | 0.432 | 0.658 | 442 | 0 |
| run03 | `+++---+--+-` | 1.32 | ff | sample | -40 | 0.9 | 0.9 | 1.1 | 357.7 | 223.0 | 168.1 | 0.0842 | 0.433 | 0.592 | 351 | 0 |
| run04 | `++---+--+-+` | 1.32 | ff | none | -40 | 0.9 | 1.1 | 0.9 | 437.2 | 160.9 | 148.2 | 0.0745 | 0.463 | 0.613 | 313 | 0 |
| run05 | `+---+--+-++` | 1.32 | ss | none | -40 | 1.1 | 0.9 | 0.9 | 357.7 | 189.9 | 182.0 | 0.0570 | 0.225 | 0.362 | 617 | 0 |
| run06 | `---+--+-+++` | 1.08 | ss | none | 125 | 0.9 | 0.9 | 1.1 | 357.7 | 223.0 | 303.3 | 0.0422 | 0.174 | 0.391 | 984 | 0 |
| run07 | `--+--+-+++-` | 1.08 | ss | sample | -40 | 0.9 | 1.1 | 0.9 | 437.2 | 160.9 | 216.0 | 0.0223 | 0.058 | 0.153 | 24775 | 86 |
| run08 | `-+--+-+++--` | 1.08 | ff | none | -40 | 1.1 | 0.9 | 1.1 | 292.7 | 225.4 | 218.7 | 0.0454 | 0.216 | 0.372 | 686 | 0 |
| run09 | `+--+-+++---` | 1.32 | ss | none | 125 | 0.9 | 1.1 | 1.1 | 357.7 | 189.7 | 220.1 | 0.0746 | 0.412 | 0.626 | 522 | 0 |
| run10 | `--+-+++---+` | 1.08 | ss | sample | -40 | 1.1 | 1.1 | 1.1 | 292.7 | 192.1 | 215.2 | 0.0223 | 0.048 | 0.144 | 24941 | 82 |
| run11 | `-+-+++---+-` | 1.08 | ff | none | 125 | 1.1 | 1.1 | 0.9 | 357.7 | 163.3 | 202.7 | 0.0552 | 0.453 | 0.671 | 410 | 0 |
| run12 | `+++++++++++` | 1.32 | ff | sample | 125 | 1.1 | 1.1 | 1.1 | 292.7 | 192.1 | 158.8 | 0.0983 | 0.659 | 0.880 | 300 | 0 |
| run13 | `-+---+++-++` | 1.08 | ff | none | -40 | 0.9 | 1.1 | 1.1 | 357.7 | 189.7 | 203.0 | 0.0429 | 0.229 | 0.381 | 651 | 0 |
| run14 | `+---+++-++-` | 1.32 | ss | none | -40 | 1.1 | 1.1 | 1.1 | 292.7 | 192.1 | 178.5 | 0.0571 | 0.226 | 0.362 | 611 | 0 |
| run15 | `---+++-++-+` | 1.08 | ss | none | 125 | 1.1 | 1.1 | 0.9 | 357.7 | 163.3 | 262.7 | 0.0388 | 0.208 | 0.415 | 869 | 0 |
| run16 | `--+++-++-+-` | 1.08 | ss | sample | 125 | 1.1 | 0.9 | 1.1 | 292.7 | 225.4 | 297.9 | 0.0418 | 0.173 | 0.386 | 990 | 0 |
| run17 | `-+++-++-+--` | 1.08 | ff | sample | 125 | 0.9 | 1.1 | 1.1 | 357.7 | 189.7 | 214.7 | 0.0582 | 0.435 | 0.658 | 433 | 0 |
| run18 | `+++-++-+---` | 1.32 | ff | sample | -40 | 1.1 | 1.1 | 0.9 | 357.7 | 163.3 | 141.8 | 0.0737 | 0.462 | 0.610 | 303 | 0 |
| run19 | `++-++-+---+` | 1.32 | ff | none | 125 | 1.1 | 0.9 | 1.1 | 292.7 | 225.4 | 173.4 | 0.1077 | 0.636 | 0.866 | 323 | 0 |
| run20 | `+-++-+---++` | 1.32 | ss | sample | 125 | 0.9 | 1.1 | 0.9 | 437.2 | 160.9 | 208.5 | 0.0692 | 0.426 | 0.633 | 500 | 0 |
| run21 | `-++-+---+++` | 1.08 | ff | sample | -40 | 1.1 | 0.9 | 0.9 | 357.7 | 189.9 | 201.8 | 0.0423 | 0.227 | 0.379 | 668 | 0 |
| run22 | `++-+---+++-` | 1.32 | ff | none | 125 | 0.9 | 0.9 | 0.9 | 437.2 | 187.5 | 172.7 | 0.0988 | 0.653 | 0.881 | 319 | 0 |
| run23 | `+-+---+++-+` | 1.32 | ss | sample | -40 | 0.9 | 0.9 | 1.1 | 357.7 | 223.0 | 197.1 | 0.0588 | 0.207 | 0.348 | 676 | 0 |
| run24 | `-----------` | 1.08 | ss | none | -40 | 0.9 | 0.9 | 0.9 | 437.2 | 187.5 | 229.5 | 0.0228 | 0.050 | 0.150 | 24760 | 84 |
| supply_low | `direct` | 1.08 | tt | none | 27 | 1 | 1 | 1 | 354.1 | 189.7 | 233.2 | 0.0401 | 0.193 | 0.369 | 782 | 0 |
| supply_high | `direct` | 1.32 | tt | none | 27 | 1 | 1 | 1 | 354.1 | 189.7 | 183.4 | 0.0750 | 0.414 | 0.591 | 416 | 0 |
