# ------------------------------------------------------------------------------
# evaluate.py    search benches over a batch of candidates
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from pathlib import Path

from misa_swing import aggregate, corners, netlist, runner
from misa_swing.aggregate import CornerFigures, Summary, Worst

SEARCH_BENCHES  = ("prbs", "idle", "psrr")
SLOWEST_FIRST   = ("prbs", "psrr", "idle")
SEARCH_FORM     = {"prbs": True, "idle": False, "psrr": True}
PSRR_BASE       = "tt"
PSRR_PREFIX     = "psrr_"
DECK_CANDIDATES = 3       # most candidates in one deck
NO_MESSAGE      = "ngspice failed and left no message"

# figures of measured benches that the search forms do not give
LEFT_OUT_FIGURES = {
    "prbs.bits_checked": "the search pattern compares 40 bits, fewer than sign-off by design",
    "psrr.ripple_coeff": "the search form of the psrr bench has no ripple link",
}


class EvaluateError(Exception):
    pass


@dataclass
class Evaluation:
    figures:    dict[str, dict[str, float]]   # corner name, or psrr_CORNER for the psrr bench
    summary:    Summary
    feasible:   bool
    reason:     str
    objectives: tuple[float, float]           # worst energy_pj, worst delay_ps
    margins:    dict[str, float]              # row name to margin, negative where violated
    solved:     bool = True                   # False: ngspice failed on it in its batch and alone


@dataclass
class Cost:
    simulations:   int = 0
    cpu_seconds:   float = 0.0
    cpu_per_bench: dict[str, float] = field(default_factory=dict)


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

def corner_points():
    return {corner.name: corner for corner in corners.signoff_set()}


def plan(topology, psrr_corners, points=None):
    """Corners of each search bench for a candidate of a driver topology."""
    points = corner_points() if points is None else points
    if topology not in psrr_corners:
        raise EvaluateError(f"no psrr corner is given for driver topology '{topology}'")
    own = psrr_corners[topology]
    if own not in points:
        raise EvaluateError(f"psrr corner '{own}' of topology '{topology}' is not a sign-off corner")
    search = [points[name] for name in corners.SEARCH_CORNERS]
    psrr = [points[PSRR_BASE]] + ([points[own]] if own != PSRR_BASE else [])
    return {"prbs": search, "idle": search, "psrr": psrr}


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def evaluated_corners(bench, psrr_corners=None):
    """Corners at which a bench runs for every candidate."""
    if bench != "psrr":
        return set(corners.SEARCH_CORNERS)
    own = set(psrr_corners.values()) if psrr_corners else set()
    return {PSRR_BASE} | own if len(own) == 1 else {PSRR_BASE}


def measured_rows(rows=None, psrr_corners=None):
    """The binding rows that the search measures, and those left out with reasons."""
    rows = aggregate.link_rows() if rows is None else rows
    measured, left = aggregate.measured_rows(rows, SEARCH_BENCHES)
    kept = []
    for row in measured:
        bench = row.figure.split(".")[0]
        if row.stretch:
            left.append((row, "stretch row"))
        elif row.figure in LEFT_OUT_FIGURES:
            left.append((row, LEFT_OUT_FIGURES[row.figure]))
        elif row.corners and not set(row.corners) <= evaluated_corners(bench, psrr_corners):
            left.append((row, f"checked at {', '.join(row.corners)}, where the search does not "
                              f"run the {bench} bench for every candidate"))
        else:
            kept.append(row)
    return kept, left


def left_out(psrr_corners=None):
    return measured_rows(psrr_corners=psrr_corners)[1]


def margin_names(rows):
    names = [row.name for row in rows]
    return [row.name if names.count(row.name) == 1 else f"{row.name}_{row.sense}" for row in rows]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def netlist_key(sizes):
    """Candidates with equal keys render the same parametric cells."""
    shape = []

    def walk(table, prefix):
        for key, value in sorted(table.items()):
            name = f"{prefix}_{key}"
            if isinstance(value, dict):
                walk(value, name)
            elif netlist.is_number(value):
                shape.append(name)
            else:
                shape.append((name, repr(value)))

    for table in netlist.SIZED:
        walk(sizes[table], table)
    return (netlist.topology(sizes), netlist.receiver_topology(sizes), tuple(shape))


