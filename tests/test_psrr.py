# ------------------------------------------------------------------------------
# test_psrr.py    supply attenuation figures
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from misa_swing import corners, netlist, post, prbs, runner

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
STEP = 5e-12
OFFSET = 30e-12


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def psrr_waves(up=0.2, down=0.2, ripple=0.2, step=post.STEP_V, amplitude=post.RIPPLE_V):
    # every wire follows its own vdd change by a fixed coefficient
    timing = post.PsrrTiming()
    bits = post.psrr_bits()
    time = np.arange(0.0, (prbs.START_NS + len(bits) + 4) * 1e-9, STEP)
    points = prbs.pwl(bits)
    din = VDD * np.interp(time, [t * 1e-9 + OFFSET for t, _ in points], [v for _, v in points])
    wire = 0.4 + 0.3 * din / VDD

    start = timing.step_ns * 1e-9
    edge = post.STEP_EDGE_NS * 1e-9
    rise = np.clip((time - start) / edge, 0, 1)
    phase = 2 * np.pi * post.RIPPLE_MHZ * 1e6 * (time - timing.ripple_ns * 1e-9)
    wave = np.where(time > timing.ripple_ns * 1e-9, np.sin(phase), 0)
    return {
        "time": time, "din": din,
        "wire_ref": wire, "wire_up": wire + up * step * rise,
        "wire_down": wire - down * step * rise, "wire_rip": wire + ripple * amplitude * wave,
        "vdd_ref": np.full_like(time, VDD), "vdd_up": VDD + step * rise,
        "vdd_down": VDD - step * rise, "vdd_rip": VDD + amplitude * wave,
    }


def test_coefficients_of_a_known_follower():
    figures = post.analyse_psrr(psrr_waves(up=0.2, down=0.25, ripple=0.3))
    assert figures.step_up_coeff == pytest.approx(0.2, rel=1e-3)
    assert figures.step_down_coeff == pytest.approx(0.25, rel=1e-3)
    # ten samples a ripple period, so one lies within 18 degrees of a peak
    assert 0.3 * np.cos(np.pi / 10) - 1e-3 <= figures.ripple_coeff <= 0.3 + 1e-3


@pytest.mark.parametrize("up, down", [(0.31, 0.12), (0.12, 0.31)])
def test_step_takes_the_worse_of_rise_and_fall(up, down):
    figures = post.analyse_psrr(psrr_waves(up=up, down=down))
    assert figures.step_coeff == pytest.approx(0.31, rel=1e-3)


def test_step_that_is_not_applied_fails():
    waves = psrr_waves()
    waves["vdd_up"] = waves["vdd_ref"].copy()
    with pytest.raises(post.PostError, match="vdd_up is 100.0 mV off"):
        post.analyse_psrr(waves)


def test_ripple_of_half_the_amplitude_fails():
    waves = psrr_waves(amplitude=post.RIPPLE_V / 2)
    with pytest.raises(post.PostError, match="vdd_rip"):
        post.analyse_psrr(waves)


def test_run_too_short_fails():
    waves = psrr_waves()
    keep = waves["time"] < 60e-9
    waves = {name: values[keep] for name, values in waves.items()}
    with pytest.raises(post.PostError, match="din has 26 edges"):
        post.analyse_psrr(waves)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "psrr_waves.txt"
    path.write_text("time v(din_ref)\n0 0\n1e-12 0\n2e-12 0\n")
    with pytest.raises(post.PostError, match="fields"):
        post.read_waves(path, post.PSRR_COLUMNS)


# ------------------------------------------------------------------------------
# A wire held by a resistor divider, against its closed form
# ------------------------------------------------------------------------------

def test_divider_link_against_closed_form(tmp_path):
    # 300 and 100 ohm from vdd and vss: the wire moves by 0.25 of vdd, and the
    # wire's RC (about 60 ps) is far below a bit, so the bit-end samples settle
    tt = next(corner for corner in corners.signoff_set() if corner.name == "tt")
    sizes = netlist.load_sizes(ROOT / "design/first_link.toml")
    deck = runner.prepare("psrr", tt, [sizes], tmp_path / "psrr_divider", "test")
    shutil.copy(ROOT / "tests/cases/psrr_divider.spice", deck.folder / "cells.spice")
    outcome = runner.run([deck]).outcomes[0][0]

    assert outcome.values["psrr.step_up_coeff"] == pytest.approx(0.25, rel=0.01)
    assert outcome.values["psrr.step_down_coeff"] == pytest.approx(0.25, rel=0.01)

    waves = runner.read_raw(deck.folder / "psrr_0.raw", runner.TRACES["psrr"], deck)
    times = np.array(post.analyse_psrr(waves).sample_times)
    timing = post.PsrrTiming()
    phase = 2 * np.pi * post.RIPPLE_MHZ * 1e6 * (times - timing.ripple_ns * 1e-9)
    expected = 0.25 * np.max(np.abs(np.sin(phase)))
    assert outcome.values["psrr.ripple_coeff"] == pytest.approx(expected, rel=0.03)


