# ------------------------------------------------------------------------------
# levels.py    held DC levels of a link and its hold paths
# ------------------------------------------------------------------------------

import argparse
import dataclasses
import hashlib
import math
import re
import shlex
import shutil
import sys
import traceback
from dataclasses import dataclass, field
from pathlib import Path

from misa_swing import benches, corners, netlist, runner, wire
from misa_swing.corners import CornerError
from misa_swing.revision import commit
from misa_swing.runner import RunError

ROOT = corners.ROOT
SIZES = Path("design/grd.toml")
NAME = "grd_levels"
WORK = ROOT / "build/levels"
RUNS = ROOT / "runs"
COMMAND = "python -m misa_swing.levels"
TEMPLATE = "levels.sp.j2"

LINK_BENCH = "levels"
ATTEMPT_BENCH = "levels_attempt"
JOBS = 6

CORNERS  = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "fs_hot")
SUPPLIES = (1.1, 1.2, 1.3)   # V
NOMINAL  = 1.2               # V

# pass rule
SWING_MIN    = 0.35    # V
SWING_MAX    = 0.65    # V
SWING_MARGIN = 0.05    # of each edge
COEFF_MAX    = 0.3
IDLE_MAX_UA  = 1.0
IDLE_CORNER  = "ff_hot"
SWING_LOW    = SWING_MIN * (1 + SWING_MARGIN)
SWING_HIGH   = SWING_MAX * (1 - SWING_MARGIN)

# The window edges are products of decimal fractions, so a swing planted
# exactly on an edge is compared with 1 nV of slack to keep it inside.
SLACK = 1e-9   # V

ATTEMPT_FIGURES = ("wire_high_v", "wire_low_v", "current_high_ua", "current_low_ua")
STATES = {"h": "high", "l": "low"}

# Starting guesses of the operating point. "wrong" puts the state nodes of each
# receiver at the levels of the other held bit and "mid" puts them at vdd / 2,
# so that a held state that is not fixed at DC shows as a lost bit. Each
# receiver topology lists its state nodes with their level while dout is held
# high (1 for vdd, 0 for vss), and every node listed must be in the rendered
# receiver, because ngspice ignores a nodeset on a node that does not exist.
# The armed receiver's dq follows dout and picks which output driver is armed,
# so it is started with the latch.
STARTS = ("free", "wrong", "mid")
STATE_NODES = {
    "tracking": {"sb": 0, "rb": 1},
    "armed":    {"sb": 0, "rb": 1, "dq": 1},
    "inverter": {"sense": 0},
}
INSTANCES = {"drv": ("swing_drv", "xdrv"), "rx": ("swing_rx", "xrx")}
NODE_NAME = re.compile(r"^[a-z0-9_]+$")
TWO_NODES = "rclvidb"


class LevelsError(Exception):
    pass


@dataclass
class Scheme:
    label:   str
    full:    bool
    source:  Path
    title:   str
    printed: tuple[str, ...]
    figures: list[tuple[str, str]] = field(default_factory=list)   # name, ngspice expression
    nodes:   dict[str, list[str]] = field(default_factory=dict)    # drv and rx internal nodes
    cells:   str = ""
    wire:    str = ""
    body:    str = ""
    start:   str = "free"
    receiver: str = ""
    options: tuple[str, ...] = ()    # simulator options added to every deck


@dataclass
class CornerLevels:
    corner:           str
    high_v:           float
    low_v:            float
    swing_v:          float
    headroom_v:       float
    idle_ua:          float
    coefficient:      float
    coefficient_vdd:  float
    coefficient_of:   str
    driver_high_ua:   float
    driver_low_ua:    float
    receiver_high_ua: float | None
    receiver_low_ua:  float | None
    dout_high_v:      float | None
    dout_low_v:       float | None
    bits_lost:        int | None
    supplies:         dict[float, dict[str, float]]
    nodes:            dict[str, float]


# ------------------------------------------------------------------------------
# Cell nodes
# ------------------------------------------------------------------------------

