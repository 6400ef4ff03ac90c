# Size run size_mj_reproduction2

This report was written by `misa-swing size`.

- Command: `misa-swing size --objective design/mj_hand.toml --name size_mj_reproduction2 --trials 40 --generations 3 --population 16 --jobs 2`
- Commit: 681d0d3, with uncommitted changes
- Search space: `design/search.toml`
- Seeds: Optuna TPE seed 1, NSGA-II seed 1; every deck runs mean models, so ngspice draws no random number
- Objective: `design/mj_hand.toml` [objective]: least prbs energy at tt, limits wire_delay max 230, swing_min min 0.4, swing_max max 0.6, bit_errors max 0, idle_current max 1, run_drift min 0.023
- Searched: driver.boost.wn, driver.boost.wp, driver.out.wp, every other size at the hand point
- Budget: 40 Optuna trials, 3 NSGA-II generations of 16
- Counts: 88 candidates
- Unsolved: 0 of 82 candidates could not be solved by ngspice (0 of the first 40, 0 of the 42 after them)
- Simulations: 164 decks' candidates, 676 s of CPU

## 1. Pareto points of each topology

The points that no other point of the same topology beats on both energy and delay are listed below, with the rows each violates. Peak V is the worst peak level of the wire at the receiver input over the search corners.

### mj (88 points)

| Point | Energy pJ | Delay ps | Peak V | Meets every row | Violated rows |
|-------|-----------|----------|--------|-----------------|---------------|
| optuna 38 | 0.06378 | 228.3 | - | no | swing_min |
| nsga2 3.0 | 0.06413 | 224.7 | - | yes | - |
| nsga2 3.15 | 0.06437 | 223.6 | - | yes | - |
| nsga2 2.4 | 0.06452 | 222.4 | - | yes | - |
| nsga2 3.14 | 0.06504 | 221.3 | - | yes | - |
| optuna 2 | 0.06578 | 220.9 | - | yes | - |
| nsga2 1.7 | 0.06578 | 220.9 | - | yes | - |
| nsga2 2.12 | 0.06603 | 220.3 | - | yes | - |
| nsga2 2.5 | 0.06643 | 219.3 | - | yes | - |
| nsga2 3.12 | 0.0671 | 218.8 | - | yes | - |
| optuna 36 | 0.06738 | 217.7 | - | yes | - |
| nsga2 1.8 | 0.06738 | 217.7 | - | yes | - |
| nsga2 3.1 | 0.06747 | 217.7 | - | yes | - |
| nsga2 2.11 | 0.06748 | 217.6 | - | yes | - |
| optuna 18 | 0.06942 | 216.9 | - | no | run_drift |
| optuna 11 | 0.07487 | 213.6 | - | no | swing_max, run_drift |
| optuna 8 | 0.08225 | 213.0 | - | no | swing_max, run_drift |

![Energy against delay](pareto.png)

## 2. Winner

Point nsga2 3.0 (mj): driver.boost.wn 1.06, driver.boost.wp 2.2, driver.out.wp 2.84. Its worst case of every row judged in the search, and of each figure reported beside them, is listed below.

| Row | Worst | Corner | Limit | Margin |
|-----|-------|--------|-------|--------|
| wire_delay | 224.7 | tt | 230 | 5.327 |
| swing_min | 0.4023 | tt | 0.4 | 0.002254 |
| swing_max | 0.4372 | tt | 0.6 | 0.1628 |
| bit_errors | 0 | tt | 0 | 0 |
| idle_current | 0.007299 | tt | 1 | 0.9927 |
| run_drift | 0.03499 | tt | 0.023 | 0.01199 |
| peak_v | - | - | - | reported only |

## 3. Reproduction of the hand point

The least-energy point that meets the objective's limits, nsga2 3.0, against the hand point (0.055 pJ, 204 ps). Found: 0.06413 pJ, 224.7 ps.

| Figure | Hand | Found | Deviation | Tolerance | Result |
|--------|------|-------|-----------|-----------|--------|
| driver.boost.wn | 1.1 | 1.06 | -3.6% | 25% | within |
| driver.boost.wp | 2.2 | 2.2 | +0.0% | 25% | within |
| driver.out.wp | 2 | 2.84 | +42.0% | 25% | MISS |
| wire delay ps | 204 | 224.7 | +10.1% | 15% | within |
