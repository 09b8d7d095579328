.. ----------------------------------------------------------------------
.. vco-amplitude-startup.rst  Start-up and settling of the amplitude loop
.. ----------------------------------------------------------------------

vco_bias: slow start, overshoot and unsettled band windows
==========================================================

The VCO tail gate is the hold node of the amplitude calibration. It is
empty at power-up, and while park is high the error amplifier charges it
until the detected swing meets the set point. The tail therefore starts
with no current and rises while the swing builds.

The first error amplifier had an undegenerated pair of 4 um and 3 pF on
the hold node. In the calibration deck at tt in band 4 (2026-12-21,
schematic) the hold node rose at 9 mV/ns, the tank started only after
50 ns, and the loop needed about 60 ns to settle. Every bench that holds
the VCO calibrates first, so that start alone would have cost each of
them about a minute. A second cut with an 8 um pair, 2.5 kohm of
degeneration and 0.5 pF beside the tail's own gate slewed at 20 to
30 mV/ns, but it held badly (see the note on the droop of the held
VCO tail). The amplifier now has a 16 um
pair on 80 uA a side with 1.25 kohm of degeneration into 3 pF beside the
gate, which keeps the same crossover. With that capacitor behind a
transmission gate of 0.5 um devices the tank at ss_hot had not started
47 ns into the first band's 50 ns window (vco bench at ss_hot,
2026-12-21, schematic, run vco_ss3), because the gate's on-resistance
held the slew to about 10 mV/ns while the amplifier's output sat near
0.9 V. The gate is now 2 um wide.

The faster slew brings an overshoot, because the tail is well past the
start-up current by the time the tank has grown from the kicks. With the
second cut at tt the same deck gave 0.358 V a side at 18 ns against
0.288 V settled, a tank peak 58 mV above its settled value. With 3 pF
and the narrow gate the same deck started the tank near 28 ns and
overshot by 3% (0.284 V against 0.275 V). At ff_cold the worst device
voltage over both calibration runs, start-up included, is 1.534 V (vco bench
at ff_cold, 2026-12-21, schematic, run vco_ff4), inside the 1.60 V aimed
at. The worst case over the whole bench is the held range end of band 7
at vtune 0.96 V, 1.550 V, where the varactors let the held swing grow.

The vco bench calibrates two chains of four bands at vpark, each from
power-up in band 7 or band 0 and then stepping the band bits. With 10 ns
a band, band 5 at ff_cold read 0.325 V a side (15.7% over 0.281 V, vco
bench at ff_cold, run vco_ff1, with a set point 3% higher than now),
because a step that toggles two band bits makes the loop ring for about
8 ns. With a 40 ns start window band
0 at ss_hot read 0.284 V against 0.249 to 0.257 V in the other bands
(run vco_ss1), because the tank there starts only near 30 ns, and with
50 ns it still read 0.269 V against 0.248 to 0.256 V (run vco_ss4). The
bench then gave the first band 50 ns and every further band 15 ns, read
the last 3 ns of each window, and ended each chain with a second visit to
its first band, whose reading was kept. Those 15 ns were too short at
ss_hot, where the second band of every chain read high. The bands are
now read only once settled, as the note on the checked VCO presets
describes.

The bench judges the swing against 0.275 V a side, the mean over the
eight bands at tt in run vco_tt3, written into the bench as a constant so
that no corner reads another's result. The table below gives the
calibrated swing a side at vpark over the eight bands and the worst
device voltage, start-up included, from the vco bench of 2026-12-21 on
the schematic.

======== ================= ============= ============ ==========
Corner   Swing a side (V)  Worst vs      Worst device Bench
                           0.275 V (%)   voltage (V)  run
======== ================= ============= ============ ==========
tt       0.272 to 0.281    +2.1          1.464        vco_tt5
ss_hot   0.248 to 0.257    -9.9          1.383        vco_ss5
ff_cold  0.295 to 0.300    +9.0          1.550        vco_ff4
======== ================= ============= ============ ==========

Start-up with the rebuilt divider
---------------------------------

With the rebuilt div2q and 133 fF of fixed tank capacitance the same
start overshot further, to 1.6209 V on xvco.xm1 at ff_cold (vco bench at
ff_cold, 2026-12-22, schematic, run vco_ff_cold), while the held runs
stayed at 1.552 V. The loop's delay after the tank has started is now
shortened. A capacitor across the set-point resistor passes the rising
peak to the amplifier at once, and the hold capacitor sits behind a
700 ohm resistor while park is high, so the tail gate falls back as soon
as the amplifier current turns. The start-up peak at ff_cold is now
1.570 V (run vco_ff2). The note "vco_bias: start-up overshoot at
ff_cold after the divider rebuild" gives the trials and the figures at
every corner.
