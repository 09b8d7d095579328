* ----------------------------------------------------------------------
* vco_tail.spice  VCO tail current DAC and swing comparator
* ----------------------------------------------------------------------

.subckt vco_tail vdd vss nbias pbias tank_p tank_n amp0 amp1 amp2 amp3 amp4 amp5 swing_high
+ nbias_vco

* ----------------------------------------------------------------------
* Set point current
* ----------------------------------------------------------------------

* iref from pbias splits between a diode and XRS across it, so XRS
* carries the diode's Vgs over an rppd. A copy of the diode's share taken
* from a second iref leaves that current for the detector. The Vgs barely
* moves with the supply, so the set point does not follow vdd, and it
* rises at slow and cold devices, where the follower reads the swing low.
XMSA  vset   pbias  vdd    vdd  sg13_lv_pmos w=4u l=0.5u        ; iref
XMSG  vset   vset   vss    vss  sg13_lv_nmos w=1u l=0.5u        ; half of the nbias diode, same density at tt
XRS   vset   vss    vss    rppd w=0.5u l=89u b=0                ; 46.5 kohm, half of iref at tt
XMSB  nset   pbias  vdd    vdd  sg13_lv_pmos w=4u l=0.5u        ; iref
XMSM  nset   vset   vss    vss  sg13_lv_nmos w=1u l=0.5u        ; takes the diode's share
XMSN  nset   nset   vss    vss  sg13_lv_nmos w=4u l=1u          ; the XRS current
XCN   nset   vss    cap_cmim w=10u l=10u                        ; 150 fF

* ----------------------------------------------------------------------
* Tail current DAC
* ----------------------------------------------------------------------

* The units copy iref through a local diode of their own length, because
* a unit longer than the bias block's diode spread 22% more over the
* corners. Each unit passes a PMOS switch that works as a cascode, so it
* conducts at ss, -40 C and 1.14 V, where an NMOS switch with its source
* on the diode node did not.
XMRI  pdio   nbias  vss    vss  sg13_lv_nmos w=2u l=0.5u        ; iref
XMPS  pdio   pdio   vdd    vdd  sg13_lv_pmos w=8u l=1u          ; 8 units, so a unit is iref/8

* The unit gates never move with the code, so they sit behind a filter
* that takes the diode's noise off them above 1.6 MHz.
XRP   pdio   pset   vss    rppd w=0.5u l=96u b=0                ; 50 kohm
XCS   pset   vdd    cap_cmim w=36u l=36u                        ; 2 pF, 1.6 MHz with XRP

XMB   dac    pset   vdd    vdd  sg13_lv_pmos w=1u l=1u m=40     ; base, one step is 1/40 of it
XMU0  u0     pset   vdd    vdd  sg13_lv_pmos w=1u l=1u m=1      ; 1 um2, DNL about 0.3 unit at the MSB
XMU1  u1     pset   vdd    vdd  sg13_lv_pmos w=1u l=1u m=2      ; 2 units, binary weight
XMU2  u2     pset   vdd    vdd  sg13_lv_pmos w=1u l=1u m=4      ; 4 units
XMU3  u3     pset   vdd    vdd  sg13_lv_pmos w=1u l=1u m=8      ; 8 units
XMU4  u4     pset   vdd    vdd  sg13_lv_pmos w=1u l=1u m=16     ; 16 units
XMU5  u5     pset   vdd    vdd  sg13_lv_pmos w=1u l=1u m=32     ; 32 units, the MSB

* switches, on with their gate low
XIA0  ab0    amp0   vdd    vss  sg13g2_inv_1                    ; kit inverter, drives one small switch
XIA1  ab1    amp1   vdd    vss  sg13g2_inv_1                    ; kit inverter
XIA2  ab2    amp2   vdd    vss  sg13g2_inv_1                    ; kit inverter
XIA3  ab3    amp3   vdd    vss  sg13g2_inv_1                    ; kit inverter
XIA4  ab4    amp4   vdd    vss  sg13g2_inv_1                    ; kit inverter
XIA5  ab5    amp5   vdd    vss  sg13g2_inv_1                    ; kit inverter, drives the widest switch
XMS0  dac    ab0    u0     vdd  sg13_lv_pmos w=1u l=0.13u       ; 1 um, one unit drops little across it
XMS1  dac    ab1    u1     vdd  sg13_lv_pmos w=1u l=0.13u       ; 1 um, two units
XMS2  dac    ab2    u2     vdd  sg13_lv_pmos w=1u l=0.13u       ; 1 um, four units
XMS3  dac    ab3    u3     vdd  sg13_lv_pmos w=2u l=0.13u       ; twice the width for eight units
XMS4  dac    ab4    u4     vdd  sg13_lv_pmos w=4u l=0.13u       ; four times the width for sixteen units
XMS5  dac    ab5    u5     vdd  sg13_lv_pmos w=8u l=0.13u       ; wide, keeps u5 low enough for the unit's Vsd

