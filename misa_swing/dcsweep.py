# ------------------------------------------------------------------------------
# dcsweep.py    lv device current sweeps for hand sizing
# ------------------------------------------------------------------------------

import argparse
import math
import os
import shlex
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from misa_swing import corners, runner
from misa_swing.corners import CornerError
from misa_swing.kit import KIT

ROOT = corners.ROOT
DECK = ROOT / "tests/cases/mj_dc_sweep/sweep.sp"
REPORT = ROOT / "runs/mj_dc_sweep/report.md"
WORK = ROOT / "build/dcsweep"
COMMAND = "python -m misa_swing.dcsweep"

STEP  = 0.005   # V
SPAN  = 1.2     # V, every sweep runs from 0
VDD   = 1.2     # V, written into the deck
POINTS = round(SPAN / STEP) + 1

# output file of each sweep and its current columns
SWEEPS = {
    "nmos_on":       ("id",),
    "pmos_on":       ("id",),
    "nmos_follower": ("id",),
    "pmos_follower": ("id",),
    "nmos_sub":      ("id_l013", "id_l100"),
    "pmos_sub":      ("id_l013", "id_l100"),
}
LENGTHS = {"id_l013": 0.13, "id_l100": 1.0}   # um

FOLLOWER_CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
SUB_CORNERS      = ("tt", "ff_hot")

ON_POINTS       = (1.2, 0.9, 0.6, 0.3)   # V across the device
HOLD_LEVELS     = (1e-6, 100e-9, 10e-9)  # A per um
FOLLOWER_POINTS = {"nmos_follower": (0.3, 0.5, 0.7), "pmos_follower": (0.9, 0.7, 0.5)}
SUB_POINTS      = (0.3, 0.5, 0.7)        # V of |Vgs|

NOT_REACHED = "not reached"
PREFIXES = ((1e-3, "mA"), (1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA"), (1e-15, "fA"))


class SweepError(Exception):
    pass


@dataclass
class Sweep:
    name:     str
    volts:    np.ndarray
    currents: dict[str, np.ndarray]   # A per um, positive in the working direction


# ------------------------------------------------------------------------------
# Output files
# ------------------------------------------------------------------------------

def read_sweep(path, columns):
    path = Path(path)
    name = path.stem
    if not path.is_file():
        raise SweepError(f"sweep output {path.name} is missing, so ngspice did not write it")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise SweepError(f"{path.name} is empty")

    header = lines[0].split()
    if header != ["v-sweep", *columns]:
        raise SweepError(f"{path.name}: header '{lines[0].strip()}' does not name "
                         f"v-sweep {' '.join(columns)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SweepError(f"{path.name}:{number}: garbled line '{line.strip()}'") from None
        if len(values) != len(columns) + 1:
            raise SweepError(f"{path.name}:{number}: {len(values)} values where "
                             f"{len(columns) + 1} are expected in '{line.strip()}'")
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path.name}:{number}: a value is not finite in '{line.strip()}'")
        rows.append(values)

    if len(rows) != POINTS:
        raise SweepError(f"{path.name}: {len(rows)} points where {POINTS} are expected")
    table = np.array(rows)
    grid = np.arange(POINTS) * STEP
    if np.max(np.abs(table[:, 0] - grid)) > 1e-9:
        raise SweepError(f"{path.name}: the sweep is not 0 to {SPAN} V in {STEP * 1e3:g} mV steps")
    return Sweep(name, table[:, 0], {column: table[:, index + 1]
                                     for index, column in enumerate(columns)})


def value_at(sweep, column, volts):
    index = round(volts / STEP)
    if not 0 <= index < len(sweep.volts) or abs(sweep.volts[index] - volts) > 1e-9:
        raise SweepError(f"{sweep.name}: {volts} V is not a point of the sweep")
    return float(sweep.currents[column][index])


def crossing(volts, amps, level):
    """Voltage where the current passes level, linear in log(current), or None."""
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)

    # sorted by voltage, so a sweep read in either direction gives one answer
    order = np.argsort(volts, kind="stable")
    volts, amps = volts[order], amps[order]

    above = amps >= level
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size == 0:
        return None
    if changes.size > 1:
        places = ", ".join(f"{volts[index]:.3f} V" for index in changes)
        raise SweepError(f"the current passes {level:g} A more than once (near {places})")

    index = changes[0]
    low, high = amps[index], amps[index + 1]
    if min(low, high) <= 0:
        raise SweepError(f"the current steps from {low:g} A to {high:g} A at "
                         f"{volts[index]:.3f} V, so no log crossing of {level:g} A exists")
    fraction = (math.log(level) - math.log(low)) / (math.log(high) - math.log(low))
    return float(volts[index] + fraction * (volts[index + 1] - volts[index]))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def corner_deck(corner, deck=DECK):
    if not math.isclose(corner.vdd, VDD):
        raise SweepError(f"corner {corner.name} sets vdd = {corner.vdd} V, "
                         f"and the sweep deck is written for {VDD} V")
    lines = Path(deck).read_text().splitlines()
    found = {".lib": 0, ".temp": 0}
    text = []
    for line in lines:
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".lib":
            line = f".lib {corner.library} {corner.section}"
        elif keyword == ".temp":
            line = f".temp {corners.spice_number(corner.temp)}"
        if keyword in found:
            found[keyword] += 1
        text.append(line)
    for keyword, count in found.items():
        if count != 1:
            raise SweepError(f"{Path(deck).name} holds {count} {keyword} lines, "
                             f"and exactly one is replaced per corner")
    return "\n".join(text) + "\n"


def run_corner(corner, folder, deck=DECK):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Stale output of an earlier run would be read as this run's, so it is
    # removed before ngspice starts.
    for name in SWEEPS:
        (folder / f"{name}.dat").unlink(missing_ok=True)
    try:
        shutil.copy(runner.spiceinit(), folder / ".spiceinit")
    except runner.RunError as error:
        raise SweepError(str(error)) from None
    (folder / "deck.sp").write_text(corner_deck(corner, deck))

    environment = {**os.environ, "PDK": KIT, "OMP_NUM_THREADS": "1"}
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SweepError("ngspice is not on the PATH") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)

    errors = [line.strip() for line in log.splitlines() if runner.ERROR.search(line)]
    if result.returncode != 0 or errors:
        detail = " | ".join(errors[:3]) or "no error line in the log"
        raise SweepError(f"ngspice at corner {corner.name} failed with exit code "
                         f"{result.returncode}: {detail} (log in {folder / 'run.log'})")

    return {name: read_sweep(folder / f"{name}.dat", columns) for name, columns in SWEEPS.items()}


