# ------------------------------------------------------------------------------
# test_unsolved.py    search candidates that ngspice cannot solve
# ------------------------------------------------------------------------------

import json
import math
import shutil
from dataclasses import dataclass
from pathlib import Path

import pytest

from misa_swing import benches, corners, evaluate, netlist, runner, search, size
from misa_swing.space import load_space

ROOT         = Path(__file__).resolve().parents[1]
PSRR_CORNERS = {"ddc": "sf_cold"}
LIMITS       = {"delay": 350.0, "bit_errors": 0.0}
MESSAGE      = "ss_cold: prbs: ngspice exited with 1: Error: Transient op failed, timestep too small"
BAD_WIDTH    = 47.0     # driver.out.wn of the candidate that fails in the synthetic runs


def signed_off(name):
    return next(corner for corner in corners.signoff_set() if corner.name == name)


def solved(label, energy=0.1, delay=200.0, topology="a", values=None):
    return search.Point(label, "optuna", topology, values or {"w": label},
                        search.Outcome((energy, delay), {"delay": 350.0 - delay, "bit_errors": 0.0},
                                       dict(LIMITS)))


def unsolved(label, topology="a", values=None):
    return search.Point(label, "optuna", topology, values or {"w": label},
                        search.unsolvable(LIMITS, MESSAGE))


def sequence(count, failing):
    """Points in evaluation order, those at the given 1-based positions unsolved."""
    return [unsolved(str(number)) if number in failing else solved(str(number))
            for number in range(1, count + 1)]


# ------------------------------------------------------------------------------
# Stop rule
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("count, failing", [
    (8, {3, 6}),                                        # 2 of 8, as in a timed batch
    (40, {2, 11, 25, 40}),                              # 4 of the first 40
    (100, {2, 11, 25, 40, 95, 96, 97, 98, 99, 100}),    # then 6 of the next 60
])
def test_unsolved_candidates_within_the_limits_go_on(count, failing):
    tally = search.check_unsolved(sequence(count, failing))
    assert tally.failed == len(failing) and tally.count == count


def test_five_of_the_first_forty_stop():
    points = sequence(40, {1, 2, 3, 39, 40})
    with pytest.raises(search.SearchError, match="5 of the first 40 candidates.*point 40 .*timestep too small"):
        search.check_unsolved(points)


def test_eleven_of_a_hundred_stop_by_the_rule_after_forty():
    # 4 in the first 40 is allowed, so only the 7 of the next 60 can stop it
    points = sequence(100, {1, 2, 3, 4, 94, 95, 96, 97, 98, 99, 100})
    tally = search.count_unsolved(points)
    assert (tally.early_failed, tally.late_failed, tally.late) == (4, 7, 60)
    with pytest.raises(search.SearchError, match="7 of the 60 candidates after the 40th"):
        search.check_unsolved(points)


def test_candidate_judged_twice_is_counted_once():
    points = sequence(40, {1, 2, 3, 4})
    again = unsolved("nsga2 1.0", values=points[0].values)
    again.phase = "nsga2"
    tally = search.check_unsolved(points + [again])
    assert (tally.count, tally.failed) == (40, 4)

    # a repeated Optuna trial was simulated again
    repeated = unsolved("optuna 39", values=points[0].values)
    with pytest.raises(search.SearchError, match="5 of the first 40"):
        search.check_unsolved(points[:39] + [repeated])


# ------------------------------------------------------------------------------
# Outcome of an unsolved candidate
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unsolved_point_is_on_no_front(order):
    points = [unsolved("dead"), solved("live", energy=0.2, delay=300.0)]
    given = [points[index] for index in order]
    assert [point.label for point in search.pareto(given)] == ["live"]
    assert search.winner(given).label == "live"
    assert search.pareto([points[0]]) == []
    assert search.winner([points[0]]) is None


def test_unsolved_point_is_never_a_finalist():
    called = []
    chosen, verified = search.finish([unsolved("dead")], verify=lambda p: called.append(p) or (True, ""))
    assert chosen is None and verified == [] and not called


