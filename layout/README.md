# Layout scripts

The cells are drawn by KLayout Python scripts in this folder, one for each cell. Each script imports `common.py` from its own folder, places the kit's SG13_dev PCells and writes `build/gds/NAME.gds`. The sign-off flow reads that GDS against `cells/NAME.spice`.

The link of `design/sizes.toml` has the grd_kick driver and the armed receiver. Both are drawn by `rows.py` from the cell netlist, as two device rows around a Metal3 routing channel. `swing_drv.py` and `swing_rx.py` choose the layout from the topology in the sizes file. The first link's DDC driver and inverter receiver are drawn by `drv_ddc.py` and `rx_inverter.py`, and any other topology is refused before anything is drawn. `swing_link.py` places both cells with the shielded 2 mm run between them.

## 1. Running a script

`make layout` draws all three cells. A script can also be run by hand from the project root, with the kit's KLayout folder on `KLAYOUT_PATH`, which loads the SG13_dev library:

```
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/swing_drv.py \
    -rd sizes=design/sizes.toml -rd netlist=cells/swing_drv.spice -rd out=build/gds/swing_drv.gds
signoff extract signoff/swing_link.toml
```

The settings below are read with `common.variable`. Each has the default shown.

| Setting   | Default                        | Read by |
| --------- | ------------------------------ | ------- |
| `sizes`   | `design/sizes.toml`            | every script |
| `netlist` | `cells/NAME.spice`             | `swing_drv.py`, `swing_rx.py` |
| `out`     | `build/gds/NAME.gds`           | every script |
| `drv`     | `build/gds/swing_drv.gds`      | `swing_link.py` |
| `rx`      | `build/gds/swing_rx.gds`       | `swing_link.py` |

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
| `variable(name, default)` | a `-rd name=value` setting |
| `read_sizes(path)` | a sizes file as a dict, an error where the file is missing |
| `check_netlist(netlist, sizes)` | an error unless the netlist was rendered from the sizes file (section 5) |
| `write_gds(cell, path)` | the GDS file at the given path, as `-rd out=` gives it |

A `Mos` gives `box` (active area), `strips` (source and drain Metal1 from left to right), `source` and `drain` (the even and odd strips), `gates` (poly) and `well`. Source and drain can be swapped freely, because LVS permutes them.

## 3. Drawing conventions

Every port is labelled on metal in the top cell. Magic and the kit's LVS deck both read text on the metal's datatype 25, and a pin box on datatype 2 is optional.

Each cell ties its own wells and substrate. A ptap1 under the vss rail taps the substrate, and one substrate net (vss) is used, because two nets that both tap the substrate are shorted. A PMOS whose body is not vdd sits in its own NWell with its own ntap1. The ntap1 always draws nBuLay, so such islands need the spacings in the table below.

| Rule  | Spacing (um) | Between |
| ----- | ------------ | ------- |
| NW.b1 | 1.8          | NWell regions on different nets |
| NBL.c | 3.2          | nBuLay regions on different nets |
| NBL.d | 2.2          | nBuLay and NWell on different nets |
| NBL.e | 1.0          | nBuLay and an unrelated N+ active area |

An ntap1 needs sides of at least 0.78 um, and `tap` refuses smaller ones. The Metal1 of a tap starts 0.08 um inside its active area, so a rail rectangle is drawn over it before strips are run into it. A strip that ends inside the tap metal leaves a 10 nm step that fails M1.a.

## 4. Row cells

`rows.draw` places the NMOS devices in a row below the channel and the PMOS devices in a row above it. The floor plan of each cell is a list of columns from the left edge, each giving name patterns for its NMOS and its PMOS. The devices of one column start at one x, so that an inverter's pair faces itself across the channel, and the next column starts past the wider of the two. A device that matches no pattern, a pattern that matches no device, or a device in the wrong row is an error. Only bodies on the row's own rail are drawn.

Every device in a row has its channel-side active edge on one line and reaches away from the channel by its finger width. The gate contact of a device is placed beside its last strip, one level in from the active edge, and the next device starts past the contact pad. Each signal terminal then takes its own level, one pitch further in, where its strips end on a Metal1 bar. Where both terminals are signals and the source has more than one strip or is on the drain's net, the source is barred beyond the outer active edge instead, because its strips would otherwise cross the drain's bar. Strips on the rail net run straight into the rail.

