# ------------------------------------------------------------------------------
# size.py    misa-swing size: search runs, reproduction and report
# ------------------------------------------------------------------------------

import json
import math
import shutil
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from tqdm import tqdm

from misa_swing import aggregate, corners, netlist, runner, search
from misa_swing import evaluate as evaluating
from misa_swing.space import SpaceError, load_space

ROOT = corners.ROOT
DESIGN_WINNER = ROOT / "design/winner.toml"
VERIFIED = "verified.jsonl"

# MJ hand point: the widths a reproduction searches
# The diode NMOS (driver.out.wn) is held at its hand width. At tt no limit the
# hand model can work out holds it to the width tolerance.
REPRODUCED = ("driver.boost.wn", "driver.boost.wp", "driver.out.wp")
OBJECTIVE_LIMITS = {
    "wire_delay":   ("prbs.wire_delay_ps", "wire_delay_max", "max"),
    "swing_min":    ("prbs.swing_min_v",   "swing_min_min",  "min"),
    "swing_max":    ("prbs.swing_max_v",   "swing_max_max",  "max"),
    "bit_errors":   ("prbs.bit_errors",    "bit_errors_max", "max"),
    "idle_current": ("idle.current_ua",    "idle_max_ua",    "max"),
    "run_drift":    ("prbs.run_drift_v",   "run_drift_min",  "min"),
}


class SizeError(Exception):
    pass


# ------------------------------------------------------------------------------
# Hand objective
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class HandObjective:
    path:       Path
    corner:     str
    limits:     dict          # row name to (figure, limit, sense)
    hand:       dict          # [hand] figures
    widths:     float         # share of each hand width
    delay:      float         # share of the hand wire delay


