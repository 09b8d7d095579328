pump bench: source and sink current against vctrl
* ----------------------------------------------------------------------
* pump.sp  Charge pump up and down current and match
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
.endc
.end
