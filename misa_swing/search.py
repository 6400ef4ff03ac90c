# ------------------------------------------------------------------------------
# search.py    Optuna and NSGA-II search of the link's sizes
# ------------------------------------------------------------------------------

import json
import math
import pickle
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import optuna
from optuna.storages import JournalStorage
from optuna.storages.journal import JournalFileBackend
from optuna.trial import TrialState
from pymoo.algorithms.moo.nsga2 import NSGA2
from pymoo.core.evaluator import Evaluator
from pymoo.core.problem import Problem
from pymoo.problems.static import StaticProblem

JOURNAL      = "optuna.journal"
NSGA_STATE   = "nsga2.pickle"
POINTS       = "points.jsonl"
RESUMES      = "resumes.jsonl"
STUDY        = "size"
REFERENCE    = "reference"   # study and phase of the full-swing reference
PENALTY      = 1e9          # objective of a candidate that did not switch
MARGIN_SHARE = 0.05         # least margin of the winner, as a share of each limit
FINALISTS    = 5
SWITCHING    = "switching"  # constraint of a candidate whose dout never moved
UNSOLVED     = "unsolved"   # ngspice could not solve the candidate, even alone
NO_MESSAGE   = "ngspice failed and left no message"

# Candidates ngspice cannot solve: more than 4 of the first 40, or more than
# 10 % of those after the 40th, stop the search, because the bench is then
# more likely at fault than the candidates.
EARLY_CANDIDATES = 40
EARLY_UNSOLVED   = 4
LATE_PERCENT     = 10

# The bench sets the bit rate, so the data_rate row's margin is zero by
# construction; it is met exactly rather than by a share of its limit.
EXACT_ROWS = ("data_rate",)

# A full-swing reference is held only to these rows. Its wire swings 1.2 V and
# follows vdd, so the swing and supply rows are reported for it, never held.
REFERENCE_ROWS = ("bit_errors", "data_rate", "delay", "idle_current", "hold_errors")


class SearchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Outcome:
    """What an evaluator returns for one candidate."""
    objectives: tuple             # worst energy pJ, worst delay ps
    margins:    dict              # row name to margin, negative where violated
    limits:     dict              # row name to limit
    feasible:   bool = True       # False: dout did not switch at some corner
    reason:     str = ""
    worst:      dict = field(default_factory=dict)   # row name to (value, corner)
    solved:     bool = True       # False: ngspice failed on it in its batch and alone
    reference:  bool = False      # a full-swing reference, never a winner
    free:       tuple = ()        # rows reported but not held
    reported:   dict = field(default_factory=dict)   # figure name to (worst value, corner), no row

    def held(self):
        return {row: margin for row, margin in self.margins.items() if row not in self.free}


def reference_outcome(outcome):
    """The same outcome judged as the full-swing reference's."""
    free = tuple(row for row in outcome.margins if row not in REFERENCE_ROWS)
    return Outcome(outcome.objectives, outcome.margins, outcome.limits, outcome.feasible,
                   outcome.reason, outcome.worst, outcome.solved, True, free, outcome.reported)


def unsolvable(limits, message):
    """The outcome of a candidate ngspice cannot solve: every row short by infinity."""
    return Outcome((math.inf, math.inf), {row: -math.inf for row in limits}, dict(limits),
                   False, message.strip() or NO_MESSAGE, {}, solved=False)


