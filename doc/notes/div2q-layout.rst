Drawing div2q
=============

div2q is drawn by layout/div2q.tcl from the kit's Magic device generators
and placed and wired by the script alone. Each differential pair is one
multi-finger device whose even strips are the shared source; every group
of two fingers drains into the odd strip between them, and the groups
follow A B B A, so the clock pair (eight groups), the data pairs and the
hold pairs are common-centroid. The Q latch is the mirror image of the I
latch about the block's centre line. The faults met on the way are listed
below with their causes and fixes.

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

LVS refused the schematic while it held the estimated wire capacitors CW1
to CW8, which cannot be drawn. They were removed; the extracted netlist
carries the wiring now.

Extraction took the divider's margin at ss_hot
----------------------------------------------

With the first drawing, the divider bench at ss_hot (signoff sim divider,
2026-12-21, extracted layout) found that the first cml_div2 no longer
divided under the VCO: div2q's differential output amplitude had fallen
from 0.287 V on the schematic to 0.211 V. Removing groups of extracted
capacitors from that netlist, one group a run, showed where it went: the
output nets' capacitance to the latch tails (11.5 fF from each output to
its data tail, 9 fF to its hold tail) cost most, then the outputs'
coupling to each other (6.9 fF between i_p and i_n), then their
capacitance to vss. The tails came from the generator's full-height Metal2
on every source and drain strip beside the Metal1, and the output coupling
from the two output trunks run 0.6 um apart.

Fix: the strips carry Metal1 only and the buses that join them are on
Metal2 with a via on each strip of their net, and the trunks are 1.4 um
apart. The tail couplings fell to 5.3 fF and 4.4 fF and the output pair's
to 3.4 fF, and at ss_hot the output amplitude came back to 0.279 V and the
whole chain divides under the VCO again (signoff sim divider, 2026-12-21,
extracted layout).

The divider's high end at ss_hot
--------------------------------

Even so, the divider bench at ss_hot finds the chain's high end at
6.65 GHz on the extracted div2q, against 6.9 GHz on the schematic with its
estimated 8 fF a side (signoff sim divider at ss_hot, 2026-12-21). The
first cml_div2 stops dividing at 6.78 GHz, where div2q's I output swings
about 0.19 V, and near that edge it starts late: at 6.9 GHz its output
settled to the right period only after about 12 ns. At 6.65 GHz the second
cml_div2 also settled after the bench's first 6 ns, so the bench now
judges every stage after 8 ns.

A second attempt raised div2q's loads from 240 to 260 ohm in the
extracted netlist. I at 6.9 GHz rose from 0.19 to 0.31 V, but div2q itself
then stopped following the clock there (I periods of 330 and 400 ps in
turn against 290 ps), so the loads stay at 240 ohm. The row stays open in
signoff/pending; a more sensitive clock input in cml_div2 is the next
step.
