* ----------------------------------------------------------------------
* behavioural.spice  Behavioural stand-ins for the loop benches
* ----------------------------------------------------------------------
* Benches only. The loop script uses a stand-in for a block only when it
* is asked to and the block's own subcircuit is missing or empty.

* ----------------------------------------------------------------------
* Phase-domain oscillator and divider chain
* ----------------------------------------------------------------------
* dev integrates the frequency error of the divided clock, in cycles of
* fb, so its voltage stays near zero and keeps the solver's relative
* tolerance meaningful. The integrator is scaled to 1 uF and 1 Mohm (a
* 1 s time constant) because a 1 F node with a 1 Tohm leak defeats the
* operating point. The integrator is held off at time zero, because its
* DC gain from vtune would otherwise close the loop through the
* detector's undefined state in the operating point. The edge is a steep
* function of the phase, inverted here and restored by a copy of the
* output of tspc_div2 (the node that holds its state and the two
* inverters after it), so the detector sees the edge and load of the IP.
.subckt fb_model vdd vss vtune fb
+ fbase=400e6 ratio=16 vlock=0.6 k1=380e6 k2=0 k3=0 phase0=0 delay=0

* frequency error integrator
Vhold   hold  vss   pwl(0 0 1p 1)
Bdev    vss   dev   i = v(hold,vss)*1e-6*(k1*(v(vtune)-vlock) + k2*(v(vtune)-vlock)^2 + k3*(v(vtune)-vlock)^3)/ratio
Cdev    dev   vss   1u
Rdev    dev   vss   1meg

* edge generator
Bedge   raw   vss   v = v(vdd,vss)*0.5*(1 - tanh(30*sin(6.283185307*(fbase*(time-delay) + v(dev,vss) - phase0))))
Redge   raw   soft  1k
Cedge   soft  vss   10f

* output of tspc_div2
XM7     state   soft    vdd     vdd  sg13_lv_pmos w=1.5u l=0.13u
XM8     state   soft    state_s vss  sg13_lv_nmos w=1u   l=0.13u
XM9     state_s soft    vss     vss  sg13_lv_nmos w=1u   l=0.13u
XM10    state_n state   vss     vss  sg13_lv_nmos w=1u   l=0.13u
XM11    state_n state   vdd     vdd  sg13_lv_pmos w=2u   l=0.13u
XM12    fb      state_n vss     vss  sg13_lv_nmos w=3u   l=0.13u
XM13    fb      state_n vdd     vdd  sg13_lv_pmos w=6u   l=0.13u
C1      state   vss     2f
C2      state_n vss     2f
.ends fb_model

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
.subckt bias vdd vss nbias pbias vpark
IN      vdd   nbias 20u
XMN     nbias nbias vss   vss  sg13_lv_nmos w=2u l=0.5u
IP      pbias vss   20u
XMP     pbias pbias vdd   vdd  sg13_lv_pmos w=4u l=0.5u
RP1     vdd   vpark 10k
RP2     vpark vss   10k
CP      vpark vss   5p
.ends bias

* ----------------------------------------------------------------------
* Reference buffer
* ----------------------------------------------------------------------
.subckt refbuf vdd vss ref ref_buf
X1      mid     ref   vdd vss  sg13g2_buf_1
X2      ref_buf mid   vdd vss  sg13g2_buf_4
.ends refbuf

* ----------------------------------------------------------------------
* Interpolator
* ----------------------------------------------------------------------
* Ideal delay lines, matched at both ends, so each junction carries half
* the drive, restored by the output sources.
.subckt interp_line vdd vss in t0 t1 t2 t3
E1      drive vss   in    vss  1
R1      drive j0    50
T1      j0    vss   j1    vss  z0=50 td=625p
T2      j1    vss   j2    vss  z0=50 td=625p
T3      j2    vss   j3    vss  z0=50 td=625p
R2      j3    vss   50
E0      t0    vss   j0    vss  2
E2      t1    vss   j1    vss  2
E3      t2    vss   j2    vss  2
E4      t3    vss   j3    vss  2
.ends interp_line

.subckt interp vdd vss nbias up dn up0 up1 up2 up3 dn0 dn1 dn2 dn3
XU      vdd vss up up0 up1 up2 up3 interp_line
XD      vdd vss dn dn0 dn1 dn2 dn3 interp_line
.ends interp

* ----------------------------------------------------------------------
* Charge pump
* ----------------------------------------------------------------------
.subckt pump vdd vss nbias up0 up1 up2 up3 dn0 dn1 dn2 dn3 pump_en park vctrl vpark
.param unit=40u
Bpump   vss   vctrl i = unit*(v(pump_en,vss)/v(vdd,vss))*(1 - v(park,vss)/v(vdd,vss))
+ * (u(v(up0,vss)-0.5*v(vdd,vss)) + u(v(up1,vss)-0.5*v(vdd,vss))
+ +  u(v(up2,vss)-0.5*v(vdd,vss)) + u(v(up3,vss)-0.5*v(vdd,vss))
+ -  u(v(dn0,vss)-0.5*v(vdd,vss)) - u(v(dn1,vss)-0.5*v(vdd,vss))
+ -  u(v(dn2,vss)-0.5*v(vdd,vss)) - u(v(dn3,vss)-0.5*v(vdd,vss)))
Bpark   vctrl vpark i = v(vctrl,vpark)*1e-3*v(park,vss)/v(vdd,vss)
.ends pump

* ----------------------------------------------------------------------
* Loop filter
* ----------------------------------------------------------------------
.subckt lpf vctrl vtune vss
R1      vctrl zero  4.5k
C1      zero  vss   120p
C2      vctrl vss   8p
R3      vctrl vtune 2k
C3      vtune vss   3p
.ends lpf

* ----------------------------------------------------------------------
* Window comparator
* ----------------------------------------------------------------------
.subckt vwin vdd vss nbias vctrl low high
Blow    low   vss   v = v(vdd,vss)*0.5*(1 - tanh(200*(v(vctrl,vss) - 0.35)))
Bhigh   high  vss   v = v(vdd,vss)*0.5*(1 + tanh(200*(v(vctrl,vss) - v(vdd,vss) + 0.35)))
.ends vwin
