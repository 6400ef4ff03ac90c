# ------------------------------------------------------------------------------
# test_evaluate.py    search pattern, stepped wire and candidate batches
# ------------------------------------------------------------------------------

import copy
import dataclasses
import math
import re
from pathlib import Path

import pytest

from misa_swing import aggregate, corners, evaluate, kit, netlist, prbs, runner, wire

ROOT = Path(__file__).resolve().parents[1]
PSRR_CORNERS = {"ddc": "sf_cold", "mj": "ff_hot"}
JOBS = 4


def signed_off(name):
    return next(corner for corner in corners.signoff_set() if corner.name == name)


def design():
    return netlist.load_sizes(ROOT / "design/first_link.toml")


def runs(bits):
    # (first index, length, level) of each run
    found, first = [], 0
    for index in range(1, len(bits) + 1):
        if index == len(bits) or bits[index] != bits[first]:
            found.append((first, index - first, bits[first]))
            first = index
    return found


# ------------------------------------------------------------------------------
# Search pattern
# ------------------------------------------------------------------------------

def test_search_pattern_holds_the_longest_runs_and_the_edges_after():
    sequence = prbs.prbs7(127)
    longest = {level: max(length for _, length, value in runs(sequence * 2) if value == level)
               for level in (0, 1)}
    assert longest == {0: 6, 1: 7}

    bits = prbs.search_pattern()
    assert len(bits) == prbs.SEARCH_BITS == 48
    assert bits == (sequence * 2)[prbs.SEARCH_START:prbs.SEARCH_START + 48]
    assert prbs.SEARCH_PREAMBLE + prbs.SEARCH_COMPARED == 48

    # each longest run is whole, and the bit after it is compared
    for level in (0, 1):
        held = [(first, length) for first, length, value in runs(bits)
                if value == level and length == longest[level]]
        assert len(held) == 1
        first, length = held[0]
        assert first >= prbs.SEARCH_PREAMBLE
        assert bits[first - 1] != level
        assert first + length < len(bits) and bits[first + length] != level


# ------------------------------------------------------------------------------
# Stepped wire
# ------------------------------------------------------------------------------

def element_totals(text, parameters):
    totals = {"r": 0.0, "c": 0.0}
    for line in text.splitlines():
        match = re.match(r"^([rc])\w*\s+\S+\s+\S+\s+\{(.*)\}$", line)
        if match:
            totals[match.group(1)] += eval(match.group(2), {}, dict(parameters))
    return totals


@pytest.mark.parametrize("level", wire.LEVELS)
def test_stepped_wire_totals_equal_the_wire_model(level):
    table = design()["wire"]
    point = corners.corner("variant", "tt", 27, 1.2, level, level)
    parameters = runner.wire_parameters(table, point)
    totals = element_totals(runner.stepped_wire("test"), parameters)
    model = wire.totals(table)
    assert totals["r"] == pytest.approx(model.resistance[level + 1], rel=1e-9)
    assert totals["c"] == pytest.approx(model.capacitance(level + 1), rel=1e-9)

    # by hand from the kit's rules, over the run and both ends
    length = table["length_um"] + 2 * table["end_um"]
    rules = kit.wire_rc(table["metal"], table["width_um"], table["spacing_um"], level, level)
    shielded = rules.c_ground_per_um + 2 * rules.c_side_per_um[0]
    assert totals["r"] == pytest.approx(rules.r_per_um * length, rel=1e-6)
    assert totals["c"] == pytest.approx(max(shielded, rules.c_isolated_per_um) * length, rel=1e-6)


# ------------------------------------------------------------------------------
# Real runs against the sign-off forms
# ------------------------------------------------------------------------------

def test_candidate_in_a_batch_matches_it_alone(tmp_path):
    tt = signed_off("tt")
    chosen = design()
    narrow, wide = copy.deepcopy(chosen), copy.deepcopy(chosen)
    narrow["wire"]["width_um"] = 0.4
    wide["wire"]["width_um"] = 0.8
    decks = [runner.prepare("prbs", tt, [narrow, chosen, wide], tmp_path / "batch", "test",
                            search=True, stepped_wire_model=True),
             runner.prepare("prbs", tt, [chosen], tmp_path / "alone", "test", search=True)]
    batch = runner.run(decks, parallel=2)
    stepped, alone = batch.outcomes[0][1].values, batch.outcomes[1][0].values
    for figure in ("prbs.energy_pj", "prbs.wire_delay_ps", "prbs.swing_min_v", "prbs.swing_max_v"):
        assert stepped[figure] == pytest.approx(alone[figure], rel=0.01), figure

    # the other wires reached the deck
    assert batch.outcomes[0][0].values["prbs.wire_delay_ps"] > stepped["prbs.wire_delay_ps"]
    assert batch.outcomes[0][2].values["prbs.wire_delay_ps"] < stepped["prbs.wire_delay_ps"]


