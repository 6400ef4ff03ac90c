# ------------------------------------------------------------------------------
# rxstudy.py    fixed receiver bench and link edges
# ------------------------------------------------------------------------------

import argparse
import json
import math
import re
import shlex
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

from misa_swing import benches, netlist, post, prbs, runner, rxcheck, wire
from misa_swing.corners import CornerError
from misa_swing.revision import commit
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

# reset sweep
SWEEP_CORNERS = ("ss_hot", "ff_hot", "fs_hot")
FALL_CORNER   = "ss_hot"
LEAK_CORNERS  = ("ff_hot", "fs_hot")
LEAK_CORNER   = "ff_hot"
LEAK_MAX_NA   = 500.0
FINGER_UM     = 2.0

DELAY_LIMIT_PS = rxcheck.DELAY_LIMIT_PS
NO_EDGE = "no edge"
KEPT, LOST = "kept", "lost"
STEPS = ("bench", "link", "sweep")


class FiguresError(Exception):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Runs(rxcheck.Runs):
    """rxcheck's runs, PARALLEL at once unless told otherwise."""

    def __init__(self, work, parallel=PARALLEL):
        super().__init__(work, parallel)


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


def lost_edges(low):
    """Edges of the PRBS stretch with no dout edge."""
    return sum(1 for edge in low if edge.bit >= PRBS_FIRST and math.isinf(edge.delay))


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

DELAY, CURRENT, LEVEL, STATE, COUNT, SIZE = "delay", "current", "level", "state", "count", "size"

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
    "sweep": {
        "reset_wn_um": SIZE, "reset_ng": COUNT, "source_l_um": SIZE,
        **{f"vb_over_high_{corner}_v": LEVEL for corner in SWEEP_CORNERS},
        "fall_hold_ps": DELAY, "prbs_fall_ps": DELAY, "prbs_lost": COUNT,
        **{f"rx_hold_high_{corner}_na": CURRENT for corner in LEAK_CORNERS},
        **{f"held_high_{corner}": STATE for corner in LEAK_CORNERS},
    },
}

# The bench and link files hold one entry per corner, the sweep one per point.
GROUPS = {"bench": "corner", "link": "corner", "sweep": "point"}

