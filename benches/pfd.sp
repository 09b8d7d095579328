pfd gain and reset width at -200, 0 and +200 ps offset, skew with the IP drivers, idle with en low

* ----------------------------------------------------------------------
* pfd.sp  Detector reset width, gain and input skew at 400 MHz
* ----------------------------------------------------------------------

Vdd   vdd  0  {vdd}
Ven   en   0  {vdd}
Voff  off  0  0

* clock sources
* Feedback takes the same buffer and RC as the reference, so the offset
* at the pins is the programmed one. It is measured there all the same.
Vref  ref_src  0  PULSE(0 {vdd} 1n 20p 20p 1.23n 2.5n)

* fb 200 ps early
Vfb_m200   fb_src_m200  0  PULSE(0 {vdd} 0.8n 20p 20p 1.23n 2.5n)
XBF_m200   fb_buf_m200  fb_src_m200  vdd 0 sg13g2_buf_4
RF_m200    fb_buf_m200  fb_m200  100
CF_m200    fb_m200  0  100f
XBR_m200   ref_buf_m200  ref_src  vdd 0 sg13g2_buf_4
RR_m200    ref_buf_m200  ref_m200  100
CR_m200    ref_m200  0  100f
XDUT_m200  vdd 0 ref_m200 fb_m200 en up_m200 dn_m200 pfd
* interp input load
XLA_up_m200  la_up_m200  up_m200  vdd 0 sg13g2_inv_1
XLB_up_m200  lb_up_m200  up_m200  vdd 0 sg13g2_buf_2
CL_up_m200   up_m200  0  5f
XLA_dn_m200  la_dn_m200  dn_m200  vdd 0 sg13g2_inv_1
XLB_dn_m200  lb_dn_m200  dn_m200  vdd 0 sg13g2_buf_2
CL_dn_m200   dn_m200  0  5f

* fb aligned
Vfb_zero   fb_src_zero  0  PULSE(0 {vdd} 1n 20p 20p 1.23n 2.5n)
XBF_zero   fb_buf_zero  fb_src_zero  vdd 0 sg13g2_buf_4
RF_zero    fb_buf_zero  fb_zero  100
CF_zero    fb_zero  0  100f
XBR_zero   ref_buf_zero  ref_src  vdd 0 sg13g2_buf_4
RR_zero    ref_buf_zero  ref_zero  100
CR_zero    ref_zero  0  100f
XDUT_zero  vdd 0 ref_zero fb_zero en up_zero dn_zero pfd
* interp input load
XLA_up_zero  la_up_zero  up_zero  vdd 0 sg13g2_inv_1
XLB_up_zero  lb_up_zero  up_zero  vdd 0 sg13g2_buf_2
CL_up_zero   up_zero  0  5f
XLA_dn_zero  la_dn_zero  dn_zero  vdd 0 sg13g2_inv_1
XLB_dn_zero  lb_dn_zero  dn_zero  vdd 0 sg13g2_buf_2
CL_dn_zero   dn_zero  0  5f

* fb 200 ps late
Vfb_p200   fb_src_p200  0  PULSE(0 {vdd} 1.2n 20p 20p 1.23n 2.5n)
XBF_p200   fb_buf_p200  fb_src_p200  vdd 0 sg13g2_buf_4
RF_p200    fb_buf_p200  fb_p200  100
CF_p200    fb_p200  0  100f
XBR_p200   ref_buf_p200  ref_src  vdd 0 sg13g2_buf_4
RR_p200    ref_buf_p200  ref_p200  100
CR_p200    ref_p200  0  100f
XDUT_p200  vdd 0 ref_p200 fb_p200 en up_p200 dn_p200 pfd
* interp input load
XLA_up_p200  la_up_p200  up_p200  vdd 0 sg13g2_inv_1
XLB_up_p200  lb_up_p200  up_p200  vdd 0 sg13g2_buf_2
CL_up_p200   up_p200  0  5f
XLA_dn_p200  la_dn_p200  dn_p200  vdd 0 sg13g2_inv_1
XLB_dn_p200  lb_dn_p200  dn_p200  vdd 0 sg13g2_buf_2
CL_dn_p200   dn_p200  0  5f

* en low
* fb 200 ps early on its own drivers, so the detector is clocked every
* period and any pulse it lets through shows on up_off or dn_off.
XBF_off    fb_buf_off  fb_src_m200  vdd 0 sg13g2_buf_4
RF_off     fb_buf_off  fb_off  100
CF_off     fb_off  0  100f
XBR_off    ref_buf_off  ref_src  vdd 0 sg13g2_buf_4
RR_off     ref_buf_off  ref_off  100
CR_off     ref_off  0  100f
XDUT_off   vdd 0 ref_off fb_off off up_off dn_off pfd
* interp input load
XLA_up_off  la_up_off  up_off  vdd 0 sg13g2_inv_1
XLB_up_off  lb_up_off  up_off  vdd 0 sg13g2_buf_2
CL_up_off   up_off  0  5f
XLA_dn_off  la_dn_off  dn_off  vdd 0 sg13g2_inv_1
XLB_dn_off  lb_dn_off  dn_off  vdd 0 sg13g2_buf_2
CL_dn_off   dn_off  0  5f

