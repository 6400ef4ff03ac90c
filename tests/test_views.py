# ------------------------------------------------------------------------------
# test_views.py    committed netlists and decks against their generators
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from misa_swing import benches, netlist

ROOT = Path(__file__).resolve().parents[1]
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos"}


@pytest.mark.parametrize("cell", netlist.CELLS)
def test_cell_netlist_is_rebuilt(cell):
    sizes = netlist.load_sizes(ROOT / "design/sizes.toml")
    command = "python3 -m misa_swing.netlist design/sizes.toml cells"
    assert (ROOT / f"cells/{cell}.spice").read_text() == netlist.render(cell, sizes, command)


@pytest.mark.parametrize("bench", benches.BENCHES + benches.DRAWN_BENCHES)
def test_bench_deck_is_rebuilt(bench):
    command = "python3 -m misa_swing.benches benches"
    assert (ROOT / f"benches/{bench}.sp").read_text() == benches.render(bench, command)


@pytest.mark.parametrize("cell", netlist.CELLS)
def test_cells_hold_only_kit_devices_and_own_cells(cell):
    own = set(netlist.CELLS)
    for line in (ROOT / f"cells/{cell}.spice").read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("*") or line.startswith("."):
            continue
        assert line[0].upper() == "X", f"{cell}: element that is not a subcircuit: {line}"
        fields = line.split()
        model = next(field for field in fields[1:] if "=" not in field and field in KIT_DEVICES | own)
        if model in own:
            assert not any(re.match(r"m\s*=", field, re.I) for field in fields), f"{cell}: m= on {line}"


def write(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(netlist.SizesError, match="not found"):
        netlist.load_sizes(tmp_path / "none.toml")


def test_sizes_without_wire_table_fails(tmp_path):
    path = write(tmp_path, "[driver]\n[receiver]\n")
    with pytest.raises(netlist.SizesError, match=r"\[wire\]"):
        netlist.load_sizes(path)


def test_garbled_sizes_fails(tmp_path):
    path = write(tmp_path, "[driver\nl = 0.13\n")
    with pytest.raises(netlist.SizesError, match="cannot be read"):
        netlist.load_sizes(path)


def test_non_positive_width_fails():
    sizes = netlist.load_sizes(ROOT / "design/first_link.toml")
    sizes["driver"]["out"]["wn"] = 0
    with pytest.raises(netlist.SizesError, match="not positive"):
        netlist.render("swing_drv", sizes, "test")
