# ------------------------------------------------------------------------------
# test_winner.py    reference topology, leading topology and winner files
# ------------------------------------------------------------------------------

import hashlib
import json
import math
from argparse import Namespace
from pathlib import Path

import pytest

from misa_swing import netlist, search, size
from misa_swing.space import SpaceError, load_space

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "winner"

ROWS = {"bit_errors": 0.0, "data_rate": 1.0, "swing_min": 0.35, "swing_max": 0.65,
        "delay": 350.0, "energy": 0.3, "psrr_step": 0.3, "idle_current": 1.0, "hold_errors": 0.0}


def outcome(energy, delay=300.0, **margins):
    found = {"bit_errors": 0.0, "data_rate": 0.0, "swing_min": 0.1, "swing_max": 0.1,
             "delay": 350.0 - delay, "energy": 0.3 - energy, "psrr_step": 0.1,
             "idle_current": 0.5, "hold_errors": 0.0}
    found.update(margins)
    return search.Outcome((energy, delay), found, dict(ROWS))


def full_swing(energy, delay=300.0):
    # a full-swing wire: 1.2 V of swing and a step coefficient near 1
    return search.reference_outcome(outcome(energy, delay, swing_max=-0.55, psrr_step=-0.72))


def point(label, topology, result):
    return search.Point(label, "optuna", topology, {}, result)


# ------------------------------------------------------------------------------
# Reference judged on its own rows
# ------------------------------------------------------------------------------

def test_reference_is_held_to_five_rows():
    result = full_swing(0.10)
    assert set(result.free) == {"swing_min", "swing_max", "energy", "psrr_step"}
    assert set(result.held()) == set(search.REFERENCE_ROWS)
    chosen = point("ref", "fullswing", result)
    assert chosen.violated() == [] and search.comfortable(chosen)


def test_reference_missing_the_delay_is_violated():
    chosen = point("ref", "fullswing", full_swing(0.10, delay=400.0))
    assert chosen.violated() == ["delay"]


def test_reference_constraints_hold_its_free_rows_met():
    vector = search.constraint_vector(full_swing(0.10), list(ROWS))
    assert vector[0] == 0.0
    assert all(value <= 0.0 for value in vector[1:])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_reference_is_never_the_winner(order):
    points = [point("ref", "fullswing", full_swing(0.09)), point("kick", "grd_kick", outcome(0.24))]
    chosen = search.winner([points[index] for index in order])
    assert chosen.label == "kick"


def test_reference_alone_gives_no_winner():
    assert search.winner([point("ref", "fullswing", full_swing(0.09))]) is None


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_reference_never_leads(order):
    points = [point("ref", "fullswing", full_swing(0.09)),
              point("mj", "mj", outcome(0.09, delay=500.0))]
    assert search.leading([points[index] for index in order]) == "mj"


def test_reference_is_never_verified():
    calls = []

    def verify(chosen):
        calls.append(chosen.label)
        return True, "passes every binding row"

    points = [point("ref", "fullswing", full_swing(0.09)), point("kick", "grd_kick", outcome(0.24))]
    chosen, verified = search.finish(points, verify, finalists=5)
    assert calls == ["kick"] and chosen.label == "kick"


def test_reference_point_round_trips():
    again = search.Point.from_json(json.loads(json.dumps(
        point("ref", "fullswing", full_swing(0.10)).to_json())))
    assert again.reference and set(again.outcome.free) == {"swing_min", "swing_max", "energy",
                                                           "psrr_step"}


def test_free_rows_of_a_plain_point_are_refused():
    data = point("kick", "grd_kick", outcome(0.24)).to_json()
    data["free"] = ["swing_max"]
    with pytest.raises(ValueError, match="reference"):
        search.Point.from_json(data)


