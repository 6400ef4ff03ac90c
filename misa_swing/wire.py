# ------------------------------------------------------------------------------
# wire.py    pi3 wire model generator
# ------------------------------------------------------------------------------

import shlex
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from misa_swing.kit import KIT, KitError, metal_thickness, wire_rc

LEVELS = (-1, 0, 1)
NODES = ("near", "n1", "n2", "far")
SHARES = (1 / 6, 1 / 3, 1 / 3, 1 / 6)


class SizesError(Exception):
    pass


def read_wire(sizes_path):
    path = Path(sizes_path)
    try:
        with path.open("rb") as handle:
            sizes = tomllib.load(handle)
    except FileNotFoundError:
        raise SizesError(f"sizes file not found: {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: {error}") from None

    return sizes.get("wire")


def check_wire(wire, path):
    if not isinstance(wire, dict):
        raise SizesError(f"{path}: no [wire] table")
    for key in ("metal", "width_um", "spacing_um", "length_um", "end_um"):
        if key not in wire:
            raise SizesError(f"{path}: [wire] has no '{key}'")
    if not isinstance(wire["metal"], str):
        raise SizesError(f"{path}: [wire] metal must be a string")
    for key in ("width_um", "spacing_um", "length_um", "end_um"):
        value = wire[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizesError(f"{path}: [wire] {key} must be a number")
    if not wire["length_um"] > 0:
        raise SizesError(f"{path}: [wire] length_um must be positive")
    if not wire["end_um"] >= 0:
        raise SizesError(f"{path}: [wire] end_um must not be negative")
    return wire


def pick(name, values):
    low, typical, high = (f"{value:.7g}" for value in values)
    return f"{{{name} > 0.5 ? {high} : ({name} < -0.5 ? {low} : {typical})}}"


def bounded(values):
    """(low, typical, high) with high at least typical and low at most typical."""
    low, typical, high = values
    return (min(low, typical), typical, max(high, typical))


@dataclass(frozen=True)
class Totals:
    """Element totals of the pi3 at the three variants, low first."""
    length_um:  float
    resistance: tuple[float, float, float]   # ohm
    ground:     tuple[float, float, float]   # F
    side:       tuple[float, float, float]   # F to each neighbour
    isolated:   tuple[float, float, float]   # F of the wire alone
    raised:     tuple[float, float, float]   # F added to reach the isolated wire

    def capacitance(self, index):
        return self.ground[index] + 2 * self.side[index]


@dataclass(frozen=True)
class Scale:
    """Drawn width, spacing and metal thickness of the wire as factors of nominal.

    Width and spacing reach the kit's rules as drawn sizes, so R goes as 1/w,
    the area term as w and the sidewall coupling and fringe shielding follow
    the rules at the new spacing. The rules have no thickness, so R is divided
    by the thickness factor and the sidewall coupling multiplied by it.
    """
    width:     float = 1.0
    spacing:   float = 1.0
    thickness: float = 1.0

    def __post_init__(self):
        for name in ("width", "spacing", "thickness"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise SizesError(f"wire {name} factor must be a positive number, not {value!r}")

    @property
    def nominal(self):
        return self.width == 1.0 and self.spacing == 1.0 and self.thickness == 1.0


NOMINAL = Scale()


def totals(wire, scale=NOMINAL):
    metal = wire["metal"]
    width = wire["width_um"] * scale.width
    spacing = wire["spacing_um"] * scale.spacing
    length = wire["length_um"] + 2 * wire["end_um"]

    # the kit pairs R and C corners in its variants, so each is read on its own
    by_r = [wire_rc(metal, width, spacing, r_variant=level) for level in LEVELS]
    by_c = [wire_rc(metal, width, spacing, c_variant=level) for level in LEVELS]

    # a grounded neighbour can only add capacitance, so the shielded wire is
    # never lighter than the wire alone; the shortfall goes to ground
    ground, side, isolated, raised = [], [], [], []
    for rc in by_c:
        coupling = rc.c_side_per_um[0] * scale.thickness
        shielded = rc.c_ground_per_um + 2 * coupling
        shortfall = max(0.0, rc.c_isolated_per_um - shielded)
        ground.append((rc.c_ground_per_um + shortfall) * length)
        side.append(coupling * length)
        isolated.append(rc.c_isolated_per_um * length)
        raised.append(shortfall * length)

    return Totals(
        length_um=length,
        resistance=bounded([rc.r_per_um / scale.thickness * length for rc in by_r]),
        ground=bounded(ground),
        side=bounded(side),
        isolated=tuple(isolated),
        raised=tuple(raised),
    )


def render(sizes_path, out_name):
    command = shlex.join(["python3", "-m", "misa_swing.wire", str(sizes_path), str(out_name)])
    return render_wire(read_wire(sizes_path), command, sizes_path)


def render_wire(wire, command, source="the [wire] table", scale=NOMINAL):
    check_wire(wire, source)
    model = totals(wire, scale)
    femto = [f"{model.capacitance(index) * 1e15:.1f}" for index in range(3)]
    ohms = [f"{value:.1f}" for value in model.resistance]
    raised = [f"{value * 1e15:.1f}" for value in model.raised]

    lines = [
        f"* generated by: {command} -- do not edit",
        "* " + "-" * 78,
        "* wire_pi3.sp    pi3 model of the link wire",
        "* " + "-" * 78,
        f"* metal      {wire['metal']}",
        f"* width      {wire['width_um']:g} um",
        f"* spacing    {wire['spacing_um']:g} um to each neighbour",
        f"* length     {wire['length_um']:g} um and {wire['end_um']:g} um at each end",
        f"* kit        {KIT} Magic extraction rules, fringe shielded as in the side halo",
        *([] if scale.nominal else [
            f"* scaled     width x{scale.width:g}, spacing x{scale.spacing:g}, thickness "
            f"x{scale.thickness:g} of {metal_thickness(wire['metal']):g} um (kit ITF)"]),
        f"* R total    {ohms[0]} / {ohms[1]} / {ohms[2]} ohm (low / typical / high)",
        f"* C total    {femto[0]} / {femto[1]} / {femto[2]} fF",
        f"* to ground  {raised[0]} / {raised[1]} / {raised[2]} fF added to reach the wire alone",
        "* The global parameters wire_r and wire_c pick the kit variant",
        "* (-1 low, 0 typical, 1 high) and must be set by the caller.",
        "",
        ".subckt wire_pi3 near far nb1 nb2",
        "",
        "* series R",
    ]
    for index in range(3):
        value = pick("wire_r", [total / 3 for total in model.resistance])
        lines.append(f"r{index + 1}  {NODES[index]:4} {NODES[index + 1]:4} {value}")

    for title, prefix, target, values in (
        ("ground share", "cg", "0", model.ground),
        ("coupling to nb1", "ca", "nb1", model.side),
        ("coupling to nb2", "cb", "nb2", model.side),
    ):
        lines += ["", f"* {title}"]
        for node, share in zip(NODES, SHARES):
            value = pick("wire_c", [total * share for total in values])
            lines.append(f"{prefix}_{node:4} {node:4} {target:4} {value}")

    lines += ["", ".ends wire_pi3", ""]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m misa_swing.wire SIZES_TOML OUTPUT_SP", file=sys.stderr)
        return 2
    sizes_path, out_name = argv
    try:
        text = render(sizes_path, out_name)
    except (KitError, SizesError) as error:
        print(f"misa_swing.wire: {error}", file=sys.stderr)
        return 1
    out_path = Path(out_name)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
