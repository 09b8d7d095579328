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

Sink switch size
----------------

The settling loop at tt locks near vctrl = 0.535 V, not at vdd/2, so the
spur deck was rerun with the filter preset there, ref through refbuf and
fb from tspc_div2, aligned at the detector pins. The net current predicts
the static error of the closed loop as net times the reference period over
160 uA. The trial copies of the spur deck below (plain ngspice, tt,
2026-12-20, schematic, with the buffered detector and the inverter-chain
interpolator) vary only the pump.

====================================================  ========  ========  =========
pump                                                  vctrl     net (uA)  predicted
====================================================  ========  ========  =========
as before, sink switches 1u                           0.535 V   +0.662    -10.4 ps
source switches 2u instead of 4u                      0.535 V   +1.146    -17.9 ps
matched drivers, 2u source switches (set aside)       0.535 V   +0.944    -14.8 ps
sink switches 1.5u                                    0.535 V   +0.402    -6.3 ps
sink switches 2u (chosen)                             0.535 V   +0.108    -1.7 ps
sink switches 2.5u                                    0.535 V   -0.194    +3.0 ps
sink switches 2u                                      0.45 V    +0.103    -1.6 ps
sink switches 2u                                      0.65 V    -0.223    +3.5 ps
====================================================  ========  ========  =========

The net charge falls by about 0.57 uA per um of sink switch width, so
the offset left at the lock point is the channel charge that the source
switches leave in vctrl as they turn off, not the drivers' timing. A
driver of matched topology for both pairs (equal gate crossings within
0.5 ps at tt) made it worse with the narrower source switches it needed,
and its closed-loop run held -14 ps at tt (settle bench at tt, 2026-12-20),
against -10 ps with the old pump, so it was set aside. The sink switches,
their dummy gates on the source drivers and the replica's sink switch were
set to 2u. The dependence on vctrl (about -3 uA/V between 0.45 V and 0.65 V)
remains, so the offset is smallest near the middle of the range.

The steering clamps later added junction capacitance to both tail nodes and
moved the net current at tt to +0.75 uA. The same switches are now 3.4u,
which restores the balance at tt (Pump vctrl clamps, section 3).
