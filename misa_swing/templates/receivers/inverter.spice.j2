* swing_rx    two-inverter receiver

.subckt swing_rx wire_in dout vdd vss

* input stage
XMN1 sense wire_in vss vss sg13_lv_nmos w={{ um(r.input.wn) }} l={{ um(r.l) }} ng={{ r.input.ng_n }}
XMP1 sense wire_in vdd vdd sg13_lv_pmos w={{ um(r.input.wp) }} l={{ um(r.l) }} ng={{ r.input.ng_p }}

* output stage
XMN2 dout  sense   vss vss sg13_lv_nmos w={{ um(r.output.wn) }} l={{ um(r.l) }} ng={{ r.output.ng_n }}
XMP2 dout  sense   vdd vdd sg13_lv_pmos w={{ um(r.output.wp) }} l={{ um(r.l) }} ng={{ r.output.ng_p }}

.ends swing_rx