@dataclass
class Point:
    label:    str
    phase:    str                 # timing, optuna or nsga2
    topology: str
    values:   dict
    outcome:  Outcome
    verified: bool | None = None  # full verify: None not run
    note:     str = ""

    @property
    def energy(self):
        return self.outcome.objectives[0]

    @property
    def delay(self):
        return self.outcome.objectives[1]

    @property
    def reference(self):
        return self.outcome.reference

    def violation(self):
        """Sum of the shortfalls against each held limit, as shares of the limit."""
        total = 0.0 if self.outcome.feasible else 1.0
        for row, margin in self.outcome.held().items():
            if margin < 0:
                limit = self.outcome.limits[row]
                total += -margin / abs(limit) if limit else -margin
        return total

    def violated(self):
        if not self.outcome.solved:
            return [UNSOLVED]
        rows = [row for row, margin in self.outcome.held().items() if margin < 0]
        return rows if self.outcome.feasible else [SWITCHING, *rows]

    @property
    def passes(self):
        return (self.outcome.solved and self.outcome.feasible and not self.violated()
                and self.verified is not False)

    def to_json(self):
        return {"label": self.label, "phase": self.phase, "topology": self.topology,
                "values": self.values, "objectives": list(self.outcome.objectives),
                "margins": self.outcome.margins, "limits": self.outcome.limits,
                "feasible": self.outcome.feasible, "reason": self.outcome.reason,
                "worst": self.outcome.worst, "solved": self.outcome.solved,
                "reference": self.outcome.reference, "free": list(self.outcome.free),
                "reported": self.outcome.reported}

    @classmethod
    def from_json(cls, data):
        # points written before unsolved candidates were kept are all solved
        solved = data.get("solved", True)
        if not isinstance(solved, bool):
            raise ValueError(f"solved is {solved!r}")
        if not solved and (data["feasible"] is not False or not str(data["reason"]).strip()):
            raise ValueError("an unsolved point must be infeasible and carry ngspice's message")
        reference, free = data.get("reference", False), data.get("free", [])
        if not isinstance(reference, bool) or not isinstance(free, list):
            raise ValueError("reference or free is garbled")
        unknown = [row for row in free if row not in data["margins"]]
        if unknown or (free and not reference):
            raise ValueError(f"free rows {free} do not belong to a reference point")
        outcome = Outcome(tuple(data["objectives"]), data["margins"], data["limits"],
                          data["feasible"], data["reason"],
                          {row: tuple(entry) for row, entry in data.get("worst", {}).items()},
                          solved, reference, tuple(free),
                          {name: tuple(entry) for name, entry in data.get("reported", {}).items()})
        return cls(data["label"], data["phase"], data["topology"], data["values"], outcome)


def comfortable(point, share=MARGIN_SHARE):
    """Every margin at least the share of its limit; a zero limit met exactly."""
    if not point.outcome.feasible:
        return False
    for row, margin in point.outcome.held().items():
        limit = point.outcome.limits[row]
        if margin < (share * abs(limit) if limit and row not in EXACT_ROWS else 0.0):
            return False
    return True


def tight(point, share=MARGIN_SHARE):
    """Rows met with less than the share of their limit to spare."""
    return [row for row, margin in point.outcome.held().items()
            if 0 <= margin < share * abs(point.outcome.limits[row])
            and point.outcome.limits[row] and row not in EXACT_ROWS]


def dominates(first, second):
    a, b = first.outcome.objectives, second.outcome.objectives
    return all(x <= y for x, y in zip(a, b)) and any(x < y for x, y in zip(a, b))


def pareto(points):
    """Points no other point dominates, by energy then delay; unsolved points never."""
    solved = [point for point in points if point.outcome.solved]
    front = [point for point in solved if not any(dominates(other, point) for other in solved)]
    return sorted(front, key=lambda point: point.outcome.objectives)


def winner(points, share=MARGIN_SHARE):
    """The least-energy point whose margins are all comfortable, never a reference; the first on a tie."""
    chosen = None
    for point in points:
        if point.reference or point.verified is False or not comfortable(point, share):
            continue
        if chosen is None or point.energy < chosen.energy:
            chosen = point
    return chosen


def least_violating(points):
    """The point of each topology with the least summed shortfall, the first on a tie."""
    found = {}
    for point in points:
        best = found.get(point.topology)
        if best is None or point.violation() < best.violation():
            found[point.topology] = point
    return found


# ------------------------------------------------------------------------------
# Variables
# ------------------------------------------------------------------------------

def snap(variable, value):
    if variable.step:
        value = variable.low + round((value - variable.low) / variable.step) * variable.step
        value = round(value, 9)
    return min(max(value, variable.low), variable.high)


def parameter(topology, variable):
    """Optuna's name of a variable; the wire's are shared by every topology."""
    return variable.name if variable.name.startswith("wire.") else f"{topology}/{variable.name}"


def suggest(trial, space, topologies):
    topology = trial.suggest_categorical("topology", list(topologies))
    values = {}
    for variable in space.variables(topology):
        name = parameter(topology, variable)
        if variable.choices:
            values[variable.name] = trial.suggest_categorical(name, list(variable.choices))
        else:
            values[variable.name] = trial.suggest_float(name, variable.low, variable.high,
                                                        step=variable.step)
    return topology, values


def encode(variables, values):
    row = []
    for variable in variables:
        value = values[variable.name]
        row.append(variable.choices.index(value) + 0.5 if variable.choices else value)
    return row


