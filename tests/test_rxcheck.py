# ------------------------------------------------------------------------------
# test_rxcheck.py    tests of the receiver threshold and long-hold checks
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from misa_swing import netlist, rxcheck

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design/grd.toml"

# slow enough for the tt thresholds to settle, and still short to run
TEST_RAMP = 0.2     # s

# Deliberate test bug: the receiver input is moved 20 mV above the wire_in
# node that the ramp deck records, as if the source were offset unseen.
SHIFT_PATCH = (
    "Xrx   wire_in dout vdd 0 swing_rx",
    "* Deliberate test bug: the receiver sees the recorded wire_in plus 20 mV\n"
    "Vshift wire_shift wire_in 0.02\n"
    "Xrx   wire_shift dout vdd 0 swing_rx",
)


def planted(text):
    old, new = SHIFT_PATCH
    assert text.count(old) == 1, "the planted patch no longer applies to the ramp deck"
    return text.replace(old, new)


# ------------------------------------------------------------------------------
# Ramp against DC sweep at tt
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    corner = rxcheck.signoff_corners(["tt"])[0]
    sizes = netlist.load_sizes(SIZES)
    files = rxcheck.receiver_files(sizes, "pytest")
    jobs = []
    for direction in ("rise", "fall"):
        decks = rxcheck.ramp_deck(corner, direction, TEST_RAMP, "pytest")
        jobs.append(rxcheck.Job(f"ramp_{direction}", decks, files, stops=True))
        jobs.append(rxcheck.Job(f"planted_{direction}", [planted(deck) for deck in decks], files,
                                stops=True))
        jobs.append(rxcheck.Job(f"dc_{direction}", rxcheck.dc_deck(corner, direction, "pytest"), files))
    results = rxcheck.Runs(tmp_path_factory.mktemp("tt")).run(jobs)
    half = corner.vdd / 2

    def thresholds(prefix):
        return tuple(rxcheck.read_ramp(results[f"{prefix}_{direction}"], direction, half)
                     for direction in ("rise", "fall"))

    dc = rxcheck.dc_thresholds(results["dc_rise"], results["dc_fall"], half)
    return thresholds("ramp"), thresholds("planted"), dc


def test_ramp_agrees_with_dc_sweep(tt):
    ramp, _, dc = tt
    assert None not in ramp and None not in dc[:2]
    assert rxcheck.agree(ramp, dc[:2]) == {}


def test_dc_sweep_holds_each_state(tt):
    # the down sweep keeps dout high below the rising threshold, so each
    # sweep went on from its previous point
    _, _, (rising, falling, _) = tt
    assert rising - falling > 0.05


def test_planted_shift_is_caught(tt):
    ramp, shifted, dc = tt
    failures = rxcheck.agree(shifted, dc[:2])
    assert set(failures) == {"rising", "falling"}
    for name, moved in failures.items():
        assert moved == pytest.approx(-0.020, abs=0.004), name
    assert shifted[0] - ramp[0] == pytest.approx(-0.020, abs=0.002)


def test_missing_threshold_fails_the_comparison():
    assert rxcheck.agree((None, 0.15), (0.27, 0.15)) == {"rising": math.inf}


def test_failing_deck_fails(tmp_path):
    corner = rxcheck.signoff_corners(["tt"])[0]
    deck = rxcheck.ramp_deck(corner, "rise", 2e-6, "pytest")[0]
    broken = deck.replace("Cload dout", "Qbroken dout nowhere\nCload dout")
    job = rxcheck.Job("broken", [broken], {"cells.spice": ""}, stops=True)
    result = rxcheck.Runs(tmp_path).run([job])["broken"]
    assert result.error
    with pytest.raises(rxcheck.CheckError, match="broken"):
        rxcheck.read_ramp(result, "rise", 0.6)


def test_dc_sweep_file_is_checked(tmp_path):
    with pytest.raises(rxcheck.CheckError, match="missing"):
        rxcheck.read_sweep(tmp_path / "dc.txt")
    path = tmp_path / "dc.txt"
    rows = [f" {volts:.9e}  {volts:.9e}  {0.0:.9e}" for volts in np.arange(0, 0.8, 0.001)]
    rows[100] = " 1.000000000e-01  1.000000000e-01  garbled"
    path.write_text("\n".join([" v-sweep v(wire_in) v(dout)", *rows]) + "\n")
    with pytest.raises(rxcheck.CheckError, match="garbled line"):
        rxcheck.read_sweep(path)


