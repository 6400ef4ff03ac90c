# ------------------------------------------------------------------------------
# swing_link.py    driver, shielded 2 mm wire and receiver
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import common
import pya

sizes    = common.read_sizes(common.variable("sizes", "design/sizes.toml"))
out      = common.variable("out", "build/gds/swing_link.gds")
drv_gds  = common.variable("drv", "build/gds/swing_drv.gds")
rx_gds   = common.variable("rx", "build/gds/swing_rx.gds")

wire   = sizes["wire"]
metal  = wire["metal"]
width  = wire["width_um"]
space  = wire["spacing_um"]
length = wire["length_um"]
shield = wire["shield_width_um"]
end_um = wire["end_um"]

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# The driver, the wire and the receiver lie in one row along x, with the wire
# at the height of both cells' wire pads. The shields carry vss. A vss strap
# below them and a vdd strap above them run the whole length on the wire's
# own metal, where the shields screen them from the wire. Both straps drop to
# the cells' Metal1 rails on the metal below in the gaps at the ends.
#
# Magic counts fringe from the wire's edges down to any lower metal within its
# side halo, even past a shield, so the metal below is kept clear of the run
# for HALO on either side, apart from the tie bars.

STRAP_METAL  = metal
DROP_METAL   = common.METALS[common.METALS.index(metal) - 1]
STRAP_WIDTH  = 2.0
STRAP_SPACE  = max(0.5, common.WIDE_SPACE[metal])    # strap to shield
STRAP_CUTS   = 2      # rows of cuts from a strap to its drop
DROP_WIDTH   = 0.6    # strap to rail connections
DROP_PITCH   = 1.2
END_GAP      = 0.5    # cell edge or tie bar to the nearest drop
RAIL_OVERLAP = 0.5    # rail extension into a cell's own rail
EDGE         = 0.5    # most a wire pad may lie inside its cell's edge
HALO         = 8.0    # Magic's sidehalo in the kit's rules

cell = common.Cell("swing_link")


def load(path, name):
    """A cell of a GDS file, copied with its subcells into the top layout."""
    source = pya.Layout()
    source.read(str(path))
    if not source.has_cell(name):
        raise RuntimeError(f"{path} has no cell {name}")
    target = cell.layout.create_cell(name)
    target.copy_tree(source.cell(name))
    return target


def ports(child):
    """{label: (metal, box)} of a cell's own labels, with the largest own shape under each."""
    found = {}
    for name in common.METALS:
        number, _ = common.LAYERS[name]
        labels = child.layout().find_layer(number, common.LABEL)
        drawing = child.layout().find_layer(number, 0)
        if labels is None or drawing is None:
            continue
        for text in child.shapes(labels).each():
            if not text.is_text():
                continue
            point = pya.DPoint(text.dtext.x, text.dtext.y)
            under = [shape.dbbox() for shape in child.shapes(drawing).each() if shape.dbbox().contains(point)]
            if under:
                found[text.dtext.string] = (name, max(under, key=lambda box: box.area()))
    return found


def place(child, x, y):
    move = pya.DTrans(common.snap(x), common.snap(y))
    cell.top.insert(pya.DCellInstArray(child.cell_index(), move))
    return {name: (layer, move * box) for name, (layer, box) in ports(child).items()}


def need(pins, name, cell_name):
    if name not in pins:
        raise RuntimeError(f"{cell_name} has no label {name} on a metal shape")
    return pins[name]


def join_pad(layer, pad, x, y):
    """The wire from its end at (x, y) onto a cell's pad."""
    cx = pad.center().x
    if layer != metal:
        cell.via(cx, pad.center().y, *sorted((layer, metal), key=common.METALS.index))
    half = width / 2
    cell.rect(metal, min(x, cx), y - half, max(x, cx), y + half)


def drop(x, strap, rail_layer, rail):
    """A bar on the drop metal from a strap down or up to a cell's rail at x, and the rail run on to it."""
    y = rail.center().y
    half = DROP_WIDTH / 2
    cell.via(x, strap.center().y, DROP_METAL, STRAP_METAL, rows=STRAP_CUTS)
    cell.rect(DROP_METAL, x - half, min(y - half, strap.bottom), x + half, max(y + half, strap.top))
    if rail_layer != DROP_METAL:
        cell.via(x, y, *sorted((rail_layer, DROP_METAL), key=common.METALS.index))
    if x > rail.right:
        cell.rect(rail_layer, rail.right - RAIL_OVERLAP, rail.bottom, x + half, rail.top)
    else:
        cell.rect(rail_layer, x - half, rail.bottom, rail.left + RAIL_OVERLAP, rail.top)


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

driver = load(drv_gds, "swing_drv")
receiver = load(rx_gds, "swing_rx")

