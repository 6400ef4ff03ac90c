# ------------------------------------------------------------------------------
# bias.py    armed receiver bias against the stack it replaces
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from misa_swing import corners, netlist, runner, rxcheck

ROOT = corners.ROOT
WORK = ROOT / "build/bias"
COMMAND = "python -m misa_swing.bias"

# acceptance of a rebuilt bias
VB_TOLERANCE_MV = 5.0
IDLE_CORNER     = "ff_hot"
IDLE_LIMIT_UA   = 0.95
CPU_CORNERS     = ("tt", "ss_cold")
CPU_RATIO       = 3.0
CPU_BENCHES     = ("prbs", "hold", "idle", "psrr")

# hand calculation
SOURCE_SEGMENTS = 10      # series PMOS of the current source, fixed in the template
SEGMENT_DV      = 0.005   # V across a segment for its channel conductance
SOURCE_STEP     = 0.002   # V, sweep of the segment's source
GATE_GRID       = (0.30, 1.00, 0.005)   # V, from, to, step
HAND_CORNER     = "tt"

STATES = ("high", "low")
SECTIONS = {"high": "Internal nodes, din held high", "low": "Internal nodes, din held low"}
LEVELS_SECTION = "Levels at each corner"


class BiasError(Exception):
    pass


# ------------------------------------------------------------------------------
# Level study figures
# ------------------------------------------------------------------------------

@dataclass
class Levels:
    path: Path
    vb:   dict      # state -> corner -> mV
    idle: dict      # corner -> uA


def sections(text):
    found, name = {}, None
    for line in text.splitlines():
        heading = re.match(r"^## \d+\. (.+)$", line)
        if heading:
            name = heading.group(1).strip()
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return found


def table(lines, where):
    rows = [line for line in lines if line.startswith("|")]
    if len(rows) < 3:
        raise BiasError(f"{where}: no table")
    split = [[cell.strip() for cell in row.strip().strip("|").split("|")] for row in rows]
    return split[0], split[2:]


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BiasError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BiasError(f"{where}: '{text}' is not a finite number")
    return value


def read_levels(path):
    path = Path(path)
    if not path.is_file():
        raise BiasError(f"level study report {path} not found")
    parts = sections(path.read_text())

    vb = {}
    for state in STATES:
        title = SECTIONS[state]
        if title not in parts:
            raise BiasError(f"{path}: no section '{title}'")
        heads, rows = table(parts[title], f"{path}, {title}")
        found = [row for row in rows if row[0] == "rx vb"]
        if len(found) != 1:
            raise BiasError(f"{path}, {title}: {len(found)} rows of rx vb, expected one")
        if len(found[0]) != len(heads):
            raise BiasError(f"{path}, {title}: the rx vb row has {len(found[0])} cells for {len(heads)} columns")
        vb[state] = {corner: number(cell, f"{path}, {title}, {corner}")
                     for corner, cell in zip(heads[1:], found[0][1:])}

    if LEVELS_SECTION not in parts:
        raise BiasError(f"{path}: no section '{LEVELS_SECTION}'")
    heads, rows = table(parts[LEVELS_SECTION], f"{path}, {LEVELS_SECTION}")
    if "idle uA" not in heads:
        raise BiasError(f"{path}, {LEVELS_SECTION}: no idle uA column")
    column = heads.index("idle uA")
    idle = {}
    for row in rows:
        if len(row) != len(heads):
            raise BiasError(f"{path}, {LEVELS_SECTION}: row {row[0]} has {len(row)} cells for {len(heads)} columns")
        idle[row[0]] = number(row[column], f"{path}, {LEVELS_SECTION}, {row[0]}")
    return Levels(path, vb, idle)


# ------------------------------------------------------------------------------
# Acceptance
# ------------------------------------------------------------------------------

@dataclass
class Check:
    name:   str
    where:  str
    value:  float
    limit:  float
    passed: bool


