* ----------------------------------------------------------------------
* kaiden_clock.spice  Quadrature clock PLL, analog top level
* ----------------------------------------------------------------------
* The coil subcircuit comes from the simulation header, not from spice/,
* because the kit has no inductor model.

.subckt kaiden_clock vdd vss ref band0 band1 band2 pump_en park trim0 trim1 sel0 sel1 lor
+ clk_i clk_q fb vctrl low high

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
Xbias    vdd vss nbias pbias vpark                                  bias

* ----------------------------------------------------------------------
* Detector, interpolator and pump
* ----------------------------------------------------------------------
Xrefbuf  vdd vss ref ref_buf                                        refbuf
Xpfd     vdd vss ref_buf fb pump_en up dn                           pfd
Xinterp  vdd vss nbias up dn up0 up1 up2 up3 dn0 dn1 dn2 dn3        interp
Xptrim   vdd vss nbias trim0 trim1 ntrim                            pump_trim
Xpump    vdd vss ntrim up0 up1 up2 up3 dn0 dn1 dn2 dn3 pump_en park
+        vctrl vpark                                                pump

* ----------------------------------------------------------------------
* Filter and window comparator
* ----------------------------------------------------------------------
Xlpf     vctrl vtune vss                                            lpf
Xvwin    vdd vss nbias vctrl low high                               vwin

* ----------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------
Xvbias   vdd vss nbias park tank_p tank_n nbias_vco                 vco_bias
Xvco     vdd vss nbias_vco tank_p tank_n vtune band0 band1 band2    vco
Xcoil    tank_p tank_n vdd vss                                      coil

* ----------------------------------------------------------------------
* Feedback dividers
* ----------------------------------------------------------------------
Xdiv2q   vdd vss nbias tank_p tank_n i_p i_n q_p q_n                div2q
Xdiv4    vdd vss nbias i_p i_n d4_p d4_n                            cml_div2
Xqload   vdd vss nbias q_p q_n                                      cml_load
Xdiv8    vdd vss nbias d4_p d4_n d8_p d8_n                          cml_div2
Xconv_fb vdd vss nbias d8_p d8_n d8                                 cml2cmos
Xtspc    vdd vss d8 fb                                              tspc_div2

* ----------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------
Xconv_i  vdd vss nbias i_p i_n clk_i_pll                            cml2cmos
Xconv_q  vdd vss nbias q_p q_n clk_q_pll                            cml2cmos
Xmux_en  vdd vss clk_i_pll clk_q_pll ref_buf sel0 sel1 lor en_q en_i_in en_q_in
+        en_ref                                                     outmux_enable
Xmux_i   vdd vss clk_i_pll ref_buf en_i_in en_ref en_i clk_i        outmux
Xmux_q   vdd vss clk_q_pll ref_buf en_q_in en_ref en_q clk_q        outmux

* ----------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------
* ref_buf, fb and nbias run across the whole block and carry the most
CWref    ref_buf    vss  20f
CWfb     fb         vss  10f
CWnb     nbias      vss  30f
CWvp     vpark      vss  5f
CWup     up         vss  4f
CWdn     dn         vss  4f
CWu0     up0        vss  3f
CWu1     up1        vss  3f
CWu2     up2        vss  3f
CWu3     up3        vss  3f
CWd0     dn0        vss  3f
CWd1     dn1        vss  3f
CWd2     dn2        vss  3f
CWd3     dn3        vss  3f
CWvc     vctrl      vss  10f
CWvt     vtune      vss  10f
CWtp     tank_p     vss  4f
CWtn     tank_n     vss  4f
CWip     i_p        vss  8f
CWin     i_n        vss  8f
CWqp     q_p        vss  8f
CWqn     q_n        vss  8f
CW4p     d4_p       vss  5f
CW4n     d4_n       vss  5f
CW8p     d8_p       vss  5f
CW8n     d8_n       vss  5f
CW8      d8         vss  3f
CWci     clk_i_pll  vss  5f
CWcq     clk_q_pll  vss  5f
.ends kaiden_clock
