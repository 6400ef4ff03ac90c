# ------------------------------------------------------------------------------
# test_rxstudy.py    tests of the receiver bench and reset sweep
# ------------------------------------------------------------------------------

import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from misa_swing import netlist, rxcheck, rxstudy
from misa_swing.rxstudy import Edge, FiguresError, Job

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design/grd.toml"
CASES = ROOT / "tests/cases/rxstudy"

# slow enough to read the tt threshold within a few mV of the DC sweep
TEST_RAMP     = 2e-3    # s
PLANT_V       = 0.010
SWEEP_V       = 0.020
EDGE_SHARE    = 0.10
CURRENT_SHARE = 0.10


# ------------------------------------------------------------------------------
# Bench at tt
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    corner = rxcheck.signoff_corners(["tt"])[0]
    files = rxstudy.bench_files(netlist.load_sizes(SIZES), "pytest")
    runs = rxstudy.Runs(tmp_path_factory.mktemp("rxstudy_tt"))
    jobs = [
        *rxstudy.bench_jobs(corner, files, "pytest"),
        Job("single", rxstudy.edge_deck(corner, rxstudy.single_edge(0), "pytest"), files),
        Job("dc_rise", rxstudy.sweep_deck(corner, "rise", "pytest"), files),
        Job("ramp_rise", rxstudy.ramp_deck(corner, "rise", TEST_RAMP, "pytest"), files, stops=True),
    ]
    results = runs.run(jobs)
    half = corner.vdd / 2
    flip, _ = rxcheck.dc_threshold(results["dc_rise"], "rise", half)
    assert flip is not None, "the DC sweep of the bench source did not flip dout"

    # held levels planted on either side of the flip point
    planted = [Job(f"plant_{name}", rxstudy.hold_deck(corner, 0.0, flip + offset, "pytest"), files)
               for name, offset in (("above", PLANT_V), ("below", -PLANT_V))]
    results.update(runs.run(planted))
    return corner, results, flip


def test_single_edge_agrees_with_the_bench(tt):
    corner, results, _ = tt
    figures = rxstudy.bench_figures(results, corner)
    high = rxstudy.held_high(corner)
    alone = rxstudy.read_edges(results["single"], "wire_in", high / 2, rxstudy.single_edge(0),
                               corner.vdd / 2)
    assert len(alone) == 1 and math.isfinite(alone[0].delay)
    assert math.isfinite(figures["rise_hold_ps"])
    assert figures["rise_hold_ps"] == pytest.approx(alone[0].delay * 1e12, rel=EDGE_SHARE)


def test_dc_sweep_agrees_with_a_slow_ramp(tt):
    corner, results, flip = tt
    ramp = rxcheck.read_ramp(results["ramp_rise"], "rise", corner.vdd / 2)
    assert ramp is not None
    assert abs(ramp - flip) < SWEEP_V


def test_planted_levels_are_kept_and_lost(tt):
    corner, results, _ = tt
    above = rxstudy.read_held(results["plant_above"], 1, corner.vdd)
    below = rxstudy.read_held(results["plant_below"], 1, corner.vdd)
    assert rxstudy.state(above.kept) == rxstudy.KEPT
    assert rxstudy.state(below.kept) == rxstudy.LOST


@pytest.mark.parametrize("level", ["low", "high"])
def test_static_current_after_the_hold(tt, level):
    corner, results, _ = tt
    figures = rxstudy.bench_figures(results, corner)
    point, held = figures[f"rx_op_{level}_na"], figures[f"rx_hold_{level}_na"]
    assert point > 0
    assert held == pytest.approx(point, rel=CURRENT_SHARE)


# ------------------------------------------------------------------------------
# Figures file
# ------------------------------------------------------------------------------

def test_missing_figure_fails():
    with pytest.raises(FiguresError, match="corner tt: figure rise_single_ps is missing"):
        rxstudy.load_figures(CASES / "missing_figure.json")


def test_garbled_figure_fails():
    with pytest.raises(FiguresError, match="corner tt: figure rx_op_high_na is garbled"):
        rxstudy.load_figures(CASES / "garbled_figure.json")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FiguresError, match="missing"):
        rxstudy.load_figures(tmp_path / "figures.json")


