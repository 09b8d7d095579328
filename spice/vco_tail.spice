* ----------------------------------------------------------------------
* vco_tail.spice  VCO tail current DAC and swing comparator
* ----------------------------------------------------------------------

.subckt vco_tail vdd vss nbias pbias tank_p tank_n amp0 amp1 amp2 amp3 amp4 amp5 swing_high
+ nbias_vco

* ----------------------------------------------------------------------
* Set point reference
* ----------------------------------------------------------------------

* The set point current is a bandgap voltage over an rppd, so I_set x R_T
* is a resistor ratio times that voltage and follows vdd and the MOS
* corner only through the loop's small errors. ea and eb are held equal,
* so XRG0 carries the Vbe difference of XQGA and XQGB and the XRGA and
* XRGB pairs carry Vbe. The OTA compares taps at 0.35 of ea and eb, which
* keeps its PMOS pair and tail out of the rail at ss, -40 C, 1.14 V.
XMGA  ea     g      vdd    vdd  sg13_lv_pmos w=4u l=2u m=2      ; 2 units, wide for 0.28 V of Vsd at ss, -40 C, 1.14 V
XMGB  eb     g      vdd    vdd  sg13_lv_pmos w=4u l=2u m=2      ; matches XMGA
XMGO  vcas   g      vdd    vdd  sg13_lv_pmos w=4u l=2u m=3      ; 3 units, about 12 uA of set point current at tt
XQGA  vss    vss    ea     pnpMPA                               ; one emitter
XQGB  vss    vss    e8     pnpMPA m=8                           ; eight emitters, 54 mV of Vbe difference at tt
XRG0  eb     e8     vss    rppd w=0.5u l=44u b=0                ; 23 kohm, PTAT share, the set point falls 2 to 3% from -40 to 105 C
XRGA1 ea     ta     vss    rppd w=0.5u l=187u b=0               ; 98 kohm
XRGA2 ta     vss    vss    rppd w=0.5u l=101u b=0               ; 53 kohm, tap at 0.35 of ea
XRGB1 eb     tb     vss    rppd w=0.5u l=187u b=0               ; matches XRGA1
XRGB2 tb     vss    vss    rppd w=0.5u l=101u b=0               ; matches XRGA2

* OTA, then a common-source stage into the diode that sets g. Its tail is
* a unit of the reference itself, so the OTA's balance and offset do not
* move with iref, which follows vdd.
XMGT  gt     g      vdd    vdd  sg13_lv_pmos w=4u l=2u          ; one unit, about 4 uA
XMGP  xm     ta     gt     vdd  sg13_lv_pmos w=16u l=2u         ; large, 1 mV of offset moves the flip by 2%
XMGQ  o      tb     gt     vdd  sg13_lv_pmos w=16u l=2u         ; matches XMGP
XMGM  xm     xm     vss    vss  sg13_lv_nmos w=4u l=2u          ; mirror load, large for matching
XMGN  o      xm     vss    vss  sg13_lv_nmos w=4u l=2u          ; matches XMGM
XCG   o      vss    cap_cmim w=26u l=26u                        ; 1 pF, the loop's dominant pole
XMGS  g      o      vss    vss  sg13_lv_nmos w=8u l=2u          ; twice XMGN for one unit, so o rests at the mirror's diode level
XMGD  g      g      vdd    vdd  sg13_lv_pmos w=4u l=2u          ; one unit, sets g

* start-up
* XMGW pulls g down while ea is low, and XMGI lifts ea a little, so the
* loop leaves the state in which the emitters are off and the resistors
* alone hold ea equal to eb. Without XMGI that state took 4 us to leave.
XMGU  st     vss    vdd    vdd  sg13_lv_pmos w=0.5u l=10u       ; weak pull-up
XMGV  st     ea     vss    vss  sg13_lv_nmos w=1u l=1u          ; holds st low once ea is up
XMGW  g      st     vss    vss  sg13_lv_nmos w=1u l=1u          ; kick
XMGI  ea     pbias  vdd    vdd  sg13_lv_pmos w=0.5u l=10u       ; about 0.1 uA, 1% of XMGA

* Cascoded sink mirror. Without the cascodes the set point current rose
* 4 to 6% from 1.14 to 1.26 V with the sense node's level.
XRSC  vcas   nset   vss    rppd w=0.5u l=27.5u b=0              ; 14 kohm, 0.18 V of drain room under the cascodes
XMSK  nset   vcas   msn    vss  sg13_lv_nmos w=4u l=0.5u        ; cascode of the diode
XMSN  msn    nset   vss    vss  sg13_lv_nmos w=8u l=4u          ; diode, large, as XMDS and XMRS
XCN   nset   vss    cap_cmim w=10u l=10u                        ; 150 fF

