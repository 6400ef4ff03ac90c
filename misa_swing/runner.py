# ------------------------------------------------------------------------------
# runner.py    batched ngspice runs through spicelib
# ------------------------------------------------------------------------------

import logging
import math
import os
import re
import resource
import shutil
import time
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import numpy as np
from spicelib import RawRead, SimRunner
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from misa_swing import benches, netlist, post, prbs, wire
from misa_swing.kit import KIT, KitError, kit_path

SPICEINIT = "libs.tech/ngspice/.spiceinit"
DECK = "deck.sp"
RUN = "run.sp"
CELLS = ("swing_drv", "swing_rx")

# Every ngspice complaint that voids a run contains one of these words. The
# kit prints no such line on a clean run.
ERROR = re.compile(r"\b(error|fatal|aborted|interrupted)\b", re.IGNORECASE)
FIGURE = re.compile(r"^misa: ([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")

# traces of each bench's raw file, by post-processing column
TRACES = {
    "prbs": {"din": "v(din)", "dout": "v(dout)", "wire_in": "v(wire_in)",
             "i_vdd": "i(vdd)", "vdd": "v(vdd)"},
    "hold": {**{f"{kind}_{case.name}": f"v({kind}_{case.node})"
                for case in post.HOLD_CASES for kind in ("din", "dout")}, "vdd": "v(vdd)"},
    "psrr": {"din": "v(din_ref)",
             **{f"wire_{link}": f"v(wire_in_{link})" for link in post.PSRR_LINKS},
             **{f"vdd_{link}": f"v(vdd_{link})" for link in post.PSRR_LINKS}},
}
SEARCH_TRACES = {
    "prbs": TRACES["prbs"],
    "psrr": {"din": "v(din_ref)",
             **{f"wire_{link}": f"v(wire_in_{link})" for link in post.PSRR_STEP_LINKS},
             **{f"vdd_{link}": f"v(vdd_{link})" for link in post.PSRR_STEP_LINKS}},
}
PRINTED = {"idle": benches.IDLE_FIGURES}

# totals of a stepped pi3 at the corner's variant
WIRE_PARAMETERS = ("pi3_r", "pi3_cg", "pi3_cs")


class RunError(Exception):
    pass


@dataclass
class Deck:
    bench:      str
    corner:     object             # corners.Corner
    folder:     Path
    candidates: list[dict]         # full sizes of each candidate
    printed:    tuple = ()         # figures printed by a deck outside PRINTED
    search:     bool = False       # the bench's search form

    @property
    def name(self):
        form = " search" if self.search else ""
        return f"{self.bench}{form} deck {self.folder / DECK}"

    def where(self):
        return f"{self.name} at corner {self.corner.name}"


@dataclass
class Outcome:
    values:   dict[str, float]
    feasible: bool = True
    reason:   str = ""


@dataclass
class Batch:
    decks:       list[Deck]
    outcomes:    list[list[Outcome] | None] = field(default_factory=list)
    simulations: int = 0
    cpu_seconds: float = 0.0
    errors:      list[str | None] = field(default_factory=list)   # with keep_going, per deck


# ------------------------------------------------------------------------------
# Simulator
# ------------------------------------------------------------------------------

class FolderNgspice(NGspiceSimulator):
    """ngspice started in the deck's own folder, where its .spiceinit lies."""

    _compatibility_mode = None

    @classmethod
    def run(cls, netlist_file, cmd_line_switches=None, timeout=None, stdout=None,
            stderr=None, cwd=None, exe_log=False):
        # limits are counts of runs, so no run is ever cut off by time
        folder = Path(netlist_file).parent
        return super().run(netlist_file, cmd_line_switches, None, stdout, stderr,
                           cwd=folder, exe_log=exe_log)


def cores():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


# ------------------------------------------------------------------------------
# Deck preparation
# ------------------------------------------------------------------------------

