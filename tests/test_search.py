# ------------------------------------------------------------------------------
# test_search.py    tests of the search engine on synthetic objectives
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import optuna
import pytest
from optuna.trial import TrialState

from misa_swing import search


@dataclass(frozen=True)
class Variable:
    name:    str
    low:     float = None
    high:    float = None
    choices: tuple = None
    step:    float = None


class Space:
    def variables(self, topology):
        return [Variable(f"driver.{topology}.wn", 0.5, 4.0, step=0.01),
                Variable("wire.width_um", 0.4, 2.0, step=0.01),
                Variable("wire.metal", choices=("Metal3", "Metal4"))]


LIMITS = {"delay": 20.0, "bit_errors": 0.0}


def synthetic(chosen):
    """Energy grows with the widths and delay falls, as a driver and wire would."""
    found = []
    for topology, values in chosen:
        width, wire = values[f"driver.{topology}.wn"], values["wire.width_um"]
        energy = width * (1.2 if topology == "a" else 1.0) + 0.1 * wire
        delay = 10 / width + 5 / wire
        found.append(search.Outcome((energy, delay), {"delay": 20.0 - delay, "bit_errors": 0.0},
                                    dict(LIMITS)))
    return found


class Stop(Exception):
    pass


def stopping(after):
    """The synthetic evaluator, which stops the run once `after` candidates are done."""
    done = []

    def evaluate(chosen):
        if len(done) + len(chosen) > after:
            raise Stop
        done.extend(chosen)
        return synthetic(chosen)
    return evaluate


def trials(folder):
    storage = optuna.storages.JournalStorage(
        optuna.storages.journal.JournalFileBackend(str(folder / search.JOURNAL)))
    return optuna.load_study(study_name=search.STUDY, storage=storage).get_trials()


def point(energy, margins, limits=None, feasible=True, label="p", topology="a"):
    limits = limits or {name: 100.0 for name in margins}
    return search.Point(label, "optuna", topology, {},
                        search.Outcome((energy, 100.0), margins, limits, feasible))


# ------------------------------------------------------------------------------
# Seeded and resumed runs
# ------------------------------------------------------------------------------

def test_same_seed_gives_the_same_trials(tmp_path):
    first = search.search(Space(), synthetic, tmp_path / "one", ["a", "b"], 10, 0, 6, seed=3, batch=4)
    again = search.search(Space(), synthetic, tmp_path / "two", ["a", "b"], 10, 0, 6, seed=3, batch=4)
    assert [(p.topology, p.values) for p in first.points] == [(p.topology, p.values) for p in again.points]


def test_stopped_optuna_run_resumes_to_the_total(tmp_path):
    folder = tmp_path / "run"
    with pytest.raises(Stop):
        search.search(Space(), stopping(5), folder, ["a", "b"], 12, 0, 6, seed=1, batch=1)
    before = trials(folder)
    assert [trial.state for trial in before].count(TrialState.COMPLETE) == 5
    stale = [trial for trial in before if trial.state == TrialState.RUNNING]
    assert len(stale) == 1

    result = search.search(Space(), synthetic, folder, ["a", "b"], 12, 0, 6, seed=1, batch=1)
    after = trials(folder)
    assert [trial.state for trial in after].count(TrialState.COMPLETE) == 12
    assert after[stale[0].number].state == TrialState.FAIL
    # the stale trial is asked again with its own parameters
    assert after[stale[0].number + 1].params == stale[0].params
    assert len([p for p in result.points if p.phase == "optuna"]) == 12
    assert result.resumes[0]["phase"] == "optuna" and result.resumes[0]["at"] == 5


def test_stopped_nsga2_restarts_from_its_saved_generation(tmp_path):
    folder = tmp_path / "run"

    # the stop comes at the first evaluation after generation 1 was saved
    def stop_in_generation_two(chosen):
        if (folder / search.NSGA_STATE).is_file():
            raise Stop
        return synthetic(chosen)

    with pytest.raises(Stop):
        search.search(Space(), stop_in_generation_two, folder, ["a", "b"], 8, 3, 6, seed=1, batch=4)
    assert (folder / search.NSGA_STATE).is_file()
    result = search.search(Space(), synthetic, folder, ["a", "b"], 8, 3, 6, seed=1, batch=4)
    assert {"phase": "nsga2", "at": 1, "about": "restarted after generation 1"} in result.resumes
    generations = sorted({p.label.split()[1].split(".")[0] for p in result.points if p.phase == "nsga2"})
    assert generations == ["1", "2", "3"]
    assert len([p for p in result.points if p.phase == "nsga2"]) == 18


def test_refined_topology_is_the_leading_one(tmp_path):
    result = search.search(Space(), synthetic, tmp_path / "run", ["a", "b"], 10, 2, 6, seed=1, batch=4)
    assert result.leading == search.leading([p for p in result.points if p.phase == "optuna"])
    assert {p.topology for p in result.points if p.phase == "nsga2"} == {result.leading}


# ------------------------------------------------------------------------------
# Winner rule
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_winner_is_the_least_energy_in_both_orders(order):
    points = [point(0.20, {"delay": 50.0}, label="heavy"), point(0.10, {"delay": 50.0}, label="light")]
    chosen = search.winner([points[index] for index in order])
    assert chosen.label == "light"


