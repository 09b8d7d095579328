pump bench: source and sink current against vctrl, park settling on the filter
* ----------------------------------------------------------------------
* pump.sp  Charge pump up and down current and match, park settling time
* ----------------------------------------------------------------------

* supplies and bias
vdd   vdd   0  {vdd}
ibn   vdd   nbias  20u
xbn   nbias nbias 0 0  sg13_lv_nmos w=2u l=0.5u
vpk   vpark_src 0  {vdd/2}
rpk   vpark_src vpark  100
* A small series resistor keeps trap from ringing on the ideal source.
vctl  vctrl_src 0  0.6
rctl  vctrl_src vctrl  10

* control inputs
ven   pump_en 0  {vdd}
vpa   park    0  0

* up and down pulses through kit buffers
vup   up_in  0  pwl(0 0 20n 0 20.05n {vdd} 45n {vdd} 45.05n 0)
vdn   dn_in  0  pwl(0 0 55n 0 55.05n {vdd} 80n {vdd} 80.05n 0)
xbu0  up0 up_in vdd 0  sg13g2_buf_1
xbu1  up1 up_in vdd 0  sg13g2_buf_1
xbu2  up2 up_in vdd 0  sg13g2_buf_1
xbu3  up3 up_in vdd 0  sg13g2_buf_1
xbd0  dn0 dn_in vdd 0  sg13g2_buf_1
xbd1  dn1 dn_in vdd 0  sg13g2_buf_1
xbd2  dn2 dn_in vdd 0  sg13g2_buf_1
xbd3  dn3 dn_in vdd 0  sg13g2_buf_1
cu0   up0 0 20f
cu1   up1 0 20f
cu2   up2 0 20f
cu3   up3 0 20f
cd0   dn0 0 20f
cd1   dn1 0 20f
cd2   dn2 0 20f
cd3   dn3 0 20f

xdut  vdd 0 nbias up0 up1 up2 up3 dn0 dn1 dn2 dn3 pump_en park vctrl vpark  pump

* park settling: two more pumps, idle, each on its own filter, with the
* bias block's nbias through the trim block and its vpark divider as in the
* IP, apart from the pump above; park rises at 10 ns with vctrl, C1 and
* vtune at 0 V in one and at vdd in the other (power-up, and a park from
* the high clamp). The sequencer's start wait (rtl/ctrl_sequencer.sv,
* START_CYCLES) must cover the slower of the two.
xbias  vdd 0 nbias_b pbias_b vpark_b  bias
xtrim  vdd 0 nbias_b 0 0 ntrim_b  pump_trim
vps    park_s_in 0  pwl(0 0 10n 0 10.05n {vdd})
xbps   park_s park_s_in vdd 0  sg13g2_buf_1
xpkl   vdd 0 ntrim_b 0 0 0 0 0 0 0 0 0 park_s vctrl_l vpark_b  pump
xlpfl  vctrl_l vtune_l 0  lpf
xpkh   vdd 0 ntrim_b 0 0 0 0 0 0 0 0 0 park_s vctrl_h vpark_b  pump
xlpfh  vctrl_h vtune_h 0  lpf
.ic v(vctrl_l)=0 v(vtune_l)=0 v(xlpfl.zero)=0
.ic v(vctrl_h)={vdd} v(vtune_h)={vdd} v(xlpfh.zero)={vdd}

.options method=trap
.control
set num_threads=1

* control levels from the corner supply
op
let vlow  = 0.3
let vmid  = op1.v(vdd)/2
let vhigh = op1.v(vdd) - 0.3

* one run a level
alter vctl dc = $&vlow
tran 20p 90n
meas tran iup avg i(vctl) from=35n to=45n
meas tran idn avg i(vctl) from=70n to=80n

setplot op1
alter vctl dc = $&vmid
tran 20p 90n
meas tran iup avg i(vctl) from=35n to=45n
meas tran idn avg i(vctl) from=70n to=80n

setplot op1
alter vctl dc = $&vhigh
tran 20p 90n
meas tran iup avg i(vctl) from=35n to=45n
meas tran idn avg i(vctl) from=70n to=80n

* park settling: the last time vctrl or vtune lies more than 25 mV from
* the unloaded vpark, after park rises. 25 mV is a count of the band search
* (25 MHz at 6.4 GHz) at 1 GHz/V, above every corner's Kvco near vpark.
tran 0.1n 600n 0 0.5n
let vpark0 = v(vpark_b)[0]
let band = 0.025
let late = time - 10n
let out_vctrl_l = late * (abs(v(vctrl_l) - vpark0) gt band)
let out_vtune_l = late * (abs(v(vtune_l) - vpark0) gt band)
let out_vctrl_h = late * (abs(v(vctrl_h) - vpark0) gt band)
let out_vtune_h = late * (abs(v(vtune_h) - vpark0) gt band)
let a = vecmax(out_vctrl_l)
let b = vecmax(out_vtune_l)
let settle_low_ns = 1e9*(a + b + abs(a - b))/2
let a = vecmax(out_vctrl_h)
let b = vecmax(out_vtune_h)
let settle_high_ns = 1e9*(a + b + abs(a - b))/2
let a = settle_low_ns
let b = settle_high_ns
let park_settle_ns = (a + b + abs(a - b))/2
meas tran vend_l find v(vctrl_l) at=600n
let park_offset_mv = 1000*(vend_l - vpark0)
echo "settle_low_ns = $&settle_low_ns"
echo "settle_high_ns = $&settle_high_ns"
echo "park_offset_mv = $&park_offset_mv"

* figures
setplot op1
let up = 1e6*vector(3)
let dn = 1e6*vector(3)
let up[0] = 1e6*tran1.iup
let up[1] = 1e6*tran2.iup
let up[2] = 1e6*tran3.iup
let dn[0] = -1e6*tran1.idn
let dn[1] = -1e6*tran2.idn
let dn[2] = -1e6*tran3.idn
let mismatch = 200*abs(up - dn)/(up + dn)
print up dn mismatch
let up_ua = vecmin(up)
let dn_ua = vecmin(dn)
let match_pct = vecmax(mismatch)
echo "up_ua = $&up_ua"
echo "dn_ua = $&dn_ua"
echo "match_pct = $&match_pct"
let park_settle_ns = tran4.park_settle_ns
echo "park_settle_ns = $&park_settle_ns"
.endc
.end