def test_figures_round_trip(tmp_path):
    data = json.loads((CASES / "garbled_figure.json").read_text())
    values = data["corners"]["tt"]
    values["rx_op_high_na"] = 46.0741
    values["fall_single_ps"] = rxstudy.NO_EDGE
    values["held_high"] = rxstudy.LOST
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(data))
    header, figures = rxstudy.load_figures(path)
    assert header["step"] == "bench"
    assert math.isinf(figures["tt"]["fall_single_ps"])
    assert ("tt", "fall_single_ps") in rxstudy.misses("bench", figures)
    assert ("tt", "held_high") in rxstudy.misses("bench", figures)


# ------------------------------------------------------------------------------
# Edges on synthetic waveforms
# ------------------------------------------------------------------------------

VDD = 1.2
HIGH = 0.5


def ramp_wave(time, initial, edges, level, rise_ps=30.0):
    # a level with linear edges, each (time in s, new bit)
    wave = np.full_like(time, level * initial)
    for when, bit in edges:
        start = level * (1 - bit)
        fraction = np.clip((time - when) / (rise_ps * 1e-12), 0, 1)
        after = time >= when
        wave[after] = (start + (level * bit - start) * fraction)[after]
    return wave


def synthetic(pattern, delays_ps):
    time = np.arange(0, pattern.stop_ns * 1e-9, 1e-12)
    edges = [(pattern.time(bit), 1 if sense > 0 else 0) for bit, sense in pattern.edges()]
    wire = ramp_wave(time, pattern.initial, edges, HIGH)
    later = [(when + delay * 1e-12, bit) for (when, bit), delay in zip(edges, delays_ps)
             if delay is not None]
    dout = ramp_wave(time, pattern.initial, later, VDD)
    return time, wire, dout


def test_edge_that_never_switches_reads_no_edge(tmp_path):
    pattern = rxstudy.Pattern(0, (1, 1, 0, 1, 1))
    time, wire, dout = synthetic(pattern, [200.0, None, None])
    edges = rxstudy.analyse_edges(time, wire, dout, pattern, HIGH / 2, VDD / 2)
    assert edges[0].delay * 1e12 == pytest.approx(200.0, abs=1.0)
    assert math.isinf(edges[1].delay) and math.isinf(edges[2].delay)
    assert rxstudy.picoseconds(edges[1].delay * 1e12) == rxstudy.NO_EDGE
    assert rxstudy.encode(rxstudy.DELAY, edges[1].delay * 1e12) == rxstudy.NO_EDGE


def test_late_output_is_not_paired_with_a_later_edge():
    # dout falls for the 0 bit only after the next falling edge has begun
    pattern = rxstudy.Pattern(0, (1, 0, 1, 0, 0))
    time, wire, dout = synthetic(pattern, [200.0, 2500.0, None, None])
    edges = rxstudy.analyse_edges(time, wire, dout, pattern, HIGH / 2, VDD / 2)
    assert math.isinf(edges[1].delay)


def test_wire_that_misses_an_edge_fails():
    pattern = rxstudy.Pattern(0, (1, 1, 0, 0))
    time, wire, dout = synthetic(pattern, [200.0, 200.0])
    with pytest.raises(rxcheck.CheckError, match="crosses"):
        rxstudy.analyse_edges(time, np.zeros_like(time), dout, pattern, HIGH / 2, VDD / 2)


@pytest.mark.parametrize("order", [(1, 2, 3, 4), (4, 3, 2, 1), (2, 4, 1, 3)])
def test_worst_edges_in_any_order(order):
    delays = {1: 300e-12, 2: 500e-12, 3: 120e-12, 4: 90e-12}
    senses = {1: 1, 2: 1, 3: -1, 4: -1}
    edges = [Edge(bit, senses[bit], 0.0, delays[bit]) for bit in order]
    rise, fall = rxstudy.worst_edges(edges)
    assert (rise.bit, fall.bit) == (2, 3)


