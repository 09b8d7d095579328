.. ----------------------------------------------------------------------
.. vco-amplitude-overshoot.rst  Start-up overshoot of the amplitude loop
.. ----------------------------------------------------------------------

vco_bias: start-up overshoot at ff_cold after the divider rebuild
=================================================================

1 Failure
---------

The row device_voltage allows 1.60 V across any two terminals of a vco
or vco_bias transistor, start-up included. After div2q was rebuilt with
real tails and 600 fF coupling capacitors on the tank, and the fixed tank
capacitor was cut to 133 fF, the vco bench at ff_cold gave 1.6209 V on
xvco.xm1 during start-up (signoff sim vco at ff_cold, 2026-12-22,
schematic, run vco_ff_cold). The held runs of the same bench stayed at
1.552 V (band 7 at vtune 0.96 V), so the excess came from the first
calibration window alone.

2 Cause
-------

The tail gate is the hold node and starts empty. In the calibration deck
of the vco bench (bands 7 6 5 4 7, ff_cold, 2026-12-22, schematic) the
error amplifier slews it at about 27 mV/ns. The tank starts near 13 ns
with the gate at 0.41 V and needs about 1.5 ns to reach full swing. The
peak detector and the set-point resistor XRT then lag by about 0.5 ns
each, so the amplifier current turns only near 15.2 ns. By then the gate
stands at 0.460 V against 0.420 V settled, and the upper tank peak
reaches 1.621 V against 1.512 V settled.

A slower slew was not taken, because at ss_hot the same deck ramps at
about 12 mV/ns and the tank starts only at 34 to 36 ns of the 50 ns
first window.

3 Fix
-----

Two parts act on the loop's delay after the tank has started:

- XCT (294 fF of MIM) bridges XRT, so a rising peak reaches the
  amplifier's input without the resistor's RC lag.
- The 3 pF hold capacitor sits behind XRH (700 ohm) while park is high.
  The tail gate then leads the stored voltage by the slew current times
  XRH and falls back as soon as the amplifier current turns.

XSB (10/0.13 um, gate on parkb) shorts XRH while the tail is held, so the
resistor's thermal noise stays off the tail gate during lock and the held
tail still sees the full 3 pF.

The trials below used the calibration deck of the vco bench cut to its
first 30 ns at ff_cold (2026-12-22, schematic). Each figure is the upper
tank peak, which is the worst device voltage of the run.

========================================== ============ ============
Circuit                                    Bands 7 6 5  Bands 0 1 2
                                           4 7 (V)      3 0 (V)
========================================== ============ ============
As before (run base, vco_ff_cold)          1.621        1.612
XCT of 150 fF alone (run t1)               1.609
XRH of 1 kohm alone (run t2)               1.586
XRH of 1 kohm, XCT of 150 fF (run t3)      1.573        1.555
XRH of 1.5 kohm, XCT of 150 fF (run t5)    1.572
XRH of 2 kohm, XCT of 150 fF (run t4)      1.567
XRH of 700 ohm, XCT of 150 fF (run t6)     1.575
XRH of 1 kohm, XCT of 294 fF, XSB (t9)     1.570        1.550
XRH of 700 ohm, XCT of 294 fF, XSB (t10)   1.570        1.554
XRH of 500 ohm, XCT of 294 fF, XSB (t11)   1.572        1.557
========================================== ============ ============

Above 1 kohm the gate rings after the turn, down to 0.39 V at 14 ns with
2 kohm, and the peak gains little. Between 500 ohm and 1 kohm the peak
hardly moves, but the smaller resistor settles better at ss_hot. The
lead makes the first approach at ss_hot come from below. With 1 kohm the
gate stalled near 0.477 V for 4 ns after the start, and the reading of
band 6 in the whole deck fell from 0.248 V to 0.243 V a side (run t9ss0
against the bench's own run vco_ss). With 700 ohm it read 0.245 V (run
t10ss0), and with 500 ohm 0.246 V (run t11ss0). The circuit keeps
700 ohm for 10 mV of margin under 1.58 V at ff_cold.

4 Results
---------

The vco bench gave the figures below with the final circuit (signoff sim
vco, 2026-12-22, schematic).

========================== =========== =========== ===========
Figure                     tt          ss_hot      ff_cold
========================== =========== =========== ===========
Run                        vco_tt2     vco_ss2     vco_ff2
f_low_ghz                  5.8507      5.7499      5.9294
f_high_ghz                 6.9461      6.8815      6.9723
overlap_pct                50.51       37.86       59.73
kvco_spread_pct            -12.5       -20.01      5.2
swing_pct                  +0.96       -11.01      +9.49
Start-up device (V)        1.4554      1.3812      1.5704
Held tank peak (V)         1.4683      1.3859      1.5523
device_v (V)               1.4683      1.3863      1.5704
droop_mv_us                -0.0447     -0.0477     -0.0546
Wall time (s)              114         113         114
========================== =========== =========== ===========

The held tank peak is the upper tank voltage of the held runs of bands 0
and 7, read from their waveforms. Before the change the same bench gave
a swing of +2.3% at tt, -9.78% at ss_hot and +9.12% at ff_cold, a droop
of -0.0495, -0.0484 and -0.0836 mV/us, and 123, 111 and 124 s (runs
vco_tt, vco_ss and vco_ff_cold), and its held tank peaks lay within
2 mV of the figures above. At ss_hot the swing sits 1.2 points lower, because the first
approach now comes from below and the loop there still creeps when the
band windows start.

The kvco_spread_pct at ss_hot missed its -20% bar before the change
(-20.29%, run vco_ss) and still does by 0.01 point. It moves by a few
tenths with the hold voltage left in the centre band, and it depends on
the varactors' tuning curve, not on the amplitude loop.
