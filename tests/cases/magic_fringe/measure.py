# ------------------------------------------------------------------------------
# measure.py    wire fringe and coupling table measured in Magic
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KIT = "ihp-sg13g2"
MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"
RULES = "libs.tech/magic/ihp-sg13g2-extract.tech"
TABLE = Path(__file__).resolve().with_name("fringe.csv")
COMMAND = "python3 tests/cases/magic_fringe/measure.py"

METALS = {
    "Metal3": "metal3",
    "Metal4": "metal4",
    "Metal5": "metal5",
}
STYLES = {
    "typical": "ngspice()",
    "hrhc":    "ngspice(hrhc)",
    "hrlc":    "ngspice(hrlc)",
}
WIDTHS_UM    = (0.5, 2.0)
SPACINGS_UM  = (None, 0.3, 0.5, 1.0, 1.6, 2.0, 4.0, 6.0, 7.9, 8.1, 12.0)
LENGTHS_UM   = (100.0, 200.0)
NEIGHBOUR_UM = 1.0
GRID_UM      = 0.005
SIDE_LIMIT   = 1e-3
JOBS         = 4
TIMEOUT_S    = 120

UNITS = {"a": 1.0, "f": 1e3, "p": 1e6}
CAPACITOR = re.compile(r"C\S*\s+(\S+)\s+(\S+)\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afp])"
                       r"(?:\s+\*\*FLOATING)?")

SCRIPT = """\
proc seg {{x0 y0 x1 y1 layer}} {{ box ${{x0}}um ${{y0}}um ${{x1}}um ${{y1}}um; paint $layer }}
proc lab {{name x y layer}} {{ box ${{x}}um ${{y}}um ${{x}}um ${{y}}um; label $name c $layer }}
load test
{shapes}
extract style {style}
extract do local
extract no resistance
extract all
ext2spice cthresh 0
ext2spice -o out.spice
quit -noprompt
"""


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Magic runs
# ------------------------------------------------------------------------------

def coordinate(value):
    # Magic snaps off-grid boxes without a word, so refuse them here
    steps = value / GRID_UM
    if abs(steps - round(steps)) > 1e-6:
        raise MeasureError(f"coordinate {value} um is off the {GRID_UM} um grid")
    return f"{value:.3f}"


def shapes(layer, width_um, spacing_um, length_um):
    nets = [("wire", -width_um / 2, width_um / 2)]
    if spacing_um is not None:
        inner = width_um / 2 + spacing_um
        nets.append(("sa", inner, inner + NEIGHBOUR_UM))
        nets.append(("sb", -inner - NEIGHBOUR_UM, -inner))

    lines = []
    for name, bottom, top in nets:
        lines.append(f"seg 0 {coordinate(bottom)} {coordinate(length_um)} {coordinate(top)} {layer}")
        lines.append(f"lab {name} 1 {coordinate((bottom + top) / 2)} {layer}")
    return "\n".join(lines)


def read_spice(text, case):
    # ext2spice tags a net with no other device as **FLOATING, as the isolated wire is
    capacitance = {}
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*") or words == [".end"]:
            continue
        match = CAPACITOR.fullmatch(line.strip())
        if not match:
            raise MeasureError(f"{case}: unreadable line in out.spice: {line!r}")
        first, second, number, unit = match.groups()
        pair = frozenset((first, second))
        capacitance[pair] = capacitance.get(pair, 0.0) + float(number) * UNITS[unit]
    return capacitance


def run_magic(rcfile, metal, variant, width_um, spacing_um, length_um):
    case = f"{metal} {variant} w={width_um} s={spacing_um or 'isolated'} l={length_um}"
    script = SCRIPT.format(shapes=shapes(METALS[metal], width_um, spacing_um, length_um),
                           style=STYLES[variant])

    with tempfile.TemporaryDirectory(prefix="magic_fringe_") as folder:
        folder = Path(folder)
        (folder / "run.tcl").write_text(script)
        try:
            run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "run.tcl"],
                                 cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{case}: Magic did not finish within {TIMEOUT_S} s") from None
        log = (run.stdout + run.stderr).strip().splitlines()
        tail = "\n  ".join(log[-10:])
        if run.returncode != 0:
            raise MeasureError(f"{case}: Magic exited with {run.returncode}:\n  {tail}")

        # an unknown style name leaves the previous one active, so check what was used
        extracted = folder / "test.ext"
        spice = folder / "out.spice"
        if not extracted.exists() or not spice.exists():
            raise MeasureError(f"{case}: Magic wrote no extraction:\n  {tail}")
        if f"style {STYLES[variant]}" not in extracted.read_text().splitlines():
            raise MeasureError(f"{case}: test.ext was not extracted in style {STYLES[variant]}")
        capacitance = read_spice(spice.read_text(), case)

    ground = capacitance.get(frozenset(("wire", "sub")))
    if ground is None:
        raise MeasureError(f"{case}: out.spice has no capacitor from wire to sub")
    sides = [capacitance.get(frozenset(("wire", name)), 0.0) for name in ("sa", "sb")]
    if spacing_um is None and any(sides):
        raise MeasureError(f"{case}: isolated wire shows coupling")
    return ground, sides


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def measure(rcfile, metal, variant, width_um, spacing_um):
    shorter, longer = (run_magic(rcfile, metal, variant, width_um, spacing_um, length)
                   for length in LENGTHS_UM)
    span = LENGTHS_UM[1] - LENGTHS_UM[0]
    ground = (longer[0] - shorter[0]) / span
    sides = [(b - a) / span for a, b in zip(shorter[1], longer[1])]
    coupling = sum(sides) / 2

    if coupling and abs(sides[0] - sides[1]) > SIDE_LIMIT * coupling:
        print(f"note: {metal} {variant} w={width_um} s={spacing_um}: sides differ, "
              f"{sides[0]:.4f} and {sides[1]:.4f} aF/um", file=sys.stderr)

    spacing = "isolated" if spacing_um is None else f"{spacing_um}"
    coupled = "" if spacing_um is None else f"{coupling:.4f}"
    return f"{metal},{variant},{width_um},{spacing},{ground:.4f},{coupled}"


def magic_version():
    try:
        run = subprocess.run(["magic", "--version"], capture_output=True, text=True, timeout=30)
    except subprocess.TimeoutExpired:
        raise MeasureError("magic --version did not answer within 30 s") from None
    version = run.stdout.strip()
    if run.returncode != 0 or not version:
        raise MeasureError(f"magic --version failed: {(run.stdout + run.stderr).strip()}")
    return version


def main():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    rcfile = Path(root) / KIT / MAGICRC
    if not rcfile.is_file():
        raise MeasureError(f"Magic startup file not found: {rcfile}")
    if not shutil.which("magic"):
        raise MeasureError("magic is not on PATH")
    version = magic_version()

    cases = [(metal, variant, width, spacing)
             for metal in METALS for variant in STYLES
             for width in WIDTHS_UM for spacing in SPACINGS_UM]

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(measure, rcfile, *case) for case in cases]
        try:
            rows = [future.result() for future in futures]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    lines = [
        f"# generated by: {COMMAND} -- do not edit",
        f"# magic {version}, rules {KIT}/{RULES}",
        "metal,variant,width_um,spacing_um,ground_af_um,coupling_af_um",
        *rows,
    ]
    TABLE.write_text("\n".join(lines) + "\n")
    print(f"{TABLE.name}: {len(rows)} rows from {2 * len(rows)} Magic runs "
          f"in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        sys.exit(f"measure.py: error: {error}")