def test_no_edge_is_the_worst():
    edges = [Edge(0, 1, 0.0, math.inf), Edge(1, 1, 0.0, 400e-12), Edge(2, -1, 0.0, 100e-12)]
    assert rxstudy.worst_edges(edges)[0].bit == 0
    assert rxstudy.worst_edges(list(reversed(edges)))[0].bit == 0


def test_printed_figures_are_checked(tmp_path):
    job = Job("point", [])
    garbled = rxcheck.Result(job, tmp_path, log="misa: rx_na = fast\nmisa: done = 1\n")
    with pytest.raises(rxcheck.CheckError, match="unparsable"):
        rxstudy.printed(garbled, ["rx_na"])
    short = rxcheck.Result(job, tmp_path, log="misa: rx_na = 46.1\nmisa: done = 1\n")
    with pytest.raises(rxcheck.CheckError, match="printed no wire_na"):
        rxstudy.printed(short, ["rx_na", "wire_na"])


def test_unknown_corner_does_not_run(tmp_path):
    arguments = ["bench", "--sizes", str(SIZES), "--corners", "tt_nowhere", "--runs", str(tmp_path)]
    assert rxstudy.main(arguments) == 2


def test_failing_deck_stops_the_step(tmp_path, monkeypatch):
    # an element with an unknown model makes ngspice stop at once
    original = rxstudy.edge_deck

    def broken(corner, pattern, command):
        return [deck.replace("Cload dout", "Qbroken dout nowhere\nCload dout")
                for deck in original(corner, pattern, command)]

    monkeypatch.setattr(rxstudy, "edge_deck", broken)
    (tmp_path / "broken").mkdir()
    (tmp_path / "broken/figures.json").write_text("{}")
    arguments = ["bench", "--sizes", str(SIZES), "--corners", "tt", "--name", "broken",
                 "--runs", str(tmp_path)]
    assert rxstudy.main(arguments) == 2
    assert not (tmp_path / "broken/figures.json").exists()
    text = (tmp_path / "broken/report.md").read_text()
    assert "## 1. Failures" in text and "edges_low_tt" in text


# ------------------------------------------------------------------------------
# Reset sweep
# ------------------------------------------------------------------------------

KICK = ROOT / "design/grd_kick.toml"
SWEPT = {("receiver", "reset", "wn"), ("receiver", "reset", "ng_n"), ("receiver", "source", "l")}


@pytest.mark.parametrize("width, length", [(6.0, 7.5), (18.0, 30.0)])
def test_variant_changes_the_swept_sizes_alone(width, length):
    original = KICK.read_text()
    written = rxstudy.variant_text(original, rxstudy.Point(width, length))
    before = rxstudy.flat(tomllib.loads(original))
    after = rxstudy.flat(tomllib.loads(written))
    assert before.keys() == after.keys()
    assert {key for key in before if before[key] != after[key]} == SWEPT
    assert after[("receiver", "reset", "wn")] == width
    assert after[("receiver", "reset", "ng_n")] == int(width / 2)
    assert after[("receiver", "source", "l")] == length

    changed = [pair for pair in zip(original.splitlines(), written.splitlines()) if pair[0] != pair[1]]
    assert len(original.splitlines()) == len(written.splitlines())
    assert len(changed) == 3


def test_variant_without_fingers_fails():
    original = KICK.read_text().replace("[receiver.reset]\nwn   = 12.0\nng_n = 6\n",
                                        "[receiver.reset]\nwn   = 12.0\n")
    assert "ng_n = 6" not in original
    with pytest.raises(rxcheck.CheckError, match="no receiver.reset.ng_n"):
        rxstudy.variant_text(original, rxstudy.Point(6.0, 15.0))


def test_widths_read_in_order():
    assert rxstudy.reset_widths("6,12,18") == [6.0, 12.0, 18.0]
    assert [rxstudy.Point(width, 15.0).fingers for width in (6.0, 12.0, 18.0)] == [3, 6, 9]


