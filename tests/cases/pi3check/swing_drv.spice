* swing_drv    hand-made extraction for the pi3 check tests
.subckt swing_drv din wire vdd vss
X0 vdd gate wire__t1 vss sg13_lv_nmos w=2u l=0.13u
X1 wire__t2 gate vss wire__t3 sg13_lv_pmos w=2u l=0.13u
X2 gate din vss vss sg13_lv_nmos w=1u l=0.13u
Rw0 wire wire__t1 2
Rw1 wire wire__t2 2
Rw2 wire wire__t3 500
Cw0 wire vss 4f
Cw1 wire vdd 2f
Cw2 wire gate 1f
Cw3 gate vss 0.5f
.ends swing_drv
