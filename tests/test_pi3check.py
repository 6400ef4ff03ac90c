# ------------------------------------------------------------------------------
# test_pi3check.py    pi3 model against the drawn wire
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from misa_swing import pi3check
from misa_swing.pi3check import CheckError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pi3check"
SCHEMATIC = CASES / "schematic.spice"

# drawn wire of the hand-made extraction
DRAWN_R = 340.0
DRAWN_C = 200.3e-15


def write_pi3(path, ohms, farads, sections=3):
    """A pi model of the given typical totals, high and low 10 % off, all C to ground."""
    def value(name, total):
        return f"{{{name} > 0.5 ? {total * 1.1:.9g} : ({name} < -0.5 ? {total * 0.9:.9g} : {total:.9g})}}"

    nodes = ["near"] + [f"n{index}" for index in range(1, sections)] + ["far"]
    lines = [".subckt wire_pi3 near far nb1 nb2"]
    for index in range(sections):
        lines.append(f"r{index} {nodes[index]} {nodes[index + 1]} {value('wire_r', ohms / sections)}")
    for index, node in enumerate(nodes):
        share = 0.5 if index in (0, sections) else 1.0
        lines.append(f"c{index} {node} 0 {value('wire_c', farads * share / sections)}")
    lines.append(".ends wire_pi3")
    path.write_text("\n".join(lines) + "\n")
    return path


def run(tmp_path, ohms, farads, sections=3, extracted=CASES):
    model = write_pi3(tmp_path / "wire_pi3.sp", ohms, farads, sections)
    return pi3check.check(model, extracted, SCHEMATIC)


# ------------------------------------------------------------------------------
# Drawn wire
# ------------------------------------------------------------------------------

def test_drawn_wire_hand_values():
    # 1 ohm of driver fingers and 30 ohm of receiver gate lead come off 371 ohm
    drawn = pi3check.drawn_wire(CASES, SCHEMATIC)
    assert drawn.resistance == pytest.approx(DRAWN_R, rel=1e-9)
    assert drawn.capacitance == pytest.approx(DRAWN_C, rel=1e-9)
    assert drawn.caps["vdd"] == pytest.approx(0.3e-15, rel=1e-9)
    assert drawn.caps["xdrv_gate"] == pytest.approx(0.0, abs=1e-21)
    assert drawn.far_node == "wire__t9"


def test_pi3_totals_read_at_typical(tmp_path):
    model = pi3check.pi3_model(write_pi3(tmp_path / "wire_pi3.sp", 354.0, 190e-15))
    assert model.resistance == pytest.approx(354.0)
    assert model.capacitance == pytest.approx(190e-15)


# ------------------------------------------------------------------------------
# Planted models
# ------------------------------------------------------------------------------

def test_five_percent_heavy_passes(tmp_path):
    result = run(tmp_path, 1.05 * DRAWN_R, 1.05 * DRAWN_C)
    assert result.failures == []
    assert result.r_ratio == pytest.approx(1.05)
    assert result.c_ratio == pytest.approx(1.05)


@pytest.mark.parametrize("r_scale, c_scale, words", [
    (1.05, 0.95, "pi3 C is 0.9500"),
    (1.05, 1.12, "pi3 C is 1.1200"),
    (0.50, 1.05, "pi3 R is 0.5000"),
    (1.12, 1.05, "pi3 R is 1.1200"),
    (0.999, 1.05, "pi3 R is 0.9990"),
])
def test_out_of_window_fails(tmp_path, r_scale, c_scale, words):
    result = run(tmp_path, r_scale * DRAWN_R, c_scale * DRAWN_C)
    assert len(result.failures) == 1
    assert result.failures[0].startswith(words)


def test_far_node_mismatch_fails(tmp_path):
    model = write_pi3(tmp_path / "wire_pi3.sp", 1.05 * DRAWN_R, 1.05 * DRAWN_C)
    result = pi3check.check(model, CASES, SCHEMATIC, far_node="wire__t8")
    assert any("read wire__t8" in failure for failure in result.failures)


# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------