* ----------------------------------------------------------------------
* DAC reference
* ----------------------------------------------------------------------

* The DAC copies an NMOS Vgs over XRR rather than iref. It rises at slow
* devices as the tank's need does, so the calibrated code spreads over
* about 1.5 times the current across the corners against 2.0 for iref.
* XMRA carries iref, and the loop through XMRC and XMRE puts its Vgs
* across XRR. XMRE is one of the DAC's units, so the units copy the XRR
* current.
XMRP  x      pbias  vdd    vdd  sg13_lv_pmos w=4u l=0.5u        ; iref, as the bias block's diode
XMRA  x      s      vss    vss  sg13_lv_nmos w=2u l=2u          ; strong inversion, so its Vgs follows the process
XRR   s      vss    vss    rppd w=1u l=50u b=0                  ; 13 kohm, 45 uA at tt
XCX   x      vss    cap_cmim w=20u l=20u                        ; 0.6 pF, the loop's dominant pole
XMRC  y      x      vss    vss  sg13_lv_nmos w=2u l=1u          ; second stage of the loop
XMRD  y      y      vdd    vdd  sg13_lv_pmos w=1u l=2u m=4      ; 4 units, loads XMRC
XMRE  s      y      vdd    vdd  sg13_lv_pmos w=1u l=2u m=26     ; 26 units, a unit carries 1.7 uA at tt

* The unit gates sit behind a small resistor and a large MOS capacitor.
* A larger resistor adds more thermal noise on the gates than it removes.
XRP   y      pset   vss    rppd w=1u l=7.7u b=0                 ; 2 kohm
XCS   vdd    pset   vdd    vdd  sg13_lv_pmos w=10u l=10u m=20   ; about 30 pF in inversion, 2.4 MHz with XRP

* ----------------------------------------------------------------------
* Tail current DAC
* ----------------------------------------------------------------------
XMB   dac    pset   vdd    vdd  sg13_lv_pmos w=1u l=2u m=85     ; base, code 0 still divides at ss, -40 C, 1.14 V
XMU0  u0     pset   vdd    vdd  sg13_lv_pmos w=1u l=2u m=1      ; 2 um long units, low gm for low noise
XMU1  u1     pset   vdd    vdd  sg13_lv_pmos w=1u l=2u m=2      ; binary weight
XMU2  u2     pset   vdd    vdd  sg13_lv_pmos w=1u l=2u m=4      ; binary weight
XMU3  u3     pset   vdd    vdd  sg13_lv_pmos w=1u l=2u m=8      ; binary weight
XMU4  u4     pset   vdd    vdd  sg13_lv_pmos w=1u l=2u m=16     ; binary weight
XMU5  u5     pset   vdd    vdd  sg13_lv_pmos w=1u l=2u m=32     ; the MSB

* switches, on with their gate low
XIA0  ab0    amp0   vdd    vss  sg13g2_inv_1                    ; kit inverter, drives one small switch
XIA1  ab1    amp1   vdd    vss  sg13g2_inv_1                    ; kit inverter
XIA2  ab2    amp2   vdd    vss  sg13g2_inv_1                    ; kit inverter
XIA3  ab3    amp3   vdd    vss  sg13g2_inv_1                    ; kit inverter
XIA4  ab4    amp4   vdd    vss  sg13g2_inv_1                    ; kit inverter
XIA5  ab5    amp5   vdd    vss  sg13g2_inv_1                    ; kit inverter, drives the widest switch
XMS0  dac    ab0    u0     vdd  sg13_lv_pmos w=1u l=0.13u       ; 1 um, works as a cascode of its unit
XMS1  dac    ab1    u1     vdd  sg13_lv_pmos w=1u l=0.13u       ; 1 um, two units
XMS2  dac    ab2    u2     vdd  sg13_lv_pmos w=1u l=0.13u       ; 1 um, four units
XMS3  dac    ab3    u3     vdd  sg13_lv_pmos w=2u l=0.13u       ; twice the width for eight units
XMS4  dac    ab4    u4     vdd  sg13_lv_pmos w=4u l=0.13u       ; four times the width for sixteen units
XMS5  dac    ab5    u5     vdd  sg13_lv_pmos w=8u l=0.13u       ; wide, keeps 0.42 V on the MSB units at ss, -40 C

