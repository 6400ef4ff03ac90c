* hold    first bit after a held level
{{ header }}
{% import "batch.j2" as batch %}
* ------------------------------------------------------------------------------
* Four links start from the DC operating point, so each starts from a hold of
* any length. The links held high (h) and held low (l) get one bit of the
* other level and {{ body }} bits of PRBS7. The links hz and lo get one bit of the
* other level and then return to the held level for the rest of the run. The
* waveforms go to {{ "hold_N.raw" if tool else "hold_waves.txt" }} for python3 -m misa_swing.post hold.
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

* patterns
{% for link in links %}
Vpat{{ link.suffix }} pat{{ link.suffix }} 0 PWL(
{{ link.pwl }}
+ )
{% endfor %}
{% for link in links %}
Esrc{{ link.suffix }} src{{ link.suffix }} 0 pat{{ link.suffix }} 0 {vdd}
{% endfor %}

* input buffers
{% for link in links %}
{% set name = link.suffix | upper %}
{% set src = "src" ~ link.suffix %}
{% set din = "din_" ~ link.suffix %}
{{ "%-6s %-8s %-8s %-4s %-4s"|format("X" ~ name ~ "1N", src ~ "_b", src, "0", "0") }} sg13_lv_nmos w={{ buffer.wn1 }}u l=0.13u ng=1
{{ "%-6s %-8s %-8s %-4s %-4s"|format("X" ~ name ~ "1P", src ~ "_b", src, "vbuf", "vbuf") }} sg13_lv_pmos w={{ buffer.wp1 }}u l=0.13u ng=1
{{ "%-6s %-8s %-8s %-4s %-4s"|format("X" ~ name ~ "2N", din, src ~ "_b", "0", "0") }} sg13_lv_nmos w={{ buffer.wn2 }}u l=0.13u ng=1
{{ "%-6s %-8s %-8s %-4s %-4s"|format("X" ~ name ~ "2P", din, src ~ "_b", "vbuf", "vbuf") }} sg13_lv_pmos w={{ buffer.wp2 }}u l=0.13u ng=1
{% endfor %}
{% for link in links %}
{% set name = link.suffix | upper %}
{% set wire = "wire_" ~ link.suffix %}
{% set wirein = "wirein_" ~ link.suffix %}
{% set dout = "dout_" ~ link.suffix %}

* link {{ link.about }}
{{ "%-7s %-9s %-9s %-3s %-1s"|format("Xdrv" ~ name, "din_" ~ link.suffix, wire, "vdd", "0") }} swing_drv
{{ "%-7s %-9s %-9s %-3s %-1s"|format("Xwire" ~ name, wire, wirein, "0", "0") }} wire_pi3
{{ "%-7s %-9s %-9s %-3s %-1s"|format("Xrx" ~ name, wirein, dout, "vdd", "0") }} swing_rx
{{ "%-7s %-9s %-9s"|format("Cload" ~ name, dout, "0") }} {{ load_ff }}f
{% endfor %}

{% set probes %}{% for link in links %}v(din_{{ link.suffix }}) v(dout_{{ link.suffix }}) {% endfor %}v(vdd){% endset %}
{% call(index) batch.control(tool, candidates, settle=true) %}
{% if tool %}
tran 2p {{ stop_ns }}n 0 {{ max_step_ps }}p
write hold_{{ index }}.raw {{ probes }}
{% else %}
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 2p {{ stop_ns }}n 0 {{ max_step_ps }}p
wrdata hold_waves.txt {{ probes }}
{% endif %}
{% endcall %}

.end
