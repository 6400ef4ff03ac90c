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

topology = common.read_sizes(sizes_path)["receiver"].get("topology")
LAYOUTS = ("inverter", "armed")
if topology not in LAYOUTS:
    raise RuntimeError(f"{sizes_path} holds a {topology} receiver, which has no layout "
                       f"(drawn: {', '.join(LAYOUTS)})")

if topology == "inverter":
    import rx_inverter  # noqa: F401  draws and writes the cell on import
    raise SystemExit(0)

import rows

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# The two wire-side devices sit at the left edge next to wire_in, then the
# latch, its restore windows and the output stage. The bias stack and its
# decoupling capacitor fill the right end of both rows, where only vb leaves
# them.

NMOS = ["XMNS", "XMNC", "XMNXS[123]", "XMNXR[123]", "XMNI", "XMNO", "XMNF[12]", "XMND[12]",
        r"XMNR\d+", r"XMCAP\d+"]
PMOS = ["XMPWS", "XMPWR", "XMPXS[123]", "XMPXR[123]", "XMPA[12]", "XMPB[12]", "XMPI", "XMPO",
        "XMPF[12]", "XMPD[12]", r"XMPR\d+"]
WIRE_TRACK = 1.0

common.check_netlist(netlist_path, sizes_path)
ports, devices = rows.read_subckt(netlist_path, "swing_rx")
cell = common.Cell("swing_rx")
drawn = rows.draw(cell, devices, NMOS, PMOS, ports, left_ports=["wire_in"], labelled=["dout"],
                  widths={"wire_in": WIRE_TRACK})
print(f"swing_rx: {drawn.box.width():.2f} x {drawn.box.height():.2f} um")
print(common.write_gds(cell, gds_path))
