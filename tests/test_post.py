# ------------------------------------------------------------------------------
# test_post.py    prbs and hold bench figures
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from misa_swing import aggregate, post, prbs

ROOT = Path(__file__).resolve().parents[1]

STEP = 5e-12
VDD = 1.2


def square(bits, delay, initial=0, start_ns=prbs.START_NS):
    # logic waveform with 20 ps ramps, bit k from start + k ns, shifted by delay
    stop = (start_ns + len(bits) + 5) * 1e-9
    time = np.arange(0.0, stop, STEP)
    points = prbs.pwl(bits, start_ns=start_ns, initial=initial)
    times = np.array([t for t, _ in points]) * 1e-9 + delay
    levels = np.array([level for _, level in points], dtype=float)
    return time, VDD * np.interp(time, times, levels)


def prbs_waves(dout_delay=200e-12, high=0.8, low=0.4, current=50e-6):
    bits = prbs.pattern()
    time, din = square(bits, 30e-12)
    _, dout = square(bits, 30e-12 + dout_delay)
    _, wire = square(bits, 30e-12 + 100e-12)
    wire = low + (high - low) * wire / VDD
    return {
        "time": time, "din": din, "dout": dout, "wire_in": wire,
        "i_vdd": np.full_like(time, -current), "vdd": np.full_like(time, VDD),
    }


def bit_time(index):
    return (prbs.START_NS + index) * 1e-9 + 30e-12


# ------------------------------------------------------------------------------
# Clean run against hand figures
# ------------------------------------------------------------------------------

def test_clean_run_matches_hand_figures():
    figures = post.analyse_prbs(prbs_waves())
    assert figures.bit_errors == 0
    assert figures.bits_checked == 254
    assert figures.rate_gbps == pytest.approx(1.0)
    assert figures.delay_ps == pytest.approx(200, abs=2)
    assert figures.latency_ps == pytest.approx(200, abs=2)
    # 50 uA from 1.2 V over 1 ns
    assert figures.energy_pj == pytest.approx(0.060, rel=1e-3)
    assert figures.swing_min_v == pytest.approx(0.4, abs=1e-3)
    assert figures.swing_max_v == pytest.approx(0.4, abs=1e-3)


# ------------------------------------------------------------------------------
# Bit errors
# ------------------------------------------------------------------------------

def test_planted_bit_error_is_counted():
    waves = prbs_waves()
    bits = prbs.pattern()
    index = 100
    centre = bit_time(index) + 200e-12 + 0.5e-9
    near = np.abs(waves["time"] - centre) < 0.1e-9
    waves["dout"][near] = 0.0 if bits[index] else VDD
    figures = post.analyse_prbs(waves)
    assert figures.bit_errors == 1


def test_dout_stuck_low_reads_errors_and_long_delay():
    waves = prbs_waves()
    waves["dout"] = np.zeros_like(waves["time"])
    figures = post.analyse_prbs(waves)
    ones = sum(prbs.pattern()[prbs.PREAMBLE:])
    assert figures.bit_errors == ones
    assert figures.delay_ps > 1000


# ------------------------------------------------------------------------------
# Worst edge and swing, unequal values in both orders
# ------------------------------------------------------------------------------

def slow_edge(waves, index, extra):
    # delay one dout edge by extra seconds
    edge = bit_time(index) + 200e-12
    window = (waves["time"] > edge - 0.1e-9) & (waves["time"] < edge + 10e-12 + extra)
    before = waves["dout"][np.argmin(np.abs(waves["time"] - (edge - 0.1e-9)))]
    waves["dout"][window] = before


