* ----------------------------------------------------------------------
* div2q.spice  Tank clock input and quadrature CML divide-by-2
* ----------------------------------------------------------------------

.subckt div2q vdd vss nbias tank_p tank_n i_p i_n q_p q_n

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
XMB1  pd     nbias  vss  vss  sg13_lv_nmos w=2u l=0.5u m=2        ; 40 uA, two nbias units
XMB2  pd     pd     vdd  vdd  sg13_lv_pmos w=4u l=0.5u m=2
XMB3  vbn    pd     vdd  vdd  sg13_lv_pmos w=4u l=0.5u m=2
XMB4  vbn    vbn    vss  vss  sg13_lv_nmos w=4.12u l=0.13u        ; tail reference, 1/60.7 of a tail, 2.43 mA each for the 7 mW budget
XCN   vbn    vss    cap_cmim w=10u l=10u                          ; 150 fF, holds vbn against tail kickback

* The clock gates sit one replica Vgs above vr, which puts the clock pair's
* common source near the tail's Vdsat at the clock crossing. vr comes from
* a triode device rather than rppd because its drop must shrink at ff_cold,
* where the tail saturates at a lower Vds.
XMB5  vb     pd     vdd  vdd  sg13_lv_pmos w=4u l=0.5u m=2
XMB6  vb     vb     vr   vss  sg13_lv_nmos w=6u l=0.15u           ; clock device at 0.4 of its density at the crossing
XMR   vr     vdd    vss  vss  sg13_lv_nmos w=1u l=1u              ; long, so its drop follows the corner
XCB   vb     vss    cap_cmim w=10u l=10u                          ; 150 fF

* ----------------------------------------------------------------------
* Clock input from the tank
* ----------------------------------------------------------------------

* A clock-pair offset moves the I and Q edges by the offset over the clock
* slope at the gates, so about half the tank swing is brought to them.
XRB1  vb     ck_p   vss  rppd w=0.5u l=19u b=0                    ; 10 kohm, corner near 27 MHz
XRB2  vb     ck_n   vss  rppd w=0.5u l=19u b=0
XCK1  tank_p ck_p   cap_cmim w=20u l=20u                          ; 600 fF, about half the tank swing at the gates
XCK2  tank_n ck_n   cap_cmim w=20u l=20u

* ----------------------------------------------------------------------
* Master latch (I), transparent while tank_p is high
* ----------------------------------------------------------------------
XMT1  tm     vbn    vss  vss  sg13_lv_nmos w=250u l=0.13u ng=16   ; 2.43 mA at tt, low density for a low Vdsat
XM1   sm     ck_p   tm   vss  sg13_lv_nmos w=80u l=0.15u ng=8    ; l=0.15u for less length mismatch
XM2   hm     ck_n   tm   vss  sg13_lv_nmos w=80u l=0.15u ng=8
XM3   i_n    q_n    sm   vss  sg13_lv_nmos w=44u l=0.15u ng=4     ; master takes the inverted slave, longest l for 7.2 GHz at ss_hot
XM4   i_p    q_p    sm   vss  sg13_lv_nmos w=44u l=0.15u ng=4
XM5   i_n    i_p    hm   vss  sg13_lv_nmos w=30u l=0.15u ng=4     ; 0.68 of the data pair
XM6   i_p    i_n    hm   vss  sg13_lv_nmos w=30u l=0.15u ng=4
XRL1  vdd    i_p    vss  rppd w=8u l=6.2u b=0                     ; 210 ohm, 0.5 V drop at tt
XRL2  vdd    i_n    vss  rppd w=8u l=6.2u b=0

* ----------------------------------------------------------------------
* Slave latch (Q), transparent while tank_n is high
* ----------------------------------------------------------------------
XMT2  ts     vbn    vss  vss  sg13_lv_nmos w=250u l=0.13u ng=16
XM7   ss     ck_n   ts   vss  sg13_lv_nmos w=80u l=0.15u ng=8
XM8   hs     ck_p   ts   vss  sg13_lv_nmos w=80u l=0.15u ng=8
XM9   q_n    i_p    ss   vss  sg13_lv_nmos w=44u l=0.15u ng=4
XM10  q_p    i_n    ss   vss  sg13_lv_nmos w=44u l=0.15u ng=4
XM11  q_n    q_p    hs   vss  sg13_lv_nmos w=30u l=0.15u ng=4
XM12  q_p    q_n    hs   vss  sg13_lv_nmos w=30u l=0.15u ng=4
XRL3  vdd    q_p    vss  rppd w=8u l=6.2u b=0
XRL4  vdd    q_n    vss  rppd w=8u l=6.2u b=0

.ends div2q
