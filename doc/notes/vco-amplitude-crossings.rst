.. ----------------------------------------------------------------------
.. vco-amplitude-crossings.rst  Calibrated VCO swing at the crossings
.. ----------------------------------------------------------------------

vco_bias: the calibrated swing leaves its window at ss and -40 C
================================================================

The vco bench was run once at three crossings of the specification's
range, outside CI, on 2026-12-22 with the schematic and the extracted
div2q. The table below gives the calibrated swing a side at vpark over
the eight bands against 0.275 V, the worst device voltage with start-up,
the droop of the held tail and the spread of Kvco about its value at
vpark.

================ ================= =========== ========== ============ ============ ===================
Crossing         Swing a side (V)  Worst (%)   Device (V) Droop        Kvco spread  Bench run
                                                          (mV/us)      (%)
================ ================= =========== ========== ============ ============ ===================
ss, 105 C, 1.26  0.285 to 0.291    +6.0        1.535      -0.029       -6.2         vco_x_ss_hot_high
ff, 105 C, 1.14  0.274 to 0.277    +0.8        1.412      -0.311       +47.4        vco_x_ff_hot_low
ss, -40 C, 1.14  0.231 to 0.244    -16.2       1.368      -0.014       -49.3        vco_x_ss_cold
================ ================= =========== ========== ============ ============ ===================

Device stress stays below 1.60 V at every crossing. The swing misses its
+/-15% window at ss, -40 C and 1.14 V by 1.2 points. The set point is a
fraction of vdd, and the swing also moves with the supply through the
tank's lower half, which the detector does not see: from ss_hot at
1.14 V to the same corner at 1.26 V the swing rises by 16%, about 1.6
times the supply step. The follower's excess drop at the peak shrinks
with temperature as well, which costs about 6 points from 105 C to
-40 C at ss. A set point that does not follow vdd and a detector that
reads both tank peaks would narrow the spread, and neither is tried
yet.

Kvco about vpark is outside +/-20% at the ff, 105 C, 1.14 V and
ss, -40 C crossings, with the tail held as in lock. That comes from the
varactor segments' positions against vpark (note "vco: Kvco peaked at
mid-range"), not from the calibration, which holds the amplitude that
shapes each segment.

With the varactor of note "vco: Kvco held flat over the corners"
(segment A at 18u / 0.4u, segment C at 0.775 vdd) the vco bench was run
again at the three crossings on 2026-12-22 (runs xvco_ss_hot_high,
xvco_ff_hot_low and xvco_ss_cold, schematic with the extracted div2q).
The table below gives the figures that moved.

================ ================= =========== ========== ============ ============
Crossing         Swing a side (V)  Worst (%)   Device (V) Droop        Kvco spread
                                                          (mV/us)      (%)
================ ================= =========== ========== ============ ============
ss, 105 C, 1.26  0.281 to 0.290    +5.3        1.540      -0.031       +4.3
ff, 105 C, 1.14  0.272 to 0.275    -1.1        1.403      -0.293       +50.1
ss, -40 C, 1.14  0.232 to 0.237    -15.8       1.377      -0.014       -52.2
================ ================= =========== ========== ============ ============

The flatter curve at the three corners leaves the two crossings that
shift vdd/2 against the threshold where they were, since the segment
centres still follow the supply and the threshold's temperature shift
while the Kvco points follow vdd/2 alone.

