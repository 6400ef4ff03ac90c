* mj_dc_sweep    lv device currents per um
* ------------------------------------------------------------------------------
* sweep.sp    lv device currents swept at DC
* ------------------------------------------------------------------------------
* Every device is 1 um wide with one finger, so each current is per um.
* Every current is written positive in its working direction. misa_swing.dcsweep
* replaces the .lib and .temp lines below with those of each corner.

.lib cornerMOSlv.lib mos_tt
.temp 27

Vdd   vdd   0     1.2

* nmos_on: pull-down, drain swept
Vnon_d   non_d   0       0
XMnon    non_d   vdd     0       0       sg13_lv_nmos w=1u l=0.13u ng=1

* pmos_on: pull-up, the source value is Vsd
Vpon_d   vdd     pon_d   0
XMpon    pon_d   0       vdd     vdd     sg13_lv_pmos w=1u l=0.13u ng=1

* nmos_follower: source on the wire, body at 0
Vnf_w    nf_w    0       0
XMnf     vdd     vdd     nf_w    0       sg13_lv_nmos w=1u l=0.13u ng=1

* pmos_follower: own n-well tied to the wire
Vpf_w    pf_w    0       0
XMpf     0       0       pf_w    pf_w    sg13_lv_pmos w=1u l=0.13u ng=1

* nmos_sub: gate swept at Vds = 0.6 V
Vns_g    ns_g    0       0
Vns_d1   ns_d1   0       0.6
Vns_d2   ns_d2   0       0.6
XMns1    ns_d1   ns_g    0       0       sg13_lv_nmos w=1u l=0.13u ng=1
XMns2    ns_d2   ns_g    0       0       sg13_lv_nmos w=1u l=1.0u ng=1

* pmos_sub: the gate source value is Vsg, Vsd = 0.6 V
Vps_g    vdd     ps_g    0
Vps_d1   ps_d1   0       0.6
Vps_d2   ps_d2   0       0.6
XMps1    ps_d1   ps_g    vdd     vdd     sg13_lv_pmos w=1u l=0.13u ng=1
XMps2    ps_d2   ps_g    vdd     vdd     sg13_lv_pmos w=1u l=1.0u ng=1

.control
set wr_singlescale
set wr_vecnames

* pull-down and pull-up
dc Vnon_d 0 1.2 0.005
let id = -i(Vnon_d)
wrdata nmos_on.dat id

dc Vpon_d 0 1.2 0.005
let id = -i(Vpon_d)
wrdata pmos_on.dat id

* followers
dc Vnf_w 0 1.2 0.005
let id = i(Vnf_w)
wrdata nmos_follower.dat id

dc Vpf_w 0 1.2 0.005
let id = -i(Vpf_w)
wrdata pmos_follower.dat id

* sensing inverter devices
dc Vns_g 0 1.2 0.005
let id_l013 = -i(Vns_d1)
let id_l100 = -i(Vns_d2)
wrdata nmos_sub.dat id_l013 id_l100

dc Vps_g 0 1.2 0.005
let id_l013 = i(Vps_d1)
let id_l100 = i(Vps_d2)
wrdata pmos_sub.dat id_l013 id_l100
.endc

.end
