# ------------------------------------------------------------------------------
# screen.py    folded Plackett-Burman screen of the link's delay and energy
# ------------------------------------------------------------------------------
# A 12-run Plackett-Burman design over 11 two-level columns, folded over to
# 24 runs, one prbs deck a run. Seven columns carry the factors of the
# architecture's screen (supply, device corner, mismatch, temperature and the
# wire's width, spacing and thickness), four are dummies. Main effects are the
# mean response at a column's high level less the mean at its low level, and
# Lenth's pseudo standard error over the 23 contrasts of the folded design
# sets the significance lines.

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from pyDOE3 import pbdesign
from scipy import stats

from misa_swing import corners, netlist, runner, wire

BASE_RUNS = 12
COLUMNS   = 11
LEVEL     = 0.95          # of the margin of error and the simultaneous margin
SEED      = 1             # ngspice's random numbers, the same in every run
TOLERANCE = 0.30          # direct pair against the screen's effect
BENCH     = "prbs"


class ScreenError(Exception):
    pass


# ------------------------------------------------------------------------------
# Factors
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Factor:
    name:   str
    about:  str
    low:    object
    high:   object
    centre: object

    def level(self, coded):
        if coded not in (-1, 1):
            raise ScreenError(f"factor {self.name}: coded level {coded!r} is not -1 or +1")
        return self.high if coded > 0 else self.low


FACTORS = (
    Factor("supply",      "vdd of driver, receiver and input buffer, V", 1.08,  1.32,  1.2),
    Factor("corner",      "process section of cornerMOSlv.lib",          "ss",  "ff",  "tt"),
    Factor("mismatch",    "the section's _mismatch form, fixed seed",    False, True,  False),
    Factor("temperature", ".temp, degC",                                 -40.0, 125.0, 27.0),
    Factor("width",       "wire width, factor of nominal",               0.9,   1.1,   1.0),
    Factor("spacing",     "wire spacing, factor of nominal",             0.9,   1.1,   1.0),
    Factor("thickness",   "wire thickness, factor of nominal",           0.9,   1.1,   1.0),
)
FACTOR_NAMES = tuple(factor.name for factor in FACTORS)
DUMMIES      = tuple(f"dummy{index}" for index in range(1, COLUMNS - len(FACTORS) + 1))
COLUMN_NAMES = FACTOR_NAMES + DUMMIES
FOLD         = "fold"

# responses and the figures reported beside them, all from the prbs bench
RESPONSES = {"delay": "prbs.wire_delay_ps", "energy": "prbs.energy_pj"}
UNITS     = {"delay": "ps", "energy": "pJ"}
BESIDE    = {"swing_min_v": "prbs.swing_min_v", "swing_max_v": "prbs.swing_max_v",
             "dout_delay_ps": "prbs.delay_ps", "bit_errors": "prbs.bit_errors"}
EDGES_LOST = "prbs.wire_edges_lost"


# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

def base_matrix():
    """The 12-run Plackett-Burman matrix of pyDOE3 over 11 columns, as integers."""
    matrix = np.asarray(pbdesign(COLUMNS))
    if matrix.shape != (BASE_RUNS, COLUMNS) or not np.all(np.isin(matrix, (-1, 1))):
        raise ScreenError(f"pyDOE3's pbdesign({COLUMNS}) gave a {matrix.shape} matrix, "
                          f"not {BASE_RUNS} runs of -1 and +1")
    return matrix.astype(int)


def folded(matrix):
    """The design folded over: the base runs, then their negation."""
    matrix = np.asarray(matrix, dtype=int)
    return np.vstack([matrix, -matrix])