def signoff_corners(names):
    by_name = {corner.name: corner for corner in corners.signoff_set()}
    missing = [name for name in names if name not in by_name]
    if missing:
        raise SweepError(f"the limits file has no corner {', '.join(missing)}")
    return [by_name[name] for name in names]


def run_all(work=WORK, names=FOLLOWER_CORNERS, deck=DECK):
    results = {}
    for corner in signoff_corners(names):
        results[corner.name] = (corner, run_corner(corner, Path(work) / corner.name, deck))
    return results


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def amps(value):
    """Current with three significant digits and its own prefix."""
    value = float(f"{value:.3g}")
    if value == 0:
        return "0 A"
    scale, unit = next(((scale, unit) for scale, unit in PREFIXES if abs(value) >= scale),
                       PREFIXES[-1])
    scaled = value / scale
    decimals = max(0, 2 - math.floor(math.log10(abs(scaled)) + 1e-9))
    return f"{scaled:.{decimals}f} {unit}"


def held(volts):
    return NOT_REACHED if volts is None else f"{volts:.3f}"


def degrees(corner):
    return f"{corners.spice_number(corner.temp)} degC"


def rule(heads):
    return "|" + "|".join("-" * (len(head) + 2) for head in heads) + "|"


def row(cells):
    return "| " + " | ".join(cells) + " |"


def on_rows(sweeps):
    rows = []
    for volts in ON_POINTS:
        nmos = value_at(sweeps["nmos_on"], "id", volts) * 1e6
        pmos = value_at(sweeps["pmos_on"], "id", volts) * 1e6
        rows.append(row([f"{volts:.1f}", f"{nmos:.1f}", f"{pmos:.1f}"]))
    return rows


def follower_row(name, corner, sweeps):
    sweep = sweeps[name]
    currents = [amps(value_at(sweep, "id", volts)) for volts in FOLLOWER_POINTS[name]]
    levels = [held(crossing(sweep.volts, sweep.currents["id"], hold)) for hold in HOLD_LEVELS]
    return row([corner.name, degrees(corner), *currents, *levels])


def sub_rows(name, corner, sweeps):
    rows = []
    for column, length in LENGTHS.items():
        currents = [amps(value_at(sweeps[name], column, volts)) for volts in SUB_POINTS]
        rows.append(row([corner.name, degrees(corner), f"{length:.2f}", *currents]))
    return rows


