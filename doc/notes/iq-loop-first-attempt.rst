Output I/Q loop, first attempt
==============================

This is the first recorded attempt at an I/Q loop across the two output
converters (SL-5, NP-1). It was built and run on the cml2cmos testbench
only and was taken back out of spice/, because its own detector adds about
as much I/Q error under mismatch as it removes. The netlist of the last
version is kept with its runs in build/h_iq.

1 Design
--------

The loop senses the two converter outputs ahead of the muxes, compares
their rising edges only, integrates the difference and trims the delay of
the I converter. Its parts are listed below.

================  ==========================================================
Part              Form
================  ==========================================================
Detector          two TSPC flops halve I and Q. The Q flop toggles and the
                  I flop takes the inverse of the Q flop, so the halved Q
                  clock always follows the halved I clock by the I to Q
                  delay. A NAND and a NOR take the windows in which both
                  halves are low and both are high, each lasting the Q to
                  I delay (three eighths of the halved period at 90
                  degrees).
Weighting         each window through one inverter into rppd dividers,
                  ahead = (4 early + vdd) / 7 and behind = 4 late / 7,
                  equal at 90 degrees
Integrator        PMOS pair of 20 um / 1 um at 40 uA with an NMOS mirror,
                  54 fF from the trim node to a mid-scale node
Trim              300 ohm in series with each converter input, and behind
                  it 24 fF switched to vss by an NMOS whose gate is the
                  trim node (I) or the mid-scale node (Q)
================  ==========================================================

Note that the trim moved to the converter inputs after a first form failed.
A switched capacitor on the converter output (24 fF and a 2 um NMOS to vss)
loads the falling edge more than the rising edge, because the switch
conducts harder when the far plate is pushed below ground. The duty loop
turns that into a shift of the rising edge, and the I/Q error did not
follow the trim voltage monotonically. At the CML inputs the swing at the
switch is small, so both edges move together. The table below gives the I/Q
error of the cml2cmos testbench at tt with the trim gate of I forced and
the one of Q at 0.6 V (signoff sim at tt, 2026-12-21, schematic). The runs
of the second row are build/h_iq/tr0 to tr4, which overwrote those of the
first.

==================  =====  =====  =====  =====  ======
Trim gate (V)       0      0.4    0.6    0.8    1.2
==================  =====  =====  =====  =====  ======
At the output       -0.40  -0.36  0.03   -1.30  -5.15
At the CML inputs   4.26   4.03   0.02   -8.32  -10.44
==================  =====  =====  =====  =====  ======

2 What failed
-------------

Two detectors at the full rate failed first. Rising-edge pulses of about 40
ps into a NOR or NAND latch came out as runts of 0.38 to 0.46 V at tt, and
the latch did not flip. A NAND and a NOR taking the quarter-period window
from I rising to Q rising directly gave windows of 50 to 60 ps that the
following inverters no longer passed (0.5 V peak at tt). With the slow
edges of a converter loaded by a kit sg13g2_buf_8 and 50 fF, two gate
stages in SG13G2 take most of a 78 ps window. Halving both clocks first
makes each window three times longer, and that form toggles at every
corner.

The halved form was run on the cml2cmos testbench lengthened to 48 ns, with
the I/Q error taken from 40 ns on (schematic, runs in build/h_iq). Its
results are given below.

=====================  =============================  =================
Case                   I/Q error (deg)                Run
=====================  =============================  =================
tt                     +0.26, settled after 30 ns     build/h_iq/d1
ss_hot                 +2.67, still rising at 44 ns   build/h_iq/d2
ff_cold                +0.46, settled after 32 ns     build/h_iq/v1_ff
tt, 10 samples         -2.47 to 3.40, sigma 1.65      build/h_iq/mc_tt1
=====================  =============================  =================

Without the loop the same testbench gives a sigma of 1.80 degrees at tt
(cml2cmos I/Q matching, third attempt, section 2), so the loop removed
almost nothing. The trim voltage stayed between 0.59 and 0.74 V in every
sample, so the loop did null its own detector each time and the converters'
mismatch is gone from the result. What remains is the detector's own
mismatch.

3 Cause
-------

The detector compares two paths of about 90 ps each (input buffers, flop,
gate, inverter) built from 1 to 6 um devices, whose edges are slowed by the
fan-out of the flops. The following are estimates from the kit's lv
threshold mismatch and the measured slopes, not runs. Each device in these
paths adds a few tenths of a picosecond of delay sigma, the integrator
about 1.6 mV of input offset against a detector slope of 2.2 mV/ps, and the
0.5 um wide divider resistors a few tenths of a picosecond more. Together
that is about 1.3 ps, which matches the 1.65 degrees measured, against the
0.29 ps of sigma that a 3 sigma of 1 degree allows for the whole loop.
Larger devices only help as the square root of their area, so about 20
times the area in every path would be needed, which the converter outputs
cannot drive.

The systematic error also moves with the corner. The gate and inverter rise
and fall delays cancel between the two windows only to first order, and
their residue together with the integrator offset left 2.4 degrees between
tt and ss_hot. A second filter pole with 1 um wide resistors and a 40 um /
2 um pair was tried, and slowed the loop so far that it had not settled at
48 ns (build/h_iq/iq_loop_v2.spice).

4 Next
------

The loop itself and the trim at the converter inputs work. The detector
must lose its own offset, for example by swapping the I and Q paths of the
detector at a low rate and the sign of the integrator with them (chopping),
so that the offset of each path averages out on the integrating capacitor.
Its settling must also fit the bench time, since the iq bench already runs
32 ns a sample for the converters' own duty loops. The iq bench also shows
that the two output muxes add about 2 degrees of sigma after the converters
(I/Q at the clock outputs under mismatch, section 3), so a loop ahead of
the muxes cannot meet the output row alone. A loop that senses clk_i and
clk_q must hold its trim while the outputs are stopped or in bypass.
