* idle    supply current and held bits at the DC operating point
{{ header }}
{% import "batch.j2" as batch %}
* ------------------------------------------------------------------------------
* One link with din held high and one with din held low. The driver and the
* receiver of each link have their own supply sources, so that each current
* reads apart. The operating point is the state after a hold of any length.
* After the figures, print allv lists the DC voltage of every node, those of
* the driver and receiver under xdrvh, xrxh (held high) and xdrvl, xrxl
* (held low). Those lines are not figures. Keep digits out of the instance
* names, because signoff reads a line such as xrx1.vb = 0.45 as a figure vb.
* ------------------------------------------------------------------------------

{{ batch.setup(tool, setup) -}}
{{ batch.solver() -}}
* supplies
Vdrvh vdd_drv_h 0 {vdd}
Vrxh  vdd_rx_h  0 {vdd}
Vdrvl vdd_drv_l 0 {vdd}
Vrxl  vdd_rx_l  0 {vdd}
Vinh  din_h     0 {vdd}
Vinl  din_l     0 0

* link held high
XdrvH  din_h    wire_h   vdd_drv_h 0 swing_drv
XwireH wire_h   wirein_h 0         0 wire_pi3
XrxH   wirein_h dout_h   vdd_rx_h  0 swing_rx
CloadH dout_h   0        {{ load_ff }}f

* link held low
XdrvL  din_l    wire_l   vdd_drv_l 0 swing_drv
XwireL wire_l   wirein_l 0         0 wire_pi3
XrxL   wirein_l dout_l   vdd_rx_l  0 swing_rx
CloadL dout_l   0        {{ load_ff }}f

{% call(index) batch.control(tool, candidates) %}
op
let drv_current_high_ua = -i(vdrvh) * 1e6
let rx_current_high_ua  = -i(vrxh) * 1e6
let drv_current_low_ua  = -i(vdrvl) * 1e6
let rx_current_low_ua   = -i(vrxl) * 1e6
let current_high_ua = drv_current_high_ua + rx_current_high_ua
let current_low_ua  = drv_current_low_ua + rx_current_low_ua
let current_ua = current_high_ua
if current_low_ua > current_high_ua
  let current_ua = current_low_ua
end
let half = v(vdd_rx_h) / 2
let hold_errors = 0
if v(dout_h) < half
  let hold_errors = hold_errors + 1
end
if v(dout_l) > half
  let hold_errors = hold_errors + 1
end
let wire_high_v = v(wirein_h)
let wire_low_v  = v(wirein_l)
{% for name in figures %}
{% if tool %}
echo "misa: {{ name }} = $&{{ name }}"
{% else %}
print {{ name }}
{% endif %}
{% endfor %}
echo "node voltages at the operating point"
print allv
{% endcall %}

.end