def test_step_only_psrr_matches_the_full_bench(tmp_path):
    tt = signed_off("tt")
    decks = [runner.prepare("psrr", tt, [design()], tmp_path / "step", "test", search=True),
             runner.prepare("psrr", tt, [design()], tmp_path / "full", "test")]
    batch = runner.run(decks, parallel=2)
    step, full = batch.outcomes[0][0].values, batch.outcomes[1][0].values
    assert "psrr.ripple_coeff" not in step
    assert step["psrr.step_coeff"] == pytest.approx(full["psrr.step_coeff"], abs=0.02)


# ------------------------------------------------------------------------------
# Evaluation
# ------------------------------------------------------------------------------

def stuck_candidate():
    # The input inverter (0.15 um n, 80 um p) switches far above the wire's
    # high level, so dout never moves. At 40 um p it still switches at fs_hot.
    sizes = design()
    sizes["receiver"]["input"].update(wn=0.15, wp=80.0, ng_p=16)
    return sizes


def test_non_switching_candidate_is_infeasible(tmp_path):
    found, cost = evaluate.evaluate([stuck_candidate()], tmp_path, "test", PSRR_CORNERS, jobs=JOBS,
                                    apart=True)
    result = found[0]
    assert not result.feasible
    assert "no edge at dout" in result.reason
    for name in corners.SEARCH_CORNERS:
        values = result.figures[name]
        assert values["prbs.dout_edges"] == 0
        assert values["prbs.bit_errors"] == values["prbs.bits_checked"] == prbs.SEARCH_COMPARED
        assert values["prbs.delay_ps"] == math.inf
    assert set(result.figures) == {*corners.SEARCH_CORNERS, "psrr_tt", "psrr_sf_cold"}
    assert result.objectives[1] == math.inf
    assert result.margins["delay"] == -math.inf
    assert result.margins["bit_errors"] == -prbs.SEARCH_COMPARED
    assert cost.simulations == 10
    assert set(cost.cpu_per_bench) == set(evaluate.SEARCH_BENCHES)


def test_shared_batch_gives_the_figures_of_separate_batches(tmp_path):
    shared, cost = evaluate.evaluate([stuck_candidate()], tmp_path / "shared", "test", PSRR_CORNERS,
                                     jobs=JOBS)
    apart, _ = evaluate.evaluate([stuck_candidate()], tmp_path / "apart", "test", PSRR_CORNERS,
                                 jobs=JOBS, apart=True)
    assert shared[0].figures == apart[0].figures
    assert shared[0].margins == apart[0].margins
    assert cost.simulations == 10 and cost.cpu_per_bench == {}


def test_shared_batch_starts_with_the_slowest_decks():
    points = evaluate.corner_points()
    decks = [runner.Deck(bench, points[corner], Path("."), [])
             for bench, corner in (("idle", "ss_cold"), ("psrr", "tt"), ("prbs", "ff_hot"),
                                   ("prbs", "ss_cold"), ("idle", "ff_hot"))]
    ordered = sorted(decks, key=evaluate.slowest_first)
    assert [(deck.bench, deck.corner.name) for deck in ordered] == [
        ("prbs", "ss_cold"), ("prbs", "ff_hot"), ("psrr", "tt"), ("idle", "ss_cold"),
        ("idle", "ff_hot")]
    assert sorted(reversed(decks), key=evaluate.slowest_first) == ordered


def test_ngspice_error_makes_the_candidate_unsolved(tmp_path, monkeypatch):
    points = evaluate.corner_points()
    points["ff_hot"] = dataclasses.replace(points["ff_hot"], section="mos_nowhere")
    monkeypatch.setattr(evaluate, "corner_points", lambda: points)
    found, cost = evaluate.evaluate([design()], tmp_path, "test", PSRR_CORNERS, jobs=JOBS)
    result = found[0]
    assert not result.solved and not result.feasible
    assert result.reason.startswith("ff_hot: prbs: ") and "at corner ff_hot" in result.reason
    assert "ff_hot: idle: " in result.reason
    assert set(result.margins.values()) == {-math.inf}
    # each failed ff_hot deck ran once more alone
    assert (tmp_path / "prbs" / "alone" / "ff_hot_group0_part0_0" / runner.DECK).is_file()
    assert cost.simulations == 10 + 2


def test_rows_left_out_are_reported():
    kept, left = evaluate.measured_rows(psrr_corners=PSRR_CORNERS)
    reasons = {row.figure: reason for row, reason in left}
    assert "40 bits" in reasons["prbs.bits_checked"]
    assert "ripple" in reasons["psrr.ripple_coeff"]
    assert {row.figure for row in kept} >= {"prbs.bit_errors", "prbs.delay_ps", "prbs.energy_pj",
                                             "psrr.step_coeff", "idle.current_ua"}
    assert not any(row.stretch or row.samples for row in kept)

    elsewhere = aggregate.Row("delay_hot", "prbs.delay_ps", 350, "max", corners=("ss_hot",))
    kept, left = evaluate.measured_rows([elsewhere])
    assert not kept and "ss_hot" in left[0][1]


def test_candidates_group_by_their_cells():
    mj = netlist.load_sizes(ROOT / "design/mj_hand.toml")
    wide = design()
    wide["wire"]["width_um"] = 0.8
    assert evaluate.netlist_key(design()) == evaluate.netlist_key(wide)
    assert evaluate.netlist_key(design()) != evaluate.netlist_key(mj)
