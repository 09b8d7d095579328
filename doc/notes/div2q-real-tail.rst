div2q with a real tail
======================

1. Design
---------

Each latch of div2q takes its current from an NMOS tail mirrored from
nbias (2.5 mA at tt), under a clock pair that steers it between the data
and hold pairs, so the current no longer follows the VCO swing. The clock
gates are AC coupled from the tank and biased from a replica of a clock
device whose source sits on a triode NMOS from vdd, which keeps the
common source of the clock pair near the tail's Vdsat at the clock
crossing. The triode device was chosen over rppd because its drop falls at
ff_cold, where the tail needs less Vds, and rises at ss_hot.

Q now leaves the block the same way as I. The copy of cml_div2's clock
input that used to load Q inside div2q is a block of its own, cml_load,
placed at the top level on q_p and q_n as Xdiv4 is on i_p and i_n.

The devices are listed below.

=================== ====================== =================================
Device              Size                   Reason
=================== ====================== =================================
XMT1, XMT2 (tail)   250u / 0.13u           2.5 mA at tt at low density
XM1, 2, 7, 8        80u / 0.15u            clock pair
XM3, 4, 9, 10       44u / 0.15u            data pairs
XM5, 6, 11, 12      30u / 0.15u            0.68 of the data pairs
XRL1 to XRL4        8 x 6.2 um, 210 ohm    0.5 V drop at tt
XCK1, XCK2          20 x 20 um, 600 fF     about half the tank swing at the gates
XMB6                6u / 0.15u             clock replica, sets the clock gate bias
XMR                 1u / 1u                triode drop under the replica
=================== ====================== =================================

2. Stacked-device headroom
--------------------------

The row divider_margin asks for every stacked device (tail, clock pair,
data and hold pairs) to keep Vds above its Vdsat while it conducts. It is
missed at every corner, by most at ss_hot, and no sizing tried here meets
it together with the divider range.

At ss_hot the data pair needs about 0.65 V of Vgs with body effect at a
useful current density, and its gate is the other latch's output, which
at the clock peak is still crossing, about 0.2 V below vdd. That leaves
the clock device and the tail about 0.3 V between them, against a Vdsat
of 0.16 to 0.2 V each, and the common source rises with the clock peak on
top of that. The figures below come from source-driven decks of div2q with
the whole feedback chain and both output converters, at ss_hot with the
tt drive of 0.281 V a side at 6.4 GHz (ngspice runs of 2026-12-21 in
build/h_div/hand, schematic). The margin is that of the worst device.

============================================ ============ ==================
Attempt                                      Margin (mV)  Division
============================================ ============ ==================
clock gates biased from rppd, 0.085 V clock  -57 to -147  to 7.2 GHz at best
pairs at 48u to 64u and l = 0.13u to 0.5u    -48 to +25   latch dead at 6.4 GHz
gate bias from a triode device, 0.08 V clock -130         to 7.4 GHz
0.15 V clock, 2.2 mA tails                   -148         to 7.4 GHz
frozen design, 2.5 mA tails (divider bench)  -186         to 7.4 GHz
============================================ ============ ==================

Wider, lower-density pairs, longer hold devices and a weaker clock all
recovered the margin, but the latch then held its metastable point at
6.4 GHz, because the slower outputs were still crossing when the next
latch sampled them. A capacitor of 300 to 600 fF on the clock pair's
common source did not change the clock devices' margin.

The frozen design gives up margin for I/Q phase (section 3). The row
stays open in signoff/pending. Note that the tails fall 67 mV into
triode at the clock crossing at tt and 79 mV at ff_cold, where the hold
pairs also lose 27 mV (source decks at 6.4 GHz with the frozen design),
which lowers the latch current by a few percent there.

3. I/Q phase
------------

The first cut had 120u clock devices at l = 0.13u, data and hold pairs at
l = 0.13u and 150 fF coupling capacitors, which put 0.08 V a side on the
clock gates. The iq bench at tt gave a 3 sigma of 4.6 degrees (sigma
1.53 degrees over 10 samples; signoff sim iq at tt, 2026-12-21,
build/h_div/iq_tt1, schematic, with the dummy load on Q and the tt drive).

A 2 mV offset in series with one clock gate moved Q by 0.37 degrees, and
one on a data gate by 0.2 degrees (tt, source deck). A clock-pair offset
shifts the steering by the offset over the clock slope at the gates, so a
larger clock swing is the lever. The kit also gives every device a 2 nm
length mismatch, worth about 1.5 mV at l = 0.13u whatever the width.

