# ------------------------------------------------------------------------------
# test_driver_templates.py    driver topologies rendered and loaded
# ------------------------------------------------------------------------------

import copy
import re
import subprocess
from pathlib import Path

import pytest

from misa_swing import corners, netlist, runner

ROOT = Path(__file__).resolve().parents[1]
SIZES = {"ddc": "design/first_link.toml", "mj": "design/mj_hand.toml", "grd": "design/grd.toml",
         "grd_kick": "design/grd_kick.toml", "fullswing": "design/fullswing.toml"}


def sizes_of(topology):
    return netlist.load_sizes(ROOT / SIZES[topology])


def tt():
    return next(corner for corner in corners.signoff_set() if corner.name == "tt")


def subckt_ports(text):
    line = next(line for line in text.splitlines() if line.startswith(".subckt swing_drv"))
    return line.split()[2:]


# ------------------------------------------------------------------------------
# Rendering
# ------------------------------------------------------------------------------

def test_every_topology_has_a_sizes_file():
    assert set(SIZES) == set(netlist.TOPOLOGIES)


@pytest.mark.parametrize("topology", netlist.TOPOLOGIES)
def test_driver_ports_match_the_first_link(topology):
    text = netlist.render("swing_drv", sizes_of(topology), "test")
    assert subckt_ports(text) == ["din", "wire", "vdd", "vss"]
    assert sizes_of(topology)["driver"]["topology"] == topology


@pytest.mark.parametrize("topology", netlist.TOPOLOGIES)
def test_every_size_reaches_the_parametric_netlist(topology):
    sizes = sizes_of(topology)
    text = netlist.render("swing_drv", sizes, "test", parametric=True)
    used = set(re.findall(r"\{(driver_[a-z0-9_]+)(?:\*1e-6)?\}", text))
    assert used == {name for name in netlist.size_parameters(sizes) if name.startswith("driver_")}


def test_mj_has_no_subcircuit_multiplier():
    text = netlist.render("swing_drv", sizes_of("mj"), "test")
    devices = [line for line in text.splitlines() if line.startswith("XM")]
    assert len(devices) == 18
    assert not any(re.search(r"\bm\s*=", line) for line in devices)


@pytest.mark.parametrize("value", [None, "nokit", "GRD"])
def test_unknown_or_missing_topology_fails(value):
    sizes = copy.deepcopy(sizes_of("ddc"))
    if value is None:
        del sizes["driver"]["topology"]
    else:
        sizes["driver"]["topology"] = value
    with pytest.raises(netlist.SizesError, match="topology"):
        netlist.render("swing_drv", sizes, "test")


def test_unknown_topology_in_a_file_fails(tmp_path):
    text = (ROOT / SIZES["mj"]).read_text().replace('topology = "mj"', 'topology = "nokit"')
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(netlist.SizesError, match="nokit"):
        netlist.load_sizes(path)


def test_layout_refuses_a_driver_without_layout(tmp_path):
    result = subprocess.run(
        ["klayout", "-zz", "-r", "layout/swing_drv.py", "-rd", f"sizes={SIZES['mj']}",
         "-rd", f"out={tmp_path / 'drv.gds'}"],
        cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "RuntimeError" in result.stdout + result.stderr
    assert "mj driver, which has no layout" in result.stdout + result.stderr
    assert not (tmp_path / "drv.gds").exists()


# ------------------------------------------------------------------------------
# Held levels at tt
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def held(tmp_path_factory):
    folder = tmp_path_factory.mktemp("held")
    decks = [runner.prepare("idle", tt(), [sizes_of(topology)], folder / topology, "test")
             for topology in netlist.TOPOLOGIES]
    batch = runner.run(decks, parallel=2)
    return {topology: outcomes[0].values
            for topology, outcomes in zip(netlist.TOPOLOGIES, batch.outcomes)}


@pytest.mark.parametrize("topology", netlist.TOPOLOGIES)
def test_held_high_lies_above_held_low(held, topology):
    values = held[topology]
    assert values["idle.wire_high_v"] > values["idle.wire_low_v"] + 0.3
    assert values["idle.hold_errors"] == 0
