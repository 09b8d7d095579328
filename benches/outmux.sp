outmux pair in quadrature, select and loss-of-reference changes swept over one output cycle

* ----------------------------------------------------------------------
* outmux.sp  Select changes and loss of reference at both output muxes
* ----------------------------------------------------------------------

.param swing=0.35
.param fclk=3.2e9

Vdd    vdd    0  {vdd}

* bias stand-in
Ibias  vdd    nbias  20u
XMD    nbias  nbias  0  0  sg13_lv_nmos w=2u l=0.5u

* ----------------------------------------------------------------------
* I and Q clocks, CML sources into the real converters
* ----------------------------------------------------------------------
Vip    src_ip  0  SIN({vdd-swing/2} {swing/2} {fclk} 0 0 0)
Vin    src_in  0  SIN({vdd-swing/2} {swing/2} {fclk} 0 0 180)
Vqp    src_qp  0  SIN({vdd-swing/2} {swing/2} {fclk} 0 0 270)
Vqn    src_qn  0  SIN({vdd-swing/2} {swing/2} {fclk} 0 0 90)
Rip    src_ip  i_p   600
Rin    src_in  i_n   600
Rqp    src_qp  q_p   600
Rqn    src_qn  q_n   600
Cip    i_p     0     15f
Cin    i_n     0     15f
Cqp    q_p     0     15f
Cqn    q_n     0     15f
XCONVI vdd 0 nbias i_p i_n clk_i cml2cmos
XCONVQ vdd 0 nbias q_p q_n clk_q cml2cmos
Cclki  clk_i   0     5f
Cclkq  clk_q   0     5f

* ----------------------------------------------------------------------
* Reference, 400 MHz, with stops and a runt restart
* ----------------------------------------------------------------------
* ref_gen follows ref_run while run is high and holds vdd while hold is
* high. Both switch only while ref_run sits at the level being held.
* stuck high from the edge at 117.8 ns, restart at 122.0 ns with a runt at 122.40 ns
* stuck low from the edge at 134.05 ns, runt at 138.40 ns, restart at 139.5 ns
Vrp    ref_run  0  PULSE(0 {vdd} 0.3n 40p 40p 1.21n 2.5n)
Vrun   run      0  PWL(0 1  118.30n 1  118.32n 0  122.00n 0  122.02n 1
+                         134.50n 1  134.52n 0  139.50n 0  139.52n 1)
Vhold  hold     0  PWL(0 0  118.30n 0  118.32n 1  122.00n 1  122.02n 0)
Vrunt  runt     0  PWL(0 0  122.40n 0  122.42n {vdd}  122.44n {vdd}  122.46n 0
+                         138.40n 0  138.42n {vdd}  138.44n {vdd}  138.46n 0)
Bref   ref_gen  0  V = v(ref_run)*v(run) + {vdd}*v(hold) + v(runt)
XBREF  ref_buf  ref_gen  vdd 0  sg13g2_buf_4
Rref   ref_buf  ref  100
Cref   ref      0    100f

* ----------------------------------------------------------------------
* Select and loss of reference through kit buffers
* ----------------------------------------------------------------------
* Nothing is selected before 15 ns, while the converters settle their
* self-bias. Clock starts and stops alternate every 2.5 ns plus 19.5 ps,
* so starts land 0 to 273 ps and stops 20 to 293 ps into the clock cycle.
* Three bypass round trips follow, 52 ps apart in clock phase, each
* change just after a falling reference edge.
Vs0    sel0_src  0  PWL(0 0
+   15.0000n 0  15.0400n {vdd}    17.5195n {vdd}  17.5595n 0
+   20.0391n 0  20.0791n {vdd}    22.5586n {vdd}  22.5986n 0
+   25.0781n 0  25.1181n {vdd}    27.5977n {vdd}  27.6377n 0
+   30.1172n 0  30.1572n {vdd}    32.6367n {vdd}  32.6767n 0
+   35.1562n 0  35.1962n {vdd}    37.6758n {vdd}  37.7158n 0
+   40.1953n 0  40.2353n {vdd}    42.7148n {vdd}  42.7548n 0
+   45.2344n 0  45.2744n {vdd}    47.7539n {vdd}  47.7939n 0
+   50.2734n 0  50.3134n {vdd}    52.7930n {vdd}  52.8330n 0
+   55.0000n 0  55.0400n {vdd}    64.2000n {vdd}  64.2400n 0
+   71.7521n 0  71.7921n {vdd}    79.3042n {vdd}  79.3442n 0
+   86.8563n 0  86.8963n {vdd}    94.4083n {vdd}  94.4483n 0
+  101.9604n 0 102.0004n {vdd}   109.2260n {vdd} 109.2660n 0)
Vs1    sel1_src  0  PWL(0 0
+   64.2000n 0  64.2400n {vdd}    71.7521n {vdd}  71.7921n 0
+   79.3042n 0  79.3442n {vdd}    86.8563n {vdd}  86.8963n 0
+   94.4083n 0  94.4483n {vdd}   101.9604n {vdd} 102.0004n 0
+  109.2260n 0 109.2660n {vdd})

* lor 2.7 ns after each stop, then on a running reference 350 ps and
* 150 ps before and 40 ps after a rising edge, where a direct clear would
* cut the pulse
Vlor   lor_src   0  PWL(0 0
+  120.50n 0  120.54n {vdd}  127.00n {vdd}  127.04n 0
+  136.75n 0  136.79n {vdd}  143.50n {vdd}  143.54n 0
+  149.95n 0  149.99n {vdd}  156.00n {vdd}  156.04n 0
+  162.65n 0  162.69n {vdd}  168.00n {vdd}  168.04n 0
+  175.34n 0  175.38n {vdd})
XBS0   sel0  sel0_src  vdd 0  sg13g2_buf_1
XBS1   sel1  sel1_src  vdd 0  sg13g2_buf_1
XBLOR  lor   lor_src   vdd 0  sg13g2_buf_1

* ----------------------------------------------------------------------
* Devices under test, connected as in the IP, and their loads
* ----------------------------------------------------------------------
XEN    vdd 0 clk_i clk_q ref sel0 sel1 lor en_q en_i_in en_q_in en_ref  outmux_enable
XMUXI  vdd 0 clk_i ref en_i_in en_ref en_i out_i                         outmux
XMUXQ  vdd 0 clk_q ref en_q_in en_ref en_q out_q                         outmux
XLOADI load_i  out_i  vdd 0  sg13g2_buf_8
XLOADQ load_q  out_q  vdd 0  sg13g2_buf_8
Couti  out_i   0    50f
Coutq  out_q   0    50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
tran 6p 181n 0 6p
wrdata outmux.txt v(vdd) v(clk_i) v(clk_q) v(ref) v(sel0) v(sel1) v(lor) v(out_i) v(out_q) v(en_i_in) v(en_q_in) v(en_i) v(en_q) v(en_ref)
rusage all
.endc

.end
