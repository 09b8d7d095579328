* ----------------------------------------------------------------------
* outmux_enable.spice  Shared clock and reference enables of outmux
* ----------------------------------------------------------------------

.subckt outmux_enable vdd vss clk_i clk_q ref sel0 sel1 lor en_q q2 en_q_in en_ref

* ----------------------------------------------------------------------
* Select decoding
* ----------------------------------------------------------------------
XINV1  sel0_n    sel0               vdd vss  sg13g2_inv_1                 $ smallest, static select
XINV2  sel1_n    sel1               vdd vss  sg13g2_inv_1                 $ smallest, static select
XINV3  lor_n     lor                vdd vss  sg13g2_inv_1                 $ smallest, lor moves once a reference loss
XAND1  want_clk  sel0 sel1_n        vdd vss  sg13g2_and2_1                $ smallest, static decode
XAND2  want_ref  sel1 sel0_n lor_n  vdd vss  sg13g2_and3_1                $ smallest, static decode

* break before make
* The reference waits for en_q, the last clock enable to fall.
XAND3  req_clk   want_clk en_ref_n  vdd vss  sg13g2_and2_1                $ smallest, one TSPC gate load
XAND4  req_ref   want_ref en_q_n    vdd vss  sg13g2_and2_1                $ smallest, one flop input
XINV4  en_q_n    en_q               vdd vss  sg13g2_inv_1                 $ smallest, one gate input

* ----------------------------------------------------------------------
* Clock side, two TSPC flops on the rising edge of clk_i
* ----------------------------------------------------------------------
* first flop, output inverted
XM1   a1          req_clk  a1_p    vdd  sg13_lv_pmos w=1.5u l=0.13u       $ stacked pull-up
XM2   a1_p        clk_i    vdd     vdd  sg13_lv_pmos w=1.5u l=0.13u       $ same as XM1
XM3   a1          req_clk  vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ single pull-down
XM4   b1          clk_i    vdd     vdd  sg13_lv_pmos w=1u   l=0.13u       $ precharge over a whole low phase
XM5   b1          a1       b1_n    vss  sg13_lv_nmos w=1u   l=0.13u       $ discharge ahead of stage three
XM6   b1_n        clk_i    vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ same as XM5
XM7   q1          b1       vdd     vdd  sg13_lv_pmos w=1.5u l=0.13u       $ single pull-up
XM8   q1          clk_i    q1_n    vss  sg13_lv_nmos w=1u   l=0.13u       $ weak, keeps the precharge dip small
XM9   q1_n        b1       vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ same as XM8

* second flop, restores polarity
XM10  a2          q1       a2_p    vdd  sg13_lv_pmos w=1.5u l=0.13u       $ copy of XM1
XM11  a2_p        clk_i    vdd     vdd  sg13_lv_pmos w=1.5u l=0.13u       $ copy of XM2
XM12  a2          q1       vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM3
XM13  b2          clk_i    vdd     vdd  sg13_lv_pmos w=1u   l=0.13u       $ copy of XM4
XM14  b2          a2       b2_n    vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM5
XM15  b2_n        clk_i    vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM6
XM16  q2          b2       vdd     vdd  sg13_lv_pmos w=1.5u l=0.13u       $ copy of XM7
XM17  q2          clk_i    q2_n    vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM8
XM18  q2_n        b2       vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM9

* ----------------------------------------------------------------------
* Q hand-over, pass gate open while a delayed clk_q is high
* ----------------------------------------------------------------------
* The I mux latch takes q2 directly. The Q mux latch takes en_q_in, a copy
* of q2 sampled while clk_q is high, so it holds through the low phase of
* clk_q and Q starts and stops on the same cycle as I, a quarter period
* later. Taken from q2 directly, the Q mux latch could still be open from
* the previous cycle when q2 moves, which starts Q a cycle ahead of I at
* ff_cold. The pass gate opens two inverter delays after clk_q rises, once
* the Q mux latch has closed.
* At ss_hot q2 rises late in the high phase of clk_i and stops part way
* when b2 precharges, so XM19 and XM20 trip low to copy it at once.
XM19  q2_inv      q2       vss     vss  sg13_lv_nmos w=2u   l=0.13u       $ trips low, see below
XM20  q2_inv      q2       vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u       $ weak, a quarter of XM19
XM21  q2_copy     q2_inv   vss     vss  sg13_lv_nmos w=2u   l=0.13u       $ static copy of q2, drives the pass gate
XM22  q2_copy     q2_inv   vdd     vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  $ twice XM21

* clk_q delay chain
XM23  q_d1        clk_q    vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ light chain, about 55 ps a stage at ss_hot
XM24  q_d1        clk_q    vdd     vdd  sg13_lv_pmos w=2u   l=0.13u       $ twice XM23
XM25  q_d2        q_d1     vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM23
XM26  q_d2        q_d1     vdd     vdd  sg13_lv_pmos w=2u   l=0.13u       $ copy of XM24
XM27  q_d3        q_d2     vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM23
XM28  q_d3        q_d2     vdd     vdd  sg13_lv_pmos w=2u   l=0.13u       $ copy of XM24

