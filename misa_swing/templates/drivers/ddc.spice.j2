* swing_drv    DDC low-swing driver, dynamically enabled diode pair
*
* din -> pre1 -> pre2 -> gate of both followers. The NMOS follower pulls
* the wire up to about vdd - Vgs,n and the PMOS follower pulls it down to
* about |Vgs,p|. The PMOS follower sits in its own n-well tied to the wire,
* so its threshold carries no body effect.

.subckt swing_drv din wire vdd vss

* pre-driver
XMN1 din_b din  vss  vss  sg13_lv_nmos w={{ um(d.pre1.wn) }} l={{ um(d.l) }} ng={{ d.pre1.ng_n }}
XMP1 din_b din  vdd  vdd  sg13_lv_pmos w={{ um(d.pre1.wp) }} l={{ um(d.l) }} ng={{ d.pre1.ng_p }}
XMN2 gate  din_b vss vss  sg13_lv_nmos w={{ um(d.pre2.wn) }} l={{ um(d.l) }} ng={{ d.pre2.ng_n }}
XMP2 gate  din_b vdd vdd  sg13_lv_pmos w={{ um(d.pre2.wp) }} l={{ um(d.l) }} ng={{ d.pre2.ng_p }}

* followers
XMNU vdd   gate wire vss  sg13_lv_nmos w={{ um(d.out.wn) }} l={{ um(d.l) }} ng={{ d.out.ng_n }}
XMPD vss   gate wire wire sg13_lv_pmos w={{ um(d.out.wp) }} l={{ um(d.l) }} ng={{ d.out.ng_p }}

.ends swing_drv
