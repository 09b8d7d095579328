.. ----------------------------------------------------------------------
.. vco-amplitude-hold.rst  Droop of the held VCO tail
.. ----------------------------------------------------------------------

vco_bias: the held tail droops through its own gate
===================================================

The amplitude calibration runs only while park is high. From loop close
the transmission gate between the error amplifier and the tail gate is
open, and the tail keeps the voltage left on its hold node, so the
amplitude loop never moves the frequency while the PLL is locked.

The second cut held the gate on 0.5 pF of MIM beside about 1.7 pF of
tail gate. The vco bench (2026-12-21, schematic) gave a droop of
-0.117 mV/us at tt (run vco_tt3), -0.079 mV/us at ss_hot (run vco_ss2)
and -0.200 mV/us at ff_cold (run vco_ff2). The same droop deck without
the VCO drooped by less than 0.001 mV/us at ff_cold and by 0.04 mV/us at
ss_hot, so the tail's own gate leakage (112 um2 of thin oxide) sets the
droop at ff_cold, and the switch's junctions add to it at ss_hot. The
small hold node also took up the tail's start-up step through the
gate-drain capacitance. Every held run of the benches starts from an
operating point without oscillation, and its gate rose by 7 to 9 mV once
the tank had started (held runs of band 5 at tt, run vco_tt3), which made
the held swing about 6% larger than the calibration left it. The hold
capacitor is now 3 pF, and the error amplifier carries twice the current
to keep its crossover and slew. The held runs' gate now rises by 2.5 to
3 mV once the tank has started (run vco_tt5).

The vco bench measures the droop with park low over 2 us, once with the
amplifier driven to its upper rail and once to its lower rail, and
gives the worse slope. The tail gate pushing comes from two held runs
10 mV either side of the calibrated value in the band nearest 6.4 GHz.
The table below gives both for the present cut, from the vco bench of
2026-12-21 on the schematic.

======== =============== ================ =============== =========
Corner   Droop (mV/us)   Pushing (MHz/V)  Drift (kHz/us)  Bench run
======== =============== ================ =============== =========
tt       -0.047          511              -24             vco_tt5
ss_hot   -0.047          531              -25             vco_ss5
ff_cold  -0.080          -42              +3              vco_ff4
======== =============== ================ =============== =========

In lock the loop follows these drifts through vtune. At 400 MHz/V,
25 kHz/us moves vtune by 0.06 mV/us, far inside the loop's bandwidth and
its control range, so the droop does not disturb the lock.

The droop does limit how long the amplitude holds. Near the calibrated
point the swing a side moves by about 2.7 V per volt of tail gate
(calibration deck at tt, band 4), so at the ff_cold droop the swing
falls by 15% within about 200 us of loop close, and the tank would stop
within a few milliseconds of lock. Hot fast devices leak most: at ff,
105 C and 1.14 V the droop is -0.311 mV/us (vco bench at that crossing,
2026-12-22, schematic, run vco_x_ff_hot_low), so the swing falls by 15%
within about 50 us there. A larger hold capacitor only stretches
this in proportion. The lasting fix is a hold that does not leak: the
detector's comparison read by the logic while park is high, and a tail
code kept in a register that sets a binary-weighted tail. That change
needs a port for the comparison and for the code, and is not made.
