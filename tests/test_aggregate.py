# ------------------------------------------------------------------------------
# test_aggregate.py    worst case over corners and spec rows
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from misa_swing.aggregate import (AggregateError, CornerFigures, Row, aggregate, load_rows, measured_rows,
                                  worst_case)

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "swing_link.limits.toml"
CONFIG = ROOT / "signoff" / "swing_link.toml"

DELAY = Row("delay", "prbs.delay_ps", 350, "max", "ps")
SWING = Row("swing_min", "prbs.swing_min_v", 0.35, "min", "V")
ERRORS = Row("bit_errors", "prbs.bit_errors", 0, "max", "bits")


def corners(figure, **values):
    return [CornerFigures(corner, {figure: value}) for corner, value in values.items()]


# ------------------------------------------------------------------------------
# Worst value and its corner, both orders
# ------------------------------------------------------------------------------

def test_max_row_takes_greatest():
    results = corners("prbs.delay_ps", tt=240.0, ss_hot=331.0, ff_cold=180.0)
    for ordered in (results, results[::-1]):
        worst = worst_case(DELAY, ordered)
        assert (worst.value, worst.corner) == (331.0, "ss_hot")


def test_min_row_takes_least():
    results = corners("prbs.swing_min_v", tt=0.41, ss_cold=0.37, ff_hot=0.44)
    for ordered in (results, results[::-1]):
        worst = worst_case(SWING, ordered)
        assert (worst.value, worst.corner) == (0.37, "ss_cold")


def test_tie_takes_first_corner():
    results = corners("prbs.delay_ps", tt=300.0, ss_hot=300.0)
    assert worst_case(DELAY, results).corner == "tt"
    assert worst_case(DELAY, results[::-1]).corner == "ss_hot"


# ------------------------------------------------------------------------------
# Margins at the limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("row, value, margin", [
    (DELAY, 350.001, -0.001),
    (DELAY, 349.999,  0.001),
    (SWING, 0.3499,  -0.0001),
    (SWING, 0.3501,   0.0001),
])
def test_margin_just_past_and_inside(row, value, margin):
    worst = worst_case(row, corners(row.figure, tt=value))
    assert worst.margin == pytest.approx(margin, abs=1e-9)
    assert worst.passed == (margin > 0)


def test_relative_margin():
    assert worst_case(DELAY, corners(DELAY.figure, tt=280.0)).relative_margin == pytest.approx(70 / 350)
    assert worst_case(SWING, corners(SWING.figure, tt=0.28)).relative_margin == pytest.approx(-0.07 / 0.35)
    assert worst_case(ERRORS, corners(ERRORS.figure, tt=0)).relative_margin is None


# ------------------------------------------------------------------------------
# Bad and infeasible corners
# ------------------------------------------------------------------------------

def test_missing_figure_names_corner():
    results = corners("prbs.delay_ps", tt=240.0) + [CornerFigures("ss_hot", {"prbs.energy_pj": 0.1})]
    with pytest.raises(AggregateError, match="ss_hot"):
        worst_case(DELAY, results)


def test_nan_fails():
    with pytest.raises(AggregateError, match="ff_cold"):
        worst_case(DELAY, corners("prbs.delay_ps", tt=240.0, ff_cold=math.nan))


def test_repeated_and_empty_results_fail():
    with pytest.raises(AggregateError, match="twice"):
        worst_case(DELAY, corners("prbs.delay_ps", tt=240.0) * 2)
    with pytest.raises(AggregateError):
        aggregate([DELAY], [])


def test_non_switching_corner_is_infeasible():
    results = corners("prbs.delay_ps", tt=240.0)
    results.append(CornerFigures("ss_cold", {"prbs.delay_ps": math.inf}, False, "no edge at dout"))
    summary = aggregate([DELAY], results)
    assert not summary.feasible and not summary.passed
    assert summary.infeasible == [("ss_cold", "no edge at dout")]
    assert (summary.worst[0].value, summary.worst[0].corner) == (math.inf, "ss_cold")