drv = place(driver, 0.0, 0.0)
drv_right = driver.dbbox().right
wire_pad_layer, wire_pad = need(drv, "wire", "swing_drv")
wire_y = common.snap(wire_pad.center().y)
if wire_pad.right < drv_right - EDGE:
    raise RuntimeError(f"the wire pad of swing_drv ends {drv_right - wire_pad.right:.2f} um short of its right edge")

near_vdd_x = common.snap(drv_right + END_GAP + DROP_WIDTH / 2)
near_vss_x = common.snap(near_vdd_x + DROP_PITCH)
start = common.snap(near_vss_x + DROP_WIDTH / 2 + END_GAP)
end = start + length
far_vss_x = common.snap(end + END_GAP + DROP_WIDTH / 2)
far_vdd_x = common.snap(far_vss_x + DROP_PITCH)
rx_left = common.snap(far_vdd_x + DROP_WIDTH / 2 + END_GAP)

_, rx_wire_in = need(ports(receiver), "wire_in", "swing_rx")
if rx_wire_in.left > receiver.dbbox().left + EDGE:
    raise RuntimeError(f"the wire_in pad of swing_rx starts {rx_wire_in.left - receiver.dbbox().left:.2f} um inside its left edge")
rx = place(receiver, rx_left - receiver.dbbox().left, wire_y - rx_wire_in.center().y)

# ------------------------------------------------------------------------------
# Wire
# ------------------------------------------------------------------------------

line = common.shielded_wire(cell, start, wire_y, length=length, metal=metal, width=width, space=space,
                            shield=shield, tie=DROP_METAL)
join_pad(wire_pad_layer, wire_pad, start, wire_y)
rx_pad_layer, rx_pad = need(rx, "wire_in", "swing_rx")
join_pad(rx_pad_layer, rx_pad, end, wire_y)

# ------------------------------------------------------------------------------
# Supply straps
# ------------------------------------------------------------------------------
# The lower shield is bridged to the vss strap over each tie bar. The shields
# and the strap then form one ring.

low, high = line.shields[0].bottom, line.shields[1].top
vss_strap = cell.rect(STRAP_METAL, near_vss_x - DROP_WIDTH / 2, low - STRAP_SPACE - STRAP_WIDTH,
                      far_vss_x + DROP_WIDTH / 2, low - STRAP_SPACE)
vdd_strap = cell.rect(STRAP_METAL, near_vdd_x - DROP_WIDTH / 2, high + STRAP_SPACE,
                      far_vdd_x + DROP_WIDTH / 2, high + STRAP_SPACE + STRAP_WIDTH)
for tie in line.ties:
    cell.rect(STRAP_METAL, tie.left, vss_strap.top, tie.right, low)

drop(near_vdd_x, vdd_strap, *need(drv, "vdd", "swing_drv"))
drop(near_vss_x, vss_strap, *need(drv, "vss", "swing_drv"))
drop(far_vss_x, vss_strap, *need(rx, "vss", "swing_rx"))
drop(far_vdd_x, vdd_strap, *need(rx, "vdd", "swing_rx"))

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# Only the top cell's labels are read in sign-off, so the ports are labelled
# again here on the cells' own pads.

din_layer, din_pad = need(drv, "din", "swing_drv")
dout_layer, dout_pad = need(rx, "dout", "swing_rx")
cell.label(din_layer, "din", din_pad.center().x, din_pad.center().y)
cell.label(dout_layer, "dout", dout_pad.center().x, dout_pad.center().y)
cell.label(STRAP_METAL, "vdd", near_vdd_x, vdd_strap.center().y)
cell.label(STRAP_METAL, "vss", near_vss_x, vss_strap.center().y)

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

# End lengths
# The wire model counts each end at the run's R and C per um and allows end_um
# for it. An end is measured from the run's end to the far edge of the pad.

ends = {"swing_drv": start - wire_pad.left, "swing_rx": rx_pad.right - end}
for name, stub in ends.items():
    print(f"wire end at {name}: {stub:.3f} um (end_um {end_um:g})")
for name, stub in ends.items():
    if stub > end_um + common.GRID / 2:
        raise RuntimeError(f"the wire end at {name} is {stub:.3f} um long, over end_um = {end_um:g} um")

# Metal below the run

band = pya.DBox(start, line.wire.bottom - HALO, end, line.wire.top + HALO)
below = pya.Region(cell.top.begin_shapes_rec(cell.layer(DROP_METAL)))
below &= pya.Region(band.to_itype(cell.layout.dbu))
for tie in line.ties:
    below -= pya.Region(tie.to_itype(cell.layout.dbu))
if not below.is_empty():
    found = below.bbox().to_dtype(cell.layout.dbu)
    raise RuntimeError(f"{DROP_METAL} within {HALO:g} um of the wire along its run, at {found}")

print(common.write_gds(cell, out))
