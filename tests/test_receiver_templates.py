# ------------------------------------------------------------------------------
# test_receiver_templates.py    receiver topologies rendered and checked
# ------------------------------------------------------------------------------

import copy
import re
import subprocess
from pathlib import Path

import pytest

from misa_swing import netlist

ROOT = Path(__file__).resolve().parents[1]
SIZES = {"inverter": "design/first_link.toml", "tracking": "design/grd.toml", "armed": "design/grd_kick.toml"}


def sizes_of(topology):
    return netlist.load_sizes(ROOT / SIZES[topology])


def test_every_receiver_has_a_sizes_file():
    assert set(SIZES) == set(netlist.RECEIVERS)


@pytest.mark.parametrize("topology", netlist.RECEIVERS)
def test_receiver_ports(topology):
    text = netlist.render("swing_rx", sizes_of(topology), "test")
    line = next(line for line in text.splitlines() if line.startswith(".subckt swing_rx"))
    assert line.split()[2:] == ["wire_in", "dout", "vdd", "vss"]


@pytest.mark.parametrize("topology", netlist.RECEIVERS)
def test_every_receiver_size_reaches_the_parametric_netlist(topology):
    sizes = sizes_of(topology)
    text = netlist.render("swing_rx", sizes, "test", parametric=True)
    used = set(re.findall(r"\{(receiver_[a-z0-9_]+)(?:\*1e-6)?\}", text))
    assert used == {name for name in netlist.size_parameters(sizes) if name.startswith("receiver_")}


def test_tracking_receiver_has_unique_devices_and_no_multiplier():
    text = netlist.render("swing_rx", sizes_of("tracking"), "test")
    devices = [line.split()[0] for line in text.splitlines() if line.startswith("XM")]
    assert len(devices) == len(set(devices))
    assert not re.search(r"\bm\s*=", text)


def test_replica_copies_the_clamp_type_and_body():
    drv = netlist.render("swing_drv", sizes_of("tracking"), "test")
    rx = netlist.render("swing_rx", sizes_of("tracking"), "test")
    clamp = [line.split() for line in drv.splitlines() if line.startswith("XMNC")]
    replica = [line.split() for line in rx.splitlines() if line.startswith("XMNR")]
    assert len(clamp) == len(replica) == 10
    for device in clamp + replica:
        assert device[5] == "sg13_lv_nmos" and device[4] == "vss"
    assert all(device[2] == "wire" for device in clamp)
    assert all(device[2] == "vb" for device in replica)


@pytest.mark.parametrize("value", [None, "nokit"])
def test_unknown_or_missing_receiver_fails(value):
    sizes = copy.deepcopy(sizes_of("inverter"))
    if value is None:
        del sizes["receiver"]["topology"]
    else:
        sizes["receiver"]["topology"] = value
    with pytest.raises(netlist.SizesError, match="receiver"):
        netlist.render("swing_rx", sizes, "test")


def test_layout_refuses_a_receiver_without_layout(tmp_path):
    result = subprocess.run(
        ["klayout", "-zz", "-r", "layout/swing_rx.py", "-rd", f"sizes={SIZES['tracking']}",
         "-rd", f"out={tmp_path / 'rx.gds'}"],
        cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "tracking receiver, which has no layout" in result.stdout + result.stderr
    assert not (tmp_path / "rx.gds").exists()


def test_armed_bias_copies_the_hold_type_and_body():
    sizes = sizes_of("armed")
    drv = netlist.render("swing_drv", sizes, "test")
    rx = netlist.render("swing_rx", sizes, "test")
    hold = [line.split() for line in drv.splitlines() if line.startswith("XMNH")]
    replica = [line.split() for line in rx.splitlines() if line.startswith("XMNR")]
    assert len(hold) == 10 and len(replica) == sizes["receiver"]["replica"]["count"] == 100
    for device in hold + replica:
        assert device[5] == "sg13_lv_nmos" and device[4] == "vss"
    assert {device[6] for device in hold} == {device[6] for device in replica}
    assert {device[7] for device in hold} == {device[7] for device in replica}


def test_armed_receiver_has_unique_devices_and_no_multiplier():
    text = netlist.render("swing_rx", sizes_of("armed"), "test")
    devices = [line.split()[0] for line in text.splitlines() if line.startswith("XM")]
    assert len(devices) == len(set(devices))
    assert not re.search(r"\bm\s*=", text)


def test_armed_bias_counts_stay_whole_in_the_parametric_form():
    sizes = sizes_of("armed")
    text = netlist.render("swing_rx", sizes, "test", parametric=True)
    assert sum(line.startswith("XMNR") for line in text.splitlines()) == sizes["receiver"]["replica"]["count"]
    assert sum(line.startswith("XMCAP") for line in text.splitlines()) == sizes["receiver"]["decap"]["count"]
    assert "receiver_replica_count" not in netlist.size_parameters(sizes)
    assert "{receiver_replica_count}" not in text


@pytest.mark.parametrize("value", [0, 2.5, True, "100"])
def test_armed_bias_count_must_be_whole(value):
    sizes = copy.deepcopy(sizes_of("armed"))
    sizes["receiver"]["replica"]["count"] = value
    with pytest.raises(netlist.SizesError, match="receiver_replica_count"):
        netlist.render("swing_rx", sizes, "test")
    with pytest.raises(netlist.SizesError, match="receiver_replica_count"):
        netlist.render("swing_rx", sizes, "test", parametric=True)
