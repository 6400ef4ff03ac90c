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

# MJ hand point: the widths a reproduction searches
REPRODUCED = ("driver.boost.wn", "driver.boost.wp", "driver.out.wn", "driver.out.wp")
OBJECTIVE_LIMITS = {
    "wire_delay":   ("prbs.wire_delay_ps", "wire_delay_max", "max"),
    "swing_min":    ("prbs.swing_min_v",   "swing_min_min",  "min"),
    "swing_max":    ("prbs.swing_max_v",   "swing_max_max",  "max"),
    "bit_errors":   ("prbs.bit_errors",    "bit_errors_max", "max"),
    "idle_current": ("idle.current_ua",    "idle_max_ua",    "max"),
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
    """Every bench over the 45 corners; passed when every binding row passes."""
    points = corners.full_set()
    decks = [runner.prepare(bench, corner, [sizes], Path(folder) / f"{bench}_{corner.name}", command)
             for corner in points for bench in BENCHES]
    batch = runner.run(decks, parallel=jobs)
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


def point_rows(point):
    lines = ["| Row | Worst | Corner | Limit | Margin |", "|-----|-------|--------|-------|--------|"]
    for row, margin in point.outcome.margins.items():
        value, corner = point.outcome.worst.get(row, (None, "-"))
        shown = f"{number(margin)}{'' if margin >= 0 else ' (violated)'}" if point.outcome.solved \
            else "unsolved"
        lines.append(f"| {row} | {number(value)} | {corner} | {point.outcome.limits[row]:g} | {shown} |")
    return lines


def pareto_table(points):
    lines = ["| Point | Energy pJ | Delay ps | Meets every row | Violated rows |",
             "|-------|-----------|----------|-----------------|---------------|"]
    for point in search.pareto(points):
        lines.append(f"| {point.label} | {number(point.energy)} | {number(point.delay, '{:.1f}')} | "
                     f"{'yes' if point.passes else 'no'} | {', '.join(point.violated()) or '-'} |")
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
                  "The binding rows below are not constraints of the search.", ""]
        lines += [f"- {getattr(row, 'name', row)}: {reason}" for row, reason in left_out]
        lines.append("")
        section += 1

    lines += [f"## {section}. Pareto points of each topology", "",
              "The points that no other point of the same topology beats on both energy and "
              "delay are listed below, with the rows each violates.", ""]
    for topology in sorted({point.topology for point in result.points}):
        own = [point for point in result.points if point.topology == topology]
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
                  "case of every row judged in the search is listed below.", "", *point_rows(point), ""]
    else:
        lines += [f"## {section}. No point meets every row", "",
                  "The least-violating point of each topology and the rows it violates are listed below.", ""]
        for topology, point in sorted(result.failures.items()):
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
    return "; ".join(f"{topology}: point {point.label} {shortfall(point)}"
                     for topology, point in sorted(failures.items()))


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


def outcome_of(evaluation):
    names = list(evaluation.margins)
    limits = {name: worst.row.limit for name, worst in zip(names, evaluation.summary.worst)}
    if not evaluation.solved:
        return search.unsolvable(limits, evaluation.reason)
    worst = {name: (worst.value, worst.corner) for name, worst in zip(names, evaluation.summary.worst)}
    return search.Outcome(tuple(evaluation.objectives), dict(evaluation.margins), limits,
                          evaluation.feasible, evaluation.reason, worst)


def search_evaluator(space, folder, command, psrr_corners, ledger, jobs=None, costs=None):
    count = [0]

    def evaluate(chosen):
        candidates = [space.candidate(topology, values) for topology, values in chosen]
        count[0] += 1
        work = Path(folder) / "work" / f"batch{count[0]:03d}"
        evaluations, cost = evaluating.evaluate(candidates, work, command, psrr_corners, jobs)
        ledger.add(cost.simulations, cost.cpu_seconds)
        if costs is not None:
            costs.append((len(candidates), cost))
        # figures are kept in the points file, so the waveforms go
        shutil.rmtree(work, ignore_errors=True)
        return [outcome_of(evaluation) for evaluation in evaluations]
    return evaluate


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
    outcomes = evaluate(chosen)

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
    for name, value in (("trials", trials), ("generations", generations), ("population", population)):
        if value < 0 or (name != "generations" and value < 1):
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
    psrr_corners = {name: space.topology(name).psrr_corner for name in topologies}
    costs = []
    evaluate = search_evaluator(space, folder, command, psrr_corners, ledger, arguments.jobs, costs)
    budget = trials + generations * population
    timing = timed_batch(folder, space, topologies, evaluate, costs, budget, arguments.batch, seed)
    rows = aggregate.link_rows()

    def verify(point):
        sizes = space.candidate(point.topology, point.values)
        passed, note, batch = full_verify(sizes, folder / "verify" / point.label.replace(" ", "_"),
                                          command, rows, arguments.jobs)
        ledger.add(batch.simulations, batch.cpu_seconds)
        return passed, note

    with tqdm(total=budget, desc="size", unit="candidate", file=sys.stderr) as bar:
        result = search.search(space, evaluate, folder, topologies, trials, generations,
                               population, seed, arguments.batch, verify, bar.update,
                               finalists=arguments.finalists)
    timing["measured_cpu_s"] = ledger.cpu_seconds

    optuna_done = len([point for point in result.points if point.phase == "optuna"])
    items += [("Topologies", ", ".join(topologies)),
              ("Budget", f"{trials} Optuna trials, {generations} NSGA-II generations of {population}, "
                         f"candidates evaluated {arguments.batch} at a time"),
              ("Full verify", f"until {arguments.finalists} final points pass over the 45 corners"
                              if arguments.finalists else
                              "not run (--finalists 0), so a winner is chosen on the search corners "
                              "alone and is not verified"),
              ("Counts", f"{optuna_done} Optuna trials, "
                         f"{len([p for p in result.points if p.phase == 'nsga2'])} NSGA-II candidates "
                         f"on {result.leading}, {len(result.points)} candidates in all"),
              ("Unsolved", unsolved_text(result.points)),
              ("Simulations", f"{ledger.simulations} decks' candidates, {ledger.cpu_seconds:.0f} s of CPU")]
    search.plot(result.points, folder / "pareto.png", f"misa-swing size {arguments.name} at {revision}")
    extra = []
    if result.chosen is not None:
        sizes = space.candidate(result.chosen.topology, result.chosen.values)
        write_sizes(sizes, folder / "winner.toml", f"misa-swing size, run {arguments.name}, "
                                                   f"point {result.chosen.label}")
        if arguments.write_sizes:
            write_sizes(sizes, ROOT / "design/sizes.toml", f"misa-swing size, run {arguments.name}, "
                                                           f"point {result.chosen.label}")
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
