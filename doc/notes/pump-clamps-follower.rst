Pump vctrl clamps, linear follower
==================================

This was the second attempt at the clamps, sized but not fitted. The
present clamps are described in Pump vctrl clamps.

A wide source follower from vdd, with its gate at 0.25 V plus its own Vgs
at 160 uA from a replica diode, would be a clamp with one pole at vctrl.
It cannot also stay off inside the range. With its gate fixed, the
follower current falls by at most one decade for every 60 mV (27 C) to
75 mV (105 C) that vctrl rises, and it needs more than four decades
between 0.25 V and any level where it must not disturb the pump.

A DC sweep of an 80 um follower against a 10 um replica diode fed by
20 uA, with the kit models at the three corners (2026-12-20, schematic),
gives these currents once scaled to 160 uA at vctrl = 0.25 V.

=========  ============  ============  ============
corner     0.30 V (uA)   0.35 V (uA)   0.45 V (uA)
=========  ============  ============  ============
tt         46.8          10.5          0.42
ss_hot     51.6          13.6          0.78
ff_cold    42.1          7.4           0.17
=========  ============  ============  ============

At 0.3 V the follower would add about 50 uA to the pump bench current and
fail pump_match, and at 0.35 V it leaks three decades more than the 10 nA
that a static charge offset allows. Steering the pump's own current
instead, as above, removes the leakage but not the slope.
