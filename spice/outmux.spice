* ----------------------------------------------------------------------
* outmux.spice  Clock and reference gate of one output
* ----------------------------------------------------------------------

.subckt outmux vdd vss clk ref en_in en_ref en_out out

* ----------------------------------------------------------------------
* Local clock inverters
* ----------------------------------------------------------------------
* The gate takes clk_buf, two inverters behind clk, so the enable from
* the latch below changes inside the low phase of clk_buf at every corner.
XM1   clk_n       clk      vss     vss  sg13_lv_nmos w=2u   l=0.13u       $ 6 um of gate on clk
XM2   clk_n       clk      vdd     vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  $ twice XM1
XM3   clk_buf     clk_n    vss     vss  sg13_lv_nmos w=4u   l=0.13u ng=2  $ fan-out of 2
XM4   clk_buf     clk_n    vdd     vdd  sg13_lv_pmos w=8u   l=0.13u ng=2  $ twice XM3

* ----------------------------------------------------------------------
* Enable latch, open while clk is low
* ----------------------------------------------------------------------
* A static C2MOS latch with a clocked keeper switches the enable rail to
* rail in one low phase. It closes on the falling edge of clk_n, so en_in
* must hold for one inverter delay after clk rises. On I, en_in comes from
* the static flops on that edge. On Q it comes from a pass gate that is
* open only while a delayed clk_q is high.
* At ss_hot en_in must settle before clk falls. A falling en_in that
* arrives after the latch has opened leaves it part way at the close, and
* the next pulse is cut.
XM5   hold_p      en_in    vdd     vdd  sg13_lv_pmos w=3u   l=0.13u       $ stacked pull-up
XM6   latched_n   clk      hold_p  vdd  sg13_lv_pmos w=3u   l=0.13u       $ same as XM5
XM7   latched_n   clk_n    hold_n  vss  sg13_lv_nmos w=2u   l=0.13u       $ stacked pull-down
XM8   hold_n      en_in    vss     vss  sg13_lv_nmos w=2u   l=0.13u       $ same as XM7

* keeper, on while clk is high
XM9   keep_p      en_out   vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u       $ minimum, never fights the latch
XM10  latched_n   clk_n    keep_p  vdd  sg13_lv_pmos w=0.5u l=0.13u       $ same as XM9
XM11  latched_n   clk      keep_n  vss  sg13_lv_nmos w=0.5u l=0.13u       $ same as XM9
XM12  keep_n      en_out   vss     vss  sg13_lv_nmos w=0.5u l=0.13u       $ same as XM9

* enable driver
XM13  en_out      latched_n vss    vss  sg13_lv_nmos w=2u   l=0.13u       $ 15 fF of gate and wire
XM14  en_out      latched_n vdd    vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  $ twice XM13

* ----------------------------------------------------------------------
* NAND-NAND gate and output
* ----------------------------------------------------------------------
* XM17 and XM25 set the duty cycle. The gate takes 0.8 to 1.2 points off
* the high phase, against the 1.6 to 2.1 points that the converter ahead
* of it adds.

* clock gate, enable at the foot of the stack
* XM18 is kept weak because a full-size device would speed up the rising
* edge that a falling enable lands on and cut the last pulse short.
XM15  clk_gated_n clk_buf  clk_s   vss  sg13_lv_nmos w=8u   l=0.13u ng=2  $ stacked, fan-out of 2
XM16  clk_s       en_out   vss     vss  sg13_lv_nmos w=8u   l=0.13u ng=2  $ same as XM15
XM17  clk_gated_n clk_buf  vdd     vdd  sg13_lv_pmos w=11u  l=0.13u ng=2  $ sets the duty with XM25
XM18  clk_gated_n en_out   vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u       $ holds the node only

* reference gate
XM19  ref_gated_n ref      ref_s   vss  sg13_lv_nmos w=8u   l=0.13u ng=2  $ copy of XM15
XM20  ref_s       en_ref   vss     vss  sg13_lv_nmos w=8u   l=0.13u ng=2  $ copy of XM16
XM21  ref_gated_n ref      vdd     vdd  sg13_lv_pmos w=11u  l=0.13u ng=2  $ copy of XM17
XM22  ref_gated_n en_ref   vdd     vdd  sg13_lv_pmos w=8u   l=0.13u ng=2  $ sole pull-up when lor clears a stuck reference

* output stage, clock nearest the output
XM23  out         clk_gated_n out_s vss sg13_lv_nmos w=10u  l=0.13u ng=2  $ kit buf_8 and 50 fF, fan-out of 3
XM24  out_s       ref_gated_n vss  vss  sg13_lv_nmos w=10u  l=0.13u ng=2  $ same as XM23
XM25  out         clk_gated_n vdd  vdd  sg13_lv_pmos w=10u  l=0.13u ng=2  $ sets the duty with XM17
XM26  out         ref_gated_n vdd  vdd  sg13_lv_pmos w=12u  l=0.13u ng=2  $ reference edges, no duty row

* wire estimates
C1    clk          vss  3f
C2    clk_buf      vss  3f
C3    en_in        vss  3f
C4    en_out       vss  2f
C5    clk_gated_n  vss  3f
C6    ref_gated_n  vss  3f

.ends outmux
