# ------------------------------------------------------------------------------
# drv_ddc.py    layout of the first link's DDC driver
# ------------------------------------------------------------------------------

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import common
import pya

sizes_path = common.variable("sizes", "design/sizes.toml")
gds_path   = common.variable("out", "build/gds/swing_drv.gds")

driver    = common.read_sizes(sizes_path)["driver"]
if driver.get("topology") != "ddc":
    raise RuntimeError(f"{sizes_path} holds a {driver.get('topology')} driver, "
                     f"and only the ddc driver has a layout")
length    = driver["l"]
stages    = [driver["pre1"], driver["pre2"]]
followers = driver["out"]
finger_up   = followers["wn"] / followers["ng_n"]
finger_down = followers["wp"] / followers["ng_p"]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The pre-driver has its NMOS below and its PMOS above a gate line at y = 0,
# under one vdd well. The followers share a column on the right with XMPD
# below the line, in its own well on the wire net, and XMNU above it, so that
# each follower drain lies next to its rail.

GAP          = 0.6    # active edge to the gate line
STAGE_SPACE  = 0.7    # between pre-driver stages
TAP_SPACE    = 0.35   # device active to a rail tap
ISLAND_SPACE = 0.5    # XMPD active to its ntap
SPLIT        = 0.3    # between the wire and rail Metal2 plates on a follower
WELL_MARGIN  = 0.31   # NW.c, as the PCells draw it
TAP_MARGIN   = 0.24   # NW.e, nBuLay and NWell past an ntap1
WELL_SPACE   = 1.8    # NW.b1
SUB_SPACE    = 0.24   # NW.f
NBL_TO_PTAP  = 0.5    # NBL.f
PSD_MARGIN   = 0.03   # pSD.c1, as the ptap1 draws it
NBL_SHRINK   = 1.495  # the deck's nBuLay from NWell: shrink 1.495, grow 0.495
NBL_INSET    = 1.0
NBULAY       = (32, 0)
PTAP_HEIGHT  = 0.6
NTAP_SIDE    = 1.0

VIA1     = common.CUTS["Metal1"]
PITCH    = VIA1.size + VIA1.space
pad_half = VIA1.size / 2 + VIA1.above

cell = common.Cell("swing_drv")


def cuts_across(span):
    """How many Via1 fit in one line over span, with the end enclosure on both sides."""
    return max(0, math.floor((span - 2 * VIA1.above + VIA1.space) / PITCH))


def via_column(strip, bottom, top):
    rows = cuts_across(top - bottom)
    if rows < 1:
        raise ValueError(f"no Via1 fits on the strip between y={bottom:.3f} and {top:.3f}")
    cell.via(strip.center().x, (bottom + top) / 2, "Metal1", "Metal2", 1, rows)


def rail_plate(mos, bottom, top, rail):
    plate = cell.rect("Metal2", mos.strips[0].center().x - pad_half, bottom, mos.strips[-1].center().x + pad_half, top)
    cell.via(plate.center().x, rail.center().y, "Metal1", "Metal2",
             cuts_across(plate.width()), cuts_across(rail.height()))
    return plate


# ------------------------------------------------------------------------------
# Pre-driver
# ------------------------------------------------------------------------------

pre_nmos, pre_pmos, inputs, outputs = [], [], [], []
x = 0.0
for stage in stages:
    finger_n = stage["wn"] / stage["ng_n"]
    nmos = cell.mos("nmos", stage["wn"], length, stage["ng_n"], x, -GAP - finger_n)
    pmos = cell.mos("pmos", stage["wp"], length, stage["ng_p"], x, GAP)
    gate = cell.gate_contact([nmos, pmos], nmos.strips[0].center().x, 0.0)
    drain = nmos.drain[0]
    output = cell.rect("Metal1", drain.left, nmos.box.top, drain.right, pmos.box.bottom)
    for mos in (nmos, pmos):
        if len(mos.drain) > 1:
            cell.strap(mos.drain, mos.box.center().y)
    pre_nmos.append(nmos)
    pre_pmos.append(pmos)
    inputs.append(gate)
    outputs.append(output)
    x = max(nmos.box.right, pmos.box.right) + STAGE_SPACE

# din_b
for output, gate in zip(outputs, inputs[1:]):
    cell.wire("Metal1", [(output.center().x, 0.0), (gate.center().x, 0.0)])

# vdd tap and well
pre_left  = min(mos.box.left for mos in pre_nmos + pre_pmos)
pre_right = max(mos.box.right for mos in pre_nmos + pre_pmos)
row_top = max([mos.box.top for mos in pre_pmos] + [GAP + finger_up])
vdd_tap = cell.tap("ntap1", pre_right - pre_left, NTAP_SIDE, pre_left, row_top + TAP_SPACE)
vdd_well = cell.rect("NWell", min(mos.well.left for mos in pre_pmos), GAP - WELL_MARGIN,
                     max(mos.well.right for mos in pre_pmos), vdd_tap.box.top + TAP_MARGIN)

# ------------------------------------------------------------------------------
# Followers
# ------------------------------------------------------------------------------

column = vdd_well.right + WELL_SPACE + WELL_MARGIN
pull_up   = cell.mos("nmos", followers["wn"], length, followers["ng_n"], column, GAP)
pull_down = cell.mos("pmos", followers["wp"], length, followers["ng_p"], column, -GAP - finger_down)

# Island well and tap
# The tap sits low, right of both followers, to keep its nBuLay 1 um (NBL.e)
# from the N+ active of XMNU above.
island_tap = cell.tap("ntap1", NTAP_SIDE, NTAP_SIDE,
                      max(pull_up.box.right, pull_down.box.right) + ISLAND_SPACE, pull_down.box.bottom)