@pytest.mark.parametrize("first, second", [(50e-12, 120e-12), (120e-12, 50e-12)])
def test_worst_delay_taken_in_both_orders(first, second):
    bits = prbs.pattern()
    edges = [k for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    waves = prbs_waves()
    slow_edge(waves, edges[20], first)
    slow_edge(waves, edges[40], second)
    figures = post.analyse_prbs(waves)
    assert figures.delay_ps == pytest.approx(200 + 120, abs=5)


@pytest.mark.parametrize("order", [0, 1])
def test_swing_extremes_in_both_orders(order):
    waves = prbs_waves()
    bits = prbs.pattern()
    highs = [k for k in range(prbs.PREAMBLE, len(bits)) if bits[k]]
    lows = [k for k in range(prbs.PREAMBLE, len(bits)) if not bits[k]]
    picked = (highs[5], highs[50]) if order == 0 else (highs[50], highs[5])
    for index, level in zip(picked, (0.70, 0.90)):
        end = bit_time(index + 1)
        near = np.abs(waves["time"] - end) < 3 * STEP
        waves["wire_in"][near] = level
    end = bit_time(lows[10] + 1)
    waves["wire_in"][np.abs(waves["time"] - end) < 3 * STEP] = 0.35
    figures = post.analyse_prbs(waves)
    assert figures.swing_min_v == pytest.approx(0.70 - 0.4, abs=2e-3)
    assert figures.swing_max_v == pytest.approx(0.90 - 0.35, abs=2e-3)


# ------------------------------------------------------------------------------
# Wire delay
# ------------------------------------------------------------------------------

def pattern_edges():
    bits = prbs.pattern()
    return [k for k in range(1, len(bits)) if bits[k] != bits[k - 1]]


def late_wire(time, late=None, default=100e-12, high=0.8, low=0.4):
    # wire_in with 20 ps ramps, the edge of bit k late[k] after din
    late = late or {}
    times, levels, level = [0.0], [0.0], 0
    for index, bit in enumerate(prbs.pattern()):
        if bit != level:
            edge = bit_time(index) + late.get(index, default)
            times += [edge, edge + prbs.EDGE_NS * 1e-9]
            levels += [level, bit]
            level = bit
    return low + (high - low) * np.interp(time, times, levels)


def rc_wire(time, delay, tau, high=0.8, low=0.4):
    # single pole, starting delay after din crosses vdd/2 in the middle of its ramp
    wire = np.full_like(time, low)
    level = 0
    for index, bit in enumerate(prbs.pattern()):
        if bit != level:
            start = bit_time(index) + 10e-12 + delay
            after = time > start
            step = (high - low) if bit else (low - high)
            wire[after] += step * (1 - np.exp(-(time[after] - start) / tau))
            level = bit
    return wire


def test_planted_wire_delay_is_found():
    waves = prbs_waves()
    waves["wire_in"] = late_wire(waves["time"], default=137e-12)
    figures = post.analyse_prbs(waves)
    assert figures.wire_delay_ps == pytest.approx(137, abs=1)
    assert figures.wire_edges_lost == 0
    assert not any(line.startswith("wire_") for line in figures.lines())


@pytest.mark.parametrize("first, second", [(150e-12, 320e-12), (320e-12, 150e-12)])
def test_worst_wire_delay_taken_in_both_orders(first, second):
    edges = pattern_edges()
    waves = prbs_waves()
    waves["wire_in"] = late_wire(waves["time"], {edges[20]: first, edges[40]: second})
    figures = post.analyse_prbs(waves)
    assert figures.wire_delay_ps == pytest.approx(320, abs=1)


@pytest.mark.parametrize("rise, fall", [(180e-12, 260e-12), (260e-12, 180e-12)])
def test_wire_delay_of_rising_and_falling_edges(rise, fall):
    bits = prbs.pattern()
    edges = pattern_edges()
    rising = next(k for k in edges[10:] if bits[k])
    falling = next(k for k in edges[10:] if not bits[k])
    waves = prbs_waves()
    waves["wire_in"] = late_wire(waves["time"], {rising: rise, falling: fall})
    figures = post.analyse_prbs(waves)
    assert figures.wire_delay_ps == pytest.approx(max(rise, fall) * 1e12, abs=1)
    assert figures.wire_edges_lost == 0


def test_collapsed_swing_keeps_a_finite_wire_delay():
    figures = post.analyse_prbs(prbs_waves(high=0.415, low=0.385))
    assert figures.swing_min_v == pytest.approx(0.030, abs=1e-3)
    assert figures.wire_delay_ps == pytest.approx(100, abs=1)
    assert figures.wire_edges_lost == 0


def test_first_wire_crossing_counts():
    # the wire dips back below the middle after a clean edge and recovers
    bits = prbs.pattern()
    index = next(k for k in pattern_edges()[10:] if bits[k] and bits[k + 1])
    waves = prbs_waves()
    edge = bit_time(index) + 10e-12
    dip = (waves["time"] > edge + 250e-12) & (waves["time"] < edge + 400e-12)
    waves["wire_in"][dip] = 0.45
    figures = post.analyse_prbs(waves)
    assert figures.wire_delay_ps == pytest.approx(100, abs=1)


def test_stuck_wire_loses_the_edge():
    # the wire holds its level through one bit that the next bit repeats,
    # so only that edge goes unanswered
    bits = prbs.pattern()
    index = next(k for k in pattern_edges()[10:] if bits[k + 1] == bits[k])
    waves = prbs_waves()
    begin, end = bit_time(index) - 0.1e-9, bit_time(index + 1) + 0.1e-9
    before = waves["wire_in"][np.argmin(np.abs(waves["time"] - begin))]
    waves["wire_in"][(waves["time"] > begin) & (waves["time"] < end)] = before
    figures = post.analyse_prbs(waves)
    assert figures.wire_edges_lost == 1
    assert figures.wire_delay_ps == math.inf
    assert figures.edges_lost == 0


def test_rc_wire_delay_against_hand_figure():
    delay, tau = 40e-12, 90e-12
    waves = prbs_waves()
    waves["wire_in"] = rc_wire(waves["time"], delay, tau)
    figures = post.analyse_prbs(waves)
    # 1 ns bit against 90 ps, so the bit-end level is the final one
    assert figures.wire_delay_ps == pytest.approx((delay + tau * math.log(2)) * 1e12, abs=1)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

DECK_HEADER = "time v(din) v(dout) v(wire_in) i(vdd) v(vdd)"


def write_waves(path, waves, columns=post.COLUMNS, header=DECK_HEADER):
    rows = np.column_stack([waves[name] for name in columns])
    np.savetxt(path, rows, header=header, comments="")


def test_file_round_trip(tmp_path):
    path = tmp_path / "prbs_waves.txt"
    write_waves(path, prbs_waves())
    assert post.main(["prbs", str(path)]) == 0


def test_drawn_deck_alias_is_read(tmp_path):
    path = tmp_path / "prbs_waves.txt"
    write_waves(path, prbs_waves(), header="time v(din) v(dout) wire_in i(vdd) v(vdd)")
    assert post.main(["prbs", str(path)]) == 0


@pytest.mark.parametrize("header", [
    "time v(din) v(wire_in) v(dout) i(vdd) v(vdd)",
    "time v(din) v(dout) v(wire) i(vdd) v(vdd)",
    "time v(din) v(dout) v(wire_in) i(vdd)",
])
def test_columns_not_of_the_deck_fail(tmp_path, capsys, header):
    path = tmp_path / "prbs_waves.txt"
    write_waves(path, prbs_waves(), header=header)
    assert post.main(["prbs", str(path)]) == 1
    assert "are not those of the deck" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert post.main(["prbs", str(tmp_path / "none.txt")]) == 1
    assert "not found" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path, capsys):
    path = tmp_path / "prbs_waves.txt"
    write_waves(path, prbs_waves())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert post.main(["prbs", str(path)]) == 1
    assert "line 501" in capsys.readouterr().err