* diode of the tail
XMDD  dac    dac    vss    vss  sg13_lv_nmos w=2u l=0.5u m=9    ; 9 of the tail's 112 units

* The tail gate filter must settle within a search step (100 ns), so its
* pole stays near 10 MHz. A small resistor on a large capacitor keeps its
* own noise low.
XRF   dac    nbias_vco vss rppd w=1u l=3.85u b=0                ; 1 kohm
XCF   nbias_vco vss cap_cmim w=82u l=82u                        ; 10 pF, a code step reaches 94% in 30 ns

* ----------------------------------------------------------------------
* Peak detector and replica
* ----------------------------------------------------------------------

* det sits one follower drop below the upper tank peak. XRT carries the
* set point current, so sense crosses ref where the swing meets the set
* point.
XMDP  vdd    tank_p det    vss  sg13_lv_nmos w=8u l=0.13u ng=4  ; wide, so the drop at the peak stays near its DC value
XMDN  vdd    tank_n det    vss  sg13_lv_nmos w=8u l=0.13u ng=4  ; matches XMDP
XCD   det    vss    cap_cmim w=12u l=12u                        ; 216 fF
XRT   det    sense  vss    rppd w=1u l=51.6u b=0                ; 13.4 kohm, 162 mV of set point, crossings within 1% of 0.275 V a side
XCT   det    sense  cap_cmim w=14u l=14u                        ; 294 fF, passes the peak to the comparator
XMDK  sense  vcas   mds    vss  sg13_lv_nmos w=4u l=0.5u        ; cascode, as XMSK
XMDS  mds    nset   vss    vss  sg13_lv_nmos w=8u l=4u          ; set point current, 32 um2 for matching to XMSN

* replica follower at the tank's common mode, same current density
XMR   vdd    vdd    ref    vss  sg13_lv_nmos w=8u l=0.13u ng=4  ; same size as the followers, so ref tracks their drop
XMRK  ref    vcas   mrs    vss  sg13_lv_nmos w=4u l=0.5u        ; matches XMDK
XMRS  mrs    nset   vss    vss  sg13_lv_nmos w=8u l=4u          ; matches XMDS, same current density
XCR   ref    vss    cap_cmim w=12u l=12u                        ; 216 fF, as XCD, so ref and det see the same ripple

* ----------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------

* Symmetric OTA without feedback, then a common-source stage and two kit
* inverters for the gain that brings a 1 mV input to a rail. ota falls and
* swing_high rises when sense is above ref. The output node slews from a
* rail at the small overdrive of one code step, so the OTA carries 27.5 uA
* a side into 1 um mirrors; 2 um mirrors on 10 uA took over 60 ns.
* XMCI trips near the Vgs of XMCG, so XMCH and XMCE sit at the Vds of
* their diodes at the flip. A kit inverter there tripped near vdd/2 and
* left an offset of -2.6 to -8.0 mV that moved with vdd and the corner.
XMCT  tc     nbias  vss    vss  sg13_lv_nmos w=5.5u l=0.5u      ; 2.75 x iref, answers a code step as fast as with the inverter
XMCA  xa     sense  tc     vss  sg13_lv_nmos w=16u l=0.5u       ; long for low offset
XMCB  xb     ref    tc     vss  sg13_lv_nmos w=16u l=0.5u       ; matches XMCA
XMCC  xa     xa     vdd    vdd  sg13_lv_pmos w=8u l=1u          ; 1 um mirror, fast enough for one code step
XMCD  xb     xb     vdd    vdd  sg13_lv_pmos w=8u l=1u          ; matches XMCC
XMCE  ota    xb     vdd    vdd  sg13_lv_pmos w=8u l=1u          ; matches XMCC
XMCF  xc     xa     vdd    vdd  sg13_lv_pmos w=8u l=1u          ; matches XMCC
XMCG  xc     xc     vss    vss  sg13_lv_nmos w=4u l=1u          ; long for low offset in the second mirror
XMCH  ota    xc     vss    vss  sg13_lv_nmos w=4u l=1u          ; matches XMCG
XMCI  oa1    ota    vss    vss  sg13_lv_nmos w=1u l=0.5u        ; short and small, to load ota little
XMCJ  oa1    pbias  vdd    vdd  sg13_lv_pmos w=2.75u l=0.5u     ; half of a side's current, trips XMCI near XMCG's Vgs
XIC2  oa2    oa1    vdd    vss  sg13g2_inv_1                    ; kit inverter
XIC3  swing_high oa2 vdd   vss  sg13g2_inv_1                    ; kit inverter, drives the synchroniser input
.ends vco_tail
