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
once. The cut is about 3 minutes a corner on settle and about 4 on model.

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
