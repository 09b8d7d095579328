.. ----------------------------------------------------------------------
.. lock-corners-rise.rst  Rise of lock_corners at ss_hot over four steps
.. ----------------------------------------------------------------------

Loop: rise of lock_corners at ss_hot over four landed steps
===========================================================

The settle bench closes the loop on the transistor detector, interpolator,
pump and filter with a phase-domain oscillator fitted to the corner's VCO,
and lock_corners is the peak phase error of the last ten reference cycles
of that run. At ss_hot the row read 5.25 ps at 8a3a653 (met), 8.26 ps at
09b6a06, 11.5 ps at f545e89 and 14.87 ps at f498cb5. The settle bench was
run again at ss_hot on each of the four commits (signoff sim settle,
schematic, one ngspice thread a run, 2026-12-22) and gave 5.249, 8.255,
11.500 and 14.872 ps, the figures of the earlier runs.

About 4 ps of the rise comes from the design, because the lock point moved
to where the pump's net current is larger. The rest is solver error of the
settling run at ngspice's default truncation tolerance (trtol), read at the
end of a run that has not settled.

Runs of the four steps
----------------------

The table below gives the end of each run. Errors are fb less ref_buf at
the detector pins, so a negative error means that fb leads. The net current
at the lock point is the settle bench's own lock run there. static_offset is
the spur bench's net current with vctrl at vpark (0.57 V).

=====================================  =============  =============  =============  =============
quantity                               8a3a653        09b6a06        f545e89        f498cb5
=====================================  =============  =============  =============  =============
lock_error_ps                          5.249          8.255          11.500         14.872
mean of the last 10 cycles (ps)        -3.43          -6.79          -9.02          -12.72
mean of the last 50 cycles (ps)        -3.98          -9.15          -8.63          -11.85
slope, last 50 cycles (ps/100 cycles)  +0.75          +0.97          +2.94          -3.88
cycle step, rms of last 50 (ps)        1.73           1.46           0.97           0.97
slow wander (ps) [1]                   0.42           2.03           1.83           2.23
band, vtune at lock                    5, 0.6961 V    5, 0.6243 V    5, 0.6227 V    5, 0.6227 V
Kvco at lock (MHz/V)                   526            483            496            496
tail gate hold (V)                     none [2]       0.5095         0.5128         0.5128 [3]
VCO amplitude at lock (mV) [4]         384            536            534            534
tap delays (ps) [5]                    662 to 2960    662 to 2960    662 to 2960    662 to 2961
pump current (uA)                      135.0          134.4          134.4          134.4
net current at the lock point (uA)     0.239          0.391          0.394          0.394
static_offset at vpark (uA) [6]        0.474          0.423          0.423          0.423
model cycles to 3 ps, run length       285, 0.745     348, 0.902     341, 0.885     341, 0.885
                                       us             us             us             us
start error, first pumped cycle (ps)   110.7, 103.1   110.7, 103.1   110.7, 103.1   110.7, 110.7
fitted R1 (kohm)                       4.61           3.97           3.97           3.97
bandwidth (MHz), peaking (dB) [7]      4.68, 0.50     3.47, 0.69     3.58, 0.67     3.58, 0.67
model at the run's end (ps) [7]        -7.49          -10.40         -10.45         -10.67
model settled, -net T/icp (ps)         -4.43          -7.27          -7.33          -7.33
model_error_pct                        6.40           9.31           9.19           9.39
bench minutes                          14.4           21.5           18.4           16.2
=====================================  =============  =============  =============  =============

[1] Standard deviation of 10-cycle means over the last 200 cycles, about a
quadratic fit.

[2] At 8a3a653 the VCO tail takes the shared nbias and has no amplitude loop.

[3] From the tuning table, the value of the chain calibration (0.5085 V
when band 5 is calibrated alone). 09b6a06 and f545e89 calibrate in the run.

[4] Half the peak-to-peak of tank_p less tank_n over the last 2 ns of the
bench's held sweep, interpolated to the lock point.

[5] Four taps of the open-loop line, 765, 764 and 769 ps apart, in every run.

[6] 8a3a653 from its release run, 09b6a06 and f545e89 from their
clean-clone CI runs (the README tables of those runs). No run of f498cb5
printed it, so its figure comes from the lock deck of its settle run rerun
with vctrl preset at 0.57 V, which is the spur bench's own deck. The same
rerun of the 8a3a653 deck gives 0.474 uA, its release figure.

[7] From each run's own filter sweep, pump current, taps and net current
through model/pll.py, without ngspice.

Bench minutes are signoff's wall time with at most four ngspice runs of
these benches at once, so a bench's short runs could wait for a slot.