def statements(text):
    lines = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LevelsError(f"continuation line '{line}' has nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def element_nodes(line):
    words = line.split()
    kind = words[0][0].lower()
    if kind in "xm":
        head = []
        for word in words:
            if "=" in word:
                break
            head.append(word)
        if len(head) < 3:
            raise LevelsError(f"cannot read the nodes of '{line}'")
        return head[1:-1]
    if kind in TWO_NODES and len(words) >= 3:
        return words[1:3]
    raise LevelsError(f"cannot read the nodes of '{line}'")


def internal_nodes(text, cell):
    """Nodes of the cell's body that are not its ports, in netlist order."""
    ports, nodes, inside = None, [], False
    for line in statements(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if inside:
                raise LevelsError(f"a subcircuit is nested inside {cell}")
            if len(words) > 1 and words[1] == cell:
                if ports is not None:
                    raise LevelsError(f"{cell} is defined twice")
                ports = [word for word in words[2:] if "=" not in word]
                inside = True
            continue
        if not inside:
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if words[0].startswith("."):
            raise LevelsError(f"{cell} holds '{line}', and no node list is read from it")
        for node in element_nodes(line.lower()):
            if node in ports or node == "0" or node in nodes:
                continue
            if not NODE_NAME.match(node):
                raise LevelsError(f"node '{node}' of {cell} cannot be named in a printed figure")
            nodes.append(node)

    if ports is None:
        raise LevelsError(f"the netlist holds no subcircuit {cell}")
    if inside:
        raise LevelsError(f"{cell} has no .ends")
    if not nodes:
        raise LevelsError(f"{cell} has no internal node")
    return nodes


# ------------------------------------------------------------------------------
# Schemes
# ------------------------------------------------------------------------------

def link_figures(nodes):
    figures = []
    for state in STATES:
        figures += [
            (f"wire_in_v_{state}", f"v(wire_in_{state})"),
            (f"dout_v_{state}",    f"v(dout_{state})"),
            (f"drv_ua_{state}",    f"-i(vdd_drv_{state}) * 1e6"),
            (f"rx_ua_{state}",     f"-i(vdd_rx_{state}) * 1e6"),
        ]
        for part, (_, instance) in INSTANCES.items():
            figures += [(f"{part}_{node}_v_{state}", f"v({instance}{state}.{node})")
                        for node in nodes[part]]
    names = [name for name, _ in figures]
    if len(set(names)) != len(names):
        raise LevelsError("two printed figures share a name")
    return figures


def start_lines(scheme, vdd):
    if scheme.start == "free":
        return []
    if scheme.receiver not in STATE_NODES:
        raise LevelsError(f"the {scheme.receiver} receiver names no state nodes to start from")
    at_high = STATE_NODES[scheme.receiver]
    absent = [node for node in at_high if node not in scheme.nodes.get("rx", [])]
    if absent:
        raise LevelsError(f"the {scheme.receiver} receiver has no node {', '.join(absent)}, "
                          f"which its start lists")
    if scheme.start == "mid":
        guesses = {f"xrx{state}.{node}": vdd / 2 for state in STATES for node in at_high}
    else:
        # held high gets the levels of held low and the reverse
        guesses = {}
        for state, dout in (("h", 0.0), ("l", vdd)):
            for node, level in at_high.items():
                guesses[f"xrx{state}.{node}"] = vdd * (level if state == "l" else 1 - level)
            guesses[f"dout_{state}"] = dout
    return [".nodeset " + " ".join(f"v({node})={value:g}" for node, value in guesses.items())]


def link_scheme(sizes_path, command, start="free"):
    if start not in STARTS:
        raise LevelsError(f"unknown start '{start}', expected one of {', '.join(STARTS)}")
    path = Path(sizes_path)
    try:
        sizes = netlist.load_sizes(path)
        cells = "\n".join(netlist.render(cell, sizes, command) for cell in runner.CELLS)
        wire_model = wire.render_wire(sizes["wire"], command)
    except (netlist.SizesError, wire.SizesError) as error:
        raise LevelsError(str(error)) from None
    nodes = {part: internal_nodes(cells, cell) for part, (cell, _) in INSTANCES.items()}
    figures = link_figures(nodes)
    title = (f"{netlist.topology(sizes)} driver and {netlist.receiver_topology(sizes)} "
             f"receiver of `{path}`")
    return Scheme(label=path.stem, full=True, source=path, title=title,
                  printed=tuple(name for name, _ in figures), figures=figures,
                  nodes=nodes, cells=cells, wire=wire_model, start=start,
                  receiver=netlist.receiver_topology(sizes))


def attempt_scheme(deck_path):
    path = Path(deck_path)
    if not path.is_file():
        raise LevelsError(f"attempt deck {path} not found")
    text = path.read_text()
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise LevelsError(f"{path}: the first line must be the deck's title")
    for number, line in enumerate(lines[1:], start=2):
        words = line.lower().split()
        if words and words[0] in (".lib", ".temp"):
            raise LevelsError(f"{path}:{number}: '{words[0]}' is set by the corner, "
                              f"so the deck must not hold it")
        if words and words[0] == ".param" and re.search(r"\b(vdd|wire_r|wire_c)\s*=", line.lower()):
            raise LevelsError(f"{path}:{number}: vdd, wire_r and wire_c are set by the corner")
    if "{vdd}" not in text:
        raise LevelsError(f"{path}: the deck does not use {{vdd}}")
    # a title reads "* NAME    description", and the description is kept
    title = re.split(r"\s{2,}", lines[0].lstrip("*").strip())[-1]
    return Scheme(label=path.stem, full=False, source=path, title=title,
                  printed=ATTEMPT_FIGURES, body=text)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def corner_deck(text, corner):
    """Deck text with the corner's lines placed right after its title."""
    # ngspice reads the first line as the title, so the corner's lines must
    # go below it or the .lib line would be dropped as a title.
    title, _, body = text.partition("\n")
    return "\n".join([title, *corner.header(), body])


def supply_points(corner_list, supplies=SUPPLIES):
    return [dataclasses.replace(corner, vdd=float(vdd)) for corner in corner_list for vdd in supplies]


def folder_name(corner):
    return f"{corner.name}_{corner.vdd:.1f}".replace(".", "v")


def clear(folder):
    folder = Path(folder)
    if folder.exists():
        # only an earlier run folder is cleared, never a folder of other files
        if any(folder.iterdir()) and not (folder / runner.DECK).is_file():
            raise LevelsError(f"{folder} holds files but no {runner.DECK}, "
                              f"so it is not a run folder")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)


def render_link(scheme, corner, command):
    template = netlist.environment().get_template(TEMPLATE)
    setup = corner.header() + [".include cells.spice", ".include wire_pi3.sp"]
    setup += start_lines(scheme, corner.vdd)
    setup += [f".option {option}" for option in scheme.options]
    return template.render(header=f"* generated by: {command} -- do not edit", setup=setup,
                           candidates=[{}], load_ff=benches.LOAD_FF, figures=scheme.figures)


def prepare(scheme, corner, folder, command):
    clear(folder)
    shutil.copy(runner.spiceinit(), folder / ".spiceinit")
    if scheme.full:
        (folder / "cells.spice").write_text(scheme.cells)
        (folder / "wire_pi3.sp").write_text(scheme.wire)
        text = render_link(scheme, corner, command)
    else:
        text = corner_deck(scheme.body, corner)
    (folder / runner.DECK).write_text(text)
    bench = LINK_BENCH if scheme.full else ATTEMPT_BENCH
    return runner.Deck(bench, corner, Path(folder), [{}], tuple(scheme.printed))


def parallel_runs(jobs=JOBS):
    return min(jobs, runner.cores())


def simulate(scheme, corner_list, work, command, supplies=SUPPLIES, jobs=JOBS):
    """Figures of every corner and supply, keyed by (corner name, vdd)."""
    work = Path(work)
    points = supply_points(corner_list, supplies)
    decks = [prepare(scheme, corner, work / folder_name(corner), command) for corner in points]

    bench = decks[0].bench
    batch = runner.run(decks, parallel=parallel_runs(jobs))

    results = {}
    for deck, outcomes in zip(batch.decks, batch.outcomes):
        if len(outcomes) != 1:
            raise LevelsError(f"{deck.where()}: {len(outcomes)} operating points where one is expected")
        values = {name.removeprefix(f"{bench}."): value for name, value in outcomes[0].values.items()}
        results[(deck.corner.name, deck.corner.vdd)] = values
    return results, batch


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def state_figures(values, full):
    def get(name):
        if name not in values:
            raise LevelsError(f"figure {name} is missing")
        value = values[name]
        if not math.isfinite(value):
            raise LevelsError(f"figure {name} is not finite")
        return value

    if not full:
        return {
            "high_v": get("wire_high_v"), "low_v": get("wire_low_v"),
            "driver_high_ua": get("current_high_ua"), "driver_low_ua": get("current_low_ua"),
            "total_high_ua": get("current_high_ua"), "total_low_ua": get("current_low_ua"),
        }
    return {
        "high_v": get("wire_in_v_h"), "low_v": get("wire_in_v_l"),
        "driver_high_ua": get("drv_ua_h"), "driver_low_ua": get("drv_ua_l"),
        "receiver_high_ua": get("rx_ua_h"), "receiver_low_ua": get("rx_ua_l"),
        "total_high_ua": get("drv_ua_h") + get("rx_ua_h"),
        "total_low_ua": get("drv_ua_l") + get("rx_ua_l"),
        "dout_high_v": get("dout_v_h"), "dout_low_v": get("dout_v_l"),
    }


def supply_coefficient(points, nominal=NOMINAL):
    """Largest held-level change per volt of supply, its vdd and its level.

    points maps each vdd to its (held high, held low) pair.
    """
    if nominal not in points:
        raise LevelsError(f"no operating point at the nominal {nominal} V")
    others = [vdd for vdd in points if vdd != nominal]
    if not others:
        raise LevelsError("no operating point away from the nominal supply")
    best = None
    for vdd in others:
        for index, level in enumerate(("high", "low")):
            change = abs(points[vdd][index] - points[nominal][index]) / abs(vdd - nominal)
            if best is None or change > best[0]:
                best = (change, vdd, level)
    return best


def bits_lost(figures, vdd):
    half = vdd / 2
    return int(figures["dout_high_v"] < half) + int(figures["dout_low_v"] > half)


def summarise(results, full, names=CORNERS, supplies=SUPPLIES, nominal=NOMINAL):
    if nominal not in supplies:
        raise LevelsError(f"the supplies {supplies} do not hold the nominal {nominal} V")
    rows = []
    for name in names:
        figures = {}
        for vdd in supplies:
            if (name, vdd) not in results:
                raise LevelsError(f"no operating point at corner {name}, {vdd:g} V")
            try:
                figures[vdd] = state_figures(results[(name, vdd)], full)
            except LevelsError as error:
                raise LevelsError(f"corner {name}, {vdd:g} V: {error}") from None

        base = figures[nominal]
        coefficient, at_vdd, level = supply_coefficient(
            {vdd: (values["high_v"], values["low_v"]) for vdd, values in figures.items()}, nominal)
        nodes = {}
        if full:
            nodes = {key: value for key, value in results[(name, nominal)].items()
                     if key.startswith(("drv_", "rx_")) and key.endswith(tuple(f"_v_{s}" for s in STATES))}

        rows.append(CornerLevels(
            corner=name,
            high_v=base["high_v"],
            low_v=base["low_v"],
            swing_v=base["high_v"] - base["low_v"],
            headroom_v=nominal - base["high_v"],
            idle_ua=max(base["total_high_ua"], base["total_low_ua"]),
            coefficient=coefficient,
            coefficient_vdd=at_vdd,
            coefficient_of=level,
            driver_high_ua=base["driver_high_ua"],
            driver_low_ua=base["driver_low_ua"],
            receiver_high_ua=base.get("receiver_high_ua"),
            receiver_low_ua=base.get("receiver_low_ua"),
            dout_high_v=base.get("dout_high_v"),
            dout_low_v=base.get("dout_low_v"),
            bits_lost=sum(bits_lost(values, vdd) for vdd, values in figures.items()) if full else None,
            supplies=figures,
            nodes=nodes,
        ))
    return rows


# ------------------------------------------------------------------------------
# Pass rule
# ------------------------------------------------------------------------------

def in_window(swing):
    return SWING_LOW - SLACK <= swing <= SWING_HIGH + SLACK


def worst(rows, key, sense):
    """Worst value of a figure over the corners and its corner, the first winning a tie."""
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be max or min, not {sense!r}")
    if not rows:
        raise LevelsError(f"no corner to take the worst {key} from")
    chosen = rows[0]
    for row in rows[1:]:
        value, held = getattr(row, key), getattr(chosen, key)
        if (value > held) if sense == "max" else (value < held):
            chosen = row
    return getattr(chosen, key), chosen.corner


def by_corner(rows, name):
    for row in rows:
        if row.corner == name:
            return row
    raise LevelsError(f"no figures at corner {name}")


def failures(rows, full):
    reasons = []
    outside = [row for row in rows if not in_window(row.swing_v)]
    if outside:
        where = ", ".join(f"{row.corner} ({row.swing_v:.4f} V)" for row in outside)
        reasons.append(f"held swing outside {SWING_LOW:.4f} to {SWING_HIGH:.4f} V at {where}")

    steep = [row for row in rows if row.coefficient > COEFF_MAX]
    if steep:
        where = ", ".join(f"{row.corner} ({row.coefficient:.3f})" for row in steep)
        reasons.append(f"supply coefficient above {COEFF_MAX:g} at {where}")

    idle = by_corner(rows, IDLE_CORNER)
    if idle.idle_ua > IDLE_MAX_UA:
        reasons.append(f"idle current {idle.idle_ua:.4f} uA at {IDLE_CORNER} "
                       f"above {IDLE_MAX_UA:g} uA")

    if full:
        lost = [row for row in rows if row.bits_lost]
        if lost:
            where = ", ".join(f"{row.corner} ({row.bits_lost})" for row in lost)
            reasons.append(f"held bits lost at {where}")
    return reasons


def verdict(reasons):
    return "scheme fails: " + "; ".join(reasons) if reasons else "scheme passes"


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

VOLTS = "{:.4f}"
MICROAMPS = "{:.5f}"
COEFFICIENT = "{:.3f}"


def show(value, form=VOLTS):
    return "-" if value is None else form.format(value)


def table(heads, rows):
    lines = ["| " + " | ".join(heads) + " |",
             "|" + "|".join("-" * (len(head) + 2) for head in heads) + "|"]
    lines += ["| " + " | ".join(cells) + " |" for cells in rows]
    return lines


def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def node_value(row, key):
    if key not in row.nodes:
        raise LevelsError(f"corner {row.corner}: figure {key} is missing")
    return row.nodes[key]


def supply_label(vdd):
    return f"{vdd:.1f} V"


def render(scheme, rows, corner_list, batch, command):
    reasons = failures(rows, scheme.full)
    form = "full link" if scheme.full else "hold path"
    lines = [
        f"<!-- generated by: {command} -- do not edit -->",
        "<!-- " + "-" * 74 + " -->",
        f"<!-- report.md    held DC levels of the {form} -->",
        "<!-- " + "-" * 74 + " -->",
        "",
        f"# Held levels of {scheme.label} ({form})",
        "",
        "## 1. Scheme",
        "",
    ]
    if scheme.full:
        lines += [
            f"The link is the {scheme.title}, with the pi3 wire of each corner's variant and",
            "both wire neighbours on 0. Two copies are solved at the DC operating point, one",
            "with din held high and one with din held low. Every driver and receiver has its",
            f"own supply source, and dout is loaded by {benches.LOAD_FF} fF.",
        ]
        nodes = ", ".join(STATE_NODES.get(scheme.receiver, {}))
        if scheme.start == "wrong":
            lines += ["The operating point starts from `.nodeset` guesses that put the state",
                      f"nodes of each receiver ({nodes}) and dout at the levels of the other held bit."]
        elif scheme.start == "mid":
            lines += ["The operating point starts from `.nodeset` guesses that put the state",
                      f"nodes of each receiver ({nodes}) at vdd / 2."]
        if scheme.options:
            lines += [f"Every deck sets `.option {' '.join(scheme.options)}` in addition to the kit's",
                      "`.spiceinit`."]
    else:
        lines += [
            f"The deck `{scheme.source}` holds the hold path of one scheme ({scheme.title})",
            "with the driver's pull-down NMOS as its leakage load. Two copies are solved at",
            "the DC operating point, one held high and one held low, each on its own supply.",
            "The driver's currents below are those of the hold path and its pull-down. The",
            "deck holds no wire, receiver or dout, so the wire variant of a corner does not",
            "act and no held bit is checked.",
        ]
    lines += [
        "",
        "## 2. Corners",
        "",
        f"Every sign-off corner is solved at vdd of "
        f"{', '.join(f'{vdd:g}' for vdd in SUPPLIES[:-1])} and {SUPPLIES[-1]:g} V. The corners are",
        "listed below.",
        "",
    ]
    lines += table(["Corner", "Section", "Temperature", "wire_r", "wire_c"],
                   [[corner.name, corner.section, f"{corners.spice_number(corner.temp)} degC",
                     str(corner.wire_r), str(corner.wire_c)] for corner in corner_list])

    lines += [
        "",
        "## 3. Pass rule",
        "",
        "A scheme passes when every limit listed below is met.",
        "",
    ]
    rule_rows = [
        [f"held swing V_H - V_L at {NOMINAL:g} V", f"{SWING_LOW:.4f} to {SWING_HIGH:.4f} V",
         f"{SWING_MIN:g} to {SWING_MAX:g} V with {SWING_MARGIN:.0%} margin", "every corner"],
        ["supply coefficient", f"at most {COEFF_MAX:g}",
         "largest held-level change over 0.1 V of vdd", "every corner"],
        [f"idle current at {NOMINAL:g} V", f"at most {IDLE_MAX_UA:g} uA",
         "the worse of the two states, driver and receiver", IDLE_CORNER],
    ]
    if scheme.full:
        rule_rows.append(["held bits lost", "none", "dout on the wrong side of vdd / 2",
                          "every corner and supply"])
    lines += table(["Figure", "Limit", "Definition", "Where"], rule_rows)

    lines += [
        "",
        "## 4. Levels at each corner",
        "",
        f"The figures at vdd = {NOMINAL:g} V are listed below. The headroom is vdd - V_H, and",
        "the coefficient column names the supply and level of the largest change.",
        "",
    ]
    heads = ["Corner", "V_H V", "V_L V", "swing V", "headroom V", "idle uA", "coefficient",
             "at", "drv high uA", "drv low uA", "rx high uA", "rx low uA", "dout high V",
             "dout low V", "bits lost"]
    lines += table(heads, [[
        row.corner, show(row.high_v), show(row.low_v), show(row.swing_v), show(row.headroom_v),
        show(row.idle_ua, MICROAMPS), show(row.coefficient, COEFFICIENT),
        f"{supply_label(row.coefficient_vdd)} {row.coefficient_of}",
        show(row.driver_high_ua, MICROAMPS), show(row.driver_low_ua, MICROAMPS),
        show(row.receiver_high_ua, MICROAMPS), show(row.receiver_low_ua, MICROAMPS),
        show(row.dout_high_v), show(row.dout_low_v),
        show(row.bits_lost, "{:d}"),
    ] for row in rows])

    lines += [
        "",
        "## 5. Levels at each supply",
        "",
        "The held levels and the total current of each state are listed below for every",
        "supply point.",
        "",
    ]
    supply_rows = []
    for row in rows:
        for vdd, values in row.supplies.items():
            supply_rows.append([row.corner, supply_label(vdd), show(values["high_v"]),
                                show(values["low_v"]), show(values["total_high_ua"], MICROAMPS),
                                show(values["total_low_ua"], MICROAMPS),
                                show(values.get("dout_high_v")),
                                show(values.get("dout_low_v"))])
    lines += table(["Corner", "vdd", "V_H V", "V_L V", "high uA", "low uA", "dout high V",
                    "dout low V"], supply_rows)

    worst_rows = []
    for title, key, sense, limit, passed in (
        ("held swing, least", "swing_v", "min", f"at least {SWING_LOW:.4f} V",
         lambda value: value >= SWING_LOW - SLACK),
        ("held swing, greatest", "swing_v", "max", f"at most {SWING_HIGH:.4f} V",
         lambda value: value <= SWING_HIGH + SLACK),
        ("supply coefficient", "coefficient", "max", f"at most {COEFF_MAX:g}",
         lambda value: value <= COEFF_MAX),
        ("V_H, least", "high_v", "min", "-", None),
        ("V_H, greatest", "high_v", "max", "-", None),
        ("V_L, greatest", "low_v", "max", "-", None),
        ("headroom, least", "headroom_v", "min", "-", None),
        ("idle current, greatest", "idle_ua", "max", "-", None),
    ):
        value, corner = worst(rows, key, sense)
        form_text = {"coefficient": COEFFICIENT, "idle_ua": MICROAMPS}.get(key, VOLTS)
        result = "-" if passed is None else ("pass" if passed(value) else "FAIL")
        worst_rows.append([title, show(value, form_text), corner, limit, result])
    idle = by_corner(rows, IDLE_CORNER)
    worst_rows.append([f"idle current at {IDLE_CORNER}", show(idle.idle_ua, MICROAMPS), IDLE_CORNER,
                       f"at most {IDLE_MAX_UA:g} uA",
                       "pass" if idle.idle_ua <= IDLE_MAX_UA else "FAIL"])
    headroom = by_corner(rows, "ss_cold") if any(row.corner == "ss_cold" for row in rows) else None
    if headroom is not None:
        worst_rows.append(["headroom at ss_cold", show(headroom.headroom_v), "ss_cold", "-", "-"])
    if scheme.full:
        value, corner = worst(rows, "bits_lost", "max")
        worst_rows.append(["held bits lost, most", show(value, "{:d}"), corner, "none",
                           "pass" if value == 0 else "FAIL"])

    lines += [
        "",
        "## 6. Worst case",
        "",
        "The worst value of each figure over the corners and the corner that set it are",
        "listed below. The first corner wins a tie.",
        "",
    ]
    lines += table(["Figure", "Worst", "Corner", "Limit", "Result"], worst_rows)

    lines += [
        "",
        "## 7. Verdict",
        "",
        verdict(reasons),
        "",
    ]

    section = 8
    if scheme.full:
        for state, word in STATES.items():
            heads = ["Node", *(row.corner for row in rows)]
            node_rows = []
            for part in INSTANCES:
                for node in scheme.nodes[part]:
                    key = f"{part}_{node}_v_{state}"
                    node_rows.append([f"{part} {node}",
                                      *(show(node_value(row, key) * 1e3, "{:.3f}") for row in rows)])
            lines += [
                f"## {section}. Internal nodes, din held {word}",
                "",
                "The DC voltage (mV) of every internal node of the driver (drv) and the receiver",
                f"(rx) at vdd = {NOMINAL:g} V with din held {word} is listed below.",
                "",
            ]
            lines += table(heads, node_rows)
            lines.append("")
            section += 1

    lines += [
        f"## {section}. Generation",
        "",
        "This report is generated, and a change is made in the module, the design or the",
        "deck listed below and never in the report.",
        "",
    ]
    # The sizes and cell templates change between runs, so the digest of the
    # netlists that ran tells a reader whether a later run saw the same cells.
    if scheme.full:
        sources = [["Design", f"`{scheme.source}`"],
                   ["Cell netlists", f"sha256 {digest(scheme.cells + scheme.wire)}"],
                   ["Deck", f"`misa_swing/templates/{TEMPLATE}`"]]
    else:
        sources = [["Deck", f"`{scheme.source}`, sha256 {digest(scheme.body)}"]]
    lines += table(["Item", "Value"], [
        ["Command", f"`{command}`"],
        ["Commit", commit()],
        ["Module", "`misa_swing/levels.py`"],
        *sources,
        ["Simulations", f"{batch.simulations} operating points in {len(batch.decks)} decks"],
        ["Simulator", f"ngspice, one thread each, at most {parallel_runs()} at once, "
                      f"{batch.cpu_seconds:.0f} s of CPU"],
    ])
    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def signoff_corners(names=CORNERS):
    by_name = {corner.name: corner for corner in corners.signoff_set()}
    missing = [name for name in names if name not in by_name]
    if missing:
        raise LevelsError(f"the limits file has no corner {', '.join(missing)}")
    return [by_name[name] for name in names]


def study(scheme, corner_list, work, command):
    results, batch = simulate(scheme, corner_list, work, command)
    rows = summarise(results, scheme.full, [corner.name for corner in corner_list])
    return rows, batch


def simulator_options(texts):
    for text in texts:
        if not re.fullmatch(r"[a-z]+=[0-9.eE+-]+", text):
            raise LevelsError(f"simulator option '{text}' is not NAME=NUMBER")
    return tuple(texts)


def parser():
    arguments = argparse.ArgumentParser(prog=COMMAND, description="held DC levels of a link")
    source = arguments.add_mutually_exclusive_group()
    source.add_argument("--sizes", default=None, help=f"sizes file of the link (default {SIZES})")
    source.add_argument("--deck", default=None, help="attempt deck of a hold path")
    arguments.add_argument("--name", default=NAME, help="run folder under runs/ and build/levels/")
    arguments.add_argument("--start", choices=STARTS, default="free",
                           help="starting guess of the receiver's state nodes (full link only)")
    arguments.add_argument("--option", action="append", default=[], metavar="NAME=VALUE",
                           help="simulator option added to every deck of a full link, for example pivtol=1e-18")
    return arguments


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    options = parser().parse_args(argv)
    command = shlex.join([*COMMAND.split(), *argv])
    if not re.fullmatch(r"[A-Za-z0-9_.-]+", options.name):
        print(f"misa_swing.levels: run name '{options.name}' is not a plain folder name",
              file=sys.stderr)
        return 2

    try:
        if options.deck:
            if options.option:
                raise LevelsError("--option applies to a full link only")
            if options.start != "free":
                raise LevelsError("an attempt deck holds no receiver, so --start does not apply")
            scheme = attempt_scheme(options.deck)
        else:
            scheme = link_scheme(options.sizes or SIZES, command, options.start)
            scheme.options = simulator_options(options.option)
        corner_list = signoff_corners()
        rows, batch = study(scheme, corner_list, WORK / options.name, command)
        text = render(scheme, rows, corner_list, batch, command)
    except (LevelsError, RunError, CornerError) as error:
        print(f"misa_swing.levels: {error}", file=sys.stderr)
        return 2
    except Exception:
        # a crash is a study that did not run, never a failing scheme
        traceback.print_exc()
        return 2

    out = RUNS / options.name / "report.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    reasons = failures(rows, scheme.full)
    print(f"misa_swing.levels: {verdict(reasons)}; report in {out}")
    return 1 if reasons else 0


if __name__ == "__main__":
    sys.exit(main())
