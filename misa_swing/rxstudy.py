# ------------------------------------------------------------------------------
# rxstudy.py    fixed receiver bench and link edges
# ------------------------------------------------------------------------------

import argparse
import json
import math
import re
import resource
import shlex
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from misa_swing import benches, cli, netlist, post, prbs, runner, rxcheck, wire
from misa_swing.corners import CornerError
from misa_swing.rxcheck import CheckError, Job, control_block, number, pwl, table

COMMAND  = "python -m misa_swing.rxstudy"
PARALLEL = 3          # ngspice runs at once, one thread each
LOAD_FF  = benches.LOAD_FF
BUFFER   = benches.BUFFER
BIT_NS   = prbs.BIT_NS

# Held high level V_H of the own driver grd with the tracking receiver at
# vdd = 1.2 V, run grd_levels (Own driver grd: level study and first tracking
# receiver, section 4). The bench source swings between 0 and these levels.
HELD_HIGH_V = {
    "tt":      0.4915,
    "ss_cold": 0.5715,
    "ss_hot":  0.4866,
    "ff_cold": 0.4815,
    "ff_hot":  0.3753,
    "sf_cold": 0.5682,
    "fs_hot":  0.3866,
}

# bench source
# The series resistor stands in for the driver's output, so that every
# receiver scheme sees the same edge through the same wire.
SOURCE_OHM = 250.0
EDGE_NS    = 0.03

# edge patterns
START_NS     = 2.0
RUN_BITS     = 5
PRBS_BITS    = 40
TAIL_BITS    = 10
PRINT_PS     = 2
EDGE_STEP_PS = 10

# held levels
HOLD_AT_NS   = 1.0
HOLD_US      = 20.0
HOLD_STEP_NS = 10.0

# thresholds of the bench input
RAMP_TOP_V = rxcheck.RAMP_TOP_V
DC_STEP_V  = rxcheck.DC_STEP_V

# Every deck integrates with gear. The trapezoidal rule rings at the long
# steps of the hold, where the supply current then flips sign every step.
NUMERICS = rxcheck.NUMERICS[1:]

DELAY_LIMIT_PS = rxcheck.DELAY_LIMIT_PS
NO_EDGE = "no edge"
KEPT, LOST = "kept", "lost"
STEPS = ("bench", "link")


class FiguresError(Exception):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Runs(rxcheck.Runs):
    """rxcheck's runs, at most PARALLEL at once."""

    def run(self, jobs):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            results = list(pool.map(lambda job: rxcheck.simulate(job, self.work), jobs))
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.count += sum(result.attempt + 1 if result.job.decks else 1 for result in results)
        self.repeated += [(result.job.name, result.attempt) for result in results if result.attempt]
        self.cpu_seconds += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        return {result.job.name: result for result in results}


