* swing_rx    tracking receiver, set by the wire, reset through a replica
*
* A wire-gated NMOS pulls sb low when the wire rises, and a common-gate NMOS
* from the wire pulls rb low when it falls. The common-gate device's gate vb
* is a copy of the driver's clamp at a copy of its hold current, so it sits
* at the wire's held high level at every corner and the device is off there.
* Each node has a weak PMOS pull-up gated by the other node, which each
* pull-down beats at its held wire level, so both held states are fixed at
* DC. A strong PMOS pair restores each node for three inverter delays after
* the other node falls and is off before the next edge.

.subckt swing_rx wire_in dout vdd vss

* replica of the driver's hold
XMPRS rk  vss  vdd vdd sg13_lv_pmos w={{ um(r.replica.ws) }} l={{ um(r.l) }} ng=1
XMPR  vb  vb   rk  vdd sg13_lv_pmos w={{ um(r.replica.wp) }} l={{ um(r.replica.lp) }} ng=1
{% for index in range(10) %}
XMNR{{ index }} {{ "vb" if index == 0 else "rc%d" % index }} vb {{ "vss" if index == 9 else "rc%d" % (index + 1) }} vss sg13_lv_nmos w={{ um(r.replica.wn) }} l={{ um(r.replica.ln) }} ng=1
{% endfor %}
XMCAP vss vb   vss vss sg13_lv_nmos w={{ um(r.decap.w) }} l={{ um(r.decap.l) }} ng=1

* set and reset
XMNS sb   wire_in vss     vss sg13_lv_nmos w={{ um(r.set.wn) }} l={{ um(r.l) }} ng={{ r.set.ng_n }}
XMNC rb   vb      wire_in vss sg13_lv_nmos w={{ um(r.reset.wn) }} l={{ um(r.l) }} ng={{ r.reset.ng_n }}

* weak pull-ups
XMPWS sb  rb   vdd vdd sg13_lv_pmos w={{ um(r.weak.wp) }} l={{ um(r.weak.l) }} ng=1
XMPWR rb  sb   vdd vdd sg13_lv_pmos w={{ um(r.weak.wp) }} l={{ um(r.weak.l) }} ng=1

* restore windows, three stages from each node
XMNXS1 w1s  sb   vss vss sg13_lv_nmos w={{ um(r.tap.wn) }} l={{ um(r.l) }} ng=1
XMPXS1 w1s  sb   vdd vdd sg13_lv_pmos w={{ um(r.tap.wp) }} l={{ um(r.l) }} ng=1
XMNXS2 w2s  w1s  vss vss sg13_lv_nmos w={{ um(r.window.wn) }} l={{ um(r.window.l) }} ng=1
XMPXS2 w2s  w1s  vdd vdd sg13_lv_pmos w={{ um(r.window.wp) }} l={{ um(r.window.l) }} ng=1
XMNXS3 sbx  w2s  vss vss sg13_lv_nmos w={{ um(r.window.wn) }} l={{ um(r.window.l) }} ng=1
XMPXS3 sbx  w2s  vdd vdd sg13_lv_pmos w={{ um(r.window.wp) }} l={{ um(r.window.l) }} ng=1
XMNXR1 w1r  rb   vss vss sg13_lv_nmos w={{ um(r.tap.wn) }} l={{ um(r.l) }} ng=1
XMPXR1 w1r  rb   vdd vdd sg13_lv_pmos w={{ um(r.tap.wp) }} l={{ um(r.l) }} ng=1
XMNXR2 w2r  w1r  vss vss sg13_lv_nmos w={{ um(r.window.wn) }} l={{ um(r.window.l) }} ng=1
XMPXR2 w2r  w1r  vdd vdd sg13_lv_pmos w={{ um(r.window.wp) }} l={{ um(r.window.l) }} ng=1
XMNXR3 rbx  w2r  vss vss sg13_lv_nmos w={{ um(r.window.wn) }} l={{ um(r.window.l) }} ng=1
XMPXR3 rbx  w2r  vdd vdd sg13_lv_pmos w={{ um(r.window.wp) }} l={{ um(r.window.l) }} ng=1
XMPA1 sa   rb   vdd vdd sg13_lv_pmos w={{ um(r.restore.wp) }} l={{ um(r.l) }} ng=1
XMPA2 sb   rbx  sa  vdd sg13_lv_pmos w={{ um(r.restore.wp) }} l={{ um(r.l) }} ng=1
XMPB1 ra   sb   vdd vdd sg13_lv_pmos w={{ um(r.restore.wp) }} l={{ um(r.l) }} ng=1
XMPB2 rb   sbx  ra  vdd sg13_lv_pmos w={{ um(r.restore.wp) }} l={{ um(r.l) }} ng=1

* output taper
XMNO1 so1  sb   vss vss sg13_lv_nmos w={{ um(r.out1.wn) }} l={{ um(r.l) }} ng=1
XMPO1 so1  sb   vdd vdd sg13_lv_pmos w={{ um(r.out1.wp) }} l={{ um(r.l) }} ng=1
XMNO2 so2  so1  vss vss sg13_lv_nmos w={{ um(r.out2.wn) }} l={{ um(r.l) }} ng={{ r.out2.ng_n }}
XMPO2 so2  so1  vdd vdd sg13_lv_pmos w={{ um(r.out2.wp) }} l={{ um(r.l) }} ng={{ r.out2.ng_p }}
XMNO3 dout so2  vss vss sg13_lv_nmos w={{ um(r.out3.wn) }} l={{ um(r.l) }} ng={{ r.out3.ng_n }}
XMPO3 dout so2  vdd vdd sg13_lv_pmos w={{ um(r.out3.wp) }} l={{ um(r.l) }} ng={{ r.out3.ng_p }}

.ends swing_rx
