# ------------------------------------------------------------------------------
# test_layout_ends.py    wire end lengths of the swing_link layout
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design/sizes.toml"
KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout"


def klayout(script, out, sizes=SIZES, **variables):
    assert shutil.which("klayout"), "klayout is not on PATH"
    assert KIT_KLAYOUT.is_dir(), f"no kit klayout folder at {KIT_KLAYOUT}"
    command = ["klayout", "-zz", "-r", str(ROOT / "layout" / script), "-rd", f"sizes={sizes}", "-rd", f"out={out}"]
    for name, value in variables.items():
        command += ["-rd", f"{name}={value}"]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "KLAYOUT_PATH": str(KIT_KLAYOUT)})


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    for name in ("swing_drv", "swing_rx"):
        result = klayout(f"{name}.py", folder / f"{name}.gds")
        assert result.returncode == 0, result.stdout + result.stderr
    return {"drv": folder / "swing_drv.gds", "rx": folder / "swing_rx.gds"}


def end_um(sizes):
    return float(re.search(r"^end_um\s*=\s*([0-9.]+)", sizes.read_text(), re.M).group(1))


def test_ends_are_printed_and_within_end_um(cells, tmp_path):
    result = klayout("swing_link.py", tmp_path / "swing_link.gds", **cells)
    assert result.returncode == 0, result.stdout + result.stderr
    ends = dict(re.findall(r"wire end at (\w+): ([0-9.]+) um", result.stdout))
    assert set(ends) == {"swing_drv", "swing_rx"}
    assert all(0 < float(length) <= end_um(SIZES) for length in ends.values())


def test_long_end_is_refused(cells, tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(re.sub(r"^end_um\s*=.*$", "end_um = 1.0", SIZES.read_text(), flags=re.M))
    result = klayout("swing_link.py", tmp_path / "swing_link.gds", sizes=sizes, **cells)
    assert result.returncode != 0
    assert "RuntimeError" in result.stdout + result.stderr
    assert "over end_um" in result.stdout + result.stderr
    assert not (tmp_path / "swing_link.gds").exists()