def vb_checks(reference, candidate):
    checks = []
    for state in STATES:
        for corner, level in reference.vb[state].items():
            if corner not in candidate.vb[state]:
                raise BiasError(f"{candidate.path}: no vb at {corner} with din held {state}")
            shift = candidate.vb[state][corner] - level
            checks.append(Check("vb shift mV", f"{corner}, din {state}", shift, VB_TOLERANCE_MV,
                                abs(shift) <= VB_TOLERANCE_MV))
    return checks


def idle_check(candidate):
    if IDLE_CORNER not in candidate.idle:
        raise BiasError(f"{candidate.path}: no idle current at {IDLE_CORNER}")
    value = candidate.idle[IDLE_CORNER]
    return Check("idle uA", IDLE_CORNER, value, IDLE_LIMIT_UA, value <= IDLE_LIMIT_UA)


def cpu_check(seconds):
    for corner in CPU_CORNERS:
        if corner not in seconds:
            raise BiasError(f"no CPU time of the prbs deck at {corner}")
        if not seconds[corner] > 0:
            raise BiasError(f"CPU time of the prbs deck at {corner} is {seconds[corner]} s")
    ratio = seconds["ss_cold"] / seconds["tt"]
    return Check("CPU ss_cold / tt", "prbs deck", ratio, CPU_RATIO, ratio <= CPU_RATIO)


def accept(reference, candidate, seconds):
    checks = [*vb_checks(reference, candidate), idle_check(candidate), cpu_check(seconds)]
    return all(check.passed for check in checks), checks


# ------------------------------------------------------------------------------
# CPU of one prbs deck
# ------------------------------------------------------------------------------

def read_cpu(path):
    path = Path(path)
    if not path.is_file():
        raise BiasError(f"CPU report {path} not found")
    seconds = {}
    for line in path.read_text().splitlines():
        found = re.match(r"^\| (\w+) \| prbs \| ([^|]+) \|", line)
        if found:
            if found.group(1) in seconds:
                raise BiasError(f"{path}: two prbs rows at {found.group(1)}")
            seconds[found.group(1)] = number(found.group(2).strip(), f"{path}, {found.group(1)}")
    if not seconds:
        raise BiasError(f"{path}: no prbs deck rows")
    return seconds


