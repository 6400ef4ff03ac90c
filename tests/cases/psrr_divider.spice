* psrr_divider    stand-in link cells for the supply attenuation bench
* The wire is held only by a 300/100 ohm divider from vdd, so it moves by
* exactly a quarter of any change of vdd once the wire's RC has settled.

.subckt swing_drv din wire vdd vss
Rup   vdd  wire 300
Rdown wire vss  100
.ends swing_drv

.subckt swing_rx wire_in dout vdd vss
Rout dout vss 1k
.ends swing_rx
