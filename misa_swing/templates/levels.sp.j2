* levels    held wire levels of the link at the DC operating point
{{ header }}
{% import "batch.j2" as batch %}
* ------------------------------------------------------------------------------
* levels.sp.j2    link held high and held low at DC
* ------------------------------------------------------------------------------
* Every driver and receiver has its own supply source, so that the current of
* each is read apart.

{{ batch.setup(true, setup) -}}
* supplies
Vdd_drv_h vdd_drv_h 0 {vdd}
Vdd_rx_h  vdd_rx_h  0 {vdd}
Vdd_drv_l vdd_drv_l 0 {vdd}
Vdd_rx_l  vdd_rx_l  0 {vdd}

* inputs
Vdin_h din_h 0 {vdd}
Vdin_l din_l 0 0

* link held high
Xdrvh  din_h     wire_h    vdd_drv_h 0 swing_drv
Xwireh wire_h    wire_in_h 0         0 wire_pi3
Xrxh   wire_in_h dout_h    vdd_rx_h  0 swing_rx
Cloadh dout_h    0         {{ load_ff }}f

* link held low
Xdrvl  din_l     wire_l    vdd_drv_l 0 swing_drv
Xwirel wire_l    wire_in_l 0         0 wire_pi3
Xrxl   wire_in_l dout_l    vdd_rx_l  0 swing_rx
Cloadl dout_l    0         {{ load_ff }}f

{% call(index) batch.control(true, candidates) %}
op
{% for name, expression in figures %}
let {{ name }} = {{ expression }}
echo "misa: {{ name }} = $&{{ name }}"
{% endfor %}
{% endcall %}

.end
