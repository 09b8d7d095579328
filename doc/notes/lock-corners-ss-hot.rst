.. ----------------------------------------------------------------------
.. lock-corners-ss-hot.rst  Settled phase error at ss_hot
.. ----------------------------------------------------------------------

Loop: lock_corners missed at ss_hot after the varactor change
=============================================================

The settle bench reads the peak detector phase error over the last ten
reference cycles of its settling run. With the flatter varactor (note "vco:
Kvco held flat over the corners") it gave 11.5 ps at ss_hot against the
10 ps limit, where the design before gave 8.26 ps (settle bench on the
schematic, the clean-clone CI runs of f545e89 and 09b6a06). tt and ff_cold
stay at 2.92 and 1.40 ps.

Cause. The run ends near -8.5 ps with a wander of about 2 ps from cycle to
cycle, and the last cycle read -11.5 ps. About -7.3 ps of the end error is
static: the pump's net current at ss_hot (0.394 uA against 134.4 uA over
the 2.5 ns period, row static_offset) must be balanced by a phase error.
Kvco at the ss_hot lock point rose from 483 to 496 MHz/V with the new
curve, which changed the settling path and the wander at the end of the
run. The row sat within 1.7 ps of its limit before the change.

Fix. Not made yet. The static offset's shorter detector reset (lock
detector step) removes most of the end error, and the taps held by the
delay-locked line (delay-locked interpolator step) set the interpolator's
packets at 625 ps in place of about 765 ps at ss_hot, which shapes the
wander. The row stands in signoff/pending until then.
