* ----------------------------------------------------------------------
* interp.spice  Four-tap pulse interpolator on inverter chains
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------

* Each stage is loaded by the gate of the next one, so the delay follows
* gate length and needs no capacitor. Widths are twice those of the first
* sizing that met the rows, to cut threshold mismatch along the line.
.subckt interp_slow vdd vss in out
* 0.255 um puts a tap step of ten stages at 577 ps at tt
XMN   out  in  vss  vss  sg13_lv_nmos w=4u   l=0.255u  $ length sets the stage delay, width the mismatch
* 1.9 times the NMOS width, a little strong, so a 0.3 ns pulse loses
* little at ss_hot and long pulses widen slowly at tt and ff_cold
XMP   out  in  vdd  vdd  sg13_lv_pmos w=7.6u l=0.255u  $ 1.9 x NMOS, short pulses survive ss_hot
.ends interp_slow

.subckt interp_drive vdd vss in out
* output stage of sg13g2_buf_4, for the pump unit gates and the next slow stage
XMN   out  in  vss  vss  sg13_lv_nmos w=2.96u l=0.13u  $ buf_4 output NMOS, drives tap and next stage
XMP   out  in  vdd  vdd  sg13_lv_pmos w=4.48u l=0.13u  $ buf_4 output PMOS
.ends interp_drive

* ----------------------------------------------------------------------
* Tapped delay line
* ----------------------------------------------------------------------

* A tap step is nine slow stages and one drive stage, so every tap keeps
* the input polarity. The drive stage restores a sharp edge once a step
* and drives the tap and the next slow stage together.
.subckt interp_line vdd vss in tap0 tap1 tap2 tap3

* tap 0
XS1   vdd vss in   n1   interp_slow
XD0   vdd vss n1   tap0 interp_drive

* tap step 1
XS3   vdd vss tap0 n3   interp_slow
XS4   vdd vss n3   n4   interp_slow
XS5   vdd vss n4   n5   interp_slow
XS6   vdd vss n5   n6   interp_slow
XS7   vdd vss n6   n7   interp_slow
XS8   vdd vss n7   n8   interp_slow
XS9   vdd vss n8   n9   interp_slow
XS10  vdd vss n9   n10  interp_slow
XS11  vdd vss n10  n11  interp_slow
XD1   vdd vss n11  tap1 interp_drive

* tap step 2
XS13  vdd vss tap1 n13  interp_slow
XS14  vdd vss n13  n14  interp_slow
XS15  vdd vss n14  n15  interp_slow
XS16  vdd vss n15  n16  interp_slow
XS17  vdd vss n16  n17  interp_slow
XS18  vdd vss n17  n18  interp_slow
XS19  vdd vss n18  n19  interp_slow
XS20  vdd vss n19  n20  interp_slow
XS21  vdd vss n20  n21  interp_slow
XD2   vdd vss n21  tap2 interp_drive

* tap step 3
XS23  vdd vss tap2 n23  interp_slow
XS24  vdd vss n23  n24  interp_slow
XS25  vdd vss n24  n25  interp_slow
XS26  vdd vss n25  n26  interp_slow
XS27  vdd vss n26  n27  interp_slow
XS28  vdd vss n27  n28  interp_slow
XS29  vdd vss n28  n29  interp_slow
XS30  vdd vss n29  n30  interp_slow
XS31  vdd vss n30  n31  interp_slow
XD3   vdd vss n31  tap3 interp_drive

* dummy load
* The last tap has no slow stage after it. A MIM of about one slow-stage
* gate keeps the last drive stage as loaded as the others.
XCD   tap3 vss cap_cmim w=4.4u l=4.4u

.ends interp_line

* ----------------------------------------------------------------------
* Interpolator
* ----------------------------------------------------------------------

* nbias is kept on the port list for the pump and bias wiring. The plain
* inverter chains draw no bias current.
.subckt interp vdd vss nbias up dn up0 up1 up2 up3 dn0 dn1 dn2 dn3

XUP   vdd vss up  up0 up1 up2 up3 interp_line
XDN   vdd vss dn  dn0 dn1 dn2 dn3 interp_line

.ends interp