* diode of the tail, 9 of its 112 units
XMDD  dac    dac    vss    vss  sg13_lv_nmos w=2u l=0.5u m=9    ; 9 tail units, the tail carries 12.4 times the DAC current

* The filter takes the DAC's noise off the tail above 8 MHz and settles
* within 100 ns of a code step.
XRF   dac    nbias_vco vss rppd w=1u l=19u b=0                  ; 5 kohm
XCF   nbias_vco vss cap_cmim w=36u l=36u                        ; 2 pF beside 1.7 pF of tail gate

* ----------------------------------------------------------------------
* Peak detector and replica
* ----------------------------------------------------------------------

* det sits one follower drop below the upper tank peak. XRT carries the
* set point current, so sense crosses ref where the swing meets the set
* point.
XMDP  vdd    tank_p det    vss  sg13_lv_nmos w=8u l=0.13u ng=4  ; wide, so the drop at the peak stays near its DC value
XMDN  vdd    tank_n det    vss  sg13_lv_nmos w=8u l=0.13u ng=4  ; matches XMDP
XCD   det    vss    cap_cmim w=12u l=12u                        ; 216 fF
XRT   det    sense  vss    rppd w=1u l=51.2u b=0                ; 13.3 kohm, flip between 0.272 and 0.277 V a side at tt
XCT   det    sense  cap_cmim w=14u l=14u                        ; 294 fF, passes the peak to the comparator
XMDS  sense  nset   vss    vss  sg13_lv_nmos w=4u l=1u          ; set point current, long for matching

* replica follower at the tank's common mode, same current density
XMR   vdd    vdd    ref    vss  sg13_lv_nmos w=8u l=0.13u ng=4  ; same size as the followers, so ref tracks their drop
XMRS  ref    nset   vss    vss  sg13_lv_nmos w=4u l=1u          ; matches XMDS, same current density
XCR   ref    vss    cap_cmim w=12u l=12u                        ; 216 fF, as XCD, so ref and det see the same ripple

* ----------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------

* Symmetric OTA without feedback, then three kit inverters for the gain
* that brings a 1 mV input to a rail. ota falls and swing_high rises when
* sense is above ref. The output node slews from a rail at the small
* overdrive of one code step, so the OTA carries 20 uA a side into 1 um
* mirrors to answer within about 20 ns; 2 um mirrors on 10 uA took over
* 60 ns.
XMCT  tc     nbias  vss    vss  sg13_lv_nmos w=4u l=0.5u        ; 2 x iref
XMCA  xa     sense  tc     vss  sg13_lv_nmos w=16u l=0.5u       ; long for low offset
XMCB  xb     ref    tc     vss  sg13_lv_nmos w=16u l=0.5u       ; matches XMCA
XMCC  xa     xa     vdd    vdd  sg13_lv_pmos w=8u l=1u          ; 1 um mirror, fast enough for one code step
XMCD  xb     xb     vdd    vdd  sg13_lv_pmos w=8u l=1u          ; matches XMCC
XMCE  ota    xb     vdd    vdd  sg13_lv_pmos w=8u l=1u          ; matches XMCC
XMCF  xc     xa     vdd    vdd  sg13_lv_pmos w=8u l=1u          ; matches XMCC
XMCG  xc     xc     vss    vss  sg13_lv_nmos w=4u l=1u          ; long for low offset in the second mirror
XMCH  ota    xc     vss    vss  sg13_lv_nmos w=4u l=1u          ; matches XMCG
XIC1  oa1    ota    vdd    vss  sg13g2_inv_1                    ; kit inverter, gain from the OTA output to a rail
XIC2  oa2    oa1    vdd    vss  sg13g2_inv_1                    ; kit inverter
XIC3  swing_high oa2 vdd   vss  sg13g2_inv_1                    ; kit inverter, drives the synchroniser input
.ends vco_tail