def test_short_row_fails(tmp_path):
    path = tmp_path / "prbs_waves.txt"
    write_waves(path, prbs_waves())
    lines = path.read_text().splitlines()
    lines[800] = " ".join(lines[800].split()[:4])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(post.PostError, match="fields"):
        post.read_waves(path)


def test_din_off_pattern_fails():
    waves = prbs_waves()
    waves["din"] = waves["din"][::-1].copy()
    with pytest.raises(post.PostError, match="din"):
        post.analyse_prbs(waves)


def test_run_too_short_fails():
    waves = prbs_waves()
    keep = waves["time"] < (prbs.START_NS + 200) * 1e-9
    with pytest.raises(post.PostError):
        post.analyse_prbs({name: value[keep] for name, value in waves.items()})


# ------------------------------------------------------------------------------
# Hold bench
# ------------------------------------------------------------------------------

HOLD_HEADER = " ".join(["time", *(f"v({kind}_{case.node})" for case in post.HOLD_CASES
                                    for kind in ("din", "dout")), "v(vdd)"])
HOLD_DELAYS = {"high": 150e-12, "low": 250e-12, "high_zero": 150e-12, "low_one": 150e-12}


def hold_waves(delays=None):
    # every dout edge of a case follows din by the case's delay
    delays = {**HOLD_DELAYS, **(delays or {})}
    waves = {}
    for case in post.HOLD_CASES:
        bits = post.hold_bits(case.initial, case.pulse)
        time, waves[f"din_{case.name}"] = square(bits, 30e-12, initial=case.initial)
        _, waves[f"dout_{case.name}"] = square(bits, 30e-12 + delays[case.name], initial=case.initial)
    waves["time"] = time
    waves["vdd"] = np.full_like(time, VDD)
    return waves


