# ------------------------------------------------------------------------------
# swing_drv.py    layout of the low-swing driver
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import common

sizes_path   = common.variable("sizes", "design/sizes.toml")
netlist_path = common.variable("netlist", "cells/swing_drv.spice")
gds_path     = common.variable("out", "build/gds/swing_drv.gds")

topology = common.drawn_topology(sizes_path, "driver", ("ddc", "grd_kick"))

if topology == "ddc":
    import drv_ddc  # noqa: F401  draws and writes the cell on import
    raise SystemExit(0)

import rows

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# NMOS below the channel and PMOS above it, in columns that follow the signal
# from din at the left edge. The two devices of an inverter share a column,
# so its output crosses the channel straight. The clamp, the pull-down, the
# kick, the keeper and the hold stack sit at the right end, next to the wire
# pad, to keep the cell's own part of the wire short.

COLUMNS = [
    (["XMN1"],                          ["XMP1"]),
    (["XMNK1"],                         ["XMPK1"]),
    (["XMNK2"],                         ["XMPK2"]),
    (["XMNK3"],                         ["XMPK3"]),
    (["XMNC1"],                         ["XMPC1"]),
    (["XMNC2"],                         ["XMPC2"]),
    (["XMNC3"],                         ["XMPC3"]),
    (["XMNW1", "XMNW2"],                ["XMPW1", "XMPW2"]),
    (["XMNG1", "XMNG2"],                ["XMPG1", "XMPG2"]),
    (["XMNQS", "XMNQ2", "XMNQ1", "XMNQ0"], ["XMPKK"]),
    (["XMND"],                          ["XMPS", "XMPK"]),
    ([f"XMNH{index}" for index in range(10)], []),
]
WIRE_TRACK = 1.0

common.check_netlist(netlist_path, sizes_path)
ports, devices = rows.read_subckt(netlist_path, "swing_drv")
cell = common.Cell("swing_drv")
drawn = rows.draw(cell, devices, COLUMNS, ports, left_ports=["din"], right_ports=["wire"],
                  widths={"wire": WIRE_TRACK})
print(f"swing_drv: {drawn.box.width():.2f} x {drawn.box.height():.2f} um")
print(common.write_gds(cell, gds_path))
