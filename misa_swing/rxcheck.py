# ------------------------------------------------------------------------------
# rxcheck.py    receiver thresholds and long holds of the link
# ------------------------------------------------------------------------------

import argparse
import hashlib
import math
import os
import resource
import shlex
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from misa_swing import benches, corners, levels, netlist, post, prbs, runner, wire
from misa_swing.corners import CornerError
from misa_swing.kit import KIT
from misa_swing.revision import commit

COMMAND  = "python -m misa_swing.rxcheck"
PARALLEL = 4          # ngspice runs at once, one thread each
LOAD_FF  = benches.LOAD_FF
BUFFER   = benches.BUFFER
DONE     = "misa: done = 1"

# ngspice reports a transient ended by a stop condition as interrupted, so
# that one line is not an error in a deck that sets the condition.
STOPPED = "tran simulation interrupted"

# Some transients stop with "Timestep too small" at the replica of the
# receiver where the latch switches, and which ones do changes with the sizes
# and the options. Such a deck is run again with the next set of options.
NUMERICS = ((), (".option method=gear",), (".option method=gear vntol=1e-8",),
            (".option method=gear klu",))
TOO_SMALL = "Timestep too small"

# thresholds
RAMP_TOP_V  = 0.8                                               # V
RAMP_LADDER = tuple(2e-6 * 10 ** power for power in range(9))  # s, 2 us to 200 s
RAMP_POINTS = 4000
LEAD        = 0.05                                              # of a ramp, held before it
SETTLED_V   = 0.5e-3
CONFIRM_V   = 1e-3
SWEEP_RAMP  = 2e-6                                              # s, each way
DC_STEP_V   = 1e-3
AGREE_V     = 10e-3

# long hold
HOLD_CORNERS    = ("ff_hot", "ss_cold")
HOLD_NS         = 20000.0
BIT_NS          = prbs.BIT_NS
EDGE_NS         = prbs.EDGE_NS
STOP_NS         = 20020.0
PRINT_STEP_PS   = 20
MAX_STEP_NS     = 1.0
GRID_PS         = 20.0
HOLD_SAMPLES_US = tuple(range(1, 21))
WIRE_SAMPLES_NS = (1.0, 100.0, 1000.0, 20000.0)
DELAY_LIMIT_PS  = 350.0
STEP_AGREE_PS   = 2.0
EDGE_WINDOW_NS  = 0.5
HOLD_TRACES     = {"din": "v(din)", "dout": "v(dout)", "wire_in": "v(wire_in)"}

# power-up
RAMP_US         = 1.0
POWER_HOLD_US   = 20.0
POWER_STEP_NS   = 10.0
SETTLE_V        = 5e-3
CURRENT_MAX_UA  = 1.0
BIAS_NODE       = "vb"
POWER_LEVELS    = {"high": 1, "low": 0}
POWER_TRACES    = {"vdd": "v(vdd)", "din": "v(din)", "dout": "v(dout)",
                   "i_drv": "i(vdrv)", "i_rx": "i(vrx)"}

# The trapezoidal rule rings at the long steps of the hold, and the supply
# currents then alternate in sign from point to point, so every power-up
# deck integrates with gear.
POWER_NUMERICS  = NUMERICS[1:]


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    name:    str
    initial: int           # din level held from the operating point
    bits:    tuple         # bits of BIT_NS after the hold
    about:   str


CASES = (
    Case("high_fall", 1, (0,),   "held high, one falling edge"),
    Case("low_rise",  0, (1,),   "held low, one rising edge"),
    Case("high_zero", 1, (0, 1), "held high, one 0 bit, high again"),
    Case("low_one",   0, (1, 0), "held low, one 1 bit, low again"),
)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Job:
    name:  str
    decks: list                          # one per set of NUMERICS, none for a prepared folder
    files: dict = field(default_factory=dict)
    stops: bool = False


@dataclass
class Result:
    job:     Job
    folder:  Path
    log:     str = ""
    error:   str = ""
    attempt: int = 0                     # index of the NUMERICS that ran

    def path(self, name):
        return self.folder / name

    def check(self):
        if self.error:
            raise CheckError(f"{self.job.name}: {self.error}")
        return self


def log_errors(text, stops=False):
    found = []
    for line in text.splitlines():
        if not runner.ERROR.search(line) or line.startswith("misa:"):
            continue
        if stops and line.strip() == STOPPED:
            continue
        found.append(line.strip())
    return found


def simulate(job, work):
    folder = Path(work) / job.name
    decks = job.decks or [None]
    for attempt, deck in enumerate(decks):
        result = attempt_run(job, folder, deck)
        result.attempt = attempt
        if not result.error or TOO_SMALL not in result.log:
            break
    return result


def attempt_run(job, folder, deck):
    if deck is not None:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        for name, text in job.files.items():
            (folder / name).write_text(text)
        (folder / runner.DECK).write_text(deck)
    shutil.copy(runner.spiceinit(), folder / ".spiceinit")

    environment = {**os.environ, "PDK": KIT, "OMP_NUM_THREADS": "1"}
    try:
        run = subprocess.run(["ngspice", "-b", runner.DECK], cwd=folder, env=environment,
                             capture_output=True, text=True)
    except FileNotFoundError:
        return Result(job, folder, error="ngspice is not on the PATH")
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)

    errors = log_errors(log, job.stops)
    if run.returncode != 0 or errors:
        detail = " | ".join(errors[:3]) or "no error line in the log"
        return Result(job, folder, log, f"ngspice exited with {run.returncode}: {detail}")
    if DONE not in log.splitlines():
        return Result(job, folder, log, "the deck stopped before its end mark")
    return Result(job, folder, log)


class Runs:
    """Every ngspice run of one command, with its count and time."""

    def __init__(self, work, parallel=PARALLEL):
        self.work = Path(work)
        self.parallel = max(1, min(parallel, runner.cores()))
        self.count = 0
        self.cpu_seconds = 0.0
        self.started = time.monotonic()
        self.repeated = []           # (deck, index of the NUMERICS that ran)

    def run(self, jobs):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with ThreadPoolExecutor(max_workers=self.parallel) as pool:
            results = list(pool.map(lambda job: simulate(job, self.work), jobs))
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.count += sum(result.attempt + 1 if result.job.decks else 1 for result in results)
        self.repeated += [(result.job.name, result.attempt) for result in results if result.attempt]
        self.cpu_seconds += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        return {result.job.name: result for result in results}

    @property
    def wall_seconds(self):
        return time.monotonic() - self.started


def clear(work):
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:.6g}"


def receiver_files(sizes, command):
    return {"cells.spice": netlist.render("swing_rx", sizes, command)}


def link_files(sizes, command):
    cells = [netlist.render(cell, sizes, command) for cell in ("swing_drv", "swing_rx")]
    return {"cells.spice": "\n".join(cells), "wire_pi3.sp": wire.render_wire(sizes["wire"], command)}


def receiver_deck(title, corner, command, source, control, options=()):
    lines = [
        f"* {title}",
        f"* generated by: {command} -- do not edit",
        "",
        *corner.header(),
        *options,
        ".include cells.spice",
        "",
        "* supply and input",
        "Vdd vdd 0 {vdd}",
        f"Vin wire_in 0 {source}",
        "",
        "* receiver",
        "Xrx   wire_in dout vdd 0 swing_rx",
        f"Cload dout    0    {LOAD_FF}f",
        "",
        *control_block(control),
    ]
    return "\n".join(lines)


def control_block(commands):
    return [".control", "set num_threads=1", *commands, f'echo "{DONE}"', ".endc", "", ".end", ""]


def pwl(points):
    return "PWL(" + " ".join(f"{number(when)} {number(level)}" for when, level in points) + ")"


