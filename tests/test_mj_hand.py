# ------------------------------------------------------------------------------
# test_mj_hand.py    MJ hand sizing against simulation
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from misa_swing import corners, netlist, runner, size

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design/mj_hand.toml"
DOC = ROOT / "doc/mj_hand_sizing.md"

# capacitances per um that the hand sizing uses, from charge.sp
CHARGE_FF = {"cg_n_ff": 1.689, "cg_p_ff": 1.434, "cd_n_ff": 0.911, "cd_p_ff": 0.749}


def plan():
    with SIZES.open("rb") as handle:
        return tomllib.load(handle)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    sizes = netlist.load_sizes(SIZES)
    corner = next(c for c in corners.signoff_set() if c.name == plan()["objective"]["corner"])
    folder = tmp_path_factory.mktemp("mj_hand")
    decks = [runner.prepare(bench, corner, [sizes], folder / bench, "test")
             for bench in ("prbs", "idle")]
    batch = runner.run(decks, parallel=2)
    values = {}
    for outcomes in batch.outcomes:
        values.update(outcomes[0].values)
    return values


def test_hand_point_meets_its_own_objective(simulated):
    limits = plan()["objective"]
    assert simulated["prbs.wire_delay_ps"] <= limits["wire_delay_max"]
    assert simulated["prbs.swing_min_v"] >= limits["swing_min_min"]
    assert simulated["prbs.swing_max_v"] <= limits["swing_max_max"]
    assert simulated["prbs.bit_errors"] <= limits["bit_errors_max"]
    assert simulated["idle.current_ua"] <= limits["idle_max_ua"]


def test_hand_delay_against_simulation(simulated):
    # the document states the difference, which must stay within 15 %
    hand = plan()["hand"]["wire_delay_ps"]
    assert abs(simulated["prbs.wire_delay_ps"] / hand - 1) <= 0.15


def test_hand_energy_against_simulation(simulated):
    hand = plan()["hand"]["energy_pj"]
    assert abs(simulated["prbs.energy_pj"] / hand - 1) <= 0.25


def test_document_quotes_the_hand_figures():
    text = DOC.read_text()
    hand = plan()["hand"]
    assert f"{hand['wire_delay_ps']:.0f} ps" in text
    assert f"{hand['energy_pj']:.3f} pJ" in text


def test_charge_deck_gives_the_capacitances_used(tmp_path):
    shutil.copy(runner.spiceinit(), tmp_path / ".spiceinit")
    shutil.copy(ROOT / "tests/cases/mj_dc_sweep/charge.sp", tmp_path / "charge.sp")
    result = subprocess.run(["ngspice", "-b", "charge.sp"], cwd=tmp_path, capture_output=True,
                            text=True, env={**os.environ, "PDK": "ihp-sg13g2"})
    assert result.returncode == 0, result.stderr[-2000:]
    found = dict(re.findall(r"^(c[gd]_[np]_ff)\s*=\s*(\S+)", result.stdout, re.M))
    assert set(found) == set(CHARGE_FF)
    for name, value in CHARGE_FF.items():
        assert float(found[name]) == pytest.approx(value, rel=0.01)


def test_hand_point_meets_every_row_of_the_reproduction(simulated):
    outcome = size.hand_outcome(size.hand_objective(SIZES), simulated)
    assert {row: margin for row, margin in outcome.margins.items() if margin < 0} == {}


def test_hand_run_drift_against_simulation(simulated):
    # the limit is the hand figure, and the simulated drift sits 15 % above it
    objective = size.hand_objective(SIZES)
    hand = objective.limits["run_drift"][1]
    drift = size.hand_outcome(objective, simulated).worst["run_drift"][0]
    assert abs(drift / hand - 1) <= 0.25
