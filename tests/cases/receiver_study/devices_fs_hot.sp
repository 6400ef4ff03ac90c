* devices_fs_hot    on and off currents of the receivers' wire devices at fs_hot
* ------------------------------------------------------------------------------
* Each device is 1 um wide and 0.13 um long. The levels are the held high
* level and the reset bias of each scheme at fs_hot: tracking on grd (run
* grd_levels) and armed on grd_kick (run grd_kick_levels). Currents in nA.
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_fs
.temp 125

* set device, gate on the wire, source on vss
Vsa dsa 0 0.6
Vgsa gsa 0 0.3866
Xsa dsa gsa 0 0 sg13_lv_nmos w=1u l=0.13u
Vsb dsb 0 0.6
Xsb dsb gsb 0 0 sg13_lv_nmos w=1u l=0.13u
Vgsb gsb 0 0.417
Vsk dsk 0 0.6
Xsk dsk gsk 0 0 sg13_lv_nmos w=1u l=0.13u
Vgsk gsk 0 1.0
Vso dso 0 1.2
Xso dso 0 0 0 sg13_lv_nmos w=1u l=0.13u

* reset device, gate on vb, source on the wire
Vrt drt 0 0.6
Vgrt grt 0 0.346
Xrt drt grt 0 0 sg13_lv_nmos w=1u l=0.13u
Vra dra 0 0.6
Vgra gra 0 0.537
Xra dra gra 0 0 sg13_lv_nmos w=1u l=0.13u
Vlt dlt 0 1.2
Vglt glt 0 0.346
Vslt slt 0 0.3866
Xlt dlt glt slt 0 sg13_lv_nmos w=1u l=0.13u
Vla dla 0 1.2
Vgla gla 0 0.537
Vsla sla 0 0.417
Xla dla gla sla 0 sg13_lv_nmos w=1u l=0.13u

.control
op
let set_on_tracking = -i(Vsa) * 1e9
let set_on_armed    = -i(Vsb) * 1e9
let set_on_kick     = -i(Vsk) * 1e9
let set_off         = -i(Vso) * 1e9
let reset_on_tracking  = -i(Vrt) * 1e9
let reset_on_armed     = -i(Vra) * 1e9
let reset_off_tracking = -i(Vlt) * 1e9
let reset_off_armed    = -i(Vla) * 1e9
print set_on_tracking set_on_armed set_on_kick set_off
print reset_on_tracking reset_on_armed reset_off_tracking reset_off_armed
.endc

.end
