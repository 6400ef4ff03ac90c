# ------------------------------------------------------------------------------
# test_levels.py    tests of the held-level study
# ------------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from misa_swing import levels, runner

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/grd_levels"

ATTEMPT_BODY = """\
* broken attempt    {what}
Vdd_high vdd_high 0 {{vdd}}
Rload    vdd_high 0 1meg

.control
op
echo "misa: candidate = 0"
{lines}
echo "misa: done = 1"
.endc

.end
"""


@pytest.fixture(scope="module")
def tt():
    return levels.signoff_corners(["tt"])


def nominal_run(scheme, corner_list, work):
    results, _ = levels.simulate(scheme, corner_list, work, "test", supplies=(levels.NOMINAL,))
    return results[(corner_list[0].name, levels.NOMINAL)]


def broken_deck(path, what, lines):
    path.write_text(ATTEMPT_BODY.format(what=what, lines="\n".join(lines)))
    return path


def planted(high, low, names=levels.CORNERS):
    results = {}
    for name in names:
        for vdd in levels.SUPPLIES:
            results[(name, vdd)] = {"wire_high_v": high, "wire_low_v": low,
                                    "current_high_ua": 0.1, "current_low_ua": 0.01}
    return results


# ------------------------------------------------------------------------------
# Load line of attempt3
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def load_line(tmp_path_factory, tt):
    folder = tmp_path_factory.mktemp("loadline")
    shutil.copy(runner.spiceinit(), folder / ".spiceinit")
    (folder / "deck.sp").write_text(levels.corner_deck((CASES / "loadline.sp").read_text(), tt[0]))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                         env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert not runner.ERROR.search(log), log

    lines = (folder / "loadline.dat").read_text().splitlines()
    assert lines[0].split() == ["v-sweep", "keeper_a", "clamp_a"]
    table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    assert table.shape == (1201, 3)
    assert np.all(np.isfinite(table))
    return table[:, 0], table[:, 1], table[:, 2]


@pytest.fixture(scope="module")
def attempt3_high(tmp_path_factory, tt):
    scheme = levels.attempt_scheme(CASES / "attempt3.sp")
    return nominal_run(scheme, tt, tmp_path_factory.mktemp("attempt3"))["wire_high_v"]


def balance(volts, keeper, clamp):
    difference = keeper - clamp
    assert np.all(np.diff(difference) < 0), "the keeper and clamp currents cross more than once"
    return float(np.interp(0.0, -difference, volts))


def test_load_line_gives_the_held_level(load_line, attempt3_high):
    volts, keeper, clamp = load_line
    level = balance(volts, keeper, clamp)
    difference = abs(level - attempt3_high)
    # Half the keeper current moves the level by about 27 mV at tt, so the
    # bound is 10 mV rather than 30 mV to catch a factor of 2.
    assert difference <= 0.010, (f"load line {level:.4f} V, operating point {attempt3_high:.4f} V, "
                                 f"difference {difference * 1e3:.2f} mV")

    halved = balance(volts, keeper / 2, clamp)
    assert abs(halved - attempt3_high) > 0.010, (
        f"half the keeper current gives {halved:.4f} V, {abs(halved - attempt3_high) * 1e3:.2f} mV "
        f"from the operating point, against {difference * 1e3:.2f} mV at nominal")


# ------------------------------------------------------------------------------
# Pass rule
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("swing, inside", [
    (0.34, False), (0.66, False),
    (0.3675, True), (0.6175, True),
    (0.3674, False), (0.6176, False),
])
def test_swing_window(swing, inside):
    assert levels.in_window(swing) is inside

    results = planted(0.55, 0.05)
    for vdd in levels.SUPPLIES:
        results[("ss_hot", vdd)]["wire_high_v"] = 0.05 + swing
    rows = levels.summarise(results, full=False)
    reasons = levels.failures(rows, full=False)
    if inside:
        assert reasons == []
        assert levels.verdict(reasons) == "scheme passes"
    else:
        assert len(reasons) == 1
        assert reasons[0].startswith("held swing outside 0.3675 to 0.6175 V at ss_hot")
        assert levels.verdict(reasons).startswith("scheme fails: held swing")


