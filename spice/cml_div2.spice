* ----------------------------------------------------------------------
* cml_div2.spice  CML master-slave divide-by-2
* ----------------------------------------------------------------------

.subckt cml_div2 vdd vss nbias clk_p clk_n out_p out_n

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
XMB1  pd    nbias vss  vss  sg13_lv_nmos w=2u l=0.5u m=2          ; 40 uA, two nbias units
XMB2  pd    pd    vdd  vdd  sg13_lv_pmos w=4u l=0.5u m=2
XMB3  vbn   pd    vdd  vdd  sg13_lv_pmos w=4u l=0.5u m=2
XMB4  vbn   vbn   vss  vss  sg13_lv_nmos w=4u l=0.13u             ; tail reference, 1/15 of a tail
XCN   vbn   vss   cap_cmim w=8u l=8u                              ; 100 fF
XMB5  vb    pd    vdd  vdd  sg13_lv_pmos w=4u l=0.5u m=2
XMB6  vb    vb    vr   vss  sg13_lv_nmos w=3.2u l=0.13u           ; clock device at half the tail current density
XMR   vr    vdd   vss  vss  sg13_lv_nmos w=1u l=1u                ; as in div2q
XCB   vb    vss   cap_cmim w=8u l=8u                              ; 100 fF

* ----------------------------------------------------------------------
* Clock input
* ----------------------------------------------------------------------

* The previous stage's outputs sit near vdd - 0.25 V, which would put the
* clock pair's common source above the data pair's, so the clock stays AC
* coupled and is biased from vb.
XRB1  vb    ck_p  vss  rppd w=0.5u l=19u b=0                      ; 10 kohm
XRB2  vb    ck_n  vss  rppd w=0.5u l=19u b=0
XCK1  clk_p ck_p  cap_cmim w=12u l=12u                          ; 220 fF, large against the clock gates
XCK2  clk_n ck_n  cap_cmim w=12u l=12u

* ----------------------------------------------------------------------
* Master latch, transparent while clk_p is high
* ----------------------------------------------------------------------
XMT1  tm    vbn   vss  vss  sg13_lv_nmos w=60u l=0.13u ng=4       ; 0.65 mA at tt
XM1   sm    ck_p  tm   vss  sg13_lv_nmos w=24u l=0.13u ng=4
XM2   hm    ck_n  tm   vss  sg13_lv_nmos w=24u l=0.13u ng=4
XM3   out_n s_n   sm   vss  sg13_lv_nmos w=15u l=0.13u ng=2     ; master takes the inverted slave
XM4   out_p s_p   sm   vss  sg13_lv_nmos w=15u l=0.13u ng=2
XM5   out_n out_p hm   vss  sg13_lv_nmos w=10u l=0.13u ng=2       ; 0.67 of the data pair
XM6   out_p out_n hm   vss  sg13_lv_nmos w=10u l=0.13u ng=2
XRL1  vdd   out_p vss  rppd w=2u l=7u b=0                         ; 910 ohm, hold loop gain above 1 at ss_hot
XRL2  vdd   out_n vss  rppd w=2u l=7u b=0

* ----------------------------------------------------------------------
* Slave latch, transparent while clk_n is high
* ----------------------------------------------------------------------
XMT2  ts    vbn   vss  vss  sg13_lv_nmos w=60u l=0.13u ng=4
XM7   ss    ck_n  ts   vss  sg13_lv_nmos w=24u l=0.13u ng=4
XM8   hs    ck_p  ts   vss  sg13_lv_nmos w=24u l=0.13u ng=4
XM9   s_n   out_p ss   vss  sg13_lv_nmos w=15u l=0.13u ng=2
XM10  s_p   out_n ss   vss  sg13_lv_nmos w=15u l=0.13u ng=2
XM11  s_n   s_p   hs   vss  sg13_lv_nmos w=10u l=0.13u ng=2
XM12  s_p   s_n   hs   vss  sg13_lv_nmos w=10u l=0.13u ng=2
XRL3  vdd   s_p   vss  rppd w=2u l=7u b=0
XRL4  vdd   s_n   vss  rppd w=2u l=7u b=0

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
