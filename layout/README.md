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

## 4. Link floor plan

The top cell `swing_link` places swing_drv, the shielded wire and swing_rx in one row along x, with the wire at the height of both cells' wire pads. The wire runs 2 mm on Metal3 between two vss shields, and a vss strap and a vdd strap run the whole length on the same metal outside the shields. The tracks across the run, for the sizes in `design/sizes.toml`, are listed in the table below.

| Track | Net | Metal | Width (um) | Centre from the wire (um) |
| --- | --- | --- | --- | --- |
| vdd strap | vdd | Metal3 | 2.0 | +3.75 |
| upper shield | vss | Metal3 | 1.0 | +1.75 |
| wire | wire | Metal3 | 0.5 | 0 |
| lower shield | vss | Metal3 | 1.0 | -1.75 |
| vss strap | vss | Metal3 | 2.0 | -3.75 |

A strap lies 0.5 um beyond its shield, or the wide-line spacing of its metal where that is larger. At each end of the run a Metal2 tie bar under the wire joins both shields through Via2, and a Metal3 bridge over the tie bar joins the lower shield to the vss strap. The wire is labelled `wire` at both ends. Its resistance is extracted only when a device terminal lies at each end, so the wire is checked inside the top cell rather than alone.

Magic's extraction with the kit's rules counts fringe capacitance from the wire's edges down to a lower metal within its 8 um side halo, even where a shield lies between them. Straps on Metal2 made the wire about 5 % heavier and put 2.2 fF on vdd, while a strap on the wire's own metal beyond a shield adds nothing. Metal2 must therefore stay clear for 8 um on either side of the wire along the run, apart from the tie bars, and the script stops with an error where it finds any.

Each strap drops to the cells' Metal1 rails in the gaps between the run and the cells. Two Via2 cuts take the strap down to a Metal2 bar, which runs to the rail and meets it through Via1. The drops are on Metal2 to avoid the wire's Metal3 end stubs.

The wire drawn at each end, from the end of the run to the far edge of the cell's pad, must not exceed `end_um` in `design/sizes.toml`, because the wire model counts it at the run's R and C per um. The script prints both end lengths and stops with an error where one is longer. The results are listed in the table below, with the wire capacitance from `signoff extract`.

| Result | Value |
| --- | --- |
| wire end at swing_drv | 3.89 um |
| wire end at swing_rx (2.25 um of it the receiver's own pad) | 5.08 um |
| bounding box | 2024.5 x 9.5 um (19233 um2) |
| wire to vss, shields and substrate | 192.3 fF |
| wire to vdd (3.05 fF of it inside the cells) | 3.12 fF |
