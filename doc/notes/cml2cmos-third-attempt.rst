cml2cmos I/Q matching, third attempt
====================================

1 Design
--------

The converter now takes its gain in two rppd-loaded CML stages from nbias
(300 uA into 1.2 kohm, then 400 uA into 1.6 kohm). The second stage is
AC coupled into a chain of three inverters, where the second form had seven.
The first inverter uses 8 um devices of equal width for NMOS and PMOS, and
the second uses 6 um and 8 um, so that the stages which set the delay have
about half the threshold mismatch of the 1 um stages they replace. The
other CML output drives a copy of the first inverter as a dummy load.

The duty-cycle correction loop is kept. Its integrating capacitor still
returns to the replica trip node, and a 156 fF capacitor (XC7) from ctl to
vss was added. At supply-up XC1 and XC2 pull ctl toward the CML output
level, about 0.3 V above the trip point. XC7 takes that share of the
charge, so ctl comes within 10 mV of its final value about 2 ns after
supply-up at tt and ff_cold, where it started 35 mV above it before. The 20 kohm resistor from the first
inverter output back to its input (XR11) is kept to damp the loop.

2 Results
---------

The table below compares the second form with this one on the cml2cmos
testbench (two converters in quadrature at 3.2 GHz, each loaded by a kit
sg13g2_buf_8 and 50 fF). The figures for the second form are those
recorded in the cml2cmos mismatch note. Mismatch rows give the range over
10 samples, with the standard deviation in parentheses.

==================  ===================  ===================  ===================  ===================
Case                duty_pct before      duty_pct after       iq_error_deg before  iq_error_deg after
==================  ===================  ===================  ===================  ===================
tt                  50.9                 52.2                 0.06                 0.04
ss_hot              50.4                 51.8                 0.02                 -0.01
ff_cold             51.0                 51.6                 0.01                 0.01
tt, 10 samples      49.1 to 51.8 (0.70)  51.6 to 52.5 (0.28)  -8.2 to 6.4 (5.1)    -3.9 to 1.6 (1.80)
ss_hot, 10 samples  48.0 to 51.7 (0.88)  50.9 to 52.1 (0.37)  -8.8 to 7.3 (5.6)    -4.3 to 1.4 (1.82)
==================  ===================  ===================  ===================  ===================

The 3 sigma I/Q error falls from about 15 degrees to 5.4 degrees at tt and
5.5 degrees at ss_hot. The second table gives settling, power and the runs
that produced the figures of this version.

==================  ===============  ========  ======================================
Case                settle_ns        power_mw  Run folder
==================  ===============  ========  ======================================
tt                  3.1              1.84      build/signoff/h6d_tt.sim.cml2cmos
ss_hot              10.4             1.50      build/signoff/h6d_ss_hot.sim.cml2cmos
ff_cold             4.1              2.29      build/signoff/h6d_ff_cold.sim.cml2cmos
tt, 10 samples      2.3 to 5.3       1.78-1.88 build/signoff/h6d_mctt.sim.cml2cmos
ss_hot, 10 samples  9.4 to 10.7      1.45-1.53 build/signoff/h6d_mcss.sim.cml2cmos
==================  ===============  ========  ======================================

The 800 MHz use still works. The tspc testbench, with this converter ahead
of tspc_div2, divides up to the top of its sweep (f_max_ghz = 3.6 at tt,
build/signoff/h6d_tspc.sim.tspc).

Note that the duty cycle sits about 2 points above half at every corner.
XR11 holds the DC gain of the loop near 2.4, so the loop removes only part
of the offset of the inverter chain. Power at ff_cold is 2.29 mW, above the
2 mW planned for one converter, because the two CML stages draw 0.84 mA.

3 Failures met
--------------

Without XR11 the loop integrates with full gain. At tt this centres the
duty cycle within 0.5 point, but at ss_hot ctl rang with a period of 9 to
12 ns and did not settle in 24 ns, and under mismatch at ss_hot the duty
cycle spread from 46.3 % to 55.0 %. Halving the integrator current to 5 uA
only lengthened the period. Reducing the gate area of the integrator pair to
shorten the sense pole damped the ringing but raised the ripple on sense,
which the weak-inversion pair rectified into a 2 point duty offset. XR11
was therefore restored at 20 kohm. At 40 kohm the I/Q sigma at ss_hot was
1.29 degrees, but the loop no longer settled within 24 ns.

A second inverter path on the dummy side, cross-coupled with the first
inverter output, made the I/Q error worse (outputs up to 18 degrees off on
the falling edge). The single correction loop sets the bias of both sides,
so the offset of the second path pulls against the first.

4 Why the row is still out of reach
-----------------------------------

A 3 sigma of 1 degree for the difference of two converters needs a delay
sigma near 0.2 ps for each, at 3.2 GHz. The delay sensitivity to threshold
shifts was measured by inserting 10 mV in series with each gate of one
converter, on a version with 4 um inverter NMOS (build/signoff/h6d_sens.sim.sens).
The table below gives the shift of the I/Q phase for each device.

==========================  ====================
Device                      Degrees per 10 mV
==========================  ====================
first inverter, NMOS         -0.97
first inverter, PMOS          1.46
second inverter, NMOS        -0.62
second inverter, PMOS         0.38
output inverter, NMOS        -0.45
output inverter, PMOS         0.27
second CML pair              0.27 and -0.34
first CML pair              -0.06 and -0.06
integrator pair              1.36 and -1.34
==========================  ====================

The first inverter dominates because its input is a near-sinusoid of only
0.4 V peak to peak with a slope of about 5 mV/ps. The second CML stage is
limited by its 1.6 kohm load and the coupling capacitor and inverter gate
behind it. Raising it to 600 uA into 1 kohm widened the gate swing by
about 10 % and did not change the I/Q spread measurably, for 0.25 mW more. With the kit lv NMOS
threshold mismatch of 3.9 mV um, reaching 0.2 ps at that slope needs an
NMOS gate area near 15 um2 in each inverter device, about 100 fF of gate
that the CML stage cannot drive at 3.2 GHz within 2 mW.

The row therefore remains out of reach for a converter with the ports
vdd, vss, nbias, in_p, in_n and out. Meeting it would need an I/Q phase
correction that compares the two converter outputs and trims a delay in
each, which needs ports beyond the present interface. This version is
kept because it is better than the second form on the I/Q row by a factor
of about 3 and holds the duty row at every corner and sample.