def test_unsolved_outcome_fails_every_row():
    outcome = search.unsolvable(LIMITS, MESSAGE)
    assert not outcome.solved and not outcome.feasible
    assert outcome.margins == {"delay": -math.inf, "bit_errors": -math.inf}
    assert search.constraint_vector(outcome, list(LIMITS)) == [math.inf] * 3
    assert search.objective_values(outcome) == [search.PENALTY, search.PENALTY]
    point = search.Point("dead", "optuna", "a", {}, outcome)
    assert point.violation() == math.inf and point.violated() == [search.UNSOLVED]
    assert not point.passes


@pytest.mark.parametrize("message", ["", "  \n"])
def test_missing_message_is_still_unsolved(message):
    outcome = search.unsolvable(LIMITS, message)
    assert not outcome.solved and not outcome.feasible
    assert outcome.reason == search.NO_MESSAGE


def test_unsolved_point_round_trips(tmp_path):
    state = search.State.open(tmp_path)
    state.add(unsolved("dead"))
    again = search.State.open(tmp_path).points[0]
    assert not again.outcome.solved and again.outcome.reason == MESSAGE
    assert again.outcome.margins["delay"] == -math.inf


@pytest.mark.parametrize("change", [
    {"feasible": True},
    {"reason": ""},
    {"solved": "no"},
])
def test_garbled_unsolved_point_fails(tmp_path, change):
    data = {**unsolved("dead").to_json(), **change}
    (tmp_path / search.POINTS).write_text(json.dumps(data) + "\n")
    with pytest.raises(search.SearchError, match="garbled line"):
        search.State.open(tmp_path)


# ------------------------------------------------------------------------------
# Search with unsolved candidates
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Variable:
    name:    str
    low:     float
    high:    float
    choices: tuple = None
    step:    float = 0.01


class Space:
    def variables(self, topology):
        return [Variable("driver.wn", 0.5, 4.0), Variable("wire.width_um", 0.4, 2.0)]


def failing_at(positions):
    """A synthetic evaluator whose candidates at the given 1-based positions are unsolved."""
    done = []

    def evaluate(chosen):
        found = []
        for topology, values in chosen:
            done.append(values)
            if len(done) in positions:
                found.append(search.unsolvable(LIMITS, f"candidate {len(done)}: {MESSAGE}"))
                continue
            width, wire = values["driver.wn"], values["wire.width_um"]
            delay = 100 / width + 50 / wire
            found.append(search.Outcome((width + 0.1 * wire, delay),
                                        {"delay": 350.0 - delay, "bit_errors": 0.0}, dict(LIMITS)))
        return found
    return evaluate, done


def test_search_goes_on_past_unsolved_candidates(tmp_path):
    evaluate, done = failing_at({3, 9})
    result = search.search(Space(), evaluate, tmp_path / "run", ["a", "b"], 16, 2, 6, seed=1, batch=4)
    dead = [point for point in result.points if not point.outcome.solved]
    assert [point.label for point in dead] == ["optuna 2", "optuna 8"]
    assert all("timestep too small" in point.outcome.reason for point in dead)
    assert result.chosen is not None and result.chosen.outcome.solved
    front = {point.label for point in search.pareto(result.points)}
    assert front and not front & {point.label for point in dead}
    assert len(done) > 16


@pytest.mark.parametrize("failing, stops", [
    ({2, 11, 25, 40, 95, 96, 97, 98, 99, 100}, False),
    ({1, 2, 3, 4, 94, 95, 96, 97, 98, 99, 100}, True),
])
def test_search_of_a_hundred_checks_the_share_after_forty(tmp_path, failing, stops):
    evaluate, done = failing_at(failing)
    if stops:
        with pytest.raises(search.SearchError, match="7 of the 60 candidates after the 40th"):
            search.search(Space(), evaluate, tmp_path / "run", ["a"], 100, 0, 6, seed=1, batch=4,
                          finalists=0)
    else:
        result = search.search(Space(), evaluate, tmp_path / "run", ["a"], 100, 0, 6, seed=1,
                               batch=4, finalists=0)
        assert sum(not point.outcome.solved for point in result.points) == 10
    assert len(done) == 100


def test_search_stops_at_the_fifth_unsolved_of_the_first_forty(tmp_path):
    folder = tmp_path / "run"
    evaluate, done = failing_at({1, 2, 3, 5, 6})
    with pytest.raises(search.SearchError, match="5 of the first 8 candidates"):
        search.search(Space(), evaluate, folder, ["a", "b"], 16, 0, 6, seed=1, batch=4)
    # the points are kept with their messages, and a resumed run stops before simulating
    kept = search.State.open(folder).points
    assert len(kept) == 8 and sum(not point.outcome.solved for point in kept) == 5
    count = len(done)
    with pytest.raises(search.SearchError, match="5 of the first 8"):
        search.search(Space(), evaluate, folder, ["a", "b"], 16, 0, 6, seed=1, batch=4)
    assert len(done) == count


