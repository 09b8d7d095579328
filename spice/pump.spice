* ----------------------------------------------------------------------
* pump.spice  Four-unit current-steering charge pump
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Rail-to-rail input OTA
* ----------------------------------------------------------------------
* An NMOS-pair and a PMOS-pair five-transistor stage sum into out, so one
* pair or the other has gain across the whole control range. The pairs and
* their loads have the length lo, 0.5 um unless an instance asks for more
* gain; the tails stay at the bias diodes' length.
.subckt pump_ota vdd vss nbias pbl inp inn out units=1 lo=0.5u

* nmos pair
XN1   n1   inp  tn   vss  sg13_lv_nmos w=2u  l={lo} m={units}      $ strong inversion widens the output range
XN2   out  inn  tn   vss  sg13_lv_nmos w=2u  l={lo} m={units}
XNT   tn   nbias vss vss  sg13_lv_nmos w=2u  l=0.5u m={units}      $ 20 uA a unit, as the nbias diode
XL1   n1   n1   vdd  vdd  sg13_lv_pmos w=4u  l={lo} m={units}
XL2   out  n1   vdd  vdd  sg13_lv_pmos w=4u  l={lo} m={units}

* pmos pair
* The bulk is tied to the common source to drop the body effect, which
* keeps the pair on higher into mid-rail at 1.14 V.
XP3   p3   inp  tp   tp   sg13_lv_pmos w=4u  l={lo} m={units}      $ strong inversion widens the output range
XP4   out  inn  tp   tp   sg13_lv_pmos w=4u  l={lo} m={units}
XPT   tp   pbl  vdd  vdd  sg13_lv_pmos w=4u  l=0.5u m={units}      $ 20 uA a unit, as the pbl diode
XM3   p3   p3   vss  vss  sg13_lv_nmos w=2u  l={lo} m={units}
XM4   out  p3   vss  vss  sg13_lv_nmos w=2u  l={lo} m={units}
.ends pump_ota

* ----------------------------------------------------------------------
* Switch driver
* ----------------------------------------------------------------------
* The NAND output reaches the output stage through an inverter on one path
* and an always-on pass gate of equal delay on the other. The output
* inverters are skewed so that the edge which turns a switch on leads the
* edge which turns its partner off. Both switches of a pair then conduct
* through every crossing, and the tail node stays put instead of being
* recharged from vctrl.
.subckt pump_drive vdd vss in en true comp wn=1u wp=1u

XG    inb   in    en   vdd  vss  sg13g2_nand2_1

* matched split
XI    pos   inb   vdd  vss       sg13g2_inv_1
XPN   neg   vdd   inb  vss  sg13_lv_nmos w=0.74u l=0.13u   $ inv_1 sizes, close to its delay
XPP   neg   vss   inb  vdd  sg13_lv_pmos w=1.12u l=0.13u

* skewed output stage
XOTN  true  neg   vss  vss  sg13_lv_nmos w={wn} l=0.13u
XOTP  true  neg   vdd  vdd  sg13_lv_pmos w={wp} l=0.13u
XOCN  comp  pos   vss  vss  sg13_lv_nmos w={wn} l=0.13u
XOCP  comp  pos   vdd  vdd  sg13_lv_pmos w={wp} l=0.13u

.ends pump_drive

* ----------------------------------------------------------------------
* Steering unit
* ----------------------------------------------------------------------
.subckt pump_unit vdd vss nbias vgp up dn en vctrl dump glo ghi

* switch drive
XDU   vdd vss up en upt upc  pump_drive wn=3u   wp=1u     $ fast fall, PMOS pair
XDD   vdd vss dn en dnt dnc  pump_drive wn=0.7u wp=4.5u   $ fast rise, NMOS pair

* tails
XPT   sp   vgp   vdd  vdd  sg13_lv_pmos w=5u l=0.5u m=2  $ 40 uA, vgp kept inside the servo output range
XNT   sn   nbias vss  vss  sg13_lv_nmos w=2u l=0.5u m=2  $ 40 uA, two nbias units

* steering switches
* Each switch leaves part of its channel charge in vctrl as it turns off.
* The sink switches are sized so that their share cancels the source
* switches' near the middle of the control range.
XSU   vctrl upc  sp   vdd  sg13_lv_pmos w=4u l=0.13u     $ under 60 mV at vctrl = vdd - 0.25 V
XSUD  dump  upt  sp   vdd  sg13_lv_pmos w=4u l=0.13u
XSD   vctrl dnt  sn   vss  sg13_lv_nmos w=3.4u l=0.13u   $ cancels XSU's channel charge at the lock point, with XKL and XKH on the tails
XSDD  dump  dnc  sn   vss  sg13_lv_nmos w=3.4u l=0.13u   $ as XSD, so the tail sees one switch either way

