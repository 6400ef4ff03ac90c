* hold    first bit after a held level
{{ header }}
{% import "batch.j2" as batch %}
* ------------------------------------------------------------------------------
* Two links start from the DC operating point, one with din held high and one
* with din held low, so each starts from a hold of any length. Each then gets
* one bit of the other level and {{ body }} bits of PRBS7. The waveforms go to
* {{ "hold_N.raw" if tool else "hold_waves.txt" }} for python3 -m misa_swing.post hold.
* ------------------------------------------------------------------------------

{{ batch.setup(tool, setup) -}}
* supplies
Vdd  vdd  0 {vdd}
Vbuf vbuf 0 {vdd}

* patterns
Vpath path 0 PWL(
{{ pwl_high }}
+ )
Vpatl patl 0 PWL(
{{ pwl_low }}
+ )
Esrch srch 0 path 0 {vdd}
Esrcl srcl 0 patl 0 {vdd}

* input buffers
XH1N srch_b srch   0    0    sg13_lv_nmos w={{ buffer.wn1 }}u l=0.13u ng=1
XH1P srch_b srch   vbuf vbuf sg13_lv_pmos w={{ buffer.wp1 }}u l=0.13u ng=1
XH2N din_h  srch_b 0    0    sg13_lv_nmos w={{ buffer.wn2 }}u l=0.13u ng=1
XH2P din_h  srch_b vbuf vbuf sg13_lv_pmos w={{ buffer.wp2 }}u l=0.13u ng=1
XL1N srcl_b srcl   0    0    sg13_lv_nmos w={{ buffer.wn1 }}u l=0.13u ng=1
XL1P srcl_b srcl   vbuf vbuf sg13_lv_pmos w={{ buffer.wp1 }}u l=0.13u ng=1
XL2N din_l  srcl_b 0    0    sg13_lv_nmos w={{ buffer.wn2 }}u l=0.13u ng=1
XL2P din_l  srcl_b vbuf vbuf sg13_lv_pmos w={{ buffer.wp2 }}u l=0.13u ng=1

* link held high
XdrvH  din_h    wire_h  vdd 0 swing_drv
XwireH wire_h   wirein_h 0  0 wire_pi3
XrxH   wirein_h dout_h  vdd 0 swing_rx
CloadH dout_h   0       {{ load_ff }}f

* link held low
XdrvL  din_l    wire_l  vdd 0 swing_drv
XwireL wire_l   wirein_l 0  0 wire_pi3
XrxL   wirein_l dout_l  vdd 0 swing_rx
CloadL dout_l   0       {{ load_ff }}f

{% call(index) batch.control(tool, candidates) %}
{% if tool %}
tran 2p {{ stop_ns }}n
write hold_{{ index }}.raw v(din_h) v(dout_h) v(din_l) v(dout_l) v(vdd)
{% else %}
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 2p {{ stop_ns }}n
wrdata hold_waves.txt v(din_h) v(dout_h) v(din_l) v(dout_l) v(vdd)
{% endif %}
{% endcall %}

.end
