# ------------------------------------------------------------------------------
# test_size_report.py    tests of the size report and its Pareto plot
# ------------------------------------------------------------------------------

import math

import pytest

from misa_swing import aggregate, search, size

LIMITS = {"bit_errors": 0.0, "data_rate": 1.0, "swing_min": 0.35, "swing_max": 0.65,
          "delay": 350.0, "energy": 0.3, "psrr_step": 0.3, "idle_current": 1.0,
          "hold_errors": 0.0}
HEADER = {"name": "case", "items": [("Command", "`test`")]}


def point(label, topology, energy, delay, reference=False, peak=None, **changes):
    """A solved point, comfortable on every row unless a margin is changed."""
    margins = {row: 0.0 if row == "data_rate" else 0.5 * limit for row, limit in LIMITS.items()}
    margins.update(delay=350.0 - delay, energy=0.3 - energy, **changes)
    worst = {row: (LIMITS[row] - margin, "ss_cold") for row, margin in margins.items()}
    worst.update(delay=(delay, "ss_cold"), energy=(energy, "ff_hot"))
    reported = {"peak_v": (peak, "ff_hot")} if peak is not None else {}
    outcome = search.Outcome((energy, delay), margins, dict(LIMITS), worst=worst, reported=reported)
    if reference:
        outcome = search.reference_outcome(outcome)
    return search.Point(label, "optuna", topology, {"driver.out.wn": 4.0}, outcome)


def result(points):
    chosen = search.winner(points)
    failures = {} if chosen else search.least_violating(points)
    return search.Result(points, [], "mj", chosen, [], failures)


# ------------------------------------------------------------------------------
# Rows left out
# ------------------------------------------------------------------------------

def test_rows_left_out_are_named_with_their_reasons():
    left = [(aggregate.Row("xtalk_glitch", "xtalk.glitch_v", 0.1, "max", "V", stretch=True),
             "stretch row"),
            ("hold_first_delay", "no hold bench in the search")]
    text = size.report(HEADER, result([point("optuna 0", "mj", 0.1, 300.0)]), left_out=left)
    assert "| xtalk_glitch | at most 0.1 V | stretch row |" in text
    assert "| hold_first_delay | - | no hold bench in the search |" in text
    assert "Row(" not in text


def test_row_left_out_twice_is_refused():
    row = aggregate.Row("qcrit", "qcrit.qcrit_fc", 100.0, "min", "fC", stretch=True)
    with pytest.raises(size.SizeError, match="qcrit is given twice"):
        size.report(HEADER, result([point("optuna 0", "mj", 0.1, 300.0)]),
                    left_out=[(row, "stretch row"), ("qcrit", "stretch row")])


# ------------------------------------------------------------------------------
# Full-swing reference
# ------------------------------------------------------------------------------

def test_reference_section_gives_its_free_rows_with_figures():
    points = [point("optuna 0", "mj", 0.24, 300.0, peak=0.62),
              point("optuna 1", "fullswing", 0.10, 250.0, reference=True, peak=1.21,
                    swing_max=-0.55, psrr_step=-0.4)]
    text = size.report(HEADER, result(points))
    section = text.split("Full-swing reference\n")[1].split("## ")[0]
    assert "is not held to swing_min, swing_max, energy and psrr_step" in section
    assert "| swing_max | 1.2 | ss_cold | 0.65 | -0.55 |" in section
    assert "| energy | 0.1 | ff_hot | 0.3 | 0.2 |" in section
    assert "| peak_v | 1.21 | ff_hot | - | reported only |" in section
    assert "### fullswing, full-swing reference (1 points)" in text


def test_energy_ratio_to_the_reference():
    points = [point("optuna 0", "mj", 0.24, 300.0, peak=0.62),
              point("optuna 1", "fullswing", 0.10, 250.0, reference=True)]
    lines = size.reference_table(points, search.winner(points))
    assert "| optuna 0 | mj | winner | 0.24 | 300.0 | 0.62 | 2.40 | 1.20 |" in lines
    reference = "| optuna 1 | fullswing (reference) | least energy, comfortable | 0.1 | 250.0 | - |"
    assert f"{reference} 1.00 | 1.00 |" in lines