@pytest.mark.parametrize("widths, message", [
    ("6,x,18", "garbled"), ("6,,18", "garbled"), ("", "garbled"), ("6,-12", "garbled"),
    ("0", "garbled"), ("nan", "garbled"), ("6,6", "twice"), ("7", "whole number"),
])
def test_garbled_widths_fail(widths, message):
    with pytest.raises(rxcheck.CheckError, match=message):
        rxstudy.reset_widths(widths)


def test_garbled_list_stops_the_sweep(tmp_path):
    for widths, sources in (("6,twelve", "15"), ("6,12", "7.5;15")):
        arguments = ["sweep", "--sizes", str(KICK), "--widths", widths, "--sources", sources,
                     "--name", "garbled", "--runs", str(tmp_path)]
        assert rxstudy.main(arguments) == 2
    assert not (tmp_path / "garbled").exists()


def sweep_point(fall_hold, prbs_fall, ff_hot_na, held="kept"):
    return {"reset_wn_um": 12.0, "reset_ng": 6, "source_l_um": 15.0,
            "vb_over_high_ss_hot_v": 0.15, "vb_over_high_ff_hot_v": 0.09,
            "vb_over_high_fs_hot_v": 0.11, "fall_hold_ps": fall_hold, "prbs_fall_ps": prbs_fall,
            "prbs_lost": 0, "rx_hold_high_ff_hot_na": ff_hot_na, "rx_hold_high_fs_hot_na": 100.0,
            "held_high_ff_hot": held, "held_high_fs_hot": "kept"}


def both_orders(first, second):
    forward = {"a": first, "b": second}
    backward = {"b": second, "a": first}
    return rxstudy.best_point(forward), rxstudy.best_point(backward)


@pytest.mark.parametrize("first, second, best", [
    # the faster point draws too much at ff_hot
    (sweep_point(300.0, 290.0, 400.0), sweep_point(250.0, 240.0, 600.0), "a"),
    # both within the limit, the faster wins
    (sweep_point(300.0, 290.0, 400.0), sweep_point(250.0, 240.0, 450.0), "b"),
    # the fall is the slower of the hold and PRBS falls
    (sweep_point(200.0, 320.0, 400.0), sweep_point(310.0, 305.0, 400.0), "b"),
    # a case just past the limit and one on it
    (sweep_point(300.0, 290.0, 500.0), sweep_point(250.0, 240.0, 500.1), "a"),
    # a fall with no dout edge is never the best
    (sweep_point(math.inf, 290.0, 100.0), sweep_point(330.0, 320.0, 200.0), "b"),
    # a lost held bit at ff_hot is never the best
    (sweep_point(300.0, 290.0, 400.0), sweep_point(250.0, 240.0, 300.0, "lost"), "a"),
])
def test_best_point_in_both_orders(first, second, best):
    assert both_orders(first, second) == (best, best)


def test_no_point_within_the_current_limit():
    assert both_orders(sweep_point(300.0, 290.0, 600.0), sweep_point(250.0, 240.0, 700.0)) == (None, None)


def test_sweep_figures_round_trip_and_garbled(tmp_path):
    path = tmp_path / "figures.json"
    figures = {"w6_l7.5": sweep_point(300.0, math.inf, 400.0)}
    rxstudy.write_figures(path, "sweep", {"command": "pytest"}, figures)
    header, loaded = rxstudy.load_figures(path)
    assert header["step"] == "sweep"
    assert math.isinf(loaded["w6_l7.5"]["prbs_fall_ps"])
    assert ("w6_l7.5", "prbs_fall_ps") in rxstudy.misses("sweep", loaded)

    data = json.loads(path.read_text())
    data["points"]["w6_l7.5"]["source_l_um"] = -15.0
    path.write_text(json.dumps(data))
    with pytest.raises(FiguresError, match="point w6_l7.5: figure source_l_um is garbled"):
        rxstudy.load_figures(path)

    data["points"]["w6_l7.5"]["source_l_um"] = 15.0
    del data["points"]["w6_l7.5"]["rx_hold_high_ff_hot_na"]
    path.write_text(json.dumps(data))
    with pytest.raises(FiguresError, match="figure rx_hold_high_ff_hot_na is missing"):
        rxstudy.load_figures(path)
