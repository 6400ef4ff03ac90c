* lumped    PRBS7 bench with the wire lumped as Magic writes it
* ------------------------------------------------------------------------------
* benches/prbs.sp with the pi3 replaced by one 353 ohm resistor and the
* whole 188 fF at the receiver's end, the typical drawn wire as the
* extraction of swing_link holds it.
* ------------------------------------------------------------------------------

* supplies
Vdd  vdd  0 {vdd}
Vbuf vbuf 0 {vdd}

* pattern, 270 bits from 2.0 ns
Vpat pat 0 PWL(
+ 0n 0 8n 0 8.02n 1 9n 1 9.02n 0 14n 0
+ 14.02n 1 16n 1 16.02n 0 20n 0 20.02n 1 21n 1
+ 21.02n 0 22n 0 22.02n 1 23n 1 23.02n 0 26n 0
+ 26.02n 1 30n 1 30.02n 0 32n 0 32.02n 1 33n 1
+ 33.02n 0 36n 0 36.02n 1 37n 1 37.02n 0 38n 0
+ 38.02n 1 40n 1 40.02n 0 42n 0 42.02n 1 45n 1
+ 45.02n 0 46n 0 46.02n 1 47n 1 47.02n 0 48n 0
+ 48.02n 1 49n 1 49.02n 0 51n 0 51.02n 1 56n 1
+ 56.02n 0 57n 0 57.02n 1 58n 1 58.02n 0 62n 0
+ 62.02n 1 65n 1 65.02n 0 68n 0 68.02n 1 69n 1
+ 69.02n 0 71n 0 71.02n 1 72n 1 72.02n 0 74n 0
+ 74.02n 1 76n 1 76.02n 0 77n 0 77.02n 1 79n 1
+ 79.02n 0 80n 0 80.02n 1 81n 1 81.02n 0 82n 0
+ 82.02n 1 84n 1 84.02n 0 85n 0 85.02n 1 89n 1
+ 89.02n 0 90n 0 90.02n 1 92n 1 92.02n 0 95n 0
+ 95.02n 1 97n 1 97.02n 0 98n 0 98.02n 1 99n 1
+ 99.02n 0 101n 0 101.02n 1 102n 1 102.02n 0 103n 0
+ 103.02n 1 106n 1 106.02n 0 107n 0 107.02n 1 110n 1
+ 110.02n 0 112n 0 112.02n 1 114n 1 114.02n 0 116n 0
+ 116.02n 1 117n 1 117.02n 0 118n 0 118.02n 1 119n 1
+ 119.02n 0 120n 0 120.02n 1 121n 1 121.02n 0 122n 0
+ 122.02n 1 129n 1 129.02n 0 135n 0 135.02n 1 136n 1
+ 136.02n 0 141n 0 141.02n 1 143n 1 143.02n 0 147n 0
+ 147.02n 1 148n 1 148.02n 0 149n 0 149.02n 1 150n 1
+ 150.02n 0 153n 0 153.02n 1 157n 1 157.02n 0 159n 0
+ 159.02n 1 160n 1 160.02n 0 163n 0 163.02n 1 164n 1
+ 164.02n 0 165n 0 165.02n 1 167n 1 167.02n 0 169n 0
+ 169.02n 1 172n 1 172.02n 0 173n 0 173.02n 1 174n 1
+ 174.02n 0 175n 0 175.02n 1 176n 1 176.02n 0 178n 0
+ 178.02n 1 183n 1 183.02n 0 184n 0 184.02n 1 185n 1
+ 185.02n 0 189n 0 189.02n 1 192n 1 192.02n 0 195n 0
+ 195.02n 1 196n 1 196.02n 0 198n 0 198.02n 1 199n 1
+ 199.02n 0 201n 0 201.02n 1 203n 1 203.02n 0 204n 0
+ 204.02n 1 206n 1 206.02n 0 207n 0 207.02n 1 208n 1
+ 208.02n 0 209n 0 209.02n 1 211n 1 211.02n 0 212n 0
+ 212.02n 1 216n 1 216.02n 0 217n 0 217.02n 1 219n 1
+ 219.02n 0 222n 0 222.02n 1 224n 1 224.02n 0 225n 0
+ 225.02n 1 226n 1 226.02n 0 228n 0 228.02n 1 229n 1
+ 229.02n 0 230n 0 230.02n 1 233n 1 233.02n 0 234n 0
+ 234.02n 1 237n 1 237.02n 0 239n 0 239.02n 1 241n 1
+ 241.02n 0 243n 0 243.02n 1 244n 1 244.02n 0 245n 0
+ 245.02n 1 246n 1 246.02n 0 247n 0 247.02n 1 248n 1
+ 248.02n 0 249n 0 249.02n 1 256n 1 256.02n 0 262n 0
+ 262.02n 1 263n 1 263.02n 0 268n 0 268.02n 1 270n 1
+ 270.02n 0
+ )
Esrc src 0 pat 0 {vdd}

* input buffer
XB1N src_b src   0    0    sg13_lv_nmos w=1.0u l=0.13u ng=1
XB1P src_b src   vbuf vbuf sg13_lv_pmos w=2.0u l=0.13u ng=1
XB2N din   src_b 0    0    sg13_lv_nmos w=2.0u l=0.13u ng=1
XB2P din   src_b vbuf vbuf sg13_lv_pmos w=4.0u l=0.13u ng=1

* link
Xdrv  din     wire    vdd 0 swing_drv
Rwire wire wire_in 353
Cwire wire_in 0 188f
Xrx   wire_in dout    vdd 0 swing_rx
Cload dout    0       20f

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 2p 276n
wrdata prbs_waves.txt v(din) v(dout) v(wire_in) i(vdd) v(vdd)
.endc

.end
