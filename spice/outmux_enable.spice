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
XAND3  req_clk   want_clk en_ref_n  vdd vss  sg13g2_and2_1                $ smallest, one master gate
XAND4  req_ref   want_ref en_q_n    vdd vss  sg13g2_and2_1                $ smallest, one flop input
XINV4  en_q_n    en_q               vdd vss  sg13g2_inv_1                 $ smallest, one gate input

* ----------------------------------------------------------------------
* Clock side, two static flops on the rising edge of clk_i
* ----------------------------------------------------------------------
* Both flops are static master-slave pairs with clocked keepers, so q2
* reaches a rail within the high phase and holds it for the whole cycle.
* A TSPC output at ss_hot rises late in the high phase and stops part way
* when its precharged node goes high, so TSPC flops are not used here.
XM1   ck_n        clk_i    vss     vss  sg13_lv_nmos w=3u   l=0.13u       $ skewed, ck_n falling opens the slave pull-up
XM2   ck_n        clk_i    vdd     vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  $ 10 um of clocked gates on ck_n

* first flop, a whole cycle to reach the second master
XM3   a1          ck_n     req_clk vss  sg13_lv_nmos w=1u   l=0.13u       $ master gate, open while clk_i is low
XM4   a1          clk_i    req_clk vdd  sg13_lv_pmos w=1u   l=0.13u       $ same as XM3
XM5   a1_n        a1       vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ slave gate and keeper
XM6   a1_n        a1       vdd     vdd  sg13_lv_pmos w=2u   l=0.13u       $ twice XM5
XM7   ka1_p       a1_n     vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u       $ keeper, on while clk_i is high
XM8   a1          ck_n     ka1_p   vdd  sg13_lv_pmos w=0.5u l=0.13u       $ same as XM7
XM9   a1          clk_i    ka1_n   vss  sg13_lv_nmos w=0.5u l=0.13u       $ same as XM7
XM10  ka1_n       a1_n     vss     vss  sg13_lv_nmos w=0.5u l=0.13u       $ same as XM7
XM11  b1          clk_i    a1_n    vss  sg13_lv_nmos w=1u   l=0.13u       $ slave gate, open while clk_i is high
XM12  b1          ck_n     a1_n    vdd  sg13_lv_pmos w=1u   l=0.13u       $ same as XM11
XM13  q1          b1       vss     vss  sg13_lv_nmos w=2u   l=0.13u       $ 10 fF through the second master gate
XM14  q1          b1       vdd     vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  $ twice XM13
XM15  kb1_p       q1       vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u       $ keeper, on while clk_i is low
XM16  b1          clk_i    kb1_p   vdd  sg13_lv_pmos w=0.5u l=0.13u       $ same as XM15
XM17  b1          ck_n     kb1_n   vss  sg13_lv_nmos w=0.5u l=0.13u       $ same as XM15
XM18  kb1_n       q1       vss     vss  sg13_lv_nmos w=0.5u l=0.13u       $ same as XM15

* second flop
* The master gate drives the slave directly, so the master settles in one
* stage within the low phase of clk_i at ss_hot.
XM19  a2          ck_n     q1      vss  sg13_lv_nmos w=2u   l=0.13u       $ master gate, open while clk_i is low
XM20  a2          clk_i    q1      vdd  sg13_lv_pmos w=2u   l=0.13u       $ same as XM19
XM21  a2_n        a2       vss     vss  sg13_lv_nmos w=0.5u l=0.13u       $ keeper input only
XM22  a2_n        a2       vdd     vdd  sg13_lv_pmos w=1u   l=0.13u       $ twice XM21
XM23  ka2_p       a2_n     vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u       $ keeper, on while clk_i is high
XM24  a2          ck_n     ka2_p   vdd  sg13_lv_pmos w=0.5u l=0.13u       $ same as XM23
XM25  a2          clk_i    ka2_n   vss  sg13_lv_nmos w=0.5u l=0.13u       $ same as XM23
XM26  ka2_n       a2_n     vss     vss  sg13_lv_nmos w=0.5u l=0.13u       $ same as XM23
XM27  b2          clk_i    s2_n    vss  sg13_lv_nmos w=2u   l=0.13u       $ slave, clocked device next to b2
XM28  s2_n        a2       vss     vss  sg13_lv_nmos w=2u   l=0.13u       $ same as XM27
XM29  b2          ck_n     s2_p    vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  $ twice XM27
XM30  s2_p        a2       vdd     vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  $ same as XM29
XM31  q2          b2       vss     vss  sg13_lv_nmos w=3u   l=0.13u       $ I mux latch and the pass gate, 15 fF
XM32  q2          b2       vdd     vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  $ sized with XM31 for equal edges at ss_hot
XM33  kb2_p       q2       vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u       $ keeper, on while clk_i is low
XM34  b2          clk_i    kb2_p   vdd  sg13_lv_pmos w=0.5u l=0.13u       $ same as XM33
XM35  b2          ck_n     kb2_n   vss  sg13_lv_nmos w=0.5u l=0.13u       $ same as XM33
XM36  kb2_n       q2       vss     vss  sg13_lv_nmos w=0.5u l=0.13u       $ same as XM33

