# ------------------------------------------------------------------------------
# test_verify_report.py    wire peak in the verify report
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from misa_swing import cli, runner
from misa_swing.aggregate import AggregateError, CornerFigures

ROOT = Path(__file__).resolve().parents[1]

FIGURES = {"prbs.bit_errors": 0.0, "prbs.bits_checked": 254.0, "prbs.rate_gbps": 1.0,
           "prbs.swing_min_v": 0.40, "prbs.swing_max_v": 0.50, "prbs.delay_ps": 250.0,
           "prbs.energy_pj": 0.2, "prbs.wire_delay_ps": 150.0}


def figures(peak):
    return {**FIGURES, "prbs.peak_v": peak}


# ------------------------------------------------------------------------------
# Greatest peak, unequal peaks in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_greatest_peak_in_both_orders(order):
    results = [CornerFigures("ss_cold", figures(0.712)), CornerFigures("ff_hot", figures(0.834))]
    line = cli.peak_line(results[::-1] if order else results)
    assert "is 0.834 V (peak_v), at ff_hot." in line
    assert "No row limits it" in line

    table = cli.corner_table(results)
    column = table[0].split(" | ").index("peak V")
    assert [row.split(" | ")[column] for row in table[2:]] == ["0.712", "0.834"]


def test_missing_peak_fails():
    results = [CornerFigures("tt", figures(0.7)), CornerFigures("ss_cold", dict(FIGURES))]
    with pytest.raises(AggregateError, match="prbs.peak_v missing at corner ss_cold"):
        cli.peak_line(results)


# ------------------------------------------------------------------------------
# Report of a verify run
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("high", ["ff_hot", "sf_cold"])
def test_verify_report_states_the_peak(tmp_path, monkeypatch, high):
    def prepare(bench, corner, candidates, folder, command, **options):
        return runner.Deck(bench, corner, folder, list(candidates))

    def run(decks, parallel=None, progress=None, keep_going=False):
        peaks = {deck.corner.name: 0.9 if deck.corner.name == high else 0.6 for deck in decks}
        outcomes = [[runner.Outcome(figures(peaks[deck.corner.name]))] for deck in decks]
        return runner.Batch(decks=list(decks), outcomes=outcomes, simulations=len(decks))

    monkeypatch.setattr(cli.runner, "prepare", prepare)
    monkeypatch.setattr(cli.runner, "run", run)
    code = cli.main(["verify", "--sizes", str(ROOT / "design/grd_kick.toml"), "--corners", "search",
                     "--benches", "prbs", "--runs", str(tmp_path), "--name", "peak"])
    assert code == 0
    text = (tmp_path / "peak/report.md").read_text()
    worst, corner_figures = text.split("## 2. Figures at each corner")
    assert f"is 0.900 V (peak_v), at {high}." in worst
    assert "| peak V |" in corner_figures
