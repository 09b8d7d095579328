* ----------------------------------------------------------------------
* pump_trim.spice  Pump current trim, 0.8, 1 or 1.2 of the unit current
* ----------------------------------------------------------------------
* trim0 adds a sixth leg (1.2), trim1 drops the fifth (0.8), both give 1.
.subckt pump_trim vdd vss nbias trim0 trim1 ntrim

* legs from the unit current, half a unit each
XL1   l1    nbias vss   vss  sg13_lv_nmos w=1u l=0.5u       $ 10 uA, half the bias diode
XL2   l2    nbias vss   vss  sg13_lv_nmos w=1u l=0.5u       $ as XL1
XL3   l3    nbias vss   vss  sg13_lv_nmos w=1u l=0.5u       $ as XL1
XL4   l4    nbias vss   vss  sg13_lv_nmos w=1u l=0.5u       $ as XL1
XL5   l5    nbias vss   vss  sg13_lv_nmos w=1u l=0.5u       $ dropped by trim1
XL6   l6    nbias vss   vss  sg13_lv_nmos w=1u l=0.5u       $ added by trim0

* leg switches, the fixed ones always on so every leg sees the same drop
XS1   pd    vdd   l1    vss  sg13_lv_nmos w=2u l=0.13u      $ 20 mV at 10 uA
XS2   pd    vdd   l2    vss  sg13_lv_nmos w=2u l=0.13u      $ as XS1
XS3   pd    vdd   l3    vss  sg13_lv_nmos w=2u l=0.13u      $ as XS1
XS4   pd    vdd   l4    vss  sg13_lv_nmos w=2u l=0.13u      $ as XS1
XS5   pd    keep  l5    vss  sg13_lv_nmos w=2u l=0.13u      $ as XS1, opened by trim1
XS6   pd    trim0 l6    vss  sg13_lv_nmos w=2u l=0.13u      $ as XS1, closed by trim0
XIK   keep  trim1 vdd   vss  sg13g2_inv_1                  $ smallest kit inverter, drives one gate

* mirror back to a unit diode
XPD   pd    pd    vdd   vdd  sg13_lv_pmos w=10u l=0.5u      $ five units of 10 uA
XPM   ntrim pd    vdd   vdd  sg13_lv_pmos w=4u  l=0.5u      $ two units, 20 uA at trim 00
XND   ntrim ntrim vss   vss  sg13_lv_nmos w=2u  l=0.5u      $ as the bias diode, so the pump sees nbias
XCT   ntrim vss   cap_cmim w=30u l=30u                      $ 1.35 pF, filters the mirror noise
.ends pump_trim
