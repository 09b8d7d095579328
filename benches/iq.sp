iq bench, div2q I to Q phase at 3.2 GHz
* ----------------------------------------------------------------------
* iq.sp  I to Q phase of div2q at 3.2 GHz
* ----------------------------------------------------------------------

* supply and unit bias
vdd   vdd    0     {vdd}
ibias vdd    nb    20u
xmnb  nb     nb    0     0    sg13_lv_nmos w=2u l=0.5u

* tank as a source, 0.8 V differential around vdd behind 200 ohm a side
vsp   sp     0     sin({vdd} 0.4 6.4g 0 0 0)
vsn   sn     0     sin({vdd} 0.4 6.4g 0 0 180)
rsp   sp     tank_p 200
rsn   sn     tank_n 200
ctp   tank_p 0     40f
ctn   tank_n 0     40f

* divider and its loads as in the IP
xdut  vdd 0 nb tank_p tank_n i_p i_n q_p q_n div2q
xfb1  vdd 0 nb i_p i_n f_p f_n cml_div2
xfb2  vdd 0 nb f_p f_n e_p e_n cml_div2
xci   vdd 0 nb i_p i_n ci cml2cmos
xcq   vdd 0 nb q_p q_n cq cml2cmos
cci   ci     0     20f
ccq   cq     0     20f

* start each divider off its metastable point
.ic v(q_p)=1.1 v(q_n)=0.8 v(xfb1.s_p)=1.1 v(xfb1.s_n)=0.8 v(xfb2.s_p)=1.1 v(xfb2.s_n)=0.8

* ----------------------------------------------------------------------
* 4 ns to settle, then 20 cycles of 3.2 GHz
* ----------------------------------------------------------------------
.options method=trap
.control
set num_threads=1
tran 3.125p 10.25n 0
set wr_singlescale
set wr_vecnames
wrdata iq.dat v(i_p) v(i_n) v(q_p) v(q_n)
.endc
.end