@pytest.mark.parametrize("reverse", [False, True])
def test_a_diode_topology_below_the_reference(reverse):
    points = [point("optuna 0", "mj", 0.08, 320.0), point("optuna 1", "ddc", 0.20, 320.0),
              point("optuna 2", "fullswing", 0.12, 300.0, reference=True),
              point("optuna 3", "fullswing", 0.05, 400.0, reference=True)]
    points = points[::-1] if reverse else points
    assert size.below_reference(points) == \
        "mj lies below the full-swing reference's front at the 350 ps delay limit, " \
        "with 0.08 pJ against the reference's 0.12 pJ."


@pytest.mark.parametrize("reverse", [False, True])
def test_no_diode_topology_below_the_reference(reverse):
    points = [point("optuna 0", "mj", 0.24, 320.0), point("optuna 1", "mj", 0.05, 500.0),
              point("optuna 2", "fullswing", 0.10, 300.0, reference=True)]
    points = points[::-1] if reverse else points
    sentence = size.below_reference(points)
    assert sentence.startswith("No diode topology lies below the full-swing reference's front "
                               "at the 350 ps delay limit")
    assert "0.1 pJ" in sentence and "mj, takes 0.24 pJ" in sentence


def test_missing_delay_limit_is_refused():
    bare = point("optuna 0", "mj", 0.1, 300.0)
    limits = {row: limit for row, limit in LIMITS.items() if row != "delay"}
    bare = search.Point(bare.label, bare.phase, bare.topology, bare.values,
                        search.Outcome(bare.outcome.objectives, bare.outcome.margins, limits))
    with pytest.raises(size.SizeError, match="no delay limit"):
        size.below_reference([bare, point("optuna 1", "fullswing", 0.1, 300.0, reference=True)])


def test_peak_level_beside_the_rows_and_in_the_pareto_table():
    old = point("optuna 0", "mj", 0.1, 300.0)
    new = point("optuna 1", "ddc", 0.2, 200.0, peak=0.58)
    assert "| peak_v | - | - | - | reported only |" in size.point_rows(old)
    assert "| peak_v | 0.58 | ff_hot | - | reported only |" in size.point_rows(new)
    assert "| optuna 0 | 0.1 | 300.0 | - | yes | - |" in size.pareto_table([old])
    assert "| optuna 1 | 0.2 | 200.0 | 0.58 | yes | - |" in size.pareto_table([new])


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def test_plot_has_a_log_delay_axis_limits_and_fronts(tmp_path):
    unsolved = search.Point("optuna 9", "optuna", "mj", {},
                            search.unsolvable(LIMITS, "timestep too small"))
    points = [point("optuna 0", "mj", 0.10, 800.0), point("optuna 1", "mj", 0.20, 300.0),
              point("optuna 2", "mj", 0.25, 900.0),
              point("optuna 3", "fullswing", 0.30, 250.0, reference=True),
              point("optuna 4", "fullswing", 0.40, 18000.0, reference=True), unsolved]
    guides = search.plot_guides(points)
    assert guides.limits == {"delay": 350.0, "energy": 0.3}
    assert guides.fronts["mj"] == ([300.0, 800.0], [0.20, 0.10])
    assert guides.fronts["fullswing"] == ([250.0], [0.30])
    assert guides.references == {"fullswing"}
    assert unsolved not in guides.points

    output = tmp_path / "pareto.png"
    axis = search.plot(points, output, "test")
    assert output.read_bytes().startswith(b"\x89PNG")
    assert axis.get_xscale() == "log"
    labels = axis.get_legend_handles_labels()[1]
    assert "fullswing (full-swing reference) front" in labels
    assert "delay limit 350 ps" in labels and "energy limit 0.3 pJ" in labels