def test_leading_topology_counts_the_timed_batch(tmp_path):
    # the timed batch holds the only comfortable point, of topology b
    state = search.State.open(tmp_path)
    state.add(search.Point("timing 0", "timing", "b", {}, outcome(0.2)))
    state.add(search.Point("optuna 0", "optuna", "a", {}, outcome(0.1, delay=400.0)))
    assert search.leading(state.points) == "b"


# ------------------------------------------------------------------------------
# Space
# ------------------------------------------------------------------------------

def test_space_marks_the_reference():
    space = load_space()
    assert space.topology("fullswing").reference
    assert not any(space.topology(name).reference for name in ("ddc", "mj", "grd_kick"))


def test_space_of_only_references_is_refused(tmp_path):
    text = (ROOT / "design" / "search.toml").read_text()
    for name in ("ddc", "mj", "grd_kick"):
        text = text.replace(f"[topology.{name}]\n", f"[topology.{name}]\nreference = true\n")
    path = tmp_path / "search.toml"
    path.write_text(text.replace('base        = "', f'base        = "{ROOT}/design/'))
    with pytest.raises(SpaceError, match="every topology is a reference"):
        load_space(path)


def test_armed_receiver_is_searched():
    names = [variable.name for variable in load_space().variables("grd_kick")]
    for name in ("receiver.set.wn", "receiver.reset.wn", "receiver.restore.wp",
                 "receiver.rise.wp", "receiver.fall.wn", "receiver.source.wp",
                 "driver.kick.wp", "driver.clamp.wn", "driver.window.wn"):
        assert name in names


# ------------------------------------------------------------------------------
# Fullswing templates
# ------------------------------------------------------------------------------

def ports(text, cell):
    line = next(line for line in text.splitlines() if line.startswith(f".subckt {cell} "))
    return line.split()[2:]


@pytest.mark.parametrize("cell", ["swing_drv", "swing_rx"])
def test_fullswing_cells_have_the_ports_of_the_others(cell):
    reference = netlist.render(cell, netlist.load_sizes(ROOT / "design" / "fullswing.toml"), "test")
    for other in ("first_link.toml", "grd_kick.toml", "mj_hand.toml"):
        rendered = netlist.render(cell, netlist.load_sizes(ROOT / "design" / other), "test")
        assert ports(reference, cell) == ports(rendered, cell)


def test_fullswing_driver_has_no_diode_connected_device():
    text = netlist.render("swing_drv", netlist.load_sizes(ROOT / "design" / "fullswing.toml"), "t")
    devices = [line.split() for line in text.splitlines() if line.startswith("XM")]
    assert len(devices) == 4
    assert not any(drain == gate for _, drain, gate, *_ in devices)


def test_sizes_naming_an_unknown_receiver_are_refused(tmp_path):
    path = tmp_path / "sizes.toml"
    text = (ROOT / "design" / "fullswing.toml").read_text()
    path.write_text(text.replace('topology = "inverter"', 'topology = "schmitt"'))
    with pytest.raises(netlist.SizesError, match="receiver topology 'schmitt' has no template"):
        netlist.load_sizes(path)


# ------------------------------------------------------------------------------
# Winner files
# ------------------------------------------------------------------------------

def design_digest():
    return {path.name: hashlib.sha256(path.read_bytes()).hexdigest()
            for path in sorted((ROOT / "design").iterdir())}


def test_full_run_is_every_topology_of_the_space():
    space = load_space()
    assert size.full_run(space, list(space.topologies))
    assert not size.full_run(space, ["ddc", "mj", "grd_kick"])


def test_subset_run_does_not_write_the_design_winner(tmp_path, monkeypatch):
    monkeypatch.setattr(size, "DESIGN_WINNER", tmp_path / "design" / "winner.toml")
    space = load_space()
    sizes = space.candidate("ddc", space.hand_point("ddc"))
    written = size.publish(sizes, tmp_path, "test", full=False)
    assert written == [tmp_path / "winner.toml"]
    assert not (tmp_path / "design").exists()


