* idle    supply current and held bits at the DC operating point
{{ header }}
{% import "batch.j2" as batch %}
* ------------------------------------------------------------------------------
* One link with din held high and one with din held low, each on its own
* supply. The operating point is the state after a hold of any length.
* ------------------------------------------------------------------------------

{{ batch.setup(tool, setup) -}}
* supplies
Vddh vddh 0 {vdd}
Vddl vddl 0 {vdd}
Vinh din_h 0 {vdd}
Vinl din_l 0 0

* link held high
XdrvH  din_h    wire_h   vddh 0 swing_drv
XwireH wire_h   wirein_h 0    0 wire_pi3
XrxH   wirein_h dout_h   vddh 0 swing_rx
CloadH dout_h   0        {{ load_ff }}f

* link held low
XdrvL  din_l    wire_l   vddl 0 swing_drv
XwireL wire_l   wirein_l 0    0 wire_pi3
XrxL   wirein_l dout_l   vddl 0 swing_rx
CloadL dout_l   0        {{ load_ff }}f

{% call(index) batch.control(tool, candidates) %}
op
let current_high_ua = -i(vddh) * 1e6
let current_low_ua  = -i(vddl) * 1e6
let current_ua = current_high_ua
if current_low_ua > current_high_ua
  let current_ua = current_low_ua
end
let half = v(vddh) / 2
let hold_errors = 0
if v(dout_h) < half
  let hold_errors = hold_errors + 1
end
if v(dout_l) > half
  let hold_errors = hold_errors + 1
end
let wire_high_v = v(wirein_h)
let wire_low_v  = v(wirein_l)
{% for name in ("current_ua", "hold_errors", "current_high_ua", "current_low_ua", "wire_high_v", "wire_low_v") %}
{% if tool %}
echo "misa: {{ name }} = $&{{ name }}"
{% else %}
print {{ name }}
{% endif %}
{% endfor %}
{% endcall %}

.end
