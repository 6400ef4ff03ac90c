# ------------------------------------------------------------------------------
# test_layout_scripts.py    layout scripts, drawn wire length and read point
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from misa_swing import benches, drawn_length, pi3check
from test_layout_ends import KIT_KLAYOUT, klayout

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design/sizes.toml"
FIRST_LINK = ROOT / "design/first_link.toml"
CELLS = {"swing_drv.py": "swing_drv", "swing_rx.py": "swing_rx"}


def variant(folder, pattern, replacement, source=SIZES):
    """A copy of a sizes file with one line changed."""
    text, count = re.subn(pattern, replacement, source.read_text(), flags=re.M)
    assert count == 1, f"{pattern} matches {count} lines of {source}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sizes.toml"
    path.write_text(text)
    return path


def output(result):
    return result.stdout + result.stderr


# ------------------------------------------------------------------------------
# Topologies
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("script, drawn, topology", [
    ("swing_drv.py", "grd_kick", "mj"),
    ("swing_drv.py", "grd_kick", "grd"),
    ("swing_drv.py", "grd_kick", "sliced_kick"),
    ("swing_rx.py", "armed", "tracking"),
    ("swing_rx.py", "armed", "sense_amp"),
])
def test_topology_without_layout_is_refused(tmp_path, script, drawn, topology):
    sizes = variant(tmp_path, rf'^topology = "{drawn}"$', f'topology = "{topology}"')
    out = tmp_path / "cell.gds"
    result = klayout(script, out, sizes=sizes)
    assert result.returncode != 0
    assert f"holds a {topology} " in output(result)
    assert "which has no layout" in output(result)
    assert not out.exists()


@pytest.mark.parametrize("script", CELLS)
def test_first_link_topologies_are_drawn(tmp_path, script):
    out = tmp_path / "cell.gds"
    result = klayout(script, out, sizes=FIRST_LINK)
    assert result.returncode == 0, output(result)
    assert CELLS[script].encode() in out.read_bytes()


@pytest.mark.parametrize("script", CELLS)
def test_missing_sizes_file_is_refused(tmp_path, script):
    out = tmp_path / "cell.gds"
    result = klayout(script, out, sizes=tmp_path / "sizes.toml")
    assert result.returncode != 0
    assert "not found" in output(result)
    assert not out.exists()


@pytest.mark.parametrize("script", CELLS)
def test_garbled_sizes_file_is_refused(tmp_path, script):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(SIZES.read_text().replace("[driver]", "[driver", 1))
    out = tmp_path / "cell.gds"
    result = klayout(script, out, sizes=sizes)
    assert result.returncode != 0
    assert "TOMLDecodeError" in output(result)
    assert not out.exists()


# ------------------------------------------------------------------------------
# Netlist check
# ------------------------------------------------------------------------------

def netlist_copy(folder, cell, text=None, older=False):
    path = folder / f"{cell}.spice"
    path.write_text((ROOT / f"cells/{cell}.spice").read_text() if text is None else text)
    if older:
        stamp = SIZES.stat().st_mtime - 60
        os.utime(path, (stamp, stamp))
    return path


@pytest.mark.parametrize("script", CELLS)
def test_missing_netlist_is_refused(tmp_path, script):
    out = tmp_path / "cell.gds"
    result = klayout(script, out, netlist=tmp_path / "none.spice")
    assert result.returncode != 0
    assert "not found" in output(result)
    assert not out.exists()


