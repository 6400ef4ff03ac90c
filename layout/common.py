# ------------------------------------------------------------------------------
# common.py    drawing helpers for the KLayout cell scripts
# ------------------------------------------------------------------------------

import dataclasses
import math
import tomllib
from pathlib import Path

import pya

GRID = 0.005

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------
# Values come from the kit's rule tables (sg13g2_tech_default.json). An end
# enclosure of 0.05 um is used on every side of a cut, which also meets the
# endcap rules (M1.c1, V1.c1, Mn.c1).

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "nSD":       (7, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}
PIN, LABEL = 2, 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20, "TopMetal1": 1.64}
MIN_AREA  = {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144, "Metal4": 0.144, "Metal5": 0.144, "TopMetal1": 0.0}

# Space between lines over 0.39 um wide (0.3 um on Metal1) that run side by side
# for more than 1 um (M1.e, Mn.e)
WIDE_SPACE = {"Metal1": 0.22, "Metal2": 0.24, "Metal3": 0.24, "Metal4": 0.24, "Metal5": 0.24, "TopMetal1": 1.64}


@dataclasses.dataclass(frozen=True)
class Cut:
    layer: str
    size: float
    space: float
    below: float  # enclosure by the lower metal
    above: float  # enclosure by the upper metal


# Cuts above each metal
CUTS = {
    "Metal1": Cut("Via1",    0.19, 0.22, 0.05, 0.05),
    "Metal2": Cut("Via2",    0.19, 0.22, 0.05, 0.05),
    "Metal3": Cut("Via3",    0.19, 0.22, 0.05, 0.05),
    "Metal4": Cut("Via4",    0.19, 0.22, 0.05, 0.05),
    "Metal5": Cut("TopVia1", 0.42, 0.42, 0.10, 0.42),
}
ARRAY_SPACE = 0.29  # Vn.b1, for arrays above 3 x 3

CONT_SIZE      = 0.16
POLY_ENCLOSURE = 0.07  # Cnt.d
M1_PAD         = 0.31  # 0.05 endcap on a 0.16 contact, grown to meet M1.d


def snap(value):
    return round(value / GRID) * GRID


def microns(value):
    """A size as um: a number is taken as um already, a string as SPICE gives it ('0.13u', '150n')."""
    if isinstance(value, (int, float)):
        return float(value)
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    text = value.strip()
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


def size(value):
    """A size as the PCells take it, such as '2u'."""
    return value if isinstance(value, str) else f"{value:g}u"


# ------------------------------------------------------------------------------
# Placed devices
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Mos:
    """A placed transistor. strips are its source and drain Metal1 from left to right."""

    kind: str
    box: pya.DBox
    strips: list
    gates: list
    well: pya.DBox = None

    @property
    def source(self):
        return self.strips[0::2]

    @property
    def drain(self):
        return self.strips[1::2]


@dataclasses.dataclass
class Tap:
    kind: str
    box: pya.DBox
    metal: pya.DBox


@dataclasses.dataclass
class ShieldedWire:
    wire: pya.DBox
    shields: list
    ties: list


# ------------------------------------------------------------------------------
# Cell under construction
# ------------------------------------------------------------------------------