* ----------------------------------------------------------------------
* Q hand-over, pass gate open while a delayed clk_q is high
* ----------------------------------------------------------------------
* The I mux latch takes q2 directly. The Q mux latch takes en_q_in, q2
* passed while clk_q is high, so it holds through the low phase of clk_q
* and Q starts and stops on the same cycle as I, a quarter period later.
* The gate opens two inverter delays after clk_q rises, once the Q mux
* latch of the previous cycle has closed. Taken from q2 directly, that
* latch could still be open when q2 moves at ff_cold, and Q would start a
* cycle ahead of I.

* clk_q delay chain
XM37  q_d1        clk_q    vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ light chain, about 45 ps a stage at ss_hot
XM38  q_d1        clk_q    vdd     vdd  sg13_lv_pmos w=2u   l=0.13u       $ twice XM37
XM39  q_d2        q_d1     vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM37
XM40  q_d2        q_d1     vdd     vdd  sg13_lv_pmos w=2u   l=0.13u       $ copy of XM38
XM41  q_d3        q_d2     vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM37
XM42  q_d3        q_d2     vdd     vdd  sg13_lv_pmos w=2u   l=0.13u       $ copy of XM38

* pass gate
* en_q_in is dynamic while the gate is off, for half a period at most.
XM43  en_q_in     q_d2     q2      vss  sg13_lv_nmos w=2u   l=0.13u       $ Q mux latch input and wire, 9 fF
XM44  en_q_in     q_d3     q2      vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  $ twice XM43

* dummy of the chain load on clk_i
XM45  dummy_n     clk_i    vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM37
XM46  dummy_n     clk_i    vdd     vdd  sg13_lv_pmos w=2u   l=0.13u       $ copy of XM38