@pytest.mark.parametrize("points, coefficient, vdd, level", [
    ({1.1: (0.47, 0.0), 1.2: (0.50, 0.0), 1.3: (0.51, 0.0)}, 0.3, 1.1, "high"),
    ({1.1: (0.49, 0.0), 1.2: (0.50, 0.0), 1.3: (0.54, 0.0)}, 0.4, 1.3, "high"),
    ({1.1: (0.48, 0.10), 1.2: (0.50, 0.10), 1.3: (0.50, 0.15)}, 0.5, 1.3, "low"),
    ({1.1: (0.50, 0.05), 1.2: (0.50, 0.10), 1.3: (0.56, 0.10)}, 0.6, 1.3, "high"),
    ({1.1: (0.50, 0.03), 1.2: (0.50, 0.10), 1.3: (0.56, 0.10)}, 0.7, 1.1, "low"),
])
def test_coefficient_takes_the_larger_change(points, coefficient, vdd, level):
    value, at_vdd, at_level = levels.supply_coefficient(points)
    assert value == pytest.approx(coefficient)
    assert (at_vdd, at_level) == (vdd, level)


def test_coefficient_rule():
    results = planted(0.55, 0.05)
    results[("sf_cold", 1.3)]["wire_high_v"] = 0.55 + 0.031
    reasons = levels.failures(levels.summarise(results, full=False), full=False)
    assert reasons == ["supply coefficient above 0.3 at sf_cold (0.310)"]


def test_idle_rule_reads_ff_hot():
    results = planted(0.55, 0.05)
    results[("tt", 1.2)]["current_low_ua"] = 5.0
    assert levels.failures(levels.summarise(results, full=False), full=False) == []
    results[("ff_hot", 1.2)]["current_low_ua"] = 1.01
    reasons = levels.failures(levels.summarise(results, full=False), full=False)
    assert reasons == ["idle current 1.0100 uA at ff_hot above 1 uA"]


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_corner(first, second):
    rows = [SimpleNamespace(corner="ss_cold", idle_ua=first),
            SimpleNamespace(corner="ff_hot", idle_ua=second)]
    larger = "ss_cold" if first > second else "ff_hot"
    smaller = "ff_hot" if first > second else "ss_cold"
    assert levels.worst(rows, "idle_ua", "max") == (max(first, second), larger)
    assert levels.worst(rows, "idle_ua", "min") == (min(first, second), smaller)


def test_worst_tie_goes_to_the_first_corner():
    rows = [SimpleNamespace(corner=name, swing_v=0.5) for name in ("tt", "ss_cold", "ff_hot")]
    assert levels.worst(rows, "swing_v", "max") == (0.5, "tt")
    assert levels.worst(rows, "swing_v", "min") == (0.5, "tt")


# ------------------------------------------------------------------------------
# Cell nodes
# ------------------------------------------------------------------------------

def test_internal_nodes_follow_the_netlist():
    text = "\n".join([
        "* cell",
        ".subckt swing_drv din wire vdd vss",
        "XM1 din_b din vss vss sg13_lv_nmos w=1u l=0.13u ng=1",
        "XM2 boost_gate din_b",
        "+ vss vss sg13_lv_nmos w=1u l=0.13u ng=1",
        "R1 boost_gate wire 1k",
        ".ends swing_drv",
    ])
    assert levels.internal_nodes(text, "swing_drv") == ["din_b", "boost_gate"]
    with pytest.raises(levels.LevelsError, match="no subcircuit swing_rx"):
        levels.internal_nodes(text, "swing_rx")
    with pytest.raises(levels.LevelsError, match="cannot read the nodes"):
        levels.internal_nodes(text.replace("R1 ", "Q1 "), "swing_drv")


@pytest.fixture(scope="module")
def link(tmp_path_factory, tt):
    scheme = levels.link_scheme(ROOT / "design/grd.toml", "test")
    return scheme, nominal_run(scheme, tt, tmp_path_factory.mktemp("link"))


def test_link_prints_every_internal_node(link):
    scheme, values = link
    assert "bg" in scheme.nodes["drv"]
    for part, nodes in scheme.nodes.items():
        for node in nodes:
            for state in levels.STATES:
                assert math.isfinite(values[f"{part}_{node}_v_{state}"])
    assert values["dout_v_h"] > 0.6 > values["dout_v_l"]


