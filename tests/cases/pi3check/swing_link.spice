* swing_link    hand-made extraction for the pi3 check tests
* The drawn wire between the cells is 340 ohm and 200 fF to vss plus
* 0.3 fF to vdd, so the check must find 340 ohm and 200.3 fF.
.subckt swing_link din dout vdd vss
X0 vdd xdrv_gate wire__t1 vss sg13_lv_nmos w=2u l=0.13u
X1 wire__t2 xdrv_gate vss wire__t3 sg13_lv_pmos w=2u l=0.13u
X2 xdrv_gate din vss vss sg13_lv_nmos w=1u l=0.13u
X3 xrx_sense wire__t9 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
X4 xrx_sense wire__t9 vss vss sg13_lv_nmos w=1.5u l=0.13u
X5 dout xrx_sense vss vss sg13_lv_nmos w=1u l=0.13u
Rw0 wire wire__t1 2
Rw1 wire wire__t2 2
Rw2 wire wire__t3 500
Rw3 wire wire__t9 370
Cw0 wire vss 4f
Cw1 wire vdd 2f
Cw2 wire xdrv_gate 1f
Cw3 xdrv_gate vss 0.5f
Cw4 wire__t9 vss 200.5f
Cw5 wire__t9 dout 0.01f
Cw6 wire__t9 vdd 0.3f
.ends swing_link
