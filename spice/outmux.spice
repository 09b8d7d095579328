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
XINV4  en_clk_n  en_clk             vdd vss  sg13g2_inv_1

* ----------------------------------------------------------------------
* Clock side, two TSPC flops on the rising edge of clk
* ----------------------------------------------------------------------
* first flop, output inverted
XM1   a1          req_clk  a1_p    vdd  sg13_lv_pmos w=1.5u l=0.13u       $ stacked pull-up
XM2   a1_p        clk      vdd     vdd  sg13_lv_pmos w=1.5u l=0.13u       $ same as XM1
XM3   a1          req_clk  vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ single pull-down
XM4   b1          clk      vdd     vdd  sg13_lv_pmos w=1u   l=0.13u       $ precharge over a whole low phase
XM5   b1          a1       b1_n    vss  sg13_lv_nmos w=1u   l=0.13u       $ discharge ahead of stage three
XM6   b1_n        clk      vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ same as XM5
XM7   q1          b1       vdd     vdd  sg13_lv_pmos w=1.5u l=0.13u       $ single pull-up
XM8   q1          clk      q1_n    vss  sg13_lv_nmos w=1u   l=0.13u       $ weak, keeps the precharge dip small
XM9   q1_n        b1       vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ same as XM8

* second flop, restores polarity
XM10  a2          q1       a2_p    vdd  sg13_lv_pmos w=1.5u l=0.13u       $ copy of XM1
XM11  a2_p        clk      vdd     vdd  sg13_lv_pmos w=1.5u l=0.13u       $ copy of XM2
XM12  a2          q1       vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM3
XM13  b2          clk      vdd     vdd  sg13_lv_pmos w=1u   l=0.13u       $ copy of XM4
XM14  b2          a2       b2_n    vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM5
XM15  b2_n        clk      vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM6
XM16  q2          b2       vdd     vdd  sg13_lv_pmos w=1.5u l=0.13u       $ copy of XM7
XM17  q2          clk      q2_n    vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM8
XM18  q2_n        b2       vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM9

* ----------------------------------------------------------------------
* Local clock inverters
* ----------------------------------------------------------------------
* The gate takes clk_buf, two inverters behind clk, so the enable from
* the latch below changes inside the low phase of clk_buf at every corner.
XM19  clk_n       clk      vss     vss  sg13_lv_nmos w=2u   l=0.13u       $ 6 um of gate on clk
XM20  clk_n       clk      vdd     vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  $ twice XM19
XM21  clk_buf     clk_n    vss     vss  sg13_lv_nmos w=4u   l=0.13u ng=2  $ fan-out of 2
XM22  clk_buf     clk_n    vdd     vdd  sg13_lv_pmos w=8u   l=0.13u ng=2  $ twice XM21

* ----------------------------------------------------------------------
* Enable latch, open while clk is low
* ----------------------------------------------------------------------
* A static C2MOS latch with a clocked keeper switches the enable rail to
* rail in one low phase. It closes on the falling edge of clk_n, so the
* TSPC clock-to-q must stay longer than one inverter delay.
XM23  hold_p      q2       vdd     vdd  sg13_lv_pmos w=3u   l=0.13u       $ stacked pull-up
XM24  latched_n   clk      hold_p  vdd  sg13_lv_pmos w=3u   l=0.13u       $ same as XM23
XM25  latched_n   clk_n    hold_n  vss  sg13_lv_nmos w=2u   l=0.13u       $ stacked pull-down
XM26  hold_n      q2       vss     vss  sg13_lv_nmos w=2u   l=0.13u       $ same as XM25

* keeper, on while clk is high
XM27  keep_p      en_clk   vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u       $ minimum, never fights the latch
XM28  latched_n   clk_n    keep_p  vdd  sg13_lv_pmos w=0.5u l=0.13u       $ same as XM27
XM29  latched_n   clk      keep_n  vss  sg13_lv_nmos w=0.5u l=0.13u       $ same as XM27
XM30  keep_n      en_clk   vss     vss  sg13_lv_nmos w=0.5u l=0.13u       $ same as XM27

* enable driver
XM31  en_clk      latched_n vss    vss  sg13_lv_nmos w=2u   l=0.13u       $ 15 fF of gate and wire
XM32  en_clk      latched_n vdd    vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  $ twice XM31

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
* NAND-NAND gate and output
* ----------------------------------------------------------------------
* XM35 and XM43 set the duty cycle. The gate shortens the high phase by
* 1.1 to 1.6 points at every corner, against the 1 to 2 points that the
* converter ahead of it adds.

* clock gate, enable at the foot of the stack
* XM36 is kept weak because a full-size device would speed up the rising
* edge that a falling enable lands on and cut the last pulse short.
XM33  clk_gated_n clk_buf  clk_s   vss  sg13_lv_nmos w=8u   l=0.13u ng=2  $ stacked, fan-out of 2
XM34  clk_s       en_clk   vss     vss  sg13_lv_nmos w=8u   l=0.13u ng=2  $ same as XM33
XM35  clk_gated_n clk_buf  vdd     vdd  sg13_lv_pmos w=11u  l=0.13u ng=2  $ sets the duty with XM43
XM36  clk_gated_n en_clk   vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u       $ holds the node only

* reference gate
XM37  ref_gated_n ref      ref_s   vss  sg13_lv_nmos w=8u   l=0.13u ng=2  $ copy of XM33
XM38  ref_s       en_ref   vss     vss  sg13_lv_nmos w=8u   l=0.13u ng=2  $ copy of XM34
XM39  ref_gated_n ref      vdd     vdd  sg13_lv_pmos w=11u  l=0.13u ng=2  $ copy of XM35
XM40  ref_gated_n en_ref   vdd     vdd  sg13_lv_pmos w=8u   l=0.13u ng=2  $ sole pull-up when lor clears a stuck reference

* output stage, clock nearest the output
XM41  out         clk_gated_n out_s vss sg13_lv_nmos w=10u  l=0.13u ng=2  $ kit buf_8 and 50 fF, fan-out of 3
XM42  out_s       ref_gated_n vss  vss  sg13_lv_nmos w=10u  l=0.13u ng=2  $ same as XM41
XM43  out         clk_gated_n vdd  vdd  sg13_lv_pmos w=12u  l=0.13u ng=2  $ sets the duty with XM35
XM44  out         ref_gated_n vdd  vdd  sg13_lv_pmos w=12u  l=0.13u ng=2  $ same as XM43

* wire estimates
C1    clk          vss  3f
C2    clk_buf      vss  3f
C3    q2           vss  1f
C4    en_clk       vss  2f
C5    clk_gated_n  vss  3f
C6    ref_gated_n  vss  3f

.ends outmux
