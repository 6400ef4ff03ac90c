# ------------------------------------------------------------------------------
# test_bias.py    armed receiver bias acceptance and hand calculation
# ------------------------------------------------------------------------------

import pytest

from misa_swing import bias, corners, netlist

ROOT = corners.ROOT
SIZES = ROOT / "design/grd_kick.toml"
REFERENCE_VB = {"tt": 657.842, "ff_hot": 514.616}


def levels_text(vb_high, vb_low=None, idle=None, heads=None):
    vb_low = vb_high if vb_low is None else vb_low
    idle = {"tt": 0.115, "ff_hot": 0.837} if idle is None else idle
    heads = list(vb_high) if heads is None else heads
    lines = [
        "# Held levels",
        "",
        "## 4. Levels at each corner",
        "",
        "| Corner | V_H V | idle uA |",
        "|--------|-------|---------|",
        *[f"| {corner} | 0.5 | {value} |" for corner, value in idle.items()],
        "",
    ]
    for number, state, values in ((8, "high", vb_high), (9, "low", vb_low)):
        lines += [
            f"## {number}. Internal nodes, din held {state}",
            "",
            "| Node | " + " | ".join(heads) + " |",
            "|------|" + "---|" * len(heads),
            "| rx rp9 | " + " | ".join("700.0" for _ in heads) + " |",
            "| rx vb | " + " | ".join(str(values[corner]) for corner in heads) + " |",
            "",
        ]
    return "\n".join(lines)


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def reference(tmp_path):
    return bias.read_levels(write(tmp_path, "reference.md", levels_text(REFERENCE_VB)))


def shifted(tmp_path, shift_mv, corner="ff_hot", state="high", idle_ua=0.837):
    high = dict(REFERENCE_VB)
    low = dict(REFERENCE_VB)
    target = high if state == "high" else low
    target[corner] = round(target[corner] + shift_mv, 6)
    text = levels_text(high, low, idle={"tt": 0.115, "ff_hot": idle_ua})
    return bias.read_levels(write(tmp_path, "candidate.md", text))


# ------------------------------------------------------------------------------
# Level study reports
# ------------------------------------------------------------------------------

def test_read_levels_takes_vb_of_both_states_and_idle(tmp_path):
    levels = bias.read_levels(write(tmp_path, "a.md", levels_text(REFERENCE_VB, {"tt": 650.0, "ff_hot": 510.0})))
    assert levels.vb["high"] == REFERENCE_VB
    assert levels.vb["low"] == {"tt": 650.0, "ff_hot": 510.0}
    assert levels.idle == {"tt": 0.115, "ff_hot": 0.837}


def test_read_levels_of_a_committed_study():
    levels = bias.read_levels(ROOT / "runs/bias_stack200/report.md")
    assert set(levels.vb["high"]) == {corner.name for corner in corners.signoff_set()}
    assert 500 < levels.vb["high"]["ff_hot"] < 530
    assert 0.5 < levels.idle["ff_hot"] < 1.0


def test_missing_report_fails(tmp_path):
    with pytest.raises(bias.BiasError, match="not found"):
        bias.read_levels(tmp_path / "none.md")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("| rx vb |", "| rx vx |"), "0 rows of rx vb"),
    (lambda text: text.replace("657.842", "six"), "not a number"),
    (lambda text: text.replace("657.842", "nan"), "not a finite number"),
    (lambda text: text.replace("## 9. Internal nodes, din held low", "## 9. Other"), "din held low"),
    (lambda text: text.replace("idle uA", "idle"), "no idle uA column"),
    (lambda text: text.replace("| rx vb | 657.842 |", "| rx vb |"), "cells for"),
])
def test_garbled_report_fails(tmp_path, change, message):
    path = write(tmp_path, "garbled.md", change(levels_text(REFERENCE_VB)))
    with pytest.raises(bias.BiasError, match=message):
        bias.read_levels(path)


# ------------------------------------------------------------------------------
# Acceptance
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("shift, passed", [(4.99, True), (-4.99, True), (5.01, False), (-5.01, False)])
@pytest.mark.parametrize("state", ["high", "low"])
def test_vb_within_five_millivolts(tmp_path, shift, passed, state):
    checks = bias.vb_checks(reference(tmp_path), shifted(tmp_path, shift, state=state))
    failed = [check for check in checks if not check.passed]
    assert (not failed) == passed
    if failed:
        assert failed[0].where == f"ff_hot, din {state}"


