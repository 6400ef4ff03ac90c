* swing_rx    hand-made extraction for the pi3 check tests
.subckt swing_rx wire_in dout vdd vss
X0 sense wire_in__t0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
X1 sense wire_in__t0 vss vss sg13_lv_nmos w=1.5u l=0.13u
X2 dout sense vss vss sg13_lv_nmos w=1u l=0.13u
Rw0 wire_in wire_in__t0 30
Cw0 wire_in__t0 vss 0.5f
Cw1 wire_in__t0 dout 0.01f
.ends swing_rx