def hand_objective(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizeError(f"hand sizes file {path} not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizeError(f"hand sizes file {path} cannot be read: {error}") from None
    try:
        table, hand, tolerance = data["objective"], data["hand"], data["reproduction"]
        limits = {name: (figure, float(table[key]), sense)
                  for name, (figure, key, sense) in OBJECTIVE_LIMITS.items()}
        objective = HandObjective(path, table["corner"], limits, dict(hand),
                                  float(tolerance["width_tolerance"]),
                                  float(tolerance["delay_tolerance"]))
    except (KeyError, TypeError, ValueError) as error:
        raise SizeError(f"{path}: the [objective], [hand] or [reproduction] table is "
                        f"incomplete ({error})") from None
    if table.get("minimise") != "prbs.energy_pj":
        raise SizeError(f"{path}: the objective must minimise prbs.energy_pj")
    return objective


class HandSpace:
    """The search space's MJ widths of the hand point, every other size held."""

    def __init__(self, space, topology="mj", names=REPRODUCED):
        self.space, self.topology = space, topology
        found = {variable.name: variable for variable in space.variables(topology)}
        missing = [name for name in names if name not in found]
        if missing:
            raise SizeError(f"the search space gives {topology} no {', '.join(missing)}")
        self.chosen = [found[name] for name in names]
        self.hand = space.hand_point(topology)

    def variables(self, topology):
        return list(self.chosen)

    def candidate(self, values):
        return self.space.candidate(self.topology, {**self.hand, **values})


def corner_named(name):
    points = evaluating.corner_points()
    if name not in points:
        raise SizeError(f"no sign-off corner {name}")
    return points[name]


def hand_evaluator(objective, hand_space, folder, command, jobs=None, record=None):
    """prbs and idle at the objective's corner, judged on the objective's limits."""
    corner = corner_named(objective.corner)
    count = [0]

    def evaluate(chosen):
        candidates = [hand_space.candidate(values) for _, values in chosen]
        count[0] += 1
        work = Path(folder) / "work" / f"batch{count[0]:03d}"

        # A prbs deck runs its candidates one after the other, so they are
        # spread over as many decks as there are cores; idle is quick.
        groups = evaluating.split(list(range(len(candidates))), jobs or runner.cores())
        decks = [runner.prepare("prbs", corner, [candidates[i] for i in group],
                                work / f"prbs{number:02d}", command)
                 for number, group in enumerate(groups)]
        decks.append(runner.prepare("idle", corner, candidates, work / "idle", command))

        def alone(deck, position):
            return runner.prepare(deck.bench, corner, [deck.candidates[position]],
                                  evaluating.alone_folder(deck, position), command)

        batch = evaluating.run_apart(decks, jobs, alone)
        if record is not None:
            record(batch)

        figures = [{} for _ in candidates]
        feasible = [True] * len(candidates)
        reasons = [[] for _ in candidates]
        unsolved = [[] for _ in candidates]
        placed = [(group, results) for group, results in zip(groups, batch.outcomes[:-1])]
        placed.append((list(range(len(candidates))), batch.outcomes[-1]))
        for deck, (group, results) in zip(decks, placed):
            for index, result in zip(group, results):
                if isinstance(result, evaluating.Unsolved):
                    unsolved[index].append(f"{corner.name}: {deck.bench}: {result.message}")
                    continue
                figures[index].update(result.values)
                if not result.feasible:
                    feasible[index] = False
                    reasons[index].append(result.reason)
        return [search.unsolvable(hand_limits(objective), "; ".join(failed)) if failed
                else hand_outcome(objective, values, ok, "; ".join(why))
                for values, ok, why, failed in zip(figures, feasible, reasons, unsolved)]
    return evaluate


def hand_limits(objective):
    return {name: limit for name, (_, limit, _) in objective.limits.items()}


def hand_outcome(objective, values, feasible=True, reason=""):
    # run drift: levels after PRBS7's longest runs, beyond the least swing
    high, low, swing = "prbs.long_high_v", "prbs.long_low_v", "prbs.swing_min_v"
    if "prbs.run_drift_v" not in values and {high, low, swing} <= values.keys():
        values = {**values, "prbs.run_drift_v": values[high] - values[low] - values[swing]}

    margins, limits, worst = {}, {}, {}
    for name, (figure, limit, sense) in objective.limits.items():
        if figure not in values:
            raise SizeError(f"figure {figure} is missing from the candidate's figures")
        value = values[figure]
        worst[name] = (value, objective.corner)
        margins[name] = limit - value if sense == "max" else value - limit
        if math.isnan(margins[name]):
            raise SizeError(f"figure {figure} is not a number")
        limits[name] = limit
    return search.Outcome((values["prbs.energy_pj"], values["prbs.wire_delay_ps"]),
                          margins, limits, feasible, reason, worst)


def least_energy(points):
    """The least-energy point that meets every limit of the hand objective, the first on a tie."""
    return search.winner(points, share=0.0)


def reproduction_lines(objective, hand_values, point):
    """The reproduction check as report lines, and whether every figure lands."""
    widths = search.reproduction(hand_values, point.values, objective.widths)
    delay, = search.reproduction({"wire delay ps": objective.hand["wire_delay_ps"]},
                                 {"wire delay ps": point.delay}, objective.delay)
    lines = ["| Figure | Hand | Found | Deviation | Tolerance | Result |",
             "|--------|------|-------|-----------|-----------|--------|"]
    for match in [*widths, delay]:
        lines.append(f"| {match.name} | {match.hand:g} | {match.found:.4g} | {match.deviation:+.1%} | "
                     f"{match.tolerance:.0%} | {'within' if match.within else 'MISS'} |")
    return lines, all(match.within for match in [*widths, delay])


# ------------------------------------------------------------------------------
# Full verify of a point
# ------------------------------------------------------------------------------

BENCHES = ("prbs", "idle", "hold", "psrr")


def full_verify(sizes, folder, command, rows, jobs=None):
    """Every bench over the 45 corners; passed when every binding row they measure passes."""
    rows, _ = aggregate.measured_rows(rows, BENCHES)
    points = corners.full_set()
    decks = [runner.prepare(bench, corner, [sizes], Path(folder) / f"{bench}_{corner.name}", command)
             for corner in points for bench in BENCHES]
    # A deck that ngspice cannot solve fails the point, and the run goes on to
    # the next final point, because nothing shows that the point passes.
    batch = runner.run(decks, parallel=jobs, keep_going=True)
    unsolved = [error for error in batch.errors if error]
    if unsolved:
        return False, f"fails: {len(unsolved)} of {len(decks)} decks unsolved, first {unsolved[0]}", batch
    summary = aggregate.aggregate(rows, aggregate.corner_results(points, batch))
    failed = [worst.row.name for worst in summary.worst if not worst.passed and not worst.row.stretch]
    note = "passes every binding row" if summary.passed else f"fails {', '.join(failed) or 'to switch'}"
    return summary.passed, note, batch


def write_sizes(sizes, path, chosen_by):
    """A sizes dict as TOML, in the tables' order."""
    lines = ["# " + "-" * 78, f"# {Path(path).name}    sizes chosen by misa-swing size", "# " + "-" * 78,
             "", "[source]", f'chosen_by = "{chosen_by}"', ""]

    def table(name, values):
        scalars = {key: value for key, value in values.items() if not isinstance(value, dict)}
        if scalars:
            lines.append(f"[{name}]")
            for key, value in scalars.items():
                lines.append(f"{key} = {toml_value(value)}")
            lines.append("")
        for key, value in values.items():
            if isinstance(value, dict):
                table(f"{name}.{key}", value)

    for name in ("driver", "receiver", "wire"):
        table(name, sizes[name])
    Path(path).write_text("\n".join(lines))
    netlist.load_sizes(path)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, int):
        return str(value)
    return repr(float(value))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def number(value, form="{:.4g}"):
    if value is None:
        return "-"
    if isinstance(value, float) and math.isinf(value):
        return "no edge"
    return form.format(value)


def values_text(values):
    return ", ".join(f"{name} {value if isinstance(value, str) else f'{value:g}'}"
                     for name, value in values.items())


def reported_names(point):
    return [*REPORTED, *(name for name in point.outcome.reported if name not in REPORTED)]


def peak(point):
    """Worst peak level at the receiver input, None for points written before it was kept."""
    value, _ = point.outcome.reported.get("peak_v", (None, None))
    return value


def point_rows(point):
    lines = ["| Row | Worst | Corner | Limit | Margin |", "|-----|-------|--------|-------|--------|"]
    for row, margin in point.outcome.margins.items():
        value, corner = point.outcome.worst.get(row, (None, "-"))
        if not point.outcome.solved:
            shown = "unsolved"
        elif row in point.outcome.free:
            shown = f"{number(margin)} (not held)"
        else:
            shown = f"{number(margin)}{'' if margin >= 0 else ' (violated)'}"
        lines.append(f"| {row} | {number(value)} | {corner} | {point.outcome.limits[row]:g} | {shown} |")
    for name in reported_names(point):
        value, corner = point.outcome.reported.get(name, (None, "-"))
        lines.append(f"| {name} | {number(value)} | {corner} | - | reported only |")
    return lines


def pareto_table(points):
    lines = ["| Point | Energy pJ | Delay ps | Peak V | Meets every row | Violated rows |",
             "|-------|-----------|----------|--------|-----------------|---------------|"]
    for point in search.pareto(points):
        lines.append(f"| {point.label} | {number(point.energy)} | {number(point.delay, '{:.1f}')} | "
                     f"{number(peak(point))} | {'yes' if point.passes else 'no'} | "
                     f"{', '.join(point.violated()) or '-'} |")
    return lines


def left_out_rows(left_out):
    """Rows left out of the search as table lines, each row once."""
    senses = {"max": "at most", "min": "at least"}
    lines = ["| Row | Limit | Reason |", "|-----|-------|--------|"]
    seen = set()
    for row, reason in left_out:
        name = row if isinstance(row, str) else getattr(row, "name", None)
        if not isinstance(name, str) or not name:
            raise SizeError(f"a row left out of the search has no name ({type(row).__name__})")
        if name in seen:
            raise SizeError(f"row {name} is given twice among the rows left out of the search")
        seen.add(name)
        limit = (f"{senses.get(row.sense, row.sense)} {row.limit:g} {getattr(row, 'unit', '')}".strip()
                 if hasattr(row, "limit") else "-")
        lines.append(f"| {name} | {limit} | {cell(str(reason))} |")
    return lines


def held_rows(point):
    return [row for row in point.outcome.margins if row not in point.outcome.free]


def best_point(points):
    """The least-energy comfortable point, else the least-violating one, and whether comfortable."""
    pool = [point for point in points if point.verified is not False and search.comfortable(point)]
    if pool:
        return min(pool, key=lambda point: point.energy), True
    return min(points, key=lambda point: point.violation()), False


def delay_limit(points):
    limits = {point.outcome.limits.get("delay") for point in points}
    if None in limits:
        raise SizeError("a point carries no delay limit, so it cannot be set against the "
                        "full-swing reference at the limit")
    if len(limits) != 1:
        shown = ", ".join(f"{limit:g}" for limit in sorted(limits))
        raise SizeError(f"the points carry different delay limits ({shown} ps)")
    return limits.pop()


def energy_at_limit(points, limit):
    """Least energy among the comfortable points with a delay at or under the limit."""
    energies = [point.energy for point in points if point.verified is not False
                and search.comfortable(point) and point.delay <= limit]
    return min(energies, default=None)


def ratio(value, base):
    if not (math.isfinite(value) and math.isfinite(base)) or base <= 0:
        return "-"
    return f"{value / base:.2f}"


def spoken(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def below_reference(points):
    """One sentence on whether a diode topology lies below the reference's front at the delay limit."""
    limit = delay_limit(points)
    reference = energy_at_limit([point for point in points if point.reference], limit)
    diodes = sorted({point.topology for point in points if not point.reference})
    reached = {}
    for topology in diodes:
        energy = energy_at_limit([point for point in points if point.topology == topology], limit)
        if energy is not None:
            reached[topology] = energy
    below = [topology for topology, energy in reached.items()
             if reference is None or energy < reference]
    at = f"the full-swing reference's front at the {limit:g} ps delay limit"

    if below and reference is not None:
        verb = "lies" if len(below) == 1 else "lie"
        energies = spoken([f"{reached[topology]:.4g}" for topology in below])
        return (f"{spoken(below)} {verb} below {at}, with {energies} pJ against the "
                f"reference's {reference:.4g} pJ.")
    if below:
        verb = "lies" if len(below) == 1 else "lie"
        return (f"{spoken(below)} {verb} below {at}, because the reference has no comfortable "
                f"point at or under the limit.")
    if not diodes:
        return f"No diode topology was searched, so none lies below {at}."
    if reached:
        least = min(reached, key=reached.get)
        return (f"No diode topology lies below {at}, as the reference takes {reference:.4g} pJ "
                f"there and the best diode topology, {least}, takes {reached[least]:.4g} pJ.")
    if reference is not None:
        return (f"No diode topology lies below {at}, because none has a comfortable point at or "
                f"under the limit, while the reference takes {reference:.4g} pJ there.")
    return (f"Neither the full-swing reference nor any diode topology has a comfortable point at "
            f"or under the {limit:g} ps delay limit, so no diode topology lies below the "
            f"reference's front there.")


def reference_figures(points):
    """The reference's held rows, and its best point's worst case of each row it is not held to."""
    best, comfortable = best_point([point for point in points if point.reference])
    free = list(best.outcome.free)
    topologies = spoken(sorted({point.topology for point in points if point.reference}))
    others = spoken(free) if free else "any other row"
    how = ("the least-energy point among those comfortable on every held row" if comfortable else
           "its least-violating point, as none is comfortable on every held row")
    lines = [f"The full-swing reference ({topologies}) is searched beside the diode topologies but "
             f"is never the winner. Its wire swings 1.2 V and follows vdd, so it is held only to "
             f"{spoken(held_rows(best))} and is not held to {others}.",
             "",
             f"Its best point is {best.label}, {how}. Its worst case of each row it is not held to "
             f"is listed below against the limit the diode topologies must meet. A negative margin "
             f"there is not a violation.", "",
             "| Row | Worst | Corner | Limit | Margin |", "|-----|-------|--------|-------|--------|"]
    for row in free:
        value, corner = best.outcome.worst.get(row, (None, "-"))
        margin = number(best.outcome.margins[row]) if best.outcome.solved else "unsolved"
        lines.append(f"| {row} | {number(value)} | {corner} | {best.outcome.limits[row]:g} | {margin} |")
    for name in reported_names(best):
        value, corner = best.outcome.reported.get(name, (None, "-"))
        lines.append(f"| {name} | {number(value)} | {corner} | - | reported only |")
    return lines


def reference_table(points, chosen=None):
    """The winner and each topology's best point, against the reference's best point."""
    reference, _ = best_point([point for point in points if point.reference])
    entries = [(chosen, "winner")] if chosen is not None else []
    topologies = sorted({point.topology for point in points},
                        key=lambda name: (any(point.reference for point in points
                                              if point.topology == name), name))
    for topology in topologies:
        point, comfortable = best_point([point for point in points if point.topology == topology])
        if point is chosen:
            continue
        entries.append((point, "least energy, comfortable" if comfortable else "least violating"))

    lines = ["| Point | Topology | Chosen as | Energy pJ | Delay ps | Peak V | Energy to reference "
             "| Delay to reference |",
             "|-------|----------|-----------|-----------|----------|--------|--------------------"
             "|--------------------|"]
    for point, how in entries:
        topology = f"{point.topology} (reference)" if point.reference else point.topology
        if point.outcome.solved:
            energy, delay = number(point.energy), number(point.delay, "{:.1f}")
        else:
            energy = delay = "unsolved"
        lines.append(f"| {point.label} | {topology} | {how} | {energy} | {delay} | "
                     f"{number(peak(point))} | {ratio(point.energy, reference.energy)} | "
                     f"{ratio(point.delay, reference.delay)} |")
    return lines


def report(header, result, timing=None, left_out=(), verified=(), plot_name=None, extra=()):
    lines = [f"# Size run {header['name']}", "", "This report was written by `misa-swing size`.", ""]
    lines += [f"- {key}: {value}" for key, value in header["items"]]
    lines.append("")
    section = 1
    if timing:
        lines += [f"## {section}. CPU per bench", "",
                  "A timed batch of candidates ran before the search. Its CPU per candidate and "
                  "bench, and the CPU the whole search is expected to take from it, are listed below.",
                  "", "| Bench | CPU s per candidate |", "|-------|---------------------|"]
        lines += [f"| {bench} | {seconds:.1f} |" for bench, seconds in timing["per_bench"].items()]
        lines += ["", f"Expected CPU of the search: {timing['expected_cpu_s'] / 3600:.2f} h for "
                  f"{timing['candidates']} candidates; measured: {timing['measured_cpu_s'] / 3600:.2f} h.", ""]
        section += 1
    if result.resumes:
        lines += [f"## {section}. Resume points", "", "The run was resumed at the points below.", "",
                  "| Phase | At | Note |", "|-------|----|------|"]
        lines += [f"| {entry['phase']} | {entry['at']} | {entry['about']} |" for entry in result.resumes]
        lines.append("")
        section += 1
    if left_out:
        lines += [f"## {section}. Rows not judged in the search", "",
                  "The binding rows below are not constraints of the search, each for the reason "
                  "given.", "", *left_out_rows(left_out), ""]
        section += 1

    references = [point for point in result.points if point.reference]
    lines += [f"## {section}. Pareto points of each topology", "",
              "The points that no other point of the same topology beats on both energy and "
              "delay are listed below, with the rows each violates. Peak V is the worst peak "
              "level of the wire at the receiver input over the search corners.", ""]
    topologies = sorted({point.topology for point in result.points},
                        key=lambda name: (any(point.topology == name for point in references), name))
    for topology in topologies:
        own = [point for point in result.points if point.topology == topology]
        if own[0].reference:
            lines += [f"### {topology}, full-swing reference ({len(own)} points)", "",
                      f"The reference is held only to {spoken(held_rows(own[0]))}, so its "
                      f"columns below judge those rows alone.", "", *pareto_table(own), ""]
        else:
            lines += [f"### {topology} ({len(own)} points)", "", *pareto_table(own), ""]
    failed = [point for point in result.points if not point.outcome.solved]
    if failed:
        lines += ["The candidates below could not be solved by ngspice, in their batch deck or "
                  "alone, and are on no front. Each is given with ngspice's message.", "",
                  "| Point | Topology | ngspice |", "|-------|----------|---------|"]
        lines += [f"| {point.label} | {point.topology} | {cell(point.outcome.reason)} |"
                  for point in failed]
        lines.append("")
    if plot_name:
        lines += [f"![Energy against delay]({plot_name})", ""]
    section += 1

    if references:
        lines += [f"## {section}. Full-swing reference", "", *reference_figures(result.points), ""]
        section += 1
        lines += [f"## {section}. Energy against the full-swing reference", "",
                  f"The winner and the best point of each topology are set against the best point "
                  f"of the reference below. A best point is the least-energy point that meets every "
                  f"held row with {search.MARGIN_SHARE:.0%} of its limit to spare (comfortable), "
                  f"else the least-violating point. Energy and delay are worst cases over the "
                  f"search corners.", "", *reference_table(result.points, result.chosen), "",
                  below_reference(result.points), ""]
        section += 1

    if verified:
        lines += [f"## {section}. Full verify of the final points", "",
                  "The points below were verified over the 45 corners.", "",
                  "| Point | Energy pJ | Result |", "|-------|-----------|--------|"]
        lines += [f"| {point.label} | {number(point.energy)} | {point.note} |" for point in verified]
        lines.append("")
        section += 1

    if result.chosen is not None:
        point = result.chosen
        lines += [f"## {section}. Winner", "",
                  f"Point {point.label} ({point.topology}): {values_text(point.values)}. Its worst "
                  "case of every row judged in the search, and of each figure reported beside "
                  "them, is listed below.", "", *point_rows(point), ""]
    else:
        failures = {topology: point for topology, point in result.failures.items()
                    if not point.reference}
        lines += [f"## {section}. No point meets every row", "",
                  "The least-violating point of each topology and the rows it violates are listed below."]
        if references:
            lines[-1] += (" The full-swing reference is never the winner, so it is left out here "
                          "and its best point is given with the reference above.")
        lines.append("")
        for topology, point in sorted(failures.items()):
            lines += [f"### {topology}: point {point.label}", "",
                      f"{values_text(point.values)}; it {shortfall(point)}.", "",
                      *point_rows(point), ""]
    lines += list(extra)
    return "\n".join(lines).rstrip() + "\n"


def cell(text):
    return " ".join(text.replace("|", "/").split())


def unsolved_text(points):
    tally = search.count_unsolved(points)
    return (f"{tally.failed} of {tally.count} candidates could not be solved by ngspice "
            f"({tally.early_failed} of the first {tally.early}, {tally.late_failed} of the "
            f"{tally.late} after them)")


def shortfall(point):
    """Rows a point violates, or failing that the rows inside the winner's margin."""
    if not point.outcome.solved:
        return f"could not be solved by ngspice ({point.outcome.reason})"
    violated = point.violated()
    if violated:
        return f"violates {', '.join(violated)}"
    tight = search.tight(point)
    return f"meets every row but is within {search.MARGIN_SHARE:.0%} of {', '.join(tight)}"


def failure_message(failures):
    """Least-violating point of each diode topology; the reference is never the winner."""
    diodes = {topology: point for topology, point in failures.items() if not point.reference}
    if failures and not diodes:
        return "only the full-swing reference was searched, and it is never the winner"
    return "; ".join(f"{topology}: point {point.label} {shortfall(point)}"
                     for topology, point in sorted(diodes.items()))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

class Ledger:
    """Simulations and CPU of a run folder, kept over resumes."""

    def __init__(self, folder):
        self.path = Path(folder) / "cost.json"
        data = json.loads(self.path.read_text()) if self.path.is_file() else {}
        self.simulations = data.get("simulations", 0)
        self.cpu_seconds = data.get("cpu_seconds", 0.0)

    def add(self, simulations, cpu_seconds):
        self.simulations += simulations
        self.cpu_seconds += cpu_seconds
        self.path.write_text(json.dumps({"simulations": self.simulations,
                                         "cpu_seconds": self.cpu_seconds}) + "\n")


# figures reported beside the rows and never held: name to (figure, sense of worst)
REPORTED = {"peak_v": ("prbs.peak_v", "max")}


def reported_figures(figures):
    """Worst case and corner of each reported figure over the corners that give it."""
    found = {}
    for name, (figure, sense) in REPORTED.items():
        values = [(corner_figures[figure], corner) for corner, corner_figures in figures.items()
                  if figure in corner_figures]
        if values:
            found[name] = (max if sense == "max" else min)(values, key=lambda item: item[0])
    return found


def outcome_of(evaluation, reference=False):
    names = list(evaluation.margins)
    limits = {name: worst.row.limit for name, worst in zip(names, evaluation.summary.worst)}
    if not evaluation.solved:
        outcome = search.unsolvable(limits, evaluation.reason)
    else:
        worst = {name: (worst.value, worst.corner)
                 for name, worst in zip(names, evaluation.summary.worst)}
        outcome = search.Outcome(tuple(evaluation.objectives), dict(evaluation.margins), limits,
                                 evaluation.feasible, evaluation.reason, worst,
                                 reported=reported_figures(evaluation.figures))
    return search.reference_outcome(outcome) if reference else outcome


def search_evaluator(space, folder, command, psrr_corners, ledger, jobs=None, costs=None):
    count = [0]

    def evaluate(chosen, apart=False):
        candidates = [space.candidate(topology, values) for topology, values in chosen]
        count[0] += 1
        work = Path(folder) / "work" / f"batch{count[0]:03d}"
        evaluations, cost = evaluating.evaluate(candidates, work, command, psrr_corners, jobs,
                                                apart)
        ledger.add(cost.simulations, cost.cpu_seconds)
        if costs is not None:
            costs.append((len(candidates), cost))
        # figures are kept in the points file, so the waveforms go
        shutil.rmtree(work, ignore_errors=True)
        return [outcome_of(evaluation, space.topology(topology).reference)
                for (topology, _), evaluation in zip(chosen, evaluations)]
    return evaluate


def verified_points(folder):
    """Full-verify results of a run folder, so that a resumed run does not verify again."""
    path = Path(folder) / VERIFIED
    found = {}
    if not path.is_file():
        return found
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        try:
            data = json.loads(line)
            label, passed, note = data["label"], data["passed"], data["note"]
        except (json.JSONDecodeError, KeyError, TypeError):
            raise SizeError(f"{path}:{number}: garbled line") from None
        if not isinstance(passed, bool) or not isinstance(note, str):
            raise SizeError(f"{path}:{number}: garbled line")
        found[label] = (passed, note)
    return found


def keep_verified(folder, label, passed, note):
    with (Path(folder) / VERIFIED).open("a") as handle:
        handle.write(json.dumps({"label": label, "passed": passed, "note": note}) + "\n")


def full_run(space, topologies):
    """A run over every topology of the space; only such a run may publish its winner."""
    return set(topologies) == set(space.topologies)


def shown_path(path):
    """A path as the report gives it, from the project's root where it lies below it."""
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT)
    except ValueError:
        return path


def publish(sizes, folder, chosen_by, full):
    """The winner in the run folder, and in design/ only from a full run."""
    written = [Path(folder) / "winner.toml"]
    write_sizes(sizes, written[0], chosen_by)
    if full:
        write_sizes(sizes, DESIGN_WINNER, chosen_by)
        written.append(DESIGN_WINNER)
    return written


def timing_draws(space, topologies, count, seed):
    """Each topology's hand point, then seeded uniform draws, `count` in all."""
    chosen = [(topology, space.hand_point(topology)) for topology in topologies][:count]
    generator = np.random.default_rng(seed)
    while len(chosen) < count:
        topology = topologies[len(chosen) % len(topologies)]
        values = {}
        for variable in space.variables(topology):
            if variable.choices:
                values[variable.name] = variable.choices[generator.integers(len(variable.choices))]
            else:
                values[variable.name] = search.snap(variable, float(generator.uniform(variable.low,
                                                                                       variable.high)))
        chosen.append((topology, values))
    return chosen


def timed_batch(state_folder, space, topologies, evaluate, costs, budget, count, seed):
    path = Path(state_folder) / "timing.json"
    if path.is_file():
        return json.loads(path.read_text())
    chosen = timing_draws(space, topologies, count, seed)
    outcomes = evaluate(chosen, apart=True)

    # A hand point is a known circuit, so a failure there is the bench's.
    # Nothing is kept, and a resumed run times the batch again.
    for (topology, _), outcome in zip(chosen[:len(topologies)], outcomes):
        if not outcome.solved:
            raise SizeError(f"ngspice cannot solve the hand point of {topology}, so the benches "
                            f"are at fault: {outcome.reason}")

    state = search.State.open(state_folder)
    for index, ((topology, values), outcome) in enumerate(zip(chosen, outcomes)):
        state.add(search.Point(f"timing {index}", "timing", topology, values, outcome))
    candidates, cost = costs[-1]
    if set(cost.cpu_per_bench) != set(evaluating.SEARCH_BENCHES):
        raise SizeError("the timed batch did not give the CPU of every bench apart")
    per_bench = {bench: seconds / candidates for bench, seconds in cost.cpu_per_bench.items()}
    timing = {"candidates": budget, "per_bench": per_bench,
              "expected_cpu_s": sum(per_bench.values()) * budget, "measured_cpu_s": 0.0}
    path.write_text(json.dumps(timing) + "\n")
    search.check_unsolved(state.points)
    return timing


def main(arguments, command, revision):
    space = load_space(arguments.space)
    defaults = space.defaults
    trials = arguments.trials if arguments.trials is not None else defaults["trials"]
    generations = arguments.generations if arguments.generations is not None else defaults["generations"]
    population = arguments.population if arguments.population is not None else defaults["population"]
    seed = arguments.seed if arguments.seed is not None else defaults["seed"]
    reference_trials = (arguments.reference_trials if arguments.reference_trials is not None
                        else defaults["reference_trials"])
    for name, value in (("trials", trials), ("generations", generations), ("population", population),
                        ("reference-trials", reference_trials)):
        if value < 0 or (name in ("trials", "population") and value < 1):
            raise SizeError(f"--{name} {value} is not a count")
    folder = Path(arguments.runs) / arguments.name
    folder.mkdir(parents=True, exist_ok=True)
    ledger = Ledger(folder)
    items = [("Command", f"`{command}`"), ("Commit", revision),
             ("Search space", f"`{arguments.space}`"),
             ("Seeds", f"Optuna TPE seed {seed}, NSGA-II seed {seed}; every deck runs mean models, "
                       f"so ngspice draws no random number")]

    if arguments.objective:
        return reproduce(arguments, command, space, folder, ledger, items, trials, generations,
                         population, seed)

    topologies = (arguments.topologies.split(",") if arguments.topologies else list(space.topologies))
    for name in topologies:
        space.topology(name)
    diodes = [name for name in topologies if not space.topology(name).reference]
    references = [name for name in topologies if space.topology(name).reference]
    if not diodes:
        raise SizeError("every topology asked for is a reference, so none can win")
    psrr_corners = {name: space.topology(name).psrr_corner for name in topologies}
    costs = []
    evaluate = search_evaluator(space, folder, command, psrr_corners, ledger, arguments.jobs, costs)
    budget = trials + (reference_trials if references else 0) + generations * population
    timing = timed_batch(folder, space, topologies, evaluate, costs, budget, arguments.batch, seed)
    rows = aggregate.link_rows()

    done = verified_points(folder)

    def verify(point):
        if point.label in done:
            return done[point.label]
        sizes = space.candidate(point.topology, point.values)
        passed, note, batch = full_verify(sizes, folder / "verify" / point.label.replace(" ", "_"),
                                          command, rows, arguments.jobs)
        ledger.add(batch.simulations, batch.cpu_seconds)
        keep_verified(folder, point.label, passed, note)
        return passed, note

    with tqdm(total=budget, desc="size", unit="candidate", file=sys.stderr) as bar:
        result = search.search(space, evaluate, folder, diodes, trials, generations,
                               population, seed, arguments.batch, verify, bar.update,
                               finalists=arguments.finalists, references=references,
                               reference_trials=reference_trials)
    timing["measured_cpu_s"] = ledger.cpu_seconds

    optuna_done = len([point for point in result.points if point.phase == "optuna"])
    items += [("Topologies", ", ".join(topologies)),
              ("Budget", f"{trials} Optuna trials over {', '.join(diodes)}, "
                         + (f"{reference_trials} Optuna trials of the reference "
                            f"{', '.join(references)} in a study of its own, " if references else "")
                         + f"{generations} NSGA-II generations of {population}, "
                           f"candidates evaluated {arguments.batch} at a time"),
              ("Full verify", f"until {arguments.finalists} final points pass over the 45 corners"
                              if arguments.finalists else
                              "not run (--finalists 0), so a winner is chosen on the search corners "
                              "alone and is not verified"),
              ("Counts", f"{optuna_done} Optuna trials, "
                         f"{len([p for p in result.points if p.phase == search.REFERENCE])} "
                         f"reference trials, "
                         f"{len([p for p in result.points if p.phase == 'nsga2'])} NSGA-II candidates "
                         f"on {result.leading}, {len(result.points)} candidates in all"),
              ("Unsolved", unsolved_text(result.points)),
              ("Simulations", f"{ledger.simulations} decks' candidates, {ledger.cpu_seconds:.0f} s of CPU")]
    search.plot(result.points, folder / "pareto.png", f"misa-swing size {arguments.name} at {revision}")
    extra = []
    if result.chosen is not None:
        sizes = space.candidate(result.chosen.topology, result.chosen.values)
        published = publish(sizes, folder, f"misa-swing size, run {arguments.name} at {revision}, "
                                           f"point {result.chosen.label}",
                            full_run(space, topologies))
        items.append(("Winner", ", ".join(f"`{shown_path(path)}`" for path in published)))
    header = {"name": arguments.name, "items": items}
    (folder / "report.md").write_text(report(header, result, timing, evaluating.left_out(psrr_corners),
                                             result.verified, "pareto.png", extra))
    if result.chosen is None:
        raise SizeError(f"no point meets every row; least violating: {failure_message(result.failures)}")
    print(f"size: winner {result.chosen.label} ({result.chosen.topology}); report in {folder / 'report.md'}")
    return 0


def reproduce(arguments, command, space, folder, ledger, items, trials, generations, population, seed):
    objective = hand_objective(arguments.objective)
    hand_space = HandSpace(space)

    def record(batch):
        ledger.add(batch.simulations, batch.cpu_seconds)

    evaluate = hand_evaluator(objective, hand_space, folder, command, arguments.jobs, record)
    budget = trials + generations * population
    with tqdm(total=budget, desc="size", unit="candidate", file=sys.stderr) as bar:
        result = search.search(hand_space, evaluate, folder, [hand_space.topology], trials,
                               generations, population, seed, arguments.batch, None, bar.update,
                               share=0.0)
    chosen = least_energy(result.points)
    result.chosen = chosen
    if chosen is None:
        result.failures = search.least_violating(result.points)
    items += [("Objective", f"`{arguments.objective}` [objective]: least prbs energy at "
                            f"{objective.corner}, limits "
                            + ", ".join(f"{name} {sense} {limit:g}"
                                        for name, (_, limit, sense) in objective.limits.items())),
              ("Searched", ", ".join(REPRODUCED) + ", every other size at the hand point"),
              ("Budget", f"{trials} Optuna trials, {generations} NSGA-II generations of {population}"),
              ("Counts", f"{len(result.points)} candidates"),
              ("Unsolved", unsolved_text(result.points)),
              ("Simulations", f"{ledger.simulations} decks' candidates, {ledger.cpu_seconds:.0f} s of CPU")]
    search.plot(result.points, folder / "pareto.png", f"misa-swing size {arguments.name}")
    extra, landed = [], False
    if chosen is not None:
        hand_values = {name: hand_space.hand[name] for name in REPRODUCED}
        lines, landed = reproduction_lines(objective, hand_values, chosen)
        extra = ["## 3. Reproduction of the hand point", "",
                 f"The least-energy point that meets the objective's limits, {chosen.label}, "
                 f"against the hand point ({objective.hand['energy_pj']:g} pJ, "
                 f"{objective.hand['wire_delay_ps']:g} ps). Found: {chosen.energy:.4g} pJ, "
                 f"{chosen.delay:.1f} ps.", "", *lines, ""]
    header = {"name": arguments.name, "items": items}
    (folder / "report.md").write_text(report(header, result, None, (), (), "pareto.png", extra))
    if chosen is None:
        raise SizeError(f"no point meets the objective's limits; least violating: "
                        f"{failure_message(result.failures)}")
    print(f"size: reproduction {'lands' if landed else 'misses'}; report in {folder / 'report.md'}")
    return 0 if landed else 1
