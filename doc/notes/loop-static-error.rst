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

Second attempt
--------------

Three causes were found and removed. The feedback stand-in of the
settling bench ended in a kit buf_1 with an edge near 75 ps, against
about 30 ps on ref_buf, and the detector's flip-flops clocked straight
from such unequal edges. The stand-in now ends in a copy of the
tspc_div2 output stage, that stage was made faster, and the detector
has its own inverter pair on each clock input (doc/notes/pfd-clock-inputs.rst).
The reset overlap fell from 470 ps to 280 ps at tt. The pump's sink
switches were then sized so that their channel charge cancels the
source switches' at the lock point (doc/notes/pump-static-offset.rst).
The run itself now lasts until the planned loop has settled
(doc/notes/settle-length.rst).

The settle bench at tt (schematic, 2026-12-20, each run 0.975 us from
about 102 ps, before the run was shortened to 0.78 us) gave these
figures.

=====================================================  ==============
blocks                                                 lock_error_ps
=====================================================  ==============
first detector, starved interpolator, first pump       23.7
first detector, inverter-chain interpolator            20.5
buffered detector, faster tspc_div2 output             10.0
as above, matched pump drivers (set aside)             14.0
as above, sink switches 2u (committed)                 2.6
=====================================================  ==============

The offset left follows the pump's charge split over vctrl, so the
corners that lock far from 0.535 V keep a larger error (lock_corners in
signoff/pending).
