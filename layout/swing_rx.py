# ------------------------------------------------------------------------------
# swing_rx.py    layout of the receiver
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import common

sizes_path   = common.variable("sizes", "design/sizes.toml")
netlist_path = common.variable("netlist", "cells/swing_rx.spice")
gds_path     = common.variable("out", "build/gds/swing_rx.gds")

topology = common.drawn_topology(sizes_path, "receiver", ("inverter", "armed"))

if topology == "inverter":
    import rx_inverter  # noqa: F401  draws and writes the cell on import
    raise SystemExit(0)

import rows

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Each wire-side device shares a column with the pull-up and restore devices
# of its own latch node, and the two inverters that delay that node and gate
# its restore pair run beside it: XMNS and the delay from sb, then XMNC and
# the delay from rb. The delay nodes are driven by the smallest devices of the
# cell, and each fF of wire on them shifts the restore. The inverter of rb and
# the output stage come after them, and the gate of the arming signal comes
# last, beside the arming delay, so that rb and rbn stay short and only sb and
# dq run to it. The bias stack and its decoupling capacitor fill the right end
# of both rows, where only vb leaves them. sb and rb switch against each
# other, so their tracks are kept a row apart.

COLUMNS = [
    (["XMNS"],                    ["XMPWS", "XMPA1", "XMPA2"]),
    (["XMNXS1"],                  ["XMPXS1"]),
    (["XMNXS2"],                  ["XMPXS2"]),
    (["XMNC"],                    ["XMPWR", "XMPB1", "XMPB2"]),
    (["XMNXR1"],                  ["XMPXR1"]),
    (["XMNXR2"],                  ["XMPXR2"]),
    (["XMNI"],                    ["XMPI"]),
    (["XMNO"],                    ["XMPO"]),
    (["XMNF1", "XMNF2"],          ["XMPF1", "XMPF2"]),
    (["XMND1"],                   ["XMPD1"]),
    (["XMND2", "XMND3"],          ["XMPD2"]),
    ([r"XMNR\d+", r"XMCAP\d+"],   [r"XMPR\d+"]),
]
APART = [("sb", "rb")]
WIRE_TRACK = 1.0

common.check_netlist(netlist_path, sizes_path)
ports, devices = rows.read_subckt(netlist_path, "swing_rx")
cell = common.Cell("swing_rx")
drawn = rows.draw(cell, devices, COLUMNS, ports, left_ports=["wire_in"], labelled=["dout"],
                  widths={"wire_in": WIRE_TRACK}, apart=APART)
print(f"swing_rx: {drawn.box.width():.2f} x {drawn.box.height():.2f} um")
print(common.write_gds(cell, gds_path))
