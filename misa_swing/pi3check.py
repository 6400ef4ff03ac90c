# ------------------------------------------------------------------------------
# pi3check.py    pi3 wire model against the drawn wire
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LINK, DRIVER, RECEIVER = "swing_link", "swing_drv", "swing_rx"
LINK_NET, DRIVER_NET, RECEIVER_NET = "wire", "wire", "wire_in"

MOST_ABOVE = 0.10      # the pi3 may be this much heavier than the drawn wire
LADDER_SECTIONS = 50
LADDER_TOLERANCE = 0.03

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?(?:f|ohm)?", re.I)
CHOICE = re.compile(r"\{\s*(wire_[rc])\s*>\s*0\.5\s*\?\s*(\S+)\s*:\s*\(\s*\1\s*<\s*-0\.5\s*\?\s*(\S+)\s*:\s*(\S+)\s*\)\s*\}")


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

@dataclass
class Subcircuit:
    name:      str
    ports:     list[str]
    resistors: list[tuple[str, str, float]]
    caps:      list[tuple[str, str, float]]
    devices:   list[list[str]]
    source:    Path


def number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise CheckError(f"{where}: unreadable value '{text}'")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIXES.get(suffix, 1.0)


def logical_lines(path):
    try:
        raw = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise CheckError(f"netlist not found: {path}") from None

    lines = []
    for number_, line in enumerate(raw, start=1):
        text = line.split("$", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise CheckError(f"{path}:{number_}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number_, text))
    return lines


def read_subcircuit(path, name, value=lambda text, where: number(text, where)):
    """The elements of one subcircuit; every R, C and X line must read."""
    found = None
    for line_number, text in logical_lines(path):
        words = text.split()
        where = f"{path}:{line_number}"
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise CheckError(f"{where}: .subckt with no name")
            if words[1] == name:
                found = Subcircuit(name, words[2:], [], [], [], Path(path))
            continue
        if found is None:
            continue
        if head == ".ends":
            return found
        if head.startswith("."):
            continue

        kind = head[0]
        if kind in "rc":
            if len(words) < 4:
                raise CheckError(f"{where}: {words[0]} has no value")
            element = (words[1], words[2], value(" ".join(words[3:]), where))
            (found.resistors if kind == "r" else found.caps).append(element)
        elif kind in "xm":
            if len(words) < 6:
                raise CheckError(f"{where}: device {words[0]} has fewer than four terminals")
            found.devices.append(words)
        else:
            raise CheckError(f"{where}: unexpected element '{words[0]}'")

    if found is None:
        raise CheckError(f"{path}: no subcircuit {name}")
    raise CheckError(f"{path}: subcircuit {name} has no .ends")


def on_net(node, net):
    return node == net or node.startswith(net + "__")


def resistance(resistors, source, sink):
    """Resistance between two node sets, each shorted together."""
    source, sink = set(source), set(sink)
    if not source or not sink:
        raise CheckError("no node to measure resistance from or to")
    if source & sink:
        raise CheckError(f"node {sorted(source & sink)[0]} is at both ends")

    def merged(node):
        return "<source>" if node in source else "<sink>" if node in sink else node

    edges = [(merged(a), merged(b), ohms) for a, b, ohms in resistors]
    edges = [edge for edge in edges if edge[0] != edge[1]]

    # only the part of the net joined to the source is solved
    reached = {"<source>"}
    grown = True
    while grown:
        grown = False
        for a, b, _ in edges:
            if (a in reached) != (b in reached):
                reached |= {a, b}
                grown = True
    if "<sink>" not in reached:
        raise CheckError("the two ends are not joined through resistors")

    index = {"<source>": 0, "<sink>": 1}
    edges = [edge for edge in edges if edge[0] in reached]
    for a, b, _ in edges:
        index.setdefault(a, len(index))
        index.setdefault(b, len(index))

    size = len(index)
    conductance = np.zeros((size, size))
    for a, b, ohms in edges:
        i, j = index[a], index[b]
        if not ohms > 0:
            raise CheckError(f"resistor of {ohms} ohm between {a} and {b}")
        g = 1 / ohms
        conductance[i, i] += g
        conductance[j, j] += g
        conductance[i, j] -= g
        conductance[j, i] -= g

    # the sink is ground, 1 A goes into the source
    reduced = np.delete(np.delete(conductance, 1, 0), 1, 1)
    current = np.zeros(size - 1)
    current[0] = 1.0
    try:
        volts = np.linalg.solve(reduced, current)
    except np.linalg.LinAlgError:
        raise CheckError("the two ends are not joined through resistors") from None
    if not np.isfinite(volts[0]) or volts[0] <= 0:
        raise CheckError("the two ends are not joined through resistors")
    return float(volts[0])


# ------------------------------------------------------------------------------
# Drawn wire
# ------------------------------------------------------------------------------

@dataclass
class NetLoad:
    resistance: float        # ohm between the port and the devices
    caps:       Counter      # F to each other net

    @property
    def capacitance(self):
        return sum(self.caps.values())


@dataclass
class DrawnWire:
    resistance: float
    capacitance: float
    caps:       Counter
    link:       NetLoad
    far_node:   str


def net_caps(circuit, net):
    caps = Counter()
    for a, b, farads in circuit.caps:
        if on_net(a, net) and not on_net(b, net):
            caps[b.split("__")[0]] += farads
        elif on_net(b, net) and not on_net(a, net):
            caps[a.split("__")[0]] += farads
    return caps


def net_resistors(circuit, net):
    return [item for item in circuit.resistors if on_net(item[0], net) and on_net(item[1], net)]


def terminals(devices, net, owner=None, gates=False):
    """Drain, gate and source nodes on net, of devices with another node under owner; gates alone if asked."""
    found = set()
    for words in devices:
        nodes = words[1:5]
        if owner is not None and not any(node.startswith(owner) for node in nodes if not on_net(node, net)):
            continue
        found |= {node for node in (nodes[1:2] if gates else nodes[:3]) if on_net(node, net)}
    return found


def cell_load(circuit, net, instance, gates=False):
    """The port's resistance to its devices (their gates alone if asked) and its capacitance, in a cell on its own.

    The other nets are renamed as the flattened link names them.
    """
    if net not in circuit.ports:
        raise CheckError(f"{circuit.source}: {circuit.name} has no port {net}")
    if len(instance.nets) != len(circuit.ports):
        raise CheckError(f"{circuit.source}: {circuit.name} has {len(circuit.ports)} ports, "
                         f"its instance in {LINK} has {len(instance.nets)}")
    devices = terminals(circuit.devices, net, gates=gates)
    if not devices:
        raise CheckError(f"{circuit.source}: no device of {circuit.name} has its {'gate' if gates else 'terminal'} on {net}")
    resistors = net_resistors(circuit, net)
    ohms = 0.0 if devices == {net} else resistance(resistors, {net}, devices - {net})

    outside = dict(zip(circuit.ports, instance.nets))
    caps = Counter()
    for other, farads in net_caps(circuit, net).items():
        caps[outside.get(other, instance.prefix + other)] += farads
    return NetLoad(ohms, caps)


@dataclass
class Instance:
    prefix: str          # of its inner nets in the flattened link
    nets:   list[str]    # of the link, in port order


def instances(schematic):
    """The driver and receiver instances of the link's schematic."""
    circuit = read_subcircuit(schematic, LINK, value=lambda text, where: 0.0)
    found = {}
    for words in circuit.devices:
        model = words[-1]
        if model in (DRIVER, RECEIVER):
            found[model] = Instance(words[0].lower() + "_", words[1:-1])
    for cell in (DRIVER, RECEIVER):
        if cell not in found:
            raise CheckError(f"{schematic}: {LINK} has no instance of {cell}")
    return found


def drawn_wire(extracted, schematic):
    folder = Path(extracted)
    link = read_subcircuit(folder / f"{LINK}.spice", LINK)
    driver = read_subcircuit(folder / f"{DRIVER}.spice", DRIVER)
    receiver = read_subcircuit(folder / f"{RECEIVER}.spice", RECEIVER)
    cells = instances(schematic)

    near = terminals(link.devices, LINK_NET, cells[DRIVER].prefix)
    # The receiver's end is the gate of its wire-gated devices. The armed
    # receiver's common-gate reset device also has its source on the wire, on
    # nodes of their own, which the read point leaves out.
    far = terminals(link.devices, LINK_NET, cells[RECEIVER].prefix, gates=True)
    if not near:
        raise CheckError(f"{link.source}: no driver device is on {LINK_NET}")
    if not far:
        raise CheckError(f"{link.source}: no receiver device has its gate on {LINK_NET}")
    if len(far) != 1:
        raise CheckError(f"{link.source}: the receiver's input lies on {len(far)} nodes ({', '.join(sorted(far))})")

    link_caps = net_caps(link, LINK_NET)
    link_ohms = resistance(net_resistors(link, LINK_NET), near, far)
    own_driver = cell_load(driver, DRIVER_NET, cells[DRIVER])
    own_receiver = cell_load(receiver, RECEIVER_NET, cells[RECEIVER], gates=True)

    caps = Counter(link_caps)
    caps.subtract(own_driver.caps)
    caps.subtract(own_receiver.caps)
    return DrawnWire(
        resistance=link_ohms - own_driver.resistance - own_receiver.resistance,
        capacitance=sum(caps.values()),
        caps=caps,
        link=NetLoad(link_ohms, link_caps),
        far_node=next(iter(far)),
    )


# ------------------------------------------------------------------------------
# pi3 model
# ------------------------------------------------------------------------------

@dataclass
class Model:
    resistance:  float
    capacitance: float


def typical(text, where):
    choice = CHOICE.fullmatch(text.strip())
    if choice:
        return number(choice.group(4), where)
    if text.startswith("{") or text.startswith("'"):
        raise CheckError(f"{where}: unreadable value '{text}'")
    return number(text, where)


def pi3_model(path, name="wire_pi3"):
    """Total R from near to far and total C of the model at the typical variant."""
    circuit = read_subcircuit(path, name, value=typical)
    if len(circuit.ports) != 4:
        raise CheckError(f"{path}: {name} must have ports near far nb1 nb2")
    near, far = circuit.ports[:2]
    return Model(resistance(circuit.resistors, {near}, {far}), sum(farads for _, _, farads in circuit.caps))


# ------------------------------------------------------------------------------
# Step delay against a ladder
# ------------------------------------------------------------------------------

LADDER_DECK = """\
* pi3 against a {sections}-section ladder, ideal step, open far end
.include {model}
.param wire_r=0 wire_c=0

vin   in   0    pwl(0 0 1f 1)
xwire in   far  0    0    {name}

{ladder}

.control
tran 0.02p {stop}p
meas tran t_model  trig v(in) val=0.5 rise=1 targ v(far)  val=0.5 rise=1
meas tran t_ladder trig v(in) val=0.5 rise=1 targ v(l{sections}) val=0.5 rise=1
.endc
.end
"""


def ladder_lines(sections, ohms, farads):
    lines = []
    for index in range(sections):
        lines.append(f"rl{index + 1} {'in' if index == 0 else f'l{index}'} l{index + 1} {ohms / sections:.9g}")
    for index in range(1, sections + 1):
        share = 0.5 if index == sections else 1.0
        lines.append(f"cl{index} l{index} 0 {farads * share / sections:.9g}")
    # the driven end's half section sits on the ideal source
    return "\n".join(lines)


def step_delays(model_path, model, name="wire_pi3", sections=LADDER_SECTIONS):
    stop = 4 * model.resistance * model.capacitance * 1e12 + 10
    deck = LADDER_DECK.format(sections=sections, model=Path(model_path).resolve(), name=name,
                              ladder=ladder_lines(sections, model.resistance, model.capacitance),
                              stop=f"{stop:.6g}")
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "ladder.sp").write_text(deck)
        try:
            run = subprocess.run(["ngspice", "-b", "ladder.sp"], cwd=folder, capture_output=True,
                                 text=True, timeout=300)
        except FileNotFoundError:
            raise CheckError("ngspice is not on PATH") from None
    found = dict(re.findall(r"^\s*(t_model|t_ladder)\s*=\s*(\S+)", run.stdout, re.M))
    if run.returncode != 0 or len(found) != 2:
        raise CheckError("the ladder deck failed:\n" + run.stdout[-2000:] + run.stderr[-2000:])
    return number(found["t_model"], "ngspice"), number(found["t_ladder"], "ngspice")


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

@dataclass
class Result:
    drawn:        DrawnWire
    model:        Model
    r_ratio:      float
    c_ratio:      float
    delay_ratio:  float
    failures:     list[str]


def within(ratio):
    return 1.0 <= ratio <= 1.0 + MOST_ABOVE


def check(model_path, extracted, schematic, far_node=None):
    drawn = drawn_wire(extracted, schematic)
    model = pi3_model(model_path)
    if not drawn.resistance > 0 or not drawn.capacitance > 0:
        raise CheckError(f"the drawn wire has {drawn.resistance:.4g} ohm and "
                         f"{drawn.capacitance * 1e15:.4g} fF, which cannot be compared")
    model_delay, ladder_delay = step_delays(model_path, model)

    r_ratio = model.resistance / drawn.resistance
    c_ratio = model.capacitance / drawn.capacitance
    delay_ratio = model_delay / ladder_delay

    failures = []
    if not within(r_ratio):
        failures.append(f"pi3 R is {r_ratio:.4f} of the drawn wire's, not 1 to {1 + MOST_ABOVE:g}")
    if not within(c_ratio):
        failures.append(f"pi3 C is {c_ratio:.4f} of the drawn wire's, not 1 to {1 + MOST_ABOVE:g}")
    if abs(delay_ratio - 1) > LADDER_TOLERANCE:
        failures.append(f"pi3 step delay is {delay_ratio:.4f} of the {LADDER_SECTIONS}-section ladder's")
    if far_node is not None and far_node != drawn.far_node:
        failures.append(f"the drawn-link decks read {far_node}, but the receiver's input "
                        f"is {drawn.far_node} in the extraction")
    return Result(drawn, model, r_ratio, c_ratio, delay_ratio, failures)


def report(result):
    drawn = result.drawn
    lines = [
        f"drawn_r_ohm        = {drawn.resistance:.4g}",
        f"drawn_c_ff         = {drawn.capacitance * 1e15:.4g}",
        f"drawn_c_vdd_ff     = {drawn.caps.get('vdd', 0.0) * 1e15:.4g}",
        f"link_wire_c_ff     = {drawn.link.capacitance * 1e15:.4g}",
        f"link_wire_c_vdd_ff = {drawn.link.caps.get('vdd', 0.0) * 1e15:.4g}",
        f"pi3_r_ohm          = {result.model.resistance:.4g}",
        f"pi3_c_ff           = {result.model.capacitance * 1e15:.4g}",
        f"r_ratio            = {result.r_ratio:.4f}",
        f"c_ratio            = {result.c_ratio:.4f}",
        f"ladder_ratio       = {result.delay_ratio:.4f}",
        f"far_node           = {drawn.far_node}",
    ]
    for net, farads in sorted(drawn.caps.items()):
        lines.append(f"drawn_c_to_{net} = {farads * 1e15:.4g} fF")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (3, 4):
        print("usage: python3 -m misa_swing.pi3check WIRE_PI3_SP EXTRACTED_DIR LINK_SCHEMATIC [FAR_NODE]",
              file=sys.stderr)
        return 2
    if len(argv) == 3:
        from misa_swing.benches import FAR_NODE
        argv = [*argv, FAR_NODE]
    try:
        result = check(*argv)
    except CheckError as error:
        print(f"pi3check: {error}", file=sys.stderr)
        return 1
    print(report(result))
    for failure in result.failures:
        print(f"pi3check: FAIL {failure}")
    print("pi3check: " + ("FAIL" if result.failures else "PASS"))
    return 1 if result.failures else 0


if __name__ == "__main__":
    sys.exit(main())
