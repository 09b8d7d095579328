outmux select changes, PLL clock behind cml2cmos and reference from the spine

* ----------------------------------------------------------------------
* outmux.sp  Select changes and loss of reference at the output mux
* ----------------------------------------------------------------------

.param swing=0.35
.param fclk=3.2e9

Vdd    vdd    0  {vdd}

* bias stand-in
Ibias  vdd    nbias  20u
XMD    nbias  nbias  0  0  sg13_lv_nmos w=2u l=0.5u

* ----------------------------------------------------------------------
* PLL clock, CML source into the real converter
* ----------------------------------------------------------------------
Vcp    src_p  0  SIN({vdd-swing/2} {swing/2} {fclk} 0 0 0)
Vcn    src_n  0  SIN({vdd-swing/2} {swing/2} {fclk} 0 0 180)
Rcp    src_p  in_p  600
Rcn    src_n  in_n  600
Ccp    in_p   0  15f
Ccn    in_n   0  15f
XCONV  vdd 0 nbias in_p in_n clk cml2cmos
Cclk   clk    0  10f

* ----------------------------------------------------------------------
* Reference, 400 MHz, stops high at 80.8 ns
* ----------------------------------------------------------------------
Vrp    ref_run  0  PULSE(0 {vdd} 0.3n 40p 40p 1.21n 2.5n)
Bref   ref_gen  0  V = time < 80.8n ? v(ref_run) : {vdd}
XBREF  ref_buf  ref_gen  vdd 0  sg13g2_buf_4
Rref   ref_buf  ref  100
Cref   ref      0    100f

* ----------------------------------------------------------------------
* Select and loss of reference through kit buffers
* ----------------------------------------------------------------------
* The converter needs about 9 ns at ss_hot to settle its self-bias from
* the initial point, so nothing is selected before 14 ns.
* The four clock-side changes land 0, 80, 160 and 240 ps into the clock cycle.
* stop 14.06 clk 22.27 ref 34.13 stop 40.19 ref 52.35 clk 64.30 stop 70.37 ref
Vs0    sel0_src  0  PWL(0 0  14.06n 0  14.10n {vdd}  22.27n {vdd}  22.31n 0
+                        52.35n 0  52.39n {vdd}  64.30n {vdd}  64.34n 0)
Vs1    sel1_src  0  PWL(0 0  22.27n 0  22.31n {vdd}  34.13n {vdd}  34.17n 0
+                        40.19n 0  40.23n {vdd}  52.35n {vdd}  52.39n 0
+                        70.37n 0  70.41n {vdd})
Vlor   lor_src   0  PWL(0 0  83.00n 0  83.04n {vdd}  85.00n {vdd}  85.04n 0)
XBS0   sel0  sel0_src  vdd 0  sg13g2_buf_1
XBS1   sel1  sel1_src  vdd 0  sg13g2_buf_1
XBLOR  lor   lor_src   vdd 0  sg13g2_buf_1

* ----------------------------------------------------------------------
* Device under test and its load
* ----------------------------------------------------------------------
XDUT   vdd 0 clk ref sel0 sel1 lor out outmux
XLOAD  load  out  vdd 0  sg13g2_buf_8
Cout   out   0    50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
tran 6p 87n 0 6p
wrdata outmux.txt v(vdd) v(clk) v(ref) v(sel0) v(sel1) v(lor) v(out) v(xdut.en_clk) v(xdut.en_ref)
.endc

.end
