{{ header }}
* swing_link    driver, drawn 2 mm wire and receiver
*
* The wire is drawn on {{ w.metal }}, {{ w.width_um }} um wide, {{ w.length_um }} um long,
* between two vss shields {{ w.spacing_um }} um away. In the schematic it is the one
* net wire that joins the driver's output to the receiver's input.

.subckt swing_link din dout vdd vss
Xdrv din  wire vdd vss swing_drv
Xrx  wire dout vdd vss swing_rx
.ends swing_link
