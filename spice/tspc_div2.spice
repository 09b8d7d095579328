* ----------------------------------------------------------------------
* tspc_div2.spice  TSPC divide-by-2 for the feedback clock
* ----------------------------------------------------------------------

.subckt tspc_div2 vdd vss in out

* input stage, follows state while in is low
XM1  first_s  state    vdd vdd sg13_lv_pmos w=1u   l=0.13u  $ stacked pull-up, twice XM3
XM2  first    in       first_s vdd sg13_lv_pmos w=1u l=0.13u $ clock device, same as XM1
XM3  first    state    vss vss sg13_lv_nmos w=0.5u l=0.13u  $ single pull-down

* precharge stage, evaluates while in is high
XM4  second   in       vdd vdd sg13_lv_pmos w=1u   l=0.13u  $ precharge within half of 1 GHz at ss_hot
XM5  second   first    second_s vss sg13_lv_nmos w=1u l=0.13u $ stacked, twice a single device
XM6  second_s in       vss vss sg13_lv_nmos w=1u   l=0.13u  $ clock device, same as XM5

* output stage, new state on the rising edge of in
XM7  state    second   vdd vdd sg13_lv_pmos w=1.5u l=0.13u  $ drives the feedback and the buffer
XM8  state    in       state_s vss sg13_lv_nmos w=1u l=0.13u $ stacked, matched to XM9
XM9  state_s  second   vss vss sg13_lv_nmos w=1u   l=0.13u  $ stacked pull-down

* output buffer
XM10 state_n  state    vss vss sg13_lv_nmos w=1u   l=0.13u  $ fanout about 3 into the output stage
XM11 state_n  state    vdd vdd sg13_lv_pmos w=2u   l=0.13u  $ balanced with XM10
XM12 out      state_n  vss vss sg13_lv_nmos w=3u   l=0.13u  $ edge as fast as ref_buf's into the detector, logic and wire
XM13 out      state_n  vdd vdd sg13_lv_pmos w=6u   l=0.13u  $ balanced with XM12

* wire estimates
C1   state    vss      2f
C2   state_n  vss      2f

.ends tspc_div2
