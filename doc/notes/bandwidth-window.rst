.. ----------------------------------------------------------------------
.. bandwidth-window.rst  Loop bandwidth over lock points and corners
.. ----------------------------------------------------------------------

Loop bandwidth over lock points and corners
===========================================

The filter was first sized for 380 MHz/V at 6.4 GHz. The settling runs then
measured 426 MHz/V at the tt lock point and 525 MHz/V at ss_hot, and the
band search can leave a band up to half a step and one count from the
target at vpark, so the loop may lock anywhere from about 0.35 V to
0.84 V on the chosen band. The model bench fits the loop at each corner
(pump current through the pump trim block with the real bias block, the
filter's transimpedance, the tuning curve of the band the search leaves,
the tap delays of a lock run) and gives the bandwidth at the lowest,
middle and highest of those lock points. With the old filter and one pump
setting it gave 2.58 to 5.62 MHz at ss_hot (model bench, 2026-12-21,
schematic), where Kvco runs from 292 MHz/V at 0.35 V to 560 MHz/V at
0.75 V. That spread of 2.2 is wider than the window of 2.5 to 5 MHz, so
no single pump current and filter can hold it.

The fix has two parts. The filter is now sized for 430 MHz/V, the middle
lock point at tt, with the crossover at 2.8 MHz: R1 4.16 kohm, C1
136.6 pF, C2 0.68 pF, R3 1.42 kohm, C3 1 pF. And the pump current follows
the lock point. Kvco rises with vctrl on every band, and a band that is
fast at vpark locks low on its curve. The logic therefore sets the pump
trim from the count error of the band it keeps: two counts or more above
256 add a leg in the pump trim block (1.2 times), two counts or more below
drop one (0.8 times), and the register block can override the choice.
pump_trim mirrors the unit current through five half-unit legs, adds a
sixth or drops the fifth, and feeds the pump's own bias input, so the
pump itself is unchanged.

The model bench gave the figures below (CI run of 82c1e05, schematic).
The lock points are listed from the lowest to the highest vctrl.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock points (V)
     - Kvco (MHz/V)
     - Pump (uA)
     - Bandwidth (MHz)
     - Peaking (dB)
   * - tt
     - 0.375, 0.701, 0.779
     - 370, 449, 473
     - 201, 142, 142
     - 4.17, 3.49, 3.70
     - 0.62, 0.70, 0.67
   * - ss_hot
     - 0.350, 0.631, 0.748
     - 275, 516, 549
     - 157, 134, 111
     - 2.62, 4.54, 3.87
     - 0.74, 0.51, 0.57
   * - ff_cold
     - 0.418, 0.538, 0.822
     - 388, 382, 383
     - 253, 216, 177
     - 4.92, 4.03, 3.27
     - 0.64, 0.74, 0.86

The middle point is the corner's own lock point. At ss_hot the lowest lock
point is held at the low vwin flag (0.35 V), because lock is never declared
with a flag raised. The window is met at every corner, with the least
margin at the lowest point at ss_hot (2.62 MHz) and the lowest point at
ff_cold (4.92 MHz).

At ff_cold the pump draws 216 uA untrimmed, 35% above the plan, because
the bias block holds a fraction of vdd across rppd and the supply is 5%
high with the resistors at their low end. The pump bench, which biases
the pump from its own stand-in, does not see this. The bandwidth stays
inside the window because ff_cold's Kvco is flat (382 to 388 MHz/V).

Bandwidth above the window at ff_cold with the held tail
--------------------------------------------------------

With the VCO's tail held at its calibration, band 4 at ff_cold is no
longer flattest at high control voltage (506, 343, 510 and 425 MHz/V from
0.30 through 0.43, 0.63 and 0.83 to 0.96 V), and the lowest lock point
there gave 5.476 MHz against the window's 5 MHz (signoff sim model at
ff_cold, 2026-12-22, schematic, div2q on its schematic), while ss_hot's
lowest point gave 3.31 MHz. The window held 1.65 to 1 over the three
corners, inside its 2 to 1, but sat high in it.

Fix. R1 was cut from 4.16 to 3.58 kohm, which lowers the loop gain by
0.86 at every lock point and moves the filter's zero to about a seventh
of the crossover. The model bench then gives 3.14 to 3.82 MHz at tt, 2.76
to 3.37 MHz at ss_hot and 3.41 to 4.53 MHz at ff_cold, with at most
0.94 dB of peaking (signoff sim model at each corner, 2026-12-22,
schematic, div2q extracted). This centres the corners in the window; the
loop-gain calibration is still needed to hold it over the whole range.

With the flatter varactor (note "vco: Kvco held flat over the corners"),
Kvco at the lock points moved by a few percent and the model bench gives
3.40 to 3.80 MHz at tt, 3.04 to 3.55 MHz at ss_hot and 3.60 to 4.57 MHz
at ff_cold, with at most 0.90 dB of peaking (model bench on the schematic
with div2q extracted, the clean-clone CI run of f545e89 on 2026-12-22). The window now holds 1.50 to 1 over the corners.