@pytest.fixture(scope="module")
def kick_link(tmp_path_factory, tt):
    scheme = levels.link_scheme(ROOT / "design/grd_kick.toml", "test")
    return scheme, nominal_run(scheme, tt, tmp_path_factory.mktemp("kick_link"))


def test_kick_link_prints_its_gates_and_dq(kick_link):
    scheme, values = kick_link
    assert {"kg", "cg"} <= set(scheme.nodes["drv"])
    assert "bg" not in scheme.nodes["drv"]
    assert {"sb", "rb", "dq", "vb"} <= set(scheme.nodes["rx"])
    for node in ("kg", "cg"):
        for state in levels.STATES:
            assert math.isfinite(values[f"drv_{node}_v_{state}"])

    # kick off and clamp switch open in both held states
    assert values["drv_kg_v_h"] > 1.1 and values["drv_kg_v_l"] > 1.1
    assert values["drv_cg_v_h"] < 0.1 and values["drv_cg_v_l"] < 0.1

    # dq follows dout
    assert values["dout_v_h"] > 0.6 > values["dout_v_l"]
    assert values["rx_dq_v_h"] > 0.6 > values["rx_dq_v_l"]


# ------------------------------------------------------------------------------
# A study that cannot run fails
# ------------------------------------------------------------------------------

def test_node_that_cannot_be_printed_stops_the_run(tmp_path, tt, link):
    scheme, _ = link
    scheme = levels.Scheme(**{**vars(scheme)})
    scheme.figures = scheme.figures + [("drv_nowhere_v_h", "v(xdrvh.nowhere)")]
    scheme.printed = tuple(name for name, _ in scheme.figures)
    with pytest.raises(runner.RunError, match="ngspice reports"):
        nominal_run(scheme, tt, tmp_path / "work")


def test_missing_figure_fails(tmp_path, tt):
    deck = broken_deck(tmp_path / "three.sp", "prints three figures", [
        'echo "misa: wire_high_v = 0.5"',
        'echo "misa: wire_low_v = 0"',
        'echo "misa: current_high_ua = 0.1"',
    ])
    scheme = levels.attempt_scheme(deck)
    with pytest.raises(runner.RunError, match="printed no current_low_ua"):
        nominal_run(scheme, tt, tmp_path / "work")


def test_garbled_figure_fails(tmp_path, tt):
    deck = broken_deck(tmp_path / "garbled.sp", "prints a word", [
        'echo "misa: wire_high_v = 0.5"',
        'echo "misa: wire_low_v = twelve"',
        'echo "misa: current_high_ua = 0.1"',
        'echo "misa: current_low_ua = 0.01"',
    ])
    scheme = levels.attempt_scheme(deck)
    with pytest.raises(runner.RunError, match="unparsable value .*twelve"):
        nominal_run(scheme, tt, tmp_path / "work")


def test_missing_deck_fails(tmp_path, capsys):
    missing = tmp_path / "attempt9.sp"
    with pytest.raises(levels.LevelsError, match="not found"):
        levels.attempt_scheme(missing)
    assert levels.main(["--deck", str(missing), "--name", "missing_deck"]) == 2
    assert "not found" in capsys.readouterr().err
    assert not (levels.RUNS / "missing_deck").exists()


@pytest.mark.parametrize("line, message", [
    (".lib cornerMOSlv.lib mos_tt", "set by the corner"),
    (".temp 27", "set by the corner"),
    (".param vdd=1.2", "set by the corner"),
])
def test_deck_with_corner_lines_fails(tmp_path, line, message):
    deck = tmp_path / "attempt.sp"
    deck.write_text((CASES / "attempt1.sp").read_text().replace("* supplies", f"{line}\n* supplies"))
    with pytest.raises(levels.LevelsError, match=message):
        levels.attempt_scheme(deck)


def test_missing_corner_fails():
    results = planted(0.55, 0.05)
    del results[("ff_hot", 1.3)]
    with pytest.raises(levels.LevelsError, match="no operating point at corner ff_hot, 1.3 V"):
        levels.summarise(results, full=False)


def test_non_finite_figure_fails():
    results = planted(0.55, 0.05)
    results[("tt", 1.1)]["wire_low_v"] = math.nan
    with pytest.raises(levels.LevelsError, match="wire_low_v is not finite"):
        levels.summarise(results, full=False)


