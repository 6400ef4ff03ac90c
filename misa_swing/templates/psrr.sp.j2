{% if drawn %}
* psrr_drawn    supply step and ripple during PRBS7, drawn link
{% elif not ripple %}
* psrr    supply step during PRBS7, search form
{% else %}
* psrr    supply step and ripple during PRBS7
{% endif %}
{{ header }}
{% import "batch.j2" as batch %}
* ------------------------------------------------------------------------------
{% if ripple %}
* Four links see the same PRBS7 din, each from its own input buffer on vbuf.
* The reference link keeps vdd steady. The others get a {{ step_mv }} mV step up,
* a {{ step_mv }} mV step down ({{ edge_ps }} ps edges, at {{ step_ns }} ns) or {{ ripple_mhz }} MHz ripple of
* {{ ripple_pp_mv }} mV peak to peak (from {{ ripple_ns }} ns). The wire is read at each receiver
* input at bit ends, against the reference link.
{% if tool %}
* The waveforms go to psrr_N.raw.
{% else %}
* Each dout is sampled against the pattern and its edges are counted against
* those of din, so a receiver upset by the supply shows. The waveforms go to
* psrr_waves.txt for python3 -m misa_swing.post psrr.
{% endif %}
{% else %}
* Three links see the same PRBS7 din, each from its own input buffer on vbuf.
* The reference link keeps vdd steady. The others get a {{ step_mv }} mV step up
* or a {{ step_mv }} mV step down ({{ edge_ps }} ps edges, at {{ step_ns }} ns). The wire is read at
* each receiver input at bit ends, against the reference link. The waveforms
* go to psrr_N.raw. The ripple link of the sign-off deck is left out.
{% endif %}
*
* The transient has a maximum step of {{ max_step_ps }} ps. Without one, ngspice
* limits the step to TSTEP (2 ps), and the grd_kick driver then stalls
* ngspice at ss_cold.
{% if drawn %}
*
* Each link is an extracted swing_link, which holds the driver, the drawn
* 2 mm wire and the receiver.
* The drawn wire has its typical extraction at every corner, because signoff
* extracts each cell once, at the typical metal variant. The corner's wire_r
* and wire_c reach only the pi3 model of the psrr bench.
*
* Each wire is read at xlink_NAME.{{ far_node }}, the gate node of the
* receiver's wire-gated set device XMNS (the devices with drain xrx_sb) in
* the extracted swing_link. The piece of net wire that keeps the plain name is the
* driver's end.
{% endif %}
* ------------------------------------------------------------------------------

{{ batch.setup(tool, setup) -}}
{{ batch.solver() -}}
* supplies
Vref  vdd_ref  0 {vdd}
Vup   vdd_up   0 PWL(0 {vdd} {{ step_ns }}n {vdd} {{ step_end_ns }}n {vdd+{{ step_v }}})
Vdown vdd_down 0 PWL(0 {vdd} {{ step_ns }}n {vdd} {{ step_end_ns }}n {vdd-{{ step_v }}})
{% if ripple %}
Vrip  vdd_rip  0 SIN({vdd} {{ ripple_v }} {{ ripple_mhz }}meg {{ ripple_ns }}n)
{% endif %}
Vbuf  vbuf     0 {vdd}

* pattern, {{ bits }} bits from {{ start_ns }} ns
Vpat pat 0 PWL(
{{ pwl }}
+ )
Esrc src 0 pat 0 {vdd}
{% for link in links %}

* link {{ link }}
XB1N_{{ link }}  src_b_{{ link }}   src              0    0    sg13_lv_nmos w={{ buffer.wn1 }}u l=0.13u ng=1
XB1P_{{ link }}  src_b_{{ link }}   src              vbuf vbuf sg13_lv_pmos w={{ buffer.wp1 }}u l=0.13u ng=1
XB2N_{{ link }}  din_{{ link }}     src_b_{{ link }} 0    0    sg13_lv_nmos w={{ buffer.wn2 }}u l=0.13u ng=1
XB2P_{{ link }}  din_{{ link }}     src_b_{{ link }} vbuf vbuf sg13_lv_pmos w={{ buffer.wp2 }}u l=0.13u ng=1
{% if drawn %}
Xlink_{{ link }}  din_{{ link }}     dout_{{ link }}    vdd_{{ link }} 0 swing_link
Cload_{{ link }}  dout_{{ link }}    0                  {{ load_ff }}f
{% else %}
Xdrv_{{ link }}  din_{{ link }}     wire_{{ link }}    vdd_{{ link }} 0 swing_drv
Xwire_{{ link }} wire_{{ link }}    wire_in_{{ link }} 0        0 wire_pi3
Xrx_{{ link }}   wire_in_{{ link }} dout_{{ link }}    vdd_{{ link }} 0 swing_rx
Cload_{{ link }} dout_{{ link }}    0                  {{ load_ff }}f
{% endif %}
{% endfor %}

{% if drawn %}
{% set vectors %}v(din_ref){% for link in links %} wire_{{ link }}{% endfor %}{% for link in links %} v(vdd_{{ link }}){% endfor %}{% endset %}
{% else %}
{% set vectors %}v(din_ref){% for link in links %} v(wire_in_{{ link }}){% endfor %}{% for link in links %} v(vdd_{{ link }}){% endfor %}{% endset %}
{% endif %}
{% if not tool %}
{% set vectors %}{{ vectors }}{% for link in links %} v(dout_{{ link }}){% endfor %}{% endset %}
{% endif %}
{% call(index) batch.control(tool, candidates, settle=true) %}
{% if tool %}
tran 2p {{ stop_ns }}n 0 {{ max_step_ps }}p
write psrr_{{ index }}.raw {{ vectors }}
{% else %}
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 2p {{ stop_ns }}n 0 {{ max_step_ps }}p
{% if drawn %}
{% for link in links %}
let wire_{{ link }} = v(xlink_{{ link }}.{{ far_node }})
{% endfor %}
{% endif %}
wrdata psrr_waves.txt {{ vectors }}
{% endif %}
{% endcall %}

.end
