# ------------------------------------------------------------------------------
# rx_inverter.py    layout of the two-inverter receiver
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import common

sizes = common.read_sizes(common.variable("sizes", "design/sizes.toml"))
out   = common.variable("out", "build/gds/swing_rx.gds")

receiver   = sizes["receiver"]
if receiver.get("topology") != "inverter":
    raise RuntimeError(f"{common.variable('sizes', 'design/sizes.toml')} holds a {receiver.get('topology')} "
                       f"receiver, and only the inverter receiver has a layout")
length     = receiver["l"]
stages     = [receiver["input"], receiver["output"]]
wire_width = sizes["wire"]["width_um"]

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Rows from the bottom: vss rail on its ptap1, NMOS, gate contacts, PMOS, vdd
# rail on its ntap1. wire_in enters on Metal3 at the left edge at the height of
# the gate contacts, and dout leaves on Metal2 at the right edge.

FIRST_X     = 2.0    # left edge of the first stage's active area
STAGE_GAP   = 1.0    # active to active between stages
ROW_GAP     = 0.7    # active edge to the gate contact row
TAP_GAP     = 0.5    # ptap1 to NMOS, PMOS to ntap1
PTAP_HEIGHT = 0.5
NTAP_HEIGHT = 1.0
VSS_RAIL    = 0.3
VDD_RAIL    = 0.7
WELL_SIDE   = 0.3    # NWell past the ntap1 at its sides
WELL_MARGIN = 0.31   # NW.c, as the PCells draw it
TAP_MARGIN  = 0.24   # nBuLay past an ntap1
DOUT_SPACE  = 1.5    # last stage to the right edge
PAD_SIDE    = 0.5    # least side of the wire_in and dout pads

nmos_height = max(common.microns(stage["wn"]) / stage["ng_n"] for stage in stages)
pmos_height = max(common.microns(stage["wp"]) / stage["ng_p"] for stage in stages)
gate_y = common.snap(nmos_height + ROW_GAP)
pmos_y = common.snap(gate_y + ROW_GAP)

cell = common.Cell("swing_rx")

# ------------------------------------------------------------------------------
# Inverters
# ------------------------------------------------------------------------------

inverters = []
x = FIRST_X
for stage in stages:
    nmos = cell.mos("nmos", stage["wn"], length, stage["ng_n"], x, 0.0)
    pmos = cell.mos("pmos", stage["wp"], length, stage["ng_p"], x, pmos_y)
    # gate contact over the active's left edge, clear of the output's Metal2
    gate = cell.gate_contact([nmos, pmos], x, gate_y)
    inverters.append((nmos, pmos, gate))
    x = max(nmos.box.right, pmos.box.right) + STAGE_GAP
devices_right = x - STAGE_GAP

# ------------------------------------------------------------------------------
# Taps, rails and well
# ------------------------------------------------------------------------------

right = common.snap(devices_right + DOUT_SPACE)

ptap = cell.tap("ptap1", common.size(right), common.size(PTAP_HEIGHT), 0.0, -TAP_GAP - PTAP_HEIGHT)
vss_y = ptap.metal.center().y
cell.rect("Metal1", 0.0, vss_y - VSS_RAIL / 2, right, vss_y + VSS_RAIL / 2)

ntap_left = FIRST_X - WELL_SIDE
ntap_width = common.snap(devices_right + WELL_SIDE - ntap_left)
ntap_y = common.snap(pmos_y + pmos_height + TAP_GAP)
ntap = cell.tap("ntap1", common.size(ntap_width), common.size(NTAP_HEIGHT), ntap_left, ntap_y)
vdd_y = ntap.metal.center().y
cell.rect("Metal1", 0.0, vdd_y - VDD_RAIL / 2, right, vdd_y + VDD_RAIL / 2)

cell.rect("NWell", ntap.box.left - WELL_SIDE, pmos_y - WELL_MARGIN, ntap.box.right + WELL_SIDE,
          ntap.box.top + TAP_MARGIN)

# ------------------------------------------------------------------------------
# Sources to the rails, drains to the stage output
# ------------------------------------------------------------------------------

outputs = []
for nmos, pmos, gate in inverters:
    for strip in nmos.source:
        cell.extend("Metal1", strip, vss_y)
    for strip in pmos.source:
        cell.extend("Metal1", strip, vdd_y)

    nmos_middle, pmos_middle = nmos.box.center().y, pmos.box.center().y
    cell.strap(nmos.drain, nmos_middle)
    cell.strap(pmos.drain, pmos_middle)
    nmos_x, pmos_x = nmos.drain[0].center().x, pmos.drain[0].center().x
    points = [(nmos_x, nmos_middle), (nmos_x, pmos_middle)]
    if pmos_x != nmos_x:
        points.append((pmos_x, pmos_middle))
    cell.wire("Metal2", points)
    outputs.append(nmos_x)

# ------------------------------------------------------------------------------
# Signal routing
# ------------------------------------------------------------------------------

first_gate, second_gate = inverters[0][2], inverters[1][2]

# wire_in pad to the first gate
pad_half = max(wire_width, PAD_SIDE) / 2
cell.via(first_gate.center().x, gate_y, "Metal1", "Metal3")
wire_in = cell.rect("Metal3", 0.0, gate_y - pad_half, first_gate.center().x + pad_half, gate_y + pad_half)

# sense to the second gate
cell.via(second_gate.center().x, gate_y, "Metal1", "Metal2")
cell.wire("Metal2", [(outputs[0], gate_y), (second_gate.center().x, gate_y)])

# dout to the right edge
dout = cell.rect("Metal2", right - PAD_SIDE, gate_y - PAD_SIDE / 2, right, gate_y + PAD_SIDE / 2)
cell.wire("Metal2", [(outputs[1], gate_y), (dout.center().x, gate_y)])

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

cell.label("Metal3", "wire_in", wire_in.left + pad_half, gate_y)
cell.label("Metal2", "dout", dout.center().x, gate_y)
cell.label("Metal2", "sense", (outputs[0] + second_gate.center().x) / 2, gate_y)
cell.label("Metal1", "vdd", FIRST_X / 4, vdd_y)
cell.label("Metal1", "vss", FIRST_X / 4, vss_y)

print(common.write_gds(cell, out))
