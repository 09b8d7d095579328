.. ----------------------------------------------------------------------
.. loop-static-error.rst  Static phase error of the settling loop
.. ----------------------------------------------------------------------

Static phase error of the settling loop
=======================================

The settling run at tt pulls in from a 245 ps start error within about
0.1 us, undershoots to about -54 ps, and then holds near -48 ps instead
of returning to zero (27.5 ps at ss_hot and 45.7 ps at ff_cold at the end
of the 0.5 us run). A static error of -48 ps means that the detector,
interpolator and pump deliver about 7 fC a period of net UP charge when
ref and fb arrive together at the lock point, where vctrl sits at 0.535 V.
The spur bench, which holds vctrl at vdd/2 with ref and fb from matched
kit buffers, shows only +0.45 uA (about 1.1 fC a period), so most of the
offset comes from what differs between the two cases: the control voltage,
and the edges at the detector's two clock inputs (ref from refbuf, fb from
a kit buffer in the settling run and from tspc_div2 in the IP).

This is not fixed yet. The next runs are the pump's net charge at
vctrl = 0.535 V, and the detector's clock-to-output skew with the real
edges of both inputs.
