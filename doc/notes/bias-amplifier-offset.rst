Bias amplifier offset
=====================

The first bias amplifier was a single PMOS-input stage driving the gate of
the iref device directly. Its output sat 0.18 V above the load diode, and
with a gain of about 19 this left 7 mV of systematic offset on the 0.3 V
across the iref resistor, a 2.4% error in the unit current at tt.

A second stage was added, an NMOS common-source device at the same current
density as the first-stage loads with a PMOS source from the beta
multiplier, compensated by 0.5 pF in series with 5 kohm. The offset fell to
0.4 mV at tt.
