tspc_div2 frequency sweep behind the real cml2cmos

* ----------------------------------------------------------------------
* tspc.sp  Divide-by-2 sweep of tspc_div2 from 0.8 GHz
* ----------------------------------------------------------------------

.param fin=0.8e9
.param swing=0.35

Vdd    vdd    0  {vdd}

* bias stand-in
Ibias  vdd    nbias  20u
XMD    nbias  nbias  0  0  sg13_lv_nmos w=2u l=0.5u

* CML source, as from an rppd-loaded divider stage
Vcp    src_p  0  SIN({vdd-swing/2} {swing/2} {fin} 0 0 0)
Vcn    src_n  0  SIN({vdd-swing/2} {swing/2} {fin} 0 0 180)
Rcp    src_p  in_p  600
Rcn    src_n  in_n  600
Ccp    in_p   0  15f
Ccn    in_n   0  15f

* converter and divider
XCONV  vdd 0 nbias in_p in_n clk cml2cmos
XDUT   vdd 0 clk fb tspc_div2

* detector flip-flop and control logic load
XTIE   one  vdd 0  sg13g2_tiehi
XFF    fbq  fbqn  fb  one  one  vdd  0  sg13g2_dfrbp_1
Cfb    fb   0  5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap

* 48 input cycles a point, 50 steps a cycle
foreach ghz 0.8 1.0 1.2 1.6 2.0 2.4 3.0 3.6
  alterparam fin = {$ghz}e9
  reset
  let tstep = 0.02 / ({$ghz}e9)
  let tstop = 48 / ({$ghz}e9)
  tran $&tstep $&tstop 0 $&tstep
  wrdata tspc_ghz_$ghz v(vdd) v(clk) v(fb)
end
.endc

.end