def ramp_deck(corner, direction, seconds, command):
    start, end = (0.0, RAMP_TOP_V) if direction == "rise" else (RAMP_TOP_V, 0.0)
    lead = seconds * LEAD
    step = seconds / RAMP_POINTS
    stop = 0.9 * corner.vdd if direction == "rise" else 0.1 * corner.vdd
    compare = ">" if direction == "rise" else "<"
    control = [
        "set filetype=binary",
        f"stop when v(dout) {compare} {number(stop)}",
        f"tran {number(step)} {number(lead + seconds)} 0 {number(step)}",
        "write ramp.raw v(wire_in) v(dout)",
    ]
    source = pwl([(0, start), (lead, start), (lead + seconds, end)])
    title = f"rxcheck ramp    receiver threshold, wire_in {direction} over {duration(seconds)}"
    return [receiver_deck(title, corner, command, source, control, options) for options in NUMERICS]


def sweep_points(seconds):
    lead = seconds * LEAD
    return [(0, 0.0), (lead, 0.0), (lead + seconds, RAMP_TOP_V), (2 * lead + seconds, RAMP_TOP_V),
            (2 * lead + 2 * seconds, 0.0), (3 * lead + 2 * seconds, 0.0)]


def sweep_deck(corner, command, seconds=SWEEP_RAMP):
    points = sweep_points(seconds)
    step = seconds / RAMP_POINTS
    control = [
        "set filetype=binary",
        f"tran {number(step)} {number(points[-1][0])} 0 {number(step)}",
        "write sweep.raw v(wire_in) v(dout)",
    ]
    source = pwl(points)
    title = f"rxcheck sweep    dout edges over a two-way {duration(seconds)} ramp of wire_in"
    return [receiver_deck(title, corner, command, source, control, options) for options in NUMERICS]


def dc_deck(corner, direction, command):
    # A dc sweep steps from the previous solution, so it holds the state of
    # its first point until that state ends. There Newton fails and ngspice
    # solves the point afresh, which can land on an unstable equilibrium of
    # the restore loops with dout still low. The nodeset on dout steers that
    # fresh solution to the other state and is released once it converges.
    start, end = (0.0, RAMP_TOP_V) if direction == "rise" else (RAMP_TOP_V, 0.0)
    step = DC_STEP_V if direction == "rise" else -DC_STEP_V
    steer = corner.vdd if direction == "rise" else 0.0
    control = [
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"dc Vin {number(start)} {number(end)} {number(step)}",
        "wrdata dc.txt v(wire_in) v(dout)",
    ]
    title = f"rxcheck dc    receiver threshold, wire_in swept {'up' if direction == 'rise' else 'down'}"
    return [receiver_deck(title, corner, command, "0", control, [f".nodeset v(dout)={number(steer)}"])]


def hold_source(case):
    # prbs.pwl_text keeps six digits, which merges the edge points at 20 us
    points = prbs.pwl(list(case.bits), start_ns=HOLD_NS, bit_ns=BIT_NS, edge_ns=EDGE_NS,
                      initial=case.initial)
    return "\n".join(f"+ {when:.10g}n {level}" for when, level in points)


def hold_grid(grid_ps):
    count = round((STOP_NS - HOLD_NS) * 1e3 / grid_ps)
    points = [f"{HOLD_NS + index * grid_ps * 1e-3:.10g}n 0" for index in range(count + 1)]
    return "\n".join("+ " + " ".join(points[first:first + 8]) for first in range(0, len(points), 8))


def hold_deck(corner, case, max_step_ns, command, options=()):
    scale = max_step_ns / MAX_STEP_NS
    step_ps = PRINT_STEP_PS * scale
    lines = [
        f"* rxcheck longhold    link {case.about}",
        f"* generated by: {command} -- do not edit",
        "",
        *corner.header(),
        *options,
        ".include cells.spice",
        ".include wire_pi3.sp",
        "",
        "* supplies",
        "Vdd  vdd  0 {vdd}",
        "Vbuf vbuf 0 {vdd}",
        "",
        "* pattern",
        "Vpat pat 0 PWL(",
        hold_source(case),
        "+ )",
        "Esrc src 0 pat 0 {vdd}",
        "",
        "* step grid",
        "* ngspice keeps one max step for the whole transient, so the steps after",
        "* the hold are bounded by these breakpoints on a spare node instead.",
        "Vgrid grid 0 PWL(0 0",
        hold_grid(GRID_PS * scale),
        "+ )",
        "Rgrid grid 0 1k",
        "",
        "* input buffer",
        f"X1N src_b src   0    0    sg13_lv_nmos w={BUFFER['wn1']}u l=0.13u ng=1",
        f"X1P src_b src   vbuf vbuf sg13_lv_pmos w={BUFFER['wp1']}u l=0.13u ng=1",
        f"X2N din   src_b 0    0    sg13_lv_nmos w={BUFFER['wn2']}u l=0.13u ng=1",
        f"X2P din   src_b vbuf vbuf sg13_lv_pmos w={BUFFER['wp2']}u l=0.13u ng=1",
        "",
        "* link",
        "Xdrv  din     wire    vdd 0 swing_drv",
        "Xwire wire    wire_in 0   0 wire_pi3",
        "Xrx   wire_in dout    vdd 0 swing_rx",
        f"Cload dout    0       {LOAD_FF}f",
        "",
        *control_block([
            "set filetype=binary",
            f"tran {number(step_ps)}p {number(STOP_NS)}n 0 {number(max_step_ns)}n",
            "write hold.raw v(din) v(dout) v(wire_in)",
        ]),
    ]
    return "\n".join(lines)


def duration(seconds):
    for scale, unit in ((1.0, "s"), (1e-3, "ms"), (1e-6, "us"), (1e-9, "ns")):
        if seconds >= scale * 0.999:
            return f"{seconds / scale:g} {unit}"
    return f"{seconds:g} s"


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def read_raw(path, traces):
    try:
        return runner.raw_waves(path, traces)
    except runner.RawError as error:
        raise CheckError(str(error)) from None


def read_sweep(path, names=("v(wire_in)", "v(dout)")):
    # wrdata of a dc sweep with wr_singlescale and wr_vecnames
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"sweep file {path.name} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise CheckError(f"sweep file {path.name} holds no data")
    header = lines[0].split()
    if header != ["v-sweep", *names]:
        raise CheckError(f"{path.name}: header '{lines[0].strip()}' is not v-sweep {' '.join(names)}")
    rows = []
    for index, line in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise CheckError(f"{path.name}:{index}: garbled line '{line.strip()}'") from None
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise CheckError(f"{path.name}:{index}: unparsable line '{line.strip()}'")
        rows.append(values)
    table = np.array(rows)
    return {"wire_in": table[:, 1], "dout": table[:, 2]}


# ------------------------------------------------------------------------------
# Threshold analysis
# ------------------------------------------------------------------------------

SENSE = {"rise": 1, "fall": -1}


def first_switch(axis, dout, direction, half, what):
    # axis value at the first dout crossing in the input's sense, or None
    sense = SENSE[direction]
    if (dout[0] > half) != (sense < 0):
        raise CheckError(f"{what}: dout starts {'high' if dout[0] > half else 'low'} "
                         f"before a {direction} of wire_in")
    found = [where for where, crossing in post.crossings(axis, dout, half) if crossing == sense]
    return float(found[0]) if found else None


def ramp_threshold(waves, direction, half, what="ramp"):
    when = first_switch(waves["time"], waves["dout"], direction, half, what)
    return None if when is None else post.sample(waves["time"], waves["wire_in"], when)


def read_ramp(result, direction, half):
    result.check()
    waves = read_raw(result.path("ramp.raw"), {"wire_in": "v(wire_in)", "dout": "v(dout)"})
    return ramp_threshold(waves, direction, half, result.job.name)