@pytest.mark.parametrize("script", CELLS)
def test_netlist_of_another_sizes_file_is_refused(tmp_path, script):
    render = subprocess.run([sys.executable, "-m", "misa_swing.netlist", "design/grd_kick.toml", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert render.returncode == 0, output(render)
    out = tmp_path / "cell.gds"
    result = klayout(script, out, netlist=tmp_path / f"{CELLS[script]}.spice")
    assert result.returncode != 0
    assert "was not rendered from" in output(result)
    assert not out.exists()


@pytest.mark.parametrize("script", CELLS)
def test_sizes_file_of_the_same_name_elsewhere_is_refused(tmp_path, script):
    # Older than the netlist, so that only its folder tells it apart
    sizes = variant(tmp_path / "design", r"^wn = 11.03$", "wn = 12.0")
    stamp = (ROOT / f"cells/{CELLS[script]}.spice").stat().st_mtime - 60
    os.utime(sizes, (stamp, stamp))
    out = tmp_path / "cell.gds"
    result = klayout(script, out, sizes=sizes)
    assert result.returncode != 0
    assert "was not rendered from" in output(result)
    assert not out.exists()


@pytest.mark.parametrize("script", CELLS)
def test_netlist_older_than_the_sizes_file_is_refused(tmp_path, script):
    out = tmp_path / "cell.gds"
    result = klayout(script, out, netlist=netlist_copy(tmp_path, CELLS[script], older=True))
    assert result.returncode != 0
    assert "is older than" in output(result)
    assert not out.exists()


@pytest.mark.parametrize("text", ["", "* swing_drv by hand\n.subckt swing_drv din wire vdd vss\n.ends\n",
                                  "\x00\x9f\xffgarbage\n"], ids=["empty", "hand_written", "garbled"])
@pytest.mark.parametrize("script", CELLS)
def test_netlist_without_a_render_header_is_refused(tmp_path, script, text):
    out = tmp_path / "cell.gds"
    result = klayout(script, out, netlist=netlist_copy(tmp_path, CELLS[script], text=text))
    assert result.returncode != 0
    assert "was not rendered from" in output(result)
    assert not out.exists()


# ------------------------------------------------------------------------------
# Drawn wire length
# ------------------------------------------------------------------------------

OPEN_WIRE = """\
import pya
layout = pya.Layout()
layout.read(source)
top = layout.cell("swing_link")
layer = layout.layer(30, 0)
runs = [shape for shape in top.shapes(layer).each() if shape.dbbox().width() > 1000
        and abs(shape.dbbox().height() - float(width)) < 0.01]
if len(runs) != 1:
    raise RuntimeError(f"{len(runs)} wire runs")
runs[0].delete()
layout.write(target)
"""


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    for script, name in CELLS.items():
        result = klayout(script, folder / f"{name}.gds")
        assert result.returncode == 0, output(result)
    return {"drv": folder / "swing_drv.gds", "rx": folder / "swing_rx.gds"}


def link(cells, folder, length=None):
    """swing_link drawn with another run length, and the sum of the two ends it prints."""
    sizes = SIZES if length is None else variant(folder, r"^length_um\s*=.*$", f"length_um = {length:.3f}")
    gds = folder / "swing_link.gds"
    result = klayout("swing_link.py", gds, sizes=sizes, **cells)
    assert result.returncode == 0, output(result)
    ends = [float(value) for value in re.findall(r"wire end at \w+: ([0-9.]+) um", result.stdout)]
    assert len(ends) == 2
    return gds, sum(ends)


def check(gds, sizes=SIZES):
    return subprocess.run([sys.executable, "-m", "misa_swing.drawn_length", str(gds), str(sizes)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def drawn(cells, tmp_path_factory):
    return link(cells, tmp_path_factory.mktemp("link"))


@pytest.fixture(scope="module")
def limits():
    return drawn_length.read_limits(SIZES)


def test_drawn_link_passes(drawn, limits):
    gds, ends = drawn
    result = check(gds)
    assert result.returncode == 0, output(result)
    assert result.stdout.splitlines()[-1] == "drawn_length: PASS"
    length = float(re.search(r"^drawn_length_um\s*=\s*([0-9.]+)", result.stdout, re.M).group(1))
    assert length == pytest.approx(limits.length + ends, abs=0.005)


@pytest.mark.parametrize("limit, offset, passes", [
    ("least", -1.0, False),
    ("least", 0.0, True),
    ("most", 0.0, True),
    ("most", 1.0, False),
], ids=["short", "at_length", "at_allowance", "long"])
def test_drawn_length_limits(cells, drawn, limits, tmp_path, limit, offset, passes):
    _, ends = drawn
    target = getattr(limits, limit) + offset
    gds, _ = link(cells, tmp_path, length=target - ends)
    result = check(gds)
    if passes:
        assert result.returncode == 0, output(result)
        assert "drawn_length: PASS" in result.stdout
    else:
        assert result.returncode != 0
        assert ("shorter than" if limit == "least" else "longer than") in result.stdout
        assert result.stdout.splitlines()[-1] == "drawn_length: FAIL"


def test_open_wire_fails(drawn, tmp_path, limits):
    script = tmp_path / "open_wire.py"
    script.write_text(OPEN_WIRE)
    opened = tmp_path / "open.gds"
    width = tomllib.loads(SIZES.read_text())["wire"]["width_um"]
    edit = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"source={drawn[0]}",
                           "-rd", f"target={opened}", "-rd", f"width={width}"],
                          capture_output=True, text=True, timeout=300)
    assert edit.returncode == 0, output(edit)
    result = check(opened)
    assert result.returncode != 0
    assert "joins the swing_drv and swing_rx pins" in result.stderr


def test_layout_without_the_link_fails(cells):
    result = check(cells["drv"])
    assert result.returncode != 0
    assert "has no cell swing_link" in result.stderr


def test_missing_layout_fails(tmp_path):
    result = check(tmp_path / "swing_link.gds")
    assert result.returncode != 0
    assert "not found" in result.stderr


@pytest.mark.parametrize("cut", [None, 0.5], ids=["noise", "truncated"])
def test_garbled_layout_fails(drawn, tmp_path, cut):
    garbled = tmp_path / "swing_link.gds"
    if cut is None:
        garbled.write_bytes(bytes(range(256)) * 64)
    else:
        data = drawn[0].read_bytes()
        garbled.write_bytes(data[:int(len(data) * cut)])
    result = check(garbled)
    assert result.returncode != 0
    assert "KLayout could not measure" in result.stderr


def test_missing_sizes_file_fails(drawn, tmp_path):
    result = check(drawn[0], tmp_path / "sizes.toml")
    assert result.returncode != 0
    assert "not found" in result.stderr


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^\[wire\]$", "[wire", "does not read as TOML"),
    (r"^\[wire\]$", "[line]", "no [wire] table"),
    (r"^length_um\s*=.*$", 'length_um = "2 mm"', "is not a length"),
    (r"^end_um\s*=.*$", "end_um = -1.0", "is not a length"),
    (r'^metal = "Metal3"$', 'metal = "Metal9"', "is not one of"),
], ids=["toml", "no_table", "length", "end", "metal"])
def test_garbled_sizes_file_fails(drawn, tmp_path, pattern, replacement, message):
    result = check(drawn[0], variant(tmp_path, pattern, replacement))
    assert result.returncode != 0
    assert message in result.stderr


# ------------------------------------------------------------------------------
# Read point of the drawn-link decks
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted():
    stale = []
    for cell in ("swing_drv", "swing_rx", "swing_link"):
        gds, spice = ROOT / f"build/gds/{cell}.gds", ROOT / f"build/extracted/{cell}.spice"
        assert gds.is_file(), f"{gds} is missing; run make layout"
        if not spice.is_file() or spice.stat().st_mtime < gds.stat().st_mtime:
            stale.append(cell)
    if stale:
        assert shutil.which("signoff"), "signoff is not on PATH"
        result = subprocess.run(["signoff", "extract", "signoff/swing_link.toml"], cwd=ROOT,
                                capture_output=True, text=True, timeout=900,
                                env={**os.environ, "PDK": os.environ.get("PDK", "ihp-sg13g2")})
        assert result.returncode == 0, output(result)
    return ROOT / "build/extracted"


def test_far_node_is_the_gate_of_the_set_device(extracted):
    drawn = pi3check.drawn_wire(extracted, ROOT / "cells/swing_link.spice")
    assert drawn.far_node == benches.FAR_NODE

    # every finger of XMNS, and no other device, has its gate there
    line = next(line.split() for line in (ROOT / "cells/swing_rx.spice").read_text().splitlines()
                if line.startswith("XMNS "))
    drain, fingers = line[1], int(re.search(r"\bng=(\d+)", " ".join(line)).group(1))
    link = pi3check.read_subcircuit(extracted / "swing_link.spice", "swing_link")
    gated = [words[1:5] for words in link.devices if words[2] == benches.FAR_NODE]
    assert len(gated) == fingers
    assert all(pi3check.on_net(nodes[0], f"xrx_{drain}") or pi3check.on_net(nodes[2], f"xrx_{drain}")
               for nodes in gated)


@pytest.mark.parametrize("bench", benches.DRAWN_BENCHES)
def test_drawn_deck_reads_and_names_the_far_node(bench):
    text = (ROOT / f"benches/{bench}.sp").read_text()
    links = [line.split()[0] for line in text.split(".control")[0].splitlines()
             if line.strip() and not line.startswith("*") and line.split()[-1] == "swing_link"]
    assert links
    for name in links:
        assert f"v({name.lower()}.{benches.FAR_NODE})" in text
    assert set(re.findall(r"v\(xlink\w*\.(\w+)\)", text)) == {benches.FAR_NODE}

    comment = "\n".join(line for line in text.splitlines() if line.startswith("*"))
    assert benches.FAR_NODE in comment
    assert set(re.findall(r"\.(wire__\w+)", comment)) == {benches.FAR_NODE}