def spiceinit(kit=KIT):
    try:
        path = kit_path(SPICEINIT, "kit's .spiceinit", kit)
    except KitError as error:
        raise RunError(str(error)) from None
    if not path.is_file():
        raise RunError(f"the kit's .spiceinit is missing: {path}")
    return path


def number(value):
    return f"{value:.10g}"


# ------------------------------------------------------------------------------
# Stepped wire
# ------------------------------------------------------------------------------

def wire_parameters(table, corner, scale=wire.NOMINAL):
    """R, C to ground and C to each neighbour of the pi3 at the corner's variant."""
    wire.check_wire(table, "the [wire] table")
    model = wire.totals(table, scale)
    resistance, capacitance = corner.wire_r + 1, corner.wire_c + 1
    return {"pi3_r": model.resistance[resistance],
            "pi3_cg": model.ground[capacitance],
            "pi3_cs": model.side[capacitance]}


def share(total, fraction):
    fraction = Fraction(fraction).limit_denominator(100)
    return f"{{{total}*{fraction.numerator}/{fraction.denominator}}}"


def stepped_wire(command):
    """The pi3 of wire.render_wire with its totals as global parameters."""
    lines = [
        f"* generated by: {command} -- do not edit",
        "* " + "-" * 78,
        "* wire_pi3.sp    pi3 model with its totals set per candidate",
        "* " + "-" * 78,
        "* The tool sets pi3_r (ohm), pi3_cg and pi3_cs (F) from each candidate's",
        "* wire at the corner's variant, so wire_r and wire_c are not read here.",
        "",
        ".subckt wire_pi3 near far nb1 nb2",
        "",
        "* series R",
    ]
    for index in range(3):
        value = share("pi3_r", Fraction(1, 3))
        lines.append(f"r{index + 1}  {wire.NODES[index]:4} {wire.NODES[index + 1]:4} {value}")
    for title, prefix, target, total in (
        ("ground share", "cg", "0", "pi3_cg"),
        ("coupling to nb1", "ca", "nb1", "pi3_cs"),
        ("coupling to nb2", "cb", "nb2", "pi3_cs"),
    ):
        lines += ["", f"* {title}"]
        for node, fraction in zip(wire.NODES, wire.SHARES):
            lines.append(f"{prefix}_{node:4} {node:4} {target:4} {share(total, fraction)}")
    lines += ["", ".ends wire_pi3", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Deck preparation
# ------------------------------------------------------------------------------

def prepare(bench, corner, candidates, folder, command, mismatch=False, seed=None,
            scale=wire.NOMINAL, search=False, stepped_wire_model=False):
    """Write one deck that loads the corner once and steps through candidates.

    seed fixes ngspice's random numbers, so that a mismatch section draws the
    same sample in every deck; scale changes the wire's drawn sizes. search
    renders the bench's search form. stepped_wire_model lets the candidates
    differ in wire, each stepping the pi3's totals with its sizes.
    """
    if not candidates:
        raise RunError(f"{bench} deck at corner {corner.name}: no candidate")
    folder = Path(folder)
    if folder.exists():
        # only an earlier run folder is cleared, never a folder of other files
        if any(folder.iterdir()) and not (folder / DECK).is_file():
            raise RunError(f"{bench} deck at corner {corner.name}: {folder} holds files "
                           f"but no {DECK}, so it is not a run folder")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    first = candidates[0]
    parameters = [netlist.size_parameters(sizes) for sizes in candidates]
    for index, (sizes, values) in enumerate(zip(candidates, parameters)):
        if sizes["wire"] != first["wire"] and not stepped_wire_model:
            raise RunError(f"{bench} deck at corner {corner.name}: candidate {index} has "
                           f"another wire, and one deck holds one wire model")
        if values.keys() != parameters[0].keys():
            raise RunError(f"{bench} deck at corner {corner.name}: candidate {index} has "
                           f"other size names than candidate 0")

    if stepped_wire_model:
        for sizes, values in zip(candidates, parameters):
            values.update(wire_parameters(sizes["wire"], corner, scale))

    shutil.copy(spiceinit(), folder / ".spiceinit")
    cells = [netlist.render(cell, first, command, parametric=True) for cell in CELLS]
    (folder / "cells.spice").write_text("\n".join(cells))
    if stepped_wire_model:
        (folder / "wire_pi3.sp").write_text(stepped_wire(command))
    else:
        (folder / "wire_pi3.sp").write_text(wire.render_wire(first["wire"], command, scale=scale))

    setup = corner.header(mismatch)
    if seed is not None:
        if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
            raise RunError(f"{bench} deck at corner {corner.name}: seed {seed!r} is not a positive whole number")
        setup.append(f".options seed={seed}")
    setup += [f".param {name}={number(value)}" for name, value in parameters[0].items()]
    setup += [".include cells.spice", ".include wire_pi3.sp"]
    steps = [{name: number(value) for name, value in values.items()} for values in parameters]
    form = benches.ToolForm(setup=setup, candidates=steps)
    (folder / DECK).write_text(benches.render(bench, command, form, search=search))
    return Deck(bench, corner, folder, list(candidates), search=search)


# ------------------------------------------------------------------------------
# Log and raw files
# ------------------------------------------------------------------------------

def parse_log(text, deck):
    """Figures printed by each candidate of a tool deck, in order."""
    errors = [line.strip() for line in text.splitlines()
              if ERROR.search(line) and not line.startswith("misa:")]
    if errors:
        raise RunError(f"{deck.where()}: ngspice reports: {' | '.join(errors[:3])}")

    groups, done = [], False
    for line in text.splitlines():
        if not line.startswith("misa:"):
            continue
        match = FIGURE.match(line)
        if not match:
            raise RunError(f"{deck.where()}: unparsable line '{line.strip()}'")
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise RunError(f"{deck.where()}: unparsable value in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise RunError(f"{deck.where()}: {name} is not a finite number")
        if done:
            raise RunError(f"{deck.where()}: figure printed after the end mark")
        if name == "candidate":
            if int(value) != len(groups):
                raise RunError(f"{deck.where()}: candidate {int(value)} out of order")
            groups.append({})
        elif name == "done":
            done = True
        elif not groups:
            raise RunError(f"{deck.where()}: figure {name} before the first candidate")
        else:
            groups[-1][name] = value

    if not done:
        raise RunError(f"{deck.where()}: the deck stopped before its end mark")
    if len(groups) != len(deck.candidates):
        raise RunError(f"{deck.where()}: {len(groups)} candidates ran, "
                       f"{len(deck.candidates)} were given")
    return groups


class RawError(Exception):
    pass


def raw_waves(path, traces):
    """Time and the named traces of an ngspice raw file, every value finite."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"raw file {path.name} is missing")
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
    except Exception as error:
        raise RawError(f"raw file {path.name} cannot be read: {error}") from None
    names = {name.lower(): name for name in raw.get_trace_names()}
    if "time" not in names:
        raise RawError(f"raw file {path.name} has no time axis")
    waves = {"time": np.asarray(raw.get_trace(names["time"]).get_wave(0), dtype=float)}
    for column, trace in traces.items():
        if trace not in names:
            raise RawError(f"raw file {path.name} has no trace {trace}")
        waves[column] = np.asarray(raw.get_trace(names[trace]).get_wave(0), dtype=float)
    if not all(np.all(np.isfinite(values)) for values in waves.values()):
        raise RawError(f"raw file {path.name} holds a value that is not finite")
    if np.any(np.diff(waves["time"]) <= 0):
        raise RawError(f"time does not increase in {path.name}")
    return waves


def read_raw(path, traces, deck):
    try:
        return raw_waves(path, traces)
    except RawError as error:
        raise RunError(f"{deck.where()}: {error}") from None


def figures(deck, index, printed):
    bench = deck.bench
    names = deck.printed or PRINTED.get(bench)
    if names:
        missing = [name for name in names if name not in printed]
        if missing:
            raise RunError(f"{deck.where()}: candidate {index} printed no {', '.join(missing)}")
        return Outcome({f"{bench}.{name}": printed[name] for name in names})

    traces = SEARCH_TRACES[bench] if deck.search else TRACES[bench]
    waves = read_raw(deck.folder / f"{bench}_{index}.raw", traces, deck)
    try:
        if bench == "prbs" and deck.search:
            result = post.analyse_prbs(waves, prbs.search_pattern(), prbs.SEARCH_PREAMBLE,
                                       prbs.SEARCH_COMPARED)
        elif bench == "prbs":
            result = post.analyse_prbs(waves)
        elif bench == "hold":
            result = post.analyse_hold(waves)
        elif deck.search:
            result = post.analyse_psrr_step(waves)
        else:
            result = post.analyse_psrr(waves)
    except post.PostError as error:
        raise RunError(f"{deck.where()}: candidate {index}: {error}") from None

    values = {f"{bench}.{name}": float(value) for name, value in vars(result).items()
              if isinstance(value, (int, float))}
    if bench == "prbs":
        if result.edges_lost:
            values["prbs.delay_ps"] = math.inf
        if not result.switching:
            values["prbs.bit_errors"] = float(result.bits_checked)
            return Outcome(values, False, "no edge at dout")
    if bench == "hold":
        for lost, figure in ((result.first_edges_lost, "first_delay_ps"),
                             (result.pulse_edges_lost, "pulse_delay_ps"),
                             (result.return_edges_lost, "pulse_return_delay_ps")):
            if lost:
                values[f"hold.{figure}"] = math.inf
    return Outcome(values)


def collect(deck, task):
    if task is None:
        raise RunError(f"{deck.where()}: spicelib did not start the run")
    log = deck.folder / "run.log"
    if task.retcode != 0:
        failed = deck.folder / "run.fail"
        text = failed.read_text(errors="replace") if failed.is_file() else ""
        errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
        detail = " | ".join(errors[:3]) or "no log"
        raise RunError(f"{deck.where()}: ngspice exited with {task.retcode}: {detail}")
    if not log.is_file():
        raise RunError(f"{deck.where()}: ngspice wrote no log")
    printed = parse_log(log.read_text(errors="replace"), deck)
    return [figures(deck, index, values) for index, values in enumerate(printed)]


# ------------------------------------------------------------------------------
# Batch
# ------------------------------------------------------------------------------

def run(decks, parallel=None, progress=None, keep_going=False):
    """Run every deck, as many at once as there are cores, one thread each.

    A deck that fails stops the batch with RunError, unless keep_going is
    set, in which case its outcomes are None and its error is kept.
    """
    os.environ["PDK"] = KIT
    os.environ["OMP_NUM_THREADS"] = "1"
    logging.getLogger("spicelib").setLevel(logging.CRITICAL)
    parallel = parallel or cores()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    runner = SimRunner(simulator=FolderNgspice, parallel_sims=parallel, timeout=math.inf)
    tasks, reported = [], 0

    def advance():
        nonlocal reported
        runner.update_completed()
        finished = len(runner.completed_tasks)
        if progress is not None and finished > reported:
            progress(finished - reported)
        reported = finished

    for deck in decks:
        tasks.append(runner.run(deck.folder / DECK, run_filename=RUN, exe_log=True))
        advance()
    while runner.active_tasks:
        time.sleep(0.2)
        advance()

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    batch = Batch(decks=list(decks))
    for deck, task in zip(decks, tasks):
        try:
            batch.outcomes.append(collect(deck, task))
            batch.errors.append(None)
        except RunError as error:
            if not keep_going:
                raise
            batch.outcomes.append(None)
            batch.errors.append(str(error))
    batch.simulations = sum(len(deck.candidates) for deck in decks)
    batch.cpu_seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return batch