The last 20 cycles of each run follow (ps, the last cycle at the bottom).

=====  ========  ========  ========  ========
cycle  8a3a653   09b6a06   f545e89   f498cb5
=====  ========  ========  ========  ========
-19    -6.97     -12.06    -7.16     -12.51
-18    -3.82     -11.67    -6.61     -11.03
-17    -4.43     -11.53    -7.86     -12.34
-16    -2.83     -11.18    -7.03     -11.04
-15    -3.15     -10.89    -7.67     -12.42
-14    -3.18     -10.44    -7.92     -11.14
-13    -2.42     -9.94     -7.40     -12.31
-12    -5.01     -9.48     -8.26     -11.13
-11    -5.45     -8.37     -8.28     -12.26
-10    -2.91     -7.74     -8.11     -12.82
-9     -2.58     -5.88     -8.66     -12.81
-8     -4.74     -5.19     -8.52     -11.32
-7     -3.49     -6.19     -8.43     -12.01
-6     -2.78     -8.03     -8.69     -12.28
-5     -2.32     -6.66     -8.59     -11.37
-4     -2.90     -6.46     -8.76     -12.20
-3     -2.31     -7.97     -8.51     -12.52
-2     -4.35     -5.03     -8.88     -12.98
-1     -3.56     -8.23     -9.66     -14.83
0      -5.25     -8.26     -11.50    -14.87
=====  ========  ========  ========  ========

Reruns of the settling deck
---------------------------

Each deck below is the settling deck of the bench run of that commit, run
again in plain ngspice with one change (2026-12-22, one thread, the same
seeds and operating-point seed, up to four runs at once). The rms step is
taken over the last 50 cycles, and the minutes are the wall time of the
ngspice run. At trtol=1 the first cycle lands at 99.3 ps in place of
110.7 ps, because the reference was aligned by the bench's start run at
the default tolerance. The bench would reject that start (100 ps at
least), so these runs are trials only.

=========  ===============================  ======  =========  ========  ======  =======
deck       change                           cycles  peak of    mean of   rms     minutes
                                                    last ten   last ten  step
=========  ===============================  ======  =========  ========  ======  =======
f498cb5    run to 2.0 us                    800     9.42       -7.16     1.61    30.6
f498cb5    trtol=1                          354     5.46       -5.43     0.03    28.7
f498cb5    trtol=1, run to 2.0 us           800     3.96       -3.85     0.05    69.2
f498cb5    trtol=3                          354     5.97       -5.37     0.71    23.3
f498cb5    trtol=2                          354     7.74       -7.15     0.21    25.9
f498cb5    trtol=1, 0.394 uA drawn          354     1.03       -0.83     0.15    31.9
f545e89    trtol=1                          354     5.46       -5.43     0.03    31.7
09b6a06    trtol=1                          361     5.43       -5.40     0.02    31.3
8a3a653    trtol=1                          298     1.37       -1.27     0.16    25.0
f498cb5    0.394 uA drawn from vctrl        354     4.32       -2.94     1.91    13.0
8a3a653    0.239 uA drawn from vctrl        298     2.49       +1.09     1.49    11.3
=========  ===============================  ======  =========  ========  ======  =======

The run of f498cb5 to 2.0 us repeats the bench run exactly to cycle 353
(14.872 ps), so the dip at the end is part of the trajectory and not an
effect of the stop time. From cycle 400 on its 50-cycle means stay
between -6.7 and -7.8 ps. At trtol=1 the same length repeats the shorter
trtol=1 run to cycle 353 and levels off near -3.85 ps, still moving by
0.4 ps per 100 cycles at cycle 800.

The lock deck of each settle run was also rerun with vctrl preset at other
points (plain ngspice, 2026-12-22, about three minutes each). The table
gives the pump's net current in uA.

==============  ==========  ==========
vctrl preset    8a3a653     f498cb5
==============  ==========  ==========
0.570 V         0.474       0.423
0.6227 V        0.443       0.394 [8]
0.6961 V        0.239 [8]   0.180
==============  ==========  ==========

[8] The bench's own lock run at its lock point.

Cause
-----