* ----------------------------------------------------------------------
* Dummy flops on clk_q
* ----------------------------------------------------------------------
* Copies of XM1 to XM36 with the input held high, as in PLL mode, so that
* the converters see the same load on I and Q.
XM47  dck_n       clk_q    vss     vss  sg13_lv_nmos w=3u   l=0.13u       $ copy of XM1
XM48  dck_n       clk_q    vdd     vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  $ copy of XM2
XM49  da1         dck_n    vdd     vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM3
XM50  da1         clk_q    vdd     vdd  sg13_lv_pmos w=1u   l=0.13u       $ copy of XM4
XM51  da1_n       da1      vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM5
XM52  da1_n       da1      vdd     vdd  sg13_lv_pmos w=2u   l=0.13u       $ copy of XM6
XM53  dka1_p      da1_n    vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u       $ copy of XM7
XM54  da1         dck_n    dka1_p  vdd  sg13_lv_pmos w=0.5u l=0.13u       $ copy of XM8
XM55  da1         clk_q    dka1_n  vss  sg13_lv_nmos w=0.5u l=0.13u       $ copy of XM9
XM56  dka1_n      da1_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u       $ copy of XM10
XM57  db1         clk_q    da1_n   vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM11
XM58  db1         dck_n    da1_n   vdd  sg13_lv_pmos w=1u   l=0.13u       $ copy of XM12
XM59  dq1         db1      vss     vss  sg13_lv_nmos w=2u   l=0.13u       $ copy of XM13
XM60  dq1         db1      vdd     vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  $ copy of XM14
XM61  dkb1_p      dq1      vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u       $ copy of XM15
XM62  db1         clk_q    dkb1_p  vdd  sg13_lv_pmos w=0.5u l=0.13u       $ copy of XM16
XM63  db1         dck_n    dkb1_n  vss  sg13_lv_nmos w=0.5u l=0.13u       $ copy of XM17
XM64  dkb1_n      dq1      vss     vss  sg13_lv_nmos w=0.5u l=0.13u       $ copy of XM18
XM65  da2         dck_n    dq1     vss  sg13_lv_nmos w=2u   l=0.13u       $ copy of XM19
XM66  da2         clk_q    dq1     vdd  sg13_lv_pmos w=2u   l=0.13u       $ copy of XM20
XM67  da2_n       da2      vss     vss  sg13_lv_nmos w=0.5u l=0.13u       $ copy of XM21
XM68  da2_n       da2      vdd     vdd  sg13_lv_pmos w=1u   l=0.13u       $ copy of XM22
XM69  dka2_p      da2_n    vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u       $ copy of XM23
XM70  da2         dck_n    dka2_p  vdd  sg13_lv_pmos w=0.5u l=0.13u       $ copy of XM24
XM71  da2         clk_q    dka2_n  vss  sg13_lv_nmos w=0.5u l=0.13u       $ copy of XM25
XM72  dka2_n      da2_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u       $ copy of XM26
XM73  db2         clk_q    ds2_n   vss  sg13_lv_nmos w=2u   l=0.13u       $ copy of XM27
XM74  ds2_n       da2      vss     vss  sg13_lv_nmos w=2u   l=0.13u       $ copy of XM28
XM75  db2         dck_n    ds2_p   vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  $ copy of XM29
XM76  ds2_p       da2      vdd     vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  $ copy of XM30
XM77  dq2         db2      vss     vss  sg13_lv_nmos w=3u   l=0.13u       $ copy of XM31
XM78  dq2         db2      vdd     vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  $ copy of XM32
XM79  dkb2_p      dq2      vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u       $ copy of XM33
XM80  db2         clk_q    dkb2_p  vdd  sg13_lv_pmos w=0.5u l=0.13u       $ copy of XM34
XM81  db2         dck_n    dkb2_n  vss  sg13_lv_nmos w=0.5u l=0.13u       $ copy of XM35
XM82  dkb2_n      dq2      vss     vss  sg13_lv_nmos w=0.5u l=0.13u       $ copy of XM36

* ----------------------------------------------------------------------
* Reference side, two flops on the falling edge of ref
* ----------------------------------------------------------------------
* Kit flip-flops are fast enough at 400 MHz and carry the asynchronous
* clear that lor needs when the reference stops.
XINV5  ref_n     ref                vdd vss  sg13g2_inv_1                 $ smallest, two flop clocks and XM83
XFF1   r1  r1_n  ref_n  req_ref  clear_n  vdd vss  sg13g2_dfrbp_1         $ single strength, drives XFF2 only
* XFF2 is the double-strength flop because en_ref drives both gates.
XFF2   en_ref  en_ref_n  ref_n  r1  clear_n  vdd vss  sg13g2_dfrbp_2      $ double strength, see above

* ----------------------------------------------------------------------
* Idle reference detector
* ----------------------------------------------------------------------
* Each timer node charges through rppd while ref holds one level and is
* emptied at once by the other, so it crosses the NOR threshold only when
* ref has not moved for about 2 ns, longer than any running half period.
XM83  high_p      ref_n    vdd     vdd  sg13_lv_pmos w=1u   l=0.13u       $ switch, small against XR1
XR1   high_p      high     vss     rppd w=0.5u l=46u b=0                  $ 24 kohm, sets the 2 ns with XC1
XM84  high        ref_n    vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ empties XC1 within 50 ps
XC1   high        vss      cap_cmim w=8.2u l=8.2u                         $ 100 fF
XM85  low_p       ref      vdd     vdd  sg13_lv_pmos w=1u   l=0.13u       $ copy of XM83
XR2   low_p       low      vss     rppd w=0.5u l=46u b=0                  $ copy of XR1
XM86  low         ref      vss     vss  sg13_lv_nmos w=1u   l=0.13u       $ copy of XM84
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