def split(members, parts):
    size = math.ceil(len(members) / parts)
    return [members[first:first + size] for first in range(0, len(members), size)]


def search_deck(bench, corner, candidates, folder, command):
    return runner.prepare(bench, corner, candidates, folder, command, search=SEARCH_FORM[bench],
                          stepped_wire_model=True)


def bench_decks(bench, candidates, groups, plans, folder, command, jobs):
    """Decks of one bench, each group split so that the decks fill the jobs."""
    count = sum(len(plans[key][bench]) for key in groups)
    decks, members = [], []
    for number, (key, indices) in enumerate(groups.items()):
        # A slow corner's deck would hold up the batch, so no deck takes more
        # than a few candidates and the runner balances the rest.
        parts = max(1, math.ceil(jobs / count), math.ceil(len(indices) / DECK_CANDIDATES))
        for corner in plans[key][bench]:
            for part, chunk in enumerate(split(indices, min(parts, len(indices)))):
                where = Path(folder) / bench / f"{corner.name}_group{number}_part{part}"
                decks.append(search_deck(bench, corner, [candidates[index] for index in chunk],
                                         where, command))
                members.append(chunk)
    return decks, members


# ------------------------------------------------------------------------------
# Candidates ngspice cannot solve
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Unsolved:
    """A candidate that failed in its batch deck and again in a deck of its own."""
    message: str


def run_apart(decks, jobs, alone):
    """Run the decks, and every candidate of a deck that fails once more alone.

    alone(deck, position) writes a deck of that one candidate with the batch
    deck's own settings, so that the rerun separates an effect of the batch
    and nothing else. A candidate that fails alone too gets an Unsolved with
    ngspice's message in place of its outcome.
    """
    batch = runner.run(decks, parallel=jobs, keep_going=True)
    outcomes = [list(found) if found is not None else [None] * len(deck.candidates)
                for deck, found in zip(decks, batch.outcomes)]
    failed = [(number, position) for number, error in enumerate(batch.errors) if error is not None
              for position in range(len(decks[number].candidates))]
    if failed:
        single = [alone(decks[number], position) for number, position in failed]
        again = runner.run(single, parallel=jobs, keep_going=True)
        for (number, position), found, error in zip(failed, again.outcomes, again.errors):
            outcomes[number][position] = (found[0] if error is None
                                          else Unsolved(error.strip() or NO_MESSAGE))
        batch.simulations += again.simulations
        batch.cpu_seconds += again.cpu_seconds
    batch.outcomes = outcomes
    return batch


def alone_folder(deck, position):
    return deck.folder.parent / "alone" / f"{deck.folder.name}_{position}"


def unsolved_evaluation(rows, names, figures, messages):
    worst = [Worst(row=row, value=None, corner="-", margin=-math.inf, relative_margin=None,
                   passed=False) for row in rows]
    summary = Summary(worst=worst, feasible=False, infeasible=[], passed=False)
    return Evaluation(figures=figures, summary=summary, feasible=False, reason="; ".join(messages),
                      objectives=(math.inf, math.inf), margins={name: -math.inf for name in names},
                      solved=False)


# ------------------------------------------------------------------------------
# Evaluation
# ------------------------------------------------------------------------------

def summarise(rows, names, figures, infeasible, search_names, psrr_names):
    reasons = {}
    for corner, reason in infeasible:
        reasons.setdefault(corner, []).append(reason)
    core = [CornerFigures(name, figures[name], name not in reasons, "; ".join(reasons.get(name, [])))
            for name in search_names]
    psrr = [CornerFigures(name, figures[PSRR_PREFIX + name]) for name in psrr_names]

    worst = [aggregate.worst_case(row, psrr if row.figure.startswith("psrr.") else core)
             for row in rows]
    feasible = not infeasible
    passed = feasible and all(item.passed for item in worst)
    summary = Summary(worst=worst, feasible=feasible, infeasible=list(infeasible), passed=passed)
    margins = {name: item.margin for name, item in zip(names, worst)}
    return summary, margins