island = cell.rect("NWell", pull_down.well.left, pull_down.well.bottom,
                   island_tap.box.right + TAP_MARGIN, pull_down.well.top)

# The deck grows nBuLay 1 um inside any NWell over 2.99 um across. On an island
# that tall, one drawn block over it and the tap avoids a notch (NBL.a).
if min(island.width(), island.height()) > 2 * NBL_SHRINK:
    cell.top.shapes(cell.layout.layer(*NBULAY)).insert(pya.DBox(
        island.left + NBL_INSET, min(island.bottom + NBL_INSET, island_tap.box.bottom - TAP_MARGIN),
        island_tap.box.right + TAP_MARGIN, max(island.top - NBL_INSET, island_tap.box.top + TAP_MARGIN)))

# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------

left, right = vdd_well.left, island.right
ptap_top = min(island.bottom - SUB_SPACE, island_tap.box.bottom - TAP_MARGIN - NBL_TO_PTAP,
               min(mos.box.bottom for mos in pre_nmos) - TAP_SPACE)
# The ptap stops its pSD enclosure short of both ends, so that the rails, the
# wells and the wire pad set the cell edges.
vss_tap = cell.tap("ptap1", right - left - 2 * PSD_MARGIN, PTAP_HEIGHT, left + PSD_MARGIN, ptap_top - PTAP_HEIGHT)
vss_rail = cell.rect("Metal1", left, vss_tap.box.bottom, right, vss_tap.box.top)
vdd_rail = cell.rect("Metal1", left, vdd_tap.box.bottom, right, vdd_tap.box.top)
vss_y, vdd_y = vss_rail.center().y, vdd_rail.center().y

# Sources to the rails
for mos in pre_nmos:
    for strip in mos.source:
        cell.extend("Metal1", strip, vss_y)
for mos in pre_pmos:
    for strip in mos.source:
        cell.extend("Metal1", strip, vdd_y)
for strip in pull_up.source:
    cell.extend("Metal1", strip, vdd_y)
for strip in pull_down.source:
    cell.extend("Metal1", strip, vss_y)

# ------------------------------------------------------------------------------
# Follower straps
# ------------------------------------------------------------------------------
# Each follower is split at half height. Its wire strips get a Via1 column in
# the half next to the gate line and its rail strips one in the other half,
# under two Metal2 plates. Both wire plates are one shape across the gap. The
# odd strips (Mos.drain) carry the wire and the even ones the rails.

up_middle, down_middle = pull_up.box.center().y, pull_down.box.center().y

# Via columns
for strip in pull_up.drain:
    via_column(strip, pull_up.box.bottom, up_middle - SPLIT / 2)
for strip in pull_down.drain:
    via_column(strip, down_middle + SPLIT / 2, pull_down.box.top)
for strip in pull_up.source:
    via_column(strip, up_middle + SPLIT / 2, pull_up.box.top)
for strip in pull_down.source:
    via_column(strip, pull_down.box.bottom, down_middle - SPLIT / 2)

# Wire plate and island tap
wire_left = min(strip.center().x for strip in pull_up.drain + pull_down.drain) - pad_half
wire_plate = cell.rect("Metal2", wire_left, down_middle + SPLIT / 2, island_tap.box.right, up_middle - SPLIT / 2)
cell.rect("Metal2", island_tap.metal.left, island_tap.metal.bottom, island_tap.metal.right, wire_plate.bottom)
tap_cuts = cuts_across(min(island_tap.metal.width(), island_tap.metal.height()))
cell.via(island_tap.metal.center().x, island_tap.metal.center().y, "Metal1", "Metal2", tap_cuts, tap_cuts)

# Rail plates
rail_plate(pull_up, up_middle + SPLIT / 2, vdd_rail.top, vdd_rail)
rail_plate(pull_down, vss_rail.bottom, down_middle - SPLIT / 2, vss_rail)

# ------------------------------------------------------------------------------
# Gate line
# ------------------------------------------------------------------------------
# One poly contact on every follower gate, joined on Metal1, to keep the gate
# resistance of the wide pair low.

gate_xs = [gate.center().x for gate in pull_up.gates + pull_down.gates]
gate_xs = sorted(set(round(value, 3) for value in gate_xs))
cell.gate_contact([pull_up, pull_down], gate_xs[0], 0.0)
for value in gate_xs[1:]:
    cell.poly_contact(value, 0.0)
half = common.M1_PAD / 2
cell.rect("Metal1", gate_xs[0] - half, -half, gate_xs[-1] + half, half)
cell.wire("Metal1", [(outputs[-1].center().x, 0.0), (gate_xs[0], 0.0)])

# ------------------------------------------------------------------------------
# Wire pad
# ------------------------------------------------------------------------------
# The wire leaves on Metal3 at the right edge, where the top cell abuts the
# long wire.

stack = cell.via(island_tap.box.center().x, 0.0, "Metal2", "Metal3", 2, 3)
wire_pad = cell.rect("Metal3", stack["Metal3"].left, stack["Metal3"].bottom, right, stack["Metal3"].top)

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

din_stub = cell.rect("Metal1", left, inputs[0].bottom, inputs[0].left, inputs[0].top)
cell.label("Metal1", "din", din_stub.center().x, 0.0, din_stub)
cell.label("Metal3", "wire", wire_pad.center().x, 0.0, wire_pad)
cell.label("Metal1", "vdd", left + 0.5, vdd_y, vdd_rail)
cell.label("Metal1", "vss", left + 0.5, vss_y, vss_rail)

print(common.write_gds(cell, gds_path))
