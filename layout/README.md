# Layout scripts

The cells are drawn by KLayout Python scripts in this folder, one for each cell. Each script imports `common.py` from its own folder, places the kit's SG13_dev PCells and writes `build/gds/NAME.gds`. The sign-off flow reads that GDS against `cells/NAME.spice`.

## 1. Running a script

A script is run from the project root with the kit's KLayout folder on `KLAYOUT_PATH`, which loads the SG13_dev library:

```
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/swing_drv.py
signoff extract signoff/swing_link.toml swing_drv
```

A script finds the helpers and reads its `-rd name=value` settings as follows:

```python
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import common

cell = common.Cell("swing_drv")
length = float(common.variable("length", "2000"))
```

## 2. Helpers

Coordinates are in um and are snapped to the 5 nm grid. The helpers in `common.py` are listed in the table below.

| Helper | Draws or returns |
| --- | --- |
| `Cell(name)` | a layout with technology sg13g2 and one top cell |
| `cell.mos(kind, w, l, ng, x, y)` | an nmos or pmos with its active area's lower left corner at (x, y), as a `Mos` |
| `cell.tap(kind, w, l, x, y)` | a ptap1 or ntap1, w along x, as a `Tap` with its active area and Metal1 |
| `cell.gate_contact(devices, x, y)` | poly from every gate of the devices to one contact at (x, y), and its Metal1 pad |
| `cell.poly_contact(x, y)` | a single poly contact and its Metal1 pad |
| `cell.rect(layer, left, bottom, right, top)` | a rectangle on a drawing layer |
| `cell.extend(layer, box, y)` | a strip run on from its nearer end to the height y |
| `cell.wire(layer, points, width)` | a Manhattan path, minimum width by default |
| `cell.via(x, y, lower, upper, columns, rows)` | a cut stack with its pads, as {metal: pad} |
| `cell.strap(strips, y, metal)` | a via on every strip at height y and a bar across them on Metal2 by default |
| `cell.label(layer, text, x, y, pin)` | a net label on the metal's label layer (datatype 25), with an optional pin box |
| `shielded_wire(cell, x, y, length, metal, width, space, shield, tie)` | a wire between two shield tracks, with tie bars at both ends, as a `ShieldedWire` |
| `read_sizes(path)` | a sizes file as a dict, an error where the file is missing |
| `write_gds(cell, path)` | the GDS file at the given path, as `-rd out=` gives it |

A `Mos` gives `box` (active area), `strips` (source and drain Metal1 from left to right), `source` and `drain` (the even and odd strips), `gates` (poly) and `well`. Source and drain can be swapped freely, because LVS permutes them.

## 3. Drawing conventions

Every port is labelled on metal in the top cell. Magic and the kit's LVS deck both read text on the metal's datatype 25, and a pin box on datatype 2 is optional.

Each cell ties its own wells and substrate. A ptap1 under the vss rail taps the substrate, and one substrate net (vss) is used, because two nets that both tap the substrate are shorted. A PMOS whose body is not vdd sits in its own NWell with its own ntap1. The ntap1 always draws nBuLay, so such islands need the spacings in the table below.

| Rule | Spacing (um) | Between |
| --- | --- | --- |
| NW.b1 | 1.8 | NWell regions on different nets |
| NBL.c | 3.2 | nBuLay regions on different nets |
| NBL.d | 2.2 | nBuLay and NWell on different nets |
| NBL.e | 1.0 | nBuLay and an unrelated N+ active area |

An ntap1 needs sides of at least 0.78 um, and `tap` refuses smaller ones. The Metal1 of a tap starts 0.08 um inside its active area, so a rail rectangle is drawn over it before strips are run into it. A strip that ends inside the tap metal leaves a 10 nm step that fails M1.a.

The long wire is drawn on Metal3 between two shield tracks on the same metal. At each end a Metal2 bar under the wire joins both shields, so the wire leaves on Metal3 and the bars take the vss connection. The wire is labelled `wire` at both ends. Its resistance is extracted only when a device terminal lies at each end, so the wire is checked inside the top cell rather than alone.
