* ----------------------------------------------------------------------
* interp.spice  Four-tap pulse interpolator on starved delay lines
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Delay stages
* ----------------------------------------------------------------------

.subckt interp_starved vdd vss nbias pbias in out

* 100 uA from 5 pbias units
XMPS  source_p  pbias  vdd       vdd  sg13_lv_pmos w=4u   l=0.5u  m=5
* small switches keep the input load of a stage light
XMP   out       in     source_p  vdd  sg13_lv_pmos w=1u   l=0.13u
XMN   out       in     source_n  vss  sg13_lv_nmos w=0.5u l=0.13u
* 100 uA from 5 nbias units
XMNS  source_n  nbias  vss       vss  sg13_lv_nmos w=2u   l=0.5u  m=5

* wire estimate
CW    out       vss    1f

.ends interp_starved

* The unit inverts, so consecutive starved stages see opposite pulse
* polarities and their rise and fall errors cancel in pairs. The two plain
* inverters give the next starved stage a sharp edge, which keeps a 0.3 ns
* pulse from shrinking at ss_hot.
.subckt interp_unit vdd vss nbias pbias in out

XS    vdd vss nbias pbias in ramp interp_starved

* edge restore
* near-minimum inverters, so the ramp node carries little more than wire
XMP1  sharp     ramp   vdd       vdd  sg13_lv_pmos w=1u   l=0.13u
XMN1  sharp     ramp   vss       vss  sg13_lv_nmos w=0.5u l=0.13u
XMP2  out       sharp  vdd       vdd  sg13_lv_pmos w=1u   l=0.13u
XMN2  out       sharp  vss       vss  sg13_lv_nmos w=0.5u l=0.13u

* wire estimate
CW    out       vss    1f

.ends interp_unit

* ----------------------------------------------------------------------
* Tapped delay line
* ----------------------------------------------------------------------

* A tap step is one lone starved stage and five units. The lone stage makes
* the count of starved stages even, so every tap keeps the input polarity
* and the rise and fall errors of a step cancel.
.subckt interp_line vdd vss nbias pbias in tap0 tap1 tap2 tap3

* tap step 1
XS1   vdd vss nbias pbias in   s1   interp_starved
XU1   vdd vss nbias pbias s1   n1   interp_unit
XU2   vdd vss nbias pbias n1   n2   interp_unit
XU3   vdd vss nbias pbias n2   n3   interp_unit
XU4   vdd vss nbias pbias n3   n4   interp_unit
XU5   vdd vss nbias pbias n4   n5   interp_unit

* tap step 2
XS2   vdd vss nbias pbias n5   s2   interp_starved
XU6   vdd vss nbias pbias s2   n6   interp_unit
XU7   vdd vss nbias pbias n6   n7   interp_unit
XU8   vdd vss nbias pbias n7   n8   interp_unit
XU9   vdd vss nbias pbias n8   n9   interp_unit
XU10  vdd vss nbias pbias n9   n10  interp_unit

* tap step 3
XS3   vdd vss nbias pbias n10  s3   interp_starved
XU11  vdd vss nbias pbias s3   n11  interp_unit
XU12  vdd vss nbias pbias n11  n12  interp_unit
XU13  vdd vss nbias pbias n12  n13  interp_unit
XU14  vdd vss nbias pbias n13  n14  interp_unit
XU15  vdd vss nbias pbias n14  n15  interp_unit

* dummy load
* The last tap node drives one more starved input, as the others do, to
* keep the last tap step equal to the first two.
XS4   vdd vss nbias pbias n15  idle interp_starved

* tap drivers
XT0   tap0  in   vdd vss sg13g2_buf_2
XT1   tap1  n5   vdd vss sg13g2_buf_2
XT2   tap2  n10  vdd vss sg13g2_buf_2
XT3   tap3  n15  vdd vss sg13g2_buf_2

.ends interp_line

* ----------------------------------------------------------------------
* Interpolator
* ----------------------------------------------------------------------

.subckt interp vdd vss nbias up dn up0 up1 up2 up3 dn0 dn1 dn2 dn3

* local pbias
* one nbias unit, 20 uA, into the PMOS diode that the stages mirror
XMB   pbias  nbias  vss   vss  sg13_lv_nmos w=2u l=0.5u
XMBD  pbias  pbias  vdd   vdd  sg13_lv_pmos w=4u l=0.5u

* bias decoupling
* Every unit kicks the bias lines through gate overlap as it switches, so
* both lines are held by MIM to keep the delay free of pulse history.
* 600 fF each holds the kick under 10 mV.
XCN   nbias  vss    cap_cmim w=20u l=20u
XCP   pbias  vdd    cap_cmim w=20u l=20u

* delay lines
XUP   vdd vss nbias pbias up  up0 up1 up2 up3 interp_line
XDN   vdd vss nbias pbias dn  dn0 dn1 dn2 dn3 interp_line

.ends interp