def dc_threshold(result, direction, half):
    sweep = read_sweep(result.check().path("dc.txt"))
    level = first_switch(sweep["wire_in"], sweep["dout"], direction, half, result.job.name)
    return level, len(post.crossings(sweep["wire_in"], sweep["dout"], half))


def dc_end(result):
    # last point of a sweep that ngspice aborted, where no solution was found
    try:
        sweep = read_sweep(result.path("dc.txt"))
    except CheckError:
        return None
    return float(sweep["wire_in"][-1])


def dc_thresholds(rising, falling, half):
    up, up_edges = dc_threshold(rising, "rise", half)
    down, down_edges = dc_threshold(falling, "fall", half)
    return up, down, (up_edges, down_edges)


@dataclass
class Edges:
    rising:    list      # wire_in at each dout edge while wire_in rises
    falling:   list


def sweep_edges(result, half, seconds=SWEEP_RAMP):
    result.check()
    waves = read_raw(result.path("sweep.raw"), {"wire_in": "v(wire_in)", "dout": "v(dout)"})
    top = sweep_points(seconds)[3][0]
    found = Edges([], [])
    for when, _ in post.crossings(waves["time"], waves["dout"], half):
        level = post.sample(waves["time"], waves["wire_in"], when)
        (found.rising if when < top else found.falling).append(level)
    return found


def agree(ramp, dc, tolerance=AGREE_V):
    """Differences of the ramp and dc thresholds beyond the tolerance, by name."""
    failures = {}
    for name, from_ramp, from_dc in (("rising", ramp[0], dc[0]), ("falling", ramp[1], dc[1])):
        if from_ramp is None or from_dc is None:
            failures[name] = math.inf
        elif abs(from_ramp - from_dc) > tolerance:
            failures[name] = from_ramp - from_dc
    return failures


@dataclass
class Rung:
    seconds:       float     # the slower ramp of the pair
    rising:        float | None
    falling:       float | None
    rising_fast:   float | None
    falling_fast:  float | None

    def moves(self):
        values = (self.rising, self.falling, self.rising_fast, self.falling_fast)
        if any(value is None for value in values):
            return None
        return (abs(self.rising - self.rising_fast), abs(self.falling - self.falling_fast))

    @property
    def settled(self):
        moves = self.moves()
        return moves is not None and max(moves) < SETTLED_V


@dataclass
class Ladder:
    rungs:   list = field(default_factory=list)
    failure: str = ""        # a ramp that could not be run or read
    finding: str = ""        # a ramp where dout did not switch or did not settle

    @property
    def final(self):
        return self.rungs[-1] if self.rungs else None

    @property
    def settled(self):
        if self.failure or self.finding or len(self.rungs) < 2:
            return False
        before, last = self.rungs[-2:]
        return (before.settled and last.settled
                and abs(last.rising - before.rising) < CONFIRM_V
                and abs(last.falling - before.falling) < CONFIRM_V)


def ramp_jobs(corner, seconds, files, command):
    jobs = {}
    for direction in ("rise", "fall"):
        for length in (seconds, 2 * seconds):
            name = f"ramp_{direction}_{corner.name}_{duration(length).replace(' ', '')}"
            jobs[direction, length] = Job(name, ramp_deck(corner, direction, length, command),
                                          files, stops=True)
    return jobs


def climb(points, files, runs, command):
    # Each corner steps up the ladder until two pairs in a row are settled
    # and agree, because leakage sets the slowest receiver nodes and their
    # time constants span decades over temperature. A single settled pair
    # can sit on a plateau between two of them.
    ladders = {corner.name: Ladder() for corner in points}
    pending = list(points)
    for seconds in RAMP_LADDER:
        if not pending:
            break
        jobs = {corner.name: ramp_jobs(corner, seconds, files, command) for corner in pending}
        results = runs.run([job for group in jobs.values() for job in group.values()])
        still = []
        for corner in pending:
            ladder = ladders[corner.name]
            try:
                found = {key: read_ramp(results[job.name], key[0], corner.vdd / 2)
                         for key, job in jobs[corner.name].items()}
            except CheckError as error:
                ladder.failure = str(error)
                continue
            rung = Rung(2 * seconds, found["rise", 2 * seconds], found["fall", 2 * seconds],
                        found["rise", seconds], found["fall", seconds])
            ladder.rungs.append(rung)
            if rung.moves() is None:
                ladder.finding = f"dout did not switch in a ramp of {duration(seconds)} or {duration(2 * seconds)}"
            elif not ladder.settled:
                still.append(corner)
        pending = still
    for corner in pending:
        ladders[corner.name].finding = (f"not settled by the {duration(2 * RAMP_LADDER[-1])} ramp, "
                                        f"the last of the ladder")
    return ladders


# ------------------------------------------------------------------------------
# Held levels
# ------------------------------------------------------------------------------

def held_job(corner, sizes, work, command):
    folder = Path(work) / f"held_{corner.name}"
    runner.prepare("idle", corner, [sizes], folder, command)
    return Job(folder.name, [])


def held_levels(result, corner):
    result.check()
    deck = runner.Deck("idle", corner, result.folder, [None])
    try:
        printed = runner.parse_log(result.log, deck)[0]
    except runner.RunError as error:
        raise CheckError(str(error)) from None
    missing = [name for name in ("wire_high_v", "wire_low_v", "hold_errors") if name not in printed]
    if missing:
        raise CheckError(f"{result.job.name}: printed no {', '.join(missing)}")
    return printed["wire_high_v"], printed["wire_low_v"], int(printed["hold_errors"])


# ------------------------------------------------------------------------------
# Long-hold analysis
# ------------------------------------------------------------------------------

@dataclass
class HoldFigures:
    kept:    bool
    wrong:   list            # hold samples (us) with dout on the wrong side
    wire:    dict            # ns into the hold -> wire_in (V)
    delays:  list            # s per edge after the hold, math.inf where dout has none
    settled: bool            # dout ends at the last bit's level

    @property
    def worst(self):
        return worst_delay(list(enumerate(self.delays)))[1]

    def passed(self, limit_ps=DELAY_LIMIT_PS):
        return self.kept and self.settled and self.worst * 1e12 <= limit_ps


def worst_delay(labelled):
    """The (label, delay) pair of the longest delay, the first one on a tie."""
    if not labelled:
        raise CheckError("no delay to compare")
    worst = labelled[0]
    for item in labelled[1:]:
        if item[1] > worst[1]:
            worst = item
    return worst


def nominal_edges(case):
    edges, level = [], case.initial
    for index, bit in enumerate(case.bits):
        if bit != level:
            edges.append(((HOLD_NS + index * BIT_NS) * 1e-9, 1 if bit else -1))
            level = bit
    return edges


def analyse_hold(waves, case, vdd):
    time_axis, half = waves["time"], vdd / 2
    if time_axis[0] > 0 or time_axis[-1] < STOP_NS * 1e-9 * 0.9999:
        raise CheckError(f"the run covers {time_axis[0] * 1e9:.3f} to {time_axis[-1] * 1e9:.3f} ns, "
                         f"not 0 to {STOP_NS:g} ns")

    # din edges
    edges = post.crossings(time_axis, waves["din"], half)
    nominal = nominal_edges(case)
    if len(edges) != len(nominal):
        raise CheckError(f"din has {len(edges)} edges where case {case.name} has {len(nominal)}")
    for (when, sense), (expected, expected_sense) in zip(edges, nominal):
        if sense != expected_sense or not 0 <= when - expected <= EDGE_WINDOW_NS * 1e-9:
            raise CheckError(f"din edge at {when * 1e9:.3f} ns does not match case {case.name}")
    if (waves["din"][0] > half) != bool(case.initial):
        raise CheckError(f"din does not start at the held level of case {case.name}")

    # dout during the hold
    try:
        held = bool(case.initial)
        wrong = []
        for sample_us in HOLD_SAMPLES_US:
            when = sample_us * 1e-6
            if when > edges[0][0]:
                raise CheckError(f"hold sample at {sample_us} us lies after the first din edge")
            if (post.sample(time_axis, waves["dout"], when) > half) != held:
                wrong.append(sample_us)
        flips = [when for when, _ in post.crossings(time_axis, waves["dout"], half) if when < edges[0][0]]
        start_wrong = bool((waves["dout"][0] > half) != held)
        wire_levels = {at: post.sample(time_axis, waves["wire_in"], at * 1e-9) for at in WIRE_SAMPLES_NS}
    except post.PostError as error:
        raise CheckError(str(error)) from None

    # edges after the hold
    outputs = post.crossings(time_axis, waves["dout"], half)
    delays = []
    for when, sense in edges:
        later = [at for at, direction in outputs if direction == sense and at > when]
        delays.append(float(later[0] - when) if later else math.inf)
    settled = bool((waves["dout"][-1] > half) == bool(case.bits[-1]))

    return HoldFigures(kept=not (wrong or flips or start_wrong), wrong=wrong, wire=wire_levels,
                       delays=delays, settled=settled)