The VCO changes of 09b6a06 (the held tail and the fixed tank capacitor for
the real-tail div2q) made band 5 run 32 MHz faster at vpark at ss_hot
(6.3649 GHz against 6.3324 GHz), so the loop locks at 0.624 V in place of
0.696 V. The pump's net current rises steeply as vctrl falls through that
range, from 0.239 to 0.443 uA on the blocks of 8a3a653. The cut of R1 to
3.58 kohm in the same step lowered the net current at vpark from 0.474 to
0.423 uA (R1 is the only change to the spur deck's blocks), so
static_offset moved the other way and hid the change. The comparison of
0.474 uA at 8a3a653 with 0.394 uA at f545e89 set a current at vpark
against one at the lock point. At trtol=1 the decks read 1.37 ps at
8a3a653 and 5.46 ps at f498cb5, and this is the design's share of the
rise. With 0.394 uA drawn from vctrl by an ideal source the f498cb5 deck
reads 1.03 ps at trtol=1, so the net current at the lock point accounts
for that share.

The rest is solver error at the default trtol, which the bench uses. The
phase record then carries a cycle-to-cycle scatter of 1 to 1.7 ps rms, and
where the loop sits near -10 ps it also wanders slowly, with 10-cycle means
spread over 7 to 8 ps. The mean of the last ten cycles sits 1.4 to 7.3 ps
beyond that of the trtol=1 deck, and run to 2.0 us the default deck levels
off at -7.2 ps against -3.85 ps at trtol=1. At trtol=1 the scatter and the
wander are gone, and 09b6a06, f545e89 and f498cb5 read 5.43, 5.46 and
5.46 ps. The decks of f545e89 and f498cb5 hold the same loop and differ
only in the detector's D input (a tie cell against pump_en), which changes
the start state. At trtol=1 their last 20 cycles agree within 0.06 ps, yet
at the default they read 11.5 and 14.87 ps. The steps after 09b6a06 are
therefore different draws of the same solver error and not changes of the
loop.

The run is also short of settled at every step. Its length is counted on
the model without the net current, so it stops with about 3 ps of the
step's slow tail and part of the net current's response still present,
both on the side of the static error. The fitted model also overstates the
settled error, which is -3.85 ps at trtol=1 against -7.33 ps from the net
current over the pump current.

The hypotheses of the review come out as follows.

- The hold presets read early (TL-4) do not explain the rise. Between
  09b6a06 and f545e89 the hold moved from 0.5095 to 0.5128 V together
  with the varactor, the lock point by 1.6 mV and the net current by
  0.003 uA, about 0.06 ps. The settling run has no VCO on transistors,
  so the hold enters only through the tuning curve's terms.
- The band (TL-3) is band 5 in every run, the band the search keeps at
  ss_hot.
- The taps stay at 662 to 2961 ps in all four runs.
- Kvco moved from 526 to 483 and 496 MHz/V, which moves the fitted
  model's end by 0.3 ps between 09b6a06 and f498cb5.
- The detector idle while pump_en is low changes only the start state.
- A run too short to settle adds about 3 ps at every step, and the same
  amount at each.

Fix
---

At trtol=1 the f498cb5 deck meets the row (5.46 ps), so the bench's solver
error is what puts it over the limit. The design's share is the pump's net
current at the corner's lock point, 0.394 uA at 0.623 V at ss_hot.
static_offset should be read there as well as at vpark, because the two
moved in opposite directions at 09b6a06, and cutting the current at the
lock point (the shorter detector reset of the lock detector step) brings
the figure towards the 1.03 ps of the deck with the current drawn.

The bench needs a tighter truncation tolerance for the settling run, with
its start aligned at the same tolerance and its length counted with the
net current in the model. Only trtol=1 left no wander in these runs. It
took 90,400 time points for the f498cb5 deck against 37,246 at the
default, so the settling run would take about 35 minutes at ss_hot where it
took 14.5, over the settle bench's 30-minute limit. trtol=2 (67,668
points) read 7.74 ps and still drifted by 1.5 ps over its last 15 cycles,
and trtol=3 (58,032 points) read 5.97 ps, so an intermediate tolerance is
not yet a dependable fix. Neither fix has been made, so the row stays
missed at ss_hot. tt and ff_cold were not rerun.

Run with the checked presets
----------------------------

The clean-clone CI run of 642fcf3 (2026-12-23) took its band frequencies
and held tails from the regenerated tuning table, whose calibrations are
read once settled and whose band is the one the logic's search keeps. At
ss_hot the settle bench locked in band 5 at 0.6304 V with Kvco 502 MHz/V
and a net pump current of 0.379 uA, and read 8.645 ps, so lock_corners
was met at every corner (2.525 ps at tt, 1.419 ps at ff_cold) and the row
came off signoff/pending. Neither fix above was made, so the figure still
carries the solver error at the default tolerance and the 7 to 8 ps of
wander. The deck is deterministic, so a landing that leaves the settle
bench's inputs as they are reads the same figure, but any change to its
deck or presets can move it by several picoseconds. The wander of at
most 0.5 ps over the last ten cycles is a row of the delay-locked
interpolator step.