Every signal terminal rises to its net's Metal3 track in the channel, on Metal2 from the NMOS row and on Metal4 from the PMOS row. The two riser metals let both rows use the same x positions without meeting. A net's track spans its risers, and the tracks are packed into rows left edge first, each taking the lowest row where it clears the other tracks by 0.21 um. Port tracks are packed first and run on to their cell edge, and other tracks can share a port's row on its far side. Two nets that the floor plan keeps apart (sb and rb in swing_rx) never take neighbouring rows where their spans overlap, so an empty row lies between them. A rail net that is needed in the channel (a PMOS gate on vss, for example) gets one riser from its rail at the right end of the cell.

The vss rail is a ptap1 along the whole cell below the NMOS row, and the vdd rail is an ntap1 above the PMOS row, each under a Metal1 rail, 1.0 um beyond the deepest active edge of its row. One NWell covers the PMOS row and its tap. The deck grows nBuLay 1 um inside any NWell wider than 2.99 um in both directions, so a drawn nBuLay block covers the well from 1.0 um above its lower edge, which avoids a notch against the tap's own nBuLay (NBL.a). A port on a side gets a 1.5 um Metal3 pad at that cell edge with its label and pin box. Other ports are labelled on their track, and the rails on their Metal1. The remaining distances are the constants at the head of `rows.py`.

Note that the PCell draws a finger under 0.3 um with an active area 0.3 um high, so such an NMOS reaches 0.15 um past the line towards the channel. A finger off the 5 nm grid (XMNS, 11.03 um over 8 fingers) is drawn and extracted at the grid value below it, 1.375 um.

## 5. Netlist check

`swing_drv.py` and `swing_rx.py` draw the devices of `cells/NAME.spice`, so they first call `common.check_netlist`. It refuses a netlist that is missing, one whose first line does not name the given sizes file as the path that `python3 -m misa_swing.netlist` was run with, and one older than the sizes file. Both paths are taken from the project root, which is the working folder of make and of the tests. An empty or hand-written netlist is refused in the same way. `drv_ddc.py` and `rx_inverter.py` read the sizes file alone and take no netlist.

## 6. Cell floor plans

The columns of the two row cells are listed in the table below, from the left edge, with the NMOS before the PMOS of each column.

| Cell      | Columns |
| --------- | ------- |
| swing_drv | XMN1/XMP1, XMNKn/XMPKn (n = 1 to 3), XMNCn/XMPCn (n = 1 to 3), XMNW1-2/XMPW1-2, XMNG1-2/XMPG1-2, XMNQS XMNQ2 XMNQ1 XMNQ0/XMPKK, XMND/XMPS XMPK, XMNH0-9 alone |
| swing_rx  | XMNS/XMPWS XMPA1 XMPA2, XMNXSn/XMPXSn (n = 1, 2), XMNC/XMPWR XMPB1 XMPB2, XMNXRn/XMPXRn (n = 1, 2), XMNI/XMPI, XMNO/XMPO, XMNF1-2/XMPF1-2, XMND1/XMPD1, XMND2-3/XMPD2, XMNR0-99 XMCAP0/XMPR0-9 |

swing_drv follows the signal from din at the left edge. The clamp, the pull-down, the kick, the keeper and the hold stack sit at the right end, next to the wire pad. In swing_rx each wire-side device shares a column with the pull-up and restore devices of its own latch node, and the two inverters that delay that node, which gate its own restore pair, run beside it. The bias stack and its decoupling capacitor fill the right end, where only vb leaves them, and the ten 15 um PMOS of the stack set the cell's length.

The results for `design/sizes.toml` are listed in the table below. The sizes are the bounding boxes of the GDS written by `make layout`.

| Cell      | Ports | Tracks | Own wire track (um) | Size (um) |
| --------- | ----- | ------ | ------------------- | --------- |
| swing_drv | din pad at the left edge, wire pad at the right edge | 26 nets in 6 rows | 62.2 x 1.0 | 96.40 x 23.62 |
| swing_rx  | wire_in pad at the left edge, dout on its track | 126 nets in 6 rows | 18.0 x 1.0 | 382.81 x 24.74 |

## 7. First-link cells

