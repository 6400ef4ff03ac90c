<!-- written by hand around the table that the commands of section 3 printed -->
<!-- -------------------------------------------------------------------------- -->
<!-- report.md    sign-off figures at the 2 ps and 20 ps maximum step -->
<!-- -------------------------------------------------------------------------- -->

# Maximum step in the sign-off of the first link

Two signoff runs of `signoff/swing_link.toml` were made at commit 7fe75e9, each
in a clean clone beside the project. The first ran the committed benches, whose
transients have no maximum step, so ngspice limits the step to TSTEP (2 ps).
The second ran the same commit with the fixed 20 ps maximum step applied to
every bench. Both runs ended OPEN with the same 9 of 23 spec items passed.
The two runs are listed below.

| Run | Benches | tran line of the prbs deck | Spec check | Time points, prbs at tt |
|-----|---------|----------------------------|------------|-------------------------|
| before | committed | `tran 2p 276n` | 1556 s | 138,800 |
| after | with the 20 ps step | `tran 2p 276n 0 20p` | 162 s | 14,603 |

The spec check times were taken on a shared machine, and the first run shared
it with a test run for part of its time, so they are only indicative.

## 1. Changed figures

Every figure that the post-processing of each bench prints, and every idle
figure of the run log, was compared at every corner and mismatch sample. The
figures that moved are listed below with their largest change by size, in the
figure's own unit (ps, V, pJ).

| Bench | Figure | Values | Largest change | Relative | Where | Before | After |
|-------|--------|--------|----------------|----------|-------|--------|-------|
| hold | first_delay_ps | 7 | +1.792 | +0.30 % | tt | 599.526 | 601.318 |
| hold | pulse_delay_ps | 7 | +1.792 | +0.30 % | tt | 599.526 | 601.318 |
| hold | pulse_return_delay_ps | 7 | -1.8 | -0.01 % | ss_cold | 35929.6 | 35927.8 |
| prbs | delay_ps | 31 | +15.77 | +1.28 % | ss_cold_sample_5 | 1236.63 | 1252.4 |
| prbs | energy_pj | 31 | +0.0002602 | +0.35 % | ff_hot_sample_1 | 0.073538 | 0.0737982 |
| prbs | latency_ps | 31 | -4.579 | -0.50 % | ss_cold_sample_3 | 916.237 | 911.658 |
| prbs | swing_max_v | 31 | +0.000514 | +0.10 % | ff_cold | 0.498748 | 0.499262 |
| prbs | swing_min_v | 31 | +0.000414 | +0.36 % | ss_cold_sample_2 | 0.115168 | 0.115582 |
| prbs_drawn | delay_ps | 7 | +7.04 | +0.64 % | sf_cold | 1105.36 | 1112.4 |
| prbs_drawn | energy_pj | 7 | +0.0001896 | +0.32 % | ff_cold | 0.0599336 | 0.0601232 |
| prbs_drawn | latency_ps | 7 | -2.002 | -0.45 % | ff_cold | 444.772 | 442.77 |
| prbs_drawn | swing_max_v | 7 | +0.000724 | +0.15 % | ff_cold | 0.487939 | 0.488663 |
| prbs_drawn | swing_min_v | 7 | +0.000683 | +0.22 % | ff_cold | 0.314944 | 0.315627 |
| psrr | ripple_coeff | 7 | +0.000628 | +0.07 % | ff_cold | 0.906729 | 0.907357 |
| psrr | step_coeff | 7 | +0.000795 | +0.09 % | ff_cold | 0.928145 | 0.92894 |
| psrr | step_down_coeff | 7 | +0.00073 | +0.08 % | ff_cold | 0.925959 | 0.926689 |
| psrr | step_up_coeff | 7 | +0.000795 | +0.09 % | ff_cold | 0.928145 | 0.92894 |
| psrr_drawn | ripple_coeff | 3 | +0.000619 | +0.07 % | sf_cold | 0.864863 | 0.865482 |
| psrr_drawn | step_coeff | 3 | +0.000636 | +0.07 % | sf_cold | 0.928696 | 0.929332 |
| psrr_drawn | step_down_coeff | 3 | +0.000644 | +0.07 % | ff_hot | 0.923534 | 0.924178 |
| psrr_drawn | step_up_coeff | 3 | +0.000794 | +0.09 % | sf_cold | 0.927553 | 0.928347 |

The largest relative change of the energy is −0.47 %, in prbs at
ss_cold_sample_5 (0.0414379 pJ before, 0.0412422 pJ after).

## 2. Unchanged figures

The figures below were equal in both runs at every corner and sample, with the
count of values compared in parentheses. The idle bench solves only the
operating point, so its deck did not change.

- hold: first_bit_errors (7), pulse_bit_errors (7)
- idle: current_high_ua (87), current_low_ua (87), current_ua (87), drv_current_high_ua (87), drv_current_low_ua (87), hold_errors (87), rx_current_high_ua (87), rx_current_low_ua (87), wire_high_v (87), wire_low_v (87)
- prbs: bit_errors (31), bits_checked (31), edges_lost (31), rate_gbps (31)
- prbs_drawn: bit_errors (7), bits_checked (7), edges_lost (7), rate_gbps (7)

## 3. Commands

PDK_ROOT was set in the environment. The step was applied to the second clone
as the working-tree diff of its files in the project (`max_step.patch`).

```sh
git clone -q . ../step_before
(cd ../step_before && make install && make netlists layout && signoff run signoff/swing_link.toml)
git clone -q . ../step_after
cd ../step_after && git apply max_step.patch
make install && make netlists layout && signoff run signoff/swing_link.toml
python3 compare.py ../step_before ../step_after
```

The comparison script `compare.py` is listed below.

```python
import re, sys
from collections import Counter
from pathlib import Path

FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")
IDLE = {"current_ua", "hold_errors", "current_high_ua", "current_low_ua", "rx_current_high_ua",
        "rx_current_low_ua", "drv_current_high_ua", "drv_current_low_ua", "wire_high_v", "wire_low_v"}

def figures(folder):
    idle = folder.parent.name == "idle"
    found = {}
    for line in (folder / ("run.log" if idle else "post.log")).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match and (not idle or match[1] in IDLE):
            found.setdefault(match[1], float(match[2]))
    return found

before, after = (Path(clone) / "build/signoff/swing_link/spec" for clone in sys.argv[1:])
largest, counts, unchanged = {}, Counter(), {}
for folder in sorted(before.glob("*/*/")):
    one, two = figures(folder), figures(after / folder.parent.name / folder.name)
    assert one.keys() == two.keys(), folder
    for name, value in one.items():
        key, change = (folder.parent.name, name), two[name] - value
        counts[key] += 1
        if key not in largest or abs(change) > abs(largest[key][0]):
            largest[key] = (change, folder.name, value, two[name])

print("| Bench | Figure | Values | Largest change | Relative | Where | Before | After |")
print("|-------|--------|--------|----------------|----------|-------|--------|-------|")
for (bench, name), (change, where, one, two) in sorted(largest.items()):
    if change:
        print(f"| {bench} | {name} | {counts[bench, name]} | {change:+.4g} | {change / one * 100:+.2f} % "
              f"| {where} | {one:.6g} | {two:.6g} |")
    else:
        unchanged.setdefault(bench, []).append(f"{name} ({counts[bench, name]})")
print()
for bench, names in unchanged.items():
    print(f"- {bench}: {', '.join(names)}")
```