# ------------------------------------------------------------------------------
# Starting guesses
# ------------------------------------------------------------------------------

def test_wrong_start_reverses_both_latches():
    scheme = levels.link_scheme(ROOT / "design/grd.toml", "test", "wrong")
    line, = levels.start_lines(scheme, 1.2)
    guesses = dict(item.split("=") for item in line.removeprefix(".nodeset ").split())
    assert guesses == {"v(xrxh.sb)": "1.2", "v(xrxh.rb)": "0", "v(dout_h)": "0",
                       "v(xrxl.sb)": "0", "v(xrxl.rb)": "1.2", "v(dout_l)": "1.2"}


def test_armed_start_reverses_the_latch_and_dq():
    scheme = levels.link_scheme(ROOT / "design/grd_kick.toml", "test", "wrong")
    line, = levels.start_lines(scheme, 1.2)
    guesses = dict(item.split("=") for item in line.removeprefix(".nodeset ").split())
    assert guesses == {"v(xrxh.sb)": "1.2", "v(xrxh.rb)": "0", "v(xrxh.dq)": "0", "v(dout_h)": "0",
                       "v(xrxl.sb)": "0", "v(xrxl.rb)": "1.2", "v(xrxl.dq)": "1.2",
                       "v(dout_l)": "1.2"}

    scheme = levels.link_scheme(ROOT / "design/grd_kick.toml", "test", "mid")
    line, = levels.start_lines(scheme, 1.2)
    assert line.count("=0.6") == 6


def test_armed_state_node_missing_from_the_template_fails(monkeypatch):
    scheme = levels.link_scheme(ROOT / "design/grd_kick.toml", "test", "wrong")
    monkeypatch.setitem(levels.STATE_NODES, "armed", {"sb": 0, "rb": 1, "dqb": 1})
    with pytest.raises(levels.LevelsError, match="has no node dqb"):
        levels.start_lines(scheme, 1.2)


def test_mid_start_and_free_start():
    scheme = levels.link_scheme(ROOT / "design/grd.toml", "test", "mid")
    line, = levels.start_lines(scheme, 1.2)
    assert line.count("=0.6") == 4
    assert levels.start_lines(levels.link_scheme(ROOT / "design/grd.toml", "test"), 1.2) == []


def test_inverter_start_follows_its_template():
    scheme = levels.link_scheme(ROOT / "design/first_link.toml", "test", "wrong")
    line, = levels.start_lines(scheme, 1.2)
    guesses = dict(item.split("=") for item in line.removeprefix(".nodeset ").split())
    assert guesses == {"v(xrxh.sense)": "1.2", "v(dout_h)": "0",
                       "v(xrxl.sense)": "0", "v(dout_l)": "1.2"}


def test_start_needs_state_nodes(monkeypatch):
    scheme = levels.link_scheme(ROOT / "design/grd.toml", "test", "wrong")
    monkeypatch.delitem(levels.STATE_NODES, "tracking")
    with pytest.raises(levels.LevelsError, match="names no state nodes"):
        levels.start_lines(scheme, 1.2)
    with pytest.raises(levels.LevelsError, match="start"):
        levels.link_scheme(ROOT / "design/grd.toml", "test", "nokit")


def test_state_node_missing_from_the_template_fails(monkeypatch):
    # a listed node that the rendered receiver lacks would be a silent nodeset
    scheme = levels.link_scheme(ROOT / "design/grd.toml", "test", "mid")
    monkeypatch.setitem(levels.STATE_NODES, "tracking", {"sb": 0, "latch": 1})
    with pytest.raises(levels.LevelsError, match="has no node latch"):
        levels.start_lines(scheme, 1.2)


def test_simulator_option_reaches_every_deck():
    scheme = levels.link_scheme(ROOT / "design/grd_kick.toml", "test", "wrong")
    scheme.options = levels.simulator_options(["pivtol=1e-18"])
    corner = levels.signoff_corners()[0]
    assert ".option pivtol=1e-18" in levels.render_link(scheme, corner, "test").splitlines()


@pytest.mark.parametrize("text", ["pivtol", "pivtol=small", "method=gear", "pivtol=1e-18; .end"])
def test_garbled_simulator_option_fails(text):
    with pytest.raises(levels.LevelsError, match="NAME=NUMBER"):
        levels.simulator_options([text])
