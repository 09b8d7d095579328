.. ----------------------------------------------------------------------
.. div2q-iq-ss-hot.rst  div2q I/Q phase under the VCO's drive at ss_hot
.. ----------------------------------------------------------------------

div2q I/Q phase under the VCO's drive at ss_hot
===============================================

1. Cause
--------

With div2q driven by the VCO, the iq bench misses iq_phase at ss_hot.
The former source gave 0.4 V a side at every corner. The VCO gives
0.18 V a side at ss_hot and 0.35 V at ff_cold, so at ss_hot only about
0.13 V a side reaches the clock gates and the tails steer weakly. A latch
offset then moves the I and Q edges further.

Offsets of 2 mV were placed in series with single gates of div2q in a
deck of the VCO at ss_hot (band 5, vtune 0.627 V) driving div2q, both CML
dividers and both output converters (ngspice runs of 2026-12-21 on the
schematic, decks ref, ref_o, ck_o, h_o, old, old_o, c, c_o, cd and cd_o
in build/dev of the working tree). The shift of Q against I is listed below.

============================== ============= =============
Offset on                      150 fF caps   290 fF caps
============================== ============= =============
slave data device (XM9)        0.57 deg      0.43 deg
slave hold device (XM11)                     0.30 deg
slave clock device (XM7)                     0.07 deg
============================== ============= =============

With 430 fF caps the data device figure falls only to 0.39 degrees, and
300 ohm loads instead of 240 ohm on top of them leave it unchanged, which
points to a latch current that is not fully steered. The data and hold pairs set the spread, and
the clock devices add little.

Larger latch pairs do not help with this clock. With data pairs of 64u and
hold pairs of 48u (decks L, L_o and L_690), the same 2 mV offset moved Q by
1.38 degrees, the systematic error rose to 0.67 degrees, and div2q stopped
dividing at 6.9 GHz with the divider bench's source at ss_hot. The stronger
hold pair is probably harder to steer with a 0.13 V clock.

2. Results
----------

The iq bench figures below come from signoff sim runs of 2026-12-21 on
the schematic with the 290 fF caps, 10 mismatch samples at each corner
(iq_tt, iq_ss, iq_ff under build/signoff/).

========== ========= ======== ===========
Corner     Mean      Sigma    3 sigma
========== ========= ======== ===========
tt         0.17      0.72     2.33
ss_hot     0.00      1.00     -3.00
ff_cold    0.32      0.65     2.29
========== ========= ======== ===========

3. Open points
--------------

iq_phase is missed at ss_hot, and the 1.75 degree target of the first-loop
review is missed at ss_hot and ff_cold. The data and hold pairs would need
about three times their area to reach the target at ss_hot if their
offsets alone counted, and larger pairs make div2q slower and harder to
steer, as shown above. More clock at ss_hot is the better lever. The VCO tail cannot simply grow,
because ff_cold is 0.02 V from the stress limit, so a share of the tail
from a current that grows with temperature is next.
