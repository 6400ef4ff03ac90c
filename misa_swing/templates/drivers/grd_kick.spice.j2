* swing_drv    ground-referenced driver with a timed kick and clamp
*
* The low level is the wire pulled to vss by an NMOS that stays on while din
* is low. A rising edge starts with a PMOS kick from vdd for three inverter
* delays, which drives the far end well past its held level so the
* receiver's wire-gated NMOS gets overdrive early in the bit. A clamp of
* three stacked diode-connected NMOS is then switched to vss for three slow
* inverter delays and pulls the wire back towards a ground-referenced knee.
* While din is high a diode-connected PMOS from vdd holds the wire up into a
* stack of ten diode-connected minimum NMOS to vss, as in grd.
*
* Every internal node is driven in both held states. The kick gate is at vdd
* and the clamp switch at vss whenever din has been steady for six delays.

.subckt swing_drv din wire vdd vss

* pre-driver
XMN1 din_b din   vss vss sg13_lv_nmos w={{ um(d.pre1.wn) }} l={{ um(d.l) }} ng={{ d.pre1.ng_n }}
XMP1 din_b din   vdd vdd sg13_lv_pmos w={{ um(d.pre1.wp) }} l={{ um(d.l) }} ng={{ d.pre1.ng_p }}

* kick window, kd3 is din inverted three fast stages later
XMNK1 kd1 din vss vss sg13_lv_nmos w={{ um(d.window.wn) }} l={{ um(d.l) }} ng=1
XMPK1 kd1 din vdd vdd sg13_lv_pmos w={{ um(d.window.wp) }} l={{ um(d.l) }} ng=1
XMNK2 kd2 kd1 vss vss sg13_lv_nmos w={{ um(d.window.wn) }} l={{ um(d.l) }} ng=1
XMPK2 kd2 kd1 vdd vdd sg13_lv_pmos w={{ um(d.window.wp) }} l={{ um(d.l) }} ng=1
XMNK3 kd3 kd2 vss vss sg13_lv_nmos w={{ um(d.window.wn) }} l={{ um(d.l) }} ng=1
XMPK3 kd3 kd2 vdd vdd sg13_lv_pmos w={{ um(d.window.wp) }} l={{ um(d.l) }} ng=1

* kick gate and kick
XMNG1 kg  din vkg vss sg13_lv_nmos w={{ um(d.gate.wn) }} l={{ um(d.l) }} ng=1
XMNG2 vkg kd3 vss vss sg13_lv_nmos w={{ um(d.gate.wn) }} l={{ um(d.l) }} ng=1
XMPG1 kg  din vdd vdd sg13_lv_pmos w={{ um(d.gate.wp) }} l={{ um(d.l) }} ng=1
XMPG2 kg  kd3 vdd vdd sg13_lv_pmos w={{ um(d.gate.wp) }} l={{ um(d.l) }} ng=1
XMPKK wire kg vdd vdd sg13_lv_pmos w={{ um(d.kick.wp) }} l={{ um(d.l) }} ng={{ d.kick.ng_p }}

* clamp window, cd3 is din three slow stages after kd3
XMNC1 cd1 kd3 vss vss sg13_lv_nmos w={{ um(d.window.wn) }} l={{ um(d.delay.l) }} ng=1
XMPC1 cd1 kd3 vdd vdd sg13_lv_pmos w={{ um(d.window.wp) }} l={{ um(d.delay.l) }} ng=1
XMNC2 cd2 cd1 vss vss sg13_lv_nmos w={{ um(d.window.wn) }} l={{ um(d.delay.l) }} ng=1
XMPC2 cd2 cd1 vdd vdd sg13_lv_pmos w={{ um(d.window.wp) }} l={{ um(d.delay.l) }} ng=1
XMNC3 cd3 cd2 vss vss sg13_lv_nmos w={{ um(d.window.wn) }} l={{ um(d.delay.l) }} ng=1
XMPC3 cd3 cd2 vdd vdd sg13_lv_pmos w={{ um(d.window.wp) }} l={{ um(d.delay.l) }} ng=1

* clamp gate, high from the end of the kick to cd3 rising
XMNW1 cg  kd3 vss vss sg13_lv_nmos w={{ um(d.nor.wn) }} l={{ um(d.l) }} ng=1
XMNW2 cg  cd3 vss vss sg13_lv_nmos w={{ um(d.nor.wn) }} l={{ um(d.l) }} ng=1
XMPW1 cg  kd3 vcg vdd sg13_lv_pmos w={{ um(d.nor.wp) }} l={{ um(d.l) }} ng=1
XMPW2 vcg cd3 vdd vdd sg13_lv_pmos w={{ um(d.nor.wp) }} l={{ um(d.l) }} ng=1

* clamp
XMNQ0 wire wire cq1 vss sg13_lv_nmos w={{ um(d.clamp.wn) }} l={{ um(d.l) }} ng={{ d.clamp.ng_n }}
XMNQ1 cq1  wire cq2 vss sg13_lv_nmos w={{ um(d.clamp.wn) }} l={{ um(d.l) }} ng={{ d.clamp.ng_n }}
XMNQ2 cq2  wire cs  vss sg13_lv_nmos w={{ um(d.clamp.wn) }} l={{ um(d.l) }} ng={{ d.clamp.ng_n }}
XMNQS cs   cg   vss vss sg13_lv_nmos w={{ um(d.switch.wn) }} l={{ um(d.l) }} ng={{ d.switch.ng_n }}

* pull-down
XMND wire din_b vss vss sg13_lv_nmos w={{ um(d.pull.wn) }} l={{ um(d.l) }} ng={{ d.pull.ng_n }}

* hold
XMPS keep din_b vdd  vdd sg13_lv_pmos w={{ um(d.keeper.ws) }} l={{ um(d.l) }} ng=1
XMPK wire wire  keep vdd sg13_lv_pmos w={{ um(d.keeper.wp) }} l={{ um(d.keeper.l) }} ng=1
{% for index in range(10) %}
XMNH{{ index }} {{ "wire" if index == 0 else "hl%d" % index }} wire {{ "vss" if index == 9 else "hl%d" % (index + 1) }} vss sg13_lv_nmos w={{ um(d.hold.wn) }} l={{ um(d.hold.l) }} ng=1
{% endfor %}

.ends swing_drv
