* ----------------------------------------------------------------------
* cml2cmos.spice  CML to CMOS converter with duty-cycle correction
* ----------------------------------------------------------------------

.subckt cml2cmos vdd vss nbias in_p in_n out

* ----------------------------------------------------------------------
* CML gain stages
* ----------------------------------------------------------------------
XM1  pre_p  in_n   tail1 vss sg13_lv_nmos w=8u l=0.13u ng=4    $ switches fully at 0.35 V differential
XM2  pre_n  in_p   tail1 vss sg13_lv_nmos w=8u l=0.13u ng=4    $ matched to XM1
XM3  tail1  nbias  vss   vss sg13_lv_nmos w=2u l=0.5u m=15     $ 300 uA, 15 units
XR1  vdd    pre_p  vss   rppd w=1u l=4.5u b=0                  $ 1.2 kohm, 0.36 V swing
XR2  vdd    pre_n  vss   rppd w=1u l=4.5u b=0                  $ matched to XR1
C1   pre_p  vss    4f                                          $ wire
C2   pre_n  vss    4f                                          $ wire

XM4  amp_p  pre_n  tail2 vss sg13_lv_nmos w=8u l=0.13u ng=4    $ limits at 0.36 V differential
XM5  amp_n  pre_p  tail2 vss sg13_lv_nmos w=8u l=0.13u ng=4    $ matched to XM4
XM6  tail2  nbias  vss   vss sg13_lv_nmos w=2u l=0.5u m=20     $ 400 uA, 20 units
XR3  vdd    amp_p  vss   rppd w=1u l=6u b=0                    $ 1.6 kohm, 0.64 V swing
XR4  vdd    amp_n  vss   rppd w=1u l=6u b=0                    $ matched to XR3
C3   amp_p  vss    6f                                          $ wire
C4   amp_n  vss    6f                                          $ wire

* ----------------------------------------------------------------------
* Coupling and gate bias
* ----------------------------------------------------------------------
XC1  amp_n  gate   cap_cmim w=10u l=10u                        $ 150 fF, about 5 times the gate load
XC2  amp_p  dummy  cap_cmim w=10u l=10u                        $ matched to XC1
XR5  ctl    gate   vss   rppd w=0.5u l=7.7u b=0                $ 4 kohm, corner near 250 MHz with XC1
XR6  ctl    dummy  vss   rppd w=0.5u l=7.7u b=0                $ matched to XR5

* load copy on amp_p
XM7  spare  dummy  vss   vss sg13_lv_nmos w=8u l=0.13u ng=4    $ copy of XM9
XM8  spare  dummy  vdd   vdd sg13_lv_pmos w=8u l=0.13u ng=4    $ copy of XM10

* ----------------------------------------------------------------------
* Inverter chain, three inversions from gate to out
* ----------------------------------------------------------------------
XM9  s1     gate   vss   vss sg13_lv_nmos w=8u l=0.13u ng=4    $ 3.8 mV sigma, largest delay sensitivity
XM10 s1     gate   vdd   vdd sg13_lv_pmos w=8u l=0.13u ng=4    $ equal width, ctl sets the trip point
XM11 drive  s1     vss   vss sg13_lv_nmos w=6u l=0.13u ng=3    $ 4.4 mV sigma
XM12 drive  s1     vdd   vdd sg13_lv_pmos w=8u l=0.13u ng=4    $ 1.3 ratio to XM11
XM13 out    drive  vss   vss sg13_lv_nmos w=4u l=0.13u ng=2    $ buf_8 input and 50 fF
XM14 out    drive  vdd   vdd sg13_lv_pmos w=12u l=0.13u ng=4   $ 3 ratio, full swing at ss_hot

* XR11 holds the DC gain of the duty loop near 2.4 at the cost of about 2
* points of duty offset. Without it the loop rings at ss_hot for over 20 ns.
XR11 s1     gate   vss   rppd w=0.5u l=38.5u b=0               $ 20 kohm, damps the duty loop at ss_hot
C5   s1     vss    3f                                          $ wire
C6   drive  vss    3f                                          $ wire

* ----------------------------------------------------------------------
* Duty-cycle correction
* ----------------------------------------------------------------------

* replica trip point, the starting value of ctl
XM15 trip   trip   vss   vss sg13_lv_nmos w=2u l=0.13u         $ XM9 ratio at a quarter of the current
XM16 trip   trip   vdd   vdd sg13_lv_pmos w=2u l=0.13u         $ XM10 ratio
XC3  trip   vss    cap_cmim w=10u l=10u                        $ 150 fF against kickback

* average of out against half the supply
XR7  out    sense  vss   rppd w=0.5u l=19u b=0                 $ 10 kohm
XC4  sense  vss    cap_cmim w=8.2u l=8.2u                      $ 100 fF, 1 ns with XR7
XR8  vdd    half   vss   rppd w=1u l=77u b=0                   $ 20 kohm, wide for matching
XR9  half   vss    vss   rppd w=1u l=77u b=0                   $ matched to XR8
XC5  half   vss    cap_cmim w=8.2u l=8.2u                      $ matched to XC4

* integrator, ctl rises while out is high for more than half the cycle
XM17 pgate  nbias  vss   vss sg13_lv_nmos w=2u l=0.5u          $ one unit, 20 uA
XM18 pgate  pgate  vdd   vdd sg13_lv_pmos w=4u l=0.5u          $ unit PMOS diode
XM19 ptail  pgate  vdd   vdd sg13_lv_pmos w=2u l=0.5u          $ 10 uA
XM20 mirror sense  ptail vdd sg13_lv_pmos w=20u l=1u           $ weak inversion, 0.1 mS
XM21 ctl    half   ptail vdd sg13_lv_pmos w=20u l=1u           $ matched to XM20
XM22 mirror mirror vss   vss sg13_lv_nmos w=2u l=1u            $ long for output resistance
XM23 ctl    mirror vss   vss sg13_lv_nmos w=2u l=1u            $ matched to XM22

* The integrating capacitor returns to trip rather than vss, so ctl starts
* near the trip point at supply-up and the loop only trims it.
XC6  ctl    trip   cap_cmim w=40u l=40u                        $ 2.4 pF

* XC1 and XC2 charge ctl toward the CML level at supply-up. XC7 takes the
* share above the trip point, so ctl starts within a few millivolts of it.
XC7  ctl    vss    cap_cmim w=10.2u l=10.2u                    $ 156 fF, 0.3 pF times 0.53

.ends cml2cmos
