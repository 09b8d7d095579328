* ----------------------------------------------------------------------
* div2q.spice  Tank clock input and quadrature CML divide-by-2
* ----------------------------------------------------------------------

.subckt div2q vdd vss nbias tank_p tank_n i_p i_n q_p q_n

* ----------------------------------------------------------------------
* Clock input from the tank
* ----------------------------------------------------------------------

* The tank swings around vdd. The clock pair is AC coupled and is also the
* latch tail, biased as a mirror of nbias through a replica diode. A separate
* tail under the clock pair leaves no headroom at 1.14 V.
XMB1  pd     nbias  vss  vss  sg13_lv_nmos w=2u l=0.5u m=2      ; 40 uA, two units
XMB2  pd     pd     vdd  vdd  sg13_lv_pmos w=4u l=0.5u m=2
XMB3  vb     pd     vdd  vdd  sg13_lv_pmos w=4u l=0.5u m=2
XMB4  vb     vb     vss  vss  sg13_lv_nmos w=2u l=0.13u         ; replica of the clock device at 20 uA/um
XCB   vb     vss    cap_cmim w=14u l=14u                        ; 290 fF, holds vb against kickback
XRB1  vb     ck_p   vss  rppd w=0.5u l=19u b=0                  ; 10 kohm, corner near 50 MHz with the coupling cap
XRB2  vb     ck_n   vss  rppd w=0.5u l=19u b=0

* Keep the coupling caps large. The tails steer harder with more of the
* tank swing at the gates, so a latch offset moves the I and Q edges less,
* and the output swing that clocks the next divider holds up at ss_hot.
XCK1  tank_p ck_p   cap_cmim w=14u l=14u                        ; 290 fF, about 70% of the tank swing at the gates
XCK2  tank_n ck_n   cap_cmim w=14u l=14u

* ----------------------------------------------------------------------
* Master latch (I), transparent while tank_p is high
* ----------------------------------------------------------------------

* Data and hold pairs are at l=0.2u, where the halo implant makes the drain
* current nearly independent of length. At l=0.13u the kit's length
* mismatch alone gives about 1.5 mV of offset whatever the width.
XM1   sm     ck_p   vss  vss  sg13_lv_nmos w=48u l=0.13u ng=8   ; 0.96 mA at vb, 48 units of current
XM2   hm     ck_n   vss  vss  sg13_lv_nmos w=48u l=0.13u ng=8
XM3   i_n    q_n    sm   vss  sg13_lv_nmos w=44u l=0.2u ng=4    ; master takes the inverted slave, 1.3 mV offset sigma
XM4   i_p    q_p    sm   vss  sg13_lv_nmos w=44u l=0.2u ng=4
XM5   i_n    i_p    hm   vss  sg13_lv_nmos w=32u l=0.2u ng=4    ; 1.5 mV offset sigma, wide enough to regenerate at ss_hot
XM6   i_p    i_n    hm   vss  sg13_lv_nmos w=32u l=0.2u ng=4
XRL1  vdd    i_p    vss  rppd w=8u l=7.2u b=0                   ; 240 ohm, 0.45 V swing at 1.9 mA, 0.3% mismatch
XRL2  vdd    i_n    vss  rppd w=8u l=7.2u b=0

* ----------------------------------------------------------------------
* Slave latch (Q), transparent while tank_n is high
* ----------------------------------------------------------------------
XM7   ss     ck_n   vss  vss  sg13_lv_nmos w=48u l=0.13u ng=8
XM8   hs     ck_p   vss  vss  sg13_lv_nmos w=48u l=0.13u ng=8
XM9   q_n    i_p    ss   vss  sg13_lv_nmos w=44u l=0.2u ng=4
XM10  q_p    i_n    ss   vss  sg13_lv_nmos w=44u l=0.2u ng=4
XM11  q_n    q_p    hs   vss  sg13_lv_nmos w=32u l=0.2u ng=4
XM12  q_p    q_n    hs   vss  sg13_lv_nmos w=32u l=0.2u ng=4
XRL3  vdd    q_p    vss  rppd w=8u l=7.2u b=0
XRL4  vdd    q_n    vss  rppd w=8u l=7.2u b=0

* ----------------------------------------------------------------------
* Dummy divider clock input on Q
* ----------------------------------------------------------------------

* Copy of the clock input of cml_div2, which loads I in the feedback path.
* Each clock device drains into a replica of the conducting data device.
XMD1  dpd    nbias  vss  vss  sg13_lv_nmos w=2u l=0.5u
XMD2  dpd    dpd    vdd  vdd  sg13_lv_pmos w=4u l=0.5u
XMD3  dvb    dpd    vdd  vdd  sg13_lv_pmos w=4u l=0.5u
XMD4  dvb    dvb    vss  vss  sg13_lv_nmos w=1u l=0.13u
XCDB  dvb    vss    cap_cmim w=10u l=10u
XRD1  dvb    dck_p  vss  rppd w=0.5u l=19u b=0
XRD2  dvb    dck_n  vss  rppd w=0.5u l=19u b=0
XCD1  q_p    dck_p  cap_cmim w=10u l=10u
XCD2  q_n    dck_n  cap_cmim w=10u l=10u
XMD5  dsm    dck_p  vss  vss  sg13_lv_nmos w=20u l=0.13u ng=4
XMD6  dhm    dck_n  vss  vss  sg13_lv_nmos w=20u l=0.13u ng=4
XMD7  dss    dck_n  vss  vss  sg13_lv_nmos w=20u l=0.13u ng=4
XMD8  dhs    dck_p  vss  vss  sg13_lv_nmos w=20u l=0.13u ng=4
XMD9  vdd    vdd    dsm  vss  sg13_lv_nmos w=12u l=0.13u ng=4
XMD10 vdd    vdd    dhm  vss  sg13_lv_nmos w=12u l=0.13u ng=4
XMD11 vdd    vdd    dss  vss  sg13_lv_nmos w=12u l=0.13u ng=4
XMD12 vdd    vdd    dhs  vss  sg13_lv_nmos w=12u l=0.13u ng=4

.ends div2q
