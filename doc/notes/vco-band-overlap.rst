.. ----------------------------------------------------------------------
.. vco-band-overlap.rst  Band overlap between the vwin flags
.. ----------------------------------------------------------------------

vco: band overlap between the vwin flags
========================================

1. Fault
--------

The loop holds lock only between the vwin flags, 0.35 V and vdd - 0.35 V.
Lock is declared only with neither flag raised, a flag that persists for a
window after lock steps the band, and the model clips its lock points to
the flags. The vco bench judged the band rows over vtune 0.30 V to
vdd - 0.30 V, 50 mV beyond each flag, and read 40.43% of overlap at
ss_hot (clean-clone CI run of 642fcf3). Judged between the flags, the same
VCO gave 26.95% at ss_hot against the 33.34% of vco_overlap (vco bench at
ss_hot, 2026-12-23, schematic, div2q extracted). The table below gives
each pair of that run.

========= ========================= ========================
Bands     Overlap before (%)        Overlap after (%)
========= ========================= ========================
0/1       27.0                      39.4
1/2       31.3                      39.1
2/3       28.8                      40.7
3/4       36.6                      40.0
4/5       30.3                      41.8
5/6       34.2                      41.3
6/7       31.6                      42.7
========= ========================= ========================

2. Cause
--------

At 1.14 V the range between the flags is 0.44 V wide, and Kvco is lowest
at ss_hot, so a band tuned 146 to 234 MHz there while the bank stepped
104 to 143 MHz between adjacent codes (the run of section 1). Counted in tank capacitance (1/f²
at a fixed vtune), every band spans 1.50 to 1.58 units over that range,
and the steps were 1.05 to 1.08 units where bit 0 rises, 1.00 to 1.02
where bit 1 rises and 0.96 where bit 2 rises. A third of a band is kept
only while a step stays under about two thirds of the span, so six of
the seven pairs missed.

A wider range between the flags was not taken. The flags sit at the
vwin rows' 0.35 V, and the clamps already hold only 0.13 V from the rails
(clamp_low, clamp_high). More varactor would raise Kvco, and with it the
bandwidth at ff_cold, which stood at 4.56 MHz against the window's 5 MHz.

3. Fix
------

The bank's step was cut to about 0.6 of a band at ss_hot. Each bit's
capacitors and switch were scaled together, so every branch keeps its Q:
bit 0 by 0.84 (two 103 fF capacitors in series, a 22.5 um switch), bit 1
by 0.86 (99 fF, 46.8 um) and bit 2 by 0.875 (197 fF, 94.5 um). The larger
factors on bits 1 and 2 make the steps equal in capacitance, 0.88 to 0.91
units at ss_hot. The fixed capacitance was left as it was, because the
switches' smaller off capacitance lifts band 7 by about 34 MHz and so
keeps the coverage centred between ss_hot's top and ff_cold's bottom
(vco bench at ss_hot before and after, 2026-12-23, schematic).

4. Runs
-------

The vco bench was run at each corner and at the three crossings of
`make crossings` on the netlists of commit 6f454c5 (signoff sim vco,
2026-12-23, schematic, div2q extracted). The clean-clone CI run of
caf01e2 gave the same figures at the three corners. The table below
gives the least overlap and the coverage between the flags.

================================ ============ ================== ==================
Point                            Overlap (%)  Lowest band (GHz)  Highest band (GHz)
================================ ============ ================== ==================
tt                               51.06        5.940              6.890
ss_hot                           39.11        5.841              6.822
ff_cold                          60.06        6.020              6.927
ss, -40 C, 1.14 V                46.73        5.833              6.836
ff, 105 C, 1.14 V                51.61        6.030              6.893
ss, 105 C, 1.26 V                47.62        5.821              6.835
================================ ============ ================== ==================

In the same runs Kvco stayed within -8.95% to +8.43% of its value at
vpark at the three corners, the calibrated swing within -10.49% to
+8.52% of 0.275 V, and the highest device voltage was 1.581 V, in
start-up at ff_cold. At the crossings the Kvco spread (-53.0% and
+50.5%) and the swing at ss, -40 C (-15.8%) are as before and stay
listed under crossings. The unchanged VCO was run with the new bench
only at ss_hot.

5. Loop
-------

The smaller step also narrows the search residual, so the model's lowest
and highest lock points sit +1.21% and -1.20% from the target at tt,
+1.35% and -1.28% at ss_hot, and +1.12% and -1.07% at ff_cold. Every lock
point now lies between the flags, the lowest at ss_hot at 0.369 V, where
before it was clipped to the flag. The model gives 3.05 to 4.50 MHz of
bandwidth and at most 0.96 dB of peaking over the three lock points of
every corner (model), lock_corners reads 6.78 ps at ss_hot (settling
run, schematic, div2q extracted), and the logic keeps band 4 at tt, 5 at
ss_hot and 3 at ff_cold (clean-clone CI run of caf01e2 on 2026-12-23). The settle bench took 9.6 to 10.6 minutes a
corner in that run, against 6.9 to 9.3 in the clean-clone CI run of
642fcf3. At ss_hot its preset now locks at 0.494 V with Kvco 460 MHz/V,
and the fitted loop needs 367 cycles to settle within 3 ps there. The
cycles of the earlier preset were not recorded, so how much of the rise
comes from the new lock point is not known.

The logic bench's corners in tests/cases/model_corners.json are still the
fits of the earlier bank. Fitted again on this bank, three logic cases
lose the situation that their setups build, so that refit stands in
signoff/pending (logic_corners_refit).
