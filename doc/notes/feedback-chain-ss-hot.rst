.. ----------------------------------------------------------------------
.. feedback-chain-ss-hot.rst  Feedback chain start at ss_hot
.. ----------------------------------------------------------------------

Feedback chain start at ss_hot
==============================

1. Cause
--------

At ss_hot the ten-cycle bench found fewer than two fb edges and stopped.
A deck of the VCO with its coil, div2q and the whole feedback chain loaded
as in the top level, band 4 at vtune 0.57 V, was run for 20 ns at ss_hot
on the schematic of the previous design (ngspice run of 2026-12-21,
deck build/dev/ss0.sp in the working tree, not committed). Its
differential peaks after 10 ns are listed below.

========================== ==========
Node                       Peak (V)
========================== ==========
tank                       0.355
div2q clock gates          0.185
I                          0.221
first cml_div2 clock gates 0.155
first cml_div2 output      0.000
========================== ==========

The first cml_div2 decayed from its preset to zero within 5 ns while
clocked, and the second followed. Its clock devices are also its latch
tails. With about 0.08 V a side at their gates both tails conduct nearly
their quiescent current all the time, so each latch tracks and holds at
once. The hold pair (8u) behind 500 ohm was then too weak at 105 C for
the latch to regenerate. div2q itself divided, but with
only 52% of the tank swing reaching its clock gates its output was small.

A preset cannot start such a latch, because its state decays whatever
the start.

2. Fix
------

The changed devices are listed below. The clock input of cml_div2 is
unchanged, so the dummy clock input on Q inside div2q still matches the
load on I.

=========================== ====================== ======================
Device                      Before                 After
=========================== ====================== ======================
cml_div2 XM5, 6, 11, 12     8u / 0.13u, ng=2       12u / 0.13u, ng=3
cml_div2 XRL1 to XRL4       2 x 3.6 um, 500 ohm    2 x 5 um, 700 ohm
div2q XCK1, XCK2 (coupling) 10 x 10 um, 150 fF     14 x 14 um, 290 fF
=========================== ====================== ======================

The wider hold pair and the larger load raise the hold loop gain enough to
regenerate at ss_hot with the clock that div2q delivers. With the wider
hold pairs alone (500 ohm) the first cml_div2 kept some swing for about
6 ns and then decayed again (deck build/dev/A.sp). The larger output swing also
gives the second cml_div2 a stronger clock. The tail currents are
unchanged, so the feedback dividers draw the same power. The larger
coupling capacitors bring about 68% of the tank swing to div2q's clock
gates (0.256 V differential at ss_hot against 0.185 V before, in the same
deck with both changes, build/dev/BC.sp), which raises its output to
0.29 V differential. They also load the tank, which lowers the band set
by about 1% (vco_high at ss_hot is 6.826 GHz against 6.905 GHz before).

A cml_div2 with 30u clock devices and 500 ohm loads was also tried, with
the divider bench's 7.15 GHz source deck at ss_hot (ngspice run of
2026-12-21, deck build/dev/V2_715.sp). Its larger clock input loaded I so
much that div2q itself failed, so it was set aside.

The cycles bench now presets both latches of div2q and of each cml_div2.

The VCO amplitude was left as it was. Its tail follows iref, and at ff_cold
the tank peak already sits near the stress limit. A deck with the tail at
150 units instead of 112 raised the ff_cold tank swing from 0.71 to 0.87 V
differential and the tank peak from 1.56 to 1.65 V (ngspice run of
2026-12-21, deck build/dev/T150ff.sp, schematic),
so a larger tail would break device_voltage at ff_cold.

3. Results
----------

The figures below come from signoff sim runs of 2026-12-21 on the
schematic, with the run folders named in build/signoff/.

The divider bench (div_ss, div_tt, div_ff) gives the VCO's swing a side,
its tank resistance a side and the range in which every stage down to fb
divides. The sweep ends at 5.4 and 7.4 GHz, so those
figures are the ends of the sweep.

========== ========== ========== ========== ========== ==========
Corner     Swing (V)  Tank (ohm) f_low_ghz  f_high_ghz margin_mv
========== ========== ========== ========== ========== ==========
tt         0.275      158.7      5.4        7.4        -61.5
ss_hot     0.184      150.7      5.4        6.9        -18.7
ff_cold    0.352      161.7      5.4        7.4        -147.7
========== ========== ========== ========== ========== ==========

At ss_hot the sweep fails at 7.15 GHz and again at 7.025 GHz, both at the
first cml_div2, because div2q's output falls from 0.29 V differential at
6.4 GHz to 0.13 V at 7.15 GHz. divider_high is therefore met with no
margin at ss_hot.

The ten-cycle bench (cyc_tt, cyc_ss, cyc_ff) now gives every figure at
ss_hot.

================= ======= ======= =======
Figure            tt      ss_hot  ff_cold
================= ======= ======= =======
count_error       0       0       0
correction_ratio  0.855   1.042   1.244
power_mw          31.26   22.12   42.18
duty_i_pct        52.21   51.55   51.23
duty_q_pct        52.19   51.55   51.21
iq_error_deg      0.542   0.711   0.739
================= ======= ======= =======

Power at tt rose from 30.02 mW to 31.26 mW (and at ff_cold, where no row
judges it, from 40.58 to 42.18 mW). The feedback dividers keep
their tail currents, so the rise comes from div2q's class-AB tails under
the larger clock.

The ten-cycle bench took 13 minutes at tt, 22 minutes at ss_hot and
16 minutes at ff_cold on one core of a shared machine.

The vco bench (vco_tt, vco_ss, vco_ff) still meets its rows with the
larger div2q load on the tank, as listed below.

================== ======= ======= =======
Figure             tt      ss_hot  ff_cold
================== ======= ======= =======
f_low_ghz          5.837   5.710   5.941
f_high_ghz         6.912   6.826   6.926
overlap_pct        49.78   39.85   54.7
device_v           1.478   1.341   1.615
================== ======= ======= =======

4. Open points
--------------

divider_high is met at ss_hot with no margin, and iq_phase is missed at
ss_hot under the VCO's own drive (see the note on the I/Q phase of div2q
at ss_hot). Both need more clock at div2q at ss_hot. The stacked-device
margin of div2q fell from +19.3 mV to -18.7 mV at ss_hot under the VCO's
drive, because the larger clock drives the class-AB tails further into
triode at the peak.