def deck_cpu(sizes, bench, corner, work):
    # wait4 gives the CPU of that one ngspice process, so decks may run side by side
    folder = Path(work) / f"{bench}_{corner.name}"
    runner.prepare(bench, corner, [sizes], folder, COMMAND)
    shutil.copy(runner.spiceinit(), folder / ".spiceinit")
    environment = {**os.environ, "PDK": corners.KIT, "OMP_NUM_THREADS": "1"}
    where = f"{bench} deck at {corner.name}"
    with open(folder / "run.log", "w") as log:
        try:
            process = subprocess.Popen(["ngspice", "-b", runner.DECK], cwd=folder, env=environment,
                                       stdout=log, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise BiasError(f"{where}: ngspice is not on the PATH") from None
        _, status, usage = os.wait4(process.pid, 0)
    text = (folder / "run.log").read_text()
    errors = rxcheck.log_errors(text)
    code = os.waitstatus_to_exitcode(status)
    if code != 0 or errors:
        raise BiasError(f"{where}: ngspice exited with {code}: {' | '.join(errors[:3]) or 'no error line'}")
    if rxcheck.DONE not in text.splitlines():
        raise BiasError(f"{where}: the deck stopped before its end mark")
    return usage.ru_utime + usage.ru_stime


def cpu_report(sizes_path, seconds, command):
    """seconds: (corner, bench) -> CPU s, with the prbs decks at tt and ss_cold"""
    prbs = {corner: value for (corner, bench), value in seconds.items() if bench == "prbs"}
    lines = [
        f"<!-- generated by: {command} -- do not edit -->",
        "",
        f"# CPU of one deck of `{sizes_path}`",
        "",
        "Each deck is the tool's bench of one candidate in its full form (the prbs",
        "bench runs the whole PRBS7 pattern), with the benches' 20 ps maximum step,",
        "and one ngspice thread. The time is the CPU of that ngspice process, user",
        "and system, as the kernel reports it when the process ends.",
        "",
        "| Corner | Bench | CPU s |",
        "|--------|-------|-------|",
        *[f"| {corner} | {bench} | {value:.1f} |" for (corner, bench), value in seconds.items()],
        "",
        f"The prbs ratio ss_cold / tt is {cpu_check(prbs).value:.2f}, against at most {CPU_RATIO:g}.",
        "",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------
# A stack of N equal devices with one gate carries the current that one device
# would carry over the whole channel potential, divided by N. Each segment's
# channel conductance at potential V is taken from the kit's device with its
# source at V and 5 mV across it, and the integral from 0 to vb over N is set
# equal to the source's current into vb. A single replica at N times the current
# reads vb about 26 mV low at tt, because at its full drain voltage it shows
# DIBL that no segment of the stack sees.

def gate_grid():
    start, stop, step = GATE_GRID
    return np.round(np.arange(start, stop + step / 2, step), 6)


def source_deck(corner, receiver):
    source = receiver["source"]
    lines = [f"* source current into vb", *corner.header(), "Vdd vdd 0 {vdd}", "Vb vb 0 0.5"]
    for index in range(SOURCE_SEGMENTS):
        drain = "vb" if index == SOURCE_SEGMENTS - 1 else f"rp{index + 1}"
        top = "vdd" if index == 0 else f"rp{index}"
        lines.append(f"XP{index} {drain} 0 {top} vdd sg13_lv_pmos w={source['wp']:g}u "
                     f"l={source['l']:g}u ng={source['ng_p']}")
    start, stop, step = GATE_GRID
    lines += rxcheck.control_block([f"dc Vb {start} {stop} {step}", "wrdata source.txt i(vb)"])
    return "\n".join(lines)


def segment_deck(corner, receiver):
    replica = receiver["replica"]
    start, stop, step = GATE_GRID
    lines = [
        "* one replica segment with its source swept under a fixed gate",
        *corner.header(),
        "Vg g 0 0.5",
        "Vs s 0 0",
        "Ed d 0 s 0 1",
        f"Vx d dd {SEGMENT_DV}",
        f"XN dd g s 0 sg13_lv_nmos w={replica['wn']:g}u l={replica['ln']:g}u ng=1",
    ]
    lines += rxcheck.control_block([f"dc Vs 0 {stop} {SOURCE_STEP} Vg {start} {stop} {step}",
                                    "wrdata segment.txt -i(vx)"])
    return "\n".join(lines)


def read_columns(path, what):
    if not Path(path).is_file():
        raise BiasError(f"{what}: {path} not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BiasError(f"{what}: {path} cannot be read: {error}") from None
    if data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise BiasError(f"{what}: {path} does not hold two finite columns")
    return data[:, 0], data[:, 1]


def stack_current(source, current, gates, count):
    """Current of the whole stack at each gate voltage."""
    rows = len(source) // len(gates)
    if rows * len(gates) != len(source):
        raise BiasError(f"segment sweep holds {len(source)} points for {len(gates)} gate steps")
    totals = []
    for index, gate in enumerate(gates):
        span = slice(index * rows, (index + 1) * rows)
        volts, amps = source[span], current[span]
        inside = volts <= gate + 1e-9
        if np.min(amps[inside]) < -1e-12:
            raise BiasError(f"segment current runs backwards at gate {gate} V")
        totals.append(np.trapezoid(amps[inside] / SEGMENT_DV, volts[inside]) / count)
    return np.array(totals)


def crossing(gates, stack, source):
    # the stack rises and the source falls with vb, so they cross once
    gap = np.log(stack) - np.log(source)
    above = np.nonzero(gap > 0)[0]
    if len(above) == 0 or above[0] == 0:
        raise BiasError("the stack's current does not cross the source's on the gate grid")
    index = above[0]
    fraction = -gap[index - 1] / (gap[index] - gap[index - 1])
    return float(gates[index - 1] + fraction * (gates[index] - gates[index - 1])), \
        float(np.interp(fraction, [0, 1], [source[index - 1], source[index]]))


@dataclass
class Hand:
    corner:    str
    vb:        float     # V
    source_na: float     # at vb


def hand_vb(sizes, corner, work, count=None):
    receiver = sizes["receiver"]
    count = receiver["replica"]["count"] if count is None else count
    work = Path(work)
    jobs = [rxcheck.Job(name=f"source_{corner.name}", decks=[source_deck(corner, receiver)]),
            rxcheck.Job(name=f"segment_{corner.name}", decks=[segment_deck(corner, receiver)])]
    results = {job.name: rxcheck.simulate(job, work) for job in jobs}
    for result in results.values():
        if result.error:
            raise BiasError(f"{result.job.name}: {result.error}")
    gates = gate_grid()
    volts, amps = read_columns(results[f"source_{corner.name}"].path("source.txt"), "source sweep")
    if len(volts) != len(gates) or np.max(np.abs(volts - gates)) > 1e-6:
        raise BiasError("source sweep does not follow the gate grid")
    if np.min(amps) <= 0:
        raise BiasError("the source passes no current into vb somewhere on the grid")
    source, current = read_columns(results[f"segment_{corner.name}"].path("segment.txt"), "segment sweep")
    stack = stack_current(source, current, gates, count)
    vb, source_amps = crossing(gates, np.maximum(stack, 1e-30), amps)
    return Hand(corner.name, vb, source_amps * 1e9)


def hand_report(sizes_path, rows, command):
    return "\n".join([
        f"<!-- generated by: {command} -- do not edit -->",
        "",
        f"# vb of `{sizes_path}` by hand",
        "",
        "The source's current is a DC sweep of its segments into vb. The stack's",
        "current is the channel conductance of one replica segment (5 mV across it,",
        "its source at V) integrated from 0 to vb and divided by the stack's count.",
        "vb by hand is where the two currents meet. The simulated vb is the",
        "receiver's at its operating point with wire_in at 0 V, decap included.",
        "",
        "| Corner | Source nA | vb by hand V | Simulated V | Difference mV |",
        "|--------|-----------|--------------|-------------|---------------|",
        *rows,
        "",
    ])


def simulated_vb(sizes, corner, work):
    """vb of the receiver alone at its operating point, wire_in at 0 V."""
    lines = [
        "* receiver bias at its operating point",
        *corner.header(),
        ".include cells.spice",
        "Vdd vdd 0 {vdd}",
        "Vin wire_in 0 0",
        "Xrx wire_in dout vdd 0 swing_rx",
        *rxcheck.control_block(["op", 'echo "misa: vb = $&v(xrx.vb)"']),
    ]
    job = rxcheck.Job(name=f"op_{corner.name}", decks=["\n".join(lines)],
                      files=rxcheck.receiver_files(sizes, COMMAND))
    result = rxcheck.simulate(job, Path(work))
    if result.error:
        raise BiasError(f"{job.name}: {result.error}")
    found = re.findall(r"^misa: vb = (\S+)$", result.log, re.MULTILINE)
    if len(found) != 1:
        raise BiasError(f"{job.name}: vb printed {len(found)} times")
    return number(found[0], job.name)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def corner_named(name):
    for corner in corners.signoff_set():
        if corner.name == name:
            return corner
    raise BiasError(f"no sign-off corner named {name}")


def compare_report(arguments, taken, checks, command):
    rows = [f"| {check.name} | {check.where} | {check.value:+.3f} | {check.limit:g} | "
            f"{'pass' if check.passed else 'FAIL'} |" for check in checks]
    return "\n".join([
        f"<!-- generated by: {command} -- do not edit -->",
        "",
        f"# Bias of `{arguments.candidate}` against `{arguments.reference}`",
        "",
        "The vb shift is the rebuilt bias's vb less the present one's, and its limit",
        "applies to its size. The CPU ratio is that of one prbs deck at ss_cold to",
        f"one at tt, from `{arguments.cpu}`.",
        "",
        "| Check | Where | Value | Limit | Result |",
        "|-------|-------|-------|-------|--------|",
        *rows,
        "",
        "bias taken" if taken else "bias refused",
        "",
    ])


def parser():
    parse = argparse.ArgumentParser(prog=COMMAND, description="armed receiver bias checks")
    steps = parse.add_subparsers(dest="step", required=True)
    compare = steps.add_parser("compare", help="a rebuilt bias against the stack it replaces")
    compare.add_argument("reference", help="level study report of the present bias")
    compare.add_argument("candidate", help="level study report of the rebuilt bias")
    compare.add_argument("cpu", help="CPU report of the rebuilt bias's prbs decks")
    compare.add_argument("--name", default=None, help="run folder under runs/ for the report")
    cpu = steps.add_parser("cpu", help="CPU of one prbs deck at tt and ss_cold")
    cpu.add_argument("--sizes", default="design/grd_kick.toml")
    cpu.add_argument("--name", required=True)
    cpu.add_argument("--benches", default="prbs", help=f"comma-separated, of {', '.join(CPU_BENCHES)}")
    cpu.add_argument("--jobs", type=int, default=1, help="decks at once, each timed on its own")
    cpu.add_argument("--corners", default=",".join(CPU_CORNERS),
                     help="comma-separated sign-off corners, tt and ss_cold among them")
    hand = steps.add_parser("hand", help="vb by hand from the kit's device currents")
    hand.add_argument("--sizes", default="design/grd_kick.toml")
    hand.add_argument("--corners", default=HAND_CORNER, help="comma-separated sign-off corners")
    hand.add_argument("--name", default=None, help="run folder under runs/ for the report")
    return parse


def main(argv=None):
    arguments = parser().parse_args(argv)
    command = " ".join([COMMAND, *(sys.argv[1:] if argv is None else argv)])
    try:
        if arguments.step == "compare":
            taken, checks = accept(read_levels(arguments.reference), read_levels(arguments.candidate),
                                   read_cpu(arguments.cpu))
            report = compare_report(arguments, taken, checks, command)
            print(report)
            if arguments.name:
                folder = ROOT / "runs" / arguments.name
                folder.mkdir(parents=True, exist_ok=True)
                (folder / "report.md").write_text(report)
            return 0 if taken else 1

        sizes = netlist.load_sizes(arguments.sizes)
        if arguments.step == "cpu":
            work = WORK / arguments.name
            rxcheck.clear(work)
            names = arguments.benches.split(",")
            unknown = sorted(set(names) - set(CPU_BENCHES))
            if unknown or "prbs" not in names:
                raise BiasError(f"benches {arguments.benches}: expected prbs and any of {', '.join(CPU_BENCHES)}")
            corner_list = [corner_named(name) for name in arguments.corners.split(",")]
            if not set(CPU_CORNERS) <= {corner.name for corner in corner_list}:
                raise BiasError(f"corners {arguments.corners}: tt and ss_cold must be among them")
            pairs = [(corner, bench) for bench in names for corner in corner_list]
            with ThreadPoolExecutor(max_workers=max(1, min(arguments.jobs, runner.cores()))) as pool:
                found = list(pool.map(lambda pair: deck_cpu(sizes, pair[1], pair[0], work), pairs))
            seconds = {(corner.name, bench): value for (corner, bench), value in zip(pairs, found)}
            report = cpu_report(arguments.sizes, seconds, command)
            folder = ROOT / "runs" / arguments.name
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "report.md").write_text(report)
            print(report)
            return 0

        rows = []
        for name in arguments.corners.split(","):
            corner = corner_named(name)
            work = WORK / f"hand_{corner.name}"
            rxcheck.clear(work)
            hand = hand_vb(sizes, corner, work)
            simulated = simulated_vb(sizes, corner, work)
            rows.append(f"| {corner.name} | {hand.source_na:.2f} | {hand.vb:.4f} | {simulated:.4f} | "
                        f"{(hand.vb - simulated) * 1e3:+.1f} |")
        report = hand_report(arguments.sizes, rows, command)
        print(report)
        if arguments.name:
            folder = ROOT / "runs" / arguments.name
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "report.md").write_text(report)
        return 0
    except (BiasError, netlist.SizesError, rxcheck.CheckError, runner.RunError) as error:
        print(f"bias: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
