# ------------------------------------------------------------------------------
# test_screen.py    tests of the folded Plackett-Burman screen
# ------------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from misa_swing import cli, kit, screen, wire
from misa_swing.corners import CornerError

ROOT = Path(__file__).resolve().parents[1]
WIRE = {"metal": "Metal3", "width_um": 0.5, "spacing_um": 1.0, "length_um": 2000.0, "end_um": 6.0}

# Plackett and Burman's generator row for 12 runs (1946), as printed.
GENERATOR = [1, 1, -1, 1, 1, 1, -1, -1, -1, 1, -1]


def cyclic(row):
    """The 11 cyclic shifts of a generator row and the completing row of -1."""
    rows = [np.roll(row, -shift) for shift in range(len(row))]
    return np.array(rows + [[-1] * len(row)])


def as_rows(matrix):
    return sorted(tuple(int(value) for value in row) for row in matrix)


# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

def test_pydoe3_matrix_is_the_generator_design():
    # pyDOE3 writes the design with its columns in reverse order and every
    # sign changed; both keep it a Plackett-Burman design, so the matrix is
    # held to the printed generator's design under those two changes
    built = -cyclic(GENERATOR)[:, ::-1]
    assert as_rows(screen.base_matrix()) == as_rows(built)


def test_folded_design_is_balanced_orthogonal_and_negated():
    design = screen.folded(screen.base_matrix())
    assert design.shape == (24, 11)
    assert np.all(design.sum(axis=0) == 0)
    assert np.array_equal(design.T @ design, 24 * np.eye(11, dtype=int))
    assert np.array_equal(design[12:], -design[:12])


def test_the_23_contrasts_are_orthogonal():
    contrasts = screen.contrast_columns(screen.folded(screen.base_matrix()))
    assert len(contrasts) == 23
    matrix = np.array(list(contrasts.values()))
    assert np.array_equal(matrix @ matrix.T, 24 * np.eye(23, dtype=int))
    assert np.all(matrix.sum(axis=1) == 0)


def test_factor_levels_of_the_first_run():
    runs = screen.design_runs(screen.folded(screen.base_matrix()))
    first, negated = runs[0], runs[12]
    codes = dict(zip(screen.COLUMN_NAMES, first.coded))
    for factor in screen.FACTORS:
        expected = factor.high if codes[factor.name] > 0 else factor.low
        assert first.levels[factor.name] == expected
        other = factor.low if codes[factor.name] > 0 else factor.high
        assert negated.levels[factor.name] == other
    corner = first.corner()
    assert corner.vdd == first.levels["supply"]
    assert corner.temp == first.levels["temperature"]
    assert corner.section == f"mos_{first.levels['corner']}"
    assert (corner.wire_r, corner.wire_c) == (0, 0)


def test_direct_pair_holds_every_other_factor_at_its_centre():
    low, high = screen.direct_runs("supply")
    assert (low.levels["supply"], high.levels["supply"]) == (1.08, 1.32)
    for name in ("corner", "mismatch", "temperature", "width", "spacing", "thickness"):
        assert low.levels[name] == high.levels[name]
    assert low.levels["corner"] == "tt" and low.levels["mismatch"] is False
    assert low.levels["temperature"] == 27.0 and low.scale.nominal
    with pytest.raises(screen.ScreenError, match="no factor dummy1"):
        screen.direct_runs("dummy1")


# ------------------------------------------------------------------------------
# Effects
# ------------------------------------------------------------------------------

def synthetic(design):
    """Delay with a supply effect of -40 ps and a temperature effect of +12 ps."""
    columns = dict(zip(screen.COLUMN_NAMES, np.asarray(design).T))
    return 300.0 - 20.0 * columns["supply"] + 6.0 * columns["temperature"]


def test_effects_recovered_exactly_with_a_collapsed_run():
    design = screen.folded(screen.base_matrix())
    delay = synthetic(design)
    figures = [{"delay": value, "energy": 0.05, "swing_min_v": 0.4} for value in delay]
    # run 5 collapses: its swing is 10 mV, and its delay is still defined
    figures[4]["swing_min_v"] = 0.01
    found = screen.effects(design, [run["delay"] for run in figures])
    assert found["supply"] == pytest.approx(-40.0, abs=1e-9)
    assert found["temperature"] == pytest.approx(12.0, abs=1e-9)
    for name, value in found.items():
        if name not in ("supply", "temperature"):
            assert value == pytest.approx(0.0, abs=1e-9), name


def test_effect_is_high_less_low():
    assert screen.effect([1, -1, 1, -1], [5.0, 1.0, 7.0, 3.0]) == pytest.approx(4.0)
    assert screen.effect([-1, 1, -1, 1], [5.0, 1.0, 7.0, 3.0]) == pytest.approx(-4.0)


