* ----------------------------------------------------------------------
* lpf.spice  Passive third-order loop filter
* ----------------------------------------------------------------------
* rppd is taken as 257 ohm/sq plus 70 ohm of heads at w = 1 um, and
* cap_cmim as 1.5 fF/um2. Bottom plates face vss.
.subckt lpf vctrl vtune vss

* R1, zero near a seventh of crossover
XR1   vctrl  zero   vss    rppd w=1u l=13.66u b=0         $ 3.58 kohm, centres the bandwidth window over corners

* C1, sixteen 8.55 pF plates
XC1_0  zero   vss    cap_cmim w=75.5u l=75.5u
XC1_1  zero   vss    cap_cmim w=75.5u l=75.5u
XC1_2  zero   vss    cap_cmim w=75.5u l=75.5u
XC1_3  zero   vss    cap_cmim w=75.5u l=75.5u
XC1_4  zero   vss    cap_cmim w=75.5u l=75.5u
XC1_5  zero   vss    cap_cmim w=75.5u l=75.5u
XC1_6  zero   vss    cap_cmim w=75.5u l=75.5u
XC1_7  zero   vss    cap_cmim w=75.5u l=75.5u
XC1_8  zero   vss    cap_cmim w=75.5u l=75.5u
XC1_9  zero   vss    cap_cmim w=75.5u l=75.5u
XC1_10 zero   vss    cap_cmim w=75.5u l=75.5u
XC1_11 zero   vss    cap_cmim w=75.5u l=75.5u
XC1_12 zero   vss    cap_cmim w=75.5u l=75.5u
XC1_13 zero   vss    cap_cmim w=75.5u l=75.5u
XC1_14 zero   vss    cap_cmim w=75.5u l=75.5u
XC1_15 zero   vss    cap_cmim w=75.5u l=75.5u

* C2, pole at 20 x crossover
XC2   vctrl  vss    cap_cmim w=21.3u l=21.3u           $ 0.68 pF

* R3 and C3, pole at 40 x crossover
XR3   vctrl  vtune  vss    rppd w=1u l=5.25u b=0          $ 1.42 kohm
XC3   vtune  vss    cap_cmim w=25.8u l=25.8u           $ 1.0 pF
.ends lpf
