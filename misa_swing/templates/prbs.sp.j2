{% if drawn %}
* prbs_drawn    PRBS7 at {{ rate }} Gb/s through the drawn link
{% elif search %}
* prbs    {{ bits }}-bit PRBS7 window at {{ rate }} Gb/s through the link, search form
{% else %}
* prbs    PRBS7 at {{ rate }} Gb/s through the link
{% endif %}
{{ header }}
{% import "batch.j2" as batch %}
* ------------------------------------------------------------------------------
{% if drawn %}
* The extracted swing_link carries din through its driver, the drawn 2 mm
* wire and its receiver. din comes from an input buffer of kit devices on
* its own supply, and dout drives {{ load_ff }} fF. The waveforms go to prbs_waves.txt
* for python3 -m misa_swing.post prbs.
*
* The drawn wire has its typical extraction at every corner, because signoff
* extracts each cell once, at the typical metal variant. The corner's wire_r
* and wire_c reach only the pi3 model of the prbs bench.
{% else %}
* The extracted swing_drv and swing_rx are joined by the pi3 wire of the
* corner's variant, both neighbours on vss. din comes from an input buffer
* of kit devices on its own supply, and dout drives {{ load_ff }} fF.
* The waveforms go to {{ "prbs_N.raw" if tool else "prbs_waves.txt" }} for python3 -m misa_swing.post prbs.
{% endif %}
{% if search %}
*
* The pattern is the window of PRBS7 that holds its longest runs and the
* edge after each.
{% endif %}
*
* The transient has a maximum step of {{ max_step_ps }} ps. Without one, ngspice
* limits the step to TSTEP (2 ps), and the grd_kick driver then stalls
* ngspice at ss_cold.
* ------------------------------------------------------------------------------

{{ batch.setup(tool, setup) -}}
{{ batch.solver() -}}
* supplies
Vdd  vdd  0 {vdd}
Vbuf vbuf 0 {vdd}

* pattern, {{ bits }} bits from {{ start_ns }} ns
Vpat pat 0 PWL(
{{ pwl }}
+ )
Esrc src 0 pat 0 {vdd}

* input buffer
XB1N src_b src   0    0    sg13_lv_nmos w={{ buffer.wn1 }}u l=0.13u ng=1
XB1P src_b src   vbuf vbuf sg13_lv_pmos w={{ buffer.wp1 }}u l=0.13u ng=1
XB2N din   src_b 0    0    sg13_lv_nmos w={{ buffer.wn2 }}u l=0.13u ng=1
XB2P din   src_b vbuf vbuf sg13_lv_pmos w={{ buffer.wp2 }}u l=0.13u ng=1

* link
{% if drawn %}
* The wire is read at xlink.{{ far_node }}, the gate node of the receiver's
* wire-gated set device XMNS (the devices with drain xrx_sb) in the
* extracted swing_link.
* The piece of net wire that keeps the plain name is the driver's end.
Xlink din     dout    vdd 0 swing_link
{% else %}
Xdrv  din     wire    vdd 0 swing_drv
Xwire wire    wire_in 0   0 wire_pi3
Xrx   wire_in dout    vdd 0 swing_rx
{% endif %}
Cload dout    0       {{ load_ff }}f

{% call(index) batch.control(tool, candidates, settle=true) %}
{% if tool %}
tran 2p {{ stop_ns }}n 0 {{ max_step_ps }}p
write prbs_{{ index }}.raw v(din) v(dout) v(wire_in) i(vdd) v(vdd)
{% else %}
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 2p {{ stop_ns }}n 0 {{ max_step_ps }}p
{% if drawn %}
let wire_in = v(xlink.{{ far_node }})
wrdata prbs_waves.txt v(din) v(dout) wire_in i(vdd) v(vdd)
{% else %}
wrdata prbs_waves.txt v(din) v(dout) v(wire_in) i(vdd) v(vdd)
{% endif %}
{% endif %}
{% endcall %}

.end