def test_full_run_writes_the_design_winner(tmp_path, monkeypatch):
    target = tmp_path / "winner_design.toml"
    monkeypatch.setattr(size, "DESIGN_WINNER", target)
    space = load_space()
    sizes = space.candidate("ddc", space.hand_point("ddc"))
    (tmp_path / "run").mkdir()
    size.publish(sizes, tmp_path / "run", "misa-swing size, run case", full=True)
    assert netlist.load_sizes(target)["source"]["chosen_by"] == "misa-swing size, run case"


def test_reproduction_leaves_design_untouched(tmp_path, monkeypatch):
    before = design_digest()

    def hand_evaluator(objective, hand_space, folder, command, jobs=None, record=None):
        def evaluate(chosen):
            found = []
            for _, values in chosen:
                width = values["driver.out.wp"]
                figures = {"prbs.energy_pj": 0.05 + 0.001 * width, "prbs.wire_delay_ps": 200.0,
                           "prbs.swing_min_v": 0.45, "prbs.swing_max_v": 0.55,
                           "prbs.bit_errors": 0.0, "idle.current_ua": 0.01,
                           "prbs.long_high_v": 0.8, "prbs.long_low_v": 0.3}
                found.append(size.hand_outcome(objective, figures))
            return found
        return evaluate

    monkeypatch.setattr(size, "hand_evaluator", hand_evaluator)
    arguments = Namespace(space="design/search.toml", trials=4, reference_trials=None,
                          generations=0, population=4,
                          seed=1, objective=str(ROOT / "design" / "mj_hand.toml"),
                          runs=str(tmp_path), name="reproduction", batch=4, jobs=1,
                          topologies=None, finalists=0)
    try:
        size.main(arguments, "misa-swing size --objective design/mj_hand.toml", "test")
    except size.SizeError:
        pass
    assert (tmp_path / "reproduction" / "report.md").is_file()
    assert design_digest() == before
    assert not (tmp_path / "reproduction" / "winner.toml").exists()


def test_verified_points_round_trip(tmp_path):
    size.keep_verified(tmp_path, "nsga2 3.1", False, "fails delay")
    size.keep_verified(tmp_path, "optuna 7", True, "passes every binding row")
    assert size.verified_points(tmp_path) == {"nsga2 3.1": (False, "fails delay"),
                                              "optuna 7": (True, "passes every binding row")}


def test_garbled_verified_file_fails(tmp_path):
    (tmp_path / size.VERIFIED).write_text('{"label": "optuna 7", "passed": "yes", "note": ""}\n')
    with pytest.raises(size.SizeError, match="garbled"):
        size.verified_points(tmp_path)


def test_reported_peak_takes_the_greatest_in_both_orders():
    figures = {"ss_cold": {"prbs.peak_v": 0.9}, "ff_hot": {"prbs.peak_v": 1.1}}
    assert size.reported_figures(figures)["peak_v"] == (1.1, "ff_hot")
    assert size.reported_figures(dict(reversed(list(figures.items()))))["peak_v"] == (1.1, "ff_hot")


# ------------------------------------------------------------------------------
# Reference study
# ------------------------------------------------------------------------------

class TwoVariables:
    def variables(self, topology):
        from misa_swing.space import Variable
        return [Variable("driver.out.wn", 1.0, 4.0, None, 0.01),
                Variable("wire.width_um", 0.4, 2.0, None, 0.01)]


def judged(chosen):
    found = []
    for topology, values in chosen:
        width = values["driver.out.wn"]
        result = outcome(0.05 * width, delay=200.0 + 100.0 / width)
        found.append(search.reference_outcome(result) if topology == "ref" else result)
    return found


