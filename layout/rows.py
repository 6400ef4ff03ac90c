# ------------------------------------------------------------------------------
# rows.py    two device rows around one routing channel
# ------------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

import pya

import common

RAILS = {"nmos": "vss", "pmos": "vdd"}

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------
# Distances along y are counted from a device's active edge, positive towards
# the channel. The gate contact sits beside the last strip, one level in, and
# each inward signal has a level of its own, so the via stacks of a PMOS never
# meet at one height.

GATE_LEVEL   = 0.45   # active edge to the gate contact
LEVEL_PITCH  = 0.6    # between terminal levels
CONTACT_SIDE = 1.0    # last strip to the gate contact
DEVICE_GAP   = 0.8    # gate contact pad to the next active
OUTER_BAR    = 0.55   # outer active edge to an outward source bar
RAIL_GAP     = 1.0    # deepest active edge to the rail's inner edge
PTAP_HEIGHT  = 0.6
NTAP_HEIGHT  = 1.0
CHANNEL_GAP  = 0.3    # last terminal level to the first track
TRACK_SPACE  = 0.3    # between tracks, over the Metal3 wide-line space
PAD_SPACE    = 0.21   # between via pads on one track
WELL_MARGIN  = 0.31   # NW.c
TAP_MARGIN   = 0.24   # NW.e
NBL_INSET    = 1.0
NBULAY       = (32, 0)
PORT_WIDTH   = 1.5    # pad of a port at a cell edge
PORT_GAP     = 0.6    # last riser to a port pad
RISER_METAL  = {"nmos": "Metal2", "pmos": "Metal4"}
TRACK_METAL  = "Metal3"
VIA_HALF     = common.CUTS["Metal1"].size / 2 + common.CUTS["Metal1"].above


class LayoutError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    ng: int


MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


