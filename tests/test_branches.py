# ------------------------------------------------------------------------------
# test_branches.py    energy per bit by supply branch
# ------------------------------------------------------------------------------

import copy
from pathlib import Path

import numpy as np
import pytest

from misa_swing import benches, branches, corners, netlist, prbs

ROOT = Path(__file__).resolve().parents[1]

STEP = 5e-12
VDD  = 1.2


def rendered(sizes_file):
    sizes = netlist.load_sizes(ROOT / sizes_file)
    return sizes, netlist.render("swing_drv", sizes, "test")


def on_net(text, node):
    found = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and node in words[1:5]:
            found.add(words[0])
    return found


def tt():
    return next(corner for corner in corners.signoff_set() if corner.name == "tt")


# ------------------------------------------------------------------------------
# Cell rewrite
# ------------------------------------------------------------------------------

def test_grd_kick_branches_take_exactly_the_named_devices():
    _, text = rendered("design/grd_kick.toml")
    split = branches.split_driver(text, "grd_kick")
    assert on_net(split.text, "vdd_kick") == {"XMPKK"}
    assert on_net(split.text, "vdd_hold") == {"XMPS", "XMPK"}
    assert "XMPKK" not in on_net(split.text, "vdd")
    assert {"XMP1", "XMPG1", "XMPW2"} <= on_net(split.text, "vdd")
    assert ".subckt swing_drv din wire vdd vss vdd_kick vdd_hold" in split.text.splitlines()

    # every other line is left as rendered
    before, after = text.splitlines(), split.text.splitlines()
    changed = {line.split()[0] for old, line in zip(before, after) if old != line}
    assert changed == {".subckt", "XMPKK", "XMPS", "XMPK"}


def test_fullswing_output_is_its_own_branch():
    _, text = rendered("design/fullswing.toml")
    split = branches.split_driver(text, "fullswing")
    assert on_net(split.text, "vdd_output") == {"XMP2"}
    assert on_net(split.text, "vdd") == {"XMP1"}
    assert split.devices == {"output": ["XMP2"], "logic": ["XMP1"]}


def test_topology_without_a_map_is_refused():
    _, text = rendered("design/fullswing.toml")
    with pytest.raises(branches.BranchError, match="'crossbar' has no branch map"):
        branches.split_driver(text, "crossbar")


def test_missing_instance_is_refused(monkeypatch):
    _, text = rendered("design/grd_kick.toml")
    monkeypatch.setitem(branches.BRANCHES, "grd_kick", {"kick": ("XMPKK", "XMPKX")})
    with pytest.raises(branches.BranchError, match="no instance XMPKX"):
        branches.split_driver(text, "grd_kick")


def test_named_device_off_vdd_is_refused(monkeypatch):
    _, text = rendered("design/grd_kick.toml")
    monkeypatch.setitem(branches.BRANCHES, "grd_kick", {"pull": ("XMND",)})
    with pytest.raises(branches.BranchError, match="XMND of branch pull has no terminal on vdd"):
        branches.split_driver(text, "grd_kick")


def test_unknown_line_is_refused():
    _, text = rendered("design/fullswing.toml")
    text = text.replace(".ends swing_drv", "Rtie vdd din_b 1k\n.ends swing_drv")
    with pytest.raises(branches.BranchError, match="'Rtie vdd din_b 1k' is not a kit device"):
        branches.split_driver(text, "fullswing")


def test_deck_without_the_receiver_line_is_refused():
    form = benches.ToolForm(setup=[], candidates=[{}])
    text = benches.render("prbs", "test", form, search=True)
    edited = branches.branch_deck(text, "fullswing", "deck")
    assert "Xdrv  din     wire    vdd 0 vdd_output swing_drv" in edited
    with pytest.raises(branches.BranchError, match="0 lines match"):
        branches.branch_deck(text.replace("Xrx ", "Xrx2 "), "fullswing", "deck")


# ------------------------------------------------------------------------------
# Energy window against a hand figure
# ------------------------------------------------------------------------------

def square(bits, delay):
    stop = (prbs.START_NS + len(bits) + 5) * 1e-9
    time = np.arange(0.0, stop, STEP)
    points = prbs.pwl(bits)
    times = np.array([t for t, _ in points]) * 1e-9 + delay
    levels = np.array([level for _, level in points], dtype=float)
    return time, VDD * np.interp(time, times, levels)


def pulse(time, start_ns, amps):
    # 1 ns of current with 10 ps ramps
    edges = np.array([start_ns, start_ns + 0.01, start_ns + 1.0, start_ns + 1.01]) * 1e-9
    return np.interp(time, edges, [0, -amps, -amps, 0])


def test_branch_energies_against_hand_figures():
    bits = prbs.pattern()
    time, din = square(bits, 30e-12)
    _, dout = square(bits, 230e-12)
    _, wire = square(bits, 130e-12)
    supply = np.full_like(time, VDD)
    waves = {"time": time, "din": din, "dout": dout, "wire_in": 0.4 + wire / 3,
             "i_vdd": np.zeros_like(time), "vdd": supply,
             "i_logic": np.full_like(time, -20e-6), "v_logic": supply,
             "i_kick": np.full_like(time, -50e-6), "v_kick": supply,
             # a pulse in the preamble lies outside the compared bits
             "i_hold": np.full_like(time, -10e-6) + pulse(time, 5.0, 1e-3), "v_hold": supply,
             "i_receiver": pulse(time, 100.0, 1e-3), "v_receiver": supply / 2}

    energies = branches.branch_energies(waves, branches.all_branches("grd_kick"))
    assert energies["kick"] == pytest.approx(50e-6 * VDD * 1e-9 * 1e12, rel=1e-6)
    assert energies["hold"] == pytest.approx(10e-6 * VDD * 1e-9 * 1e12, rel=1e-6)
    assert energies["logic"] == pytest.approx(20e-6 * VDD * 1e-9 * 1e12, rel=1e-6)
    # 1 mA from 0.6 V for 1 ns, shared over the compared bits
    assert energies["receiver"] == pytest.approx(1e-3 * 0.6 * 1e-9 / prbs.COMPARED * 1e12, rel=1e-6)

    del waves["v_hold"]
    with pytest.raises(branches.BranchError, match="no v_hold"):
        branches.branch_energies(waves, branches.all_branches("grd_kick"))


# ------------------------------------------------------------------------------
# Real run against the normal bench
# ------------------------------------------------------------------------------

def test_branches_sum_to_the_bench_energy(tmp_path):
    sizes = netlist.load_sizes(ROOT / "design/fullswing.toml")
    result = branches.measure(copy.deepcopy(sizes), tt(), tmp_path, "test", jobs=2, search=True)
    assert result.bench["prbs.bit_errors"] == 0 and result.split["prbs.bit_errors"] == 0
    assert all(result.energies[branch] > 0 for branch in ("output", "logic", "receiver"))
    assert abs(result.difference) < 2

    text = branches.report(result, sizes, "design/fullswing.toml", "test", "test", "abc1234")
    assert text.startswith("<!-- generated by: test -- do not edit -->")
    assert "| driver logic | Vdd | XMP1 |" in text
