* ----------------------------------------------------------------------
* vco.spice  6.4 GHz NMOS cross-coupled LC oscillator core
* ----------------------------------------------------------------------

.subckt vco vdd vss nbias tank_p tank_n vtune band0 band1 band2

* ----------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------
XM1   tank_p tank_n tail vss  sg13_lv_nmos w=112u l=0.13u ng=56 ; near weak inversion, for start-up at ss_hot in band 0
XM2   tank_n tank_p tail vss  sg13_lv_nmos w=112u l=0.13u ng=56
XMT   tail   nbias  vss  vss  sg13_lv_nmos w=2u l=0.5u m=112    ; 2.5 to 2.9 mA as the amplitude calibration sets its gate
XCT   tail   vss    cap_cmim w=20u l=20u                        ; 0.6 pF, shorts the tail at 2f

* ----------------------------------------------------------------------
* Varactor bias ladder
* ----------------------------------------------------------------------
XRL1  vdd    vg775  vss  rppd w=0.5u l=25.9u b=0                ; 13.5 kohm, 20 uA string
XRL2  vg775  vghalf vss  rppd w=0.5u l=31.6u b=0                ; 16.5 kohm, lower tap lifts Kvco at vpark - 0.25 V at ss_hot
XRL3  vghalf vss    vss  rppd w=0.5u l=57.5u b=0                ; 30 kohm
XCL1  vg775  vss    cap_cmim w=12u l=12u                        ; 216 fF per tap
XCL2  vghalf vss    cap_cmim w=12u l=12u

* ----------------------------------------------------------------------
* Varactor segments
* ----------------------------------------------------------------------

* Two main segments far apart carry most of the tuning. A segment reaches
* mid-capacitance with vtune under 0.45 V below its gate bias for l=0.4u and
* 0.5 V below for l=0.18u, so with gates at vdd and vdd/2 the centres sit
* near 0.75 V and 0.1 V and move with vpark. A small third segment at
* 0.775 vdd fills the dip between them near 0.4 V.

* segment A, gate bias vdd, longer channel to lift its centre
XCAP  tank_p gap    cap_cmim w=26u l=26u                        ; 1 pF, about 8 x the segment
XCAN  tank_n gan    cap_cmim w=26u l=26u
XRAP  gap    vdd    vss  rppd w=0.5u l=154u b=0                 ; 80 kohm, keeps the tank Q
XRAN  gan    vdd    vss  rppd w=0.5u l=154u b=0
XVAP  vtune  gap    vtune vss sg13_lv_nmos w=18u l=0.4u ng=18 rfmode=1   ; l=0.4u at the same gate area lifts Kvco at vpark + 0.25 V at ss_hot
XVAN  vtune  gan    vtune vss sg13_lv_nmos w=18u l=0.4u ng=18 rfmode=1

* segment B, gate bias vdd/2
XCBP  tank_p gbp    cap_cmim w=30u l=30u                        ; 1.35 pF, about 4.5 x the segment
XCBN  tank_n gbn    cap_cmim w=30u l=30u
XRBP  gbp    vghalf vss  rppd w=0.5u l=154u b=0
XRBN  gbn    vghalf vss  rppd w=0.5u l=154u b=0
XVBP  vtune  gbp    vtune vss sg13_lv_nmos w=90u l=0.18u ng=90 rfmode=1   ; 1 um fingers, Q above 20
XVBN  vtune  gbn    vtune vss sg13_lv_nmos w=90u l=0.18u ng=90 rfmode=1

* segment C, gate bias 0.775 vdd
XCCP  tank_p gcp    cap_cmim w=14u l=14u                        ; 0.3 pF, about 5 x the segment
XCCN  tank_n gcn    cap_cmim w=14u l=14u
XRCP  gcp    vg775  vss  rppd w=0.5u l=154u b=0
XRCN  gcn    vg775  vss  rppd w=0.5u l=154u b=0
XVCP  vtune  gcp    vtune vss sg13_lv_nmos w=20u l=0.18u ng=20 rfmode=1
XVCN  vtune  gcn    vtune vss sg13_lv_nmos w=20u l=0.18u ng=20 rfmode=1

* ----------------------------------------------------------------------
* Band bank
* ----------------------------------------------------------------------

* A set band bit removes its capacitors, so a higher code gives a higher
* frequency. The bit itself biases the floating plates through the
* resistors: high puts them at vdd and reverse-biases the open switch.
* The step is sized against a band's tuning between the vwin flags at
* ss_hot, where that range is narrowest and Kvco lowest: a step of about
* 0.6 of a band leaves adjacent bands sharing 39% there. Each switch
* scales with its capacitors, so every branch keeps the same Q.
XIB0  en0    band0  vdd  vss  sg13g2_inv_1
XIB1  en1    band1  vdd  vss  sg13g2_inv_1
XIB2  en2    band2  vdd  vss  sg13g2_inv_1

* bit 0, two capacitors in series because one is below the smallest MIM
XK0P  tank_p k0p    cap_cmim w=8.25u l=8.25u                    ; 103 fF
XK0Q  k0p    s0p    cap_cmim w=8.25u l=8.25u                    ; 52 fF in series
XK0N  tank_n k0n    cap_cmim w=8.25u l=8.25u
XK0M  k0n    s0n    cap_cmim w=8.25u l=8.25u
XS0   s0p    en0    s0n  vss  sg13_lv_nmos w=22.5u l=0.13u ng=9  ; branch Q about 45
XR0P  s0p    band0  vss  rppd w=0.5u l=39u b=0                  ; 20 kohm
XR0N  s0n    band0  vss  rppd w=0.5u l=39u b=0
XR0K  k0p    band0  vss  rppd w=0.5u l=77u b=0                  ; 40 kohm, DC path for the series node
XR0L  k0n    band0  vss  rppd w=0.5u l=77u b=0

* bit 1
XK1P  tank_p s1p    cap_cmim w=8.08u l=8.08u                    ; 99 fF, twice bit 0's step
XK1N  tank_n s1n    cap_cmim w=8.08u l=8.08u
XS1   s1p    en1    s1n  vss  sg13_lv_nmos w=46.8u l=0.13u ng=18 ; scaled with its capacitors, branch Q about 45
XR1P  s1p    band1  vss  rppd w=0.5u l=39u b=0
XR1N  s1n    band1  vss  rppd w=0.5u l=39u b=0

* bit 2
XK2P  tank_p s2p    cap_cmim w=11.41u l=11.41u                  ; 197 fF, four times bit 0's step
XK2N  tank_n s2n    cap_cmim w=11.41u l=11.41u
XS2   s2p    en2    s2n  vss  sg13_lv_nmos w=94.5u l=0.13u ng=36 ; scaled with its capacitors, branch Q about 45
XR2P  s2p    band2  vss  rppd w=0.5u l=39u b=0
XR2N  s2n    band2  vss  rppd w=0.5u l=39u b=0

* ----------------------------------------------------------------------
* Fixed tank capacitance
* ----------------------------------------------------------------------
XCF   tank_p tank_n cap_cmim w=9.4u l=9.4u                      ; 133 fF differential, band 4 near 6.4 GHz at vpark with the real-tail div2q
CWP   tank_p vss    10f                                         ; wire
CWN   tank_n vss    10f

.ends vco
