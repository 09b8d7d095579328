Drawing div2q
=============

div2q is drawn by layout/div2q.tcl from the kit's Magic device generators
and placed and wired by the script alone. Each latch stands on its own tail
device, with the clock pair above it, the data pair towards the middle of
the block, the hold pair outside and the two loads on top. The Q latch is
the mirror image of the I latch about the block's centre line. Each
differential pair is one multi-finger device whose even strips are the
shared source; every group of two fingers drains into the odd strip
between them, and the groups follow A B B A, so the clock, data and hold
pairs are common-centroid. The tank coupling caps and the clock-gate bias
resistors sit below the tails, and the bias mirror with its two caps
along the bottom edge.

Both outputs of a latch run up on Metal4 trunks between its data and hold
pairs and leave the block at the top edge, I and Q at mirrored pins. Each
data pair takes its gates from the other latch's trunks over a Metal5 link
and a Metal4 drop, and the four links are drawn 19.6 um long each, with the
same layers and via counts. The dummy clock input on Q is no longer part
of the block, so I and Q meet the same load inside it.

The drawn block gives the following figures (signoff run of div2q with
the layout built in a scratch folder, 2026-12-22, extracted layout).

==================================  ==============================
Figure                              Value
==================================  ==============================
Size                                51.2 um x 99.95 um
Area                                5117 um2
Wiring capacitance, i_p / i_n       23.94 fF / 24.04 fF
Wiring capacitance, q_p / q_n       23.88 fF / 23.97 fF
Wiring capacitance, ck_p / ck_n     27.01 fF / 27.54 fF
Wiring capacitance, tank_p/tank_n   5.03 fF / 5.04 fF
Total wiring capacitance            379.5 fF
div2q alone divides up to           8.4 GHz or more, every corner
==================================  ==============================

The wiring capacitance of a net is the sum of every extracted capacitor on
it, to vss and to other nets. Each output carries about 6.4 fF to its
latch's data tail, 4.8 fF to its hold tail, 3.3 fF to its complement and
5.6 to 6.1 fF to vss. The 8.4 GHz is the top of the div2q bench's sweep.

The I/Q error at div2q was measured with the iq bench under mismatch on
this drawing (signoff sim iq at tt and at ss_hot, 2026-12-22, extracted
div2q, the other blocks as schematics). Only the samples that finished
within the bench's 5-minute limit gave a value, so neither figure is a
sign-off figure, and ff_cold was not run.

=========  ===========  ================  ==========================
Corner     Samples      Mean, sigma       Mean - 3 sigma, + 3 sigma
=========  ===========  ================  ==========================
tt         9 of 10      -0.08, 0.38 deg   -1.22 deg, 1.06 deg
ss_hot     6 of 10      -0.12, 0.71 deg   -2.25 deg, 2.02 deg
=========  ===========  ================  ==========================

The first drawing, with the dummy clock input on Q inside the block, gave
2.64 deg at tt and 2.82 deg at ss_hot with each Q output carrying about
4 fF more wiring than I (CI run of 5470502).

The faults met on the way are listed below with their causes and fixes.

Gate contacts of split pairs
----------------------------

The generator joins no gates unless all of them are joined, and its gate
contacts with vias (the default) are too close together for Metal1 and too
small for Metal2 once they are left unjoined: a lone four-finger device
gave 36 Metal1 spacing and 24 Metal2 area errors in Magic's own check.
Fix: the devices are generated without gate vias, and the script grows
each gate pad on Metal1 to the area rule and adds a via and a Metal2 pad
only on the fingers of the device that the row serves. The A gates are
joined along the top row and the B gates along the bottom row on Metal3.

Guard rings under the gate pads
-------------------------------

With the generator's guard ring, whose top and bottom Metal1 stay even with
their contacts turned off, the grown gate pads would have touched the ring
and tied the gates to vss. Fix: the devices are generated without a ring,
and the script draws a substrate or well tap strip beside each device
instead.

Resistors missing from the GDS
------------------------------

The first extraction found no rppd at all. Magic writes rppd without its
EXTBlock layer (111/0), and a GDS read back without it holds no resistor.
Fix: layout/extblock.py adds EXTBlock over each resistor body and its poly
heads, grown by 0.18 um as Magic's own output rule would draw it. The
kit's DRC passed with it.

Vias over the generators' own contacts
--------------------------------------

Vias painted at the top level over a resistor terminal or a source strip
that already carried the generator's via gave "can't abut or partially
overlap between subcells". Fix: the resistor terminals are reached on
Metal2 beyond their own via, and the transistors are generated without
vias on their strips.

Ideal wire loads
----------------

LVS refuses a schematic that holds the estimated wire capacitors (CW1 to
CW12 in the present netlist), which cannot be drawn. They were removed
once the drawing matched; the extracted netlist carries the wiring.

Output coupling to the latch tails
----------------------------------

The first drawing lost most of div2q's output swing at ss_hot after
extraction (0.287 V on the schematic, 0.211 V extracted; signoff sim
divider at ss_hot, 2026-12-21). The outputs had 11.5 fF to their data tail
and 9 fF to their hold tail from the generator's full-height Metal2 on
every source and drain strip, and 6.9 fF to each other from trunks run
0.6 um apart. Fix: the strips carry Metal1 only, the buses that join them
are on Metal2 with a via on each strip of their net, and the trunks are
1.4 um apart. The present drawing keeps all three.

Tail fingers off the grid
-------------------------

The schematic's tail is 16 fingers of 15.625 um. Drawn that way, Magic's
check found 256 Metal1 spacing errors along the tails' gate pads. The
generator rounds the finger to 15.63 um, so the pads grown by the script,
placed from the nominal width, sat 5 nm off the device's own. Fix: each
tail is drawn as 20 fingers of 12.5 um, the same 250 um at the same
length, which LVS merges back into one device.

Vias beside the small MIM caps
------------------------------

With the vb cap placed 1 um from the via stack that reaches its top plate,
Magic's check reported MIM.i (Via4 on the bottom plate) and the TopVia1 to
MIM spacing of 1.17 um, and the via's Metal5 would have tied vb to the
plate, which is vss. Fix: both bias caps were moved out so that each via
stands at least 1.7 um from the MIM edge and clear of the bottom plate's
Metal5.
