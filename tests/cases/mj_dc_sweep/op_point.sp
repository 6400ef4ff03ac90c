* mj_dc_sweep op_point    lv devices at one bias each
* ------------------------------------------------------------------------------
* op_point.sp    single-transistor operating points
* ------------------------------------------------------------------------------
* Each transistor sits alone between its own sources, at one point of
* sweep.sp: nmos_on at Vgs = 1.2 V, Vds = 0.6 V and pmos_follower with the
* wire at 0.7 V. The currents are printed positive in their working direction.

.lib cornerMOSlv.lib mos_tt
.temp 27

* nmos_on point
Vn_d     n_d     0       0.6
Vn_g     n_g     0       1.2
XMn      n_d     n_g     0       0       sg13_lv_nmos w=1u l=0.13u ng=1

* pmos_follower point
Vp_w     p_w     0       0.7
XMp      0       0       p_w     p_w     sg13_lv_pmos w=1u l=0.13u ng=1

.control
op
let nmos_on_id = -i(Vn_d)
let pmos_follower_id = -i(Vp_w)
print nmos_on_id pmos_follower_id
.endc

.end
