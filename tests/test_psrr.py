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
