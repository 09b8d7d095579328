cml2cmos with a larger first inverter
=====================================

This is the fourth recorded attempt on the cml2cmos_iq row. It tried to cut
the converter's own I/Q offset, which an I/Q loop would otherwise have to
trim, with a larger first inverter and more swing ahead of it.

1 Change
--------

The first inverter and its dummy copy were doubled to 16 um for each device
(8 fingers), which cuts their threshold mismatch by the square root of two.
To keep the swing at their gates, the coupling capacitors were doubled to
294 fF and the load of the second CML stage was raised from 1.6 to 2 kohm,
which gives 0.8 V of differential swing from its 400 uA. The start-up
capacitor on ctl was scaled with the coupling capacitors to 320 fF. The
variant was simulated from a copy (build/h_iq/cml2cmos_big.spice) and
spice/cml2cmos.spice was not changed.

2 Results
---------

The table below compares it with the present converter on the cml2cmos
testbench (schematic). The mismatch rows give the range over 10 samples
with the standard deviation in parentheses.

==================  =====================  =====================  ==============================
Case                duty_pct               iq_error_deg           Run
==================  =====================  =====================  ==============================
ss_hot, present     51.8                   -0.01                  third attempt, section 2
ss_hot, larger      53.5                   0.01                   build/h_iq/big_ss
tt, 10, present     51.6 to 52.5 (0.28)    -3.9 to 1.6 (1.80)     third attempt, section 2
tt, 10, larger      52.3 to 53.4 (0.31)    -4.6 to 1.3 (1.87)     build/h_iq/big_mctt
==================  =====================  =====================  ==============================

The I/Q spread did not fall, and the duty cycle rose above 53% at ss_hot
and in 6 of the 20 outputs at tt, so the change was not taken.

3 Cause
-------

The duty loop's DC gain is held near 2.4 by the 20 kohm feedback resistor
across the first inverter, so the remaining duty offset follows the
strength of that inverter, and a stronger one moved the duty cycle up by
about 0.7 points at tt and 1.7 at ss_hot. The I/Q error did not improve
because the first inverter is only one of several comparable sources
(cml2cmos I/Q matching, third attempt, section 4, gives 0.3 to 1.5 degrees
per 10 mV for each of eight devices). The slope at the gate was not
measured, so whether the doubled gate load took back the extra swing is not
known. Device sizing has now twice failed to bring the converter near 1
degree on its own, so the row needs an I/Q loop whose own detector is
offset-free (Output I/Q loop, first attempt, section 4).