# ------------------------------------------------------------------------------
# Timed batch and verify
# ------------------------------------------------------------------------------

def timed(tmp_path, failing, topologies=("ddc", "mj", "grd_kick")):
    space = load_space()
    costs = []

    def evaluate(chosen, apart=False):
        assert apart
        costs.append((len(chosen), evaluate_cost()))
        return [search.unsolvable(LIMITS, MESSAGE) if index in failing else
                search.Outcome((0.1, 200.0), {"delay": 150.0, "bit_errors": 0.0}, dict(LIMITS))
                for index in range(len(chosen))]
    return size.timed_batch(tmp_path, space, list(topologies), evaluate, costs, 100, 8, 1)


def evaluate_cost():
    return evaluate.Cost(simulations=8, cpu_seconds=8.0,
                         cpu_per_bench={"prbs": 8.0, "idle": 2.0, "psrr": 4.0})


def test_two_unsolved_draws_of_the_timed_batch_go_on(tmp_path):
    timing = timed(tmp_path, failing={4, 7})
    assert timing["per_bench"] == {"prbs": 1.0, "idle": 0.25, "psrr": 0.5}
    kept = search.State.open(tmp_path).points
    assert [point.label for point in kept if not point.outcome.solved] == ["timing 4", "timing 7"]


def test_unsolved_hand_point_stops_the_run(tmp_path):
    with pytest.raises(size.SizeError, match="hand point of mj.*timestep too small"):
        timed(tmp_path, failing={1})
    # nothing is kept, so a resumed run times the batch again
    assert not (tmp_path / "timing.json").exists()
    assert not (tmp_path / search.POINTS).exists()


def test_unsolved_reference_hand_point_stops_the_run(tmp_path):
    with pytest.raises(size.SizeError, match="hand point of fullswing.*timestep too small"):
        timed(tmp_path, failing={3}, topologies=("ddc", "mj", "grd_kick", "fullswing"))
    assert not (tmp_path / "timing.json").exists()


def test_failing_verify_deck_fails_the_point_and_the_run_goes_on(tmp_path, monkeypatch):
    asked = []

    def prepare(bench, corner, candidates, folder, command, **options):
        return runner.Deck(bench, corner, Path(folder), list(candidates))

    def run(decks, parallel=None, progress=None, keep_going=False):
        asked.append(keep_going)
        error = f"{decks[0].where()}: ngspice exited with 1: Error: Transient op failed, timestep too small"
        if keep_going:
            return runner.Batch(decks, [None] * len(decks), errors=[error] + [None] * (len(decks) - 1))
        raise runner.RunError(error)

    monkeypatch.setattr(runner, "prepare", prepare)
    monkeypatch.setattr(runner, "run", run)
    space = load_space()
    verified = []

    def verify(point):
        sizes = space.candidate("ddc", space.hand_point("ddc"))
        passed, note = size.full_verify(sizes, tmp_path / "verify", "test", [])[:2]
        verified.append((passed, note))
        return passed, note

    evaluate, _ = failing_at(set())
    result = search.search(Space(), evaluate, tmp_path / "run", ["a"], 4, 0, 6, seed=1, batch=4,
                           verify=verify)
    assert asked and all(asked)
    assert verified and all(passed is False for passed, _ in verified)
    assert all("1 of 180 decks unsolved" in note and "timestep too small" in note for _, note in verified)
    assert result.chosen is None


# ------------------------------------------------------------------------------
# Rerun of a failed deck's candidates
# ------------------------------------------------------------------------------

def design():
    return netlist.load_sizes(ROOT / "design/first_link.toml")


def good_values(bench):
    return {"prbs": {"prbs.bit_errors": 0.0, "prbs.rate_gbps": 1.0, "prbs.swing_min_v": 0.4,
                     "prbs.swing_max_v": 0.5, "prbs.delay_ps": 300.0, "prbs.energy_pj": 0.1},
            "psrr": {"psrr.step_coeff": 0.2},
            "idle": {"idle.current_ua": 0.5, "idle.hold_errors": 0.0}}[bench]


