cml_div2 with a real tail
=========================

1. Design
---------

Each latch of cml_div2 now takes its current from an NMOS tail mirrored
from nbias (0.65 mA at tt), under a clock pair that steers it between the
data and hold pairs. The clock pair's gates are AC coupled from the
previous stage and biased from a replica of a clock device at half the
tail current, which sits on a triode device from vdd, as in div2q. The
same clock input, with a device standing in for each latch pair, forms
cml_load, the dummy load on div2q's Q outputs.

The devices are listed below.

================== ====================== =================================
Device             Size                   Reason
================== ====================== =================================
XMT1, XMT2 (tail)  60u / 0.13u            0.65 mA at tt
XM1, 2, 7, 8       24u / 0.13u            clock pairs
XM3, 4, 9, 10      15u / 0.13u            data pairs
XM5, 6, 11, 12     10u / 0.13u            0.67 of the data pairs
XRL1 to XRL4       2 x 7 um, 910 ohm      hold loop gain above 1 at ss_hot
XCK1, XCK2         12 x 12 um, 220 fF     large against the clock gates
================== ====================== =================================

2. The clock stays AC coupled
-----------------------------

The first cml_div2 takes its clock from div2q's I outputs, whose common
mode lies 0.2 to 0.25 V below vdd. DC coupled, the clock pair's common
source would then sit one clock-device Vgs below that, near 0.45 V at
ss_hot, which is above the data pair's common source at the clock peak,
so the clock pair would be in triode whenever it conducts. The coupling
capacitors were kept and made large against the clock gates instead.

3. First cut
------------

The first cut had 48u clock devices, 11u hold pairs behind 600 ohm and
73 fF coupling capacitors. Driven by the new div2q at tt (source deck of
div2q with the tt drive at 6.4 GHz, build/h_div/hand, schematic), its
latches decayed from their preset to the metastable point within 2 ns.
Only 0.055 V a side reached its clock gates, and the clock devices still
carried 0.1 mA of the 0.7 mA tail at the clock trough, so each latch
tracked and held at once.

Narrower clock devices (24u) with 150 fF to 220 fF coupling raised the
clock at the gates and the stage divided at tt. At ss_hot, 7.2 GHz into
div2q, the second cml_div2 still failed with 8u hold pairs behind 780 ohm,
and divided with 10u hold pairs, 15u data pairs and 910 ohm loads (source
decks at ss_hot, 2026-12-21, schematic). That sizing is the one above.