def test_winner_needs_five_percent_of_each_limit():
    tight = point(0.10, {"delay": 4.0}, label="tight")      # 4 % of 100
    roomy = point(0.20, {"delay": 6.0}, label="roomy")      # 6 % of 100
    assert not search.comfortable(tight) and search.comfortable(roomy)
    assert search.winner([tight, roomy]).label == "roomy"
    edge = point(0.05, {"delay": 5.0}, label="edge")
    assert search.comfortable(edge)


def test_zero_limit_must_be_met_exactly():
    met = point(0.1, {"bit_errors": 0.0}, limits={"bit_errors": 0.0})
    missed = point(0.1, {"bit_errors": -1.0}, limits={"bit_errors": 0.0})
    assert search.comfortable(met) and not search.comfortable(missed)


def test_non_switching_point_is_infeasible_and_named():
    dead = point(0.01, {"delay": 50.0}, feasible=False, label="dead")
    assert not search.comfortable(dead)
    assert search.winner([dead]) is None
    assert dead.violated() == [search.SWITCHING]


def test_empty_feasible_set_names_the_least_violating_point_of_each_topology():
    points = [point(0.1, {"delay": -10.0}, label="a far", topology="a"),
              point(0.2, {"delay": -2.0}, label="a near", topology="a"),
              point(0.1, {"delay": -5.0}, label="b only", topology="b")]
    assert search.winner(points) is None
    found = search.least_violating(points)
    assert found["a"].label == "a near" and found["b"].label == "b only"
    assert found["a"].violated() == ["delay"]


def test_failed_verify_sends_the_point_back():
    light = point(0.1, {"delay": 50.0}, label="light")
    heavy = point(0.2, {"delay": 50.0}, label="heavy")
    chosen, verified = search.finish([light, heavy],
                                     verify=lambda p: (p.label != "light", "verify"))
    assert [p.label for p in verified] == ["light", "heavy"]
    assert light.verified is False and chosen.label == "heavy"


def test_pareto_front():
    points = [search.Point(str(i), "optuna", "a", {}, search.Outcome(objectives, {}, {}))
              for i, objectives in enumerate([(1, 5), (2, 2), (3, 3), (5, 1)])]
    assert [p.label for p in search.pareto(points)] == ["0", "1", "3"]


# ------------------------------------------------------------------------------
# Reproduction
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("found, within", [(1.24, True), (1.26, False), (0.76, True), (0.74, False)])
def test_reproduction_limit(found, within):
    match, = search.reproduction({"driver.boost.wp": 1.0}, {"driver.boost.wp": found}, 0.25)
    assert match.within is within


def test_reproduction_with_a_missing_width_fails():
    with pytest.raises(search.SearchError, match="driver.out.wn"):
        search.reproduction({"driver.out.wn": 2.0}, {}, 0.25)


def test_outcomes_on_other_rows_stop_the_search():
    first = search.Outcome((1.0, 1.0), {"delay": 1.0}, {"delay": 20.0})
    other = search.Outcome((1.0, 1.0), {"energy": 1.0}, {"energy": 0.3})
    with pytest.raises(search.SearchError, match="different rows"):
        search.check_outcomes([first, other], 2)
    with pytest.raises(search.SearchError, match="1 outcomes for 2"):
        search.check_outcomes([first], 2)


def test_inf_delay_becomes_the_penalty():
    outcome = search.Outcome((0.1, math.inf), {}, {}, feasible=False)
    assert search.objective_values(outcome) == [0.1, search.PENALTY]


def test_data_rate_is_met_exactly_and_not_by_a_share():
    fixed = point(0.1, {"data_rate": 0.0, "delay": 50.0}, limits={"data_rate": 1.0, "delay": 100.0})
    assert search.comfortable(fixed)
    slow = point(0.1, {"data_rate": -0.1, "delay": 50.0}, limits={"data_rate": 1.0, "delay": 100.0})
    assert not search.comfortable(slow)


def test_resumed_sampler_does_not_repeat_the_first_draws(tmp_path):
    folder = tmp_path / "run"
    with pytest.raises(Stop):
        search.search(Space(), stopping(4), folder, ["a", "b"], 12, 0, 6, seed=1, batch=4)
    first = [trial.params for trial in trials(folder)]
    search.search(Space(), synthetic, folder, ["a", "b"], 12, 0, 6, seed=1, batch=4)
    after = [trial.params for trial in trials(folder)]
    # the stale trials are asked again first, and the fresh draws that follow differ
    assert after[8:12] == first[4:8]
    assert all(params not in first for params in after[12:])


def test_no_finalists_means_no_verify(tmp_path):
    called = []
    result = search.search(Space(), synthetic, tmp_path / "run", ["a", "b"], 6, 0, 6, seed=1, batch=3,
                           verify=lambda p: called.append(p) or (True, ""), finalists=0)
    assert not called and result.verified == [] and result.chosen is not None


def test_seeded_population_is_not_simulated_again(tmp_path):
    judged = []

    def counting(chosen):
        judged.extend(chosen)
        return synthetic(chosen)

    result = search.search(Space(), counting, tmp_path / "run", ["a", "b"], 8, 1, 6, seed=1, batch=4)
    keys = [search.point_key(*pair) for pair in judged]
    assert len(keys) == len(set(keys))
    assert len([p for p in result.points if p.phase == "nsga2"]) == 6
