# ------------------------------------------------------------------------------
# test_reproduction.py    MJ reproduction: run-drift row and least energy
# ------------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from misa_swing import search, size
from misa_swing.space import load_space

ROOT = Path(__file__).resolve().parents[1]
HAND = ROOT / "design" / "mj_hand.toml"


def objective():
    return size.hand_objective(HAND)


def figures(drift=0.030, energy=0.064, **changes):
    # the long-run levels are placed so that the run drift comes out as given
    values = {"prbs.energy_pj": energy, "prbs.wire_delay_ps": 224.0, "prbs.swing_min_v": 0.41,
              "prbs.swing_max_v": 0.44, "prbs.bit_errors": 0.0, "idle.current_ua": 0.0074,
              "prbs.long_high_v": 0.81}
    values.update(changes)
    values["prbs.long_low_v"] = values["prbs.long_high_v"] - values["prbs.swing_min_v"] - drift
    return values


def point(label, values):
    return search.Point(label, "optuna", "mj", {}, size.hand_outcome(objective(), values))


# ------------------------------------------------------------------------------
# Run-drift row
# ------------------------------------------------------------------------------

def test_run_drift_limit_comes_from_the_hand_file():
    limit = tomllib.loads(HAND.read_text())["objective"]["run_drift_min"]
    assert objective().limits["run_drift"] == ("prbs.run_drift_v", limit, "min")


@pytest.mark.parametrize("offset, passed", [(+0.0005, True), (-0.0005, False)])
def test_run_drift_just_inside_and_outside(offset, passed):
    limit = objective().limits["run_drift"][1]
    outcome = size.hand_outcome(objective(), figures(drift=limit + offset))
    assert (outcome.margins["run_drift"] >= 0) is passed
    assert outcome.margins["run_drift"] == pytest.approx(offset, abs=1e-9)
    assert outcome.worst["run_drift"][0] == pytest.approx(limit + offset)
    others = {row: margin for row, margin in outcome.margins.items() if row != "run_drift"}
    assert all(margin >= 0 for margin in others.values())


def test_run_drift_counts_the_least_swing():
    # a wider least swing at the same long-run levels is less drift
    limit = objective().limits["run_drift"][1]
    values = figures(drift=limit + 0.002)
    values["prbs.swing_min_v"] += 0.004
    assert size.hand_outcome(objective(), values).margins["run_drift"] == pytest.approx(-0.002)


def test_run_drift_needs_the_long_run_levels():
    values = figures()
    del values["prbs.long_low_v"]
    with pytest.raises(size.SizeError, match="prbs.run_drift_v"):
        size.hand_outcome(objective(), values)


def test_objective_without_run_drift_is_refused(tmp_path):
    text = HAND.read_text()
    line = next(line for line in text.splitlines() if line.startswith("run_drift_min"))
    path = tmp_path / "hand.toml"
    path.write_text(text.replace(line + "\n", ""))
    with pytest.raises(size.SizeError, match="incomplete.*run_drift_min"):
        size.hand_objective(path)


# ------------------------------------------------------------------------------
# Least energy
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_energy_in_both_orders(order):
    candidates = [point("optuna 3", figures(energy=0.0641)), point("nsga2 1.2", figures(energy=0.0638))]
    points = [candidates[index] for index in order]
    assert all(candidate.passes for candidate in points)
    assert size.least_energy(points).label == "nsga2 1.2"
    assert search.winner(points, share=0.0).label == "nsga2 1.2"


def test_least_energy_passes_over_a_lower_point_short_of_drift():
    limit = objective().limits["run_drift"][1]
    short = point("optuna 5", figures(drift=limit - 0.001, energy=0.0630))
    held = point("optuna 6", figures(energy=0.0640))
    assert size.least_energy([short, held]).label == "optuna 6"


# ------------------------------------------------------------------------------
# Searched widths
# ------------------------------------------------------------------------------

def test_diode_nmos_is_held_at_the_hand_width():
    hand_space = size.HandSpace(load_space())
    names = [variable.name for variable in hand_space.variables("mj")]
    assert "driver.out.wn" not in names and "driver.out.wp" in names
    sizes = hand_space.candidate({"driver.out.wp": 1.7})
    assert sizes["driver"]["out"]["wn"] == hand_space.hand["driver.out.wn"]
    assert sizes["driver"]["out"]["wp"] == 1.7
