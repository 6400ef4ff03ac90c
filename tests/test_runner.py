# ------------------------------------------------------------------------------
# test_runner.py    batched runs, failure semantics, non-switching links
# ------------------------------------------------------------------------------

import copy
import os
import re
import subprocess
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from misa_swing import corners, netlist, post, prbs, runner, wire

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"


def signed_off(name):
    return next(corner for corner in corners.signoff_set() if corner.name == name)


def design():
    return netlist.load_sizes(ROOT / "design/first_link.toml")


def case_deck(tmp_path, case, bench="idle", corner="tt"):
    # a hand-written deck in its own run folder, as prepare() would leave it
    folder = tmp_path / case
    folder.mkdir()
    shutil.copy(runner.spiceinit(), folder / ".spiceinit")
    shutil.copy(CASES / f"{case}.sp", folder / runner.DECK)
    return runner.Deck(bench, signed_off(corner), folder, [design()])


# ------------------------------------------------------------------------------
# Failures stop the step
# ------------------------------------------------------------------------------

def test_rejected_deck_stops_the_step(tmp_path):
    deck = case_deck(tmp_path, "rejected_deck")
    with pytest.raises(runner.RunError, match=r"rejected_deck/deck.sp at corner tt"):
        runner.run([deck])


def test_unparsable_line_stops_the_step(tmp_path):
    deck = case_deck(tmp_path, "garbled_print", corner="ff_hot")
    with pytest.raises(runner.RunError, match=r"corner ff_hot: unparsable value .*twelve"):
        runner.run([deck])


def test_missing_figure_stops_the_step(tmp_path):
    deck = case_deck(tmp_path, "missing_figure")
    with pytest.raises(runner.RunError, match="printed no hold_errors"):
        runner.run([deck])


@pytest.mark.parametrize("text, message", [
    ("misa: candidate = 0\nmisa: current_ua = 1\n", "before its end mark"),
    ("misa: candidate = 1\nmisa: done = 1\n", "out of order"),
    ("misa: candidate = 0\nmisa: current_ua = nan\nmisa: done = 1\n", "not a finite number"),
    ("misa: candidate = 0\nmisa: done = 1\nmisa: current_ua = 1\n", "after the end mark"),
    ("misa: candidate = 0\nmisa: current_ua: 1\nmisa: done = 1\n", "unparsable line"),
    ("Error: RHS \"v(nowhere)\" invalid\nmisa: candidate = 0\nmisa: done = 1\n", "ngspice reports"),
])
def test_garbled_logs_fail(text, message):
    deck = runner.Deck("idle", signed_off("tt"), Path("nowhere"), [design()])
    with pytest.raises(runner.RunError, match=message):
        runner.parse_log(text, deck)


def test_candidates_with_two_wires_fail(tmp_path):
    other = design()
    other["wire"]["spacing_um"] = 2.0
    with pytest.raises(runner.RunError, match="another wire"):
        runner.prepare("idle", signed_off("tt"), [design(), other], tmp_path / "idle", "test")


def test_non_positive_size_fails(tmp_path):
    sizes = design()
    sizes["receiver"]["input"]["wn"] = 0.0
    with pytest.raises(netlist.SizesError, match="receiver_input_wn = 0.0 is not positive"):
        runner.prepare("idle", signed_off("tt"), [sizes], tmp_path / "idle", "test")


def test_wire_without_width_fails(tmp_path):
    sizes = design()
    del sizes["wire"]["width_um"]
    with pytest.raises(wire.SizesError, match="no 'width_um'"):
        runner.prepare("idle", signed_off("tt"), [sizes], tmp_path / "idle", "test")


def test_no_candidate_fails(tmp_path):
    with pytest.raises(runner.RunError, match="no candidate"):
        runner.prepare("idle", signed_off("tt"), [], tmp_path / "idle", "test")


def test_folder_of_other_files_is_kept(tmp_path):
    (tmp_path / "notes.txt").write_text("keep")
    with pytest.raises(runner.RunError, match="not a run folder"):
        runner.prepare("idle", signed_off("tt"), [design()], tmp_path, "test")
    assert (tmp_path / "notes.txt").is_file()


def test_missing_spiceinit_fails(tmp_path, monkeypatch):
    corner = signed_off("tt")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(runner.RunError, match="spiceinit is missing"):
        runner.prepare("idle", corner, [design()], tmp_path / "idle", "test")


# ------------------------------------------------------------------------------
# A link that does not switch is an infeasible candidate
# ------------------------------------------------------------------------------

def stuck_waves():
    # din follows the pattern, dout never leaves 0 and the wire barely moves
    step = 5e-12
    bits = prbs.pattern()
    time = np.arange(0.0, (prbs.START_NS + len(bits) + 5) * 1e-9, step)
    points = prbs.pwl(bits)
    din = 1.2 * np.interp(time, [t * 1e-9 + 30e-12 for t, _ in points], [v for _, v in points])
    return {"time": time, "din": din, "dout": np.zeros_like(time),
            "wire_in": 0.3 + 0.01 * din, "i_vdd": np.full_like(time, -1e-6),
            "vdd": np.full_like(time, 1.2)}


def test_non_switching_link_is_infeasible(monkeypatch):
    monkeypatch.setattr(runner, "read_raw", lambda path, traces, deck: stuck_waves())
    deck = runner.Deck("prbs", signed_off("ss_cold"), Path("nowhere"), [design()])
    outcome = runner.figures(deck, 0, {})
    assert not outcome.feasible
    assert outcome.reason == "no edge at dout"
    assert outcome.values["prbs.bit_errors"] == 254
    assert outcome.values["prbs.delay_ps"] == math.inf