def render(results, command):
    def pick(name):
        if name not in results:
            raise SweepError(f"no sweep at corner {name}, and the report needs it")
        return results[name]

    tt_corner, tt = pick("tt")
    library = tt_corner.library.name

    lines = [
        f"<!-- generated by: {command} -- do not edit -->",
        "<!-- " + "-" * 74 + " -->",
        "<!-- report.md    lv device currents for hand sizing -->",
        "<!-- " + "-" * 74 + " -->",
        "",
        "# lv device currents for hand sizing",
        "",
        "## 1. Devices",
        "",
        f"The currents are those of the {KIT} lv devices `sg13_lv_nmos` and",
        "`sg13_lv_pmos` at 1.2 V. Each device is 1 um wide with one finger, so every",
        "current is per um of width and scales with W in a hand sizing. A current is",
        "counted positive in the direction the device works in the link. The",
        "configurations of the sweep deck are listed below.",
        "",
        "| Configuration | Device | L (um) | Fixed | Swept | Current |",
        "|---------------|--------|--------|-------|-------|---------|",
        "| nmos_on | nmos | 0.13 | Vgs = 1.2 V, body at source | Vds | into the drain |",
        "| pmos_on | pmos | 0.13 | Vsg = 1.2 V, body at source | Vsd | out of the drain |",
        "| nmos_follower | nmos | 0.13 | drain and gate at 1.2 V, body at 0 | V(wire) at the source | into the wire |",
        "| pmos_follower | pmos | 0.13 | drain and gate at 0, body at the source | V(wire) at the source | out of the wire |",
        "| nmos_sub | nmos | 0.13 and 1.0 | Vds = 0.6 V, body at source | Vgs | into the drain |",
        "| pmos_sub | pmos | 0.13 and 1.0 | Vsd = 0.6 V, body at source | Vsg | out of the drain |",
        "",
        f"Every sweep runs from 0 to {SPAN:g} V in {STEP * 1e3:g} mV steps. The corners are",
        "sign-off corners of `signoff/swing_link.limits.toml` and use the model",
        f"sections of the kit's `{library}` listed below.",
        "",
        "| Corner | Section | Temperature |",
        "|--------|---------|-------------|",
    ]
    for name in FOLLOWER_CORNERS:
        corner, _ = pick(name)
        lines.append(row([corner.name, corner.section, degrees(corner)]))

    lines += [
        "",
        "## 2. Pull-down and pull-up",
        "",
        "The currents of the on devices at the tt corner (27 degC) are given below in",
        "uA per um of width.",
        "",
        "| V across the device (V) | nmos_on Id (uA/um) | pmos_on \\|Id\\| (uA/um) |",
        "|-------------------------|--------------------|------------------------|",
        *on_rows(tt),
        "",
        "## 3. Followers",
        "",
        "A follower's current falls as the wire approaches its held level. The held",
        "level at a hold current is the wire voltage where the follower's current per",
        "um falls to that current, interpolated linearly in log(current) between sweep",
        "points. A current that does not reach the hold current within the sweep is",
        f"written as \"{NOT_REACHED}\".",
        "",
    ]
    for name, title, direction, kind in (
        ("nmos_follower", "3.1 NMOS follower", "into", "held high level"),
        ("pmos_follower", "3.2 PMOS follower", "out of", "held low level"),
    ):
        heads = ["Corner", "Temperature", *(f"at {volts:.1f} V" for volts in FOLLOWER_POINTS[name]),
                 "at 1 uA/um", "at 100 nA/um", "at 10 nA/um"]
        lines += [
            f"### {title}",
            "",
            f"The current {direction} the wire at three wire voltages and the {kind} (V) at",
            "each hold current are given below for every corner.",
            "",
            row(heads),
            rule(heads),
        ]
        for corner_name in FOLLOWER_CORNERS:
            corner, sweeps = pick(corner_name)
            lines.append(follower_row(name, corner, sweeps))
        lines.append("")

    lines += [
        "## 4. Sensing inverter devices",
        "",
        "An inverter gated by the wire draws the current of its off device at the",
        "held levels, and that current counts in the idle budget. Note that the",
        "1.0 um nmos carries more current than the 0.13 um one at 0.5 V of Vgs and",
        "below, so a longer nmos does not lower that current.",
        "",
    ]
    for name, title, symbol in (("nmos_sub", "4.1 NMOS", "Vgs"), ("pmos_sub", "4.2 PMOS", "Vsg")):
        heads = ["Corner", "Temperature", "L (um)", *(f"at {symbol} = {volts:.1f} V" for volts in SUB_POINTS)]
        lines += [
            f"### {title}",
            "",
            f"The {name} drain currents per um of width at |Vds| = 0.6 V are given below",
            "for the tt and ff_hot corners.",
            "",
            row(heads),
            rule(heads),
        ]
        for corner_name in SUB_CORNERS:
            corner, sweeps = pick(corner_name)
            lines += sub_rows(name, corner, sweeps)
        lines.append("")

    lines += [
        "## 5. Generation",
        "",
        "This report is generated, and a change is made in the module or the deck",
        "listed below and never in the report.",
        "",
        "| Item | Value |",
        "|------|-------|",
        f"| Command | `{command}` |",
        "| Module | `misa_swing/dcsweep.py` |",
        "| Sweep deck | `tests/cases/mj_dc_sweep/sweep.sp` |",
        f"| Model library | `{library}` (`$PDK_ROOT/{KIT}/{corners.LIBRARY_FILE}`) |",
        "| Simulator | ngspice, one thread, with the kit's `.spiceinit` beside the deck |",
        "",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parser():
    arguments = argparse.ArgumentParser(prog=COMMAND, description="lv device DC sweeps")
    arguments.add_argument("--work", default=None, help="run folder, one subfolder per corner")
    arguments.add_argument("--out", default=None, help="report file")
    return arguments


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    options = parser().parse_args(argv)
    work = Path(options.work) if options.work else WORK
    out = Path(options.out) if options.out else REPORT
    command = shlex.join([*COMMAND.split(), *argv])
    try:
        text = render(run_all(work), command)
    except (SweepError, CornerError) as error:
        print(f"misa_swing.dcsweep: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
