refbuf: reference buffer edges and delay at 400 MHz
* ----------------------------------------------------------------------
* refbuf.sp  Reference buffer edges and delay
* ----------------------------------------------------------------------

vsup  vdd 0 {vdd}

* ----------------------------------------------------------------------
* Reference from the clock spine
* ----------------------------------------------------------------------
vspine spine 0 pulse(0 {vdd} 0.2n 50p 50p 1.2n 2.5n)
XSRC  spine_buf spine vdd 0 sg13g2_buf_4
rsrc  spine_buf ref   100
csrc  ref       0     100f

xdut  vdd 0 ref ref_buf refbuf

* ----------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------

* detector flip-flop and the reference counter of the control logic
XTIE  one vdd 0 sg13g2_tiehi
XPFD  qp qpn ref_buf one one vdd 0 sg13g2_dfrbp_1
XCNT  qc qcn ref_buf qcn one vdd 0 sg13g2_dfrbp_1
cctl  ref_buf 0 5f

* reference inputs of the two output muxes, with their wire
XOMI  omi ref_buf vdd 0 sg13g2_buf_8
XOMQ  omq ref_buf vdd 0 sg13g2_buf_8
cwire ref_buf 0 50f

.control
set num_threads=1
option method=trap
tran 1p 12.7n 0 2p

* ----------------------------------------------------------------------
* Edges and delay, third cycle on
* ----------------------------------------------------------------------
let supply = v(vdd)[0]
let lo  = 0.2*supply
let hi  = 0.8*supply
let mid = 0.5*supply
meas tran trise trig v(ref_buf) val=$&lo rise=3 targ v(ref_buf) val=$&hi rise=3
meas tran tfall trig v(ref_buf) val=$&hi fall=3 targ v(ref_buf) val=$&lo fall=3
meas tran drise trig v(ref) val=$&mid rise=3 targ v(ref_buf) val=$&mid rise=3
meas tran dfall trig v(ref) val=$&mid fall=3 targ v(ref_buf) val=$&mid fall=3
meas tran thigh trig v(ref_buf) val=$&mid rise=3 targ v(ref_buf) val=$&mid fall=3
meas tran tperiod trig v(ref_buf) val=$&mid rise=3 targ v(ref_buf) val=$&mid rise=4
meas tran in_rise trig v(ref) val=$&lo rise=3 targ v(ref) val=$&hi rise=3

let rise_ps  = trise*1e12
let fall_ps  = tfall*1e12
let delay_ps = max(drise, dfall)*1e12
let skew_ps  = (drise - dfall)*1e12
let duty_pct = thigh/tperiod*100
let input_rise_ps = in_rise*1e12
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_ps = $&delay_ps"
echo "skew_ps = $&skew_ps"
echo "duty_pct = $&duty_pct"
echo "input_rise_ps = $&input_rise_ps"
.endc

.end
