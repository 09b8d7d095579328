interp pulse transfer, UP and DN at 0.3, 0.5 and 1.0 ns, then both at 0.47 ns

* ----------------------------------------------------------------------
* interp.sp  Per-tap pulse transfer of the interpolator
* ----------------------------------------------------------------------

Vdd   vdd  0  {vdd}

* bias stand-in
* Holds half of vdd across rppd and mirrors that current into the kit diode,
* so nbias follows supply over rppd as the bias block will.
Ehalf  half   0      vdd  0  0.5
XRREF  half   sense  0    rppd w=0.5u l=57u b=0
Vsense sense  0      0
Fbias  vdd    nbias  Vsense  1
XMD    nbias  nbias  0  0  sg13_lv_nmos w=2u l=0.5u

* detector outputs
* UP and DN in turn at 0.3, 0.5 and 1.0 ns, then both at 0.47 ns as in lock.
* Pulses of one line are 5 ns apart so the last tap clears before the next.
Vup   up_src  0  PWL(0 0  1.000n 0  1.020n {vdd}  1.320n {vdd}  1.340n 0
+                       6.000n 0  6.020n {vdd}  6.520n {vdd}  6.540n 0
+                      11.000n 0 11.020n {vdd} 12.020n {vdd} 12.040n 0
+                      18.500n 0 18.520n {vdd} 18.990n {vdd} 19.010n 0)
Vdn   dn_src  0  PWL(0 0  3.500n 0  3.520n {vdd}  3.820n {vdd}  3.840n 0
+                       8.500n 0  8.520n {vdd}  9.020n {vdd}  9.040n 0
+                      13.500n 0 13.520n {vdd} 14.520n {vdd} 14.540n 0
+                      18.500n 0 18.520n {vdd} 18.990n {vdd} 19.010n 0)
XBUP  up  up_src  vdd 0 sg13g2_buf_4
XBDN  dn  dn_src  vdd 0 sg13g2_buf_4

* device under test
XDUT  vdd 0 nbias up dn up0 up1 up2 up3 dn0 dn1 dn2 dn3 interp

* pump unit inputs
XLU0  lu0 up0 vdd vdd 0 sg13g2_nand2_1
XLU1  lu1 up1 vdd vdd 0 sg13g2_nand2_1
XLU2  lu2 up2 vdd vdd 0 sg13g2_nand2_1
XLU3  lu3 up3 vdd vdd 0 sg13g2_nand2_1
XLD0  ld0 dn0 vdd vdd 0 sg13g2_nand2_1
XLD1  ld1 dn1 vdd vdd 0 sg13g2_nand2_1
XLD2  ld2 dn2 vdd vdd 0 sg13g2_nand2_1
XLD3  ld3 dn3 vdd vdd 0 sg13g2_nand2_1
CU0   up0 0 20f
CU1   up1 0 20f
CU2   up2 0 20f
CU3   up3 0 20f
CD0   dn0 0 20f
CD1   dn1 0 20f
CD2   dn2 0 20f
CD3   dn3 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 5p 23n
let bias = mean(i(vsense)) * 1e6
echo "bias_ua = $&bias"
wrdata interp.txt v(up) v(dn) v(up0) v(up1) v(up2) v(up3) v(dn0) v(dn1) v(dn2) v(dn3)
+ v(xdut.xup.n1)
+ v(xdut.xup.n3) v(xdut.xup.n4) v(xdut.xup.n5) v(xdut.xup.n6) v(xdut.xup.n7) v(xdut.xup.n8) v(xdut.xup.n9) v(xdut.xup.n10) v(xdut.xup.n11)
+ v(xdut.xup.n13) v(xdut.xup.n14) v(xdut.xup.n15) v(xdut.xup.n16) v(xdut.xup.n17) v(xdut.xup.n18) v(xdut.xup.n19) v(xdut.xup.n20) v(xdut.xup.n21)
+ v(xdut.xup.n23) v(xdut.xup.n24) v(xdut.xup.n25) v(xdut.xup.n26) v(xdut.xup.n27) v(xdut.xup.n28) v(xdut.xup.n29) v(xdut.xup.n30) v(xdut.xup.n31)
.endc

.end