* pass gate
* en_q_in is dynamic while the gate is off, for half a period at most.
XM29  en_q_in     q_d2     q2_copy vss  sg13_lv_nmos w=2u   l=0.13u       $ Q mux latch input and wire, 9 fF
XM30  en_q_in     q_d3     q2_copy vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  $ twice XM29

* dummy of the chain load on clk_i
XM31  dummy_n     clk_i    vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM23
XM32  dummy_n     clk_i    vdd     vdd  sg13_lv_pmos w=2u   l=0.13u       $ copy of XM24

* ----------------------------------------------------------------------
* Dummy flops on clk_q
* ----------------------------------------------------------------------
* Copies of XM1 to XM18 with the input held high, as in PLL mode, so that
* the converters see the same load on I and Q.
XM33  da1         vdd      da1_p   vdd  sg13_lv_pmos w=1.5u l=0.13u       $ copy of XM1
XM34  da1_p       clk_q    vdd     vdd  sg13_lv_pmos w=1.5u l=0.13u       $ copy of XM2
XM35  da1         vdd      vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM3
XM36  db1         clk_q    vdd     vdd  sg13_lv_pmos w=1u   l=0.13u       $ copy of XM4
XM37  db1         da1      db1_n   vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM5
XM38  db1_n       clk_q    vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM6
XM39  dq1         db1      vdd     vdd  sg13_lv_pmos w=1.5u l=0.13u       $ copy of XM7
XM40  dq1         clk_q    dq1_n   vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM8
XM41  dq1_n       db1      vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM9
XM42  da2         dq1      da2_p   vdd  sg13_lv_pmos w=1.5u l=0.13u       $ copy of XM10
XM43  da2_p       clk_q    vdd     vdd  sg13_lv_pmos w=1.5u l=0.13u       $ copy of XM11
XM44  da2         dq1      vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM12
XM45  db2         clk_q    vdd     vdd  sg13_lv_pmos w=1u   l=0.13u       $ copy of XM13
XM46  db2         da2      db2_n   vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM14
XM47  db2_n       clk_q    vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM15
XM48  dq2         db2      vdd     vdd  sg13_lv_pmos w=1.5u l=0.13u       $ copy of XM16
XM49  dq2         clk_q    dq2_n   vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM17
XM50  dq2_n       db2      vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM18

* ----------------------------------------------------------------------
* Reference side, two flops on the falling edge of ref
* ----------------------------------------------------------------------
* Kit flip-flops are fast enough at 400 MHz and carry the asynchronous
* clear that lor needs when the reference stops.
XINV5  ref_n     ref                vdd vss  sg13g2_inv_1                 $ smallest, two flop clocks and XM51
XFF1   r1  r1_n  ref_n  req_ref  clear_n  vdd vss  sg13g2_dfrbp_1         $ single strength, drives XFF2 only
* XFF2 is the double-strength flop because en_ref drives both gates.
XFF2   en_ref  en_ref_n  ref_n  r1  clear_n  vdd vss  sg13g2_dfrbp_2      $ double strength, see above

* ----------------------------------------------------------------------
* Idle reference detector
* ----------------------------------------------------------------------
* Each timer node charges through rppd while ref holds one level and is
* emptied at once by the other, so it crosses the NOR threshold only when
* ref has not moved for about 2 ns, longer than any running half period.
XM51  high_p      ref_n    vdd     vdd  sg13_lv_pmos w=1u   l=0.13u       $ switch, small against XR1
XR1   high_p      high     vss     rppd w=0.5u l=46u b=0                  $ 24 kohm, sets the 2 ns with XC1
XM52  high        ref_n    vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ empties XC1 within 50 ps
XC1   high        vss      cap_cmim w=8.2u l=8.2u                         $ 100 fF
XM53  low_p       ref      vdd     vdd  sg13_lv_pmos w=1u   l=0.13u       $ copy of XM51
XR2   low_p       low      vss     rppd w=0.5u l=46u b=0                  $ copy of XR1
XM54  low         ref      vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM52
XC2   low         vss      cap_cmim w=8.2u l=8.2u                         $ copy of XC1
XNOR1  idle_n    high low           vdd vss  sg13g2_nor2_1                $ smallest, slow timer nodes

* clear latch, set by lor on an idle reference and reset by lor alone
* A running reference is stopped by the synchronous path through want_ref,
* so lor never clears the flops in the middle of a reference pulse.
XNAND1 held      idle_n clear_n     vdd vss  sg13g2_nand2_1               $ smallest, latch moves once a loss
XNAND2 clear_n   lor held           vdd vss  sg13g2_nand2_1               $ smallest, two clear inputs

* ----------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------
C1    clk_i        vss  3f
C2    clk_q        vss  3f
C3    q2           vss  1f
C4    en_q_in      vss  3f
C5    en_ref       vss  6f
C6    en_q         vss  4f
.ends outmux_enable