The clock devices were narrowed to 80u and the coupling capacitors raised
to 600 fF, which doubles the clock at the gates to about 0.15 V a side,
and every latch device moved to l = 0.15u, the longest length at which
the chain still divides at 7.2 GHz at ss_hot. At l = 0.2u I fell to
0.12 V at 7.2 GHz at ss_hot and the second cml_div2 stopped. This second attempt met the row at tt and
missed it at ss_hot (table below).

In the third attempt the tails rose from 2.2 to 2.5 mA at tt, with the
data and hold pairs and loads scaled to keep the 0.5 V drop, so the
edges that the next latch samples are steeper. A 2 mV offset on a slave
data gate then moved Q by 0.30 degrees at ss_hot, against 0.37 degrees
before (source decks at ss_hot, 6.4 GHz). Wider pairs at the same
current made it worse (0.41 degrees), because they slow the edges.

The table below gives the iq bench's 3 sigma over 10 samples (signoff
sim iq, 2026-12-21 and 2026-12-22, schematic, runs in build/h_div).
The iq bench was run from a copy that places cml_load on Q, drives div2q
with the tt swing at every corner and reports div2q's error even when
clk_i or clk_q has too few edges in the bench's window. That happened in
every ss_hot sample (6 or 7 rising edges after 16 ns against 8), so the
bench's output figure has no value at ss_hot on this div2q.

=========================== ========= ========= ========= =============
Design                      tt        ss_hot    ff_cold   Run
=========================== ========= ========= ========= =============
first cut                   -4.61                         iq_tt1
second attempt              -2.37     -3.05               iq_tt3, iq_ss3
third attempt (frozen)      -2.24     -2.78     -2.28     iq_tt4, iq_ss4, iq_ff4
=========================== ========= ========= ========= =============

iq_phase is met at tt and ff_cold and missed at ss_hot by 0.28 degrees.
The target of 1.75 degrees is missed at every corner. With 0.85 of the tt
swing, the low end of the calibration's band, ss_hot gives -3.10 degrees
(sigma 0.975, run iqlow_ss4).

The larger clock loads the tank more. The source that gives 0.281 V a
side at the tank through 163.6 ohm had to be 0.454 V at tt against
0.343 V with the previous div2q, which, read as a capacitance, is about
190 fF a side against about 105 fF. Against a tank of about 1.2 pF a
side that lowers the VCO's bands by roughly 3%. The vco bench at ss_hot on
this div2q, with the VCO and vco_bias schematics of the working tree on
2026-12-22, gave vco_high of 6.590 GHz (at least 6.56) and found
6.4 GHz only in band 7, the top band (signoff sim vco at ss_hot, run
vco_ss4, schematic). The band set must move up before this div2q is
drawn into the loop, or the coupling capacitors come down at the cost of
I/Q phase.

4. Results
----------

The divider bench now drives the chain from a source of the VCO's drive
with the swing held at the tt value of 0.281 V a side at every corner, as
the VCO's amplitude calibration will hold it, and with each corner's own
common mode and tank resistance. It no longer tunes the VCO, and a corner
takes about 3 minutes instead of 10 to 11. The figures below come from
signoff sim divider on the frozen schematic with its estimated wire
loads (2026-12-22, runs div_tt4, div_ss4 and div_ff4 in build/h_div).
The sweep ends at 5.4 and 7.4 GHz, so those figures are the ends of the
sweep.

========== ========== ========== ========== ============
Corner     f_low_ghz  f_high_ghz margin_mv  Bench (s)
========== ========== ========== ========== ============
tt         5.4        7.4        -115.8     180
ss_hot     5.4        7.4        -185.7     174
ff_cold    5.4        7.4        -72.3      175
========== ========== ========== ========== ============

At the ends of the calibration's band the chain still divides over the
whole sweep, 5.4 to 7.4 GHz, at ss_hot with 0.85 of the tt swing (margin
-160.7 mV, run divlow_ss4) and at ff_cold with 1.15 and 0.85 of it
(-88.2 and -77.0 mV, runs divhigh_ff4 and divlow_ff4).

The supply power of each block at tt, from a source deck of the chain at
6.4 GHz with a supply of its own for each block (build/h_div/hand/pw.sp,
schematic), is listed below. The previous div2q drew 11.4 mW with its
dummy inside, and the two cml_div2 2.9 and 3.3 mW.

============== ========
Block          mW
============== ========
div2q          6.26
cml_div2 (x2)  1.76
cml_load       1.78
============== ========
