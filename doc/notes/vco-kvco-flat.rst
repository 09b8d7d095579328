.. ----------------------------------------------------------------------
.. vco-kvco-flat.rst  Kvco spread of the held VCO over the corners
.. ----------------------------------------------------------------------

vco: Kvco held flat over the corners
====================================

1. Design
---------

The varactor keeps its three segments of sg13_lv_nmos in inversion mode
with 1 um fingers, each AC coupled to the tank through cap_cmim and biased
through rppd. Segment A is now longer at the same gate area, and segment
C takes its gate bias from a lower tap of the ladder. The table below
lists the segments as they stand.

========= ============== =========== =======================================
Segment   Device (each)  Gate bias   Role
========= ============== =========== =======================================
A         18u / 0.4u     vdd         upper end, centre lifted by the halo
B         90u / 0.18u    vdd/2       lower end, unchanged
C         20u / 0.18u    0.775 vdd   fills the dip below vpark
========= ============== =========== =======================================

Segment A was 24u / 0.3u and segment C sat at 0.8 vdd. The ladder's two
upper resistors are now 13.5 and 16.5 kohm in place of 12 and 18 kohm,
so the vdd/2 tap and the 20 uA string stay as they were.

2. Cause of the spread
----------------------

The row vco_kvco_flat compares Kvco at vpark - 0.25 V and vpark + 0.25 V
with Kvco at vpark in the band nearest 6.4 GHz, with the tail held at its
calibration. The centre of each segment sits a threshold below its gate
bias, so it moves with the whole of vdd, while the three Kvco points move
with vdd/2. At ss_hot (1.14 V) the high point therefore lies furthest
above segment A's centre and the low point furthest below segment C's,
and Kvco peaks at vpark. At ff_cold (1.26 V) the same shift turns the
peak into a shallow dip. A change that lifts both ends against the middle
at ss_hot lifts them above it at ff_cold, so each change was sized to
balance ss_hot against ff_cold.

The longer channel of segment A lowers its threshold through the halo
doping and moves its slope from vpark towards vpark + 0.25 V. The lower
tap of segment C moves its slope from vpark towards vpark - 0.25 V.

3. Attempts
-----------

Each change was first screened with the bench's own held sweep of the
centre band (seven vtune points around the three Kvco points), run with
the tail held at the calibration of the unchanged design (decks of
2026-12-22 in build/explore, schematic). These decks give the unchanged
design's figures to within 0.15 point of the bench. The table below gives
Kvco at vpark - 0.25 V and vpark + 0.25 V against Kvco at vpark, in
percent.

=================================== ================ ================ ================
Change against the unchanged design ss_hot           tt               ff_cold
=================================== ================ ================ ================
none                                -10.8 / -20.0    -8.4 / -14.8     +3.9 / -5.1
A 29u / 0.3u (20% wider)            -22.5 / -19.1
A 18u / 0.4u                        -14.2 / -10.1    -11.2 / -4.1     +3.3 / +8.1
A 20u / 0.4u                        -20.1 / -8.6
A 14u / 0.5u                        -15.4 / -9.2
B 72u (20% narrower)                -14.8 / -22.1
C 10u (half)                        -11.4 / -12.8
A 18u / 0.4u, B 104u                -11.6 / -7.3
A 18u / 0.4u, B 104u, C 10u         -12.5 / +0.5                      +15.1 / +29.5
A 18u / 0.4u, B 100u, C 15u         -12.7 / -4.6                      +9.8 / +19.0
A 18u / 0.4u, C at 0.75 vdd         -3.6 / -3.4      -0.9 / +2.1      +14.0 / +12.0
A 18u / 0.4u, C at 0.775 vdd        -8.9 / -7.0      -6.3 / -1.6      +8.5 / +9.4
=================================== ================ ================ ================

A wider segment A raises Kvco at vpark more than at vpark + 0.25 V. A
narrower segment C flattens ss_hot but opens a dip at vpark at ff_cold,
and a wider segment B lowers the band frequency by 0.6% at ss_hot. The
longer segment A was taken first and run on the vco bench at every corner
(section 4), and the lower tap of segment C was added to it.

4. Results
----------

The vco bench was run on the schematic with div2q extracted, once at each
corner for the unchanged design, for segment A at 18u / 0.4u alone, and
for the design of section 1, all on 2026-12-22. The table below gives the
Kvco spread of each run and its Kvco at the three points. The run folders
are under build/runs.

========= ================ ==================== ============ ==============
Corner    Design           Kvco (MHz/V)         Spread (%)   Run
========= ================ ==================== ============ ==============
ss_hot    unchanged        447.0, 501.3, 401.0  -20.02       base_ss
ss_hot    A 18u / 0.4u     447.5, 515.4, 454.8  -13.17       a2_ss
ss_hot    section 1        457.8, 498.6, 454.9  -8.76        e2_ss
tt        unchanged        467.6, 510.4, 434.6  -14.85       base_tt
tt        A 18u / 0.4u     467.6, 520.5, 486.8  -10.17       a2_tt
tt        section 1        478.6, 507.0, 486.6  -5.62        e2_tt
ff_cold   unchanged        464.9, 447.4, 424.2  -5.19        base_ff
ff_cold   A 18u / 0.4u     463.6, 450.0, 474.5  +5.47        a2_ff
ff_cold   section 1        478.8, 443.2, 473.7  +8.04        e2_ff
========= ================ ==================== ============ ==============

The other rows of the vco bench stay met. The table below gives each
as before / after, from the unchanged design and the design of section 1
(runs base and e2 of the table above).

=================== ======= =================== =================== ===================
Row                 Unit    ss_hot              tt                  ff_cold
=================== ======= =================== =================== ===================
vco_low             GHz     5.7075 / 5.7072     5.8092 / 5.8084     5.8942 / 5.8927
vco_high            GHz     6.8028 / 6.8157     6.8704 / 6.8828     6.9074 / 6.9196
vco_overlap         %       38.36 / 40.29       50.76 / 52.15       59.79 / 61.01
vco_swing           %       -11.48 / -11.60     -1.21 / -1.26       +8.89 / +8.78
device_voltage      V       1.3875 / 1.3883     1.4692 / 1.4689     1.5812 / 1.5784
=================== ======= =================== =================== ===================

The band nearest 6.4 GHz keeps its frequency at vpark, as the
calibration leaves it, to within 0.012%, so the divider and the loop's
lock points stay where they were. The table below gives it.

========= ====== ============= ============= =========
Corner    Band   Before (GHz)  After (GHz)   Change
========= ====== ============= ============= =========
ss_hot    5      6.36598       6.36570       -0.004%
tt        5      6.44017       6.43945       -0.011%
ff_cold   4      6.38243       6.38211       -0.005%
========= ====== ============= ============= =========

5. Open points
--------------

The loop benches and the model were not run again. Kvco at the lock
points moves with the new curve, most at the upper end, where it rises by
12 to 13% at vpark + 0.25 V at every corner. The crossings (ss -40 C
1.14 V and ff 105 C 1.14 V, where the unchanged design gave -49% and
+47%) were not run again either.
