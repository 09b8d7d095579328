Settle bench over its time limit
================================

The clean-clone CI run of bce3a7e stopped the settle bench at its
30-minute limit at tt and ff_cold, and the model bench at its 10-minute
limit at ff_cold. In the run of 82c1e05 before it, settle took 27.0,
22.3 and 29.2 minutes (tt, ss_hot, ff_cold) and model 8.0 to 8.5.

Cause. The model fit added to both benches ran in series before the long
runs. In the settle folder of the 82c1e05 run at tt, the band deck took
about 50 s, the sweep of the chosen band 50 s, the pump and filter runs
10 s, the lock run for the taps and net current 2.7 minutes, the start run
24 s, and the settling run itself 1306 s for 41,826 time points
(179,267 iterations, 88% of it in device evaluation; 1412 s at ff_cold).
In the model folder at ff_cold the lock run took 3 minutes and the noise
decks 3 minutes, one after the other, and the three logic runs followed
one by one.

Fix. Nothing in a run was shortened and no figure moved. The settle bench
starts the lock run in its own ngspice process beside the pump and filter
runs, the start run and the settling run, and reads its taps only for the
model comparison at the end. The model bench runs the noise decks, which
need no fitted figure, from the start beside the fit, runs the lock run
beside the pump, filter and park runs, and runs its three logic entries at
once. Alone at ff_cold the model bench took 4.1 minutes and the settle
bench 20.7, with the same figures as before (signoff sim model and settle
at ff_cold, 2026-12-21, schematic).

That was not enough. In the clean-clone CI run of 67f4a81 the model bench
took 6.5 to 6.7 minutes, but settle took 27.4, 22.6 and 29.6 minutes, and
the settling run alone 1471, 1161 and 1558 s. Eight copies of the same
deck run at once each took 1.42 times as long as four copies at once
(310 s against 219 s for 60 cycles at tt), so a full machine slows every
run by about as much, and CI keeps all eight cores busy while settle runs.

Second fix. The start run now holds vtune where the stand-in's frequency
error is zero, so its edges do not depend on the lock point, and it runs
beside the VCO runs that find the lock point. The band frequencies come
from four decks of two bands at once, and the tuning curve from two decks
at once. The start run saves its last node voltages, which seed the
settling run's operating point as .nodeset lines: without them the
operating point needed gmin stepping, which failed, and then source
stepping, about 3,500 iterations.

Result. In the clean-clone CI run of ee96853 the settle bench took 22.9,
19.1 and 24.4 minutes (tt, ss_hot, ff_cold), the VCO runs and the start
run about 1.5 minutes of that, and the whole run 2886 s. The seeded
operating point leaves the detector in another start state, so the lock
error moved from 2.98, 9.26 and 6.86 ps to 3.04, 8.37 and 6.72 ps.

Tried and not kept. The settling run was repeated for its first 60
reference cycles at tt (0.15 us, the deck of the 82c1e05 run, one ngspice
process each, four at once):

==========================  ========  ============  =====================
options                     seconds   iterations    largest change of a
                                                    cycle's phase error
                                                    against trtol=1
==========================  ========  ============  =====================
trap, trtol 1               399       72,587        (reference)
trap, trtol 7 (as used)     219       36,249        14.3 ps first cycle,
                                                    3.7 ps after it
gear, maxord 2              284       50,395        4.1 ps
trap, max step 250 ps       218       36,297        19.5 ps first cycle
==========================  ========  ============  =====================

trtol 14 and 25 cut the iterations by 27% and 45% (176 s and 133 s, run
beside two benches) but moved the phase error by up to 12.6 ps and
19.3 ps against trtol 7, more than the lock limit's margin, so the
default stays. Gear is slower. The 50 ps maximum step does not bind: the
detector and the interpolator's taps set the steps, about 110 accepted
points a reference cycle. After the first cycle the run with the default
trtol differs from the trtol 1 run by at most 3.7 ps; the lock error is
read at the end of the run, where the two differ by 0.01 ps at cycle 60.