def read_hold(path, case, vdd):
    return analyse_hold(read_raw(path, HOLD_TRACES), case, vdd)


# ------------------------------------------------------------------------------
# Report helpers
# ------------------------------------------------------------------------------

def row(cells):
    return "| " + " | ".join(cells) + " |"


def rule(heads):
    return "|" + "|".join("-" * (len(head) + 2) for head in heads) + "|"


def table(heads, rows):
    return [row(heads), rule(heads), *[row(cells) for cells in rows]]


def volts(value, digits=4):
    return "none" if value is None else f"{value:.{digits}f}"


def millivolts(value):
    if value is None:
        return "-"
    if math.isinf(value):
        return "no switch"
    return f"{value * 1e3:+.1f}"


def picoseconds(value):
    return "no edge" if math.isinf(value) else f"{value * 1e12:.1f}"


def banner(command, title):
    return [
        f"<!-- generated by: {command} -- do not edit -->",
        "<!-- " + "-" * 74 + " -->",
        f"<!-- report.md    {title} -->",
        "<!-- " + "-" * 74 + " -->",
        "",
    ]


def cells_digest(sizes):
    # rendered without the command line, so that both reports of one design agree
    text = "".join(netlist.render(cell, sizes, COMMAND) for cell in ("swing_drv", "swing_rx"))
    text += wire.render_wire(sizes["wire"], COMMAND)
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def generation(command, revision, sizes_path, digest, runs, module_note, numerics=NUMERICS):
    lines = []
    if runs.repeated:
        lines += [
            "The decks listed below stopped with \"Timestep too small\" and were run",
            "again with the options given, which every figure of the deck then comes from.",
            "",
            *table(["Deck", "Options"], [[name, " ".join(numerics[attempt]).removeprefix(".option ")]
                                         for name, attempt in runs.repeated]),
            "",
        ]
    return lines + [
        "The run is listed below. The report is generated, and a change is made in",
        "the module and never in the report.",
        "",
        *table(["Item", "Value"], [
            ["Command", f"`{command}`"],
            ["Commit", revision],
            ["Sizes", f"`{sizes_path}`"],
            ["Cells", f"sha256 {digest} of the rendered swing_drv, swing_rx and wire_pi3"],
            ["Module", "`misa_swing/rxcheck.py`"],
            ["Simulations", f"{runs.count} ngspice runs, one thread each, at most {runs.parallel} at once"],
            ["Time", f"{runs.wall_seconds:.0f} s elapsed, {runs.cpu_seconds:.0f} s of ngspice CPU"],
            ["Simulator", module_note],
        ]),
        "",
    ]


def signoff_corners(names=None):
    points = corners.signoff_set()
    if names is None:
        return points
    by_name = {corner.name: corner for corner in points}
    missing = [name for name in names if name not in by_name]
    if missing:
        raise CheckError(f"the limits file has no corner {', '.join(missing)}")
    return [by_name[name] for name in names]


# ------------------------------------------------------------------------------
# thresholds
# ------------------------------------------------------------------------------

@dataclass
class CornerThresholds:
    corner:  object
    ladder:  Ladder
    high:    float | None = None
    low:     float | None = None
    dc:      tuple = (None, None, (0, 0))
    dc_ends: dict = field(default_factory=dict)   # sweep -> last solved wire_in, where aborted
    edges:   Edges | None = None
    lost:    int = 0         # held bits lost at the link's operating point
    errors:  list = field(default_factory=list)

    @property
    def rising(self):
        return self.ladder.final.rising if self.ladder.final else None

    @property
    def falling(self):
        return self.ladder.final.falling if self.ladder.final else None

    def margins(self):
        # the lower threshold against the held low, the higher against the held high
        if None in (self.rising, self.falling, self.high, self.low):
            return None, None
        return min(self.rising, self.falling) - self.low, self.high - max(self.rising, self.falling)

    def dc_differs(self):
        # an aborted sweep counts as not run, and a sweep without a switch differs
        return not self.dc_ends and bool(agree((self.rising, self.falling), self.dc[:2]))

    def oscillates(self):
        return self.edges is not None and (len(self.edges.rising) > 1 or len(self.edges.falling) > 1)

    def reasons(self):
        low, high = self.margins()
        found = []
        if self.errors:
            found.append("not run")
        if self.ladder.failure:
            pass
        elif self.ladder.final is None or self.ladder.final.moves() is None:
            found.append("no switch")
        elif not self.ladder.settled:
            found.append("not settled")
        if low is not None and low <= 0:
            found.append("low margin")
        if high is not None and high <= 0:
            found.append("high margin")
        if self.dc_differs():
            found.append("DC differs")
        if self.oscillates():
            found.append("oscillates")
        if self.lost:
            found.append("held bit lost")
        return found

    def passed(self):
        return not self.reasons() and self.margins()[0] is not None


def thresholds(sizes_path, name, runs_folder, command, jobs=PARALLEL):
    revision = commit()
    sizes = netlist.load_sizes(sizes_path)
    digest = cells_digest(sizes)
    points = signoff_corners()
    folder = Path(runs_folder) / name
    work = folder / "work"
    clear(work)
    runs = Runs(work, jobs)
    files = receiver_files(sizes, command)

    # held levels, dc sweeps and two-way ramps
    jobs = []
    for corner in points:
        jobs.append(held_job(corner, sizes, work, command))
        jobs.append(Job(f"dc_rise_{corner.name}", dc_deck(corner, "rise", command), files))
        jobs.append(Job(f"dc_fall_{corner.name}", dc_deck(corner, "fall", command), files))
        jobs.append(Job(f"sweep_{corner.name}", sweep_deck(corner, command), files))
    results = runs.run(jobs)

    # ramp ladder
    ladders = climb(points, files, runs, command)

    found = []
    for corner in points:
        half = corner.vdd / 2
        entry = CornerThresholds(corner, ladders[corner.name])
        if entry.ladder.failure:
            entry.errors.append(entry.ladder.failure)
        try:
            entry.high, entry.low, entry.lost = held_levels(results[f"held_{corner.name}"], corner)
        except CheckError as error:
            entry.errors.append(str(error))
        sweeps = {direction: results[f"dc_{direction}_{corner.name}"] for direction in ("rise", "fall")}
        try:
            entry.dc = dc_thresholds(sweeps["rise"], sweeps["fall"], half)
        except CheckError as error:
            entry.errors.append(str(error))
            entry.dc_ends = {direction: dc_end(result) for direction, result in sweeps.items()
                             if result.error}
        try:
            entry.edges = sweep_edges(results[f"sweep_{corner.name}"], half)
        except CheckError as error:
            entry.errors.append(str(error))
        found.append(entry)

    text = threshold_report(found, sizes_path, command, revision, digest, runs)
    return finish(folder, text, threshold_table(found), "thresholds", runs,
                  any(entry.errors for entry in found), all(entry.passed() for entry in found))


