* mj_dc_sweep held_level    follower levels at a set hold current
* ------------------------------------------------------------------------------
* held_level.sp    each follower against a 100 nA load
* ------------------------------------------------------------------------------
* Each 1 um follower drives a 100 nA current source, so its source settles at
* the held level that the sweep report gives at 100 nA/um.

.lib cornerMOSlv.lib mos_tt
.temp 27

Vdd vdd 0 1.2

* NMOS follower loaded to vss
XMnf vdd vdd nf_w 0    sg13_lv_nmos w=1u l=0.13u ng=1
Inf  nf_w 0 100n

* PMOS follower loaded from vdd, own n-well on the wire
XMpf 0   0   pf_w pf_w sg13_lv_pmos w=1u l=0.13u ng=1
Ipf  vdd pf_w 100n

.control
op
let held_high_v = v(nf_w)
let held_low_v = v(pf_w)
print held_high_v held_low_v
.endc

.end
