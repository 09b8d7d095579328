.. ----------------------------------------------------------------------
.. divider-vco-drive.rst  Divider benches driven as by the VCO
.. ----------------------------------------------------------------------

Divider benches driven as by the VCO
====================================

1. Cause
--------

The divider bench drove div2q from two sine sources of 0.4 V a side
behind 200 ohm and judged only I and Q. The feedback cml_div2 stages were
in the deck as loads, but their outputs were not checked. At ss_hot the
VCO on the whole deck swings about 0.19 V a side, half the bench's drive,
and the first cml_div2 stops there, so divider_low, divider_high and
iq_phase passed while the loop had no feedback clock. The iq bench had
the same source.

2. Bench
--------

Both benches now drive div2q as the VCO does at the corner, and load it
with the whole chain of the top level (both cml_div2, the feedback
converter and tspc_div2 into an inverter for the detector input, the two
output converters and the top-level wire estimates). Every latch of both
CML dividers starts from a small offset.

The divider bench takes these steps in one run:

1. A short sweep of the VCO with div2q finds the band and vtune that give
   6.4 GHz at the corner.
2. The VCO with its coil drives the chain at that setting for 18 ns. The
   bench measures the tank swing a side and its common mode after 8 ns,
   checks that every stage divides down to fb, and takes the stacked-device
   margin of div2q from this run.
3. An AC run of the tank with the VCO core off gives its resistance at
   resonance. Half of it is the source resistance a side.
4. Two sine sources at the measured common mode drive the chain through
   that resistance. Their amplitude is scaled once at 6.4 GHz so that the
   loaded tank swing equals the VCO's.
5. The sources sweep from 6.4 GHz down and up in 0.25 GHz steps, to 5.4
   and 7.4 GHz, until a stage fails, and the edge is refined to half a
   step.

A stage divides when every output period after the settling time is
twice its input period (once for the converter) within 10% and its swing
exceeds 0.2 V peak to peak. divider_low and divider_high are the range in
which all six stages divide. If the VCO-driven chain fails at 6.4 GHz, the
range is empty and both figures read 6.4 GHz.

The sources drive no tank capacitance, so above 6.4 GHz the div2q input
capacitance lowers the swing a little more than the tuned tank would.
The range edges are therefore slightly pessimistic at the high end.

The divider bench took 10 to 13 minutes a corner on one core of a shared
machine (signoff sim runs of 2026-12-21), most of it in the 16 ns source
runs of about 50 s each.

The iq bench is one command run for each mismatch sample. It tunes the
VCO in the same way and lets it drive div2q, both CML dividers and both
output converters for 5 ns of settling and 20 cycles of 3.2 GHz. Ten
samples took 8 to 14 minutes a corner on one core.

3. Result on the previous design
--------------------------------

The divider bench at ss_hot on the schematic of the previous div2q and
cml_div2 (signoff sim divider at ss_hot, 2026-12-21, the run folder is
kept in build/dev/runs/divider_ss_hot_before) found band 4 at vtune
0.773 V, 6.391 GHz, 0.193 V a side around 1.138 V and a tank resistance of
158 ohm a side. The VCO-driven chain failed at the first cml_div2 (to
1.6 GHz), so both range figures read 6.4 GHz and divider_low and
divider_high failed. This is where the ten-cycle deck stops at ss_hot.
