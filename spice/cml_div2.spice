* ----------------------------------------------------------------------
* cml_div2.spice  CML master-slave divide-by-2
* ----------------------------------------------------------------------

.subckt cml_div2 vdd vss nbias clk_p clk_n out_p out_n

* ----------------------------------------------------------------------
* Clock bias
* ----------------------------------------------------------------------

* The clock pair is also the latch tail, biased as a mirror of nbias through
* a replica diode. A separate tail under the clock pair leaves no headroom
* at 1.14 V with the lv threshold and body effect.
XMB1  pd    nbias vss  vss  sg13_lv_nmos w=2u l=0.5u              ; 20 uA, one unit
XMB2  pd    pd    vdd  vdd  sg13_lv_pmos w=4u l=0.5u
XMB3  vb    pd    vdd  vdd  sg13_lv_pmos w=4u l=0.5u
XMB4  vb    vb    vss  vss  sg13_lv_nmos w=1u l=0.13u             ; replica of the clock device at 20 uA/um
XCB   vb    vss   cap_cmim w=10u l=10u                            ; 150 fF, holds vb against kickback
XRB1  vb    ck_p  vss  rppd w=0.5u l=19u b=0                      ; 10 kohm, corner near 80 MHz with the coupling cap
XRB2  vb    ck_n  vss  rppd w=0.5u l=19u b=0
XCK1  clk_p ck_p  cap_cmim w=10u l=10u                            ; 150 fF, about 0.7 of the input swing reaches the gates
XCK2  clk_n ck_n  cap_cmim w=10u l=10u

* ----------------------------------------------------------------------
* Master latch, transparent while clk_p is high
* ----------------------------------------------------------------------
XM1   sm    ck_p  vss  vss  sg13_lv_nmos w=20u l=0.13u ng=4       ; 0.4 mA at vb, 20 units of current
XM2   hm    ck_n  vss  vss  sg13_lv_nmos w=20u l=0.13u ng=4
XM3   out_n s_n   sm   vss  sg13_lv_nmos w=12u l=0.13u ng=4       ; master takes the inverted slave
XM4   out_p s_p   sm   vss  sg13_lv_nmos w=12u l=0.13u ng=4
XM5   out_n out_p hm   vss  sg13_lv_nmos w=12u l=0.13u ng=3       ; regenerates from a 0.08 V clock at ss_hot
XM6   out_p out_n hm   vss  sg13_lv_nmos w=12u l=0.13u ng=3
XRL1  vdd   out_p vss  rppd w=2u l=5u b=0                         ; 700 ohm, hold loop gain above 1 at ss_hot
XRL2  vdd   out_n vss  rppd w=2u l=5u b=0

* ----------------------------------------------------------------------
* Slave latch, transparent while clk_n is high
* ----------------------------------------------------------------------
XM7   ss    ck_n  vss  vss  sg13_lv_nmos w=20u l=0.13u ng=4
XM8   hs    ck_p  vss  vss  sg13_lv_nmos w=20u l=0.13u ng=4
XM9   s_n   out_p ss   vss  sg13_lv_nmos w=12u l=0.13u ng=4
XM10  s_p   out_n ss   vss  sg13_lv_nmos w=12u l=0.13u ng=4
XM11  s_n   s_p   hs   vss  sg13_lv_nmos w=12u l=0.13u ng=3
XM12  s_p   s_n   hs   vss  sg13_lv_nmos w=12u l=0.13u ng=3
XRL3  vdd   s_p   vss  rppd w=2u l=5u b=0
XRL4  vdd   s_n   vss  rppd w=2u l=5u b=0

* ----------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------
CW1   ck_p  vss   3f
CW2   ck_n  vss   3f
CW3   out_p vss   5f
CW4   out_n vss   5f
CW5   s_p   vss   5f
CW6   s_n   vss   5f

.ends cml_div2