def finish(folder, text, table_lines, step, runs, broken, passed):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.md").write_text(text)
    print("\n".join(table_lines))
    print(f"rxcheck {step}: {runs.count} simulations in {runs.wall_seconds:.0f} s; "
          f"report in {folder / 'report.md'}")
    if broken:
        return 2
    return 0 if passed else 1


def threshold_table(found):
    heads = ["Corner", "Rising V", "Falling V", "Held high V", "Held low V",
             "Low margin V", "High margin V", "Ramp", "Result"]
    rows = []
    for entry in found:
        low, high = entry.margins()
        ramp = duration(entry.ladder.final.seconds) if entry.ladder.final else "-"
        result = "pass" if entry.passed() else "FAIL: " + ", ".join(entry.reasons())
        rows.append([entry.corner.name, volts(entry.rising), volts(entry.falling),
                     volts(entry.high), volts(entry.low), volts(low), volts(high), ramp, result])
    return table(heads, rows)


def rate_table(found):
    rows = []
    for entry in found:
        for rung in entry.ladder.rungs:
            moves = rung.moves()
            rows.append([entry.corner.name, duration(rung.seconds / 2), duration(rung.seconds),
                         f"{volts(rung.rising_fast)} / {volts(rung.rising)}",
                         f"{volts(rung.falling_fast)} / {volts(rung.falling)}",
                         "-" if moves is None else f"{moves[0] * 1e3:.2f}",
                         "-" if moves is None else f"{moves[1] * 1e3:.2f}"])
    return table(["Corner", "T", "2T", "Rising V", "Falling V", "Rising moves mV",
                  "Falling moves mV"], rows)


def dc_table(found):
    rows = []
    for entry in found:
        rising, falling, edges = entry.dc
        against = [None if None in (dc, ramp) else ramp - dc
                   for dc, ramp in ((rising, entry.rising), (falling, entry.falling))]
        hysteresis = None if None in (rising, falling) else rising - falling
        ends = []
        for direction in ("rise", "fall"):
            if direction in entry.dc_ends:
                last = entry.dc_ends[direction]
                ends.append(f"{'up' if direction == 'rise' else 'down'} stops after {volts(last)}")
        rows.append([entry.corner.name, volts(rising), volts(falling), millivolts(hysteresis),
                     f"{edges[0]} / {edges[1]}", *(millivolts(value) for value in against),
                     ", ".join(ends) or "complete"])
    return table(["Corner", "DC rising V", "DC falling V", "DC hysteresis mV", "dout edges up / down",
                  "Ramp - DC rising mV", "Ramp - DC falling mV", "Sweeps"], rows)


def edge_table(found):
    rows = []
    for entry in found:
        if entry.edges is None:
            rows.append([entry.corner.name, "-", "-", "-", "-"])
            continue
        cells = []
        for levels in (entry.edges.rising, entry.edges.falling):
            cells += [str(len(levels)), "-" if not levels else f"{min(levels):.4f} to {max(levels):.4f}"]
        rows.append([entry.corner.name, *cells])
    return table(["Corner", "Edges, wire rising", "wire_in V", "Edges, wire falling", "wire_in V"], rows)


def threshold_report(found, sizes_path, command, revision, digest, runs):
    lines = banner(command, "input thresholds of the tracking receiver")
    lines += [
        "# Input thresholds of the receiver",
        "",
        "## 1. Receiver",
        "",
        "The receiver is a latch. A wire-gated NMOS pulls node sb low when the wire",
        "rises, which sets dout high. A common-gate NMOS from the wire, whose gate vb",
        "is a replica of the driver's hold path, pulls node rb low when the wire",
        "falls, which sets dout low. The receiver therefore has two input thresholds.",
        "The rising threshold is the wire_in level at which dout crosses vdd / 2 going",
        "up, and the falling threshold the level at which it crosses going down.",
        "",
        "## 2. Bench",
        "",
        f"The receiver is simulated alone at vdd = 1.2 V with {LOAD_FF} fF on dout, and",
        "wire_in is driven by a voltage source. The simulations are listed below.",
        "",
        *table(["Figure", "Simulation"], [
            ["Rising threshold", f"transient from the operating point at 0 V, wire_in ramped to {RAMP_TOP_V:g} V"],
            ["Falling threshold", f"transient from the operating point at {RAMP_TOP_V:g} V with dout high, wire_in ramped to 0"],
            ["DC thresholds", f"`dc` sweep of wire_in from 0 to {RAMP_TOP_V:g} V and one from {RAMP_TOP_V:g} V to 0, in {DC_STEP_V * 1e3:g} mV steps"],
            ["Held levels", "`op` of the whole link held high and held low (idle bench, pi3 wire of the corner's variant), read at wire_in"],
            ["dout edges", f"transient, wire_in ramped up and down over {duration(SWEEP_RAMP)} each way"],
        ]),
        "",
        "The ramp gives the primary figure. Near a threshold some nodes of the",
        "receiver are held only by leakage, so a ramp reads the static threshold",
        "only when it is slow against their time constants, which span decades over",
        "temperature. Each corner is therefore run at ramps of T and 2T, with T",
        f"stepped by ten from {duration(RAMP_LADDER[0])} to {duration(RAMP_LADDER[-1])}. A pair is settled when halving",
        f"the rate moves both thresholds by less than {SETTLED_V * 1e3:g} mV. The corner is settled",
        f"by two settled pairs in a row whose thresholds agree within {CONFIRM_V * 1e3:g} mV, and",
        "the figure is taken from the ramp of 2T of the second pair. The maximum",
        f"step of a ramp is its length over {RAMP_POINTS}, and the run ends at the first dout",
        "switch.",
        "",
        "A `dc` sweep continues every point from the one before, so it holds the",
        "state of its first point until that state ends. At that point ngspice",
        "solves afresh, and a `.nodeset` of dout at the other state steers the fresh",
        "solution there.",
        "",
        "The low margin is the lower threshold minus the held low, and the high",
        "margin is the held high minus the higher threshold. Both stay meaningful",
        "where the falling threshold lies above the rising one.",
        "",
        "## 3. Thresholds at each corner",
        "",
        "The thresholds, the held levels and the margins at each corner are listed",
        "below with the ramp of 2T that gave them. A corner passes when its ramp",
        f"settled, the DC sweep agrees with it within {AGREE_V * 1e3:g} mV, both margins are",
        "positive, dout switches once each way in the two-way ramp and the held",
        "link keeps both bits at its operating point.",
        "",
        *threshold_table(found),
        "",
        "## 4. Ramp rate",
        "",
        "The thresholds of every pair of ramps are listed below, at T before the",
        "slash and at 2T after it. The last row of a corner gives its figures.",
        "",
        *rate_table(found),
        "",
        "## 5. DC sweep against the ramp",
        "",
        "The thresholds of the DC sweeps and their differences from the ramp are",
        "listed below. Where the two differ by more than",
        f"{AGREE_V * 1e3:g} mV, either the DC sweep has followed an equilibrium that the",
        "receiver does not hold, or the receiver has a time constant longer than",
        "the settled ramps. The threshold is then open. A sweep that ngspice",
        "aborted is given with the last wire_in level it solved, beyond which no",
        "operating point was found.",
        "",
        *dc_table(found),
        "",
        "## 6. dout edges in a two-way ramp",
        "",
        f"The dout crossings while wire_in ramps up and down over {duration(SWEEP_RAMP)} each way",
        "are listed below with the span of wire_in over which they fall. More than",
        "one crossing each way means that dout oscillates over that span.",
        "",
        *edge_table(found),
        "",
    ]

    failures = [(entry.corner.name, error) for entry in found for error in entry.errors]
    failures += [(entry.corner.name, entry.ladder.finding) for entry in found if entry.ladder.finding]
    failures += [(entry.corner.name, f"the held link loses {entry.lost} bit(s) at its operating point")
                 for entry in found if entry.lost]
    section = 7
    if failures:
        lines += [f"## {section}. Failures", "",
                  "The checks that did not run, did not settle or lost a bit are listed below.", ""]
        lines += [f"- {name}: {error}" for name, error in failures]
        lines.append("")
        section += 1
    lines += [f"## {section}. Generation", ""]
    lines += generation(command, revision, sizes_path, digest, runs,
                        "ngspice with the kit's `.spiceinit` beside each deck")
    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------------------
