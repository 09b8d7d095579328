* ----------------------------------------------------------------------
* cml2cmos.spice  CML to CMOS converter, AC-coupled self-biased stages
* ----------------------------------------------------------------------

.subckt cml2cmos vdd vss nbias in_p in_n out

* preamplifier
XM1  amp_p  in_n   tail vss sg13_lv_nmos w=8u l=0.13u ng=4    $ gain near 2.5 at 200 uA a side
XM2  amp_n  in_p   tail vss sg13_lv_nmos w=8u l=0.13u ng=4    $ matched to XM1
XM3  tail   nbias  vss  vss sg13_lv_nmos w=2u l=0.5u m=20     $ 400 uA, 20 units
XR1  vdd    amp_p  vss  rppd w=1u l=4.5u b=0                  $ 1.25 kohm, 0.5 V swing, pole near 5 GHz
XR2  vdd    amp_n  vss  rppd w=1u l=4.5u b=0                  $ matched to XR1
C1   amp_p  vss    6f                                         $ wire
C2   amp_n  vss    6f                                         $ wire

* coupling capacitors
XC1  amp_p  gate_p cap_cmim w=10u l=10u                       $ 150 fF, corner near 150 MHz with the feedback
XC2  amp_n  gate_n cap_cmim w=10u l=10u                       $ matched to XC1

* self-biased inverters
XM4  half_p gate_p vss  vss sg13_lv_nmos w=1u l=0.13u         $ sets its own trip point
XM5  half_p gate_p vdd  vdd sg13_lv_pmos w=2u l=0.13u         $ balanced with XM4
XR3  gate_p half_p vss  rppd w=0.5u l=90u b=0                 $ 47 kohm feedback
XM6  half_n gate_n vss  vss sg13_lv_nmos w=1u l=0.13u         $ matched to XM4
XM7  half_n gate_n vdd  vdd sg13_lv_pmos w=2u l=0.13u         $ matched to XM5
XR4  gate_n half_n vss  rppd w=0.5u l=90u b=0                 $ matched to XR3

* gain inverters, same ratio so the trip points track
XM8  mid_p  half_p vss  vss sg13_lv_nmos w=1u l=0.13u         $ copy of XM4
XM9  mid_p  half_p vdd  vdd sg13_lv_pmos w=2u l=0.13u         $ copy of XM5
XM10 mid_n  half_n vss  vss sg13_lv_nmos w=1u l=0.13u         $ copy of XM4
XM11 mid_n  half_n vdd  vdd sg13_lv_pmos w=2u l=0.13u         $ copy of XM5
XM12 rail_p mid_p  vss  vss sg13_lv_nmos w=1u l=0.13u         $ copy of XM4
XM13 rail_p mid_p  vdd  vdd sg13_lv_pmos w=2u l=0.13u         $ copy of XM5
XM14 rail_n mid_n  vss  vss sg13_lv_nmos w=1u l=0.13u         $ copy of XM4
XM15 rail_n mid_n  vdd  vdd sg13_lv_pmos w=2u l=0.13u         $ copy of XM5

* weak cross-coupling
XM16 rail_n rail_p vss  vss sg13_lv_nmos w=0.3u l=0.13u       $ a third strength, no hysteresis
XM17 rail_n rail_p vdd  vdd sg13_lv_pmos w=0.6u l=0.13u       $ a third strength
XM18 rail_p rail_n vss  vss sg13_lv_nmos w=0.3u l=0.13u       $ a third strength
XM19 rail_p rail_n vdd  vdd sg13_lv_pmos w=0.6u l=0.13u       $ a third strength

* output driver
XM20 drive  rail_n vss  vss sg13_lv_nmos w=2u l=0.13u ng=2    $ fan-out of 2
XM21 drive  rail_n vdd  vdd sg13_lv_pmos w=4u l=0.13u ng=2    $ balanced with XM20
XM22 out    drive  vss  vss sg13_lv_nmos w=3u l=0.13u ng=2    $ 60 fF load in 20 ps
XM23 out    drive  vdd  vdd sg13_lv_pmos w=6u l=0.13u ng=2    $ balanced with XM22

* dummy driver on the complement
XM24 spare_drive rail_p      vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ copy of XM20
XM25 spare_drive rail_p      vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ copy of XM21
XM26 spare_out   spare_drive vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ copy of XM22
XM27 spare_out   spare_drive vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ copy of XM23

.ends cml2cmos