def late_return(waves, name, delay, extra):
    # the edge back to the held level comes extra seconds later
    edge = bit_time(1) + delay
    window = (waves["time"] > edge - 0.1e-9) & (waves["time"] < edge + 10e-12 + extra)
    waves[f"dout_{name}"][window] = waves[f"dout_{name}"][np.argmax(window) - 1]


def hold_delay_row():
    rows = aggregate.load_rows(ROOT / "signoff/swing_link.toml")
    return next(row for row in rows if row.figure == "hold.first_delay_ps")


def test_pulse_cases_return_to_the_held_level():
    assert post.hold_bits(1, pulse=True) == [0] + [1] * post.HOLD_BITS
    assert post.hold_bits(0, pulse=True) == [1] + [0] * post.HOLD_BITS


@pytest.mark.parametrize("high, low", [(150e-12, 250e-12), (250e-12, 150e-12)])
def test_hold_first_delay_is_worse_copy(high, low):
    lines = post.analyse_hold(hold_waves({"high": high, "low": low})).lines()
    assert lines[0] == "first_bit_errors = 0"
    assert float(lines[1].split("=")[1]) == pytest.approx(250, abs=2)


@pytest.mark.parametrize("held, pulse", [(200e-12, 300e-12), (300e-12, 200e-12)])
def test_first_delay_covers_the_pulse_cases(held, pulse):
    waves = hold_waves({"high": held, "low": held, "high_zero": pulse, "low_one": 100e-12})
    figures = post.analyse_hold(waves)
    assert figures.first_delay_ps == pytest.approx(300, abs=0.5)
    assert figures.pulse_delay_ps == pytest.approx(pulse * 1e12, abs=0.5)


@pytest.mark.parametrize("high_zero, low_one", [(120e-12, 280e-12), (280e-12, 120e-12)])
def test_pulse_delay_is_worse_pulse_case(high_zero, low_one):
    figures = post.analyse_hold(hold_waves({"high_zero": high_zero, "low_one": low_one}))
    assert figures.pulse_delay_ps == pytest.approx(280, abs=0.5)
    assert figures.first_delay_ps == pytest.approx(280, abs=0.5)
    assert figures.pulse_bit_errors == 0


@pytest.mark.parametrize("high_zero, low_one", [(90e-12, 40e-12), (40e-12, 90e-12)])
def test_return_delay_is_read_apart(high_zero, low_one):
    waves = hold_waves()
    late_return(waves, "high_zero", 150e-12, high_zero)
    late_return(waves, "low_one", 150e-12, low_one)
    figures = post.analyse_hold(waves)
    assert figures.pulse_return_delay_ps == pytest.approx(150 + 90, abs=3)
    assert figures.pulse_delay_ps == pytest.approx(150, abs=0.5)
    assert figures.first_delay_ps == pytest.approx(250, abs=0.5)


@pytest.mark.parametrize("delay_ps, passed", [(349.0, True), (351.0, False)])
def test_pulse_case_is_held_to_the_delay_limit(delay_ps, passed):
    figures = post.analyse_hold(hold_waves({"low_one": delay_ps * 1e-12}))
    assert figures.first_delay_ps == pytest.approx(delay_ps, abs=0.5)
    result = aggregate.CornerFigures("tt", {"hold.first_delay_ps": figures.first_delay_ps})
    row = hold_delay_row()
    assert row.limit == 350
    assert aggregate.worst_case(row, [result]).passed is passed


def test_hold_lost_first_bit_is_counted():
    waves = hold_waves()
    # dout of the high copy never leaves its held level for the first bit
    first = bit_time(0) + 0.1e-9
    waves["dout_high"][(waves["time"] > first) & (waves["time"] < bit_time(1) + 0.3e-9)] = VDD
    figures = post.analyse_hold(waves)
    assert figures.first_bit_errors >= 1


def test_lost_pulse_is_counted_apart():
    waves = hold_waves()
    waves["dout_high_zero"] = np.full_like(waves["time"], VDD)
    figures = post.analyse_hold(waves)
    assert figures.pulse_bit_errors == 1
    assert figures.first_bit_errors == 1
    assert figures.pulse_edges_lost == 1 and figures.first_edges_lost == 1
    assert figures.return_edges_lost == 1
    assert figures.pulse_delay_ps > 1000


