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

Cause. The explanation first given here, 7.3 ps of static error from
the pump's net current and the Kvco change, compared a net current read
at vpark with one read at the lock point, and it does not hold. Reruns of
the four landed steps (note "Loop: rise of lock_corners at ss_hot over
four landed steps") show about 4 ps of real rise, because the lock point
moved to 0.623 V where the net current is larger, and the rest as solver
error of the settling run at ngspice's default truncation tolerance,
read before the run has settled.

Fix. Not made. That note gives the design fix (the pump's net current at
the lock point) and the bench fix (the settling run at a tighter
tolerance, with its length counted with the net current). The row stands
in signoff/pending until then.
