# ------------------------------------------------------------------------------
# test_dc_sweep.py    tests of the lv device DC sweeps
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from misa_swing import dcsweep, runner

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/mj_dc_sweep"
REPORT = ROOT / "runs/mj_dc_sweep/report.md"


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    corner = dcsweep.signoff_corners(["tt"])[0]
    return corner, dcsweep.run_corner(corner, tmp_path_factory.mktemp("tt"))


def run_case(folder, case, names):
    # a case deck run alone, with the named values it prints
    shutil.copy(runner.spiceinit(), folder / ".spiceinit")
    shutil.copy(CASES / case, folder / "deck.sp")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                         env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"},
                         timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    found = dict(re.findall(rf"^({'|'.join(names)}) = (\S+)$", run.stdout, re.M))
    assert len(found) == len(names), run.stdout
    return {name: float(value) for name, value in found.items()}


@pytest.fixture(scope="module")
def op_point(tmp_path_factory):
    return run_case(tmp_path_factory.mktemp("op_point"), "op_point.sp",
                   ("nmos_on_id", "pmos_follower_id"))


def sweep_file(path, lines=None):
    rows = lines or [f" {index * dcsweep.STEP:.8e}  {1e-6:.8e}" for index in range(dcsweep.POINTS)]
    path.write_text("\n".join([" v-sweep         id", *rows]) + "\n")
    return path


# ------------------------------------------------------------------------------
# Sweep against single operating points
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sweep, volts, printed", [
    ("nmos_on", 0.6, "nmos_on_id"),
    ("pmos_follower", 0.7, "pmos_follower_id"),
])
def test_sweep_matches_op_point(tt, op_point, sweep, volts, printed):
    _, sweeps = tt
    swept = dcsweep.value_at(sweeps[sweep], "id", volts)
    assert op_point[printed] > 1e-6
    assert swept == pytest.approx(op_point[printed], rel=0.02)


# ------------------------------------------------------------------------------
# Parser and crossings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bad, message", [
    (" 6.00000000e-01  twelve", "garbled line"),
    (" 6.00000000e-01", "1 values where 2"),
    (" 6.00000000e-01  nan", "not finite"),
])
def test_garbled_line_fails(tmp_path, bad, message):
    path = sweep_file(tmp_path / "nmos_on.dat")
    lines = path.read_text().splitlines()
    lines[121] = bad
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(dcsweep.SweepError, match=message):
        dcsweep.read_sweep(path, ("id",))


def test_short_sweep_fails(tmp_path):
    rows = [f" {index * dcsweep.STEP:.8e}  1e-6" for index in range(dcsweep.POINTS - 1)]
    with pytest.raises(dcsweep.SweepError, match="240 points where 241"):
        dcsweep.read_sweep(sweep_file(tmp_path / "nmos_on.dat", rows), ("id",))


def test_missing_file_fails(tmp_path):
    with pytest.raises(dcsweep.SweepError, match="nmos_on.dat is missing"):
        dcsweep.read_sweep(tmp_path / "nmos_on.dat", ("id",))


def test_level_not_reached():
    volts = np.linspace(0, 1.2, 241)
    for amps in (np.full(241, 1e-6), np.full(241, 1e-9)):
        assert dcsweep.crossing(volts, amps, 100e-9) is None
    assert dcsweep.held(None) == "not reached"


def test_crossing_in_both_directions():
    volts = np.linspace(0, 1.2, 241)
    amps = 10 ** (-4 - 5 * volts ** 1.3)
    forward = dcsweep.crossing(volts, amps, 100e-9)
    assert dcsweep.crossing(volts[::-1], amps[::-1], 100e-9) == forward
    assert dcsweep.crossing(1.2 - volts, amps, 100e-9) == pytest.approx(1.2 - forward, abs=1e-12)
    assert forward == pytest.approx((3 / 5) ** (1 / 1.3), abs=1e-3)

    # one decade across one step puts the level at its middle
    assert dcsweep.crossing([0.6, 0.5], [1e-8, 1e-6], 1e-7) == pytest.approx(0.55)


def test_failing_run_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(dcsweep.DECK.read_text().replace(".control", "Q1 vdd nowhere\n.control", 1))
    corner = dcsweep.signoff_corners(["tt"])[0]
    with pytest.raises(dcsweep.SweepError, match="ngspice at corner tt failed"):
        dcsweep.run_corner(corner, tmp_path / "run", deck)


def test_bad_arguments_exit_2(capsys):
    with pytest.raises(SystemExit) as stop:
        dcsweep.main(["--corner"])
    assert stop.value.code == 2
    assert "usage: python -m misa_swing.dcsweep" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Committed report
# ------------------------------------------------------------------------------

def test_committed_report_is_current(tt):
    corner, sweeps = tt
    text = REPORT.read_text()
    assert text.startswith("<!-- generated by: python -m misa_swing.dcsweep")
    rows = dcsweep.on_rows(sweeps)
    rows += [dcsweep.follower_row(name, corner, sweeps) for name in dcsweep.FOLLOWER_POINTS]
    rows += dcsweep.sub_rows("nmos_sub", corner, sweeps) + dcsweep.sub_rows("pmos_sub", corner, sweeps)
    lines = text.splitlines()
    for row in rows:
        assert row in lines
    assert str(corner.library) not in text


# ------------------------------------------------------------------------------
# Held levels against a loaded follower
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def loaded(tmp_path_factory):
    return run_case(tmp_path_factory.mktemp("held_level"), "held_level.sp",
                   ("held_high_v", "held_low_v"))


@pytest.mark.parametrize("sweep, name", [
    ("nmos_follower", "held_high_v"),
    ("pmos_follower", "held_low_v"),
])
def test_held_level_matches_a_loaded_follower(tt, loaded, sweep, name):
    _, sweeps = tt
    level = dcsweep.crossing(sweeps[sweep].volts, sweeps[sweep].currents["id"], 100e-9)
    assert level == pytest.approx(loaded[name], abs=0.005)