def test_stretch_and_mismatch_rows():
    stretch = Row("qcrit", "qcrit.qcrit_fc", 100, "min", stretch=True)
    mismatch = Row("rx_offset", "rxoff.offset_mv", 40, "max", samples=40, corners=("tt",))
    results = [CornerFigures("tt", {DELAY.figure: 240.0, stretch.figure: 60.0})]
    summary = aggregate([DELAY, stretch, mismatch], results)
    assert [item.row.name for item in summary.worst] == ["delay", "qcrit"]
    assert summary.passed and not summary.worst[1].passed


def test_row_corners_restrict_the_worst_case():
    row = Row("delay_tt", DELAY.figure, 350, "max", corners=("tt",))
    results = corners(DELAY.figure, tt=240.0, ss_hot=331.0)
    assert worst_case(row, results).corner == "tt"
    with pytest.raises(AggregateError, match="delay_tt"):
        worst_case(row, results[1:])


# ------------------------------------------------------------------------------
# Rows from the specification files
# ------------------------------------------------------------------------------

def test_project_rows_load():
    rows = {row.name: row for row in load_rows(LIMITS, CONFIG)}
    assert rows["bit_errors"].sense == "max"
    assert (rows["swing_min"].sense, rows["swing_min"].limit) == ("min", 0.35)
    assert (rows["delay"].sense, rows["delay"].limit) == ("max", 350)
    assert rows["psrr_step"].sense == "max"
    assert rows["hold_first_delay"].sense == "max"


def test_dout_rows_of_the_psrr_bench_are_left_to_sign_off():
    rows = load_rows(LIMITS, CONFIG)
    kept, left = measured_rows(rows, ("psrr",))
    reasons = {row.name: reason for row, reason in left}
    assert "write no dout" in reasons["psrr_bit_errors"]
    assert "write no dout" in reasons["psrr_extra_edges"]
    assert {"psrr_step", "psrr_ripple"} <= {row.name for row in kept}


def test_min_and_max_give_two_rows(tmp_path):
    path = tmp_path / "both.toml"
    path.write_text('[[spec]]\nname = "swing"\nfigure = "prbs.swing_v"\nmin = 0.35\nmax = 0.65\n')
    assert [(row.name, row.sense) for row in load_rows(path)] == [("swing", "min"), ("swing", "max")]


@pytest.mark.parametrize("text, match", [
    ('[[spec]\nname = "delay"\n',                                       "not valid TOML"),
    ('[[spec]]\nname = "delay"\nfigure = "prbs.delay_ps"\n',             "'delay' has neither min nor max"),
    ('[[spec]]\nname = "delay"\nfigure = "delay_ps"\nmax = 350\n',      "'delay': figure .* BENCH.NAME"),
    ('[[spec]]\nname = "delay"\nfigure = "prbs.delay_ps"\nmax = "350"\n', "'delay': max .* not a finite"),
])
def test_bad_spec_fails(tmp_path, text, match):
    path = tmp_path / "bad.toml"
    path.write_text(text)
    with pytest.raises(AggregateError, match=match) as caught:
        load_rows(path)
    assert "bad.toml" in str(caught.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(AggregateError, match="none.toml"):
        load_rows(tmp_path / "none.toml")


def test_corner_results_merge_benches_and_keep_infeasible_reasons():
    from types import SimpleNamespace
    from misa_swing.runner import Outcome
    points = [SimpleNamespace(name="tt"), SimpleNamespace(name="ss_cold")]
    decks = [SimpleNamespace(corner=points[0], bench="prbs"), SimpleNamespace(corner=points[0], bench="idle"),
             SimpleNamespace(corner=points[1], bench="prbs")]
    outcomes = [[Outcome({"prbs.delay_ps": 400.0})], [Outcome({"idle.current_ua": 0.1})],
                [Outcome({"prbs.bit_errors": 254.0}, False, "no edge at dout")]]
    from misa_swing.aggregate import corner_results
    results = corner_results(points, SimpleNamespace(decks=decks, outcomes=outcomes))
    assert results[0].values == {"prbs.delay_ps": 400.0, "idle.current_ua": 0.1} and results[0].feasible
    assert not results[1].feasible and results[1].reason == "prbs: no edge at dout"