# ------------------------------------------------------------------------------
# Long-hold analysis on synthetic waveforms
# ------------------------------------------------------------------------------

VDD = 1.2
BUFFER_PS = 30.0


def edge_wave(time, initial, edges, rise_ps=20.0):
    # a level with linear edges, each (time in s, new level)
    wave = np.full_like(time, VDD * initial)
    for when, level in edges:
        start = VDD * (1 - level)
        fraction = np.clip((time - when) / (rise_ps * 1e-12), 0, 1)
        after = time >= when
        wave[after] = (start + (VDD * level - start) * fraction)[after]
    return wave


def waves(case, delays_ps, glitch_us=None, hold_level=0.45):
    time = np.concatenate([np.linspace(0, 19.99e-6, 4000),
                           np.arange(19.99e-6, rxcheck.STOP_NS * 1e-9 + 0.5e-12, 1e-12)[1:]])
    if glitch_us is not None:
        glitch = (glitch_us * 1e-6 - 50e-9, glitch_us * 1e-6 + 50e-9)
        time = np.union1d(time, glitch)

    edges = [(when + BUFFER_PS * 1e-12, 1 if sense > 0 else 0)
             for when, sense in rxcheck.nominal_edges(case)]
    din = edge_wave(time, case.initial, edges)
    dout = edge_wave(time, case.initial, [(when + delay * 1e-12, level)
                                          for (when, level), delay in zip(edges, delays_ps)])
    if glitch_us is not None:
        dout[(time >= glitch[0]) & (time <= glitch[1])] = VDD * (1 - case.initial)
    wire = np.full_like(time, hold_level * case.initial)
    return {"time": time, "din": din, "dout": dout, "wire_in": wire}


CASES = {case.name: case for case in rxcheck.CASES}


@pytest.mark.parametrize("delay_ps, passed", [(349.0, True), (351.0, False)])
def test_delay_limit(delay_ps, passed):
    case = CASES["low_rise"]
    figures = rxcheck.analyse_hold(waves(case, [delay_ps]), case, VDD)
    assert figures.kept and figures.settled
    assert figures.worst * 1e12 == pytest.approx(delay_ps, abs=0.5)
    assert figures.passed() is passed


def test_held_bit_lost_at_a_sample():
    case = CASES["high_fall"]
    figures = rxcheck.analyse_hold(waves(case, [200.0], glitch_us=7), case, VDD)
    assert not figures.kept
    assert figures.wrong == [7]
    assert not figures.passed()
    assert rxcheck.held_state(figures) == "lost at 7 us"


def test_held_bit_lost_between_samples():
    case = CASES["low_one"]
    figures = rxcheck.analyse_hold(waves(case, [200.0, 200.0], glitch_us=7.5), case, VDD)
    assert not figures.kept and figures.wrong == []
    assert rxcheck.held_state(figures) == "lost between samples"


def test_missing_edge_reads_no_edge():
    case = CASES["high_zero"]
    data = waves(case, [200.0, 200.0])
    data["dout"] = np.full_like(data["time"], VDD)
    figures = rxcheck.analyse_hold(data, case, VDD)
    assert math.isinf(figures.worst) and not figures.passed()
    assert rxcheck.picoseconds(figures.worst) == "no edge"


def test_wire_levels_are_sampled():
    case = CASES["high_fall"]
    figures = rxcheck.analyse_hold(waves(case, [200.0], hold_level=0.41), case, VDD)
    assert figures.wire == {at: pytest.approx(0.41) for at in rxcheck.WIRE_SAMPLES_NS}


