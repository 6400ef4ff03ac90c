* grd_levels attempt2    current-source keeper into one long diode NMOS
* ------------------------------------------------------------------------------
* attempt2.sp    hold path of scheme 2 with its pull-down
* ------------------------------------------------------------------------------
* The keeper's gate is at 0, so it is a long-channel current source into one
* diode-connected NMOS 6 um long. misa_swing.levels places the corner's .lib,
* .temp and .param lines after the title.

* supplies
Vdd_high vdd_high 0 {vdd}
Vdd_low  vdd_low  0 {vdd}

* held high, switch on and pull-down off
XMPS_h keep_h 0        vdd_high vdd_high sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMPK_h wire_h 0        keep_h   vdd_high sg13_lv_pmos w=0.15u l=20u   ng=1
XMNC_h wire_h wire_h   0        0        sg13_lv_nmos w=0.15u l=6u    ng=1
XMND_h wire_h 0        0        0        sg13_lv_nmos w=6u    l=0.13u ng=3

* held low, switch off and pull-down on
XMPS_l keep_l vdd_low  vdd_low  vdd_low  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMPK_l wire_l 0        keep_l   vdd_low  sg13_lv_pmos w=0.15u l=20u   ng=1
XMNC_l wire_l wire_l   0        0        sg13_lv_nmos w=0.15u l=6u    ng=1
XMND_l wire_l vdd_low  0        0        sg13_lv_nmos w=6u    l=0.13u ng=3

.control
set num_threads=1
op
echo "misa: candidate = 0"
let wire_high_v     = v(wire_h)
let wire_low_v      = v(wire_l)
let current_high_ua = -i(vdd_high) * 1e6
let current_low_ua  = -i(vdd_low) * 1e6
echo "misa: wire_high_v = $&wire_high_v"
echo "misa: wire_low_v = $&wire_low_v"
echo "misa: current_high_ua = $&current_high_ua"
echo "misa: current_low_ua = $&current_low_ua"
echo "misa: done = 1"
.endc

.end
