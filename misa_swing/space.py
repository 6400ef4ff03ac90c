# ------------------------------------------------------------------------------
# space.py    search space of the sizing search
# ------------------------------------------------------------------------------

import copy
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from misa_swing import corners, netlist

ROOT = Path(__file__).resolve().parent.parent
SPACE = Path("design/search.toml")

STEP_UM     = 0.01
FINGER_MIN  = 0.15    # um, Act.a
TOLERANCE   = 1e-9
WIDTHS      = ("wn", "wp")
FINGERS     = {"wn": "ng_n", "wp": "ng_p"}
SEARCH_KEYS = ("trials", "generations", "population", "seed", "reference_trials")

# Kit minimum widths of the link metals in um (Mn.a, TM1.a). The link wire
# is held to the team's floor of 0.4 um on Metal3 to Metal5 on top of Mn.a.
KIT_MINIMUM = {"Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64}

# TM1.b; the searched spacing bounds are below it
SPACING_MINIMUM = {"TopMetal1": 1.64}
THIN_METALS = ("Metal3", "Metal4", "Metal5")
THIN_FLOOR  = 0.4


class SpaceError(Exception):
    pass


@dataclass(frozen=True)
class Variable:
    name:    str    # dotted path into the sizes
    low:     float | None
    high:    float | None
    choices: tuple | None
    step:    float | None

    def check(self, value, where):
        if self.choices is not None:
            if value not in self.choices:
                raise SpaceError(f"{where}: {self.name} = {value!r} is not one of "
                                 f"{', '.join(map(str, self.choices))}")
            return value
        if not netlist.is_number(value):
            raise SpaceError(f"{where}: {self.name} = {value!r} is not a number")
        if value < self.low - TOLERANCE or value > self.high + TOLERANCE:
            raise SpaceError(f"{where}: {self.name} = {value:g} is outside "
                             f"[{self.low:g}, {self.high:g}]")
        return float(value) if self.step is None else on_grid(value, self.step)


@dataclass(frozen=True)
class Topology:
    name:        str
    base:        Path
    receiver:    str
    variables:   tuple[Variable, ...]
    psrr_corner: str
    sizes:       dict = field(repr=False, compare=False, default_factory=dict)
    reference:   bool = False


@dataclass
class Space:
    path:          Path
    topologies:    dict[str, Topology]
    wire:          tuple[Variable, ...]
    defaults:      dict
    minimum_width: dict[str, float] = field(default_factory=dict)   # um, by metal

    def topology(self, name):
        if name not in self.topologies:
            raise SpaceError(f"{self.path}: topology '{name}' is not searched, "
                             f"expected one of {', '.join(self.topologies)}")
        return self.topologies[name]

    def variables(self, topology):
        return list(self.topology(topology).variables) + list(self.wire)

    def wire_width_low(self, metal):
        if metal not in self.minimum_width:
            raise SpaceError(f"{self.path}: metal '{metal}' is not searched, "
                             f"expected one of {', '.join(self.minimum_width)}")
        return self.minimum_width[metal]

    def candidate(self, topology, values):
        searched = self.topology(topology)
        variables = self.variables(topology)
        where = f"{topology} candidate"

        # names
        names = {variable.name for variable in variables}
        unknown = sorted(set(values) - names)
        missing = sorted(names - set(values))
        if unknown:
            raise SpaceError(f"{where}: unknown variable {', '.join(unknown)}")
        if missing:
            raise SpaceError(f"{where}: no value for {', '.join(missing)}")

        chosen = {variable.name: variable.check(values[variable.name], where)
                  for variable in variables}

        # driver and receiver
        sizes = copy.deepcopy(searched.sizes)
        sizes.get("source", {}).pop("chosen_by", None)
        sizes["driver"]["topology"] = searched.name
        sizes["receiver"]["topology"] = searched.receiver
        for variable in searched.variables:
            *tables, key = variable.name.split(".")
            node = sizes
            for name in tables:
                node = node[name]
            node[key] = chosen[variable.name]

        # wire
        metal = chosen["wire.metal"]
        minimum = self.wire_width_low(metal)
        width = on_grid(chosen["wire.width_factor"] * minimum, STEP_UM)
        if width < minimum - TOLERANCE:
            raise SpaceError(f"{where}: wire width {width:g} um is under the {metal} "
                             f"minimum of {minimum:g} um")
        sizes["wire"]["metal"] = metal
        sizes["wire"]["width_um"] = width
        # A TopMetal1 spacing under TM1.b is raised to it, so such samples
        # meet the rules and share the wire at the minimum space.
        sizes["wire"]["spacing_um"] = max(chosen["wire.spacing_um"], SPACING_MINIMUM.get(metal, 0.0))
        return sizes

    def hand_point(self, topology):
        searched = self.topology(topology)
        point = {}
        for variable in searched.variables:
            value = searched.sizes
            for key in variable.name.split("."):
                value = value[key]
            point[variable.name] = value

        wire = searched.sizes["wire"]
        point["wire.metal"] = wire["metal"]
        point["wire.width_factor"] = wire["width_um"] / self.wire_width_low(wire["metal"])
        point["wire.spacing_um"] = wire["spacing_um"]
        return point


def on_grid(value, step):
    return round(round(value / step) * step, 6)


# ------------------------------------------------------------------------------
# Reading the file
# ------------------------------------------------------------------------------

def space_path(path):
    path = Path(path)
    return path if path.is_absolute() else ROOT / path


def read_toml(path, what):
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SpaceError(f"{what} {path} not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpaceError(f"{what} {path} cannot be read: {error}") from None


def table(parent, key, where):
    value = parent.get(key)
    if value is None:
        raise SpaceError(f"{where} has no [{key}] table")
    if not isinstance(value, dict):
        raise SpaceError(f"{where}: [{key}] must be a table")
    return value


def entry(parent, key, where):
    if key not in parent:
        raise SpaceError(f"{where} has no '{key}'")
    return parent[key]


def bounds(value, where):
    if not isinstance(value, list) or len(value) != 2:
        raise SpaceError(f"{where} must be [low, high]")
    for bound in value:
        if not netlist.is_number(bound):
            raise SpaceError(f"{where}: bound {bound!r} is not a number")
    low, high = (float(bound) for bound in value)
    if not low < high:
        raise SpaceError(f"{where}: low {low:g} is not below high {high:g}")
    return low, high


def grid_bounds(value, where):
    low, high = bounds(value, where)
    for bound in (low, high):
        if abs(on_grid(bound, STEP_UM) - bound) > TOLERANCE:
            raise SpaceError(f"{where}: bound {bound:g} is not on the {STEP_UM:g} um grid")
    return low, high


def width_variable(name, value, fingers, where):
    low, high = grid_bounds(value, where)
    if low < FINGER_MIN * fingers - TOLERANCE:
        raise SpaceError(f"{where}: low {low:g} um on {fingers} finger(s) is under "
                         f"{FINGER_MIN:g} um a finger")
    return Variable(name, low, high, None, STEP_UM)


def sized_variables(spec, sizes, part, where, complete):
    """Width variables of the driver or receiver, in the base file's order."""
    found = {}
    for device, widths in spec.items():
        if part == "receiver" and device == "topology":
            continue
        label = f"{where}.{part}.{device}]"
        base = sizes[part].get(device)
        if not isinstance(widths, dict):
            raise SpaceError(f"{label} must be a table")
        if not isinstance(base, dict):
            raise SpaceError(f"{label}: the base file has no [{part}.{device}]")
        for key, value in widths.items():
            if key not in WIDTHS:
                raise SpaceError(f"{label} {key}: only wn and wp are searched")
            if key not in base:
                raise SpaceError(f"{label} {key}: the base file has no {part}.{device}.{key}")
            name = f"{part}.{device}.{key}"
            fingers = base.get(FINGERS[key], 1)
            found[name] = width_variable(name, value, fingers, f"{label} {key}")

    order = [f"{part}.{device}.{key}" for device, base in sizes[part].items()
             if isinstance(base, dict) for key in base if key in WIDTHS]
    if complete:
        for name in order:
            if name not in found:
                raise SpaceError(f"{where}.{part}] has no bounds for {name}")
    return [found[name] for name in order if name in found]


def template_exists(folder, name):
    return (netlist.TEMPLATES / folder / f"{name}.spice.j2").is_file()


def read_topology(name, spec, path, corner_names):
    where = f"{path}: [topology.{name}"
    if not isinstance(spec, dict):
        raise SpaceError(f"{where}] must be a table")

    # templates
    if name not in netlist.TOPOLOGIES or not template_exists("drivers", name):
        raise SpaceError(f"{where}]: driver topology '{name}' has no template, "
                         f"expected one of {', '.join(netlist.TOPOLOGIES)}")
    driver = table(spec, "driver", f"{where}]")
    receiver = table(spec, "receiver", f"{where}]")
    receiver_name = entry(receiver, "topology", f"{where}.receiver]")
    if receiver_name not in netlist.RECEIVERS or not template_exists("receivers", receiver_name):
        raise SpaceError(f"{where}.receiver]: receiver topology '{receiver_name}' has no "
                         f"template, expected one of {', '.join(netlist.RECEIVERS)}")

    corner = entry(spec, "psrr_corner", f"{where}]")
    if corner not in corner_names:
        raise SpaceError(f"{where}]: psrr_corner '{corner}' is not a sign-off corner, "
                         f"expected one of {', '.join(corner_names)}")

    # base sizes
    base = entry(spec, "base", f"{where}]")
    if not isinstance(base, str):
        raise SpaceError(f"{where}]: base must be the name of a sizes file")
    base = path.parent / base
    try:
        sizes = netlist.load_sizes(base)
    except netlist.SizesError as error:
        raise SpaceError(f"{where}]: {error}") from None
    for part, wanted in (("driver", name), ("receiver", receiver_name)):
        held = sizes[part]["topology"]
        if held != wanted:
            raise SpaceError(f"{where}]: base {base} holds the '{held}' {part}, not '{wanted}'")

    reference = spec.get("reference", False)
    if not isinstance(reference, bool):
        raise SpaceError(f"{where}]: reference must be true or false")

    variables = (sized_variables(driver, sizes, "driver", where, complete=True)
                 + sized_variables(receiver, sizes, "receiver", where, complete=False))
    return Topology(name, base, receiver_name, tuple(variables), corner, sizes, reference)


def read_wire(spec, path):
    where = f"{path}: [wire]"
    metals = entry(spec, "metals", where)
    if not isinstance(metals, list) or not metals:
        raise SpaceError(f"{where} metals must be a list of metal names")
    for metal in metals:
        if not isinstance(metal, str) or metal not in KIT_MINIMUM:
            raise SpaceError(f"{where} metals: '{metal}' is not a link metal, "
                             f"expected one of {', '.join(KIT_MINIMUM)}")
    if len(set(metals)) != len(metals):
        raise SpaceError(f"{where} metals: a metal is named twice")

    # width as a factor of each metal's own minimum
    low, high = grid_bounds(entry(spec, "width_um", where), f"{where} width_um")
    if low < THIN_FLOOR - TOLERANCE and any(metal in THIN_METALS for metal in metals):
        raise SpaceError(f"{where} width_um: low {low:g} um is under the {THIN_FLOOR:g} um "
                         f"floor on Metal3 to Metal5")
    minimum = {metal: max(low, KIT_MINIMUM[metal]) for metal in metals}
    spacing = grid_bounds(entry(spec, "spacing_um", where), f"{where} spacing_um")
    if spacing[0] <= 0:
        raise SpaceError(f"{where} spacing_um: low {spacing[0]:g} um is not positive")

    # The factor is continuous and the width is put on the grid afterwards,
    # because a factor grid would not land on 0.01 um on TopMetal1.
    wire = (
        Variable("wire.metal", None, None, tuple(metals), None),
        Variable("wire.width_factor", 1.0, round(high / low, 6), None, None),
        Variable("wire.spacing_um", spacing[0], spacing[1], None, STEP_UM),
    )
    return wire, minimum


def read_defaults(spec, path):
    defaults = {}
    for key in SEARCH_KEYS:
        value = entry(spec, key, f"{path}: [search]")
        if not isinstance(value, int) or isinstance(value, bool):
            raise SpaceError(f"{path}: [search] {key} = {value!r} is not a whole number")
        if value < (0 if key in ("seed", "reference_trials") else 1):
            raise SpaceError(f"{path}: [search] {key} = {value} is out of range")
        defaults[key] = value
    return defaults


def sign_off_corners():
    try:
        return [corner.name for corner in corners.signoff_set()]
    except corners.CornerError as error:
        raise SpaceError(f"sign-off corners cannot be read: {error}") from None


def load_space(path=SPACE):
    path = space_path(path)
    spec = read_toml(path, "search space")

    defaults = read_defaults(table(spec, "search", str(path)), path)
    wire, minimum = read_wire(table(spec, "wire", str(path)), path)
    specs = table(spec, "topology", str(path))
    if not specs:
        raise SpaceError(f"{path}: [topology] names no topology")

    corner_names = sign_off_corners()
    topologies = {name: read_topology(name, topology_spec, path, corner_names)
                  for name, topology_spec in specs.items()}
    if all(topology.reference for topology in topologies.values()):
        raise SpaceError(f"{path}: every topology is a reference, so none can win")
    space = Space(path, topologies, wire, defaults, minimum)

    # the base point must lie in the space, or it cannot seed the search
    for name in topologies:
        try:
            space.candidate(name, space.hand_point(name))
        except SpaceError as error:
            raise SpaceError(f"{path}: base of [topology.{name}] is outside the space: "
                             f"{error}") from None
    return space