@pytest.mark.parametrize("delays_ps", [(200.0, 300.0), (300.0, 200.0)])
def test_worst_delay_in_both_orders(delays_ps):
    case = CASES["high_zero"]
    figures = rxcheck.analyse_hold(waves(case, list(delays_ps)), case, VDD)
    assert figures.worst * 1e12 == pytest.approx(300.0, abs=0.5)
    labelled = list(zip(("first", "second"), delays_ps))
    assert rxcheck.worst_delay(labelled) == labelled[delays_ps.index(300.0)]


def test_din_not_following_the_case_fails():
    case = CASES["low_rise"]
    data = waves(CASES["low_one"], [200.0, 200.0])
    with pytest.raises(rxcheck.CheckError, match="din has 2 edges"):
        rxcheck.analyse_hold(data, case, VDD)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(rxcheck.CheckError, match="missing"):
        rxcheck.read_hold(tmp_path / "hold.raw", CASES["low_rise"], VDD)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "hold.raw"
    path.write_bytes(b"Title: hold\nNo. Variables: 4\n\x00\x13garbled")
    with pytest.raises(rxcheck.CheckError, match="hold.raw"):
        rxcheck.read_hold(path, CASES["low_rise"], VDD)


# ------------------------------------------------------------------------------
# Power-up
# ------------------------------------------------------------------------------

START = rxcheck.RAMP_US * 1e-6
FINAL = 0.45


def bias_wave(tail_mv):
    # 20 mV above FINAL at the end of the ramp, falling linearly to tail_mv at 4 us after it
    time = np.linspace(0, 21e-6, 2101)
    deviation = np.interp(time, [0, START, START + 4e-6, 21e-6], [0.0, 20e-3, tail_mv * 1e-3, tail_mv * 1e-3])
    return time, FINAL + deviation


def test_settling_time_of_a_linear_decay():
    time, vb = bias_wave(0.0)
    # 20 mV to 0 over 4 us crosses 5 mV 3 us after the ramp
    assert rxcheck.settling_time(time, vb, FINAL, START) == pytest.approx(3e-6, rel=1e-6)


@pytest.mark.parametrize("tail_mv, settles", [(4.9, True), (5.1, False)])
def test_settling_band_edge(tail_mv, settles):
    time, vb = bias_wave(tail_mv)
    if settles:
        found = rxcheck.settling_time(time, vb, FINAL, START)
        assert found == pytest.approx(4e-6 * (20 - 5) / (20 - tail_mv), rel=1e-6)
    else:
        with pytest.raises(rxcheck.CheckError, match="never settles within 5 mV"):
            rxcheck.settling_time(time, vb, FINAL, START)


def test_late_excursion_sets_the_settling_time():
    time, vb = bias_wave(0.0)
    vb[(time > 10e-6) & (time < 12e-6)] = FINAL - 8e-3
    found = rxcheck.settling_time(time, vb, FINAL, START)
    assert 11e-6 - START < found < 12.01e-6 - START


def test_settled_from_the_start_reads_zero():
    time = np.linspace(0, 21e-6, 2101)
    vb = np.full_like(time, FINAL + 1e-3)
    assert rxcheck.settling_time(time, vb, FINAL, START) == 0.0
    with pytest.raises(rxcheck.CheckError, match="ends before"):
        rxcheck.settling_time(time, vb, FINAL, 30e-6)


def power_waves(level, dout_wrong_until=None, current_ua=0.1):
    time = np.linspace(0, 21e-6, 2101)
    vdd = np.interp(time, [0, START], [0, VDD])
    held = rxcheck.POWER_LEVELS[level]
    dout = vdd * held
    if dout_wrong_until is not None:
        dout = np.where(time < dout_wrong_until, vdd * (1 - held), dout)
    return {"time": time, "vdd": vdd, "din": vdd * held, "dout": dout,
            "i_drv": np.full_like(time, current_ua * 0.6e-6),
            "i_rx": np.full_like(time, current_ua * 0.4e-6)}


def test_end_state_reads_the_last_point():
    end = rxcheck.end_state(power_waves("high", current_ua=1.2), VDD, "high")
    assert end.dout == pytest.approx(VDD)
    assert end.total_ua == pytest.approx(1.2) and end.rx_ua == pytest.approx(0.48)
    assert end.vb is None


