# ------------------------------------------------------------------------------
# test_space.py    tests of the sizing search space
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from misa_swing import netlist
from misa_swing.space import SpaceError, load_space

ROOT = Path(__file__).resolve().parents[1]
SPACE = ROOT / "design/search.toml"
BASES = ("first_link.toml", "mj_hand.toml", "grd_kick.toml", "fullswing.toml")
TOPOLOGIES = ("ddc", "mj", "grd_kick", "fullswing")


@pytest.fixture(scope="module")
def space():
    return load_space(SPACE)


def copied(folder, old=None, new=None, name="search.toml"):
    """The committed space and its bases in folder, with one text edit."""
    for file in ("search.toml", *BASES):
        shutil.copy(ROOT / "design" / file, folder / file)
    if old is not None:
        target = folder / name
        text = target.read_text()
        assert old in text
        target.write_text(text.replace(old, new, 1))
    return folder / "search.toml"


def refused(path, *words):
    with pytest.raises(SpaceError) as caught:
        load_space(path)
    message = str(caught.value)
    for word in words:
        assert word in message
    return message


def corner_point(space, topology, end):
    """Every number at its low or high bound, on TopMetal1 for the high end."""
    point = space.hand_point(topology)
    for variable in space.variables(topology):
        if variable.choices is None:
            point[variable.name] = getattr(variable, end)
    point["wire.metal"] = "TopMetal1" if end == "high" else "Metal3"
    return point


# ------------------------------------------------------------------------------
# Committed space
# ------------------------------------------------------------------------------

def test_committed_space_loads(space):
    assert sorted(space.topologies) == sorted(TOPOLOGIES)
    assert space.defaults == {"trials": 120, "generations": 8, "population": 24, "seed": 1,
                              "reference_trials": 40}
    corners = {name: topology.psrr_corner for name, topology in space.topologies.items()}
    assert corners == {"ddc": "sf_cold", "mj": "ff_hot", "grd_kick": "ss_hot", "fullswing": "tt"}
    receivers = {name: topology.receiver for name, topology in space.topologies.items()}
    assert receivers == {"ddc": "inverter", "mj": "inverter", "grd_kick": "armed",
                         "fullswing": "inverter"}


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_hand_point_returns_the_base_sizes(space, topology):
    base = netlist.load_sizes(space.topologies[topology].base)
    sizes = space.candidate(topology, space.hand_point(topology))
    for part in ("driver", "receiver", "wire"):
        assert sizes[part] == base[part]
    assert "chosen_by" not in sizes.get("source", {})


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_every_driver_width_is_searched(space, topology):
    base = netlist.load_sizes(space.topologies[topology].base)
    widths = {f"driver.{device}.{key}" for device, table in base["driver"].items()
              if isinstance(table, dict) for key in table if key in ("wn", "wp")}
    names = [variable.name for variable in space.variables(topology)]
    assert len(names) == len(set(names))
    assert widths == {name for name in names if name.startswith("driver.")}
    for variable in space.topologies[topology].variables:
        *_, device, key = variable.name.split(".")
        part = variable.name.split(".")[0]
        fingers = base[part][device].get("ng_n" if key == "wn" else "ng_p", 1)
        assert variable.low / fingers >= 0.15 - 1e-9
        assert variable.step == 0.01


def test_armed_receiver_is_searched_in_its_wire_side_pair(space):
    names = [variable.name for variable in space.variables("grd_kick")]
    assert {"receiver.set.wn", "receiver.reset.wn"} <= set(names)


# ------------------------------------------------------------------------------
# Wire width
# ------------------------------------------------------------------------------

def test_metal3_floor_is_0p4_um(tmp_path):
    refused(copied(tmp_path, "width_um   = [0.4, 1.6]", "width_um   = [0.3, 1.6]"),
            "width_um", "0.3", "floor")
    assert load_space(copied(tmp_path)).wire_width_low("Metal3") == 0.4


def test_topmetal1_width_starts_at_its_minimum(space):
    assert space.wire_width_low("TopMetal1") == 1.64
    point = space.hand_point("ddc") | {"wire.metal": "TopMetal1", "wire.width_factor": 1.0}
    assert space.candidate("ddc", point)["wire"]["width_um"] == 1.64
    with pytest.raises(SpaceError, match="width_factor"):
        space.candidate("ddc", point | {"wire.width_factor": 0.9})


def test_base_wire_under_the_topmetal1_minimum_is_refused(tmp_path):
    path = copied(tmp_path, 'metal           = "Metal3"', 'metal           = "TopMetal1"',
                  name="first_link.toml")
    refused(path, "[topology.ddc]", "outside the space", "width_factor")


