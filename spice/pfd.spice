* ----------------------------------------------------------------------
* pfd.spice  Tri-state phase-frequency detector, buffered clock inputs
* ----------------------------------------------------------------------

.subckt pfd vdd vss ref fb en up dn

* clock input buffers
* ref_buf and fb reach the detector with different edges (refbuf against
* the tspc_div2 output stage), so each input gets its own two inverters.
* The first inverter switches below vdd/2 into a light load, where the two
* edges still agree. This cuts the skew between the two paths by more than
* half against flip-flops clocked straight from the pins.
XN1R  ref_m     ref    vss  vss  sg13_lv_nmos w=0.74u l=0.13u  ; low threshold, about 1.5 fF on the pin
XP1R  ref_m     ref    vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u  ; minimum, only sets the falling clock edge
XN2R  ref_c     ref_m  vss  vss  sg13_lv_nmos w=0.15u l=0.13u  ; minimum, keeps ref_m light
XP2R  ref_c     ref_m  vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u  ; clock pin edge about 120 ps at tt
XN1F  fb_m      fb     vss  vss  sg13_lv_nmos w=0.74u l=0.13u  ; same as XN1R
XP1F  fb_m      fb     vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u  ; same as XP1R
XN2F  fb_c      fb_m   vss  vss  sg13_lv_nmos w=0.15u l=0.13u  ; same as XN2R
XP2F  fb_c      fb_m   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u  ; same as XP2R

* state flip-flops
* D follows en (pump_en), so while the pump is off the detector stays idle
* and no pulse is left in the interpolator lines when the pump starts.
XFFU  upq  ref_c  en   reset_b  vdd vss        sg13g2_dfrbpq_2  ; fastest reset to Q of the kit set
XFFD  dnq  fb_c   en   reset_b  vdd vss        sg13g2_dfrbpq_2  ; same as XFFU

* reset NAND
* Two series stacks with their inputs in opposite order, so upq and dnq
* see the same load and UP and DN end together. It drives reset_b with
* no added delay, and the flip-flop's reset to Q alone keeps the overlap
* above the 150 ps that the pump switches need.
XPA   reset_b   upq    vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u  ; only releases the reset, light on upq
XPB   reset_b   dnq    vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u  ; same as XPA
XNA1  reset_b   upq    mid1 vss  sg13_lv_nmos w=1.48u l=0.13u  ; fast fall into the 12 reset gates
XNB1  mid1      dnq    vss  vss  sg13_lv_nmos w=1.48u l=0.13u  ; same as XNA1
XNB2  reset_b   dnq    mid2 vss  sg13_lv_nmos w=1.48u l=0.13u  ; mirror stack of XNA1, XNB1
XNA2  mid2      upq    vss  vss  sg13_lv_nmos w=1.48u l=0.13u  ; same as XNB2

* output drivers
XBUFU up        upq    vdd  vss                sg13g2_buf_2     ; interpolator input and wire
XBUFD dn        dnq    vdd  vss                sg13g2_buf_2     ; same as XBUFU

* wire estimates
CW1   upq       vss    3f
CW2   dnq       vss    3f
CW3   reset_b   vss    4f
CW4   ref_c     vss    1f
CW5   fb_c      vss    1f

.ends pfd