def test_end_state_of_another_bench_fails():
    with pytest.raises(rxcheck.CheckError, match="din ends high where it is held low"):
        rxcheck.end_state(power_waves("high"), VDD, "low")
    waves = power_waves("low")
    waves["vdd"] = waves["vdd"] * 0.9
    with pytest.raises(rxcheck.CheckError, match="vdd ends at 1.0800 V"):
        rxcheck.end_state(waves, VDD, "low")


def test_dout_held_after_a_wrong_start():
    waves = power_waves("low", dout_wrong_until=2.5e-6)
    found = rxcheck.held_after(waves["time"], waves["dout"], VDD / 2, False, START)
    assert found == pytest.approx(1.5e-6, abs=10e-9)
    assert rxcheck.held_after(waves["time"], waves["dout"], VDD / 2, True, START) is None


def power_run(level="high", total_ua=0.5, rx_ua=0.2, dout=VDD, unsettled=""):
    corner = rxcheck.signoff_corners(["tt"])[0]
    return rxcheck.PowerRun(corner, level, True, dc={"dout_dc": dout, "vb_dc": FINAL},
                            end=rxcheck.EndState(dout, total_ua, rx_ua, FINAL),
                            held=0.0, settle=2e-6, unsettled=unsettled)


@pytest.mark.parametrize("total_ua, passed", [(0.99, True), (1.01, False)])
def test_total_current_limit(total_ua, passed):
    entry = power_run(total_ua=total_ua)
    assert entry.passed() is passed
    assert ("total current" in entry.reasons()) is not passed


def test_powerup_reasons():
    assert power_run(rx_ua=1.01, total_ua=1.01).reasons() == ["total current", "receiver current"]
    assert power_run(dout=0.0).reasons() == ["held bit lost", "DC state wrong"]
    assert power_run(unsettled="never settles").reasons() == ["vb not settled"]
    broken = power_run()
    broken.end = None
    assert broken.reasons() == ["not run"]


def test_missing_powerup_file_fails(tmp_path):
    with pytest.raises(rxcheck.CheckError, match="missing"):
        rxcheck.read_powerup(tmp_path / "powerup.raw", VDD, "high", True)


def test_garbled_powerup_file_fails(tmp_path):
    path = tmp_path / "powerup.raw"
    path.write_bytes(b"Title: powerup\nNo. Variables: 6\n\x00\x13garbled")
    with pytest.raises(rxcheck.CheckError, match="powerup.raw"):
        rxcheck.read_powerup(path, VDD, "low", False)


def test_bias_node_follows_the_receiver():
    assert rxcheck.has_bias(netlist.load_sizes(SIZES), "pytest")
    inverter = netlist.load_sizes(ROOT / "design/first_link.toml")
    assert not rxcheck.has_bias(inverter, "pytest")
    corner = rxcheck.signoff_corners(["tt"])[0]
    assert "xrx.vb" not in rxcheck.powerup_deck(corner, "high", False, "pytest")
    entry = power_run()
    entry.bias = False
    assert rxcheck.settle_text(entry) == "no bias node"


def test_powerup_runs_at_tt(tmp_path):
    sizes = netlist.load_sizes(SIZES)
    corner = rxcheck.signoff_corners(["tt"])[0]
    files = rxcheck.link_files(sizes, "pytest")
    jobs = [rxcheck.Job(level, [rxcheck.powerup_deck(corner, level, True, "pytest", options)
                                for options in rxcheck.POWER_NUMERICS], files)
            for level in rxcheck.POWER_LEVELS]
    results = rxcheck.Runs(tmp_path, 2).run(jobs)
    for level in rxcheck.POWER_LEVELS:
        result = results[level].check()
        dc = rxcheck.dc_figures(result, corner, True)
        waves, end = rxcheck.read_powerup(result.path("powerup.raw"), corner.vdd, level, True)
        assert (end.dout > VDD / 2) == (level == "high")
        assert end.total_ua == pytest.approx(dc["total_dc_ua"], rel=0.01)
        assert end.vb == pytest.approx(dc["vb_dc"], abs=1e-3)
        assert rxcheck.settling_time(waves["time"], waves["vb"], dc["vb_dc"], START) < 20e-6