# longhold
# ------------------------------------------------------------------------------

@dataclass
class HoldRun:
    corner:  str
    case:    Case
    figures: HoldFigures | None
    finer:   HoldFigures | None
    error:   str = ""

    def step_moves(self):
        if self.figures is None or self.finer is None:
            return None
        moves = []
        for coarse, fine in zip(self.figures.delays, self.finer.delays):
            if math.isinf(coarse) or math.isinf(fine):
                moves.append(0.0 if coarse == fine else math.inf)
            else:
                moves.append(abs(coarse - fine))
        return max(moves)

    def reasons(self):
        if self.error or self.figures is None or self.finer is None:
            return ["not run"]
        found = []
        if not self.figures.kept:
            found.append("held bit lost")
        if not self.figures.settled:
            found.append("ends wrong")
        if math.isinf(self.figures.worst):
            found.append("no edge")
        elif self.figures.worst * 1e12 > DELAY_LIMIT_PS:
            found.append("delay")
        if self.step_moves() * 1e12 > STEP_AGREE_PS:
            found.append("step")
        return found

    def passed(self):
        return not self.reasons()


def hold_name(corner, case, max_step_ns):
    return f"hold_{corner.name}_{case.name}_{number(max_step_ns * 1e3)}ps"


def longhold(sizes_path, name, runs_folder, command, jobs=PARALLEL):
    revision = commit()
    sizes = netlist.load_sizes(sizes_path)
    digest = cells_digest(sizes)
    points = signoff_corners(HOLD_CORNERS)
    folder = Path(runs_folder) / name
    work = folder / "work"
    clear(work)
    runs = Runs(work, jobs)
    files = link_files(sizes, command)
    steps = (MAX_STEP_NS, MAX_STEP_NS / 2)

    jobs = [Job(hold_name(corner, case, step),
                [hold_deck(corner, case, step, command, options) for options in NUMERICS], files)
            for corner in points for case in CASES for step in steps]
    results = runs.run(jobs)

    found = []
    for corner in points:
        for case in CASES:
            entry = HoldRun(corner.name, case, None, None)
            try:
                entry.figures, entry.finer = (
                    read_hold(results[hold_name(corner, case, step)].check().path("hold.raw"),
                              case, corner.vdd)
                    for step in steps)
            except CheckError as error:
                entry.error = str(error)
            found.append(entry)

    text = hold_report(found, sizes_path, command, revision, digest, runs)
    return finish(folder, text, hold_table(found), "longhold", runs,
                  any(entry.error for entry in found), all(entry.passed() for entry in found))


def held_state(figures):
    if figures.kept:
        return "kept"
    if figures.wrong:
        return "lost at " + ", ".join(f"{at} us" for at in figures.wrong)
    return "lost between samples"


def hold_table(found):
    heads = ["Corner", "Case", "dout in hold", *(f"wire at {duration(at * 1e-9)} V" for at in WIRE_SAMPLES_NS),
             "Delays ps", "Worst ps", "dout at end", "Result"]
    rows = []
    for entry in found:
        figures = entry.figures
        if figures is None:
            rows.append([entry.corner, entry.case.name, *["-"] * (len(heads) - 3), "FAIL: not run"])
            continue
        rows.append([entry.corner, entry.case.name, held_state(figures),
                     *(f"{figures.wire[at]:.4f}" for at in WIRE_SAMPLES_NS),
                     ", ".join(picoseconds(delay) for delay in figures.delays),
                     picoseconds(figures.worst),
                     "right" if figures.settled else "wrong",
                     "pass" if entry.passed() else "FAIL: " + ", ".join(entry.reasons())])
    return table(heads, rows)


def hold_report(found, sizes_path, command, revision, digest, runs):
    lines = banner(command, "long holds of the link")
    lines += [
        "# Long holds of the link",
        "",
        "## 1. Bench",
        "",
        "The bench is the whole link. It contains an input buffer of kit devices as",
        "in the hold bench, swing_drv, the pi3 wire of the corner's variant, swing_rx",
        f"and {LOAD_FF} fF on dout. Each case starts from the DC operating point with din",
        f"at its held level (`op`, no `uic`), holds it for {HOLD_NS / 1e3:g} us and then applies",
        f"the bits listed below, each {BIT_NS:g} ns long with {EDGE_NS * 1e3:g} ps edges. The run",
        f"ends at {STOP_NS / 1e3:g} us, so the last level is held for at least 10 ns.",
        "",
        *table(["Case", "Held din", "Bits after the hold", "Pattern"],
               [[case.name, str(case.initial), " ".join(str(bit) for bit in case.bits), case.about]
                for case in CASES]),
        "",
        f"The corners are {' and '.join(HOLD_CORNERS)} of the sign-off set, with vdd = 1.2 V.",
        "",
        "## 2. Figures",
        "",
        "The figures of each run are defined below.",
        "",
        *table(["Figure", "Definition"], [
            ["dout in hold", f"dout sampled every 1 us from 1 to {HOLD_SAMPLES_US[-1]} us, kept when every sample and the whole hold stay on the held side of vdd / 2"],
            ["wire at t", "wire_in at the receiver input, t after the start of the hold"],
            ["Delays", "din at vdd / 2 to the next dout crossing of vdd / 2 in the same sense, for each edge after the hold, \"no edge\" where dout has none"],
            ["Worst", "the longest of the delays"],
            ["dout at end", "right when dout ends the run at the level of the last bit"],
            ["Result", f"pass when dout is kept and ends right, the worst delay is at most {DELAY_LIMIT_PS:g} ps and halving the step moves no delay by more than {STEP_AGREE_PS:g} ps"],
        ]),
        "",
        f"The transient is `tran {PRINT_STEP_PS}p {STOP_NS / 1e3:g}u 0 {MAX_STEP_NS:g}n`, so no",
        f"step is longer than {MAX_STEP_NS:g} ns over the hold. After the hold a source on a",
        f"spare node places a breakpoint every {GRID_PS:g} ps, which bounds the steps there.",
        "Every run is repeated with the print step, the maximum step and the",
        "breakpoint spacing halved to check the delays.",
        "",
        "## 3. Results",
        "",
        "The figures of every corner and case are listed below.",
        "",
        *hold_table(found),
        "",
        "## 4. Step check",
        "",
        f"The delays at a maximum step of {MAX_STEP_NS:g} ns with {GRID_PS:g} ps breakpoints and at",
        f"{MAX_STEP_NS / 2:g} ns with {GRID_PS / 2:g} ps breakpoints are listed below with the",
        "largest change of any edge.",
        "",
    ]
    rows = []
    for entry in found:
        if entry.figures is None or entry.finer is None:
            rows.append([entry.corner, entry.case.name, "-", "-", "-"])
            continue
        moves = entry.step_moves()
        rows.append([entry.corner, entry.case.name,
                     ", ".join(picoseconds(delay) for delay in entry.figures.delays),
                     ", ".join(picoseconds(delay) for delay in entry.finer.delays),
                     "no edge" if math.isinf(moves) else f"{moves * 1e12:.2f}"])
    lines += table(["Corner", "Case", f"Delays at {MAX_STEP_NS:g} ns ps", f"Delays at {MAX_STEP_NS / 2:g} ns ps",
                    "Change ps"], rows)
    lines.append("")

    failures = [(entry.corner, entry.error) for entry in found if entry.error]
    number_section = 5
    if failures:
        lines += [f"## {number_section}. Failures", "", "The runs that could not be read are listed below.", ""]
        lines += [f"- {corner}: {error}" for corner, error in failures]
        lines.append("")
        number_section += 1
    lines += [f"## {number_section}. Generation", ""]
    lines += generation(command, revision, sizes_path, digest, runs,
                        "ngspice with the kit's `.spiceinit` beside each deck, from `op`, no `uic`")
    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------------------
