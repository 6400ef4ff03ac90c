* swing_drv    ground-referenced low-swing driver
*
* The low level is the wire pulled to vss by an NMOS that stays on while din
* is low. A rising edge is driven from vdd by an NMOS boost whose gate is
* charged for three inverter delays after din rises and is discharged by an
* NMOS gated by the wire itself, so the boost ends near an NMOS threshold
* above ground. While din is high a diode-connected PMOS from vdd holds the wire up
* into a stack of ten diode-connected minimum NMOS to vss. The PMOS passes
* less current as the wire rises and more as the temperature rises, which
* offsets the stack's spread over corners.
*
* The boost gate is held at vss by the pre-driver for the whole of a low bit.
* Left to the sense alone it would float with the wire at 0 V and park where
* the boost fights the pull-down.

.subckt swing_drv din wire vdd vss

* pre-driver
XMN1 din_b din   vss vss sg13_lv_nmos w={{ um(d.pre1.wn) }} l={{ um(d.l) }} ng={{ d.pre1.ng_n }}
XMP1 din_b din   vdd vdd sg13_lv_pmos w={{ um(d.pre1.wp) }} l={{ um(d.l) }} ng={{ d.pre1.ng_p }}

* charge window, din_d follows din three stages later
XMN2 win1  din_b vss vss sg13_lv_nmos w={{ um(d.window.wn) }} l={{ um(d.window.l) }} ng=1
XMP2 win1  din_b vdd vdd sg13_lv_pmos w={{ um(d.window.wp) }} l={{ um(d.window.l) }} ng=1
XMN3 win2  win1  vss vss sg13_lv_nmos w={{ um(d.window.wn) }} l={{ um(d.window.l) }} ng=1
XMP3 win2  win1  vdd vdd sg13_lv_pmos w={{ um(d.window.wp) }} l={{ um(d.window.l) }} ng=1
XMN4 din_d win2  vss vss sg13_lv_nmos w={{ um(d.window.wn) }} l={{ um(d.window.l) }} ng=1
XMP4 din_d win2  vdd vdd sg13_lv_pmos w={{ um(d.window.wp) }} l={{ um(d.window.l) }} ng=1

* boost gate
XMPC1 chg  din_b vdd vdd sg13_lv_pmos w={{ um(d.charge.wp) }} l={{ um(d.l) }} ng=1
XMPC2 bg   din_d chg vdd sg13_lv_pmos w={{ um(d.charge.wp) }} l={{ um(d.l) }} ng=1
XMNS  bg   wire  vss vss sg13_lv_nmos w={{ um(d.sense.wn) }} l={{ um(d.l) }} ng=1
XMNH  bg   din_b vss vss sg13_lv_nmos w={{ um(d.park.wn) }} l={{ um(d.l) }} ng=1

* output stage
XMNB vdd  bg    wire vss sg13_lv_nmos w={{ um(d.boost.wn) }} l={{ um(d.l) }} ng={{ d.boost.ng_n }}
XMND wire din_b vss  vss sg13_lv_nmos w={{ um(d.pull.wn) }} l={{ um(d.l) }} ng={{ d.pull.ng_n }}

* hold
XMPS keep din_b vdd  vdd sg13_lv_pmos w={{ um(d.keeper.ws) }} l={{ um(d.l) }} ng=1
XMPK wire wire  keep vdd sg13_lv_pmos w={{ um(d.keeper.wp) }} l={{ um(d.keeper.l) }} ng=1
{% for index in range(10) %}
XMNC{{ index }} {{ "wire" if index == 0 else "cl%d" % index }} wire {{ "vss" if index == 9 else "cl%d" % (index + 1) }} vss sg13_lv_nmos w={{ um(d.clamp.wn) }} l={{ um(d.clamp.l) }} ng=1
{% endfor %}

.ends swing_drv