def synthetic_run(runs, message=MESSAGE):
    """runner.run for decks that fail at ss_cold's prbs wherever the bad candidate is."""

    def run(decks, parallel=None, progress=None, keep_going=False):
        assert keep_going
        runs.append(decks)
        batch = runner.Batch(list(decks), simulations=sum(len(deck.candidates) for deck in decks),
                             cpu_seconds=1.0)
        for deck in decks:
            bad = any(sizes["driver"]["out"]["wn"] == BAD_WIDTH for sizes in deck.candidates)
            if bad and deck.bench == "prbs" and deck.corner.name == "ss_cold":
                batch.outcomes.append(None)
                batch.errors.append(message)
            else:
                batch.outcomes.append([runner.Outcome(good_values(deck.bench)) for _ in deck.candidates])
                batch.errors.append(None)
        return batch
    return run


def candidates():
    first, bad, last = design(), design(), design()
    bad["driver"]["out"]["wn"] = BAD_WIDTH
    last["driver"]["out"]["wn"] = 30.0
    return [first, bad, last]


def setting_lines(path):
    kept = ("tran", ".option", "set ", ".lib", ".temp", ".include")
    return {line for line in Path(path).read_text().splitlines() if line.startswith(kept)}


def deck_lines(path):
    # every line but those that set or step a candidate or name its raw file
    stepping = (".param", "alterparam", "reset", 'echo "misa: candidate', "write ")
    return {line for line in Path(path).read_text().splitlines() if not line.startswith(stepping)}


