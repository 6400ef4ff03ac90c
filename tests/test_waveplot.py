# ------------------------------------------------------------------------------
# test_waveplot.py    tests of the far-end waveform plot
# ------------------------------------------------------------------------------

import shutil
import struct
import subprocess

import numpy as np
import pytest

from misa_swing import prbs, waveplot

CORNERS = ("ss_m40_typ", "ff_125_typ")

# a plain RC stand-in for the prbs bench, so that no PDK is needed
DECK = """\
* rc    stand-in for the prbs bench
vin  din     0        pulse(0 1.2 2n 20p 20p 1n 2n)
r1   din     wire_in  1k
c1   wire_in 0        {load}
r2   wire_in dout     1k
c2   dout    0        50f

.control
set filetype=binary
tran 10p 30n
write prbs_0.raw v(din) v(wire_in) v(dout)
write partial.raw v(din) v(dout)
.endc
.end
"""


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    made = {}
    for name, load in (("fast", "100f"), ("slow", "800f")):
        folder = tmp_path_factory.mktemp(name)
        (folder / "deck.sp").write_text(DECK.format(load=load))
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                             capture_output=True, text=True, timeout=60)
        assert run.returncode == 0, run.stdout + run.stderr
        made[name] = folder
    return made


def run_folder(root, name, source, corners=CORNERS, raw="prbs_0.raw"):
    folder = root / name
    for corner in corners:
        target = folder / "work" / f"prbs_{corner}"
        target.mkdir(parents=True)
        shutil.copy(source / raw, target / "prbs_0.raw")
    return folder


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("run", ["DDC", "=runs/first", "DDC=", " = "])
def test_malformed_label_is_rejected(tmp_path, run, capsys):
    with pytest.raises(SystemExit) as stop:
        waveplot.main(["--out", str(tmp_path / "plot.png"), run])
    assert stop.value.code == 2
    assert "is not LABEL=RUNFOLDER" in capsys.readouterr().err


@pytest.mark.parametrize("bits", ["40:8", "8:8", "8-40", "8:x", f"0:{len(prbs.pattern()) + 1}"])
def test_malformed_window_is_rejected(tmp_path, bits):
    with pytest.raises(SystemExit) as stop:
        waveplot.main(["--out", str(tmp_path / "plot.png"), "--bits", bits, "DDC=runs/first"])
    assert stop.value.code == 2


@pytest.mark.parametrize("argv, message", [
    (["--out", "plot.png", "DDC=runs/first", "DDC=runs/second"], "label DDC is given twice"),
    (["--out", "plot.pdf", "DDC=runs/first"], "must end in .png"),
])
def test_bad_request_fails_before_reading(argv, message, capsys):
    assert waveplot.main(argv) == 2
    assert message in capsys.readouterr().err


def test_defaults():
    arguments = waveplot.parser().parse_args(["--out", "plot.png", "DDC=runs/first"])
    assert arguments.corners == list(CORNERS)
    assert arguments.bits == (8, 40)
    assert arguments.runs[0][0] == "DDC"


# ------------------------------------------------------------------------------
# Window cutter
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("windows", [[(2, 5), (10, 27)], [(10, 27), (2, 5)]])
def test_cutter_keeps_exactly_the_window(windows):
    # 10 ps steps, so every bit boundary falls on a sample
    steps = np.arange(3001)
    waves = {"time": steps * 1e-11, "din": steps * 2.0, "wire_in": steps * 3.0}
    for first, last in windows:
        start = round(waveplot.bit_time_ns(first) * 100)
        end = round(waveplot.bit_time_ns(last) * 100)
        kept = waveplot.cut(waves, first, last)
        assert np.array_equal(kept["din"], np.arange(start, end + 1) * 2.0)
        assert np.array_equal(kept["wire_in"], np.arange(start, end + 1) * 3.0)
        assert len(kept["time"]) == (last - first) * 100 + 1


def test_cutter_rejects_a_reversed_window():
    waves = {"time": np.linspace(0, 30e-9, 301)}
    with pytest.raises(waveplot.PlotError, match="is empty"):
        waveplot.cut(waves, 12, 4)


# ------------------------------------------------------------------------------
# Missing or incomplete data
# ------------------------------------------------------------------------------

def test_missing_run_folder_fails(tmp_path, capsys):
    out = tmp_path / "plot.png"
    assert waveplot.main(["--out", str(out), f"DDC={tmp_path / 'absent'}"]) == 2
    assert "does not exist" in capsys.readouterr().err
    assert not out.exists()


def test_missing_corner_folder_fails(tmp_path, raws, capsys):
    folder = run_folder(tmp_path, "first", raws["fast"], corners=CORNERS[:1])
    out = tmp_path / "plot.png"
    assert waveplot.main(["--out", str(out), "--bits", "2:20", f"DDC={folder}"]) == 2
    assert f"no corner folder prbs_{CORNERS[1]}" in capsys.readouterr().err
    assert not out.exists()


def test_missing_raw_file_fails(tmp_path, raws, capsys):
    good = run_folder(tmp_path, "good", raws["fast"])
    bad = run_folder(tmp_path, "bad", raws["slow"])
    (bad / "work" / f"prbs_{CORNERS[1]}" / "prbs_0.raw").unlink()
    out = tmp_path / "plot.png"
    assert waveplot.main(["--out", str(out), "--bits", "2:20", f"A={good}", f"B={bad}"]) == 2
    assert "B: raw file" in capsys.readouterr().err
    assert not out.exists()
    assert not out.with_suffix(".txt").exists()


def test_raw_file_without_trace_fails(tmp_path, raws, capsys):
    folder = run_folder(tmp_path, "first", raws["fast"], raw="partial.raw")
    out = tmp_path / "plot.png"
    assert waveplot.main(["--out", str(out), "--bits", "2:20", f"DDC={folder}"]) == 2
    assert "has no trace v(wire_in)" in capsys.readouterr().err
    assert not out.exists()


def test_raw_file_shorter_than_window_fails(tmp_path, raws, capsys):
    folder = run_folder(tmp_path, "first", raws["fast"])
    out = tmp_path / "plot.png"
    assert waveplot.main(["--out", str(out), "--bits", "8:40", f"DDC={folder}"]) == 2
    assert "before bit 40" in capsys.readouterr().err
    assert not out.exists()


# ------------------------------------------------------------------------------
# End to end
# ------------------------------------------------------------------------------

def test_plot_of_two_runs(tmp_path, raws, capsys):
    fast = run_folder(tmp_path, "fast", raws["fast"])
    slow = run_folder(tmp_path, "slow", raws["slow"])
    out = tmp_path / "plots" / "wire.png"
    argv = ["--out", str(out), "--corners", ",".join(CORNERS), "--bits", "2:20",
            f"fast={fast}", f"slow={slow}"]
    assert waveplot.main(argv) == 0

    assert png_size(out) == (800, 500)
    assert out.stat().st_size < 150_000
    lines = out.with_suffix(".txt").read_text().splitlines()
    assert len(lines) == 2
    assert lines[0] == f"V(wire_in) of fast, slow at {', '.join(CORNERS)}, bits 2 to 20"
    assert lines[1].startswith("made by: python -m misa_swing.waveplot --out ")
    assert capsys.readouterr().out.splitlines() == lines
