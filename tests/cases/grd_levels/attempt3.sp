* grd_levels attempt3    diode keeper into a stack of ten diode NMOS
* ------------------------------------------------------------------------------
* attempt3.sp    hold path of scheme 3 with its pull-down
* ------------------------------------------------------------------------------
* The keeper is a diode-connected long PMOS, so its current falls as the wire
* rises. Every clamp gate is on the wire and every clamp body on vss.
* misa_swing.levels places the corner's .lib, .temp and .param lines after the
* title.

* supplies
Vdd_high vdd_high 0 {vdd}
Vdd_low  vdd_low  0 {vdd}

* held high, switch on and pull-down off
XMPS_h  keep_h  0        vdd_high vdd_high sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMPK_h  wire_h  wire_h   keep_h   vdd_high sg13_lv_pmos w=0.15u l=15u   ng=1
XMNC0_h wire_h  wire_h   cl1_h    0        sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNC1_h cl1_h   wire_h   cl2_h    0        sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNC2_h cl2_h   wire_h   cl3_h    0        sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNC3_h cl3_h   wire_h   cl4_h    0        sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNC4_h cl4_h   wire_h   cl5_h    0        sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNC5_h cl5_h   wire_h   cl6_h    0        sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNC6_h cl6_h   wire_h   cl7_h    0        sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNC7_h cl7_h   wire_h   cl8_h    0        sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNC8_h cl8_h   wire_h   cl9_h    0        sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNC9_h cl9_h   wire_h   0        0        sg13_lv_nmos w=0.15u l=0.13u ng=1
XMND_h  wire_h  0        0        0        sg13_lv_nmos w=6u    l=0.13u ng=3

* held low, switch off and pull-down on
XMPS_l  keep_l  vdd_low  vdd_low  vdd_low  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMPK_l  wire_l  wire_l   keep_l   vdd_low  sg13_lv_pmos w=0.15u l=15u   ng=1
XMNC0_l wire_l  wire_l   cl1_l    0        sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNC1_l cl1_l   wire_l   cl2_l    0        sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNC2_l cl2_l   wire_l   cl3_l    0        sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNC3_l cl3_l   wire_l   cl4_l    0        sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNC4_l cl4_l   wire_l   cl5_l    0        sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNC5_l cl5_l   wire_l   cl6_l    0        sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNC6_l cl6_l   wire_l   cl7_l    0        sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNC7_l cl7_l   wire_l   cl8_l    0        sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNC8_l cl8_l   wire_l   cl9_l    0        sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNC9_l cl9_l   wire_l   0        0        sg13_lv_nmos w=0.15u l=0.13u ng=1
XMND_l  wire_l  vdd_low  0        0        sg13_lv_nmos w=6u    l=0.13u ng=3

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