* clamp steering
* Near a clamp level XKL or XKH takes its tail's whole current, and below
* the low level XKL sources through XSD, so vctrl stops with no loop. An idle
* unit holds sn and sp at dump, where the two devices draw nothing from vctrl.
* Wide devices are split with m= because one 32 um PMOS gave a small fraction
* of the current of four 8 um ones in the kit model.
XKL   vdd   glo  sn   vss  sg13_lv_nmos w=8u l=0.13u m=2   $ wide, so 40 uA sits near weak inversion for a sharp knee
XKH   vss   ghi  sp   vdd  sg13_lv_pmos w=8u l=0.13u m=4   $ as XKL

* dummy switch gates
* Every driver output carries one PMOS and one NMOS switch gate, so the
* source and sink drivers see the same load.
XXUT  vss   upt  vss  vss  sg13_lv_nmos w=3.4u l=0.13u   $ as XSD
XXUC  vss   upc  vss  vss  sg13_lv_nmos w=3.4u l=0.13u   $ as XSD
XXDT  vdd   dnt  vdd  vdd  sg13_lv_pmos w=4u l=0.13u     $ as XSU
XXDC  vdd   dnc  vdd  vdd  sg13_lv_pmos w=4u l=0.13u

* wire estimate
Cwsp  sp   vss  3f
Cwsn  sn   vss  3f
.ends pump_unit

* ----------------------------------------------------------------------
* Charge pump
* ----------------------------------------------------------------------
.subckt pump vdd vss nbias up0 up1 up2 up3 dn0 dn1 dn2 dn3 pump_en park vctrl vpark

* enable
XIP   parkb park    vdd  vss        sg13g2_inv_1
XAE   en    pump_en parkb vdd  vss  sg13g2_and2_1

* local pmos bias
XBN   pbl  nbias vss  vss  sg13_lv_nmos w=2u l=0.5u      $ 20 uA
XBP   pbl  pbl   vdd  vdd  sg13_lv_pmos w=4u l=0.5u

* units
XU0   vdd vss nbias vgp up0 dn0 en vctrl dump glo ghi  pump_unit
XU1   vdd vss nbias vgp up1 dn1 en vctrl dump glo ghi  pump_unit
XU2   vdd vss nbias vgp up2 dn2 en vctrl dump glo ghi  pump_unit
XU3   vdd vss nbias vgp up3 dn3 en vctrl dump glo ghi  pump_unit

* ----------------------------------------------------------------------
* Replica bias
* ----------------------------------------------------------------------
* An always-on unit is servoed so that its middle node sits at vctrl.
* The PMOS tails then source what the NMOS tails sink at the present
* vctrl, which holds up/down match where the tails leave saturation.
XRPT  rsp  vgp   vdd  vdd  sg13_lv_pmos w=5u l=0.5u m=2
XRPS  rep  vss   rsp  vdd  sg13_lv_pmos w=4u l=0.13u
XRNS  rep  vdd   rsn  vss  sg13_lv_nmos w=3.4u l=0.13u      $ as XSD
XRNT  rsn  nbias vss  vss  sg13_lv_nmos w=2u l=0.5u m=2

* The replica carries its own clamp devices, so the servo bends UP with DN
* near the low clamp and makes up for XKH near the high one.
XRKL  vdd  glo   rsn  vss  sg13_lv_nmos w=8u l=0.13u m=2    $ as XKL
XRKH  vss  ghi   rsp  vdd  sg13_lv_pmos w=8u l=0.13u m=4    $ as XKH

* Narrow input pairs keep the amplifier output range wide enough to reach
* vgp (0.5 to 0.77 V over corners) with vctrl anywhere from 0.3 V to
* vdd - 0.3 V.
XAR   vdd vss nbias pbl rep vctrl vgp  pump_ota
XCR1  vgp  vdd  cap_cmim w=75u l=75u                    $ 17 pF in two plates, dominant pole of the servo
XCR2  vgp  vdd  cap_cmim w=75u l=75u

* ----------------------------------------------------------------------
* Dump buffer
* ----------------------------------------------------------------------
* The buffer must source or sink a whole 160 uA while one side of every
* unit is on, or dump collapses and the tail drains kick nbias.
XAD   vdd vss nbias pbl vctrl dump dump  pump_ota units=6
XCD   dump vss  cap_cmim w=30u l=30u                    $ 1.35 pF holds dump through one-sided pulses
Cwd   dump vss  10f