# ------------------------------------------------------------------------------
# Receiver output of each link
# ------------------------------------------------------------------------------

DELAY = 300e-12


def dout_level(time, bits, delay, start_ns=prbs.START_NS, bit_ns=prbs.BIT_NS):
    # 0/1 copy of din, shifted by delay
    points = prbs.pwl(bits, start_ns=start_ns, bit_ns=bit_ns)
    return np.interp(time, [t * 1e-9 + OFFSET + delay for t, _ in points], [v for _, v in points])


def signoff_waves(delay=DELAY, **coefficients):
    # every dout follows din to its own vdd's rails
    waves = psrr_waves(**coefficients)
    level = dout_level(waves["time"], post.psrr_bits(), delay)
    for link in post.PSRR_LINKS:
        waves[f"dout_{link}"] = level * waves[f"vdd_{link}"]
    return waves


def sampled_at(index, delay=DELAY):
    return (prbs.START_NS + index + 0.5) * 1e-9 + OFFSET + delay


def flip_bit(waves, link, index, width=0.3e-9):
    # dout at the other level for width around the bit's sampling instant
    near = np.abs(waves["time"] - sampled_at(index)) < width / 2
    wrong = 0.0 if post.psrr_bits()[index] else 1.0
    waves[f"dout_{link}"][near] = wrong * waves[f"vdd_{link}"][near]


def compared_bits():
    return list(range(prbs.PREAMBLE, len(post.psrr_bits())))


def din_edges_compared():
    bits = post.psrr_bits()
    return sum(1 for index in compared_bits() if bits[index] != bits[index - 1])


@pytest.mark.parametrize("delay", [100e-12, DELAY, 400e-12, 450e-12])
def test_clean_links_give_no_error_and_no_extra_edge(delay):
    figures = post.analyse_psrr_signoff(signoff_waves(delay=delay))
    assert figures.disturbed_bit_errors == 0
    assert figures.disturbed_extra_edges == 0
    for link in post.PSRR_LINKS:
        output = figures.outputs[link]
        assert output.bits_checked == len(compared_bits())
        assert output.din_edges == output.dout_edges == din_edges_compared()


def test_supply_figures_are_unchanged():
    waves = signoff_waves(up=0.2, down=0.25, ripple=0.3)
    lines = post.analyse_psrr_signoff(waves).lines()
    assert lines[:4] == post.analyse_psrr(waves).lines()
    assert "disturbed_bit_errors = 0" in lines
    assert "disturbed_extra_edges = 0" in lines


def test_one_wrong_bit_is_counted():
    waves = signoff_waves()
    flip_bit(waves, "down", 40)
    figures = post.analyse_psrr_signoff(waves)
    assert figures.outputs["down"].bit_errors == 1
    assert figures.disturbed_bit_errors == 1
    # the flip is a pulse, so it adds a rising and a falling edge
    assert figures.disturbed_extra_edges == 2


def test_one_lost_edge_is_counted():
    # dout_up holds its level through the last compared edge
    waves = signoff_waves()
    bits = post.psrr_bits()
    last = max(index for index in compared_bits() if bits[index] != bits[index - 1])
    after = waves["time"] > sampled_at(last - 1)
    waves["dout_up"][after] = bits[last - 1] * waves["vdd_up"][after]
    figures = post.analyse_psrr_signoff(waves)
    assert figures.outputs["up"].dout_edges == din_edges_compared() - 1
    assert figures.disturbed_extra_edges == 1
    assert figures.disturbed_bit_errors >= 1


def test_ringing_dout_reads_extra_edges():
    # dout_up rings with a 300 ps period for 6 ns after the step
    waves = signoff_waves()
    time = waves["time"]
    start = (post.PsrrTiming().step_ns + 1) * 1e-9
    ringing = (time > start) & (time < start + 6e-9)
    phase = np.floor((time[ringing] - start) / 150e-12) % 2
    waves["dout_up"][ringing] = phase * waves["vdd_up"][ringing]
    figures = post.analyse_psrr_signoff(waves)
    assert figures.outputs["up"].extra_edges > 10
    assert figures.disturbed_extra_edges == figures.outputs["up"].extra_edges


def test_dout_held_mid_rail_loses_its_edges():
    waves = signoff_waves()
    held = waves["time"] > sampled_at(prbs.PREAMBLE - 2)
    waves["dout_rip"][held] = 0.5 * waves["vdd_rip"][held] + 0.01 * np.sin(waves["time"][held] * 2e10)
    figures = post.analyse_psrr_signoff(waves)
    assert figures.outputs["rip"].dout_edges == 0
    assert figures.disturbed_extra_edges == din_edges_compared()


