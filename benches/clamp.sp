clamp bench: vctrl clamps and park switch on the loop filter
* ----------------------------------------------------------------------
* clamp.sp  Pump clamps and park against the loop filter
* ----------------------------------------------------------------------

* supplies and bias
vdd   vdd   0  {vdd}
ibn   vdd   nbias  20u
xbn   nbias nbias 0 0  sg13_lv_nmos w=2u l=0.5u
vpk   vpark_src 0  {vdd/2}
rpk   vpark_src vpark  100

* control inputs
ven   pump_en 0  {vdd}
vpa   park_in 0  pwl(0 0 1100n 0 1100.1n {vdd})
xbp   park park_in vdd 0  sg13g2_buf_1

* down until the low clamp holds, then up until the high clamp holds
vdn   dn_in  0  pwl(0 0 2n 0 2.05n {vdd} 300n {vdd} 300.05n 0)
vup   up_in  0  pwl(0 0 302n 0 302.05n {vdd} 1100n {vdd} 1100.05n 0)
xbu0  up0 up_in vdd 0  sg13g2_buf_1
xbu1  up1 up_in vdd 0  sg13g2_buf_1
xbu2  up2 up_in vdd 0  sg13g2_buf_1
xbu3  up3 up_in vdd 0  sg13g2_buf_1
xbd0  dn0 dn_in vdd 0  sg13g2_buf_1
xbd1  dn1 dn_in vdd 0  sg13g2_buf_1
xbd2  dn2 dn_in vdd 0  sg13g2_buf_1
xbd3  dn3 dn_in vdd 0  sg13g2_buf_1

xdut  vdd 0 nbias up0 up1 up2 up3 dn0 dn1 dn2 dn3 pump_en park vctrl vpark  pump
xlpf  vctrl vtune 0  lpf
.ic v(vctrl)=0.35 v(vtune)=0.35 v(xlpf.zero)=0.35

.options method=trap
.control
set num_threads=1
tran 200p 4100n
meas tran vmin min v(vctrl) from=0 to=1100n
meas tran vmax max v(vctrl) from=0 to=1100n
meas tran tmin min v(vtune) from=0 to=1100n
meas tran tmax max v(vtune) from=0 to=1100n
meas tran vsupply find v(vdd) at=1000n
meas tran vparked find v(vctrl) at=4100n
meas tran vref find v(vpark) at=4100n
let low_v = vmin
let high_margin_v = vsupply - vmax
let park_mv = 1000*abs(vparked - vref)
let vtune_low_v = tmin
let vtune_high_margin_v = vsupply - tmax
echo "low_v = $&low_v"
echo "high_margin_v = $&high_margin_v"
echo "park_mv = $&park_mv"
echo "vtune_low_v = $&vtune_low_v"
echo "vtune_high_margin_v = $&vtune_high_margin_v"
.endc
.end
