* ----------------------------------------------------------------------
* vco_bias.spice  VCO tail bias with parked amplitude calibration
* ----------------------------------------------------------------------

.subckt vco_bias vdd vss nbias park tank_p tank_n nbias_vco

* ----------------------------------------------------------------------
* Peak detector
* ----------------------------------------------------------------------

* det sits one follower drop below the upper tank peak. The set point
* drop across XRT is a fraction of vdd, because the unit current is vdd/4
* over a matched rppd, so the amplitude holds over process and temperature.
XMDP  vdd    tank_p det    vss  sg13_lv_nmos w=8u l=0.13u ng=4  ; wide, so the drop at the peak stays near its DC value
XMDN  vdd    tank_n det    vss  sg13_lv_nmos w=8u l=0.13u ng=4
XCD   det    vss    cap_cmim w=12u l=12u                        ; 216 fF, about 8 mV of droop between peaks
XRT   det    sense  vss    rppd w=2u l=56u b=0                  ; set point, 0.48 of the unit resistor
XCT   det    sense  cap_cmim w=14u l=14u                        ; 294 fF, passes a rising peak to the OTA without the 0.5 ns lag of XRT
XMDS  sense  nbias  vss    vss  sg13_lv_nmos w=2u l=0.5u        ; unit current

* replica follower at the tank's common mode, same current density
XMR   vdd    vdd    ref    vss  sg13_lv_nmos w=8u l=0.13u ng=4
XMRS  ref    nbias  vss    vss  sg13_lv_nmos w=2u l=0.5u
XCR   ref    vss    cap_cmim w=12u l=12u

* ----------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------

* Symmetric OTA. Its pair is degenerated so that the loop crosses over
* near 50 MHz, well below the tank's envelope pole, while the hold node
* still slews at about 20 mV/ns from power-up.
XMOT1 s1     nbias  vss    vss  sg13_lv_nmos w=8u l=0.5u        ; 4 units a side
XMOT2 s2     nbias  vss    vss  sg13_lv_nmos w=8u l=0.5u
XRS   s1     s2     vss    rppd w=2u l=9.5u b=0                 ; 1.25 kohm, sets the loop crossover
XMOA  xa     sense  s1     vss  sg13_lv_nmos w=16u l=0.5u       ; long for low offset
XMOB  xb     ref    s2     vss  sg13_lv_nmos w=16u l=0.5u
XMOC  xa     xa     vdd    vdd  sg13_lv_pmos w=16u l=0.5u
XMOD  xb     xb     vdd    vdd  sg13_lv_pmos w=16u l=0.5u
XMOE  ota    xb     vdd    vdd  sg13_lv_pmos w=16u l=0.5u
XMOF  xc     xa     vdd    vdd  sg13_lv_pmos w=16u l=0.5u
XMOG  xc     xc     vss    vss  sg13_lv_nmos w=8u l=0.5u
XMOH  ota    xc     vss    vss  sg13_lv_nmos w=8u l=0.5u

* ----------------------------------------------------------------------
* Hold
* ----------------------------------------------------------------------

* The gate conducts while park is high. The hold node is the tail gate
* itself, so it starts at 0 V from power-up and the swing builds as the
* OTA slews it up. Once open, the tail's own gate leakage sets the droop.
XIP   parkb  park   vdd    vss  sg13g2_inv_1
XSN   ota    park   nbias_vco vss sg13_lv_nmos w=2u l=0.5u      ; wide enough not to limit the slew into 4.7 pF
XSP   ota    parkb  nbias_vco vdd sg13_lv_pmos w=2u l=0.5u

* While park is high the hold capacitor sits behind XRH, so the tail gate
* leads the stored value by the slew current times 700 ohm and falls back
* as soon as the OTA current turns at start-up. This trims the start-up
* overshoot at ff_cold. XSB shorts XRH while the tail is held, to keep its
* noise off the tail gate.
XCH   hold   vss    cap_cmim w=45u l=45u                        ; 3 pF beside about 1.7 pF of tail gate
XRH   nbias_vco hold vss rppd w=2u l=5.3u b=0                   ; 700 ohm, zero near 75 MHz with XCH
XSB   nbias_vco parkb hold vss sg13_lv_nmos w=10u l=0.13u       ; about 100 ohm once held, short length for low charge
.ends vco_bias