def decode(variables, row):
    values = {}
    for variable, x in zip(variables, row):
        if variable.choices:
            values[variable.name] = variable.choices[min(int(x), len(variable.choices) - 1)]
        else:
            values[variable.name] = snap(variable, float(x))
    return values


def bounds(variables):
    low = [0.0 if variable.choices else variable.low for variable in variables]
    high = [len(variable.choices) - 1e-9 if variable.choices else variable.high
            for variable in variables]
    return np.array(low), np.array(high)


# ------------------------------------------------------------------------------
# Constraint vector
# ------------------------------------------------------------------------------

def constraint_vector(outcome, rows):
    """Shortfall of each row as a share of its limit, positive where violated."""
    if not outcome.solved:
        return [math.inf] * (len(rows) + 1)
    vector = [0.0 if outcome.feasible else 1.0]
    for row in rows:
        if row in outcome.free:
            vector.append(0.0)
            continue
        margin, limit = outcome.margins[row], outcome.limits[row]
        vector.append(-margin / abs(limit) if limit else -margin)
    return vector


def objective_values(outcome):
    return [value if math.isfinite(value) else PENALTY for value in outcome.objectives]


# ------------------------------------------------------------------------------
# Search state
# ------------------------------------------------------------------------------

@dataclass
class State:
    folder:  Path
    points:  list = field(default_factory=list)
    resumes: list = field(default_factory=list)

    @classmethod
    def open(cls, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        state = cls(folder)
        for name, target in ((POINTS, state.points), (RESUMES, state.resumes)):
            path = folder / name
            if not path.is_file():
                continue
            for number, line in enumerate(path.read_text().splitlines(), start=1):
                try:
                    data = json.loads(line)
                    target.append(Point.from_json(data) if name == POINTS else data)
                except (json.JSONDecodeError, KeyError, TypeError, ValueError):
                    raise SearchError(f"{path}:{number}: garbled line") from None
        return state

    def add(self, point):
        self.points.append(point)
        with (self.folder / POINTS).open("a") as handle:
            handle.write(json.dumps(point.to_json()) + "\n")

    def resumed(self, phase, at, about):
        entry = {"phase": phase, "at": at, "about": about}
        self.resumes.append(entry)
        with (self.folder / RESUMES).open("a") as handle:
            handle.write(json.dumps(entry) + "\n")

    def labels(self):
        return {point.label for point in self.points}


def check_outcomes(outcomes, count):
    if len(outcomes) != count:
        raise SearchError(f"the evaluator returned {len(outcomes)} outcomes for {count} candidates")
    rows = None
    for outcome in outcomes:
        if rows is None:
            rows = list(outcome.margins)
        if list(outcome.margins) != rows or set(outcome.limits) != set(rows):
            raise SearchError("candidates of one search were judged on different rows")
    return rows


# ------------------------------------------------------------------------------
# Unsolved candidates
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class UnsolvedCount:
    early:        int             # candidates among the first 40
    early_failed: int
    late:         int             # candidates after the 40th
    late_failed:  int
    last:         Point | None    # the latest unsolved candidate

    @property
    def failed(self):
        return self.early_failed + self.late_failed

    @property
    def count(self):
        return self.early + self.late


def count_unsolved(points):
    """Candidates and unsolved candidates, among the first 40 and after them.

    An NSGA-II point whose candidate was judged before took the earlier
    outcome and was not simulated, so it is not counted again. A repeated
    Optuna trial was simulated again and counts.
    """
    seen = set()
    early = early_failed = late = late_failed = 0
    last = None
    for point in points:
        key = point_key(point.topology, point.values)
        if point.phase == "nsga2" and key in seen:
            continue
        seen.add(key)
        failed = not point.outcome.solved
        if failed:
            last = point
        if early < EARLY_CANDIDATES:
            early, early_failed = early + 1, early_failed + failed
        else:
            late, late_failed = late + 1, late_failed + failed
    return UnsolvedCount(early, early_failed, late, late_failed, last)


def check_unsolved(points):
    """Stop when too many candidates could not be solved by ngspice."""
    tally = count_unsolved(points)
    if tally.early_failed > EARLY_UNSOLVED:
        why = (f"{tally.early_failed} of the first {tally.early} candidates, more than "
               f"{EARLY_UNSOLVED} of the first {EARLY_CANDIDATES}")
    elif 100 * tally.late_failed > LATE_PERCENT * tally.late:
        why = (f"{tally.late_failed} of the {tally.late} candidates after the "
               f"{EARLY_CANDIDATES}th, more than {LATE_PERCENT} %")
    else:
        return tally
    last = tally.last
    raise SearchError(f"ngspice could not solve {why}, so the benches are suspect; the latest, "
                      f"point {last.label} ({last.topology}): {last.outcome.reason}")


# ------------------------------------------------------------------------------
# Optuna
# ------------------------------------------------------------------------------

def open_study(folder, seed, name=STUDY):
    """A study of the run folder; a resumed one's sampler is seeded past the trials it holds."""
    storage = JournalStorage(JournalFileBackend(str(Path(folder) / JOURNAL)))
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(study_name=name, storage=storage,
                                directions=["minimize", "minimize"], load_if_exists=True)
    # A sampler seeded afresh would draw its first random trials again, so a
    # resumed study takes the seed plus the count of trials it already holds.
    offset = len(study.get_trials(deepcopy=False))
    study.sampler = optuna.samplers.TPESampler(seed=seed + offset)
    return study, seed + offset


def explore(state, space, evaluate, topologies, trials, seed, batch, progress=None, phase="optuna"):
    """Optuna's TPE sampler over the topologies, until the study holds `trials` finished trials.

    The optuna phase explores the low-swing topologies and the reference
    phase the full-swing reference, each in a study of its own. A reference
    in the same study takes most of the trials, because it alone meets its
    rows from the start and the sampler follows feasible trials.
    """
    check_unsolved(state.points)
    study, sampler_seed = open_study(state.folder, seed, STUDY if phase == "optuna" else REFERENCE)
    stale = study.get_trials(deepcopy=False, states=(TrialState.RUNNING,))
    done = len(study.get_trials(deepcopy=False, states=(TrialState.COMPLETE,)))
    if done or stale:
        state.resumed(phase, done, f"{done} trials finished, {len(stale)} left running "
                                   f"marked failed and asked again, sampler seed {sampler_seed}")
    for trial in stale:
        study.tell(trial.number, state=TrialState.FAIL)
        study.enqueue_trial(trial.params, skip_if_exists=False)

    rows = None
    while done < trials:
        count = min(batch, trials - done)
        asked = [study.ask() for _ in range(count)]
        chosen = [suggest(trial, space, topologies) for trial in asked]
        outcomes = evaluate(chosen)
        rows = rows or check_outcomes(outcomes, count)
        check_outcomes(outcomes, count)
        for trial, (topology, values), outcome in zip(asked, chosen, outcomes):
            for name, value in zip([SWITCHING, *rows], constraint_vector(outcome, rows)):
                trial.set_constraint(name, value)
            study.tell(trial, objective_values(outcome))
            state.add(Point(f"{phase} {trial.number}", phase, topology, values, outcome))
        check_unsolved(state.points)
        done += count
        if progress:
            progress(count)
    return study


# ------------------------------------------------------------------------------
# NSGA-II
# ------------------------------------------------------------------------------

def leading(points):
    """The topology of the least-energy comfortable point, else of the least-violating point.

    The reference is never refined, as it is never the winner.
    """
    points = [point for point in points if not point.reference]
    chosen = winner(points)
    if chosen is not None:
        return chosen.topology
    ranked = sorted(points, key=lambda point: (point.violation(), point.energy))
    if not ranked:
        raise SearchError("no point to choose a leading topology from")
    return ranked[0].topology


def first_population(points, variables, topology, population, seed):
    """The topology's best points first, then seeded uniform draws."""
    own = [point for point in points if point.topology == topology]
    own.sort(key=lambda point: (point.violation(), point.energy))
    rows, seen = [], set()
    for point in own:
        row = tuple(encode(variables, point.values))
        if row not in seen:
            seen.add(row)
            rows.append(list(row))
        if len(rows) == population:
            break
    low, high = bounds(variables)
    draws = np.random.default_rng(seed).uniform(low, high, size=(population, len(variables)))
    for draw in draws[:population - len(rows)]:
        rows.append(list(draw))
    return np.array(rows, dtype=float)


def point_key(topology, values):
    # Optuna returns stepped floats with rounding noise (0.8200000000000001),
    # while NSGA-II's decode snaps them, so both are rounded before comparing.
    plain = {name: round(value, 9) if isinstance(value, float) else value
             for name, value in values.items()}
    return topology, json.dumps(plain, sort_keys=True)


def known_or_evaluated(points, chosen, evaluate):
    """Outcomes of the candidates, taken from earlier points where the same one was judged."""
    known = {point_key(point.topology, point.values): point.outcome for point in points}
    missing = [pair for pair in chosen if point_key(*pair) not in known]
    if missing:
        for pair, outcome in zip(missing, evaluate(missing)):
            known[point_key(*pair)] = outcome
    return [known[point_key(*pair)] for pair in chosen]


def refine(state, space, evaluate, topology, generations, population, seed, progress=None):
    """pymoo's NSGA-II on one topology, its state saved after every generation."""
    variables = list(space.variables(topology))
    path = state.folder / NSGA_STATE
    if path.is_file():
        try:
            algorithm, topology_saved, rows = pickle.loads(path.read_bytes())
        except Exception as error:
            raise SearchError(f"{path} cannot be read: {error}") from None
        if topology_saved != topology:
            raise SearchError(f"{path} refines {topology_saved}, not {topology}")
        state.resumed("nsga2", algorithm.n_gen - 1, f"restarted after generation {algorithm.n_gen - 1}")
    else:
        if not state.points:
            raise SearchError("NSGA-II starts from the explored points, and there are none")
        rows = list(state.points[0].outcome.margins)
        low, high = bounds(variables)
        sampling = first_population(state.points, variables, topology, population, seed)
        algorithm = NSGA2(pop_size=population, sampling=sampling, eliminate_duplicates=True)
        problem = Problem(n_var=len(variables), n_obj=2, n_ieq_constr=len(rows) + 1,
                          xl=low, xu=high)
        algorithm.setup(problem, termination=("n_gen", generations), seed=seed, verbose=False)

    while algorithm.has_next():
        generation = algorithm.n_gen if algorithm.n_gen is not None else 1
        offspring = algorithm.ask()
        chosen = [(topology, decode(variables, row)) for row in offspring.get("X")]
        outcomes = known_or_evaluated(state.points, chosen, evaluate)
        if check_outcomes(outcomes, len(chosen)) != rows:
            raise SearchError("NSGA-II candidates were judged on other rows than the explored points")
        objectives = np.array([objective_values(outcome) for outcome in outcomes])
        constraints = np.array([constraint_vector(outcome, rows) for outcome in outcomes])
        Evaluator().eval(StaticProblem(algorithm.problem, F=objectives, G=constraints), offspring)
        algorithm.tell(infills=offspring)
        for index, ((name, values), outcome) in enumerate(zip(chosen, outcomes)):
            state.add(Point(f"nsga2 {generation}.{index}", "nsga2", name, values, outcome))
        path.write_bytes(pickle.dumps((algorithm, topology, rows)))
        check_unsolved(state.points)
        if progress:
            progress(len(chosen))
    return algorithm


# ------------------------------------------------------------------------------
# Whole search
# ------------------------------------------------------------------------------

@dataclass
class Result:
    points:   list
    resumes:  list
    leading:  str
    chosen:   Point | None
    verified: list            # points given the full verify, in order
    failures: dict            # topology to its least-violating point, when none passes


def finish(points, verify=None, finalists=FINALISTS, share=MARGIN_SHARE):
    """Full verify of the leading comfortable Pareto points, and the winner among those passing."""
    verified = []
    while verify is not None:
        pool = [point for point in points if comfortable(point, share) and point.verified is None
                and not point.reference]
        passing = [point for point in verified if point.verified]
        if not pool or len(passing) >= finalists:
            break
        point = pareto(pool)[0]
        point.verified, point.note = verify(point)
        verified.append(point)
    pool = [point for point in points if point.verified is not False]
    if verify is not None:
        pool = [point for point in pool if point.verified]
    return winner(pool, share), verified


def search(space, evaluate, folder, topologies, trials, generations, population, seed,
           batch=8, verify=None, progress=None, share=MARGIN_SHARE, finalists=FINALISTS,
           references=(), reference_trials=0):
    state = State.open(folder)
    explore(state, space, evaluate, topologies, trials, seed, batch, progress)
    if references and reference_trials:
        explore(state, space, evaluate, references, reference_trials, seed, batch, progress,
                phase=REFERENCE)
    lead = leading(state.points)
    if generations > 0:
        refine(state, space, evaluate, lead, generations, population, seed, progress)
    chosen, verified = finish(state.points, verify if finalists else None, finalists, share)
    failures = {} if chosen else least_violating(state.points)
    return Result(state.points, state.resumes, lead, chosen, verified, failures)


# ------------------------------------------------------------------------------
# Reproduction of a hand point
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Match:
    name:      str
    hand:      float
    found:     float
    tolerance: float

    @property
    def deviation(self):
        return (self.found - self.hand) / self.hand

    @property
    def within(self):
        return abs(self.deviation) <= self.tolerance


def reproduction(hand, found, tolerance):
    """Each found value against the hand value, as a share of the hand value."""
    missing = [name for name in hand if name not in found]
    if missing:
        raise SearchError(f"the found point has no {', '.join(missing)}")
    matches = []
    for name, value in hand.items():
        if not value:
            raise SearchError(f"hand value of {name} is zero, so no share of it can be taken")
        matches.append(Match(name, float(value), float(found[name]), tolerance))
    return matches


# ------------------------------------------------------------------------------
# Pareto plot
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Guides:
    points:     list              # solved points with a finite, positive delay
    limits:     dict              # delay and energy limits the points carry
    fronts:     dict              # topology to (delays, energies) of its front, by delay
    references: frozenset         # topologies of the full-swing reference


def plot_guides(points):
    """The points a Pareto plot draws, its limit lines and each topology's front."""
    drawn = [point for point in points if point.outcome.solved and math.isfinite(point.energy)
             and math.isfinite(point.delay) and point.delay > 0]
    limits = {}
    for name in ("delay", "energy"):
        values = {point.outcome.limits[name] for point in drawn if name in point.outcome.limits}
        if len(values) > 1:
            raise SearchError(f"the points carry different {name} limits: "
                              f"{', '.join(f'{value:g}' for value in sorted(values))}")
        if values:
            limits[name] = values.pop()
    fronts = {}
    for topology in sorted({point.topology for point in drawn}):
        front = sorted(pareto([point for point in drawn if point.topology == topology]),
                       key=lambda point: (point.delay, point.energy))
        fronts[topology] = ([point.delay for point in front], [point.energy for point in front])
    references = frozenset(point.topology for point in drawn if point.reference)
    return Guides(drawn, limits, fronts, references)


def plot(points, output, title):
    """Energy against delay on a log delay axis, with the limits and each topology's front.

    Points that fail a held row are hollow. The axes are returned, so that a
    caller can check the scales of the saved chart.
    """
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import FuncFormatter, LogLocator, NullFormatter

    guides = plot_guides(points)
    chart, axis = plt.subplots(figsize=(9, 5.5))
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    topologies = sorted(guides.fronts, key=lambda name: (name in guides.references, name))

    # topologies and their fronts
    for index, topology in enumerate(topologies):
        reference = topology in guides.references
        colour = "black" if reference else colours[index % len(colours)]
        own = [point for point in guides.points if point.topology == topology]
        name = f"{topology} (full-swing reference)" if reference else topology
        meets = "meets every held row" if reference else "meets every row"
        for passing in (True, False):
            chosen = [point for point in own if point.passes == passing]
            if not chosen:
                continue
            axis.scatter([point.delay for point in chosen], [point.energy for point in chosen],
                         s=22, marker="s" if reference else "o", edgecolors=colour,
                         facecolors=colour if passing else "none",
                         label=f"{name}, {meets if passing else 'fails a row'}")
        delays, energies = guides.fronts[topology]
        axis.step(delays, energies, where="post", color=colour,
                  linestyle="--" if reference else "-", linewidth=1.4 if reference else 1.0,
                  label=f"{name} front")

    # limits
    if "delay" in guides.limits:
        axis.axvline(guides.limits["delay"], color="dimgrey", linestyle=":",
                     label=f"delay limit {guides.limits['delay']:g} ps")
    if "energy" in guides.limits:
        axis.axhline(guides.limits["energy"], color="dimgrey", linestyle="-.",
                     label=f"energy limit {guides.limits['energy']:g} pJ")

    # A log axis keeps the points near the delay limit apart when a few
    # candidates reach tens of ns. Ticks at 1, 2, 3 and 5 a decade read as ps.
    axis.set_xscale("log")
    axis.xaxis.set_major_locator(LogLocator(base=10, subs=(1.0, 2.0, 3.0, 5.0)))
    axis.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axis.xaxis.set_minor_formatter(NullFormatter())
    axis.set_xlabel("worst-case delay, ps (log scale)")
    axis.set_ylabel("worst-case energy per bit, pJ")
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="major", linewidth=0.3)
    if axis.get_legend_handles_labels()[0]:
        axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    chart.savefig(output, dpi=100, bbox_inches="tight")
    plt.close(chart)
    return axis