def test_effect_of_a_response_that_is_not_finite_fails():
    with pytest.raises(screen.ScreenError, match="not a finite number"):
        screen.effect([1, -1], [math.inf, 1.0])


# ------------------------------------------------------------------------------
# Ranking
# ------------------------------------------------------------------------------

def others(value=0.0):
    return {name: value for name in screen.FACTOR_NAMES}


@pytest.mark.parametrize("supply, corner", [(-30.0, 10.0), (10.0, -30.0)])
def test_ranking_by_magnitude_in_both_orders(supply, corner):
    found = {**others(), "supply": supply, "corner": corner}
    ranked = screen.ranking(found)
    first = "supply" if abs(supply) > abs(corner) else "corner"
    second = "corner" if first == "supply" else "supply"
    assert [ranked[0].name, ranked[1].name] == [first, second]
    assert ranked[0].effect == found[first]
    assert (ranked[0].rank, ranked[1].rank) == (1, 2)


def test_ranking_tie_keeps_factor_order_and_shares_the_rank():
    found = {**others(), "temperature": 5.0, "supply": -5.0, "width": 9.0}
    ranked = screen.ranking(found)
    assert [entry.name for entry in ranked[:3]] == ["width", "supply", "temperature"]
    assert [entry.rank for entry in ranked[:3]] == [1, 2, 2]
    assert [entry.tie for entry in ranked[:3]] == [False, False, True]


def test_ranking_with_a_missing_effect_fails():
    found = others()
    del found["thickness"]
    with pytest.raises(screen.ScreenError, match="thickness"):
        screen.ranking(found)


# ------------------------------------------------------------------------------
# Lenth
# ------------------------------------------------------------------------------

# 23 contrasts: two large, 21 small
CONTRASTS = [40.0, -25.0, 3.0, -2.0, 1.0, 4.0, -1.5, 2.5, 0.5, -3.5, 1.0, 2.0,
             -0.5, 1.5, -4.5, 3.0, -2.0, 0.8, -1.2, 2.2, 1.8, -0.7, 6.0]


def test_lenth_against_the_hand_figures():
    # Sorted magnitudes: 0.5 0.5 0.7 0.8 1 1 1.2 1.5 1.5 1.8 2 2 2 2.2 2.5 3 3 3.5
    # 4 4.5 6 25 40; the 12th of the 23 is 2.0, so s0 = 1.5 * 2.0 = 3.0.
    # Kept: magnitudes under 2.5 * s0 = 7.5, which drops 25 and 40 and keeps 21;
    # their median (the 11th) is 2.0, so PSE = 1.5 * 2.0 = 3.0.
    # d = 23 / 3 = 7.667; the t table gives 2.365 at 7 and 2.306 at 8 degrees
    # of freedom for 0.975, so t is about 2.326 and ME about 6.98.
    margins = screen.lenth(CONTRASTS)
    assert margins.contrasts == 23
    assert margins.s0 == pytest.approx(3.0)
    assert margins.pse == pytest.approx(3.0)
    assert margins.dof == pytest.approx(23 / 3)
    assert margins.me == pytest.approx(6.98, rel=0.005)
    # SME: gamma = (1 + 0.95 ** (1 / 23)) / 2 = 0.998886, so the t quantile of
    # SME / PSE at d degrees of freedom must be gamma
    assert stats.t.cdf(margins.sme / margins.pse, 23 / 3) == pytest.approx(0.998886, abs=1e-6)
    assert margins.sme > margins.me


def test_lenth_drops_only_contrasts_past_two_and_a_half_s0():
    # the largest is just under 2.5 * s0 = 7.5 and so stays in
    values = CONTRASTS[:]
    values[0], values[1] = 7.49, -7.49
    assert screen.lenth(values).pse == pytest.approx(1.5 * 2.0)
    values[0] = 7.51
    kept = sorted(abs(value) for value in values if abs(value) < 7.5)
    assert screen.lenth(values).pse == pytest.approx(1.5 * float(np.median(kept)))


@pytest.mark.parametrize("values, message", [
    ([1.0, 2.0], "at least 3"),
    ([1.0, math.nan, 2.0, 3.0], "not a finite"),
    ([0.0, 0.0, 0.0, 1.0, 2.0], "undefined"),
])
def test_lenth_of_bad_contrasts_fails(values, message):
    with pytest.raises(screen.ScreenError, match=message):
        screen.lenth(values)


