* ----------------------------------------------------------------------
* cml_load.spice  Dummy cml_div2 clock input for div2q's Q outputs
* ----------------------------------------------------------------------

.subckt cml_load vdd vss nbias clk_p clk_n

* ----------------------------------------------------------------------
* Bias, as in cml_div2
* ----------------------------------------------------------------------
XMB1  pd    nbias vss  vss  sg13_lv_nmos w=2u l=0.5u m=2      ; copy of cml_div2's XMB1, 40 uA
XMB2  pd    pd    vdd  vdd  sg13_lv_pmos w=4u l=0.5u m=2
XMB3  vbn   pd    vdd  vdd  sg13_lv_pmos w=4u l=0.5u m=2
XMB4  vbn   vbn   vss  vss  sg13_lv_nmos w=4u l=0.13u         ; tail reference, as in cml_div2
XCN   vbn   vss   cap_cmim w=8u l=8u
XMB5  vb    pd    vdd  vdd  sg13_lv_pmos w=4u l=0.5u m=2
XMB6  vb    vb    vr   vss  sg13_lv_nmos w=3.2u l=0.13u       ; clock replica, as in cml_div2
XMR   vr    vdd   vss  vss  sg13_lv_nmos w=1u l=1u            ; triode drop, as in cml_div2
XCB   vb    vss   cap_cmim w=8u l=8u

* ----------------------------------------------------------------------
* Clock input, as in cml_div2
* ----------------------------------------------------------------------
XRB1  vb    ck_p  vss  rppd w=0.5u l=19u b=0
XRB2  vb    ck_n  vss  rppd w=0.5u l=19u b=0
XCK1  clk_p ck_p  cap_cmim w=12u l=12u                        ; 216 fF, the coupling that loads I in Xdiv4
XCK2  clk_n ck_n  cap_cmim w=12u l=12u
XMT1  tm    vbn   vss  vss  sg13_lv_nmos w=60u l=0.13u ng=4   ; tail, as in cml_div2
XMT2  ts    vbn   vss  vss  sg13_lv_nmos w=60u l=0.13u ng=4
XM1   sm    ck_p  tm   vss  sg13_lv_nmos w=24u l=0.13u ng=4   ; clock pair, as in cml_div2
XM2   hm    ck_n  tm   vss  sg13_lv_nmos w=24u l=0.13u ng=4
XM7   ss    ck_n  ts   vss  sg13_lv_nmos w=24u l=0.13u ng=4
XM8   hs    ck_p  ts   vss  sg13_lv_nmos w=24u l=0.13u ng=4

* ----------------------------------------------------------------------
* Latch stand-ins
* ----------------------------------------------------------------------

* Each clock device drains into one device of the pair it would steer,
* gate at vdd, so its drain sits where the conducting latch device puts it.
XMD1  vdd   vdd   sm   vss  sg13_lv_nmos w=15u l=0.13u ng=2       ; data pair device
XMD2  vdd   vdd   hm   vss  sg13_lv_nmos w=10u l=0.13u ng=2       ; hold pair device
XMD3  vdd   vdd   ss   vss  sg13_lv_nmos w=15u l=0.13u ng=2
XMD4  vdd   vdd   hs   vss  sg13_lv_nmos w=10u l=0.13u ng=2

* ----------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------
CW1   ck_p  vss   3f
CW2   ck_n  vss   3f

.ends cml_load