* ----------------------------------------------------------------------
* Clamps
* ----------------------------------------------------------------------
* Each steering gate sits one replica diode above a resistor drop. XKL then
* takes 40 uA with sn near the drop, and vctrl stops one XSD drop above it.
* The drops are the highest that keep the unit current within 1.5% of its
* unclamped value at 0.3 V and vdd - 0.3 V. The bend there falls only about
* threefold for every 50 mV at 105 C.
XBL   glo   pbl   vdd  vdd  sg13_lv_pmos w=4u l=0.5u       $ 20 uA
XRL   glo   glo   rlo  vss  sg13_lv_nmos w=8u l=0.13u      $ half of XKL, at half its current
XSL   rlo   vss   vss  rppd w=0.5u l=6.5u b=0              $ about 0.07 V, low hold near 0.12 V

XBH   ghi   nbias vss  vss  sg13_lv_nmos w=2u l=0.5u       $ 20 uA
XRH   ghi   ghi   rhi  vdd  sg13_lv_pmos w=8u l=0.13u m=2  $ half of XKH, at half its current
XSH   vdd   rhi   vss  rppd w=0.5u l=8.5u b=0              $ about 0.09 V, high hold near vdd - 0.12 V

* ----------------------------------------------------------------------
* Park driver
* ----------------------------------------------------------------------
* While park is high XAP, XMP and XMN hold vctrl at vpark with the park
* switch inside their loop, so neither the switch nor the bias block's
* 5 kohm divider sits between vpark and the filter. With park low the bias
* gates, XMS and the switches take the driver off vctrl and off the supply.

* bias gates
XGN   nbp   park  nbias vss  sg13_lv_nmos w=1u l=0.13u      $ passes nbias, only gates to charge
XGNO  nbp   parkb vss   vss  sg13_lv_nmos w=1u l=0.13u      $ holds the NMOS tails off with park low, gates only
XGP   pbp   parkb pbl   vdd  sg13_lv_pmos w=2u l=0.13u      $ passes pbl, only gates to charge
XGPO  pbp   park  vdd   vdd  sg13_lv_pmos w=1u l=0.13u      $ holds the PMOS tails off with park low, gates only

* vctrl sense
* XAP reads vctrl through a switch of its own, so its input pairs are off
* vctrl in lock. Capacitance there moves the steering switches' charge
* split and so the static offset.
XSN   vs    park  vctrl vss  sg13_lv_nmos w=2u l=0.13u      $ vs follows vctrl at ss and -40 C, 1 um rang there
XSP   vs    parkb vctrl vdd  sg13_lv_pmos w=2u l=0.13u      $ as XSN, so the pair passes vctrl near either rail
XHN   vs    parkb vpark vss  sg13_lv_nmos w=0.5u l=0.13u    $ holds XAP's input with park low, minimum for a gate node
XHP   vs    park  vpark vdd  sg13_lv_pmos w=0.5u l=0.13u    $ as XHN, minimum, holds a gate node only

* amplifier
XAP   vdd vss nbp pbp vs vpark pg  pump_ota units=2 lo=2u   $ 40 uA a pair, 2 um pairs and loads for half the offset spread of 0.5 um
XMS   sm    parkb vdd   vdd  sg13_lv_pmos w=8u l=0.13u m=4  $ opens XMP with park low, as a pull-up on pg would feed XAP's PMOS pair
XMP   vpd   pg    sm    vdd  sg13_lv_pmos w=8u l=0.5u m=5   $ about 1 mA at full drive, puts pg near XAP's balance point
XMN   vpd   nbp   vss   vss  sg13_lv_nmos w=2u l=0.5u m=16  $ 320 uA, sinks C1's charge from vdd with XMP still on
XRZ   pg    pz    vss   rppd w=1u l=3.6u b=0               $ about 1 kohm, zero of XCC in the left half plane
XCC   pz    vpd   cap_cmim w=36.5u l=36.5u                  $ 2 pF, 1 pF rang at ss and -40 C

* park switch
* Inside the loop its resistance costs only vpd headroom, and it is no
* wider than the old park switch, which keeps the static offset.
XKN   vctrl park  vpd   vss  sg13_lv_nmos w=4u l=0.13u      $ 170 uA with vpd below vdd - 0.3 V
XKP   vctrl parkb vpd   vdd  sg13_lv_pmos w=8u l=0.13u      $ twice XKN, channel charges nearly cancel as park falls
.ends pump
