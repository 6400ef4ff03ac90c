* grd_levels loadline    keeper and clamp of attempt3 swept apart
* ------------------------------------------------------------------------------
* loadline.sp    hold path branches of attempt3 at DC
* ------------------------------------------------------------------------------
* The keeper branch (switch on, diode-connected PMOS) and the clamp stack each
* hang on their own zero-volt source from one swept wire node, so that both
* currents are read at the same wire voltage. The corner's .lib, .temp and
* .param lines are placed after the title by the test.

* supplies
Vdd    vdd    0      {vdd}
Vwire  wire   0      0
Vkeep  keep_w wire   0
Vclamp wire   clamp_w 0

* keeper branch, current into the wire
XMPS   keep   0       vdd    vdd    sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMPK   keep_w keep_w  keep   vdd    sg13_lv_pmos w=0.15u l=15u   ng=1

* clamp stack, current out of the wire
XMNC0  clamp_w clamp_w cl1   0      sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNC1  cl1     clamp_w cl2   0      sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNC2  cl2     clamp_w cl3   0      sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNC3  cl3     clamp_w cl4   0      sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNC4  cl4     clamp_w cl5   0      sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNC5  cl5     clamp_w cl6   0      sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNC6  cl6     clamp_w cl7   0      sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNC7  cl7     clamp_w cl8   0      sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNC8  cl8     clamp_w cl9   0      sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNC9  cl9     clamp_w 0     0      sg13_lv_nmos w=0.15u l=0.13u ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vwire 0 1.2 0.001
let keeper_a = i(Vkeep)
let clamp_a  = i(Vclamp)
wrdata loadline.dat keeper_a clamp_a
.endc

.end