class Cell:
    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        if pya.Library.library_by_name("SG13_dev") is None:
            raise RuntimeError("the PCell library SG13_dev is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

    def layer(self, name, datatype=None):
        number, drawing = LAYERS[name]
        return self.layout.layer(number, drawing if datatype is None else datatype)

    # Plain shapes

    def rect(self, layer, left, bottom, right, top):
        box = pya.DBox(snap(left), snap(bottom), snap(right), snap(top))
        self.top.shapes(self.layer(layer)).insert(box)
        return box

    def box(self, layer, box):
        return self.rect(layer, box.left, box.bottom, box.right, box.top)

    def extend(self, layer, box, y):
        """Run a vertical strip such as a source or drain from its nearer end to the height y."""
        if y < box.bottom:
            return self.rect(layer, box.left, y, box.right, box.bottom)
        return self.rect(layer, box.left, box.top, box.right, y)

    def wire(self, layer, points, width=None):
        """A Manhattan path. Each segment runs half a width past its ends, so corners are filled."""
        half = snap((width or MIN_WIDTH[layer]) / 2)
        boxes = []
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise ValueError(f"segment ({x0}, {y0}) to ({x1}, {y1}) on {layer} is not Manhattan")
            boxes.append(self.rect(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))
        return boxes

    def via(self, x, y, lower="Metal1", upper="Metal2", columns=1, rows=1):
        """A stack of cut arrays centred on (x, y), with pads on every metal between. Returns {metal: pad}.

        The end pads are the cut array plus its enclosure, since they join a wire there. Pads
        in the middle of a stack stand alone, so they are grown to the metal's minimum area.
        """
        first, last = METALS.index(lower), METALS.index(upper)
        if first >= last:
            raise ValueError(f"no cut between {lower} and {upper}")
        pads = {}
        for index in range(first, last):
            below, above = METALS[index], METALS[index + 1]
            cut = CUTS[below]
            pitch = cut.size + (ARRAY_SPACE if columns > 3 and rows > 3 and cut.layer != "TopVia1" else cut.space)
            span_x, span_y = columns * pitch - (pitch - cut.size), rows * pitch - (pitch - cut.size)
            for column in range(columns):
                for row in range(rows):
                    left = x - span_x / 2 + column * pitch
                    bottom = y - span_y / 2 + row * pitch
                    self.rect(cut.layer, left, bottom, left + cut.size, bottom + cut.size)
            for metal, enclosure in ((below, cut.below), (above, cut.above)):
                half_x = max(span_x / 2 + enclosure, MIN_WIDTH[metal] / 2)
                half_y = max(span_y / 2 + enclosure, MIN_WIDTH[metal] / 2)
                if METALS.index(metal) not in (first, last):
                    side = math.sqrt(MIN_AREA[metal]) / 2
                    half_x, half_y = max(half_x, side + GRID), max(half_y, side + GRID)
                pad = pya.DBox(x - half_x, y - half_y, x + half_x, y + half_y)
                pads[metal] = pads[metal] + pad if metal in pads else pad
        return {metal: self.box(metal, pad) for metal, pad in pads.items()}

    def strap(self, strips, y, metal="Metal2", width=None):
        """A via on every strip at the height y and one bar on metal across them. Returns the bar.

        On a 0.13 um device the strips lie 0.51 um apart, so straps of the sources and of
        the drains go at heights at least 0.5 um apart.
        """
        for strip in strips:
            self.via(strip.center().x, y, "Metal1", metal)
        pad = CUTS["Metal1"].size + 2 * CUTS["Metal1"].above
        half = max(width or MIN_WIDTH[metal], pad) / 2
        return self.rect(metal, strips[0].center().x - pad / 2, y - half, strips[-1].center().x + pad / 2, y + half)

    def label(self, layer, text, x, y, pin=None):
        """A net label on a metal, and where pin is given, a pin shape over that box."""
        number, _ = LAYERS[layer]
        self.top.shapes(self.layout.layer(number, LABEL)).insert(pya.DText(text, snap(x), snap(y)))
        if pin is not None:
            self.top.shapes(self.layout.layer(number, PIN)).insert(pin)

    # Kit devices

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"SG13_dev has no PCell {name}")
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
        return cell

    def shapes_of(self, cell, layer, x, y):
        region = pya.Region(cell.begin_shapes_rec(self.layer(layer)))
        move = pya.DTrans(snap(x), snap(y))
        return sorted((move * polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.merged().each()),
                      key=lambda box: (box.left, box.bottom))

    def mos(self, kind, w, l, ng=1, x=0.0, y=0.0):
        """An SG13_dev nmos or pmos with its active area's lower left corner at (x, y).

        w is the total width and l the length, in um or as strings such as '2u'. The
        gates run along y, and the result gives the Metal1 strips and gate poly.
        """
        finger = microns(w) / int(ng)
        if finger < 0.3 and abs(finger / 0.01 - round(finger / 0.01)) > 1e-6:
            raise ValueError(f"{kind} finger width {finger:g} um: under 0.3 um it must be a multiple of 10 nm")
        cell = self.pcell(kind, {"w": size(w), "l": size(l), "ng": str(ng)}, x, y)
        active = self.shapes_of(cell, "Activ", x, y)
        wells = self.shapes_of(cell, "NWell", x, y)
        strips = self.shapes_of(cell, "Metal1", x, y)
        gates = self.shapes_of(cell, "GatPoly", x, y)
        if len(strips) != int(ng) + 1 or len(gates) != int(ng):
            raise RuntimeError(f"{kind} w={w} l={l} ng={ng} came out with {len(strips)} strips and {len(gates)} gates")
        return Mos(kind, active[0], strips, gates, wells[0] if wells else None)

    def tap(self, kind, w, l, x=0.0, y=0.0):
        """An SG13_dev ptap1 or ntap1, w along x and l along y, lower left at (x, y)."""
        # The ntap1 draws nBuLay 0.24 um past its active area, so a side under 0.52 um
        # fails NBL.a, and a 0.6 um square fails M1.d. The PCell's default of 0.78 um
        # is the least side accepted here.
        if kind == "ntap1" and min(microns(w), microns(l)) < 0.78:
            raise ValueError(f"ntap1 {w} x {l}: a side under 0.78 um fails NBL.a or M1.d")
        cell = self.pcell(kind, {"w": size(w), "l": size(l)}, x, y)
        return Tap(kind, self.shapes_of(cell, "Activ", x, y)[0], self.shapes_of(cell, "Metal1", x, y)[0])

    def poly_contact(self, x, y):
        """One contact on a poly pad, centred on (x, y). Returns the Metal1 pad."""
        half = CONT_SIZE / 2
        self.rect("Cont", x - half, y - half, x + half, y + half)
        poly = half + POLY_ENCLOSURE
        self.rect("GatPoly", x - poly, y - poly, x + poly, y + poly)
        return self.rect("Metal1", x - M1_PAD / 2, y - M1_PAD / 2, x + M1_PAD / 2, y + M1_PAD / 2)

    def gate_contact(self, devices, x, y):
        """Join every gate of one Mos or a list of them to a poly contact at (x, y), and return its Metal1 pad.

        The poly runs from each gate end straight up or down to the height y, and then
        sideways as one bar to the contact. The Metal1 pad is 0.31 um square, so it clears
        a source or drain strip only where that strip stops at the active edge.
        """
        devices = devices if isinstance(devices, (list, tuple)) else [devices]
        bar_half = POLY_ENCLOSURE + CONT_SIZE / 2
        gates = []
        for mos in devices:
            above = y > mos.box.center().y
            clearance = y - mos.box.top if above else mos.box.bottom - y
            if clearance < CONT_SIZE / 2 + 0.14:
                raise ValueError(f"gate contact at y={y} lies {clearance:.3f} um from the active area (Cnt.e)")
            for gate in mos.gates:
                start = gate.top if above else gate.bottom
                self.rect("GatPoly", gate.left, min(start, y), gate.right, max(start, y))
                gates.append(gate)
        left = min([x - bar_half] + [gate.left for gate in gates])
        right = max([x + bar_half] + [gate.right for gate in gates])
        self.rect("GatPoly", left, y - bar_half, right, y + bar_half)
        return self.poly_contact(x, y)


