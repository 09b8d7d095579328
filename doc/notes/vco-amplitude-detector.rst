.. ----------------------------------------------------------------------
.. vco-amplitude-detector.rst  Peak detector of the amplitude calibration
.. ----------------------------------------------------------------------

vco_bias: peak detector read the swing 0.16 V low
=================================================

The amplitude calibration compares a peak detector on the tank with a
replica follower at the tank's common mode (vdd). The detector node sits
one follower drop below the upper tank peak, and a resistor carrying the
unit current (vdd/4 over a matched rppd) shifts it down by the set point
before the error amplifier compares it with the replica.

The first cut used two followers of 2 um, each as small as the replica,
with a set point of 0.25 V. In the calibration deck at tt in band 4
(2026-12-21, schematic) the loop settled at 0.408 V a side against the
0.281 V aimed at, and the core drew 4.0 mA. A follower conducts only for
a short part of each cycle near the peak, so its current there is many
times the unit current, and its drop at the peak was 0.72 V against
0.56 V at DC. That excess moves with temperature as kT/q, so it would also
have widened the spread over corners.

The followers and the replica are now 8 um wide, which keeps them near
weak inversion at the peak, and the set point resistor is 0.48 of the
unit resistor (0.145 V at tt). The vco bench then gives 0.272 to
0.281 V a side over the eight bands at tt, 0.248 to 0.257 V at ss_hot
and 0.295 to 0.300 V at ff_cold (runs vco_tt5, vco_ss5 and vco_ff4 of
2026-12-21, schematic).