`drv_ddc.py` and `rx_inverter.py` are the layouts of the first link, sized in `design/first_link.toml`. `swing_drv.py` imports `drv_ddc.py` for a ddc driver, and `swing_rx.py` imports `rx_inverter.py` for an inverter receiver, and each writes the cell on import. The DDC driver has its pre-driver NMOS below and PMOS above a gate line under one vdd well, and its followers share a column at the right, with XMPD in its own well on the wire net. The inverter receiver has the vss rail, the NMOS row, the gate contacts, the PMOS row and the vdd rail from the bottom, with wire_in on Metal3 at the left edge and dout on Metal2 at the right edge.

## 8. Link floor plan

The top cell `swing_link` places swing_drv, the shielded wire and swing_rx in one row along x, with the wire at the height of both cells' wire pads. The wire runs 2 mm on Metal3 between two vss shields, and a vss strap and a vdd strap run the whole length on the same metal outside the shields. The tracks across the run, for the sizes in `design/sizes.toml`, are listed in the table below.

| Track        | Net  | Metal  | Width (um) | Centre from the wire (um) |
| ------------ | ---- | ------ | ---------- | ------------------------- |
| vdd strap    | vdd  | Metal3 | 2.0        | +4.335 |
| upper shield | vss  | Metal3 | 1.0        | +2.335 |
| wire         | wire | Metal3 | 1.45       | 0 |
| lower shield | vss  | Metal3 | 1.0        | -2.335 |
| vss strap    | vss  | Metal3 | 2.0        | -4.335 |

The shields lie 1.11 um from the wire. A strap lies 0.5 um beyond its shield, or the wide-line spacing of its metal where that is larger. At each end of the run a Metal2 tie bar under the wire joins both shields through Via2, and a Metal3 bridge over the tie bar joins the lower shield to the vss strap. The wire is labelled `wire` at both ends. Its resistance is extracted only when a device terminal lies at each end, so the wire is checked inside the top cell rather than alone.

Magic's extraction with the kit's rules counts fringe capacitance from the wire's edges down to a lower metal within its 8 um side halo, even where a shield lies between them. Straps on Metal2 made the wire about 5 % heavier and put 2.2 fF on vdd, while a strap on the wire's own metal beyond a shield adds nothing. Metal2 must therefore stay clear for 8 um on either side of the wire along the run, apart from the tie bars, and the script stops with an error where it finds any.

Each strap drops to the cells' Metal1 rails in the gaps between the run and the cells. Two Via2 cuts take the strap down to a Metal2 bar, which runs to the rail and meets it through Via1. The drops are on Metal2 to avoid the wire's Metal3 end stubs.

The wire drawn at each end, from the end of the run to the far edge of the cell's pad, must not exceed `end_um` in `design/sizes.toml` (6 um), because the wire model counts it at the run's R and C per um. The script prints both end lengths and stops with an error where one is longer. `make drawncheck` reads the written GDS again with `python -m misa_swing.drawn_length` and measures the wire from the far edge of the swing_drv pin to the far edge of the swing_rx pin. That length must lie between `length_um` and `length_um` plus `end_um` at each end (2000 to 2012 um). The check measures only a straight wire, and it fails on a wire that jogs or is open, and on a GDS or sizes file that it cannot read.

The drawn-link decks read the wire at the gate node of XMNS, the receiver's wire-gated set device, which Magic names `wire__label0xt17` (`misa_swing.benches.FAR_NODE`). Magic numbers the other pieces of the wire net differently from one extraction to the next, so `make pi3check` and `tests/test_layout_scripts.py` hold the name against each new extraction.

The results are listed in the table below. The lengths and the bounding box come from `make layout` and `make drawncheck`, and the resistance and capacitances from `signoff extract signoff/swing_link.toml` read by `misa_swing.pi3check`.

| Result | Value |
| --- | --- |
| wire end at swing_drv (1.5 um of it the driver's own pad) | 4.30 um |
| wire end at swing_rx (1.5 um of it the receiver's own pad) | 4.30 um |
| drawn wire between the pins' far edges | 2008.60 um |
| bounding box | 2484.80 x 24.74 um (61474 um2) |
| drawn wire, less the cells' own, resistance | 121.8 ohm |
| drawn wire, less the cells' own, to vss | 197.1 fF |
| drawn wire, less the cells' own, to vdd | 0.07 fF |
| whole wire net to vss, shields and substrate | 213.2 fF |
| whole wire net to vdd (3.65 fF of it inside the cells) | 3.72 fF |
| whole wire net to the driver's inner nets | 13.5 fF |
| whole wire net to the receiver's inner nets | 4.7 fF |