* IP drivers
* ref through refbuf and fb from tspc_div2, with the loads of the top
* netlist, so the two clock pins see different edges. The 800 MHz clock is
* moved on the second run to bring fb onto ref_buf, because UP less DN
* width is not exactly linear within a few tens of ps of zero.
.param tclk = 1.025n
XBR_ip     ref_drv_ip  ref_src  vdd 0 sg13g2_buf_4
RR_ip      ref_drv_ip  ref_in_ip  100
CR_ip      ref_in_ip  0  100f
XREF_ip    vdd 0 ref_in_ip ref_ip refbuf
* output mux and logic load on ref_buf
XLA_ref_ip  la_ref_ip  ref_ip  vdd 0 sg13g2_buf_8
XLB_ref_ip  lb_ref_ip  ref_ip  vdd 0 sg13g2_buf_8
CL_ref_ip   ref_ip  0  50f
Vclk_ip    clk_src_ip  0  PULSE(0 {vdd} {tclk} 20p 20p 0.605n 1.25n)
XBC_ip     clk_ip  clk_src_ip  vdd 0 sg13g2_buf_4
XDIV_ip    vdd 0 clk_ip fb_ip tspc_div2
* fb rises on the 800 MHz edges that line up with ref
.ic v(xdiv_ip.state)=0
* output buffer and wire load on fb
XLA_fb_ip   la_fb_ip  fb_ip  vdd 0 sg13g2_buf_1
CL_fb_ip    fb_ip  0  10f
XDUT_ip    vdd 0 ref_ip fb_ip en up_ip dn_ip pfd
* interp input load
XLA_up_ip  la_up_ip  up_ip  vdd 0 sg13g2_inv_1
XLB_up_ip  lb_up_ip  up_ip  vdd 0 sg13g2_buf_2
CL_up_ip   up_ip  0  5f
XLA_dn_ip  la_dn_ip  dn_ip  vdd 0 sg13g2_inv_1
XLB_dn_ip  lb_dn_ip  dn_ip  vdd 0 sg13g2_buf_2
CL_dn_ip   dn_ip  0  5f

.control
set num_threads=1

* align fb with ref_buf
tran 5p 9n
let half = v(vdd)[0] / 2
meas tran tref_first when v(ref_ip)=$&half rise=1 td=5.5n
meas tran tfb_first  when v(fb_ip)=$&half rise=1 td=5.5n
let tclk_new = 1.025e-9 - (tfb_first - tref_first)
alterparam tclk = $&tclk_new
reset

tran 5p 9n
let half = v(vdd)[0] / 2
meas tran tref_m200 when v(ref_m200)=$&half rise=1 td=5.5n
meas tran tfb_m200  when v(fb_m200)=$&half rise=1 td=5.5n
meas tran wup_m200 trig v(up_m200) val=$&half rise=1 td=5.5n targ v(up_m200) val=$&half fall=1 td=5.5n
meas tran wdn_m200 trig v(dn_m200) val=$&half rise=1 td=5.5n targ v(dn_m200) val=$&half fall=1 td=5.5n
meas tran tref_zero when v(ref_zero)=$&half rise=1 td=5.5n
meas tran tfb_zero  when v(fb_zero)=$&half rise=1 td=5.5n
meas tran wup_zero trig v(up_zero) val=$&half rise=1 td=5.5n targ v(up_zero) val=$&half fall=1 td=5.5n
meas tran wdn_zero trig v(dn_zero) val=$&half rise=1 td=5.5n targ v(dn_zero) val=$&half fall=1 td=5.5n
meas tran tref_p200 when v(ref_p200)=$&half rise=1 td=5.5n
meas tran tfb_p200  when v(fb_p200)=$&half rise=1 td=5.5n
meas tran wup_p200 trig v(up_p200) val=$&half rise=1 td=5.5n targ v(up_p200) val=$&half fall=1 td=5.5n
meas tran wdn_p200 trig v(dn_p200) val=$&half rise=1 td=5.5n targ v(dn_p200) val=$&half fall=1 td=5.5n

* reset width at zero offset
let reset = (wup_zero + wdn_zero) / 2 * 1e12
echo "reset_ps = $&reset"

* gain against the offset at the pins
let ok = 1
let offset_m200 = tfb_m200 - tref_m200
let gain_m200 = (wup_m200 - wdn_m200) / offset_m200
if abs(gain_m200 - 1) > 0.1
  let ok = 0
end
let offset_p200 = tfb_p200 - tref_p200
let gain_p200 = (wup_p200 - wdn_p200) / offset_p200
if abs(gain_p200 - 1) > 0.1
  let ok = 0
end
echo "gain_ok = $&ok"

* skew between the two paths with the IP drivers
meas tran tref_ip when v(ref_ip)=$&half rise=1 td=5.5n
meas tran tfb_ip  when v(fb_ip)=$&half rise=1 td=5.5n
meas tran wup_ip trig v(up_ip) val=$&half rise=1 td=5.5n targ v(up_ip) val=$&half fall=1 td=5.5n
meas tran wdn_ip trig v(dn_ip) val=$&half rise=1 td=5.5n targ v(dn_ip) val=$&half fall=1 td=5.5n
let offset_ip = (tfb_ip - tref_ip) * 1e12
let skew = (wup_ip - wdn_ip) * 1e12 - offset_ip
echo "offset_ps = $&offset_ip"
echo "skew_ps = $&skew"

* pulses with en low
* Every rising crossing of up_off or dn_off counts, from the first
* reference edge on. The flip-flops start from an unknown state, so the
* count begins after the first edge has clocked en in.
meas tran tref_off when v(ref_off)=$&half rise=1
let up_high = v(up_off) gt half
let dn_high = v(dn_off) gt half
let count = 0
let index = 1
let points = length(time)
while index < points
  if time[index] gt tref_off
    if up_high[index] gt up_high[index - 1]
      let count = count + 1
    end
    if dn_high[index] gt dn_high[index - 1]
      let count = count + 1
    end
  end
  let index = index + 1
end
meas tran up_off_max max v(up_off) from=$&tref_off to=9n
meas tran dn_off_max max v(dn_off) from=$&tref_off to=9n
echo "pulses_disabled = $&count"
.endc

.end