def test_reference_has_a_study_of_its_own(tmp_path):
    result = search.search(TwoVariables(), judged, tmp_path, ["a", "b"], 8, 0, 4, seed=1,
                           batch=4, references=["ref"], reference_trials=4)
    optuna_points = [point for point in result.points if point.phase == "optuna"]
    reference_points = [point for point in result.points if point.phase == search.REFERENCE]
    assert len(optuna_points) == 8 and {point.topology for point in optuna_points} <= {"a", "b"}
    assert [point.label for point in reference_points] == [f"reference {n}" for n in range(4)]
    assert {point.topology for point in reference_points} == {"ref"}
    assert all(point.reference for point in reference_points)
    assert result.chosen is not None and not result.chosen.reference


def test_reference_study_resumes_to_its_total(tmp_path):
    search.search(TwoVariables(), judged, tmp_path, ["a"], 4, 0, 4, seed=1, batch=4,
                  references=["ref"], reference_trials=4)
    again = search.search(TwoVariables(), judged, tmp_path, ["a"], 4, 0, 4, seed=1, batch=4,
                          references=["ref"], reference_trials=8)
    assert len([point for point in again.points if point.phase == search.REFERENCE]) == 8
    assert [entry["phase"] for entry in again.resumes] == ["optuna", search.REFERENCE]


def test_known_point_matches_with_rounding_noise():
    assert search.point_key("grd_kick", {"driver.window.wn": 0.8200000000000001, "wire.metal": "Metal3"}) \
        == search.point_key("grd_kick", {"driver.window.wn": 0.82, "wire.metal": "Metal3"})
    assert search.point_key("grd_kick", {"driver.window.wn": 0.82}) \
        != search.point_key("grd_kick", {"driver.window.wn": 0.83})


def test_optuna_point_is_not_simulated_again_by_nsga2():
    known = search.Point("optuna 3", "optuna", "grd_kick", {"driver.window.wn": 0.8200000000000001},
                         outcome(0.2))
    asked = []

    def evaluate(chosen):
        asked.extend(chosen)
        return [outcome(0.3) for _ in chosen]

    found = search.known_or_evaluated([known], [("grd_kick", {"driver.window.wn": 0.82})], evaluate)
    assert asked == [] and found[0].objectives == (0.2, 300.0)


def test_report_gives_the_design_winner_from_the_root(tmp_path):
    assert size.shown_path(size.DESIGN_WINNER) == Path("design/winner.toml")
    assert size.shown_path(tmp_path / "winner.toml") == tmp_path / "winner.toml"


# ------------------------------------------------------------------------------
# Full verify of a final point
# ------------------------------------------------------------------------------

def verify_stubs(monkeypatch, delay):
    from misa_swing import aggregate, runner
    measured, _ = aggregate.measured_rows(aggregate.link_rows(), size.BENCHES)
    values = {row.figure: row.limit for row in measured}
    values["prbs.delay_ps"] = delay

    def prepare(bench, corner, candidates, folder, command, **options):
        return runner.Deck(bench, corner, Path(folder), list(candidates))

    def run(decks, parallel=None, progress=None, keep_going=False):
        outcomes = [[runner.Outcome({name: value for name, value in values.items()
                                     if name.startswith(deck.bench + ".")})] for deck in decks]
        return runner.Batch(decks, outcomes, simulations=len(decks), errors=[None] * len(decks))

    monkeypatch.setattr(runner, "prepare", prepare)
    monkeypatch.setattr(runner, "run", run)


@pytest.mark.parametrize("delay,passed", [(349.0, True), (351.0, False)])
def test_full_verify_judges_only_the_rows_its_benches_measure(tmp_path, monkeypatch, delay, passed):
    # the link rows hold the crosstalk, qcrit and drawn rows, which no verify bench measures
    from misa_swing import aggregate
    verify_stubs(monkeypatch, delay)
    space = load_space()
    sizes = space.candidate("grd_kick", space.hand_point("grd_kick"))
    found, note, _ = size.full_verify(sizes, tmp_path, "test", aggregate.link_rows())
    assert found is passed
    assert note == ("passes every binding row" if passed else "fails delay")
