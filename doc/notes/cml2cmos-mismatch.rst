cml2cmos under mismatch at ss_hot
=================================

1 What failed
-------------

The first cut coupled the preamplifier into two self-biased inverter chains
(47 kohm feedback) joined at the end by a weak cross-coupled pair. On the
cml2cmos testbench, started from supply-up, its duty cycle at ss_hot was
still 45.6 % after 24 ns, and 7 of 10 mismatch samples at ss_hot did not
toggle at all. At tt the mismatch samples ranged from 47.7 % to 54.1 %.

2 Cause
-------

At 1.14 V and 105 C an lv inverter held at its trip point has little
overdrive. Its gain at 3.2 GHz is near 1, while its gain at DC is near 20.
A trip-point mismatch of a few millivolts between the self-biased inverter
and the stage behind it is therefore amplified far more than the clock, and
two stages later the chain sits at a rail and the clock no longer passes.
The 47 kohm self-bias also takes about 9 ns to remove the charge that the
coupling capacitor takes at supply-up.

3 Fix
-----

The converter now has one inverter chain, and its input bias comes from a
duty-cycle correction loop instead of from its own trip point. The output
is averaged through 10 kohm and 100 fF and compared with half the supply by
a PMOS-input amplifier of 10 uA, which integrates on 2.4 pF into the node
ctl. ctl biases the chain input through 4 kohm, so the loop places the bias
wherever the offsets of the chain need it. The integrating capacitor
returns to a replica trip node, so ctl starts near the right value at
supply-up. The other half of the preamplifier carries a copy of the first
inverter as a dummy load.

The loop only works while the chain toggles over a usable range of input
bias, so the chain was made faster at ss_hot. The preamplifier load was
raised to 1.6 kohm, and the first inverter was doubled and drives a
half-size stage. A 20 kohm feedback resistor on the first inverter limits
its DC gain. Note that a steeper chain raises the loop gain: with the
second and third inverters also doubled, the loop rang at ss_hot with a
period near 8 ns and did not settle in 24 ns, so those stages were left
at unit size.

4 Results
---------

The table below gives the figures of the cml2cmos testbench (schematic,
two converters in quadrature, each loaded by a kit sg13g2_buf_8 and
50 fF). Mismatch rows give the range over 10 samples and the standard
deviation.

==================  ===================  ===================  ==================  ===============  ======================================
Case                duty_pct before      duty_pct after       iq_error_deg after  settle_ns after  Run folder (after)
==================  ===================  ===================  ==================  ===============  ======================================
tt                  50.7                 50.9                 0.06                8.3              build/signoff/h6c_tt.sim.cml2cmos
ss_hot              45.6, unsettled      50.4                 0.02                9.6              build/signoff/h6c_ss_hot.sim.cml2cmos
ff_cold             51.6                 51.0                 0.01                7.6              build/signoff/h6c_ff_cold.sim.cml2cmos
tt, 10 samples      47.7 to 54.1 (1.78)  49.1 to 51.8 (0.70)  -8.2 to 6.4 (5.1)   6.1 to 12.6      build/signoff/h6c_mctt.sim.cml2cmos
ss_hot, 10 samples  7 of 10 stuck        48.0 to 51.7 (0.88)  -8.8 to 7.3 (5.6)   8.7 to 15.2      build/signoff/h6c_mc.sim.cml2cmos
==================  ===================  ===================  ==================  ===============  ======================================

The first cut was run on the same testbench, with its runs in
build/signoff/h6c_before_tt.sim.cml2cmos (and the ss_hot and ff_cold
folders of the same form), build/signoff/h6c_beforemc.sim.cml2cmos (tt
samples) and build/signoff/h6c_beforemcss.sim.cml2cmos (ss_hot samples). The first cut gave an I/Q error of 5.7 degrees sigma at tt. The
power of one converter is 1.21 mW at ss_hot, 1.46 mW at tt and 1.75 mW at
ff_cold.

5 Open points
-------------

The I/Q error is not met. Its sigma is about 5 degrees at tt and ss_hot,
so its 3 sigma is near 15 degrees against 1 degree. Rising and falling
edges move together, so it is a delay mismatch and not a duty cycle error,
and the correction loop cannot remove it. In three samples at tt
(build/signoff/h6c_probe.sim.probe, with the internal nodes written) the
fundamental phase differed by 0.3 to 0.5 degrees at the preamplifier output
and grew by 1 to 2 degrees in each of the second and third inverters, which
work near their trip point with a gain near 2 at 3.2 GHz. Meeting 1 degree
needs the gain to be taken in CML stages, whose delay is set by matched
resistors and capacitors, so that the inverters only see a near rail-to-rail
input.

The loop holds the mean of the output within 1.6 points of half the supply
under mismatch, where the amplifier offset alone would give about 0.1 point.
The 20 kohm feedback resistor is the cause. It gives ctl a DC path through
4 kohm and 20 kohm into the first inverter output, so the integrator has a
DC gain of only about 2.4, and three samples at ss_hot left sense 1 to
15 mV away from half. Without that resistor the loop rang at ss_hot with a
period near 13 ns, and with the amplifier current also cut to 4 uA to damp
it, the settling time grew to 13 to 16 ns at the three corners. Both
variants were therefore set aside. An AC-only feedback on the first
inverter, or a buffer between ctl and the chain input, would remove the DC
path.

The settling time under mismatch at ss_hot reaches 15.2 ns, which is
longer than the 14 ns that the outmux testbench waits before its first
selection.
