* ----------------------------------------------------------------------
* cml2cmos.spice  CML to CMOS converter with duty-cycle correction
* ----------------------------------------------------------------------

.subckt cml2cmos vdd vss nbias in_p in_n out

* ----------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------
XM1  amp_p  in_n   tail  vss sg13_lv_nmos w=8u l=0.13u ng=4    $ switches fully at 0.35 V differential
XM2  amp_n  in_p   tail  vss sg13_lv_nmos w=8u l=0.13u ng=4    $ matched to XM1
XM3  tail   nbias  vss   vss sg13_lv_nmos w=2u l=0.5u m=20     $ 400 uA, 20 units
XR1  vdd    amp_p  vss   rppd w=1u l=6u b=0                    $ 1.6 kohm, 0.64 V swing, XM1 saturated at 1.14 V
XR2  vdd    amp_n  vss   rppd w=1u l=6u b=0                    $ matched to XR1
C1   amp_p  vss    6f                                          $ wire
C2   amp_n  vss    6f                                          $ wire

* ----------------------------------------------------------------------
* Coupling and gate bias
* ----------------------------------------------------------------------
XC1  amp_n  gate   cap_cmim w=10u l=10u                        $ 150 fF, about 10 times the XM6 gate
XC2  amp_p  dummy  cap_cmim w=10u l=10u                        $ matched to XC1
XR3  ctl    gate   vss   rppd w=0.5u l=7.7u b=0                $ 4 kohm, corner near 250 MHz with XC1
XR4  ctl    dummy  vss   rppd w=0.5u l=7.7u b=0                $ matched to XR3

* load copy on amp_p
XM4  spare  dummy  vss   vss sg13_lv_nmos w=2u l=0.13u         $ copy of XM6
XM5  spare  dummy  vdd   vdd sg13_lv_pmos w=4u l=0.13u         $ copy of XM7

* ----------------------------------------------------------------------
* Inverter chain, seven inversions from gate to out
* ----------------------------------------------------------------------

* The first stage drives a half-size stage, which gives it a gain above 2
* at 3.2 GHz at ss_hot. XR8 limits its DC gain, so that the range of gate
* bias over which the chain toggles stays wide and the correction loop
* below keeps its phase margin. Note that XR8 also loads ctl at DC through
* XR3, which holds the integrator gain near 2.4.
XM6  s1     gate   vss   vss sg13_lv_nmos w=2u l=0.13u         $ fan-out of 0.5
XM7  s1     gate   vdd   vdd sg13_lv_pmos w=4u l=0.13u         $ balanced with XM6
XR8  s1     gate   vss   rppd w=0.5u l=38.5u b=0               $ 20 kohm, five times XR3

XM8  s2     s1     vss   vss sg13_lv_nmos w=1u l=0.13u         $ fan-out of 1
XM9  s2     s1     vdd   vdd sg13_lv_pmos w=2u l=0.13u         $ balanced with XM8
XM10 s3     s2     vss   vss sg13_lv_nmos w=1u l=0.13u         $ copy of XM8
XM11 s3     s2     vdd   vdd sg13_lv_pmos w=2u l=0.13u         $ copy of XM9
XM12 s4     s3     vss   vss sg13_lv_nmos w=1u l=0.13u         $ copy of XM8
XM13 s4     s3     vdd   vdd sg13_lv_pmos w=2u l=0.13u         $ copy of XM9
XM14 s5     s4     vss   vss sg13_lv_nmos w=1u l=0.13u         $ copy of XM8
XM15 s5     s4     vdd   vdd sg13_lv_pmos w=2u l=0.13u         $ copy of XM9
XM16 drive  s5     vss   vss sg13_lv_nmos w=2u l=0.13u ng=2    $ fan-out of 2
XM17 drive  s5     vdd   vdd sg13_lv_pmos w=5u l=0.13u ng=2    $ 2.5 ratio for the slow PMOS at ss_hot
XM18 out    drive  vss   vss sg13_lv_nmos w=4u l=0.13u ng=2    $ buf_8 input and 50 fF
XM19 out    drive  vdd   vdd sg13_lv_pmos w=12u l=0.13u ng=4   $ 3 ratio, full swing at ss_hot
C3   s5     vss    2f                                          $ wire
C4   drive  vss    3f                                          $ wire

* ----------------------------------------------------------------------
* Duty-cycle correction
* ----------------------------------------------------------------------

* replica trip point, the starting value of ctl
XM20 trip   trip   vss   vss sg13_lv_nmos w=2u l=0.13u         $ copy of XM6
XM21 trip   trip   vdd   vdd sg13_lv_pmos w=4u l=0.13u         $ copy of XM7
XC3  trip   vss    cap_cmim w=10u l=10u                        $ 150 fF against kickback

* average of out against half the supply
XR5  out    sense  vss   rppd w=0.5u l=19u b=0                 $ 10 kohm
XC4  sense  vss    cap_cmim w=8.2u l=8.2u                      $ 100 fF, 1 ns with XR5
XR6  vdd    half   vss   rppd w=1u l=77u b=0                   $ 20 kohm, wide for matching
XR7  half   vss    vss   rppd w=1u l=77u b=0                   $ matched to XR6
XC5  half   vss    cap_cmim w=8.2u l=8.2u                      $ matched to XC4

* integrator, ctl rises while out is high for more than half the cycle
XM22 pgate  nbias  vss   vss sg13_lv_nmos w=2u l=0.5u          $ one unit, 20 uA
XM23 pgate  pgate  vdd   vdd sg13_lv_pmos w=4u l=0.5u          $ unit PMOS diode
XM24 ptail  pgate  vdd   vdd sg13_lv_pmos w=2u l=0.5u          $ 10 uA
XM25 mirror sense  ptail vdd sg13_lv_pmos w=20u l=1u           $ weak inversion, 0.1 mS
XM26 ctl    half   ptail vdd sg13_lv_pmos w=20u l=1u           $ matched to XM25
XM27 mirror mirror vss   vss sg13_lv_nmos w=2u l=1u            $ long for output resistance
XM28 ctl    mirror vss   vss sg13_lv_nmos w=2u l=1u            $ matched to XM27

* The integrating capacitor returns to trip rather than vss, so ctl starts
* near the trip point at supply-up and the loop only trims it.
XC6  ctl    trip   cap_cmim w=40u l=40u                        $ 2.4 pF

.ends cml2cmos
