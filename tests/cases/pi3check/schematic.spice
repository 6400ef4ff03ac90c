* swing_link    schematic for the pi3 check tests
.subckt swing_link din dout vdd vss
Xdrv din  wire vdd vss swing_drv
Xrx  wire dout vdd vss swing_rx
.ends swing_link