def printed(result, names):
    """Figures echoed as `misa: NAME = VALUE` by a deck, by name."""
    result.check()
    found = {}
    for line in result.log.splitlines():
        if not line.startswith("misa:") or line.strip() == rxcheck.DONE:
            continue
        match = runner.FIGURE.match(line)
        if not match:
            raise CheckError(f"{result.job.name}: unparsable line '{line.strip()}'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise CheckError(f"{result.job.name}: unparsable value in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise CheckError(f"{result.job.name}: {match.group(1)} is not a finite number")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"{result.job.name}: printed no {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Pattern:
    initial: int           # level held from the operating point
    bits:    tuple         # bits of BIT_NS from START_NS

    def edges(self):
        """(bit, sense) of every edge, sense 1 rising and -1 falling."""
        found, level = [], self.initial
        for index, bit in enumerate(self.bits):
            if bit != level:
                found.append((index, 1 if bit else -1))
                level = bit
        return found

    def time(self, bit):
        return (START_NS + bit * BIT_NS) * 1e-9

    @property
    def stop_ns(self):
        return START_NS + (len(self.bits) + TAIL_BITS) * BIT_NS

    def points(self, edge_ns):
        # the last bit is held through the tail
        return prbs.pwl(list(self.bits), start_ns=START_NS, bit_ns=BIT_NS, edge_ns=edge_ns,
                        initial=self.initial)


SINGLE_BIT = RUN_BITS + 1      # edge back into the run after its single opposite bit
PRBS_FIRST = 2 * RUN_BITS + 1


def edge_pattern(initial):
    # A long-hold edge opens a run, which holds one opposite bit in its middle.
    # The low-start pattern goes on with the PRBS stretch.
    other = 1 - initial
    bits = [other] * RUN_BITS + [initial] + [other] * RUN_BITS
    if initial == 0:
        bits += prbs.prbs7(PRBS_BITS)
    return Pattern(initial, tuple(bits))


def single_edge(initial):
    return Pattern(initial, (1 - initial,) * RUN_BITS)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def bench_files(sizes, command):
    return {"cells.spice": netlist.render("swing_rx", sizes, command),
            "wire_pi3.sp": wire.render_wire(sizes["wire"], command)}


def held_high(corner):
    if corner.name not in HELD_HIGH_V:
        raise CheckError(f"no held high level V_H of run grd_levels at corner {corner.name}")
    return HELD_HIGH_V[corner.name]


def source_lines(points):
    return "\n".join(f"+ {when:.10g}n {number(level)}" for when, level in points)


def bench_deck(title, corner, command, source, control, options=(), nodeset=()):
    lines = [
        f"* {title}",
        f"* generated by: {command} -- do not edit",
        "",
        *corner.header(),
        *options,
        *nodeset,
        ".include cells.spice",
        ".include wire_pi3.sp",
        "",
        "* receiver supply",
        "Vrx vdd_rx 0 {vdd}",
        "",
        "* source",
        f"* {SOURCE_OHM:g} ohm in series stands in for the driver's output.",
        f"Vsrc src 0 {source}",
        f"Rsrc src wire {SOURCE_OHM:g}",
        "",
        "* wire and receiver",
        "Xwire wire    wire_in 0      0 wire_pi3",
        "Xrx   wire_in dout    vdd_rx 0 swing_rx",
        f"Cload dout    0       {LOAD_FF}f",
        "",
        *control_block(control),
    ]
    return "\n".join(lines)


def operating_point(states):
    # states: name -> ngspice expression, echoed after an op
    lines = ["op"]
    for name, expression in states.items():
        lines += [f"let {name} = {expression}", f'echo "misa: {name} = $&{name}"']
    return lines


BENCH_POINT = {"rx_na": "-i(vrx) * 1e9", "wire_na": "-i(vsrc) * 1e9"}
LINK_POINT  = {"rx_na": "-i(vrx) * 1e9", "wire_in_v": "v(wire_in)"}


def edge_control(pattern, point, traces):
    return [
        *operating_point(point),
        "set filetype=binary",
        f"tran {PRINT_PS}p {number(pattern.stop_ns)}n 0 {EDGE_STEP_PS}p",
        f"write edges.raw {' '.join(traces)}",
    ]


def edge_deck(corner, pattern, command):
    high = held_high(corner)
    points = [(when, level * high) for when, level in pattern.points(EDGE_NS)]
    source = "PWL(\n" + source_lines(points) + "\n+ )"
    start = "low" if pattern.initial == 0 else "high"
    title = f"rxstudy edges    receiver bench held {start}, {len(pattern.edges())} edges"
    control = edge_control(pattern, BENCH_POINT, ["v(wire_in)", "v(dout)"])
    return [bench_deck(title, corner, command, source, control, options) for options in NUMERICS]


def hold_points(start, level):
    at = HOLD_AT_NS
    return [(0.0, start), (at, start), (at + EDGE_NS, level)]


def hold_deck(corner, start, level, command):
    stop_ns = HOLD_AT_NS + HOLD_US * 1e3
    source = "PWL(\n" + source_lines(hold_points(start, level)) + "\n+ )"
    title = (f"rxstudy hold    receiver bench stepped from {start:.4f} to {level:.4f} V, "
             f"held {HOLD_US:g} us")
    control = [
        "set filetype=binary",
        f"tran {PRINT_PS * 5}p {number(stop_ns)}n 0 {number(HOLD_STEP_NS)}n",
        "write hold.raw v(wire_in) v(dout) i(vrx)",
    ]
    return [bench_deck(title, corner, command, source, control, options) for options in NUMERICS]


def sweep_deck(corner, direction, command):
    # the nodeset steers a fresh solution at the switch, see rxcheck.dc_deck
    start, end = (0.0, RAMP_TOP_V) if direction == "rise" else (RAMP_TOP_V, 0.0)
    step = DC_STEP_V if direction == "rise" else -DC_STEP_V
    steer = corner.vdd if direction == "rise" else 0.0
    control = [
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"dc Vsrc {number(start)} {number(end)} {number(step)}",
        "wrdata dc.txt v(wire_in) v(dout)",
    ]
    title = f"rxstudy dc    bench source swept {'up' if direction == 'rise' else 'down'}"
    return [bench_deck(title, corner, command, "0", control,
                       nodeset=[f".nodeset v(dout)={number(steer)}"])]


def ramp_deck(corner, direction, seconds, command):
    start, end = (0.0, RAMP_TOP_V) if direction == "rise" else (RAMP_TOP_V, 0.0)
    lead = seconds * rxcheck.LEAD
    step = seconds / rxcheck.RAMP_POINTS
    stop = 0.9 * corner.vdd if direction == "rise" else 0.1 * corner.vdd
    compare = ">" if direction == "rise" else "<"
    control = [
        "set filetype=binary",
        f"stop when v(dout) {compare} {number(stop)}",
        f"tran {number(step)} {number(lead + seconds)} 0 {number(step)}",
        "write ramp.raw v(wire_in) v(dout)",
    ]
    source = pwl([(0, start), (lead, start), (lead + seconds, end)])
    title = f"rxstudy ramp    bench source {direction} over {rxcheck.duration(seconds)}"
    return [bench_deck(title, corner, command, source, control, options) for options in NUMERICS]


def link_deck(corner, pattern, command):
    return [link_text(corner, pattern, command, options) for options in NUMERICS]


def link_text(corner, pattern, command, options):
    start = "low" if pattern.initial == 0 else "high"
    lines = [
        f"* rxstudy link    link held {start}, {len(pattern.edges())} edges",
        f"* generated by: {command} -- do not edit",
        "",
        *corner.header(),
        *options,
        ".include cells.spice",
        ".include wire_pi3.sp",
        "",
        "* supplies",
        "Vdd  vdd    0 {vdd}",
        "Vrx  vdd_rx 0 {vdd}",
        "Vbuf vbuf   0 {vdd}",
        "",
        "* pattern",
        "Vpat pat 0 PWL(",
        source_lines(pattern.points(prbs.EDGE_NS)),
        "+ )",
        "Esrc src 0 pat 0 {vdd}",
        "",
        "* input buffer",
        f"X1N src_b src   0    0    sg13_lv_nmos w={BUFFER['wn1']}u l=0.13u ng=1",
        f"X1P src_b src   vbuf vbuf sg13_lv_pmos w={BUFFER['wp1']}u l=0.13u ng=1",
        f"X2N din   src_b 0    0    sg13_lv_nmos w={BUFFER['wn2']}u l=0.13u ng=1",
        f"X2P din   src_b vbuf vbuf sg13_lv_pmos w={BUFFER['wp2']}u l=0.13u ng=1",
        "",
        "* link",
        "Xdrv  din     wire    vdd    0 swing_drv",
        "Xwire wire    wire_in 0      0 wire_pi3",
        "Xrx   wire_in dout    vdd_rx 0 swing_rx",
        f"Cload dout    0       {LOAD_FF}f",
        "",
        *control_block(edge_control(pattern, LINK_POINT, ["v(din)", "v(wire_in)", "v(dout)"])),
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Edge analysis
# ------------------------------------------------------------------------------

@dataclass
class Edge:
    bit:   int
    sense: int             # 1 rising, -1 falling
    start: float           # s, reference crossing
    delay: float           # s to dout at vdd / 2, math.inf where dout has no edge
    wire:  float = math.nan   # s from din to wire_in at its own mid-swing, link only


def analyse_edges(time, reference, dout, pattern, level, half, what="edges"):
    """Each edge of the pattern timed from the reference crossing level to dout at half.

    dout is searched from the edge's start to the start of the next edge of
    the same sense, so a late output is never paired with a later edge.
    """
    nominal = pattern.edges()
    found = post.crossings(time, reference, level)
    if len(found) != len(nominal):
        raise CheckError(f"{what}: the reference crosses {level:.4f} V {len(found)} times "
                         f"where the pattern has {len(nominal)} edges")
    outputs = post.crossings(time, dout, half)
    edges = []
    for index, ((bit, sense), (when, crossing)) in enumerate(zip(nominal, found)):
        begin = pattern.time(bit)
        following = pattern.time(nominal[index + 1][0]) if index + 1 < len(nominal) else time[-1]
        if crossing != sense or not begin <= when < following:
            raise CheckError(f"{what}: reference crossing at {when * 1e9:.3f} ns does not "
                             f"match the edge of bit {bit}")
        until = pattern.time(nominal[index + 2][0]) if index + 2 < len(nominal) else time[-1]
        later = [at for at, direction in outputs if direction == sense and begin <= at < until]
        edges.append(Edge(bit, sense, float(when), float(later[0] - when) if later else math.inf))
    return edges


def worst_edges(edges, key="delay"):
    """The slowest rising and the slowest falling edge, the first one on a tie."""
    found = {}
    for sense, name in ((1, "rise"), (-1, "fall")):
        labelled = [(edge, getattr(edge, key)) for edge in edges if edge.sense == sense]
        if not labelled:
            raise CheckError(f"no {name} edge to compare")
        found[name] = rxcheck.worst_delay(labelled)[0]
    return found["rise"], found["fall"]


def edge_at(edges, bit, what):
    for edge in edges:
        if edge.bit == bit:
            return edge
    raise CheckError(f"{what}: no edge at bit {bit}")


def edge_figures(low, high, key="delay", prefix=""):
    """Delays of the named edge cases, math.inf where dout has none."""
    rise, fall = worst_edges([edge for edge in low if edge.bit >= PRBS_FIRST], key)
    chosen = {
        "rise_hold":   edge_at(low, 0, "held low"),
        "fall_hold":   edge_at(high, 0, "held high"),
        "rise_single": edge_at(low, SINGLE_BIT, "held low"),
        "fall_single": edge_at(high, SINGLE_BIT, "held high"),
        "prbs_rise":   rise,
        "prbs_fall":   fall,
    }
    return {f"{prefix}{name}_ps": getattr(edge, key) * 1e12 for name, edge in chosen.items()}


def read_edges(result, reference, level, pattern, half):
    traces = {"reference": f"v({reference})", "dout": "v(dout)"}
    if reference == "din":
        traces["wire_in"] = "v(wire_in)"
    waves = rxcheck.read_raw(result.check().path("edges.raw"), traces)
    if waves["time"][-1] < pattern.stop_ns * 1e-9 * 0.9999:
        raise CheckError(f"{result.job.name}: the run ends at {waves['time'][-1] * 1e9:.3f} ns, "
                         f"before {pattern.stop_ns:g} ns")
    edges = analyse_edges(waves["time"], waves["reference"], waves["dout"], pattern, level, half,
                          result.job.name)
    if reference == "din":
        period = BIT_NS * 1e-9
        try:
            delays = post.wire_delays(waves["time"], waves["wire_in"],
                                      [(edge.start, edge.sense) for edge in edges],
                                      [edge.start + period for edge in edges])
        except post.PostError as error:
            raise CheckError(f"{result.job.name}: {error}") from None
        for edge, delay in zip(edges, delays):
            edge.wire = float(delay)
    return edges


# ------------------------------------------------------------------------------
# Held levels
# ------------------------------------------------------------------------------

@dataclass
class Held:
    kept:  bool            # dout ends on the side of the bit
    rx_na: float           # receiver supply current at the end


def read_held(result, bit, vdd):
    waves = rxcheck.read_raw(result.check().path("hold.raw"),
                             {"dout": "v(dout)", "i_rx": "i(vrx)"})
    stop = (HOLD_AT_NS + HOLD_US * 1e3) * 1e-9
    if waves["time"][-1] < stop * 0.9999:
        raise CheckError(f"{result.job.name}: the run ends at {waves['time'][-1] * 1e6:.3f} us, "
                         f"before {stop * 1e6:g} us")
    return Held(kept=bool(waves["dout"][-1] > vdd / 2) == bool(bit),
                rx_na=-float(waves["i_rx"][-1]) * 1e9)


def state(kept):
    return KEPT if kept else LOST


# ------------------------------------------------------------------------------
# Figures file
# ------------------------------------------------------------------------------

EDGE_CASES = ("rise_hold", "fall_hold", "rise_single", "fall_single", "prbs_rise", "prbs_fall")

DELAY, CURRENT, LEVEL, STATE, COUNT = "delay", "current", "level", "state", "count"

FIGURES = {
    "bench": {
        "v_h_v": LEVEL,
        **{f"{case}_ps": DELAY for case in EDGE_CASES},
        "prbs_lost": COUNT,
        "rx_op_low_na": CURRENT, "rx_op_high_na": CURRENT,
        "rx_hold_low_na": CURRENT, "rx_hold_high_na": CURRENT,
        "wire_op_low_na": CURRENT, "wire_op_high_na": CURRENT,
        "held_low": STATE, "held_high": STATE,
    },
    "link": {
        **{f"{case}_ps": DELAY for case in EDGE_CASES},
        **{f"wire_{case}_ps": DELAY for case in EDGE_CASES},
        "prbs_lost": COUNT,
        "rx_op_low_na": CURRENT, "rx_op_high_na": CURRENT,
        "wire_in_low_v": LEVEL, "wire_in_high_v": LEVEL,
    },
}

# figures held to the delay limit and to no bit lost
LIMITED = {
    "bench": [f"{case}_ps" for case in EDGE_CASES] + ["prbs_lost", "held_low", "held_high"],
    "link":  [f"{case}_ps" for case in EDGE_CASES] + ["prbs_lost"],
}


def encode(kind, value):
    if kind == DELAY:
        return NO_EDGE if math.isinf(value) else round(value, 2)
    if kind == STATE:
        return value
    if kind == COUNT:
        return int(value)
    return round(value, 6)


def decode(kind, value, where):
    garbled = FiguresError(f"{where} is garbled: {json.dumps(value)} is not a {kind}")
    if kind == STATE:
        if value not in (KEPT, LOST):
            raise garbled
        return value
    if kind == DELAY and value == NO_EDGE:
        return math.inf
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise garbled
    if kind == COUNT and (not isinstance(value, int) or value < 0):
        raise garbled
    return value


def write_figures(path, step, header, figures):
    schema = FIGURES[step]
    data = {"step": step, **header, "corners": {
        corner: {name: encode(kind, values[name]) for name, kind in schema.items()}
        for corner, values in figures.items()}}
    Path(path).write_text(json.dumps(data, indent=2) + "\n")


def load_figures(path):
    """Header and per-corner figures of a figures.json, every figure checked."""
    path = Path(path)
    if not path.is_file():
        raise FiguresError(f"figures file {path} is missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FiguresError(f"figures file {path} cannot be read: {error}") from None
    if not isinstance(data, dict) or data.get("step") not in STEPS:
        raise FiguresError(f"figures file {path} names no step of {', '.join(STEPS)}")
    corners = data.get("corners")
    if not isinstance(corners, dict) or not corners:
        raise FiguresError(f"figures file {path} holds no corner")

    schema = FIGURES[data["step"]]
    found = {}
    for corner, values in corners.items():
        if not isinstance(values, dict):
            raise FiguresError(f"{path}: corner {corner} is garbled")
        unknown = sorted(set(values) - set(schema))
        if unknown:
            raise FiguresError(f"{path}: corner {corner}: unknown figure {', '.join(unknown)}")
        found[corner] = {}
        for name, kind in schema.items():
            if name not in values:
                raise FiguresError(f"{path}: corner {corner}: figure {name} is missing")
            found[corner][name] = decode(kind, values[name], f"{path}: corner {corner}: figure {name}")
    header = {key: value for key, value in data.items() if key != "corners"}
    return header, found


def misses(step, figures):
    """(corner, figure) of every limited figure beyond its limit."""
    found = []
    for corner, values in figures.items():
        for name in LIMITED[step]:
            kind, value = FIGURES[step][name], values[name]
            if ((kind == DELAY and value > DELAY_LIMIT_PS) or (kind == STATE and value == LOST)
                    or (kind == COUNT and value > 0)):
                found.append((corner, name))
    return found


# ------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------

def bench_jobs(corner, files, command):
    high = held_high(corner)
    return [
        Job(f"edges_low_{corner.name}", edge_deck(corner, edge_pattern(0), command), files),
        Job(f"edges_high_{corner.name}", edge_deck(corner, edge_pattern(1), command), files),
        Job(f"hold_high_{corner.name}", hold_deck(corner, 0.0, high, command), files),
        Job(f"hold_low_{corner.name}", hold_deck(corner, high, 0.0, command), files),
    ]


def bench_figures(results, corner):
    high, half = held_high(corner), corner.vdd / 2
    name = corner.name
    low_point = printed(results[f"edges_low_{name}"], BENCH_POINT)
    high_point = printed(results[f"edges_high_{name}"], BENCH_POINT)
    low = read_edges(results[f"edges_low_{name}"], "wire_in", high / 2, edge_pattern(0), half)
    high_edges = read_edges(results[f"edges_high_{name}"], "wire_in", high / 2, edge_pattern(1), half)
    kept_high = read_held(results[f"hold_high_{name}"], 1, corner.vdd)
    kept_low = read_held(results[f"hold_low_{name}"], 0, corner.vdd)
    stretch = [edge for edge in low if edge.bit >= PRBS_FIRST]
    return {
        "v_h_v": high,
        **edge_figures(low, high_edges),
        "prbs_lost": sum(1 for edge in stretch if math.isinf(edge.delay)),
        "rx_op_low_na": low_point["rx_na"], "rx_op_high_na": high_point["rx_na"],
        "rx_hold_low_na": kept_low.rx_na, "rx_hold_high_na": kept_high.rx_na,
        "wire_op_low_na": low_point["wire_na"], "wire_op_high_na": high_point["wire_na"],
        "held_low": state(kept_low.kept), "held_high": state(kept_high.kept),
    }


def bench(sizes_path, name, runs_folder, command, corner_names=None):
    return study("bench", sizes_path, name, runs_folder, command, corner_names)


# ------------------------------------------------------------------------------
# link
# ------------------------------------------------------------------------------

def link_jobs(corner, files, command):
    return [Job(f"link_low_{corner.name}", link_deck(corner, edge_pattern(0), command), files),
            Job(f"link_high_{corner.name}", link_deck(corner, edge_pattern(1), command), files)]


def link_figures(results, corner):
    half, name = corner.vdd / 2, corner.name
    low_point = printed(results[f"link_low_{name}"], LINK_POINT)
    high_point = printed(results[f"link_high_{name}"], LINK_POINT)
    low = read_edges(results[f"link_low_{name}"], "din", half, edge_pattern(0), half)
    high = read_edges(results[f"link_high_{name}"], "din", half, edge_pattern(1), half)
    stretch = [edge for edge in low if edge.bit >= PRBS_FIRST]
    return {
        **edge_figures(low, high),
        **edge_figures(low, high, key="wire", prefix="wire_"),
        "prbs_lost": sum(1 for edge in stretch if math.isinf(edge.delay)),
        "rx_op_low_na": low_point["rx_na"], "rx_op_high_na": high_point["rx_na"],
        "wire_in_low_v": low_point["wire_in_v"], "wire_in_high_v": high_point["wire_in_v"],
    }


def link(sizes_path, name, runs_folder, command, corner_names=None):
    return study("link", sizes_path, name, runs_folder, command, corner_names)


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

def study(step, sizes_path, name, runs_folder, command, corner_names=None):
    revision = cli.commit()
    sizes = netlist.load_sizes(sizes_path)
    digest = rxcheck.cells_digest(sizes)
    points = rxcheck.signoff_corners(corner_names)
    folder = Path(runs_folder) / name
    work = folder / "work"
    rxcheck.clear(work)
    runs = Runs(work)

    if step == "bench":
        files = bench_files(sizes, command)
        jobs = [job for corner in points for job in bench_jobs(corner, files, command)]
        reader = bench_figures
    else:
        files = rxcheck.link_files(sizes, command)
        jobs = [job for corner in points for job in link_jobs(corner, files, command)]
        reader = link_figures
    results = runs.run(jobs)

    figures, errors = {}, []
    for corner in points:
        try:
            figures[corner.name] = reader(results, corner)
        except CheckError as error:
            errors.append((corner.name, str(error)))

    header = {"command": command, "commit": revision, "sizes": str(sizes_path),
              "cells": digest, "simulations": runs.count}
    figures_path = folder / "figures.json"
    if errors:
        figures_path.unlink(missing_ok=True)
        text = broken_report(step, errors, header, runs)
        (folder / "report.md").write_text(text)
        for corner, error in errors:
            print(f"rxstudy {step}: {corner}: {error}", file=sys.stderr)
        print(f"rxstudy {step}: not run at {len(errors)} corner(s); report in {folder / 'report.md'}")
        return 2

    write_figures(figures_path, step, header, figures)
    header, loaded = load_figures(figures_path)
    text = report(step, header, loaded, runs)
    (folder / "report.md").write_text(text)
    print("\n".join(delay_table(step, loaded)))
    found = misses(step, loaded)
    print(f"rxstudy {step}: {runs.count} simulations in {runs.wall_seconds:.0f} s, "
          f"{len(found)} figure(s) beyond the limits; report in {folder / 'report.md'}")
    return 1 if found else 0


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

CASE_TITLES = {
    "rise_hold":   "rise after hold low",
    "fall_hold":   "fall after hold high",
    "rise_single": "rise after single 0",
    "fall_single": "fall after single 1",
    "prbs_rise":   "PRBS worst rise",
    "prbs_fall":   "PRBS worst fall",
}


def picoseconds(value):
    return NO_EDGE if math.isinf(value) else f"{value:.1f}"


def nanoamps(value):
    return f"{value:.3f}"


def delay_table(step, figures, prefix=""):
    heads = ["Corner", *(f"{CASE_TITLES[case]} ps" for case in EDGE_CASES), "PRBS lost"]
    rows = [[corner, *(picoseconds(values[f"{prefix}{case}_ps"]) for case in EDGE_CASES),
             str(values["prbs_lost"])] for corner, values in figures.items()]
    if prefix:
        heads, rows = heads[:-1], [cells[:-1] for cells in rows]
    return table(heads, rows)


def generation(header, runs):
    lines = []
    if runs.repeated:
        lines += [
            "The decks listed below stopped with \"Timestep too small\" and were run",
            "again with the options given, which every figure of the deck then comes from.",
            "",
            *table(["Deck", "Options"], [[name, " ".join(NUMERICS[attempt]).removeprefix(".option ")]
                                         for name, attempt in runs.repeated]),
            "",
        ]
    return lines + [
        "The run is listed below. The report is generated from `figures.json` beside",
        "it, and a change is made in the module and never in the report.",
        "",
        *table(["Item", "Value"], [
            ["Command", f"`{header['command']}`"],
            ["Commit", header["commit"]],
            ["Sizes", f"`{header['sizes']}`"],
            ["Cells", f"sha256 {header['cells']} of the rendered swing_drv, swing_rx and wire_pi3"],
            ["Module", "`misa_swing/rxstudy.py`"],
            ["Simulations", f"{header['simulations']} ngspice runs, one thread each, "
                            f"at most {PARALLEL} at once"],
            ["Time", f"{runs.wall_seconds:.0f} s elapsed, {runs.cpu_seconds:.0f} s of ngspice CPU"],
            ["Simulator", "ngspice with the kit's `.spiceinit` beside each deck, from `op`, no `uic`"],
        ]),
        "",
    ]


def pattern_rows():
    low, high = edge_pattern(0), edge_pattern(1)
    return [
        ["Held low", "0", " ".join(str(bit) for bit in low.bits[:PRBS_FIRST]) +
         f", then {PRBS_BITS} bits of PRBS7", "rise after hold low, rise after single 0, PRBS"],
        ["Held high", "1", " ".join(str(bit) for bit in high.bits),
         "fall after hold high, fall after single 1"],
    ]


def result_lines(step, figures):
    found = misses(step, figures)
    rows = []
    for corner in figures:
        names = [name for where, name in found if where == corner]
        rows.append([corner, "FAIL: " + ", ".join(names) if names else "pass"])
    return [
        *text(f"A corner passes when every delay is within {DELAY_LIMIT_PS:g} ps and no bit is lost. "
              "The result of each corner is listed below with the figures that miss the limit."),
        "",
        *table(["Corner", "Result"], rows),
        "",
    ]


UNIT = re.compile(r"(\d) (?=(ps|ns|us|ms|s|fF|mV|V|nA|uA|ohm)\b)")


def text(paragraph):
    # a number is never wrapped away from its unit
    glued = UNIT.sub("\\1\u00a0", paragraph)
    return [line.replace("\u00a0", " ") for line in textwrap.wrap(glued, width=80)]


def report(step, header, figures, runs):
    if step == "bench":
        return bench_report(header, figures, runs)
    return link_report(header, figures, runs)


def bench_report(header, figures, runs):
    lines = rxcheck.banner(header["command"], "fixed receiver bench")
    lines += [
        "# Fixed receiver bench",
        "",
        "## 1. Bench",
        "",
        *text(f"The receiver swing_rx of `{header['sizes']}` is driven through the pi3 wire of "
              f"the corner's variant from an ideal source in series with {SOURCE_OHM:g} ohm. The "
              "resistor stands in for the driver's output, so that every receiver scheme sees "
              f"the same input. The source swings between 0 and the corner's held high level "
              f"V_H with {EDGE_NS * 1e3:g} ps edges. The receiver has its own supply source, and "
              f"dout drives {LOAD_FF} fF. V_H is taken from run grd_levels of the own driver and "
              "is listed below."),
        "",
        *table(["Corner", "V_H V"], [[corner, f"{values['v_h_v']:.4f}"]
                                     for corner, values in figures.items()]),
        "",
        *text(f"Each corner runs two edge decks with bits of {BIT_NS:g} ns from {START_NS:g} ns. "
              "Each starts from the DC operating point with the source held at its first "
              "level, which is the state after a hold of any length. The patterns are listed "
              "below."),
        "",
        *table(["Deck", "Held", "Bits", "Edges timed"], pattern_rows()),
        "",
        *text(f"The edge decks run `tran {PRINT_PS}p STOP 0 {EDGE_STEP_PS}p`. Two more decks per "
              f"corner step the source from 0 to V_H and from V_H to 0 at {HOLD_AT_NS:g} ns and "
              f"hold it for {HOLD_US:g} us with a maximum step of {HOLD_STEP_NS:g} ns. Every deck "
              "integrates with gear."),
        "",
        "## 2. Figures",
        "",
        "The figures are defined below.",
        "",
        *table(["Figure", "Definition"], [
            ["Delay", "wire_in crossing V_H / 2 to the next dout crossing of vdd / 2 in the same sense, "
                      "searched up to the next input edge of that sense, \"no edge\" where dout has none"],
            ["PRBS worst", f"the longest delay of each sense over the {PRBS_BITS} PRBS7 bits"],
            ["PRBS lost", "edges of the PRBS stretch with no dout edge"],
            ["Supply op, hold", "current drawn from the receiver's supply at the operating point of "
                                f"the edge decks, and at the end of the {HOLD_US:g} us hold"],
            ["Wire op", "current the receiver draws from the wire at the operating point, negative "
                        "where it pushes current into the wire"],
            ["Held", f"kept when dout ends the {HOLD_US:g} us hold on the side of vdd / 2 of the "
                     "level the source was stepped to, lost otherwise"],
        ]),
        "",
        "## 3. Delays",
        "",
        "The delays at each corner are listed below.",
        "",
        *delay_table("bench", figures),
        "",
        "## 4. Static currents and held bits",
        "",
        *text("The receiver's supply current and its wire current (nA) with the input held low "
              "and held high are listed below with the held bits."),
        "",
        *table(["Corner", "Supply low op", "Supply low hold", "Supply high op", "Supply high hold",
                "Wire low op", "Wire high op", "Held low", "Held high"],
               [[corner, nanoamps(values["rx_op_low_na"]), nanoamps(values["rx_hold_low_na"]),
                 nanoamps(values["rx_op_high_na"]), nanoamps(values["rx_hold_high_na"]),
                 nanoamps(values["wire_op_low_na"]), nanoamps(values["wire_op_high_na"]),
                 values["held_low"], values["held_high"]] for corner, values in figures.items()]),
        "",
        "## 5. Results",
        "",
        *result_lines("bench", figures),
        "## 6. Generation",
        "",
        *generation(header, runs),
    ]
    return "\n".join(lines).rstrip() + "\n"


def link_report(header, figures, runs):
    lines = rxcheck.banner(header["command"], "edges of the whole link")
    lines += [
        "# Edges of the whole link",
        "",
        "## 1. Bench",
        "",
        *text(f"The bench is the whole link of `{header['sizes']}`. An input buffer of kit "
              "devices as in the benches drives din, and swing_drv drives swing_rx through the "
              "pi3 wire of the corner's variant. The receiver has its own supply source, and "
              f"dout drives {LOAD_FF} fF. The edge patterns are those of the fixed receiver "
              f"bench, with bits of {BIT_NS:g} ns from {START_NS:g} ns and "
              f"{prbs.EDGE_NS * 1e3:g} ps edges at the buffer input. Each deck starts from the "
              "DC operating point with din held at its first level and integrates with gear. "
              "The patterns are listed below."),
        "",
        *table(["Deck", "Held", "Bits", "Edges timed"], pattern_rows()),
        "",
        "## 2. Figures",
        "",
        "The figures are defined below.",
        "",
        *table(["Figure", "Definition"], [
            ["Delay", "din at vdd / 2 to the next dout crossing of vdd / 2 in the same sense, searched "
                      "up to the next din edge of that sense, \"no edge\" where dout has none"],
            ["Wire delay", "din at vdd / 2 to wire_in crossing halfway between its levels at the edge "
                           "and at the end of that bit"],
            ["PRBS worst", f"the longest delay of each sense over the {PRBS_BITS} PRBS7 bits"],
            ["PRBS lost", "edges of the PRBS stretch with no dout edge"],
            ["Receiver", "current drawn from the receiver's own supply at the operating point"],
            ["wire_in", "the wire at the receiver input at the operating point"],
        ]),
        "",
        "## 3. Delays",
        "",
        "The delays from din to dout at each corner are listed below.",
        "",
        *delay_table("link", figures),
        "",
        "## 4. Wire delays",
        "",
        "The delays from din to wire_in at its own mid-swing are listed below.",
        "",
        *delay_table("link", figures, prefix="wire_"),
        "",
        "## 5. Operating point",
        "",
        *text("The receiver's supply current and the wire level at the operating point with din "
              "held low and held high are listed below."),
        "",
        *table(["Corner", "Receiver low nA", "Receiver high nA", "wire_in low V", "wire_in high V"],
               [[corner, nanoamps(values["rx_op_low_na"]), nanoamps(values["rx_op_high_na"]),
                 f"{values['wire_in_low_v']:.4f}", f"{values['wire_in_high_v']:.4f}"]
                for corner, values in figures.items()]),
        "",
        "## 6. Results",
        "",
        *result_lines("link", figures),
        "## 7. Generation",
        "",
        *generation(header, runs),
    ]
    return "\n".join(lines).rstrip() + "\n"


def broken_report(step, errors, header, runs):
    title = "fixed receiver bench" if step == "bench" else "edges of the whole link"
    lines = rxcheck.banner(header["command"], title)
    lines += [
        f"# {title[0].upper()}{title[1:]}",
        "",
        "## 1. Failures",
        "",
        *text("The run did not complete, and no figure is reported. The corners whose decks "
              "could not be run or read are listed below."),
        "",
        *[f"- {corner}: {error}" for corner, error in errors],
        "",
        "## 2. Generation",
        "",
        *generation(header, runs),
    ]
    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog=COMMAND, description="fixed receiver bench and link edges")
    steps = top.add_subparsers(dest="step", required=True)
    for step, default, about in (("bench", "rxstudy_bench", "receiver on the fixed bench"),
                                 ("link", "rxstudy_link", "edges of the whole link")):
        command = steps.add_parser(step, help=about)
        command.add_argument("--sizes", default="design/grd.toml", help="sizes file of the design")
        command.add_argument("--name", default=default, help="run folder under the runs folder")
        command.add_argument("--runs", default="runs", help="folder that holds the run folders")
        command.add_argument("--corners", default=None,
                             help="comma-separated sign-off corners (default all seven)")
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    arguments = parser().parse_args(argv)
    command = shlex.join([*COMMAND.split(), *argv])
    names = None if arguments.corners is None else [name.strip() for name in arguments.corners.split(",")]
    step = bench if arguments.step == "bench" else link
    try:
        return step(arguments.sizes, arguments.name, arguments.runs, command, names)
    except (CheckError, FiguresError, CornerError, runner.RunError, netlist.SizesError,
            wire.SizesError) as error:
        print(f"rxstudy {arguments.step}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