def test_vb_missing_corner_fails(tmp_path):
    text = levels_text({"tt": 657.842}, heads=["tt"])
    candidate = bias.read_levels(write(tmp_path, "short.md", text))
    with pytest.raises(bias.BiasError, match="no vb at ff_hot"):
        bias.vb_checks(reference(tmp_path), candidate)


@pytest.mark.parametrize("idle, passed", [(0.949, True), (0.95, True), (0.951, False)])
def test_idle_at_ff_hot(tmp_path, idle, passed):
    check = bias.idle_check(shifted(tmp_path, 0.0, idle_ua=idle))
    assert check.passed == passed and check.where == "ff_hot"


def test_idle_is_read_at_ff_hot_not_at_the_worst_other_corner(tmp_path):
    text = levels_text(REFERENCE_VB, idle={"tt": 0.99, "ff_hot": 0.90})
    assert bias.idle_check(bias.read_levels(write(tmp_path, "a.md", text))).passed


def test_idle_missing_fails(tmp_path):
    text = levels_text(REFERENCE_VB, idle={"tt": 0.1})
    with pytest.raises(bias.BiasError, match="no idle current"):
        bias.idle_check(bias.read_levels(write(tmp_path, "a.md", text)))


@pytest.mark.parametrize("tt, ss_cold, passed", [(20.0, 59.8, True), (20.0, 60.2, False),
                                                 (60.2, 20.0, True)])
def test_cpu_ratio(tt, ss_cold, passed):
    check = bias.cpu_check({"tt": tt, "ss_cold": ss_cold})
    assert check.passed == passed
    assert check.value == pytest.approx(ss_cold / tt)


@pytest.mark.parametrize("seconds, message", [({"tt": 20.0}, "ss_cold"), ({"tt": 0.0, "ss_cold": 1.0}, "is 0.0")])
def test_cpu_missing_or_zero_fails(seconds, message):
    with pytest.raises(bias.BiasError, match=message):
        bias.cpu_check(seconds)


def test_accept_needs_all_three(tmp_path):
    taken, _ = bias.accept(reference(tmp_path), shifted(tmp_path, 1.0), {"tt": 20.0, "ss_cold": 40.0})
    assert taken
    taken, checks = bias.accept(reference(tmp_path), shifted(tmp_path, 1.0, idle_ua=0.96),
                                {"tt": 20.0, "ss_cold": 40.0})
    assert not taken and [check.name for check in checks if not check.passed] == ["idle uA"]


def test_cpu_report_round_trip(tmp_path):
    seconds = {("tt", "prbs"): 25.0, ("ss_cold", "prbs"): 51.5, ("tt", "hold"): 90.0}
    text = bias.cpu_report("design/grd_kick.toml", seconds, "test")
    assert bias.read_cpu(write(tmp_path, "cpu.md", text)) == {"tt": 25.0, "ss_cold": 51.5}
    assert "ratio ss_cold / tt is 2.06" in text


@pytest.mark.parametrize("text, message", [
    ("| tt | prbs | 25.0 |\n| tt | prbs | 26.0 |\n", "two prbs rows"),
    ("| tt | prbs | fast |\n", "not a number"),
    ("nothing here\n", "no prbs deck rows"),
])
def test_garbled_cpu_report_fails(tmp_path, text, message):
    with pytest.raises(bias.BiasError, match=message):
        bias.read_cpu(write(tmp_path, "cpu.md", text))


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

def test_template_source_has_the_hand_calculation_s_segment_count():
    text = netlist.render("swing_rx", netlist.load_sizes(SIZES), "test")
    assert sum(line.startswith("XMPR") for line in text.splitlines()) == bias.SOURCE_SEGMENTS


def test_hand_vb_against_the_receiver_at_tt(tmp_path):
    sizes = netlist.load_sizes(SIZES)
    corner = bias.corner_named("tt")
    simulated = bias.simulated_vb(sizes, corner, tmp_path)
    hand = bias.hand_vb(sizes, corner, tmp_path)
    assert abs(hand.vb - simulated) <= 0.020
    # a stack counted at half its length reads far outside the same band
    halved = bias.hand_vb(sizes, corner, tmp_path, count=sizes["receiver"]["replica"]["count"] // 2)
    assert abs(halved.vb - simulated) > 0.020