# ------------------------------------------------------------------------------
# Direct pair
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("high, within", [
    (112.99, True),     # 12.99 against 10: inside 30 %
    (113.01, False),    # just past
    (107.01, True),
    (106.99, False),    # just past on the small side
    (90.0, False),      # wrong sign
])
def test_direct_pair_limit(high, within):
    check = screen.Check("delay", "supply", 10.0, 100.0, high)
    assert check.within is within


def test_direct_pair_sign():
    assert not screen.Check("delay", "supply", -10.0, 100.0, 110.0).sign_agrees
    assert screen.Check("delay", "supply", -10.0, 110.0, 100.0).within


# ------------------------------------------------------------------------------
# Wire factors
# ------------------------------------------------------------------------------

def test_thickness_up_ten_percent_against_hand():
    base, thick = wire.totals(WIRE), wire.totals(WIRE, wire.Scale(thickness=1.1))
    for index in range(3):
        assert thick.resistance[index] == pytest.approx(base.resistance[index] / 1.1)
        assert thick.side[index] == pytest.approx(base.side[index] * 1.1)
        assert thick.ground[index] == pytest.approx(base.ground[index])


def test_width_down_ten_percent_against_hand():
    rules = kit.metal_rules("Metal3")
    length = 2012.0
    narrow = wire.totals(WIRE, wire.Scale(width=0.9))
    # R = sheet / w * length; the area term goes with w, the fringe stays
    assert narrow.resistance[1] == pytest.approx(rules.sheet_mohm * 1e-3 / 0.45 * length)
    base = wire.totals(WIRE)
    assert narrow.resistance[1] == pytest.approx(base.resistance[1] / 0.9)
    area_change = rules.area_af_um2 * (0.45 - 0.5) * length * 1e-18
    assert narrow.ground[1] - base.ground[1] == pytest.approx(area_change)
    assert narrow.side[1] == pytest.approx(base.side[1])


def test_spacing_up_ten_percent_against_the_kit_rule():
    rules = kit.metal_rules("Metal3")
    wide = wire.totals(WIRE, wire.Scale(spacing=1.1))
    gap = 1.1 + kit.sidewall_offset(rules.sidewall_offset_um)
    assert wide.side[1] == pytest.approx(rules.sidewall_af_um / gap * 2012.0 * 1e-18)
    assert wide.side[1] < wire.totals(WIRE).side[1]


def test_thickness_of_the_wire_metal_from_the_itf():
    assert kit.metal_thickness("Metal3") == pytest.approx(0.49)


@pytest.mark.parametrize("text, message", [
    ("CONDUCTOR Metal2 {THICKNESS=0.49 }\n", "no CONDUCTOR Metal3"),
    ("CONDUCTOR Metal3 {WMIN=0.2 }\n", "no readable THICKNESS"),
    ("CONDUCTOR Metal3 {THICKNESS=0.4x9 }\n", "no readable THICKNESS"),
    ("CONDUCTOR Metal3 {THICKNESS=0.49 }\nCONDUCTOR Metal3 {THICKNESS=0.5 }\n", "twice"),
])
def test_garbled_itf_fails(tmp_path, text, message):
    path = tmp_path / "kit.itf"
    path.write_text(text)
    with pytest.raises(kit.KitError, match=message):
        kit.metal_thickness("Metal3", itf_file=path)


def test_missing_itf_and_wrong_kit_fail(tmp_path):
    with pytest.raises(kit.KitError, match="not found"):
        kit.metal_thickness("Metal3", itf_file=tmp_path / "none.itf")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.metal_thickness("Metal3", kit="nokit")


@pytest.mark.parametrize("factor", [0, -1.1, "1.1", True])
def test_bad_scale_fails(factor):
    with pytest.raises(wire.SizesError):
        wire.Scale(width=factor)


def test_scaled_model_states_its_scale():
    text = wire.render_wire(WIRE, "test", scale=wire.Scale(1.1, 0.9, 0.9))
    assert "* scaled     width x1.1, spacing x0.9, thickness x0.9 of 0.49 um (kit ITF)" in text
    assert "scaled" not in wire.render_wire(WIRE, "test")


# ------------------------------------------------------------------------------
# Responses of a run
# ------------------------------------------------------------------------------

def figures(**changes):
    values = {"prbs.wire_delay_ps": 220.0, "prbs.energy_pj": 0.05, "prbs.swing_min_v": 0.4,
              "prbs.swing_max_v": 0.5, "prbs.delay_ps": 450.0, "prbs.bit_errors": 0.0,
              "prbs.wire_edges_lost": 0.0}
    values.update(changes)
    return values


def test_responses_of_a_good_run():
    found = screen.responses("run07", figures(**{"prbs.delay_ps": math.inf}))
    assert found["delay"] == 220.0 and found["energy"] == 0.05
    assert math.isinf(found["dout_delay_ps"])


