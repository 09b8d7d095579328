Pump vctrl clamps
=================

The first clamps were source followers on vctrl, with their gates driven
by a comparator against a resistor ladder (0.25 V and vdd - 0.25 V). They
held vctrl only at 0.15 V and 1.08 V. A comparator output cannot move more
than about one gate voltage beyond vctrl, so the follower had only about
0.5 V of drive and body effect, which is too little for 160 uA.

Each comparator now drives a gain stage with a rail-to-rail output, which
drives a common-source clamp device. Inside the range the clamp gate sits
at its own rail, so it adds no leakage to vctrl. A 1 pF compensation cap on
the comparator output made the clamp too slow. While the pump is on, vctrl
moves by its current times R1 (0.7 V) within about 3 ns (R1 times C2), so
vctrl fell to 0.05 V before the clamp acted.

Without compensation the clamp responds in time, but the loop relaxes
against the pump current through R1. At typical, vctrl swings between
0.16 V and 0.50 V at the low clamp and between 0.65 V and 1.06 V at the
high clamp. vtune behind R3 and C3 stays within 70 mV of the clamp
levels at every corner, so the varactors are protected, but vctrl itself
is not held within 0.25 V and vdd - 0.25 V. This is open.

Linear clamp not fitted
-----------------------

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
that a static charge offset allows. At 0.45 V, the lowest lock point over
corners, it still adds about 2 fC a reference period at ss_hot. A clamp
that holds 0.25 V and is off by 0.3 V needs gain between vctrl and the
clamp device, and a delay short enough for a 0.25 V/ns slew, which is the
comparator clamp above. Steering the pump's own DN (or UP) current to
dump below the clamp level, instead of adding a second current, cannot
drive vctrl past the level and is the next thing to try.