def test_unknown_metal_is_refused(tmp_path):
    refused(copied(tmp_path, '"TopMetal1"]', '"Metal9"]'), "Metal9", "[wire]")


# ------------------------------------------------------------------------------
# Faulty files
# ------------------------------------------------------------------------------

def test_missing_file_is_refused(tmp_path):
    refused(tmp_path / "search.toml", "not found")


def test_garbled_file_is_refused(tmp_path):
    refused(copied(tmp_path, "[search]", "[search"), "cannot be read")


def test_missing_key_is_refused(tmp_path):
    refused(copied(tmp_path, 'psrr_corner = "ff_hot"\n', ""), "[topology.mj]", "psrr_corner")


def test_missing_driver_bound_is_refused(tmp_path):
    path = copied(tmp_path, "[topology.grd_kick.driver.hold]\nwn = [0.15, 0.45]\n", "")
    refused(path, "[topology.grd_kick", "driver.hold.wn")


def test_low_not_below_high_is_refused(tmp_path):
    path = copied(tmp_path, "wn = [0.5, 3.0]\nwp = [1.0, 6.0]\n\n[topology.ddc.driver.pre2]",
                  "wn = [3.0, 3.0]\nwp = [1.0, 6.0]\n\n[topology.ddc.driver.pre2]")
    refused(path, "[topology.ddc.driver.pre1] wn", "not below high")


def test_bound_that_is_not_a_number_is_refused(tmp_path):
    refused(copied(tmp_path, "spacing_um = [0.5, 3.0]", 'spacing_um = [0.5, "3.0"]'),
            "spacing_um", "not a number")


def test_width_under_the_finger_minimum_is_refused(tmp_path):
    path = copied(tmp_path, "[topology.ddc.driver.out]\nwn = [8.0, 48.0]",
                  "[topology.ddc.driver.out]\nwn = [1.0, 48.0]")
    refused(path, "[topology.ddc.driver.out] wn", "8 finger(s)")
    path = copied(tmp_path, "wp = [0.15, 0.45]", "wp = [0.14, 0.45]")
    refused(path, "[topology.grd_kick.driver.keeper] wp", "0.14")


def test_topology_without_template_is_refused(tmp_path):
    refused(copied(tmp_path, "[topology.ddc]", "[topology.nokit_driver]"),
            "nokit_driver", "no template")


def test_receiver_without_template_is_refused(tmp_path):
    refused(copied(tmp_path, 'topology = "armed"', 'topology = "nokit_receiver"'),
            "nokit_receiver", "no template")


# ------------------------------------------------------------------------------
# Candidates
# ------------------------------------------------------------------------------

def test_value_outside_bounds_is_refused(space):
    point = space.hand_point("ddc") | {"driver.out.wn": 48.5}
    with pytest.raises(SpaceError, match="driver.out.wn = 48.5 is outside"):
        space.candidate("ddc", point)


def test_unknown_variable_is_refused(space):
    point = space.hand_point("mj") | {"driver.nokit.wn": 1.0}
    with pytest.raises(SpaceError, match="unknown variable driver.nokit.wn"):
        space.candidate("mj", point)


def test_missing_variable_is_refused(space):
    point = space.hand_point("grd_kick")
    del point["driver.kick.wp"]
    with pytest.raises(SpaceError, match="no value for driver.kick.wp"):
        space.candidate("grd_kick", point)


def test_values_are_put_on_the_grid(space):
    point = space.hand_point("ddc") | {"driver.out.wn": 20.004, "wire.width_factor": 1.337}
    sizes = space.candidate("ddc", point)
    assert sizes["driver"]["out"]["wn"] == 20.0
    assert sizes["wire"]["width_um"] == 0.53


@pytest.mark.parametrize("topology", TOPOLOGIES)
@pytest.mark.parametrize("end", ["low", "high"])
def test_candidate_renders_the_cells(space, topology, end):
    sizes = space.candidate(topology, corner_point(space, topology, end))
    netlist.size_parameters(sizes)
    for cell in ("swing_drv", "swing_rx"):
        for parametric in (False, True):
            assert ".subckt" in netlist.render(cell, sizes, "test_space", parametric=parametric)


def test_topmetal1_spacing_is_raised_to_its_minimum_space():
    space = load_space()
    point = {**space.hand_point("ddc"), "wire.metal": "TopMetal1", "wire.spacing_um": 0.5}
    assert space.candidate("ddc", point)["wire"]["spacing_um"] == 1.64
    point["wire.metal"] = "Metal3"
    assert space.candidate("ddc", point)["wire"]["spacing_um"] == 0.5
