* ----------------------------------------------------------------------
* outmux.spice  Glitch-free select of PLL clock, reference or stop
* ----------------------------------------------------------------------

.subckt outmux vdd vss clk ref sel0 sel1 lor out

* ----------------------------------------------------------------------
* Select decoding
* ----------------------------------------------------------------------
XINV1  sel0_n    sel0               vdd vss  sg13g2_inv_1
XINV2  sel1_n    sel1               vdd vss  sg13g2_inv_1
XINV3  lor_n     lor                vdd vss  sg13g2_inv_1
XAND1  want_clk  sel0 sel1_n        vdd vss  sg13g2_and2_1
XAND2  want_ref  sel1 sel0_n lor_n  vdd vss  sg13g2_and3_1

* break before make
XAND3  req_clk   want_clk en_ref_n  vdd vss  sg13g2_and2_1
XAND4  req_ref   want_ref en_clk_n  vdd vss  sg13g2_and2_1

* ----------------------------------------------------------------------
* Clock side, two negative-edge TSPC flops on clk
* ----------------------------------------------------------------------
* Complementary TSPC capturing on the falling edge of clk with no clock
* inverter, so the enable settles within the 156 ps low phase.

* first flop, output inverted
XM1   a1      req_clk vdd     vdd sg13_lv_pmos w=1u   l=0.13u  $ single pull-up
XM2   a1      clk     a1_s    vss sg13_lv_nmos w=1u   l=0.13u  $ stacked, same as XM3
XM3   a1_s    req_clk vss     vss sg13_lv_nmos w=1u   l=0.13u  $ stacked pull-down
XM4   b1      clk     vss     vss sg13_lv_nmos w=1u   l=0.13u  $ discharge while clk is high
XM5   b1      a1      b1_s    vdd sg13_lv_pmos w=2u   l=0.13u  $ stacked, same as XM6
XM6   b1_s    clk     vdd     vdd sg13_lv_pmos w=2u   l=0.13u  $ stacked pull-up
XM7   q1      b1      vss     vss sg13_lv_nmos w=1u   l=0.13u  $ one gate of load
XM8   q1      clk     q1_s    vdd sg13_lv_pmos w=2u   l=0.13u  $ stacked, same as XM9
XM9   q1_s    b1      vdd     vdd sg13_lv_pmos w=2u   l=0.13u  $ stacked pull-up

* second flop, restores polarity and drives the gate
XM10 a2      q1      vdd     vdd sg13_lv_pmos w=1u   l=0.13u  $ copy of XM1
XM11 a2      clk     a2_s    vss sg13_lv_nmos w=1u   l=0.13u  $ copy of XM2
XM12 a2_s    q1      vss     vss sg13_lv_nmos w=1u   l=0.13u  $ copy of XM3
XM13 b2      clk     vss     vss sg13_lv_nmos w=1u   l=0.13u  $ copy of XM4
XM14 b2      a2      b2_s    vdd sg13_lv_pmos w=4u   l=0.13u ng=2  $ twice XM5, b2 rises within 60 ps
XM15 b2_s    clk     vdd     vdd sg13_lv_pmos w=4u   l=0.13u ng=2  $ same as XM14
XM16 en_clk  b2      vss     vss sg13_lv_nmos w=3u   l=0.13u ng=2  $ 10 fF of gate load
XM17 en_clk  clk     en_s    vdd sg13_lv_pmos w=4u   l=0.13u ng=2  $ stack of three, twice XM16
XM18 en_s    b2      en_t    vdd sg13_lv_pmos w=4u   l=0.13u ng=2  $ same as XM17
XM19 en_t    a2_n    vdd     vdd sg13_lv_pmos w=4u   l=0.13u ng=2  $ same as XM17

* The third stage would pull en_clk up for a moment on every falling clock
* edge while b2 is still discharged. XM19 blocks that path unless the
* captured value is high.
XM20 a2_n    a2      vss     vss sg13_lv_nmos w=0.5u l=0.13u       $ light load on a2
XM21 a2_n    a2      vdd     vdd sg13_lv_pmos w=1u   l=0.13u       $ balanced with XM20

XINV4  en_clk_n  en_clk    vdd vss  sg13g2_inv_1

* ----------------------------------------------------------------------
* Reference side, two flops on the falling edge of ref
* ----------------------------------------------------------------------
* Kit flip-flops are fast enough at 400 MHz and carry the asynchronous
* clear that lor needs when the reference stops high.
XINV6  ref_n     ref                vdd vss  sg13g2_inv_1
XINV7  clear_n   lor                vdd vss  sg13g2_inv_1
XFF1   r1  r1_n  ref_n  req_ref  clear_n  vdd vss  sg13g2_dfrbp_1
XFF2   en_ref  en_ref_n  ref_n  r1  clear_n  vdd vss  sg13g2_dfrbp_1

* ----------------------------------------------------------------------
* Gate and output driver
* ----------------------------------------------------------------------
* reference gated ahead, so a running reference never loads the clock edges
XAND5  ref_gated  ref en_ref        vdd vss  sg13g2_and2_2

* AND-OR as one stage, so both clock edges pass through two stacked devices
XM22 merged_n clk       or_s_n  vss sg13_lv_nmos w=2u l=0.13u ng=2  $ clock nearest the output
XM23 or_s_n   en_clk    vss     vss sg13_lv_nmos w=2u l=0.13u ng=2  $ same as XM22
XM24 merged_n ref_gated vss     vss sg13_lv_nmos w=1u l=0.13u       $ single device, half of the stack
XM25 or_s_p   clk       vdd     vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ stack of two, twice XM22
XM26 or_s_p   en_clk    vdd     vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ same as XM25
XM27 merged_n ref_gated or_s_p  vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ same as XM25

* output driver
XM28 out      merged_n vss     vss sg13_lv_nmos w=3u l=0.13u ng=2  $ kit buf_8 and 50 fF in 20 ps
XM29 out      merged_n vdd     vdd sg13_lv_pmos w=5.5u l=0.13u ng=2  $ trimmed for 50% duty at tt

* wire estimates
C1   clk       vss  4f
C2   q1        vss  1f
C3   b2        vss  1f
C4   en_clk    vss  2f
C5   merged_n  vss  3f

.ends outmux