# powerup
# ------------------------------------------------------------------------------

def has_bias(sizes, command):
    try:
        nodes = levels.internal_nodes(netlist.render("swing_rx", sizes, command), "swing_rx")
    except levels.LevelsError as error:
        raise CheckError(str(error)) from None
    return BIAS_NODE in nodes


def dc_expressions(bias):
    found = {"dout_dc": "v(dout)", "total_dc_ua": "(i(vdrv) + i(vrx)) * 1e6", "rx_dc_ua": "i(vrx) * 1e6"}
    if bias:
        found["vb_dc"] = f"v(xrx.{BIAS_NODE})"
    return found


def powerup_deck(corner, level, bias, command, options=()):
    source = "vdd" if POWER_LEVELS[level] else "0"
    stop_us = RAMP_US + POWER_HOLD_US
    probes = " ".join(POWER_TRACES.values()) + (f" v(xrx.{BIAS_NODE})" if bias else "")
    figures = dc_expressions(bias)
    lines = [
        f"* rxcheck powerup    link powered up with din held {level}",
        f"* generated by: {command} -- do not edit",
        "",
        *corner.header(),
        *options,
        ".include cells.spice",
        ".include wire_pi3.sp",
        "",
        "* supply ramp",
        "* op takes the dc value and tran the ramp, so one deck gives both.",
        f"Vdd  vdd 0       dc {{vdd}} PWL(0 0 {number(RAMP_US)}u {{vdd}})",
        "Vdrv vdd vdd_drv 0",
        "Vrx  vdd vdd_rx  0",
        "",
        f"* input buffer, its input tied to {source}",
        f"X1N src_b {source:<5} 0   0   sg13_lv_nmos w={BUFFER['wn1']}u l=0.13u ng=1",
        f"X1P src_b {source:<5} vdd vdd sg13_lv_pmos w={BUFFER['wp1']}u l=0.13u ng=1",
        f"X2N din   src_b 0   0   sg13_lv_nmos w={BUFFER['wn2']}u l=0.13u ng=1",
        f"X2P din   src_b vdd vdd sg13_lv_pmos w={BUFFER['wp2']}u l=0.13u ng=1",
        "",
        "* link",
        "Xdrv  din     wire    vdd_drv 0 swing_drv",
        "Xwire wire    wire_in 0       0 wire_pi3",
        "Xrx   wire_in dout    vdd_rx  0 swing_rx",
        f"Cload dout    0       {LOAD_FF}f",
        "",
        *control_block([
            "set filetype=binary",
            'echo "misa: candidate = 0"',
            "op",
            *(f"let {name} = {expression}" for name, expression in figures.items()),
            *(f'echo "misa: {name} = $&{name}"' for name in figures),
            f"tran {number(POWER_STEP_NS)}n {number(stop_us)}u 0 {number(POWER_STEP_NS)}n",
            f"write powerup.raw {probes}",
        ]),
    ]
    return "\n".join(lines)


def settling_time(time_axis, value, final, start, tolerance=SETTLE_V):
    """Time after start until value stays within tolerance of final."""
    after = time_axis >= start
    if not np.any(after):
        raise CheckError(f"the run ends before {start * 1e6:g} us")
    times, values = time_axis[after], value[after]
    outside = np.abs(values - final) > tolerance
    if outside[-1]:
        raise CheckError(f"never settles within {tolerance * 1e3:g} mV of {final:.4f} V, "
                         f"{values[-1]:.4f} V at the end of the run")
    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    before, inside = abs(values[last] - final), abs(values[last + 1] - final)
    fraction = (before - tolerance) / (before - inside)
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)


def held_after(time_axis, dout, half, held, start):
    """Time after start from which dout stays at the held level, None if it ends wrong."""
    after = time_axis >= start
    if not np.any(after):
        raise CheckError(f"the run ends before {start * 1e6:g} us")
    times, values = time_axis[after], dout[after]
    wrong = (values > half) != held
    if wrong[-1]:
        return None
    if not np.any(wrong):
        return 0.0
    last = int(np.nonzero(wrong)[0][-1])
    when = post.crossings(times[last:last + 2], values[last:last + 2], half)[0][0]
    return float(when - start)


@dataclass
class EndState:
    dout:     float
    total_ua: float
    rx_ua:    float
    vb:       float | None


def end_state(waves, vdd, level):
    """Levels and currents at the last point of a power-up run."""
    half = vdd / 2
    if abs(waves["vdd"][-1] - vdd) > 1e-3:
        raise CheckError(f"vdd ends at {waves['vdd'][-1]:.4f} V, not {vdd:g} V")
    if (waves["din"][-1] > half) != bool(POWER_LEVELS[level]):
        raise CheckError(f"din ends {'high' if waves['din'][-1] > half else 'low'} "
                         f"where it is held {level}")
    return EndState(dout=float(waves["dout"][-1]),
                    total_ua=float(waves["i_drv"][-1] + waves["i_rx"][-1]) * 1e6,
                    rx_ua=float(waves["i_rx"][-1]) * 1e6,
                    vb=float(waves["vb"][-1]) if "vb" in waves else None)


def read_powerup(path, vdd, level, bias):
    traces = {**POWER_TRACES, **({"vb": f"v(xrx.{BIAS_NODE})"} if bias else {})}
    waves = read_raw(path, traces)
    return waves, end_state(waves, vdd, level)


@dataclass
class PowerRun:
    corner:    object
    level:     str
    bias:      bool
    dc:        dict = field(default_factory=dict)
    end:       EndState | None = None
    held:      float | None = None   # s after vdd reaches its level
    settle:    float | None = None   # s after vdd reaches its level
    unsettled: str = ""
    error:     str = ""

    def kept(self):
        return (self.end.dout > self.corner.vdd / 2) == bool(POWER_LEVELS[self.level])

    def reasons(self):
        if self.error or self.end is None:
            return ["not run"]
        found = []
        if not self.kept():
            found.append("held bit lost")
        if (self.dc["dout_dc"] > self.corner.vdd / 2) != bool(POWER_LEVELS[self.level]):
            found.append("DC state wrong")
        if self.end.total_ua > CURRENT_MAX_UA:
            found.append("total current")
        if self.end.rx_ua > CURRENT_MAX_UA:
            found.append("receiver current")
        if self.unsettled:
            found.append("vb not settled")
        return found

    def passed(self):
        return not self.reasons()


def dc_figures(result, corner, bias):
    deck = runner.Deck("powerup", corner, result.folder, [None])
    try:
        printed = runner.parse_log(result.log, deck)[0]
    except runner.RunError as error:
        raise CheckError(str(error)) from None
    names = list(dc_expressions(bias))
    missing = [name for name in names if name not in printed]
    if missing:
        raise CheckError(f"{result.job.name}: printed no {', '.join(missing)}")
    return {name: printed[name] for name in names}


def powerup_name(corner, level):
    return f"powerup_{corner.name}_{level}"