def hold_waves_without_pulse():
    # every case follows din 200 ps later, but dout of high_zero stays high
    step = 5e-12
    time = np.arange(0.0, (prbs.START_NS + post.HOLD_BITS + 6) * 1e-9, step)
    waves = {"time": time, "vdd": np.full_like(time, 1.2)}
    for case in post.HOLD_CASES:
        points = prbs.pwl(post.hold_bits(case.initial, case.pulse), initial=case.initial)
        for kind, delay in (("din", 30e-12), ("dout", 230e-12)):
            waves[f"{kind}_{case.name}"] = 1.2 * np.interp(
                time, [t * 1e-9 + delay for t, _ in points], [v for _, v in points])
    waves["dout_high_zero"] = np.full_like(time, 1.2)
    return waves


def test_lost_pulse_edges_read_no_edge(monkeypatch):
    monkeypatch.setattr(runner, "read_raw", lambda path, traces, deck: hold_waves_without_pulse())
    deck = runner.Deck("hold", signed_off("tt"), Path("nowhere"), [design()])
    values = runner.figures(deck, 0, {}).values
    assert values["hold.first_delay_ps"] == math.inf
    assert values["hold.pulse_delay_ps"] == math.inf
    assert values["hold.pulse_return_delay_ps"] == math.inf
    assert values["hold.pulse_bit_errors"] == 1


# ------------------------------------------------------------------------------
# A batch against single runs
# ------------------------------------------------------------------------------

def test_batch_matches_single_runs(tmp_path):
    first = design()
    second = copy.deepcopy(first)
    second["driver"]["pre1"].update(wn=4.0, wp=8.0)
    second["driver"]["out"].update(wn=4.0, wp=4.0, ng_n=2, ng_p=2)
    second["receiver"]["output"].update(wn=4.0, wp=8.0)
    candidates = [first, second]
    points = [signed_off("ff_hot"), signed_off("fs_hot")]

    decks, singles = [], []
    for corner in points:
        for bench in ("idle", "hold"):
            decks.append(runner.prepare(bench, corner, candidates,
                                        tmp_path / f"batch_{bench}_{corner.name}", "test"))
            for index, sizes in enumerate(candidates):
                singles.append(runner.prepare(bench, corner, [sizes],
                                              tmp_path / f"single_{bench}_{corner.name}_{index}",
                                              "test"))
    batch = runner.run(decks + singles)
    assert batch.simulations == 2 * len(decks) + len(singles)
    outcomes = batch.outcomes[:len(decks)]
    alone = [outcome[0] for outcome in batch.outcomes[len(decks):]]

    figures = ("idle.current_ua", "idle.wire_high_v", "idle.wire_low_v", "hold.first_delay_ps")
    for deck_index, outcome in enumerate(outcomes):
        for index in range(2):
            single = alone[2 * deck_index + index]
            for figure in figures:
                if figure in single.values:
                    assert outcome[index].values[figure] == pytest.approx(single.values[figure], rel=0.01)

    # the second candidate must differ, else alterparam could have done nothing
    for outcome in outcomes:
        key = "idle.current_ua" if "idle.current_ua" in outcome[0].values else "hold.first_delay_ps"
        assert abs(outcome[1].values[key] / outcome[0].values[key] - 1) > 0.1


# ------------------------------------------------------------------------------
# The tool's form against the sign-off form
# ------------------------------------------------------------------------------

def test_tool_form_matches_signoff_form(tmp_path):
    # the committed sign-off deck with literal cell netlists, run by hand
    ff_hot = signed_off("ff_hot")
    folder = tmp_path / "signoff_form"
    folder.mkdir()
    shutil.copy(runner.spiceinit(), folder / ".spiceinit")
    lines = (ROOT / "benches/idle.sp").read_text().splitlines()
    setup = ff_hot.header() + [f".include {ROOT / 'cells' / cell}.spice" for cell in runner.CELLS]
    setup.append(f".include {ROOT / 'benches/wire_pi3.sp'}")
    (folder / "deck.sp").write_text("\n".join(lines[:1] + setup + lines[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, env={**os.environ, "PDK": "ihp-sg13g2"}, check=True)
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert set(runner.PRINTED["idle"]) <= printed.keys()

    # every node is printed after the figures, and no node line reads as a figure
    assert re.search(r"^xrxh\.sb = \S+$", result.stdout, re.M)
    assert re.search(r"^xdrvl\.kg = \S+$", result.stdout, re.M)

    deck = runner.prepare("idle", ff_hot, [netlist.load_sizes(ROOT / "design/sizes.toml")], tmp_path / "tool_form", "test")
    values = runner.run([deck]).outcomes[0][0].values
    for name in ("current_ua", "wire_high_v", "wire_low_v", "rx_current_high_ua",
                 "drv_current_low_ua"):
        assert values[f"idle.{name}"] == pytest.approx(float(printed[name]), rel=1e-4)
    for state in ("high", "low"):
        parts = values[f"idle.rx_current_{state}_ua"] + values[f"idle.drv_current_{state}_ua"]
        assert values[f"idle.current_{state}_ua"] == pytest.approx(parts, rel=1e-4)
    assert "xrxh.sb = " in (deck.folder / "run.log").read_text()