def contrast_columns(design):
    """The 23 contrasts of a folded design: the columns, the fold and each column times the fold."""
    design = np.asarray(design, dtype=int)
    runs, columns = design.shape
    if runs % 2 or columns != COLUMNS:
        raise ScreenError(f"a folded design has an even number of runs over {COLUMNS} columns, "
                          f"not {runs} by {columns}")
    fold = np.concatenate([np.ones(runs // 2, dtype=int), -np.ones(runs // 2, dtype=int)])
    found = {name: design[:, index] for index, name in enumerate(COLUMN_NAMES)}
    found[FOLD] = fold
    for index, name in enumerate(COLUMN_NAMES):
        found[f"{FOLD} x {name}"] = fold * design[:, index]
    return found


def effect(column, response):
    """Mean response at the column's high level less the mean at its low level."""
    column, response = np.asarray(column), np.asarray(response, dtype=float)
    if column.shape != response.shape:
        raise ScreenError(f"a column of {column.size} runs against {response.size} responses")
    if not np.all(np.isfinite(response)):
        raise ScreenError("a response is not a finite number")
    high, low = response[column > 0], response[column < 0]
    if not high.size or not low.size:
        raise ScreenError("a column holds one level only")
    return float(high.mean() - low.mean())


def effects(design, response):
    """Effect of each of the 23 contrasts, by name."""
    return {name: effect(column, response) for name, column in contrast_columns(design).items()}


# ------------------------------------------------------------------------------
# Significance
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Lenth:
    contrasts: int
    s0:        float          # 1.5 times the median absolute contrast
    pse:       float          # pseudo standard error
    dof:       float          # contrasts / 3
    me:        float          # margin of error at LEVEL
    sme:       float          # simultaneous margin of error at LEVEL


def lenth(values, level=LEVEL):
    """Lenth's pseudo standard error of the contrasts, with its margins of error."""
    values = np.abs(np.asarray(list(values), dtype=float))
    count = values.size
    if count < 3:
        raise ScreenError(f"Lenth's method needs at least 3 contrasts, not {count}")
    if not np.all(np.isfinite(values)):
        raise ScreenError("a contrast is not a finite number")
    s0 = 1.5 * float(np.median(values))
    kept = values[values < 2.5 * s0]
    if not kept.size:
        raise ScreenError("Lenth's pseudo standard error is undefined: "
                          "half the contrasts or more are zero")
    pse = 1.5 * float(np.median(kept))
    dof = count / 3
    gamma = (1 + level ** (1 / count)) / 2
    return Lenth(count, s0, pse, dof,
                 float(stats.t.ppf(1 - (1 - level) / 2, dof)) * pse,
                 float(stats.t.ppf(gamma, dof)) * pse)


@dataclass(frozen=True)
class Ranked:
    rank:   int
    name:   str
    effect: float
    tie:    bool              # same magnitude as the factor ranked just above


def ranking(found, names=FACTOR_NAMES):
    """Factors by the magnitude of their effect, greatest first; a tie keeps the factor order."""
    missing = [name for name in names if name not in found]
    if missing:
        raise ScreenError(f"no effect for {', '.join(missing)}")
    order = sorted(names, key=lambda name: -abs(found[name]))
    ranked, previous = [], None
    for index, name in enumerate(order, start=1):
        size = abs(found[name])
        tie = previous is not None and size == previous
        ranked.append(Ranked(ranked[-1].rank if tie else index, name, found[name], tie))
        previous = size
    return ranked


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    label:  str
    levels: dict              # factor name to its level
    coded:  tuple = ()        # -1/+1 of the 11 columns; empty for a direct run

    @property
    def scale(self):
        return wire.Scale(self.levels["width"], self.levels["spacing"], self.levels["thickness"])

    def corner(self):
        levels = self.levels
        return corners.corner(self.label, levels["corner"], levels["temperature"],
                              levels["supply"], 0, 0)


def design_runs(design):
    runs = []
    for number, row in enumerate(np.asarray(design, dtype=int), start=1):
        levels = {factor.name: factor.level(int(code)) for factor, code in zip(FACTORS, row)}
        runs.append(Run(f"run{number:02d}", levels, tuple(int(code) for code in row)))
    return runs


def direct_runs(name):
    """The factor at its low and its high level, every other factor at its centre."""
    factor = next((factor for factor in FACTORS if factor.name == name), None)
    if factor is None:
        raise ScreenError(f"no factor {name}")
    centre = {other.name: other.centre for other in FACTORS}
    return (Run(f"{name}_low", {**centre, name: factor.low}),
            Run(f"{name}_high", {**centre, name: factor.high}))


def responses(label, values):
    """The responses and the figures beside them of one run's prbs figures."""
    wanted = {**RESPONSES, **BESIDE, "wire_edges_lost": EDGES_LOST}
    missing = [figure for figure in wanted.values() if figure not in values]
    if missing:
        raise ScreenError(f"{label}: no {', '.join(missing)} in the prbs figures")
    for figure in wanted.values():
        value = values[figure]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
            raise ScreenError(f"{label}: {figure} is garbled ({value!r})")
    lost = values[EDGES_LOST]
    if lost:
        raise ScreenError(f"{label}: the wire does not follow {lost:.0f} din edges, "
                          f"so its delay is not defined")
    found = {name: float(values[figure]) for name, figure in {**RESPONSES, **BESIDE}.items()}
    for name in RESPONSES:
        if not math.isfinite(found[name]):
            raise ScreenError(f"{label}: the {name} response is not finite")
    return found


def simulate(runs, sizes, folder, command, seed, jobs):
    """Figures of each run, one prbs deck a run, in the order given."""
    decks = [runner.prepare(BENCH, run.corner(), [sizes], Path(folder) / run.label, command,
                            mismatch=run.levels["mismatch"], seed=seed, scale=run.scale)
             for run in runs]
    batch = runner.run(decks, parallel=jobs)
    found = [responses(run.label, outcomes[0].values) for run, outcomes in zip(runs, batch.outcomes)]
    return found, batch.simulations, batch.cpu_seconds


# ------------------------------------------------------------------------------
# Direct pair
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Check:
    response: str
    factor:   str
    effect:   float           # the screen's
    low:      float           # the direct runs
    high:     float

    @property
    def direct(self):
        return self.high - self.low

    @property
    def sign_agrees(self):
        return self.direct * self.effect > 0

    @property
    def ratio(self):
        return self.direct / self.effect if self.effect else math.inf

    @property
    def within(self):
        return self.sign_agrees and abs(self.direct - self.effect) <= TOLERANCE * abs(self.effect)


# ------------------------------------------------------------------------------
# Whole screen
# ------------------------------------------------------------------------------

@dataclass
class Result:
    design:     np.ndarray
    runs:       list
    figures:    list                            # per run, responses and beside
    effects:    dict = field(default_factory=dict)   # response to contrast effects
    lenth:      dict = field(default_factory=dict)   # response to Lenth
    ranked:     dict = field(default_factory=dict)   # response to ranking
    checks:     list = field(default_factory=list)
    direct:     list = field(default_factory=list)   # (run, figures) of the direct pairs
    simulations: int = 0
    cpu_seconds: float = 0.0


def fit(design, figures):
    """Effects, Lenth's margins and the factor ranking of each response."""
    found, margins, ranked = {}, {}, {}
    for response in RESPONSES:
        found[response] = effects(design, [run[response] for run in figures])
        margins[response] = lenth(found[response].values())
        ranked[response] = ranking(found[response])
    return found, margins, ranked


def screen(sizes_path, folder, command, seed=SEED, jobs=None, rows=None, check=True):
    """Run the folded design (or the rows given, without a fit) and the top-factor pairs."""
    sizes = netlist.load_sizes(sizes_path)
    design = folded(base_matrix())
    runs = design_runs(design)
    if rows is not None:
        bad = [row for row in rows if not 1 <= row <= len(runs)]
        if bad or not rows or len(set(rows)) != len(rows):
            raise ScreenError(f"rows {rows} must name distinct runs from 1 to {len(runs)}")
        runs = [runs[row - 1] for row in rows]
    work = Path(folder) / "work"
    figures, simulations, cpu = simulate(runs, sizes, work, command, seed, jobs)
    result = Result(design, runs, figures, simulations=simulations, cpu_seconds=cpu)
    if rows is not None:
        return result

    result.effects, result.lenth, result.ranked = fit(design, figures)
    if not check:
        return result
    tops = {response: result.ranked[response][0].name for response in RESPONSES}
    pairs = []
    for name in dict.fromkeys(tops.values()):
        pairs += direct_runs(name)
    found, simulations, cpu = simulate(pairs, sizes, work, command, seed, jobs)
    result.simulations += simulations
    result.cpu_seconds += cpu
    result.direct = list(zip(pairs, found))
    by_label = {run.label: values for run, values in result.direct}
    for response, name in tops.items():
        result.checks.append(Check(response, name, result.effects[response][name],
                                   by_label[f"{name}_low"][response],
                                   by_label[f"{name}_high"][response]))
    return result


# ------------------------------------------------------------------------------
# Figures file and report
# ------------------------------------------------------------------------------

def level_text(value):
    if isinstance(value, bool):
        return "sample" if value else "none"
    if isinstance(value, str):
        return value
    return f"{value:g}"


def wire_figures(sizes, scale):
    model = wire.totals(sizes["wire"], scale)
    return model.resistance[1], model.capacitance(1) * 1e15


def run_entry(run, values, sizes):
    ohm, femto = wire_figures(sizes, run.scale)
    return {"label": run.label, "coded": list(run.coded),
            "levels": {name: level_text(value) for name, value in run.levels.items()},
            "wire_r_ohm": ohm, "wire_c_ff": femto, **values}


def figures_data(result, sizes, header):
    """Everything the report and the plot print, as plain data."""
    runs = [run_entry(run, values, sizes) for run, values in zip(result.runs, result.figures)]
    data = {**header, "factors": list(FACTOR_NAMES), "dummies": list(DUMMIES), "runs": runs}
    if result.effects:
        data["responses"] = {
            response: {
                "unit": UNITS[response],
                "effects": result.effects[response],
                "lenth": vars(result.lenth[response]),
                "ranked": [vars(entry) for entry in result.ranked[response]],
            } for response in RESPONSES}
    if result.checks:
        data["checks"] = [{"response": check.response, "factor": check.factor,
                           "effect": check.effect, "low": check.low, "high": check.high,
                           "direct": check.direct, "ratio": check.ratio,
                           "sign_agrees": check.sign_agrees, "within": check.within}
                          for check in result.checks]
    return data


def show(value, form="{:.4g}"):
    if isinstance(value, float) and math.isinf(value):
        return "no edge"
    return form.format(value)


def report_lines(data):
    lines = [
        f"# Screen run {data['name']}",
        "",
        "This report was written by `misa-swing screen`.",
        "",
        f"- Command: `{data['command']}`",
        f"- Commit: {data['commit']}",
        f"- Sizes: `{data['sizes']}` ({data['chosen_by']})",
        f"- Design: pyDOE3 `pbdesign({COLUMNS})`, {BASE_RUNS} runs folded over to "
        f"{2 * BASE_RUNS}; factors on columns 1 to {len(FACTORS)}, dummies on "
        f"{len(FACTORS) + 1} to {COLUMNS}",
        f"- Seed: ngspice `.options seed={data['seed']}` in every deck, so each run with "
        f"mismatch draws the same sample; no other random draw",
        f"- Simulations: {data['simulations']} prbs decks, one candidate each, ngspice one "
        f"thread each, {data['cpu_seconds']:.0f} s of CPU",
        "",
    ]
    section = 1
    if "responses" in data:
        for response, entry in data["responses"].items():
            unit, margins = entry["unit"], entry["lenth"]
            lines += [
                f"## {section}. Ranked factors, {response}",
                "",
                f"Main effect (mean at the high level less the mean at the low level), in {unit}. "
                f"Lenth's pseudo standard error over {margins['contrasts']} contrasts is "
                f"{margins['pse']:.4g} {unit} ({margins['dof']:.3g} degrees of freedom); the "
                f"margin of error at 95 % is {margins['me']:.4g} {unit} and the simultaneous "
                f"margin {margins['sme']:.4g} {unit}.",
                "",
                "| Rank | Factor | Effect | Above ME | Above SME |",
                "|------|--------|--------|----------|-----------|",
            ]
            for ranked in entry["ranked"]:
                size = abs(ranked["effect"])
                rank = f"{ranked['rank']}{' (tie)' if ranked['tie'] else ''}"
                lines.append(f"| {rank} | {ranked['name']} | {ranked['effect']:+.4g} | "
                             f"{'yes' if size > margins['me'] else 'no'} | "
                             f"{'yes' if size > margins['sme'] else 'no'} |")
            lines.append("")
            section += 1
        lines += [
            f"## {section}. Every contrast",
            "",
            "The effects of the 23 contrasts of the folded design. The dummy, fold and "
            "fold-by-column contrasts carry aliased two-factor interactions and noise.",
            "",
            "| Contrast | " + " | ".join(f"{response} {entry['unit']}"
                                          for response, entry in data["responses"].items()) + " |",
            "|----------|" + "|".join("------" for _ in data["responses"]) + "|",
        ]
        names = list(next(iter(data["responses"].values()))["effects"])
        for name in names:
            lines.append(f"| {name} | " + " | ".join(
                f"{entry['effects'][name]:+.4g}" for entry in data["responses"].values()) + " |")
        lines.append("")
        section += 1
    if "checks" in data:
        lines += [
            f"## {section}. Top factor against a direct pair",
            "",
            "The top-ranked factor of each response moved alone between its levels, every other "
            "factor at its centre (1.2 V, tt, no mismatch, 27 degC, nominal wire). The sign must "
            f"agree and the direct difference lie within {TOLERANCE:.0%} of the screen's effect.",
            "",
            "| Response | Factor | Screen effect | At low | At high | Direct | Ratio | Result |",
            "|----------|--------|---------------|--------|---------|--------|-------|--------|",
        ]
        for check in data["checks"]:
            result = "agrees" if check["within"] else (
                "MISS: sign" if not check["sign_agrees"] else "MISS: size")
            lines.append(f"| {check['response']} | {check['factor']} | {check['effect']:+.4g} | "
                         f"{check['low']:.4g} | {check['high']:.4g} | {check['direct']:+.4g} | "
                         f"{check['ratio']:.3f} | {result} |")
        lines.append("")
        section += 1
    lines += [
        f"## {section}. Runs",
        "",
        "Delay is din at 50 % to the far end crossing the middle of its own swing, worst "
        "edge over the pattern; energy is per bit from vdd over the compared bits; swing and "
        "the delay to dout are reported beside them. Wire R and C are the pi3 totals.",
        "",
        "| Run | Coded | vdd V | Corner | Mismatch | T degC | w | s | t | R ohm | C fF | "
        "Delay ps | Energy pJ | Swing min V | Swing max V | dout delay ps | Bit errors |",
        "|-----|-------|-------|--------|----------|--------|---|---|---|-------|------|"
        "----------|-----------|-------------|-------------|---------------|------------|",
    ]
    for run in data["runs"]:
        levels = run["levels"]
        coded = "".join("+" if code > 0 else "-" for code in run["coded"]) or "direct"
        lines.append(
            f"| {run['label']} | `{coded}` | {levels['supply']} | {levels['corner']} | "
            f"{levels['mismatch']} | {levels['temperature']} | {levels['width']} | "
            f"{levels['spacing']} | {levels['thickness']} | {run['wire_r_ohm']:.1f} | "
            f"{run['wire_c_ff']:.1f} | {run['delay']:.1f} | {run['energy']:.4f} | "
            f"{run['swing_min_v']:.3f} | {run['swing_max_v']:.3f} | "
            f"{show(run['dout_delay_ps'], '{:.0f}')} | {run['bit_errors']:.0f} |")
    lines.append("")
    return lines


def write(result, sizes_path, folder, header):
    sizes = netlist.load_sizes(sizes_path)
    header = {**header, "sizes": str(sizes_path),
              "chosen_by": sizes.get("source", {}).get("chosen_by", "not stated"),
              "simulations": result.simulations, "cpu_seconds": result.cpu_seconds}
    data = figures_data(result, sizes, header)
    data["runs"] += [run_entry(run, values, sizes) for run, values in result.direct]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "screen.json").write_text(json.dumps(data, indent=2, default=encode) + "\n")
    (folder / "report.md").write_text("\n".join(report_lines(data)).rstrip() + "\n")
    return data


def encode(value):
    if isinstance(value, (np.integer,)):
        return int(value)
    if isinstance(value, (np.floating,)):
        return float(value)
    raise TypeError(f"{value!r} cannot be written")


# ------------------------------------------------------------------------------
# Effects chart
# ------------------------------------------------------------------------------

def load(path):
    """A screen.json with its responses, every figure the chart needs checked."""
    path = Path(path)
    if not path.is_file():
        raise ScreenError(f"screen figures {path} are missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ScreenError(f"screen figures {path} cannot be read: {error}") from None
    responses = data.get("responses") if isinstance(data, dict) else None
    if not isinstance(responses, dict) or set(responses) != set(RESPONSES):
        raise ScreenError(f"screen figures {path} hold no fit of {', '.join(RESPONSES)}")
    for response, entry in responses.items():
        try:
            values = [entry["effects"][name] for name in COLUMN_NAMES]
            values += [entry["lenth"]["me"], entry["lenth"]["sme"]]
        except (KeyError, TypeError):
            raise ScreenError(f"screen figures {path}: the {response} fit is incomplete") from None
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ScreenError(f"screen figures {path}: the {response} fit holds a garbled number")
    return data


def plot(figures_path, output):
    """Bar chart of the factor and dummy effects of each response, with the margin lines."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = load(figures_path)
    chart, axes = plt.subplots(1, len(RESPONSES), figsize=(10, 4.2))
    for axis, (response, entry) in zip(axes, data["responses"].items()):
        names = list(COLUMN_NAMES)
        values = [entry["effects"][name] for name in names]
        colours = ["tab:blue" if name in FACTOR_NAMES else "tab:gray" for name in names]
        axis.barh(range(len(names)), values, color=colours)
        axis.set_yticks(range(len(names)), names)
        axis.invert_yaxis()
        for margin, style, label in ((entry["lenth"]["me"], "--", "ME"),
                                     (entry["lenth"]["sme"], ":", "SME")):
            for sign in (-1, 1):
                axis.axvline(sign * margin, color="tab:red", linestyle=style,
                             label=label if sign > 0 else None)
        axis.axvline(0, color="black", linewidth=0.8)
        axis.set_xlabel(f"main effect, {entry['unit']}")
        axis.set_title(f"{response} ({RESPONSES[response]})")
        axis.legend(loc="lower right", fontsize=8)
    chart.suptitle(f"Screen {data.get('name', '?')}: {data.get('sizes', '?')}, "
                   f"commit {data.get('commit', '?')}; drawn by misa-swing screen-plot", fontsize=9)
    chart.tight_layout()
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    chart.savefig(output, dpi=100)
    plt.close(chart)
