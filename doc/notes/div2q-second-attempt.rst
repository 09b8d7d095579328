div2q: second attempt on I/Q phase and input range
==================================================

1. Cause
--------

The first cut missed the I/Q row under mismatch (3 sigma of 3.31 degrees at
tt) and the low end of the input range at ss_hot (6.1 GHz). Its clock
coupling capacitors (73 fF) brought only about a third of the tank swing to
the clock gates, so the tails never steered fully and each latch sampled
an input that was still moving. A latch offset then moved the output edge
directly. With the small capacitors, a 2 mV gate offset on one slave data
device moved the Q edge by 0.39 degrees at ss_hot, and one on a hold device
by 0.27 degrees. With 150 fF these fall to 0.30 and 0.16 degrees.

The latch devices were at l=0.13u. The kit gives every device a length
mismatch of 2 nm whatever its width, which at l=0.13u is worth about
1.5 mV of threshold, so a wider device at that length gains little. Near
l=0.2u the halo implant makes the drain current nearly independent of
length, and the same 2 nm is worth under 0.4 mV at tt and ss_hot.

2. Changes
----------

The changed devices are listed below. The dummy clock input on Q and
cml_div2 are unchanged, so the dummy still matches the clock input of the
next divider.

========================= ===================== =====================
Device                    First cut             Second attempt
========================= ===================== =====================
XCK1, XCK2 (coupling)     7 x 7 um, 73 fF       10 x 10 um, 150 fF
XM1, XM2, XM7, XM8 (tail) 40u / 0.13u, 0.8 mA   48u / 0.13u, 0.96 mA
XM3, XM4, XM9, XM10       20u / 0.13u           44u / 0.2u
XM5, XM6, XM11, XM12      12u / 0.13u           32u / 0.2u
XRL1 to XRL4              4 x 3.6 um            8 x 7.2 um
========================= ===================== =====================

Longer latch devices at the old widths did not regenerate at ss_hot, so
the widths were raised until they did. The larger coupling capacitors gave
the largest single gain, and they reduced the I/Q sigma at ss_hot from
0.88 to 0.66 degrees on their own. The larger latch devices also lower the
self-oscillation frequency, which moves the low end of the range at ss_hot
below the bottom of the sweep.

3. Results
----------

The first cut gave the schematic figures below. Its iq run was made at tt
only.

========== ========= ========== ========= ===========
Corner     f_low_ghz f_high_ghz margin_mv iq 3 sigma
========== ========= ========== ========= ===========
tt         5.1       9.0        -133.5    3.31
ss_hot     6.1       7.8        -184.7
ff_cold    5.8       9.0        -68.5
========== ========= ========== ========= ===========

The second attempt gives the schematic figures below. The iq figures come
from 10 mismatch samples at each corner.

========== ========= ========== ========= =========== ======= ========
Corner     f_low_ghz f_high_ghz margin_mv iq 3 sigma  iq mean iq sigma
========== ========= ========== ========= =========== ======= ========
tt         4.4       8.6        -133.6    1.72        0.21    0.51
ss_hot     4.4       7.6        -181.9    -2.06       -0.09   0.66
ff_cold    4.4       9.0        -94.5     2.23        0.41    0.61
========== ========= ========== ========= =========== ======= ========

The first cut's runs are in build/signoff/h5.sim.divider and
build/signoff/h5.sim.iq. The second attempt's runs are in
build/signoff/h5b.sim.divider, build/signoff/h5b.sim.iq and
build/signoff/h5b.sim.probe. Each corner's divider and iq run is also kept
in build/dev/h5b (final_div_tt, final_iq_tt and likewise for ss_hot and
ff_cold). The lowest swept frequency is 4.4 GHz, so an
f_low of 4.4 GHz is the bottom of the sweep.

4. Open points
--------------

This is the second of three recorded attempts on the rows divider_low and
iq_phase. Both are met on the schematic after it.

The headroom margin is still negative at every corner, and worse than the
first cut at ff_cold. The worst devices are the hold-side tails (XM2, XM8)
at the clock peak of the 0.6 V tank swing, where a class AB tail carries
about three times its quiescent current and its drain falls below Vdsat. The data devices stay saturated
(10 to 76 mV at ss_hot). A tail that conducts in class AB from a large
clock will always reach triode at the peak, so this margin cannot reach
zero without a separate tail, which has no headroom at 1.14 V.

Power at tt rose from 8.0 to 9.9 mW against a budget of 7 mW, because of
the 20% larger tails and the higher peak current of the larger clock. The
feedback dividers draw 2.9 and 3.3 mW. The 40u tails of the first cut with
the new latch gave an ss_hot 3 sigma of -2.42 degrees, too close to the
limit for a schematic figure that extraction will still move, so the 48u
tails were kept.

The div2q load on each tank node rose from about 49 fF to 80 fF (small
signal at 6.4 GHz, tt). With a tank of about 1.2 pF a side this lowers the
VCO frequency by roughly 1.2%, so the VCO bands must be checked again.
