# ------------------------------------------------------------------------------
# test_size.py    tests of misa-swing size's objective, report and files
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from misa_swing import netlist, search, size
from misa_swing.space import load_space

ROOT = Path(__file__).resolve().parents[1]
HAND = ROOT / "design" / "mj_hand.toml"


def figures(**changes):
    values = {"prbs.energy_pj": 0.055, "prbs.wire_delay_ps": 204.0, "prbs.swing_min_v": 0.45,
              "prbs.swing_max_v": 0.55, "prbs.bit_errors": 0.0, "idle.current_ua": 0.01,
              "prbs.long_high_v": 0.8, "prbs.long_low_v": 0.3}
    values.update(changes)
    return values


def test_hand_objective_of_the_mj_file():
    objective = size.hand_objective(HAND)
    assert objective.corner == "tt"
    assert objective.limits["wire_delay"] == ("prbs.wire_delay_ps", 230.0, "max")
    assert objective.limits["swing_min"] == ("prbs.swing_min_v", 0.40, "min")
    assert (objective.widths, objective.delay) == (0.25, 0.15)


@pytest.mark.parametrize("text, message", [
    ("[objective]\ncorner = 'tt'\n", "incomplete"),
    ("not toml [", "cannot be read"),
])
def test_garbled_hand_objective_fails(tmp_path, text, message):
    path = tmp_path / "hand.toml"
    path.write_text(text)
    with pytest.raises(size.SizeError, match=message):
        size.hand_objective(path)
    with pytest.raises(size.SizeError, match="not found"):
        size.hand_objective(tmp_path / "none.toml")


@pytest.mark.parametrize("figure, value, row, passed", [
    ("prbs.wire_delay_ps", 229.9, "wire_delay", True),
    ("prbs.wire_delay_ps", 230.1, "wire_delay", False),
    ("prbs.swing_min_v", 0.401, "swing_min", True),
    ("prbs.swing_min_v", 0.399, "swing_min", False),
    ("prbs.swing_max_v", 0.601, "swing_max", False),
    ("prbs.bit_errors", 1.0, "bit_errors", False),
    ("idle.current_ua", 1.01, "idle_current", False),
])
def test_hand_outcome_limits(figure, value, row, passed):
    outcome = size.hand_outcome(size.hand_objective(HAND), figures(**{figure: value}))
    assert (outcome.margins[row] >= 0) is passed
    assert outcome.worst[row] == (value, "tt")
    assert outcome.objectives == (0.055, 204.0 if figure != "prbs.wire_delay_ps" else value)


def test_hand_outcome_with_a_missing_figure_fails():
    values = figures()
    del values["idle.current_ua"]
    with pytest.raises(size.SizeError, match="idle.current_ua"):
        size.hand_outcome(size.hand_objective(HAND), values)


def test_reproduction_lines_miss_past_the_tolerance():
    objective = size.hand_objective(HAND)
    hand = {"driver.boost.wn": 1.1, "driver.boost.wp": 2.2}
    found = search.Point("p", "optuna", "mj", {"driver.boost.wn": 1.1 * 1.24,
                                               "driver.boost.wp": 2.2 * 1.26},
                         search.Outcome((0.05, 204.0 * 1.14), {}, {}))
    lines, landed = size.reproduction_lines(objective, hand, found)
    assert not landed
    assert "| driver.boost.wn | 1.1 | 1.364 | +24.0% | 25% | within |" in lines
    assert "| driver.boost.wp | 2.2 | 2.772 | +26.0% | 25% | MISS |" in lines
    assert any(line.startswith("| wire delay ps | 204 |") and "within" in line for line in lines)


def test_hand_space_searches_the_boost_and_diode_only():
    hand_space = size.HandSpace(load_space())
    names = [variable.name for variable in hand_space.variables("mj")]
    assert names == list(size.REPRODUCED)
    sizes = hand_space.candidate({"driver.boost.wn": 1.5})
    assert sizes["driver"]["boost"]["wn"] == 1.5
    assert sizes["driver"]["out"]["wn"] == netlist.load_sizes(HAND)["driver"]["out"]["wn"]


def test_winner_file_round_trips(tmp_path):
    space = load_space()
    sizes = space.candidate("ddc", space.hand_point("ddc"))
    path = tmp_path / "winner.toml"
    size.write_sizes(sizes, path, "test")
    again = netlist.load_sizes(path)
    for table in ("driver", "receiver", "wire"):
        assert again[table] == sizes[table]
    assert again["source"]["chosen_by"] == "test"


def test_timing_draws_start_at_the_hand_points():
    space = load_space()
    chosen = size.timing_draws(space, ["ddc", "mj"], 5, seed=1)
    assert chosen[0] == ("ddc", space.hand_point("ddc"))
    assert chosen[1] == ("mj", space.hand_point("mj"))
    assert [topology for topology, _ in chosen] == ["ddc", "mj", "ddc", "mj", "ddc"]
    for topology, values in chosen:
        space.candidate(topology, values)
    assert size.timing_draws(space, ["ddc", "mj"], 5, seed=1) == chosen


def test_report_names_the_least_violating_points():
    point = search.Point("optuna 3", "optuna", "ddc", {"driver.out.wn": 16.0},
                         search.Outcome((0.1, math.inf), {"delay": -20.0}, {"delay": 350.0},
                                        False, "ss_cold: prbs: no edge at dout",
                                        {"delay": (math.inf, "ss_cold")}))
    result = search.Result([point], [], "ddc", None, [], {"ddc": point})
    text = size.report({"name": "case", "items": [("Command", "`test`")]}, result)
    assert "### ddc: point optuna 3" in text
    assert "it violates switching, delay." in text
    assert "| delay | no edge | ss_cold | 350 | -20 (violated) |" in text
    assert size.failure_message({"ddc": point}) == "ddc: point optuna 3 violates switching, delay"
    close = search.Point("timing 2", "timing", "grd_kick", {},
                         search.Outcome((0.2, 333.0), {"delay": 17.0, "data_rate": 0.0},
                                        {"delay": 350.0, "data_rate": 1.0}))
    assert size.failure_message({"grd_kick": close}) == \
        "grd_kick: point timing 2 meets every row but is within 5% of delay"


@pytest.mark.parametrize("bench", ["prbs", "hold", "psrr"])
def test_verify_decks_take_the_maximum_step(bench):
    from misa_swing import benches
    deck = benches.render(bench, "test", benches.ToolForm(setup=[]))
    tran = [line for line in deck.splitlines() if line.startswith("tran ")]
    assert tran and all(line.endswith(f"n 0 {benches.MAX_STEP_PS}p") for line in tran)
