* ----------------------------------------------------------------------
* vwin.spice  Window comparator on the control voltage
* ----------------------------------------------------------------------

.subckt vwin vdd vss nbias vctrl low high

* ----------------------------------------------------------------------
* Threshold ladder
* ----------------------------------------------------------------------
* With both switches closed the taps sit at 0.289 and 0.711 of vdd.
* Each comparator opens its own 0.6% segment while its flag is asserted,
* which moves its tap about 5 mV back across the window edge. The rest of
* the 10 mV hysteresis comes from the comparator delay on a ramp.
XRSL  nlo     vss     vss  rppd w=1u l=2.15u b=0          ; 0.59 kohm hysteresis segment
XRA   tap_lo  nlo     vss  rppd w=1u l=111.1u b=0         ; 28.9 kohm
XRM   tap_hi  tap_lo  vss  rppd w=1u l=162.2u b=0         ; 42.2 kohm
XRB   nhi     tap_hi  vss  rppd w=1u l=111.1u b=0         ; 28.9 kohm
XRSH  vdd     nhi     vss  rppd w=1u l=2.15u b=0          ; 0.59 kohm hysteresis segment
XSWL  nlo     low_n   vss  vss  sg13_lv_nmos w=8u l=0.13u ; 50 ohm beside 0.59 kohm
XSWH  nhi     high_i  vdd  vdd  sg13_lv_pmos w=16u l=0.13u ; 50 ohm beside 0.59 kohm
XCTL  tap_lo  vss     cap_cmim w=10u l=10u                ; 0.15 pF against kickback
XCTH  tap_hi  vss     cap_cmim w=10u l=10u

* ----------------------------------------------------------------------
* Low comparator, PMOS input for the 0.35 V common mode
* ----------------------------------------------------------------------
XMBN  pb      nbias   vss  vss  sg13_lv_nmos w=2u l=0.5u  ; one unit from nbias
XMBP  pb      pb      vdd  vdd  sg13_lv_pmos w=4u l=0.5u  ; local pbias diode
XML0  tl      pb      vdd  vdd  sg13_lv_pmos w=4u l=0.5u  ; 20 uA tail
XML1  dl      tap_lo  tl   vdd  sg13_lv_pmos w=8u l=0.5u  ; 2 mV offset sigma
XML2  cl      vctrl   tl   vdd  sg13_lv_pmos w=8u l=0.5u
XML3  dl      dl      vss  vss  sg13_lv_nmos w=4u l=1u    ; 0.5 V Vgs leaves the pair 0.3 V
XML4  cl      dl      vss  vss  sg13_lv_nmos w=4u l=1u

* second stage at the load current density, so it trips at balance
XML5  ol      cl      vss  vss  sg13_lv_nmos w=8u l=1u    ; 20 uA at the Vgs of XML3
XML6  ol      pb      vdd  vdd  sg13_lv_pmos w=4u l=0.5u  ; 20 uA

XIL1  low_i   ol      vdd  vss  sg13g2_inv_1
XIL2  low_n   low_i   vdd  vss  sg13g2_inv_1
XIL3  low     low_n   vdd  vss  sg13g2_inv_2

* ----------------------------------------------------------------------
* High comparator, NMOS input
* ----------------------------------------------------------------------
XMH0  th      nbias   vss  vss  sg13_lv_nmos w=2u l=0.5u  ; 20 uA tail
XMH1  dh      vctrl   th   vss  sg13_lv_nmos w=8u l=0.5u  ; low Vgs leaves the tail 0.25 V at 1.14 V
XMH2  ch      tap_hi  th   vss  sg13_lv_nmos w=8u l=0.5u
XMH3  dh      dh      vdd  vdd  sg13_lv_pmos w=8u l=1u    ; 0.6 V Vgs leaves the pair 0.2 V
XMH4  ch      dh      vdd  vdd  sg13_lv_pmos w=8u l=1u

* second stage at the load current density, so it trips at balance
XMH5  oh      ch      vdd  vdd  sg13_lv_pmos w=16u l=1u   ; 20 uA at the Vgs of XMH3
XMH6  oh      nbias   vss  vss  sg13_lv_nmos w=2u l=0.5u  ; 20 uA

XIH1  high_i  oh      vdd  vss  sg13g2_inv_1
XIH2  high_n  high_i  vdd  vss  sg13g2_inv_1
XIH3  high    high_n  vdd  vss  sg13g2_inv_2

* wire estimates
CW1   cl      vss     2f
CW2   ch      vss     2f
CW3   ol      vss     2f
CW4   oh      vss     2f

.ends vwin
