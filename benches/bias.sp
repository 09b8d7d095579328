bias: unit current, park voltage and start-up on a supply ramp
* ----------------------------------------------------------------------
* bias.sp  Bias block operating point and start-up
* ----------------------------------------------------------------------

* The supply holds vdd for the operating point and ramps from 0 in 1 us
* for the transient. Consumers have their own copy, so vsup carries the
* block current alone.
vsup  vdd      0 dc {vdd} pwl(0 0 1u {vdd})
vload vdd_load 0 dc {vdd} pwl(0 0 1u {vdd})

xdut  vdd 0 nbias pbias vpark bias

* ----------------------------------------------------------------------
* Consumers
* ----------------------------------------------------------------------

* one unit mirror each way, sensed into a 0.6 V node
XMCN  sn     nbias 0        0        sg13_lv_nmos w=2u l=0.5u
vsn   node_n sn    0
vnn   node_n 0     0.6
XMCP  sp     pbias vdd_load vdd_load sg13_lv_pmos w=4u l=0.5u
vsp   sp     node_p 0
vnp   node_p 0     0.6

* gate load of every tail in the IP, about 700 units on nbias and 20 on pbias
XMLN  vdd_load nbias 0        0        sg13_lv_nmos w=2u l=0.5u m=700
XMLP  0        pbias vdd_load vdd_load sg13_lv_pmos w=4u l=0.5u m=20
cwn   nbias    0     200f
cwp   pbias    vdd   50f

* loop filter held through the park switch
rpark vpark vctrl 2k
cflt  vctrl 0     130p

.control
set num_threads=1
option method=trap

* ----------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------
op
let unit_op  = i(vsn)*1e6
let punit_op = i(vsp)*1e6
let vpark    = v(vpark)
let park_err = (v(vpark) - 0.5*v(vdd))*1e3
let power    = -i(vsup)*v(vdd)*1e6
echo "unit_op_ua = $&unit_op"
echo "punit_op_ua = $&punit_op"
echo "vpark_v = $&vpark"
echo "vpark_error_mv = $&park_err"
echo "power_uw = $&power"

* ----------------------------------------------------------------------
* Supply ramp
* ----------------------------------------------------------------------
tran 1n 6u 0 1n
meas tran unit_end  avg i(vsn) from=5.8u to=6u
meas tran punit_end avg i(vsp) from=5.8u to=6u
meas tran vdd_end   avg v(vdd) from=5.8u to=6u
let unit_ua  = unit_end*1e6
let punit_ua = punit_end*1e6
echo "unit_ua = $&unit_ua"
echo "punit_ua = $&punit_ua"

* settling judged on the nbias mirror, which carries the larger load
let vdd90 = 0.9*vdd_end
meas tran t90 when v(vdd)=$&vdd90 rise=1
let unit_error = abs(i(vsn)/unit_end - 1)
meas tran tsettle when unit_error=0.05 fall=last
let start_ns = (tsettle - t90)*1e9
echo "start_ns = $&start_ns"

* filter charged to vpark from 0 through the park switch, within 10 mV
let park_gap = abs(v(vctrl) - v(vpark))
meas tran tpark when park_gap=0.01 fall=last
let park_settle_ns = (tpark - t90)*1e9
echo "park_settle_ns = $&park_settle_ns"
.endc

.end