# figures held to the delay limit and to no bit lost
LIMITED = {
    "bench": [f"{case}_ps" for case in EDGE_CASES] + ["prbs_lost", "held_low", "held_high"],
    "link":  [f"{case}_ps" for case in EDGE_CASES] + ["prbs_lost"],
    "sweep": ["fall_hold_ps", "prbs_fall_ps", "prbs_lost",
              *(f"held_high_{corner}" for corner in LEAK_CORNERS)],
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
    if kind == SIZE and value <= 0:
        raise garbled
    return value


def write_figures(path, step, header, figures):
    schema = FIGURES[step]
    data = {"step": step, **header, f"{GROUPS[step]}s": {
        entry: {name: encode(kind, values[name]) for name, kind in schema.items()}
        for entry, values in figures.items()}}
    Path(path).write_text(json.dumps(data, indent=2) + "\n")


def load_figures(path):
    """Header and the figures of each corner or point of a figures.json, every figure checked."""
    path = Path(path)
    if not path.is_file():
        raise FiguresError(f"figures file {path} is missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FiguresError(f"figures file {path} cannot be read: {error}") from None
    if not isinstance(data, dict) or data.get("step") not in STEPS:
        raise FiguresError(f"figures file {path} names no step of {', '.join(STEPS)}")
    group = GROUPS[data["step"]]
    entries = data.get(f"{group}s")
    if not isinstance(entries, dict) or not entries:
        raise FiguresError(f"figures file {path} holds no {group}")

    schema = FIGURES[data["step"]]
    found = {}
    for entry, values in entries.items():
        where = f"{path}: {group} {entry}"
        if not isinstance(values, dict):
            raise FiguresError(f"{where} is garbled")
        unknown = sorted(set(values) - set(schema))
        if unknown:
            raise FiguresError(f"{where}: unknown figure {', '.join(unknown)}")
        found[entry] = {}
        for name, kind in schema.items():
            if name not in values:
                raise FiguresError(f"{where}: figure {name} is missing")
            found[entry][name] = decode(kind, values[name], f"{where}: figure {name}")
    header = {key: value for key, value in data.items() if key != f"{group}s"}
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
    return {
        "v_h_v": high,
        **edge_figures(low, high_edges),
        "prbs_lost": lost_edges(low),
        "rx_op_low_na": low_point["rx_na"], "rx_op_high_na": high_point["rx_na"],
        "rx_hold_low_na": kept_low.rx_na, "rx_hold_high_na": kept_high.rx_na,
        "wire_op_low_na": low_point["wire_na"], "wire_op_high_na": high_point["wire_na"],
        "held_low": state(kept_low.kept), "held_high": state(kept_high.kept),
    }


def bench(sizes_path, name, runs_folder, command, corner_names=None, jobs=PARALLEL):
    return study("bench", sizes_path, name, runs_folder, command, corner_names, jobs)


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
    return {
        **edge_figures(low, high),
        **edge_figures(low, high, key="wire", prefix="wire_"),
        "prbs_lost": lost_edges(low),
        "rx_op_low_na": low_point["rx_na"], "rx_op_high_na": high_point["rx_na"],
        "wire_in_low_v": low_point["wire_in_v"], "wire_in_high_v": high_point["wire_in_v"],
    }


def link(sizes_path, name, runs_folder, command, corner_names=None, jobs=PARALLEL):
    return study("link", sizes_path, name, runs_folder, command, corner_names, jobs)


# ------------------------------------------------------------------------------
# sweep
# ------------------------------------------------------------------------------

TABLE_LINE = re.compile(r"^\s*\[(?P<name>[A-Za-z0-9_.]+)\]\s*(#.*)?$")
KEY_LINE   = re.compile(r"^(?P<lead>\s*(?P<key>[A-Za-z0-9_]+)\s*=\s*)(?P<value>[^#]*?)"
                        r"(?P<tail>\s*(#.*)?)$")

SWEEP_POINT = {"vb_v": "v(xrx.vb)", "wire_in_v": "v(wire_in)"}


@dataclass(frozen=True)
class Point:
    width:  float          # um, reset device
    length: float          # um, each segment of the bias source

    @property
    def fingers(self):
        return round(self.width / FINGER_UM)

    @property
    def label(self):
        return f"w{self.width:g}_l{self.length:g}"

    def changes(self):
        return {("receiver", "reset", "wn"):   float(self.width),
                ("receiver", "reset", "ng_n"): self.fingers,
                ("receiver", "source", "l"):   float(self.length)}


def size_list(text, option):
    """Sizes in um of a comma-separated option, in their order."""
    values = []
    for word in text.split(","):
        try:
            value = float(word)
        except ValueError:
            raise CheckError(f"{option} {text!r} is garbled: {word.strip()!r} is not a size in um") from None
        if not math.isfinite(value) or value <= 0:
            raise CheckError(f"{option} {text!r} is garbled: {word.strip()} is not a positive size in um")
        if value in values:
            raise CheckError(f"{option} {text!r} names {value:g} um twice")
        values.append(value)
    return values


def reset_widths(text):
    widths = size_list(text, "--widths")
    for width in widths:
        fingers = width / FINGER_UM
        if abs(fingers - round(fingers)) > 1e-9:
            raise CheckError(f"reset width {width:g} um is not a whole number of "
                             f"{FINGER_UM:g} um fingers")
    return widths


def flat(table, prefix=()):
    found = {}
    for key, value in table.items():
        if isinstance(value, dict):
            found.update(flat(value, (*prefix, key)))
        else:
            found[(*prefix, key)] = value
    return found


def toml_value(value):
    return str(value) if isinstance(value, int) else repr(float(value))


def variant_text(sizes_text, point):
    """Sizes file text with the reset width, its fingers and the source length of the point."""
    changes = point.changes()
    lines, table, done = [], (), set()
    for line in sizes_text.splitlines(keepends=True):
        body = line.rstrip("\n")
        end = line[len(body):]
        header = TABLE_LINE.match(body)
        match = None if header else KEY_LINE.match(body)
        if header:
            table = tuple(header.group("name").split("."))
        elif match and (*table, match.group("key")) in changes:
            key = (*table, match.group("key"))
            line = f"{match.group('lead')}{toml_value(changes[key])}{match.group('tail')}{end}"
            done.add(key)
        lines.append(line)
    missing = [".".join(key) for key in changes if key not in done]
    if missing:
        raise CheckError(f"the sizes file has no {', '.join(missing)} to sweep")
    written = "".join(lines)

    # Every other size must come through unchanged, so both texts are read
    # back and compared rather than trusting the line edit.
    try:
        before, after = flat(tomllib.loads(sizes_text)), flat(tomllib.loads(written))
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"the sizes file cannot be read: {error}") from None
    changed = {key for key in before.keys() | after.keys() if before.get(key) != after.get(key)}
    stray = sorted(".".join(key) for key in changed - set(changes))
    wrong = sorted(".".join(key) for key, value in changes.items() if after.get(key) != value)
    if stray or wrong:
        raise CheckError(f"the variant {point.label} changes {', '.join(stray + wrong)} "
                         f"beyond the swept sizes")
    return written


def point_deck(corner, command):
    high = held_high(corner)
    title = f"rxstudy point    receiver bench held at {high:.4f} V"
    return [bench_deck(title, corner, command, number(high), operating_point(SWEEP_POINT))]


def sweep_jobs(point, corner_by_name, files, command):
    prefix = f"{point.label}/"
    fall = corner_by_name[FALL_CORNER]
    jobs = [
        Job(f"{prefix}edges_low_{fall.name}", edge_deck(fall, edge_pattern(0), command), files),
        Job(f"{prefix}edges_high_{fall.name}", edge_deck(fall, edge_pattern(1), command), files),
    ]
    for name in LEAK_CORNERS:
        corner = corner_by_name[name]
        jobs.append(Job(f"{prefix}hold_high_{name}",
                        hold_deck(corner, 0.0, held_high(corner), command), files))
    for name in SWEEP_CORNERS:
        jobs.append(Job(f"{prefix}point_{name}", point_deck(corner_by_name[name], command), files))
    return jobs


def sweep_figures(results, point, corner_by_name):
    prefix = f"{point.label}/"
    fall = corner_by_name[FALL_CORNER]
    high, half = held_high(fall), fall.vdd / 2
    low = read_edges(results[f"{prefix}edges_low_{fall.name}"], "wire_in", high / 2,
                     edge_pattern(0), half)
    high_edges = read_edges(results[f"{prefix}edges_high_{fall.name}"], "wire_in", high / 2,
                            edge_pattern(1), half)
    edges = edge_figures(low, high_edges)
    figures = {
        "reset_wn_um": point.width, "reset_ng": point.fingers, "source_l_um": point.length,
        "fall_hold_ps": edges["fall_hold_ps"], "prbs_fall_ps": edges["prbs_fall_ps"],
        "prbs_lost": lost_edges(low),
    }
    for name in SWEEP_CORNERS:
        values = printed(results[f"{prefix}point_{name}"], SWEEP_POINT)
        figures[f"vb_over_high_{name}_v"] = values["vb_v"] - values["wire_in_v"]
    for name in LEAK_CORNERS:
        held = read_held(results[f"{prefix}hold_high_{name}"], 1, corner_by_name[name].vdd)
        figures[f"rx_hold_high_{name}_na"] = held.rx_na
        figures[f"held_high_{name}"] = state(held.kept)
    return figures


def sweep_fall(values):
    """The slower of the fall after a hold high and the PRBS worst fall."""
    return max(values["fall_hold_ps"], values["prbs_fall_ps"])


def best_point(figures):
    """Point of the least fall among those within the leakage limit, the first on a tie.

    A point that loses its held high bit at a leakage corner, or whose fall
    has no dout edge, is never chosen.
    """
    chosen, least = None, math.inf
    for label, values in figures.items():
        if values[f"rx_hold_high_{LEAK_CORNER}_na"] > LEAK_MAX_NA:
            continue
        if any(values[f"held_high_{name}"] == LOST for name in LEAK_CORNERS):
            continue
        fall = sweep_fall(values)
        if fall < least:
            chosen, least = label, fall
    return chosen


def sweep(sizes_path, name, runs_folder, command, widths, sources, jobs=PARALLEL):
    revision = commit()
    sizes = netlist.load_sizes(sizes_path)
    if not rxcheck.has_bias(sizes, command):
        raise CheckError(f"the receiver of {sizes_path} has no bias node {rxcheck.BIAS_NODE}")
    design_text = Path(sizes_path).read_text()
    corner_by_name = {corner.name: corner for corner in rxcheck.signoff_corners(SWEEP_CORNERS)}
    grid = [Point(width, length) for width in widths for length in sources]

    folder = Path(runs_folder) / name
    variants = folder / "sizes"
    rxcheck.clear(variants)
    rxcheck.clear(folder / "work")
    runs = Runs(folder / "work", jobs)

    work = []
    for point in grid:
        path = variants / f"{point.label}.toml"
        path.write_text(f"# generated by: {command} -- do not edit\n" + variant_text(design_text, point))
        files = bench_files(netlist.load_sizes(path), command)
        work += sweep_jobs(point, corner_by_name, files, command)
    results = runs.run(work)

    figures, errors = {}, []
    for point in grid:
        try:
            figures[point.label] = sweep_figures(results, point, corner_by_name)
        except CheckError as error:
            errors.append((point.label, str(error)))

    header = {"command": command, "commit": revision, "sizes": str(sizes_path),
              "cells": rxcheck.cells_digest(sizes), "simulations": runs.count}
    loaded = settle("sweep", folder, figures, errors, header, runs)
    if loaded is None:
        return 2

    print("\n".join(sweep_table(loaded)))
    best = best_point(loaded)
    passed = best is not None and not [where for where, _ in misses("sweep", loaded) if where == best]
    print(f"rxstudy sweep: {runs.count} simulations in {runs.wall_seconds:.0f} s, best point "
          f"{best or 'none'}; report in {folder / 'report.md'}")
    return 0 if passed else 1


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

def study(step, sizes_path, name, runs_folder, command, corner_names=None, jobs=PARALLEL):
    revision = commit()
    sizes = netlist.load_sizes(sizes_path)
    digest = rxcheck.cells_digest(sizes)
    points = rxcheck.signoff_corners(corner_names)
    folder = Path(runs_folder) / name
    work = folder / "work"
    rxcheck.clear(work)
    runs = Runs(work, jobs)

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
    loaded = settle(step, folder, figures, errors, header, runs)
    if loaded is None:
        return 2

    print("\n".join(delay_table(step, loaded)))
    found = misses(step, loaded)
    print(f"rxstudy {step}: {runs.count} simulations in {runs.wall_seconds:.0f} s, "
          f"{len(found)} figure(s) beyond the limits; report in {folder / 'report.md'}")
    return 1 if found else 0


def settle(step, folder, figures, errors, header, runs):
    """Figures as read back from the written figures file, None when a run broke."""
    figures_path = folder / "figures.json"
    if errors:
        figures_path.unlink(missing_ok=True)
        (folder / "report.md").write_text(broken_report(step, errors, header, runs))
        for entry, error in errors:
            print(f"rxstudy {step}: {entry}: {error}", file=sys.stderr)
        print(f"rxstudy {step}: not run at {len(errors)} {GROUPS[step]}(s); "
              f"report in {folder / 'report.md'}")
        return None

    write_figures(figures_path, step, header, figures)
    header, loaded = load_figures(figures_path)
    (folder / "report.md").write_text(report(step, header, loaded, runs))
    return loaded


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


def generation(header, runs, cells=None):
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
            ["Cells", cells or f"sha256 {header['cells']} of the rendered swing_drv, swing_rx "
                               "and wire_pi3"],
            ["Module", "`misa_swing/rxstudy.py`"],
            ["Simulations", f"{header['simulations']} ngspice runs, one thread each, "
                            f"at most {runs.parallel} at once"],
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


TITLES = {"bench": "fixed receiver bench", "link": "edges of the whole link",
          "sweep": "reset trade of the receiver"}


def report(step, header, figures, runs):
    if step == "bench":
        return bench_report(header, figures, runs)
    if step == "sweep":
        return sweep_report(header, figures, runs)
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


def millivolts(value):
    return f"{value * 1e3:.1f}"


def microamps(value):
    return f"{value * 1e-3:.3f}"


def point_result(label, found):
    names = [name for where, name in found if where == label]
    return "FAIL: " + ", ".join(names) if names else "pass"


def sweep_table(figures):
    found = misses("sweep", figures)
    heads = ["Point", "Reset wn um", "ng", "Source l um",
             *(f"vb - V_H {corner} mV" for corner in SWEEP_CORNERS),
             f"Fall after hold high {FALL_CORNER} ps", f"PRBS worst fall {FALL_CORNER} ps",
             "PRBS lost", *(f"Supply held high {corner} uA" for corner in LEAK_CORNERS),
             "Held high", "Result"]
    rows = []
    for label, values in figures.items():
        held = ", ".join(values[f"held_high_{corner}"] for corner in LEAK_CORNERS)
        rows.append([
            label, f"{values['reset_wn_um']:g}", str(values["reset_ng"]),
            f"{values['source_l_um']:g}",
            *(millivolts(values[f"vb_over_high_{corner}_v"]) for corner in SWEEP_CORNERS),
            picoseconds(values["fall_hold_ps"]), picoseconds(values["prbs_fall_ps"]),
            str(values["prbs_lost"]),
            *(microamps(values[f"rx_hold_high_{corner}_na"]) for corner in LEAK_CORNERS),
            held, point_result(label, found),
        ])
    return table(heads, rows)


def trade_table(figures):
    widths = sorted({values["reset_wn_um"] for values in figures.values()})
    lengths = sorted({values["source_l_um"] for values in figures.values()})
    cells = {(values["reset_wn_um"], values["source_l_um"]): values for values in figures.values()}

    def cell(width, length):
        values = cells.get((width, length))
        if values is None:
            return "-"
        return (f"{picoseconds(sweep_fall(values))} ps, "
                f"{microamps(values[f'rx_hold_high_{LEAK_CORNER}_na'])} uA")

    return table(["Reset wn um", *(f"Source l {length:g} um" for length in lengths)],
                 [[f"{width:g}", *(cell(width, length) for length in lengths)] for width in widths])


def best_lines(figures):
    rule = (f"The best point is the one with the least {FALL_CORNER} fall, the slower of the "
            f"fall after a hold high and the PRBS worst fall, among the points that draw at most "
            f"{LEAK_MAX_NA * 1e-3:g} uA from the receiver's supply held high at {LEAK_CORNER} and "
            f"keep the held high bit at {spoken(LEAK_CORNERS)}. The first point in the "
            "table wins a tie.")
    best = best_point(figures)
    if best is None:
        return [*text(rule), "", *text("No point meets the current rule, so no point is chosen.")]
    values = figures[best]
    result = point_result(best, misses("sweep", figures))
    verdict = ("Its delays are within the limit and it keeps every held bit." if result == "pass"
               else "It misses the delay limit or loses a bit, so the sweep fails.")
    return [
        *text(rule),
        "",
        *text(f"The best point is {best}, a reset device of {values['reset_wn_um']:g} um in "
              f"{values['reset_ng']} fingers with source segments of {values['source_l_um']:g} um "
              f"long. Its {FALL_CORNER} fall is {picoseconds(sweep_fall(values))} ps, and it draws "
              f"{microamps(values[f'rx_hold_high_{LEAK_CORNER}_na'])} uA at {LEAK_CORNER}. "
              f"{verdict}"),
    ]


def spoken(names):
    return ", ".join(names[:-1]) + f" and {names[-1]}" if len(names) > 1 else names[0]


def sweep_report(header, figures, runs):
    fixed = ", ".join(f"{corner} {HELD_HIGH_V[corner]:.4f} V" for corner in SWEEP_CORNERS)
    lines = rxcheck.banner(header["command"], TITLES["sweep"])
    lines += [
        "# Reset trade of the receiver",
        "",
        "## 1. Bench",
        "",
        *text(f"The receiver swing_rx of `{header['sizes']}` is run on the fixed receiver bench "
              f"at {spoken(SWEEP_CORNERS)}, with the width of the common-gate reset device "
              "(receiver.reset.wn) and the length of each bias source segment (receiver.source.l) "
              f"varied. Every width is drawn in fingers of {FINGER_UM:g} um each. A longer source segment passes less current and lowers vb. "
              "The sizes file of each point is written to `sizes/POINT.toml` beside this "
              "report, and every other size is that of the design."),
        "",
        *text(f"The bench source swings between 0 and V_H of run grd_levels ({fixed}) through "
              f"{SOURCE_OHM:g} ohm and the pi3 wire of the corner's variant, and dout drives "
              f"{LOAD_FF} fF. The decks of each point are listed below."),
        "",
        *table(["Deck", "Corner", "Figures"], [
            ["edges held low", FALL_CORNER, "PRBS worst fall, PRBS lost"],
            ["edges held high", FALL_CORNER, "fall after hold high"],
            ["operating point held at V_H", ", ".join(SWEEP_CORNERS), "vb - V_H"],
            [f"source stepped to V_H, held {HOLD_US:g} us", ", ".join(LEAK_CORNERS),
             "supply held high, held high"],
        ]),
        "",
        *text("The edge and hold decks are those of the fixed receiver bench and integrate with "
              "gear."),
        "",
        "## 2. Figures",
        "",
        "The figures are defined below.",
        "",
        *table(["Figure", "Definition"], [
            ["vb - V_H", "the bias node xrx.vb less wire_in at the DC operating point with the "
                         "source held at V_H"],
            ["Fall after hold high", "the first falling edge of the deck held high, wire_in at "
                                     "V_H / 2 to dout at vdd / 2, \"no edge\" where dout has none"],
            ["PRBS worst fall", f"the longest falling delay over the {PRBS_BITS} PRBS7 bits"],
            ["PRBS lost", "edges of the PRBS stretch with no dout edge"],
            ["Supply held high", f"current drawn from the receiver's supply at the end of the "
                                 f"{HOLD_US:g} us hold at V_H, the long-hold leakage"],
            ["Held high", "kept when dout ends the hold above vdd / 2, lost otherwise"],
            ["Result", f"pass when both falls are within {DELAY_LIMIT_PS:g} ps and no bit is lost"],
        ]),
        "",
        "## 3. Points",
        "",
        "The figures of every point are listed below.",
        "",
        *sweep_table(figures),
        "",
        "## 4. Trade",
        "",
        *text(f"The {FALL_CORNER} fall and the {LEAK_CORNER} supply current held high of each "
              "point are listed below by reset width and source length."),
        "",
        *trade_table(figures),
        "",
        "## 5. Best point",
        "",
        *best_lines(figures),
        "",
        "## 6. Generation",
        "",
        *generation(header, runs, cells=f"sha256 {header['cells']} of the design's rendered "
                                        "swing_drv, swing_rx and wire_pi3, before the variants"),
    ]
    return "\n".join(lines).rstrip() + "\n"


def broken_report(step, errors, header, runs):
    title = TITLES[step]
    lines = rxcheck.banner(header["command"], title)
    lines += [
        f"# {title[0].upper()}{title[1:]}",
        "",
        "## 1. Failures",
        "",
        *text(f"The run did not complete, and no figure is reported. The {GROUPS[step]}s whose "
              "decks could not be run or read are listed below."),
        "",
        *[f"- {entry}: {error}" for entry, error in errors],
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
    top = argparse.ArgumentParser(prog=COMMAND,
                                  description="fixed receiver bench, link edges and reset sweep")
    steps = top.add_subparsers(dest="step", required=True)
    for step, default, about in (("bench", "rxstudy_bench", "receiver on the fixed bench"),
                                 ("link", "rxstudy_link", "edges of the whole link"),
                                 ("sweep", "reset_sweep", "reset width and bias source sweep")):
        command = steps.add_parser(step, help=about)
        command.add_argument("--sizes", default="design/grd.toml", help="sizes file of the design")
        command.add_argument("--name", default=default, help="run folder under the runs folder")
        command.add_argument("--runs", default="runs", help="folder that holds the run folders")
        command.add_argument("--jobs", type=int, default=PARALLEL,
                             help=f"ngspice runs at once, at most the cores (default {PARALLEL})")
        if step == "sweep":
            command.add_argument("--widths", required=True,
                                 help="comma-separated reset widths receiver.reset.wn in um")
            command.add_argument("--sources", required=True,
                                 help="comma-separated bias source lengths receiver.source.l in um")
        else:
            command.add_argument("--corners", default=None,
                                 help="comma-separated sign-off corners (default all seven)")
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    arguments = parser().parse_args(argv)
    command = shlex.join([*COMMAND.split(), *argv])
    try:
        if arguments.jobs < 1:
            raise CheckError(f"--jobs {arguments.jobs} is not a positive count")
        if arguments.step == "sweep":
            return sweep(arguments.sizes, arguments.name, arguments.runs, command,
                         reset_widths(arguments.widths), size_list(arguments.sources, "--sources"),
                         arguments.jobs)
        names = None if arguments.corners is None else [name.strip() for name in arguments.corners.split(",")]
        step = bench if arguments.step == "bench" else link
        return step(arguments.sizes, arguments.name, arguments.runs, command, names, arguments.jobs)
    except (CheckError, FiguresError, CornerError, runner.RunError, netlist.SizesError,
            wire.SizesError) as error:
        print(f"rxstudy {arguments.step}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