def test_glitches_outside_the_compared_bits_are_not_counted():
    waves = signoff_waves()
    for when in (sampled_at(4), sampled_at(len(post.psrr_bits())) + 1e-9):
        near = np.abs(waves["time"] - when) < 0.1e-9
        waves["dout_up"][near] = waves["vdd_up"][near] - waves["dout_up"][near]
    figures = post.analyse_psrr_signoff(waves)
    assert figures.disturbed_extra_edges == 0
    assert figures.disturbed_bit_errors == 0


def test_reference_link_is_not_a_disturbed_link():
    waves = signoff_waves()
    for index in (20, 30, 40):
        flip_bit(waves, "ref", index)
    figures = post.analyse_psrr_signoff(waves)
    assert figures.outputs["ref"].bit_errors == 3
    assert figures.disturbed_bit_errors == 0
    assert figures.disturbed_extra_edges == 0


@pytest.mark.parametrize("errors", [
    {"up": 2, "down": 1, "rip": 0},
    {"up": 1, "down": 2, "rip": 0},
    {"up": 1, "down": 2, "rip": 3},
])
def test_worst_link_is_taken(errors):
    waves = signoff_waves()
    for link, count in errors.items():
        for index in compared_bits()[10:10 + 8 * count:8]:
            flip_bit(waves, link, index)
    figures = post.analyse_psrr_signoff(waves)
    for link, count in errors.items():
        assert figures.outputs[link].bit_errors == count
    worst = max(errors.values())
    assert figures.disturbed_bit_errors == worst
    assert figures.disturbed_extra_edges == 2 * worst


def test_missing_dout_fails():
    waves = signoff_waves()
    del waves["dout_rip"]
    with pytest.raises(post.PostError, match="no dout_rip"):
        post.analyse_psrr_signoff(waves)


# ------------------------------------------------------------------------------
# Hand count
# ------------------------------------------------------------------------------

def test_short_waveform_against_hand_count():
    # bits 0 1 1 0 1 0 0 1 from 1 ns, 1 ns each, preamble of 2 bits. dout
    # follows din 200 ps late, except that it stays low through bit 4 and
    # gives three 100 ps pulses in bit 6.
    #   compared bits 2 to 7, of which bit 4 reads wrong: 1 error
    #   din edges at bits 3, 4, 5 and 7: 4
    #   dout edges at bits 3 and 7, and six in bit 6: 8
    #   extra edges 8 - 4 = 4
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    time = np.arange(0.0, 12e-9, STEP)
    din = VDD * dout_level(time, bits, 0.0, start_ns=1.0)
    level = dout_level(time, bits, 200e-12, start_ns=1.0)
    level[(time > 5.1e-9) & (time < 6.3e-9)] = 0.0
    for pulse in (7.25e-9, 7.55e-9, 7.95e-9):
        level[(time > pulse) & (time < pulse + 100e-12)] = 1.0
    waves = {"time": time, "din": din, "vdd_ref": np.full_like(time, VDD),
             "dout_up": VDD * level, "vdd_up": np.full_like(time, VDD)}

    output = post.link_output(waves, "up", bits, preamble=2, start_ns=1.0, bit_ns=1.0)
    assert output.bits_checked == 6
    assert output.bit_errors == 1
    assert output.din_edges == 4
    assert output.dout_edges == 8
    assert output.extra_edges == 4


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

SIGNOFF_HEADER = " ".join(["time", "v(din_ref)", *(f"v(wire_in_{link})" for link in post.PSRR_LINKS),
                           *(f"v(vdd_{link})" for link in post.PSRR_LINKS),
                           *(f"v(dout_{link})" for link in post.PSRR_LINKS)])


def write_waves(path, waves, columns=post.PSRR_COLUMNS, header=SIGNOFF_HEADER):
    np.savetxt(path, np.column_stack([waves[name] for name in columns]), header=header, comments="")


def test_file_prints_the_output_figures(tmp_path, capsys):
    waves = signoff_waves()
    flip_bit(waves, "rip", 30)
    path = tmp_path / "psrr_waves.txt"
    write_waves(path, waves)
    assert post.main(["psrr", str(path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "rip_bit_errors = 1" in printed
    assert "disturbed_bit_errors = 1" in printed
    assert "disturbed_extra_edges = 2" in printed


def test_file_without_dout_fails(tmp_path, capsys):
    path = tmp_path / "psrr_waves.txt"
    columns = post.PSRR_COLUMNS[:-len(post.PSRR_LINKS)]
    write_waves(path, signoff_waves(), columns, " ".join(SIGNOFF_HEADER.split()[:len(columns)]))
    assert post.main(["psrr", str(path)]) == 1
    assert "are not those of the deck" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "psrr_waves.txt"
    write_waves(path, signoff_waves())
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert post.main(["psrr", str(path)]) == 1
    assert "line 301" in capsys.readouterr().err