def powerup(sizes_path, name, runs_folder, command, jobs=PARALLEL):
    revision = commit()
    sizes = netlist.load_sizes(sizes_path)
    digest = cells_digest(sizes)
    bias = has_bias(sizes, command)
    points = signoff_corners()
    folder = Path(runs_folder) / name
    work = folder / "work"
    clear(work)
    runs = Runs(work, jobs)
    files = link_files(sizes, command)

    results = runs.run([Job(powerup_name(corner, level),
                            [powerup_deck(corner, level, bias, command, options)
                             for options in POWER_NUMERICS],
                            files)
                        for corner in points for level in POWER_LEVELS])

    found = []
    for corner in points:
        for level in POWER_LEVELS:
            entry = PowerRun(corner, level, bias)
            try:
                result = results[powerup_name(corner, level)].check()
                entry.dc = dc_figures(result, corner, bias)
                waves, entry.end = read_powerup(result.path("powerup.raw"), corner.vdd, level, bias)
                entry.held = held_after(waves["time"], waves["dout"], corner.vdd / 2,
                                        bool(POWER_LEVELS[level]), RAMP_US * 1e-6)
            except CheckError as error:
                entry.error = str(error)
                found.append(entry)
                continue
            if bias:
                try:
                    entry.settle = settling_time(waves["time"], waves["vb"], entry.dc["vb_dc"],
                                                 RAMP_US * 1e-6)
                except CheckError as error:
                    entry.unsettled = str(error)
            found.append(entry)

    text = powerup_report(found, sizes_path, command, revision, digest, runs)
    return finish(folder, text, powerup_table(found), "powerup", runs,
                  any(entry.error for entry in found), all(entry.passed() for entry in found))


def settle_text(entry):
    if not entry.bias:
        return "no bias node"
    if entry.unsettled:
        return "not settled"
    if entry.settle is None:
        return "-"
    return f"{entry.settle * 1e6:.3f}"


def microamps(value):
    return "-" if value is None else f"{value:.4f}"


def powerup_table(found):
    heads = ["Corner", "din", "dout at end", "dout held after us", "Total uA", "Receiver uA", "DC total uA",
             "vb DC V", "vb at end V", "vb settles us", "Result"]
    rows = []
    for entry in found:
        if entry.end is None:
            rows.append([entry.corner.name, entry.level, *["-"] * (len(heads) - 3), "FAIL: not run"])
            continue
        rows.append([entry.corner.name, entry.level,
                     "high" if entry.end.dout > entry.corner.vdd / 2 else "low",
                     "-" if entry.held is None else f"{entry.held * 1e6:.3f}",
                     microamps(entry.end.total_ua), microamps(entry.end.rx_ua),
                     microamps(entry.dc["total_dc_ua"]),
                     volts(entry.dc.get("vb_dc")) if entry.bias else "-",
                     volts(entry.end.vb) if entry.bias else "-",
                     settle_text(entry),
                     "pass" if entry.passed() else "FAIL: " + ", ".join(entry.reasons())])
    return table(heads, rows)


def powerup_report(found, sizes_path, command, revision, digest, runs):
    stop_us = RAMP_US + POWER_HOLD_US
    lines = banner(command, "power-up of the link")
    lines += [
        "# Power-up of the link",
        "",
        "## 1. Bench",
        "",
        "The bench is the whole link. It contains swing_drv, the pi3 wire of the",
        f"corner's variant, swing_rx and {LOAD_FF} fF on dout. The input buffer of the",
        "hold bench drives din, and its input is tied to vdd for din held high and",
        "to 0 for din held low. The buffer runs from vdd, so din follows the supply.",
        f"vdd ramps from 0 to 1.2 V in {RAMP_US:g} us and is then held for {POWER_HOLD_US:g} us. The driver and",
        "the receiver each take their supply through a 0 V source, so that each",
        "current reads apart. The buffer's current is not counted.",
        "",
        "Each deck first solves the DC operating point at the full supply, which",
        "is the state after a hold of any length, and then runs the transient from",
        f"0 V, `tran {POWER_STEP_NS:g}n {stop_us:g}u 0 {POWER_STEP_NS:g}n`. The transient integrates with gear,",
        "because the trapezoidal rule rings at the long steps of the hold. The seven",
        "sign-off corners are run.",
        "",
        "## 2. Figures",
        "",
        "The figures of each run are defined below.",
        "",
        *table(["Figure", "Definition"], [
            ["dout at end", f"dout at {stop_us:g} us against vdd / 2"],
            ["dout held after us", f"time after vdd reaches 1.2 V ({RAMP_US:g} us) from which dout stays at the held level, 0 where it never leaves it"],
            ["Total uA", f"current into the driver and the receiver at {stop_us:g} us"],
            ["Receiver uA", f"current into the receiver at {stop_us:g} us"],
            ["DC total uA", "current into the driver and the receiver at the DC operating point"],
            ["vb DC V", f"the receiver's bias node xrx.{BIAS_NODE} at the DC operating point"],
            ["vb at end V", f"xrx.{BIAS_NODE} at {stop_us:g} us"],
            ["vb settles us", f"time after vdd reaches 1.2 V ({RAMP_US:g} us) until xrx.{BIAS_NODE} stays within {SETTLE_V * 1e3:g} mV of its DC value, \"no bias node\" for a receiver without {BIAS_NODE}"],
            ["Result", f"pass when dout ends at the held level, the DC operating point keeps it too, both currents at the end are at most {CURRENT_MAX_UA:g} uA and {BIAS_NODE} settles within the run"],
        ]),
        "",
        "The settling time and the time from which dout is held are interpolated",
        "linearly between the last point outside the band (or on the wrong side) and",
        f"the next one, which are at most {POWER_STEP_NS:g} ns apart.",
        "",
        "## 3. Results",
        "",
        "The figures of every corner and held level are listed below.",
        "",
        *powerup_table(found),
        "",
    ]
    failures = [(entry.corner.name, entry.level, entry.error or entry.unsettled)
                for entry in found if entry.error or entry.unsettled]
    section = 4
    if failures:
        lines += [f"## {section}. Failures", "",
                  "The runs that could not be read or whose vb did not settle are listed below.", ""]
        lines += [f"- {corner} held {level}: {error}" for corner, level, error in failures]
        lines.append("")
        section += 1
    lines += [f"## {section}. Generation", ""]
    lines += generation(command, revision, sizes_path, digest, runs,
                        "ngspice with the kit's `.spiceinit` beside each deck, `op`, then `tran` from 0 V "
                        "with `method=gear`", POWER_NUMERICS)
    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

STEPS = {
    "thresholds": (thresholds, "grd_rx_thresholds", "receiver input thresholds"),
    "longhold":   (longhold,   "grd_long_hold",     "link after a long hold"),
    "powerup":    (powerup,    "grd_powerup",       "link after a supply ramp"),
}


def parser():
    top = argparse.ArgumentParser(prog=COMMAND, description="receiver thresholds, long holds and power-up")
    steps = top.add_subparsers(dest="step", required=True)
    for step, (_, default, about) in STEPS.items():
        command = steps.add_parser(step, help=about)
        command.add_argument("--sizes", default="design/grd.toml", help="sizes file of the design")
        command.add_argument("--name", default=default, help="run folder under the runs folder")
        command.add_argument("--runs", default="runs", help="folder that holds the run folders")
        command.add_argument("--jobs", type=int, default=PARALLEL,
                             help=f"ngspice runs at once, at most the cores (default {PARALLEL})")
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    arguments = parser().parse_args(argv)
    command = shlex.join([*COMMAND.split(), *argv])
    step = STEPS[arguments.step][0]
    try:
        if arguments.jobs < 1:
            raise CheckError(f"--jobs {arguments.jobs} is not a positive count")
        return step(arguments.sizes, arguments.name, arguments.runs, command, arguments.jobs)
    except (CheckError, CornerError, runner.RunError, netlist.SizesError, wire.SizesError) as error:
        print(f"rxcheck {arguments.step}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