def test_ladder_delay_hand_value(tmp_path):
    # a uniform line reaches 50 % at its open end after 0.3787 RC
    model_path = write_pi3(tmp_path / "wire_pi3.sp", 354.0, 190e-15)
    _, ladder = pi3check.step_delays(model_path, pi3check.pi3_model(model_path))
    assert ladder == pytest.approx(0.3787 * 354.0 * 190e-15, rel=0.005)


def test_pi3_matches_ladder(tmp_path):
    result = run(tmp_path, 1.05 * DRAWN_R, 1.05 * DRAWN_C)
    assert result.delay_ratio == pytest.approx(0.997, abs=0.002)


def test_pi1_is_rejected(tmp_path):
    result = run(tmp_path, 1.05 * DRAWN_R, 1.05 * DRAWN_C, sections=1)
    assert result.delay_ratio == pytest.approx(0.915, abs=0.003)
    assert any("ladder" in failure for failure in result.failures)


def test_committed_model_matches_ladder():
    path = ROOT / "benches" / "wire_pi3.sp"
    model_delay, ladder_delay = pi3check.step_delays(path, pi3check.pi3_model(path))
    assert abs(model_delay / ladder_delay - 1) < pi3check.LADDER_TOLERANCE


# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

def copy_cases(tmp_path):
    folder = tmp_path / "extracted"
    shutil.copytree(CASES, folder)
    return folder


def test_missing_netlist_fails(tmp_path):
    folder = copy_cases(tmp_path)
    (folder / "swing_rx.spice").unlink()
    with pytest.raises(CheckError, match="netlist not found: .*swing_rx.spice"):
        run(tmp_path, DRAWN_R, DRAWN_C, extracted=folder)


@pytest.mark.parametrize("old, new, words", [
    ("Cw4 wire__t9 vss 200.5f", "Cw4 wire__t9 vss 200.5x", "unreadable value '200.5x'"),
    ("Rw3 wire wire__t9 370", "Rw3 wire wire__t9", "Rw3 has no value"),
    (".ends swing_link", "", "has no .ends"),
    (".subckt swing_link", ".subckt swing_top", "no subcircuit swing_link"),
    ("Rw3 wire wire__t9 370", "Rw3 wire__t8 wire__t9 370", "not joined through resistors"),
    ("X4 xrx_sense wire__t9", "X4 xrx_sense wire__t8", "receiver's input lies on 2 nodes"),
    ("Cw6 wire__t9 vdd 0.3f", "Lw6 wire__t9 vdd 1n", "unexpected element 'Lw6'"),
])
def test_garbled_link_fails(tmp_path, old, new, words):
    folder = copy_cases(tmp_path)
    path = folder / "swing_link.spice"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(CheckError, match=words):
        run(tmp_path, DRAWN_R, DRAWN_C, extracted=folder)


def test_garbled_model_fails(tmp_path):
    path = write_pi3(tmp_path / "wire_pi3.sp", DRAWN_R, DRAWN_C)
    path.write_text(path.read_text().replace("wire_c < -0.5", "wire_c < -0.6", 1))
    with pytest.raises(CheckError, match="unreadable value"):
        pi3check.pi3_model(path)


def test_command_exit_codes(tmp_path, capsys):
    good = write_pi3(tmp_path / "good.sp", 1.05 * DRAWN_R, 1.05 * DRAWN_C)
    light = write_pi3(tmp_path / "light.sp", 1.05 * DRAWN_R, 0.95 * DRAWN_C)
    assert pi3check.main([str(good), str(CASES), str(SCHEMATIC), "wire__t9"]) == 0
    assert capsys.readouterr().out.endswith("pi3check: PASS\n")
    assert pi3check.main([str(light), str(CASES), str(SCHEMATIC), "wire__t9"]) == 1
    assert pi3check.main([str(good), str(tmp_path / "none"), str(SCHEMATIC), "wire__t9"]) == 1
    assert "netlist not found" in capsys.readouterr().err


def test_island_of_the_net_is_left_out(tmp_path):
    folder = copy_cases(tmp_path)
    path = folder / "swing_link.spice"
    path.write_text(path.read_text().replace("Cw6 wire__t9 vdd 0.3f", "Cw6 wire__t9 vdd 0.3f\nRw9 wire__t20 wire__t21 5"))
    assert pi3check.drawn_wire(folder, SCHEMATIC).resistance == pytest.approx(DRAWN_R)
