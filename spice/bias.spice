* ----------------------------------------------------------------------
* bias.spice  Supply-over-rppd reference current and park voltage
* ----------------------------------------------------------------------

.subckt bias vdd vss nbias pbias vpark

* ----------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------
XMB1  vn    vn    vss   vss  sg13_lv_nmos w=2u  l=1u           ; unit device, long for low lambda
XMB2  vpb   vn    vsb   vss  sg13_lv_nmos w=8u  l=1u           ; K = 4
XRB   vsb   vss   vss   rppd w=2u l=100u b=0                   ; about 10 uA a branch at tt
XMB3  vpb   vpb   vdd   vdd  sg13_lv_pmos w=4u  l=1u           ; diode, also biases the amplifier tail
XMB4  vn    vpb   vdd   vdd  sg13_lv_pmos w=4u  l=1u           ; 1:1 with XMB3

* start-up leg
* XMS3 pulls vpb down and lifts vn while the multiplier rests in its
* zero-current state. Once vn rises, XMS2 holds st low and XMS3 is off.
XMS1  st    vss   vdd   vdd  sg13_lv_pmos w=0.5u l=10u         ; weak pull-up, about 1 uA
XMS2  st    vn    vss   vss  sg13_lv_nmos w=2u  l=0.5u         ; sinks the pull-up with vn above Vth
XMS3  vpb   st    vn    vss  sg13_lv_nmos w=1u  l=0.5u         ; kick current

* ----------------------------------------------------------------------
* Reference current
* ----------------------------------------------------------------------

* vdd/4 tap
XRD1  vdd   vd3   vss   rppd w=2u l=116u b=0                   ; 4 x 15 kohm, matched to XRI
XRD2  vd3   vd2   vss   rppd w=2u l=116u b=0
XRD3  vd2   vref  vss   rppd w=2u l=116u b=0
XRD4  vref  vss   vss   rppd w=2u l=116u b=0
XCR   vref  vss   cap_cmim w=20u l=20u                         ; 0.6 pF, filters the tap

* amplifier, first stage with PMOS input for the 0.3 V common mode
XMAT  tail  vpb   vdd   vdd  sg13_lv_pmos w=8u  l=1u           ; 2 x branch current
XMA1  da    vr    tail  vdd  sg13_lv_pmos w=8u  l=1u           ; wide, keeps the tail in saturation at 1.14 V
XMA2  o1    vref  tail  vdd  sg13_lv_pmos w=8u  l=1u
XMA3  da    da    vss   vss  sg13_lv_nmos w=2u  l=2u
XMA4  o1    da    vss   vss  sg13_lv_nmos w=2u  l=2u

* second stage, same current density as the loads for low systematic offset
XMA5  oa    o1    vss   vss  sg13_lv_nmos w=4u  l=2u
XMA6  oa    vpb   vdd   vdd  sg13_lv_pmos w=8u  l=1u           ; 2 x branch current
XRZ   oa    oz    vss   rppd w=2u l=40u b=0                    ; 5 kohm, moves the Miller zero into the left half plane
XCC   oz    o1    cap_cmim w=18u l=18u                         ; 0.5 pF Miller capacitor

* output device and resistor, iref = vdd/4 over 15 kohm
XMO   pbias oa    vr    vss  sg13_lv_nmos w=10u l=0.5u         ; low Vgs leaves 0.25 V of Vds at 1.14 V
XRI   vr    vss   vss   rppd w=2u l=116u b=0                   ; 20 uA at 0.3 V

* ----------------------------------------------------------------------
* Bias lines
* ----------------------------------------------------------------------
XMP   pbias pbias vdd   vdd  sg13_lv_pmos w=4u  l=0.5u         ; consumer reference diode
XMP2  nbias pbias vdd   vdd  sg13_lv_pmos w=4u  l=0.5u         ; copies iref to nbias
XMN   nbias nbias vss   vss  sg13_lv_nmos w=2u  l=0.5u         ; consumer reference diode
XCN   nbias vss   cap_cmim w=40u l=40u                         ; 2.4 pF
XCP   pbias vdd   cap_cmim w=40u l=40u                         ; 2.4 pF

* ----------------------------------------------------------------------
* Park voltage
* ----------------------------------------------------------------------
XRP1  vdd   vpark vss   rppd w=2u l=77u b=0                    ; 10 kohm, 5 kohm source for the filter
XRP2  vpark vss   vss   rppd w=2u l=77u b=0
XCP1  vpark vss   cap_cmim w=40u l=40u                         ; 2.4 pF to each rail
XCP2  vpark vdd   cap_cmim w=40u l=40u

* wire estimates
CW1   nbias vss   20f
CW2   pbias vdd   10f
CW3   o1    vss   2f
CW4   oa    vss   2f

.ends bias
