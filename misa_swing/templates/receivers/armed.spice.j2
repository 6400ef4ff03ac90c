* swing_rx    latch receiver with a raised reset bias and an armed output
*
* A wire-gated NMOS pulls sb low when the wire rises, and a common-gate NMOS
* from the wire pulls rb low when it falls. The common-gate device's gate vb
* is the driver's hold device copied in type, size and body connection and
* stacked in series at a far lower current density, fed by a long PMOS
* current source, so vb sits 0.09 to 0.20 V above the wire's held high level.
* The reset device is then nearly off with the wire high and has that much
* more overdrive when the wire falls. Each latch node has a weak PMOS pull-up
* gated by the other node, and a PMOS pair that restores it while the other
* node is low and its own copy two inverter delays on is still low. The pair
* therefore stays off for two delays after its node is pulled down, and once
* started it runs until the node is high, however slowly the node rises.
*
* The stack is kept short and fed a proportionally larger current, because at
* -40 degC the nanoamp nodes of a long stack make ngspice's sparse matrix fill
* in densely and each time step costs ten times as much.
*
* dout is driven straight from the latch. sb gates a strong pull-up and rbn
* (rb inverted by a high-threshold inverter) a strong pull-down, and each is
* in series with a device gated by dq, a delayed copy of dout, so only the
* driver for the next edge is armed. dq falls only while sb is high, so with
* sb and rb both low the pull-up is never armed again, dout settles low, and
* the output cannot run as a ring through its own arming delay. A weak pair
* from sb and rbn holds dout in both held states.

.subckt swing_rx wire_in dout vdd vss

* bias
{% for index in range(10) %}
XMPR{{ index }} {{ "vb" if index == 9 else "rp%d" % (index + 1) }} vss {{ "vdd" if index == 0 else "rp%d" % index }} vdd sg13_lv_pmos w={{ um(r.source.wp) }} l={{ um(r.source.l) }} ng={{ r.source.ng_p }}
{% endfor %}
{% set last = r.replica.count - 1 %}
{% for index in range(r.replica.count) %}
XMNR{{ index }} {{ "vb" if index == 0 else "rc%d" % index }} vb {{ "vss" if index == last else "rc%d" % (index + 1) }} vss sg13_lv_nmos w={{ um(r.replica.wn) }} l={{ um(r.replica.ln) }} ng=1
{% endfor %}
{% for index in range(r.decap.count) %}
XMCAP{{ index }} vss vb vss vss sg13_lv_nmos w={{ um(r.decap.w) }} l={{ um(r.decap.l) }} ng=1
{% endfor %}

* set and reset
XMNS sb wire_in vss     vss sg13_lv_nmos w={{ um(r.set.wn) }} l={{ um(r.l) }} ng={{ r.set.ng_n }}
XMNC rb vb      wire_in vss sg13_lv_nmos w={{ um(r.reset.wn) }} l={{ um(r.l) }} ng={{ r.reset.ng_n }}

* weak pull-ups
XMPWS sb rb vdd vdd sg13_lv_pmos w={{ um(r.weak.wp) }} l={{ um(r.weak.l) }} ng=1
XMPWR rb sb vdd vdd sg13_lv_pmos w={{ um(r.weak.wp) }} l={{ um(r.weak.l) }} ng=1

* restore, two stages from each node
XMNXS1 w1s sb  vss vss sg13_lv_nmos w={{ um(r.tap.wn) }} l={{ um(r.l) }} ng=1
XMPXS1 w1s sb  vdd vdd sg13_lv_pmos w={{ um(r.tap.wp) }} l={{ um(r.l) }} ng=1
XMNXS2 w2s w1s vss vss sg13_lv_nmos w={{ um(r.window.wn) }} l={{ um(r.window.l) }} ng=1
XMPXS2 w2s w1s vdd vdd sg13_lv_pmos w={{ um(r.window.wp) }} l={{ um(r.window.l) }} ng=1
XMNXR1 w1r rb  vss vss sg13_lv_nmos w={{ um(r.tap.wn) }} l={{ um(r.l) }} ng=1
XMPXR1 w1r rb  vdd vdd sg13_lv_pmos w={{ um(r.tap.wp) }} l={{ um(r.l) }} ng=1
XMNXR2 w2r w1r vss vss sg13_lv_nmos w={{ um(r.window.wn) }} l={{ um(r.window.l) }} ng=1
XMPXR2 w2r w1r vdd vdd sg13_lv_pmos w={{ um(r.window.wp) }} l={{ um(r.window.l) }} ng=1
XMPA1 sa rb  vdd vdd sg13_lv_pmos w={{ um(r.restore.wp) }} l={{ um(r.l) }} ng=1
XMPA2 sb w2s sa  vdd sg13_lv_pmos w={{ um(r.restore.wp) }} l={{ um(r.l) }} ng=1
XMPB1 ra sb  vdd vdd sg13_lv_pmos w={{ um(r.restore.wp) }} l={{ um(r.l) }} ng=1
XMPB2 rb w2r ra  vdd sg13_lv_pmos w={{ um(r.restore.wp) }} l={{ um(r.l) }} ng=1

* rb inverted, high threshold
XMNI rbn rb vss vss sg13_lv_nmos w={{ um(r.invert.wn) }} l={{ um(r.l) }} ng=1
XMPI rbn rb vdd vdd sg13_lv_pmos w={{ um(r.invert.wp) }} l={{ um(r.l) }} ng=1

* output, weak hold
XMPO dout sb  vdd vdd sg13_lv_pmos w={{ um(r.hold.wp) }} l={{ um(r.l) }} ng=1
XMNO dout rbn vss vss sg13_lv_nmos w={{ um(r.hold.wn) }} l={{ um(r.l) }} ng=1

* output, armed drivers
XMPF1 fu   sb  vdd vdd sg13_lv_pmos w={{ um(r.rise.wp) }} l={{ um(r.l) }} ng={{ r.rise.ng_p }}
XMPF2 dout dq  fu  vdd sg13_lv_pmos w={{ um(r.rise.wp) }} l={{ um(r.l) }} ng={{ r.rise.ng_p }}
XMNF1 dout rbn fd  vss sg13_lv_nmos w={{ um(r.fall.wn) }} l={{ um(r.l) }} ng={{ r.fall.ng_n }}
XMNF2 fd   dq  vss vss sg13_lv_nmos w={{ um(r.fall.wn) }} l={{ um(r.l) }} ng={{ r.fall.ng_n }}

* arming delay, its fall held while sb is low
XMND1 dq1 dout vss vss sg13_lv_nmos w={{ um(r.window.wn) }} l={{ um(r.window.l) }} ng=1
XMPD1 dq1 dout vdd vdd sg13_lv_pmos w={{ um(r.window.wp) }} l={{ um(r.window.l) }} ng=1
XMPD2 dq  dq1  vdd vdd sg13_lv_pmos w={{ um(r.arm.wp) }} l={{ um(r.l) }} ng=1
XMND2 dq  dq1  dn  vss sg13_lv_nmos w={{ um(r.arm.wn) }} l={{ um(r.l) }} ng=1
XMND3 dn  sb   vss vss sg13_lv_nmos w={{ um(r.arm.wn) }} l={{ um(r.l) }} ng=1

.ends swing_rx
