Spur bench impedance run
========================

The spur bench measures the filter impedance at the reference rate with a
one-point AC run on a separate copy of the filter. ngspice still solves an
operating point of the whole deck for it, and there vctrl has no DC path
but the leakage of the off pump switches, because the initial conditions
apply only to the transient.

With the steering clamps in the pump, that operating point no longer
converged at ff_cold when the AC run followed the transient. Gmin and
source stepping both failed ("trouble with node xbias.vn"), the bench
stopped and gave neither net_ua nor spur_dbc. A nodeset on vctrl, vtune
and the filter zero at vpark did not help. The same AC run converges from
a fresh start, so the bench now runs it before the transient. The AC
result depends only on the filter copy, and the transient sets its own
operating point from the initial conditions. At tt the net current moved
by 0.01 nA and the spur not at all, but the worst of the eight mismatch
samples moved from -89.8 dBc to -90.3 dBc (signoff sim spur at tt, both
orders, 2026-12-21, schematic). At ff_cold the bench now gives z400_ohm = 161.9, net_ua = -0.426
and spur_dbc = -95.7 (signoff sim spur at ff_cold with no mismatch
samples, 2026-12-21, schematic).