def test_missing_response_fails_naming_the_run():
    values = figures()
    del values["prbs.energy_pj"]
    with pytest.raises(screen.ScreenError, match=r"run07: no prbs.energy_pj"):
        screen.responses("run07", values)


@pytest.mark.parametrize("value", [math.nan, "0.05", None])
def test_garbled_response_fails_naming_the_run(value):
    with pytest.raises(screen.ScreenError, match="run09: prbs.energy_pj is garbled"):
        screen.responses("run09", figures(**{"prbs.energy_pj": value}))


def test_wire_that_does_not_move_fails_naming_the_run():
    values = figures(**{"prbs.wire_edges_lost": 64.0, "prbs.wire_delay_ps": math.inf})
    with pytest.raises(screen.ScreenError, match="run11: the wire does not follow 64 din edges"):
        screen.responses("run11", values)


def test_rows_out_of_range_fail(tmp_path):
    with pytest.raises(screen.ScreenError, match="rows"):
        screen.screen(ROOT / "design/mj_hand.toml", tmp_path, "test", rows=[0, 25])


# ------------------------------------------------------------------------------
# Figures file, report and chart
# ------------------------------------------------------------------------------

@pytest.fixture
def written(tmp_path):
    """A screen written from the synthetic delay, with a small spread on every run."""
    design = screen.folded(screen.base_matrix())
    runs = screen.design_runs(design)
    delay = synthetic(design) + 0.01 * np.arange(24)
    rows = [{"delay": value, "energy": 0.05 + 0.001 * index, "swing_min_v": 0.4,
             "swing_max_v": 0.5, "dout_delay_ps": 450.0, "bit_errors": 0.0}
            for index, value in enumerate(delay)]
    result = screen.Result(design, runs, rows, simulations=24, cpu_seconds=1.0)
    result.effects, result.lenth, result.ranked = screen.fit(design, rows)
    result.checks = [screen.Check("delay", "supply", result.effects["delay"]["supply"], 320.0, 280.0)]
    header = {"name": "case", "command": "test", "commit": "none", "seed": 1}
    data = screen.write(result, ROOT / "design/mj_hand.toml", tmp_path / "run", header)
    return tmp_path / "run", data


def test_report_of_a_written_result(written):
    folder, data = written
    text = (folder / "report.md").read_text()
    assert data["responses"]["delay"]["ranked"][0]["name"] == "supply"
    # ranked lists come before the run table
    assert text.index("Ranked factors, delay") < text.index("Ranked factors, energy") < text.index("Runs")
    assert "| 1 | supply | -40 | yes | yes |" in text
    assert "| delay | supply | -40 | 320 | 280 | -40 | 1.000 | agrees |" in text
    assert screen.load(folder / "screen.json")["seed"] == 1


def test_plot_from_the_figures_file(written, tmp_path):
    out = tmp_path / "effects.png"
    screen.plot(written[0] / "screen.json", out)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_figures_file_fails(tmp_path):
    with pytest.raises(screen.ScreenError, match="missing"):
        screen.load(tmp_path / "screen.json")


def test_garbled_figures_file_fails(written, tmp_path):
    data = json.loads((written[0] / "screen.json").read_text())
    data["responses"]["energy"]["effects"]["supply"] = "large"
    path = tmp_path / "screen.json"
    path.write_text(json.dumps(data))
    with pytest.raises(screen.ScreenError, match="energy fit holds a garbled number"):
        screen.load(path)
    del data["responses"]["delay"]
    path.write_text(json.dumps(data))
    with pytest.raises(screen.ScreenError, match="no fit"):
        screen.load(path)
    path.write_text("{not json")
    with pytest.raises(screen.ScreenError, match="cannot be read"):
        screen.load(path)


# ------------------------------------------------------------------------------
# Simulation: same seed, same figures
# ------------------------------------------------------------------------------

def test_same_seed_gives_the_same_runs(tmp_path):
    # runs 1 (with a mismatch sample) and 13 (its negation, without), twice
    # with seed 1 and run 1 once with seed 2
    sizes = ROOT / "design/mj_hand.toml"
    first = screen.screen(sizes, tmp_path / "a", "test", seed=1, rows=[1, 13])
    again = screen.screen(sizes, tmp_path / "b", "test", seed=1, rows=[1, 13])
    other = screen.screen(sizes, tmp_path / "c", "test", seed=2, rows=[1])
    assert first.runs[0].levels["mismatch"] and not first.runs[1].levels["mismatch"]
    assert first.figures == again.figures
    assert other.figures[0]["delay"] != first.figures[0]["delay"]
    deck = (tmp_path / "a" / "work" / "run01" / "deck.sp").read_text()
    assert ".options seed=1" in deck and "_mismatch" in deck
