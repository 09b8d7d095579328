Pump static charge offset
=========================

With ref and fb aligned at the detector, the detector, interpolator and
pump delivered a net charge of about -7.6 fC a reference period (spur
bench net_ua of -3.04 uA at tt). UP and DN reached the pump with equal
widths (474.8 ps and 473.4 ps at tap 0, tt), so the error was in the pump
unit. Its source pair was driven from the NAND output and its inverse, and
its sink pair from the same two nets in the other order. The two gates of
each pair therefore crossed about one gate delay apart and near mid-rail,
where at vctrl = vdd/2 neither switch of a pair conducts (the tail nodes
idle at 0.71 V and 0.42 V). Each crossing pulled the tail node towards a
rail, and the node was then recharged from vctrl, more on the sink side
than on the source side.

Each side of a unit now has its own driver of identical topology. A
NAND splits into an inverter path and a pass-gate path of about the same
delay, and a skewed output stage follows. The source pair driver has fast
falling edges and the sink pair driver fast rising edges, so the switch
being turned on always leads and every crossing is make-before-break.
Dummy switch gates give all four driver outputs the same load. Stronger
output inverters alone flipped the error to +2.8 uA in the pump-only
bench, which showed that the crossing level, not the edge rate, set it.

The spur bench gives these net currents before and after the change.

=========  ================  ===============
corner     before (uA)       after (uA)
=========  ================  ===============
tt         -3.04             +0.45
ss_hot     -3.67             +0.79
ff_cold    -2.48             +0.015
=========  ================  ===============

The limit of 0.3 uA is still missed at tt and ss_hot. The width of a
pair's current pulse now depends on the pass-gate path against the
inverter path, whose delays do not track over corners. Current mismatch at
vdd/2 adds about 0.3 uA at ss_hot (151.3 uA against 150.9 uA) over the
470 ps overlap, which a shorter detector reset would reduce.