def read_subckt(path, name):
    """The ports and MOS devices of one subcircuit of a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"netlist {path} not found")
    ports, devices, inside = None, [], False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            break
        if not words[0].upper().startswith("X") or len(words) < 6 or words[5] not in MODELS:
            raise LayoutError(f"{path}:{number}: not a sg13_lv MOS instance: {line.strip()}")
        values = dict(re.fullmatch(r"(\w+)=(\S+)", word).groups() for word in words[6:])
        devices.append(Device(words[0], MODELS[words[5]], *words[1:5],
                              common.microns(values["w"]), common.microns(values["l"]),
                              int(values.get("ng", 1))))
    if ports is None:
        raise LayoutError(f"{path} has no subcircuit {name}")
    if not devices:
        raise LayoutError(f"subcircuit {name} in {path} has no devices")
    return ports, devices


def arranged(devices, columns):
    """The devices of each column of the floor plan, as (nmos, pmos) lists, by name patterns."""
    rest, found = list(devices), []
    for column in columns:
        pair = []
        for kind, patterns in zip(("nmos", "pmos"), column):
            chosen = []
            for pattern in patterns:
                matched = [device for device in rest if re.fullmatch(pattern, device.name)]
                if not matched:
                    raise LayoutError(f"no device left matches the floor plan's {pattern}")
                wrong = [device.name for device in matched if device.kind != kind]
                if wrong:
                    raise LayoutError(f"{', '.join(wrong)} placed in the {kind} row of a column")
                chosen += matched
                rest = [device for device in rest if device not in matched]
            pair.append(chosen)
        found.append(tuple(pair))
    if rest:
        raise LayoutError(f"the floor plan places no {', '.join(device.name for device in rest)}")
    return found


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Riser:
    net: str
    x: float
    y: float          # the terminal's height
    kind: str         # the row it leaves


class Row:
    """Devices of one kind side by side, their channel-side active edges on one line.

    direction is +1 where the channel lies above. Each device reaches from the
    line away from the channel, so signal risers stay short and the long runs
    are the rail strips of the smaller devices.
    """

    def __init__(self, cell, kind, devices, edge, direction, x=0.0, starts=None):
        self.cell, self.kind, self.direction = cell, kind, direction
        self.edge = edge                  # y of every active's channel-side edge
        self.rail_net = RAILS[kind]
        self.risers, self.placed, self.depth = [], [], 0.0
        self.reach = max(device.w / device.ng for device in devices)
        self.widths = {}
        self.left = x
        for device in devices:
            if device.kind != kind:
                raise LayoutError(f"{device.name} is a {device.kind}, in the {kind} row")
            if device.body != self.rail_net:
                raise LayoutError(f"{device.name} has its body on {device.body}; only {self.rail_net} is drawn")
            x = max(x, (starts or {}).get(device.name, x))
            end = self.draw(device, x)
            self.widths[device.name] = end - x
            x = end
        self.right = x - DEVICE_GAP

    def at(self, offset):
        return self.edge + self.direction * offset

    def draw(self, device, x):
        cell = self.cell
        finger = device.w / device.ng
        bottom = self.edge - finger if self.direction > 0 else self.edge
        mos = cell.mos(device.kind, device.w, device.l, device.ng, x, bottom)

        # gate
        gate_x = mos.strips[-1].center().x + CONTACT_SIDE
        gate_y = self.at(GATE_LEVEL)
        pad = cell.gate_contact(mos, gate_x, gate_y)
        if device.gate == self.rail_net:
            cell.rect("Metal1", gate_x - 0.08, min(gate_y, self.rail_reach), gate_x + 0.08,
                      max(gate_y, self.rail_reach))
        else:
            self.risers.append(Riser(device.gate, gate_x, gate_y, self.kind))

        # sources and drains
        groups = {"source": mos.source, "drain": mos.drain}
        nets = {"source": device.source, "drain": device.drain}
        inward = [side for side in ("drain", "source") if nets[side] != self.rail_net]
        outward_bar = None
        if len(inward) == 2 and (len(groups["source"]) > 1 or nets["source"] == nets["drain"]):
            inward, outward_bar = ["drain"], "source"
        level = GATE_LEVEL
        for side in ("source", "drain"):
            strips = groups[side]
            if nets[side] == self.rail_net:
                for strip in strips:
                    cell.extend("Metal1", strip, self.rail_reach)
            elif side == outward_bar:
                y = self.at(-finger - OUTER_BAR)
                for strip in strips:
                    cell.extend("Metal1", strip, y)
                self.bar(strips, y)
                self.risers.append(Riser(nets[side], strips[0].center().x, y, self.kind))
        for side in inward:
            level += LEVEL_PITCH
            y = self.at(level)
            strips = groups[side]
            for strip in strips:
                cell.extend("Metal1", strip, y)
            self.bar(strips, y)
            strip = strips[0] if side == "source" else strips[-1]
            self.risers.append(Riser(nets[side], strip.center().x, y, self.kind))
        self.depth = max(self.depth, level)
        self.placed.append((device, mos))
        return pad.right + DEVICE_GAP

    def bar(self, strips, y):
        if len(strips) > 1:
            self.cell.rect("Metal1", strips[0].center().x - VIA_HALF, y - VIA_HALF,
                           strips[-1].center().x + VIA_HALF, y + VIA_HALF)
        else:
            strip = strips[0]
            self.cell.rect("Metal1", strip.left, y - VIA_HALF, strip.right, y + VIA_HALF)

    @property
    def rail_inner(self):
        return self.at(-self.reach - RAIL_GAP)

    @property
    def rail_reach(self):
        return self.at(-self.reach - RAIL_GAP - 0.1)

    @property
    def rail_centre(self):
        return self.at(-self.reach - RAIL_GAP - (PTAP_HEIGHT if self.kind == "nmos" else NTAP_HEIGHT) / 2)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Track:
    net: str
    left: float
    right: float
    row: int = 0
    width: float = common.MIN_WIDTH[TRACK_METAL]


@dataclasses.dataclass
class Drawn:
    ports: dict        # net to its labelled pad
    rails: dict        # net to its Metal1 rail
    box: pya.DBox
    tracks: dict
    devices: dict      # instance name to its placed Mos


def draw(cell, devices, columns, ports, left_ports=(), right_ports=(), widths=None, labelled=(), apart=()):
    """Both rows, the channel between them, the rails, the taps and the port pads.

    columns lists (nmos, pmos) name patterns. The devices of one column start
    at one x, so an inverter's pair faces itself across the channel.
    """
    widths = widths or {}
    if len(left_ports) > 1 or len(right_ports) > 1:
        raise LayoutError("one port pad on each side at most")
    pairs = arranged(devices, columns)
    nmos = [device for pair in pairs for device in pair[0]]
    pmos = [device for pair in pairs for device in pair[1]]

    # Both rows are drawn once in scratch cells for their device widths, and
    # the PMOS row so that the channel can be sized from its risers.
    sizes = {**Row(common.Cell(cell.name + "_widths"), "nmos", nmos, 0.0, +1).widths,
             **Row(common.Cell(cell.name + "_widths"), "pmos", pmos, 0.0, -1).widths}
    starts, cursor = {}, {"nmos": 0.0, "pmos": 0.0}
    for pair in pairs:
        x = max(cursor.values())
        for kind, members in zip(("nmos", "pmos"), pair):
            position = x
            for device in members:
                starts[device.name] = position
                position += sizes[device.name]
            cursor[kind] = position if members else cursor[kind]
    lower = Row(cell, "nmos", nmos, 0.0, +1, starts=starts)
    scratch = Row(common.Cell(cell.name + "_scratch"), "pmos", pmos, 0.0, -1, starts=starts)
    right = max(lower.right, scratch.right)
    rail_risers = [Riser(net, 0.0, 0.0, row.kind)
                   for net, row in (("vss", lower), ("vdd", scratch))
                   if any(riser.net == net for riser in lower.risers + scratch.risers)]
    for riser in rail_risers:
        riser.x = right + DEVICE_GAP
        right = riser.x + VIA_HALF
    tracks = assign(lower.risers + scratch.risers + rail_risers, widths, left_ports, right_ports, apart)
    rows = max(track.row for track in tracks.values()) + 1
    heights = row_heights(tracks, rows)
    channel_bottom = lower.edge + lower.depth + CHANNEL_GAP
    track_y = [channel_bottom + sum(heights[:index]) + heights[index] / 2 for index in range(rows)]
    channel_top = channel_bottom + sum(heights)
    upper = Row(cell, "pmos", pmos, channel_top + CHANNEL_GAP + scratch.depth, -1, starts=starts)
    risers = lower.risers + upper.risers
    for riser in rail_risers:
        row = lower if riser.kind == "nmos" else upper
        riser.y = row.rail_centre
        risers.append(riser)

    # cell edges
    left = min([lower.left, upper.left] + [riser.x for riser in risers])
    edge_left = left - VIA_HALF - (PORT_GAP + PORT_WIDTH if left_ports else 0.0)
    edge_right = right + (PORT_GAP + PORT_WIDTH if right_ports else 0.0)
    for net in left_ports:
        tracks[net].left = edge_left
    for net in right_ports:
        tracks[net].right = edge_right

    # risers
    for riser in risers:
        y = track_y[tracks[riser.net].row]
        metal = RISER_METAL[riser.kind]
        cell.via(riser.x, riser.y, "Metal1", metal)
        cell.via(riser.x, y, *sorted((metal, TRACK_METAL), key=common.METALS.index))
        half = common.MIN_WIDTH[metal] / 2
        cell.rect(metal, riser.x - half, min(riser.y, y), riser.x + half, max(riser.y, y))

    # tracks
    for track in tracks.values():
        y = track_y[track.row]
        cell.rect(TRACK_METAL, track.left, y - track.width / 2, track.right, y + track.width / 2)

    # rails, taps and the well over the PMOS row
    rails = {
        "vss": rail(cell, "ptap1", edge_left, edge_right, lower.rail_inner - PTAP_HEIGHT, PTAP_HEIGHT),
        "vdd": rail(cell, "ntap1", edge_left + TAP_MARGIN, edge_right - TAP_MARGIN, upper.rail_inner, NTAP_HEIGHT),
    }
    wells = [mos.well for _, mos in upper.placed if mos.well is not None]
    well = cell.rect("NWell", edge_left, min(box.bottom for box in wells), edge_right,
                     rails["vdd"].top + TAP_MARGIN)

    # The deck grows nBuLay 1 um inside any NWell over 2.99 um across. One
    # drawn block over the well and its tap avoids a notch against the tap's
    # own nBuLay (NBL.a).
    if min(well.width(), well.height()) > 2 * 1.495:
        cell.top.shapes(cell.layout.layer(*NBULAY)).insert(pya.DBox(
            well.left, well.bottom + NBL_INSET, well.right, well.top))

    # ports
    pads = {}
    for net, side in [(net, "left") for net in left_ports] + [(net, "right") for net in right_ports]:
        y = track_y[tracks[net].row]
        half = max(tracks[net].width, 0.5) / 2 + 0.3
        start = edge_left if side == "left" else edge_right - PORT_WIDTH
        pad = cell.rect(TRACK_METAL, start, y - half, start + PORT_WIDTH, y + half)
        cell.label(TRACK_METAL, net, pad.center().x, pad.top - 0.15, pad)
        pads[net] = pad
    for net in labelled:
        track = tracks[net]
        y = track_y[track.row]
        box = pya.DBox(track.left, y - track.width / 2, track.right, y + track.width / 2)
        cell.label(TRACK_METAL, net, track.left + VIA_HALF, y, box)
        pads[net] = box
    for net, box in rails.items():
        cell.label("Metal1", net, box.left + 0.5, box.center().y, box)
    missing = [net for net in ports if net not in pads and net not in rails]
    if missing:
        raise LayoutError(f"ports {', '.join(missing)} have no pad")
    placed = {device.name: mos for row in (lower, upper) for device, mos in row.placed}
    return Drawn(pads, rails, pya.DBox(edge_left, rails["vss"].bottom, edge_right, well.top), tracks, placed)


def rail(cell, kind, left, right, bottom, height):
    margin = 0.03 if kind == "ptap1" else 0.0
    tap = cell.tap(kind, right - left - 2 * margin, height, left + margin, bottom)
    return cell.rect("Metal1", left, tap.box.bottom, right, tap.box.top)


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

def assign(risers, widths, left_ports, right_ports, apart=()):
    """Each net's track and its row, left-edge first, ports first.

    Nets paired in apart never take neighbouring rows where their spans overlap,
    so an empty row lies between two latch nodes that switch against each other.
    """
    spans = {}
    for riser in risers:
        low, high = spans.get(riser.net, (riser.x, riser.x))
        spans[riser.net] = (min(low, riser.x), max(high, riser.x))
    tracks = {net: Track(net, low - VIA_HALF, high + VIA_HALF, width=widths.get(net, common.MIN_WIDTH[TRACK_METAL]))
              for net, (low, high) in spans.items()}
    partners = {}
    for first, second in apart:
        partners.setdefault(first, set()).add(second)
        partners.setdefault(second, set()).add(first)
    edge = set(left_ports) | set(right_ports)
    rows = []

    def fits(track, row):
        if any(left - PAD_SPACE < track.right and track.left < right + PAD_SPACE for left, right, _ in rows[row]):
            return False
        for near in (row - 1, row + 1):
            if 0 <= near < len(rows) and any(net in partners.get(track.net, ()) and left < track.right
                                             and track.left < right for left, right, net in rows[near]):
                return False
        return True

    # A port's track runs on to its edge, so it is packed as reaching it.
    for net in left_ports:
        tracks[net].left = -float("inf")
    for net in right_ports:
        tracks[net].right = float("inf")

    for track in sorted(tracks.values(), key=lambda track: (track.net not in edge, track.left, track.net)):
        choices = [row for row in range(len(rows)) if fits(track, row)]
        while not choices:
            rows.append([])
            choices = [len(rows) - 1] if fits(track, len(rows) - 1) else []
        track.row = choices[0]
        rows[track.row].append((track.left, track.right, track.net))
    return tracks


def row_heights(tracks, rows):
    heights = [2 * VIA_HALF] * rows
    for track in tracks.values():
        heights[track.row] = max(heights[track.row], track.width)
    return [height + TRACK_SPACE for height in heights]
