* swing_drv    MJ low-swing driver, diode pair with wire-sensed boost
*
* The diode-connected pair of the DDC sets both held levels. A boost PMOS
* to vdd and a boost NMOS to vss drive each transition from the rail until
* the wire crosses the threshold of the sense inverter, which watches the
* wire itself. The swing is the charge the boost delivers before the sense
* loop turns it off, so the sense inverter must be fast. Its input sits at
* the wire's levels, so its through current counts in the idle budget.

.subckt swing_drv din wire vdd vss

* pre-driver
XMN1 din_b din   vss vss sg13_lv_nmos w={{ um(d.pre1.wn) }} l={{ um(d.l) }} ng={{ d.pre1.ng_n }}
XMP1 din_b din   vdd vdd sg13_lv_pmos w={{ um(d.pre1.wp) }} l={{ um(d.l) }} ng={{ d.pre1.ng_p }}
XMN2 gate  din_b vss vss sg13_lv_nmos w={{ um(d.pre2.wn) }} l={{ um(d.l) }} ng={{ d.pre2.ng_n }}
XMP2 gate  din_b vdd vdd sg13_lv_pmos w={{ um(d.pre2.wp) }} l={{ um(d.l) }} ng={{ d.pre2.ng_p }}

* diode-connected pair
XMNU vdd   gate wire vss  sg13_lv_nmos w={{ um(d.out.wn) }} l={{ um(d.l) }} ng={{ d.out.ng_n }}
XMPD vss   gate wire wire sg13_lv_pmos w={{ um(d.out.wp) }} l={{ um(d.l) }} ng={{ d.out.ng_p }}

* wire sense
XMNS sense wire vss vss sg13_lv_nmos w={{ um(d.sense.wn) }} l={{ um(d.sense.l) }} ng=1
XMPS sense wire vdd vdd sg13_lv_pmos w={{ um(d.sense.wp) }} l={{ um(d.sense.l) }} ng=1

* boost enables, up_b = nand(gate, sense) and down = nor(gate, sense)
XMNA1 up_b  gate  mid_a vss sg13_lv_nmos w={{ um(d.nand.wn) }} l={{ um(d.l) }} ng=1
XMNA2 mid_a sense vss   vss sg13_lv_nmos w={{ um(d.nand.wn) }} l={{ um(d.l) }} ng=1
XMPA1 up_b  gate  vdd   vdd sg13_lv_pmos w={{ um(d.nand.wp) }} l={{ um(d.l) }} ng=1
XMPA2 up_b  sense vdd   vdd sg13_lv_pmos w={{ um(d.nand.wp) }} l={{ um(d.l) }} ng=1
XMPO1 mid_o gate  vdd   vdd sg13_lv_pmos w={{ um(d.nor.wp) }} l={{ um(d.l) }} ng=1
XMPO2 down  sense mid_o vdd sg13_lv_pmos w={{ um(d.nor.wp) }} l={{ um(d.l) }} ng=1
XMNO1 down  gate  vss   vss sg13_lv_nmos w={{ um(d.nor.wn) }} l={{ um(d.l) }} ng=1
XMNO2 down  sense vss   vss sg13_lv_nmos w={{ um(d.nor.wn) }} l={{ um(d.l) }} ng=1

* boost devices
XMPB wire up_b vdd vdd sg13_lv_pmos w={{ um(d.boost.wp) }} l={{ um(d.l) }} ng={{ d.boost.ng_p }}
XMNB wire down vss vss sg13_lv_nmos w={{ um(d.boost.wn) }} l={{ um(d.l) }} ng={{ d.boost.ng_n }}

.ends swing_drv