def objectives(figures, search_names, feasible):
    energy = max(figures[name]["prbs.energy_pj"] for name in search_names)
    delay = max(figures[name]["prbs.delay_ps"] for name in search_names)
    return energy, delay if feasible else math.inf


def slowest_first(deck):
    """Order of a deck in a shared batch: prbs, then psrr, then idle, ss_cold first in each."""
    return SLOWEST_FIRST.index(deck.bench), deck.corner.name != "ss_cold"


def evaluate(candidates, folder, command, psrr_corners, jobs=None, apart=False):
    """Figures, worst cases and margins of each candidate, and the cost of the runs.

    With apart, each bench runs as its own batch, so that its CPU time is
    known apart. Otherwise every deck runs in one batch, slowest first, and
    the CPU is known only in all, because a batch per bench leaves the cores
    idle behind each bench's slowest deck. A candidate that ngspice cannot
    solve, in its batch deck and alone, is returned unsolved with ngspice's
    message; a deck that cannot be written still stops the evaluation.
    """
    if not candidates:
        raise EvaluateError("no candidate to evaluate")
    jobs = jobs or runner.cores()
    points = corner_points()
    rows, _ = measured_rows(psrr_corners=psrr_corners)
    names = margin_names(rows)

    # candidates that share cells
    keys = [netlist_key(sizes) for sizes in candidates]
    groups, plans = {}, {}
    for index, key in enumerate(keys):
        groups.setdefault(key, []).append(index)
        if key not in plans:
            plans[key] = plan(key[0], psrr_corners, points)

    # decks of every bench
    batches = []
    for bench in SEARCH_BENCHES:
        decks, members = bench_decks(bench, candidates, groups, plans, folder, command, jobs)
        batches.append((bench, decks, members))
    if not apart:
        shared = sorted((pair for _, decks, members in batches for pair in zip(decks, members)),
                        key=lambda pair: slowest_first(pair[0]))
        batches = [(None, [deck for deck, _ in shared], [chunk for _, chunk in shared])]

    def alone(deck, position):
        return search_deck(deck.bench, deck.corner, [deck.candidates[position]],
                           alone_folder(deck, position), command)

    figures = [{} for _ in candidates]
    infeasible = [[] for _ in candidates]
    unsolved = [[] for _ in candidates]
    cost = Cost()
    for timed_bench, decks, members in batches:
        batch = run_apart(decks, jobs, alone)
        cost.simulations += batch.simulations
        cost.cpu_seconds += batch.cpu_seconds
        if timed_bench is not None:
            cost.cpu_per_bench[timed_bench] = batch.cpu_seconds
        for deck, chunk, outcomes in zip(decks, members, batch.outcomes):
            bench = deck.bench
            label = PSRR_PREFIX + deck.corner.name if bench == "psrr" else deck.corner.name
            for index, outcome in zip(chunk, outcomes):
                if isinstance(outcome, Unsolved):
                    unsolved[index].append(f"{deck.corner.name}: {bench}: {outcome.message}")
                    continue
                figures[index].setdefault(label, {}).update(outcome.values)
                if not outcome.feasible:
                    infeasible[index].append((deck.corner.name, f"{bench}: {outcome.reason}"))

    # worst cases
    search_names = list(corners.SEARCH_CORNERS)
    evaluations = []
    for index, key in enumerate(keys):
        if unsolved[index]:
            evaluations.append(unsolved_evaluation(rows, names, figures[index], unsolved[index]))
            continue
        psrr_names = [corner.name for corner in plans[key]["psrr"]]
        summary, margins = summarise(rows, names, figures[index], infeasible[index],
                                     search_names, psrr_names)
        evaluations.append(Evaluation(
            figures=figures[index],
            summary=summary,
            feasible=summary.feasible,
            reason="; ".join(f"{corner}: {reason}" for corner, reason in infeasible[index]),
            objectives=objectives(figures[index], search_names, summary.feasible),
            margins=margins,
        ))
    return evaluations, cost