def test_hold_file_round_trip(tmp_path, capsys):
    path = tmp_path / "hold_waves.txt"
    write_waves(path, hold_waves(), post.HOLD_COLUMNS, HOLD_HEADER)
    assert post.main(["hold", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"first_bit_errors", "first_delay_ps", "pulse_bit_errors",
                            "pulse_delay_ps", "pulse_return_delay_ps"}
    assert float(printed["first_delay_ps"]) == pytest.approx(250, abs=0.5)


def test_hold_file_without_pulse_cases_fails(tmp_path, capsys):
    # a file of the two-case deck, before the pulse cases
    path = tmp_path / "hold_waves.txt"
    columns = ("time", "din_high", "dout_high", "din_low", "dout_low", "vdd")
    write_waves(path, hold_waves(), columns, "time v(din_h) v(dout_h) v(din_l) v(dout_l) v(vdd)")
    assert post.main(["hold", str(path)]) == 1
    assert "are not those of the deck" in capsys.readouterr().err


def test_garbled_hold_file_fails(tmp_path, capsys):
    path = tmp_path / "hold_waves.txt"
    write_waves(path, hold_waves(), post.HOLD_COLUMNS, HOLD_HEADER)
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    assert post.main(["hold", str(path)]) == 1
    assert "line 301" in capsys.readouterr().err


def test_missing_hold_file_fails(tmp_path, capsys):
    assert post.main(["hold", str(tmp_path / "hold_waves.txt")]) == 1
    assert "not found" in capsys.readouterr().err


def test_pulse_case_off_its_pattern_fails():
    waves = hold_waves()
    waves["din_low_one"] = waves["din_low"].copy()
    with pytest.raises(post.PostError, match="din"):
        post.analyse_hold(waves)


def test_sampling_latency_is_held_to_three_bits():
    waves = prbs_waves(dout_delay=3.5e-9)
    figures = post.analyse_prbs(waves)
    assert figures.latency_ps == pytest.approx(3000)
    assert figures.bit_errors > 0


# ------------------------------------------------------------------------------
# Wire peak and long-run levels
# ------------------------------------------------------------------------------

def test_peak_is_the_one_overshoot():
    waves = prbs_waves()
    # a 1.05 V spike of 40 ps inside compared bit 100
    centre = bit_time(100) + 300e-12
    spike = np.maximum(0.0, 1.0 - np.abs(waves["time"] - centre) / 20e-12)
    waves["wire_in"] = np.maximum(waves["wire_in"], 1.05 * spike)
    figures = post.analyse_prbs(waves)
    assert figures.peak_v == pytest.approx(1.05, abs=2e-3)
    assert figures.swing_max_v == pytest.approx(0.4, abs=1e-3)


def test_peak_of_a_clean_wire_is_its_high_level():
    assert post.analyse_prbs(prbs_waves()).peak_v == pytest.approx(0.8, abs=1e-3)


def test_peak_outside_the_compared_bits_is_not_counted():
    waves = prbs_waves()
    centre = bit_time(5) + 300e-12
    spike = np.maximum(0.0, 1.0 - np.abs(waves["time"] - centre) / 20e-12)
    waves["wire_in"] = np.maximum(waves["wire_in"], 1.05 * spike)
    assert post.analyse_prbs(waves).peak_v == pytest.approx(0.8, abs=1e-3)


def test_waves_without_the_wire_fail():
    waves = prbs_waves()
    del waves["wire_in"]
    with pytest.raises(post.PostError, match="wire_in"):
        post.analyse_prbs(waves)


def test_long_run_levels_read_at_the_run_ends():
    # seven ones end at bit 126, six zeros at bit 132
    assert post.longest_runs(prbs.pattern(), prbs.PREAMBLE, len(prbs.pattern())) == (126, 132)
    waves = prbs_waves()
    after_ones, after_zeros = bit_time(127) - 30e-12, bit_time(133) - 30e-12
    bump = 0.05 * (np.abs(waves["time"] - after_ones) < 60e-12)
    dip = 0.03 * (np.abs(waves["time"] - after_zeros) < 60e-12)
    waves["wire_in"] = waves["wire_in"] + bump - dip
    figures = post.analyse_prbs(waves)
    assert figures.long_high_v == pytest.approx(0.85, abs=1e-3)
    assert figures.long_low_v == pytest.approx(0.37, abs=1e-3)


def test_longest_runs_take_the_first_of_equal_runs():
    bits = [0, 1, 1, 0, 0, 1, 1, 0, 0]
    assert post.longest_runs(bits, 0, len(bits)) == (2, 4)
    assert post.longest_runs(bits[::-1], 0, len(bits)) == (3, 1)


def test_longest_runs_of_one_level_fail():
    with pytest.raises(post.PostError, match="one level"):
        post.longest_runs([1, 1, 1, 1], 0, 4)
