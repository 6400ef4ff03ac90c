* mj_dc_sweep charge    gate and drain capacitance of lv devices
* ------------------------------------------------------------------------------
* charge.sp    gate and drain capacitance per um
* ------------------------------------------------------------------------------
* Each device is 1 um wide. A terminal is ramped over 1.2 V in 1 ns with
* every other terminal on a rail, and the mean charging current gives the
* capacitance that a switching node sees over the full swing.

.lib cornerMOSlv.lib mos_tt
.temp 27

Vdd vdd 0 1.2

* gate ramps
Vgn gn 0 PWL(0 0 1n 1.2)
XMgn 0 gn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Vgp gp 0 PWL(0 1.2 1n 0)
XMgp vdd gp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* drain ramps, gate off
Vdn dn 0 PWL(0 0 1n 1.2)
XMdn dn 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Vdp dp 0 PWL(0 1.2 1n 0)
XMdp dp vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.control
set num_threads=1
tran 1p 1n
let cg_n = -i(vgn) * 1n / 1.2 * 1e15
let cg_p = i(vgp) * 1n / 1.2 * 1e15
let cd_n = -i(vdn) * 1n / 1.2 * 1e15
let cd_p = i(vdp) * 1n / 1.2 * 1e15
meas tran cg_n_ff avg cg_n from=50p to=950p
meas tran cg_p_ff avg cg_p from=50p to=950p
meas tran cd_n_ff avg cd_n from=50p to=950p
meas tran cd_p_ff avg cd_p from=50p to=950p
.endc
.end
