cml2cmos duty cycle and I/Q phase at 3.2 GHz from supply-up

* ----------------------------------------------------------------------
* cml2cmos.sp  Duty cycle and I/Q phase of two converters
* ----------------------------------------------------------------------

.param swing=0.35
.param fclk=3.2e9
.param rsource=300

* The converter supply rises in 200 ps at zero while the bias and the loads
* are already up, so settle_ns is the converter's own settling.
Vdd    vdd    0  PWL(0 0  0.2n {vdd})
Vaux   vaux   0  {vdd}

* bias stand-in, with the decoupling that the bias block puts on nbias
Ibias  vaux   nbias  20u
XMD    nbias  nbias  0  0  sg13_lv_nmos w=2u l=0.5u
Cnb    nbias  0      2.4p

* ----------------------------------------------------------------------
* CML sources in quadrature, common mode below the supply as a resistor
* load gives it
* ----------------------------------------------------------------------
Vip    src_ip  vdd  SIN({-swing/2} {swing/2} {fclk} 0 0 0)
Vin    src_in  vdd  SIN({-swing/2} {swing/2} {fclk} 0 0 180)
Vqp    src_qp  vdd  SIN({-swing/2} {swing/2} {fclk} 0 0 -90)
Vqn    src_qn  vdd  SIN({-swing/2} {swing/2} {fclk} 0 0 90)
Rip    src_ip  i_p  {rsource}
Rin    src_in  i_n  {rsource}
Rqp    src_qp  q_p  {rsource}
Rqn    src_qn  q_n  {rsource}
Cip    i_p     0    20f
Cin    i_n     0    20f
Cqp    q_p     0    20f
Cqn    q_n     0    20f

* ----------------------------------------------------------------------
* Converters and their loads
* ----------------------------------------------------------------------
XCI    vdd 0 nbias i_p i_n clk_i cml2cmos
XCQ    vdd 0 nbias q_p q_n clk_q cml2cmos
XLI    load_i  clk_i  vaux 0  sg13g2_buf_8
XLQ    load_q  clk_q  vaux 0  sg13g2_buf_8
Cli    clk_i   0  50f
Clq    clk_q   0  50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
* The step divides the 78.125 ps from I to Q exactly, so both outputs are
* sampled at the same phase of their edges.
tran 3.125p 24n 0 3.125p

* power of one converter
let each = -i(Vdd) * v(vdd) * 500
meas tran power_mw avg each from=16n to=24n
linearize v(vdd) v(clk_i) v(clk_q)
wrdata cml2cmos.txt v(vdd) v(clk_i) v(clk_q)
.endc

.end
