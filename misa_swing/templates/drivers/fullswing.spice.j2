* swing_drv    full-swing reference driver, two inverters
*
* The reference the low-swing links are held against. The wire swings rail
* to rail and follows vdd, so it has no diode-connected device and no level
* of its own.

.subckt swing_drv din wire vdd vss

* pre-driver
XMN1 din_b din   vss vss sg13_lv_nmos w={{ um(d.pre1.wn) }} l={{ um(d.l) }} ng={{ d.pre1.ng_n }}
XMP1 din_b din   vdd vdd sg13_lv_pmos w={{ um(d.pre1.wp) }} l={{ um(d.l) }} ng={{ d.pre1.ng_p }}

* output
XMN2 wire  din_b vss vss sg13_lv_nmos w={{ um(d.out.wn) }} l={{ um(d.l) }} ng={{ d.out.ng_n }}
XMP2 wire  din_b vdd vdd sg13_lv_pmos w={{ um(d.out.wp) }} l={{ um(d.l) }} ng={{ d.out.ng_p }}

.ends swing_drv
