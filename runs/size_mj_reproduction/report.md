# Size run size_mj_reproduction

This report was written by `misa-swing size`.

- Command: `misa-swing size --objective design/mj_hand.toml --name size_mj_reproduction --trials 40 --generations 3 --population 16 --jobs 4`
- Commit: 90a3418
- Search space: `design/search.toml`
- Seeds: Optuna TPE seed 1, NSGA-II seed 1; every deck runs mean models, so ngspice draws no random number
- Objective: `design/mj_hand.toml` [objective]: least prbs energy at tt, limits wire_delay max 230, swing_min min 0.4, swing_max max 0.6, bit_errors max 0, idle_current max 1
- Searched: driver.boost.wn, driver.boost.wp, driver.out.wn, driver.out.wp, every other size at the hand point
- Budget: 40 Optuna trials, 3 NSGA-II generations of 16
- Counts: 88 candidates
- Simulations: 176 decks' candidates, 5981 s of CPU

## 1. Pareto points of each topology

The points that no other point of the same topology beats on both energy and delay are listed below, with the rows each violates.

### mj (88 points)

| Point | Energy pJ | Delay ps | Meets every row | Violated rows |
|-------|-----------|----------|-----------------|---------------|
| optuna 1 | 0.06333 | 231.8 | no | wire_delay, swing_min |
| optuna 39 | 0.0643 | 226.2 | no | swing_min |
| optuna 33 | 0.06495 | 209.5 | no | swing_min |
| nsga2 3.10 | 0.06558 | 206.7 | yes | - |
| nsga2 3.7 | 0.06582 | 206.6 | yes | - |
| optuna 35 | 0.06609 | 205.1 | yes | - |
| nsga2 1.1 | 0.06609 | 205.1 | yes | - |
| optuna 19 | 0.06781 | 204.6 | yes | - |
| nsga2 1.7 | 0.06781 | 204.6 | yes | - |
| nsga2 2.9 | 0.06845 | 203.9 | yes | - |
| optuna 18 | 0.06849 | 203.8 | yes | - |
| nsga2 1.10 | 0.06849 | 203.8 | yes | - |
| nsga2 3.2 | 0.06854 | 203.8 | yes | - |
| optuna 21 | 0.07317 | 203.8 | yes | - |

![Energy against delay](pareto.png)

## 2. Winner

Point nsga2 3.11 (mj): driver.boost.wn 1.13, driver.boost.wp 2.34, driver.out.wn 4.19, driver.out.wp 1.26. Its worst case of every row judged in the search is listed below.

| Row | Worst | Corner | Limit | Margin |
|-----|-------|--------|-------|--------|
| wire_delay | 227.1 | tt | 230 | 2.855 |
| swing_min | 0.4171 | tt | 0.4 | 0.0171 |
| swing_max | 0.4403 | tt | 0.6 | 0.1597 |
| bit_errors | 0 | tt | 0 | 0 |
| idle_current | 0.003902 | tt | 1 | 0.9961 |

## 3. Reproduction of the hand point

The least-energy point that meets the objective's limits, nsga2 3.11, against the hand point (0.055 pJ, 204 ps). Found: 0.06455 pJ, 227.1 ps.

| Figure | Hand | Found | Deviation | Tolerance | Result |
|--------|------|-------|-----------|-----------|--------|
| driver.boost.wn | 1.1 | 1.13 | +2.7% | 25% | within |
| driver.boost.wp | 2.2 | 2.34 | +6.4% | 25% | within |
| driver.out.wn | 2 | 4.19 | +109.5% | 25% | MISS |
| driver.out.wp | 2 | 1.26 | -37.0% | 25% | MISS |
| wire delay ps | 204 | 227.1 | +11.3% | 15% | within |
