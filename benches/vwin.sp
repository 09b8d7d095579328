vwin: window comparator thresholds on a slow control-voltage ramp
* ----------------------------------------------------------------------
* vwin.sp  Window comparator thresholds, rising and falling
* ----------------------------------------------------------------------

vsup  vdd 0 {vdd}

* nbias from a kit diode and a 20 uA source, as the bias block serves it
ibias vdd nbias 20u
XMNB  nbias nbias 0 0 sg13_lv_nmos w=2u l=0.5u
cnb   nbias 0 2p

* ----------------------------------------------------------------------
* Control voltage, 0 to vdd and back over 20 us
* ----------------------------------------------------------------------
vramp ramp 0 pwl(0 0 1u 0 10u {vdd} 11u {vdd} 20u 0)
rsrc  ramp  vctrl 10k
cflt  vctrl 0     10p

xdut  vdd 0 nbias vctrl low high vwin

* control logic inputs
XLDL  low_x  low  vdd 0 sg13g2_buf_8
XLDH  high_x high vdd 0 sg13g2_buf_8
cwl   low  0 50f
cwh   high 0 50f

.control
set num_threads=1
option method=trap
tran 2n 21u 0 5n

* ----------------------------------------------------------------------
* Thresholds seen at vctrl when each flag crosses mid-supply
* ----------------------------------------------------------------------
let supply = v(vdd)[0]
let mid = 0.5*supply
meas tran low_up    find v(vctrl) when v(low)=$&mid fall=1
meas tran low_down  find v(vctrl) when v(low)=$&mid rise=1
meas tran high_up   find v(vctrl) when v(high)=$&mid rise=1
meas tran high_down find v(vctrl) when v(high)=$&mid fall=1

let low_rising    = low_up
let low_falling   = low_down
let high_rising   = high_up
let high_falling  = high_down
let margin_rising  = supply - high_up
let margin_falling = supply - high_down
let low_hyst  = (low_up - low_down)*1e3
let high_hyst = (high_up - high_down)*1e3
echo "low_v = $&low_rising"
echo "low_v = $&low_falling"
echo "high_v = $&high_rising"
echo "high_v = $&high_falling"
echo "high_margin_v = $&margin_rising"
echo "high_margin_v = $&margin_falling"
echo "hysteresis_mv = $&low_hyst"
echo "hysteresis_mv = $&high_hyst"
.endc

.end