def test_unsolved_candidate_of_a_batch_is_infeasible_and_the_rest_judged(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(runner, "run", synthetic_run(runs))
    found, cost = evaluate.evaluate(candidates(), tmp_path, "test", PSRR_CORNERS, jobs=1)

    dead = found[1]
    assert not dead.solved and not dead.feasible
    assert "ss_cold: prbs: " in dead.reason and "timestep too small" in dead.reason
    assert dead.objectives == (math.inf, math.inf)
    assert set(dead.margins.values()) == {-math.inf}
    for live in (found[0], found[2]):
        assert live.solved and live.feasible and live.summary.passed
    outcome = size.outcome_of(dead)
    assert not outcome.solved and outcome.reason == dead.reason

    # the failed ss_cold deck's three candidates ran again, one a deck
    alone = [deck for decks in runs for deck in decks if deck.folder.parent.name == "alone"]
    assert len(alone) == 3 and all(len(deck.candidates) == 1 for deck in alone)
    assert cost.simulations == 3 * 4 + 3 + 3 * 4 + 3 * 2


def test_rerun_deck_takes_the_batch_deck_settings(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(runner, "run", synthetic_run(runs))
    evaluate.evaluate(candidates(), tmp_path, "test", PSRR_CORNERS, jobs=1)
    batch = next(deck for deck in runs[0] if deck.corner.name == "ss_cold")
    alone = [deck for deck in runs[1]]
    assert len(alone) == 3
    for deck in alone:
        assert deck.search and deck.bench == "prbs" and deck.corner.name == "ss_cold"
        assert setting_lines(deck.folder / runner.DECK) == setting_lines(batch.folder / runner.DECK)
        assert deck_lines(deck.folder / runner.DECK) == deck_lines(batch.folder / runner.DECK)
    tran = [line for line in setting_lines(alone[1].folder / runner.DECK) if line.startswith("tran")]
    assert tran and all(line.endswith(f" 0 {benches.MAX_STEP_PS}p") for line in tran)
    assert "alterparam" not in (alone[1].folder / runner.DECK).read_text()


@pytest.mark.parametrize("message", ["", "prbs search deck at corner ss_cold: unparsable line 'misa: delay_ps = '"])
def test_garbled_or_missing_message_is_unsolved(tmp_path, monkeypatch, message):
    monkeypatch.setattr(runner, "run", synthetic_run([], message))
    found, _ = evaluate.evaluate(candidates(), tmp_path, "test", PSRR_CORNERS, jobs=1)
    assert not found[1].solved and not found[1].feasible
    assert found[1].reason.strip()
    if not message:
        assert evaluate.NO_MESSAGE in found[1].reason


# ------------------------------------------------------------------------------
# Real ngspice run
# ------------------------------------------------------------------------------

# A second supply in parallel with the first, placed only where short = 1.
PARALLEL_SUPPLY = """\
* parallel_supply    a candidate that places a second supply on node a
.param short={first}
V1 a 0 1
R1 a 0 1k
.if (short == 1)
V2 a 0 2
.endif

.control
set num_threads=1
{steps}
echo "misa: done = 1"
.endc

.end
"""


def parallel_supply(folder, values):
    folder.mkdir(parents=True)
    shutil.copy(runner.spiceinit(), folder / ".spiceinit")
    steps = []
    for index, value in enumerate(values):
        if index:
            steps += [f"alterparam short={value}", "reset"]
        steps += [f'echo "misa: candidate = {index}"', "op", 'echo "misa: level_v = $&v(a)"',
                  "destroy all"]
    (folder / runner.DECK).write_text(PARALLEL_SUPPLY.format(first=values[0], steps="\n".join(steps)))
    return runner.Deck("idle", signed_off("tt"), folder, [{"short": value} for value in values],
                       printed=("level_v",))


def test_unsolvable_candidate_is_found_alone_by_ngspice(tmp_path):
    batch = parallel_supply(tmp_path / "batch", [0, 1, 0])

    def alone(deck, position):
        return parallel_supply(evaluate.alone_folder(deck, position),
                               [deck.candidates[position]["short"]])

    result = evaluate.run_apart([batch], 3, alone)
    first, middle, last = result.outcomes[0]
    assert first.values == {"idle.level_v": 1.0} and last.values == {"idle.level_v": 1.0}
    assert isinstance(middle, evaluate.Unsolved)
    assert "timestep too small" in middle.message or "operating point" in middle.message
    assert result.simulations == 6


def test_unsolved_candidate_of_the_reproduction_is_infeasible(tmp_path, monkeypatch):
    values = {"prbs.energy_pj": 0.055, "prbs.wire_delay_ps": 204.0, "prbs.swing_min_v": 0.45,
              "prbs.swing_max_v": 0.55, "prbs.bit_errors": 0.0, "idle.current_ua": 0.01,
              "prbs.long_high_v": 0.8, "prbs.long_low_v": 0.3}
    runs = []

    def run(decks, parallel=None, progress=None, keep_going=False):
        assert keep_going
        runs.append(decks)
        batch = runner.Batch(list(decks))
        for deck in decks:
            bad = any(sizes["driver"]["boost"]["wn"] == 2.5 for sizes in deck.candidates)
            batch.outcomes.append(None if bad and deck.bench == "prbs" else
                                  [runner.Outcome(dict(values)) for _ in deck.candidates])
            batch.errors.append(MESSAGE if bad and deck.bench == "prbs" else None)
        return batch

    monkeypatch.setattr(runner, "run", run)
    objective = size.hand_objective(ROOT / "design/mj_hand.toml")
    hand_space = size.HandSpace(load_space())
    evaluate_batch = size.hand_evaluator(objective, hand_space, tmp_path, "test", jobs=1)
    found = evaluate_batch([("mj", {"driver.boost.wn": 1.5}), ("mj", {"driver.boost.wn": 2.5})])
    assert found[0].solved and found[0].feasible
    assert not found[1].solved and not found[1].feasible
    assert "tt: prbs: " in found[1].reason and "timestep too small" in found[1].reason
    assert set(found[1].margins) == set(objective.limits)
    assert len(runs) == 2 and len(runs[1]) == 2


def test_report_counts_and_lists_unsolved_candidates():
    points = [solved("optuna 0", topology="ddc"), unsolved("optuna 1", topology="ddc")]
    result = search.Result(points, [], "ddc", points[0], [], {})
    items = [("Unsolved", size.unsolved_text(points))]
    text = size.report({"name": "case", "items": items}, result)
    assert "- Unsolved: 1 of 2 candidates could not be solved by ngspice (1 of the first 2" in text
    assert f"| optuna 1 | ddc | {MESSAGE} |" in text
    front = text.split("### ddc")[1].split("could not be solved")[0]
    assert "| optuna 0 |" in front and "| optuna 1 |" not in front
    alone = search.Result([points[1]], [], "ddc", None, [], {"ddc": points[1]})
    assert "could not be solved by ngspice (ss_cold: prbs" in size.report({"name": "case", "items": []}, alone)