# ------------------------------------------------------------------------------
# Long wires
# ------------------------------------------------------------------------------

def shielded_wire(cell, x, y, length=2000.0, metal="Metal3", width=0.5, space=0.5, shield=0.5,
                  tie="Metal2", net="wire", shield_net="vss"):
    """A straight wire along x from (x, y), centred on y, between two shield tracks on the same metal.

    At each end a bar on the tie metal runs under the wire and joins both shields
    through cuts, so the wire can leave on its own metal. The wire is labelled net at
    both ends and the bars shield_net. Pass tie=None to leave the shields unjoined.
    """
    if min(width, shield) < MIN_WIDTH[metal]:
        raise ValueError(f"{metal} is at least {MIN_WIDTH[metal]} um wide")
    half = width / 2
    wire = cell.rect(metal, x, y - half, x + length, y + half)
    offset = half + space + shield / 2
    shields = [cell.rect(metal, x, y + side * offset - shield / 2, x + length, y + side * offset + shield / 2)
               for side in (-1, 1)]
    ties = []
    if tie is not None:
        below, above = sorted((METALS.index(tie), METALS.index(metal)))
        cut = CUTS[METALS[below]]
        bar = snap(max(shield, cut.size + 2 * max(cut.below, cut.above)))
        for end in (x + bar / 2, x + length - bar / 2):
            for track in shields:
                cell.via(end, track.center().y, METALS[below], METALS[above])
            ties.append(cell.rect(tie, end - bar / 2, shields[0].bottom, end + bar / 2, shields[1].top))
            if shield_net:
                cell.label(tie, shield_net, end, y)
    cell.label(metal, net, x + half / 2, y)
    cell.label(metal, net, x + length - half / 2, y)
    return ShieldedWire(wire, shields, ties)


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

def variable(name, default=None):
    """A value passed with 'klayout -rd name=value', which KLayout sets as a global of the script."""
    import __main__
    return getattr(__main__, name, default)


def read_sizes(path):
    """A sizes file as a dict. A missing file is an error."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"sizes file {path} not found")
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def write_gds(cell, path):
    """The cell's layout as GDS at path, which may be relative to the working folder."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    cell.layout.write(str(path), options)
    return path


def check_netlist(netlist, sizes):
    """A cell netlist must be the one rendered from the sizes file the script was given.

    The header names the sizes file as the render was given it. Both run from the
    project root, so the two paths are compared from the working folder.
    """
    netlist, sizes = Path(netlist), Path(sizes)
    if not netlist.is_file():
        raise FileNotFoundError(f"netlist {netlist} not found; render it from {sizes} first")
    lines = netlist.read_text(errors="replace").splitlines()
    first = lines[0] if lines else ""
    rendered = first.split("misa_swing.netlist", 1)[1].split() if "misa_swing.netlist" in first else []
    if not rendered or Path(rendered[0]).resolve() != sizes.resolve():
        raise RuntimeError(f"{netlist} was not rendered from {sizes} ({first.strip() or 'empty file'})")
    if netlist.stat().st_mtime < sizes.stat().st_mtime:
        raise RuntimeError(f"{netlist} is older than {sizes}; render it again")


def drawn_topology(sizes_path, part, layouts):
    """The topology of the driver or receiver in a sizes file, refused where it has no layout."""
    topology = read_sizes(sizes_path)[part].get("topology")
    if topology not in layouts:
        raise RuntimeError(f"{sizes_path} holds a {topology} {part}, which has no layout "
                           f"(drawn: {', '.join(layouts)})")
    return topology
