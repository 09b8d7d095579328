.. ----------------------------------------------------------------------
.. bench-minutes.rst  Bench minutes by bench and corner
.. ----------------------------------------------------------------------

Bench minutes by bench and corner
=================================

1 Budget
--------

CI runs every bench of signoff/pll.toml and signoff/div2q.toml at the three
corners and .ci/run prints each bench's minutes at each corner and their
sum (scripts/bench_minutes.py). On this machine of eight cores div2q's
benches run eight at a time, and the IP's one for every four cores, two
at a time (section 6). The sum is held at 200 minutes, because a later
machine may have two cores and CI stops at 120 minutes. The steps towards
it are 260 at the end of the clock-path work, then 230, 215 and 200 after
the delay-locked interpolator, the loop-gain calibration and the lock
detector.

A bench run alone on its core is about 1.5 times faster than the same run
among eight (250.2 bench minutes with eight at a time against 168.2 on two
cores in the clean-clone reruns of c386120, Review of the built
specification, budgets). A sum S printed on this
machine therefore gives about S / 1.5 / 2 minutes of bench time on two
cores, plus about 10 minutes for the install, the logic build, the unit
tests, the layout and the fault runs' start-up. A sum of 260 gives about 97
minutes on two cores and a sum of 200 about 77, against CI's 120. The
factor was measured with eight benches at a time, so it does not carry
over to a sum printed at three at a time, and no run on two cores has been
made since.

2 Minutes by bench
------------------

The table below gives each bench's minutes in the release run of 8a3a653
(eight at a time, 326.9 minutes for the IP and 16.1 for div2q), in the
clean-clone CI run of 642fcf3 on 2026-12-23 (the IP's benches three at a
time, 193.6 minutes for the IP and 15.1 for div2q), the plan at the end of
the clock-path work, and the plan once the four next steps have landed.
Ranges are over the three corners. The release run's minutes of the short
deck benches were not printed one by one; their total is the run's sum
less the benches that were. The minutes of the run of 642fcf3 are sums of
the figures that .ci/run printed for each of a bench's folders, each
rounded to 0.1 minute, so the IP's rows add to 193.2 against the printed
193.6.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 14 14

   * - Bench
     - Release run of 8a3a653
     - CI run of 642fcf3
     - Clock path
     - After four steps
   * - settle
     - 62.8 (22.9, 16.5, 23.4)
     - 25.0 (6.9 to 9.3 a corner)
     - 60
     - 42 (14 a corner)
   * - cycles
     - 51 (15.0 to 19.1 a corner)
     - 22.3 (7.2 to 7.8 a corner)
     - 33 (11 a corner)
     - 21 (7 a corner)
   * - model
     - 18.6 (5.9 to 6.5 a corner)
     - 5.5 (1.8 to 1.9 a corner)
     - 16
     - 18 (6 a corner, gain counts added)
   * - vco
     - 30 (9.7 to 10.6 a corner)
     - 25.7 (8.3 to 8.8 a corner)
     - 21 (7 a corner)
     - 12 (4 a corner)
   * - divider
     - 32 (10.0 to 11.2 a corner)
     - 18.3 (5.7 to 6.4 a corner)
     - 18 (6 a corner)
     - 9 (3 a corner)
   * - iq
     - 54 (1.3 to 2.3 a sample, 30 samples)
     - 60.7 (1.7 to 2.4 a sample, 30 samples)
     - 33 (1.1 a sample, outputs added)
     - 21 (0.7 a sample)
   * - spur
     - 37 (3.6 to 3.7 a corner, 2.8 to 3.8 a sample, 8 samples)
     - 10.4 (0.9 to 1.0 a corner and a sample, 8 samples)
     - 25
     - 15
   * - flow
     - 9.6
     - 6.3
     - 9.6
     - 9.6
   * - short decks (bias, refbuf, vwin, pfd, interp, pump, clamp,
       tspc, cml2cmos, outmux) and logic
     - about 32
     - 19.0 (outmux 8.5, pfd 2.4, clamp 2.3, pump 1.5, tspc 1.3,
       interp 1.2, cml2cmos 1.0, logic 0.8, bias and vwin 0.0,
       refbuf not run)
     - 30
     - 30
   * - dll and lockdet (new)
     - none
     - none
     - none
     - 10
   * - div2q (its own configuration)
     - 16.1
     - 15.1
     - 14
     - 12
   * - Sum
     - 343.1
     - 208.7 printed (208.3 from the rows)
     - 259.6
     - 199.6

3 Cuts
------

The cuts below bring the plan to the sums above. Each keeps every figure
and corner that a row judges.

.. list-table::
   :header-rows: 1
   :widths: 16 60

   * - Bench
     - Cut
   * - iq
     - div2q is driven by a source of the VCO's measured swing, common mode
       and tank resistance at the corner (as the div2q configuration does)
       instead of the VCO and its tuning runs, and the outputs' I/Q phase
       is read from the same transient as div2q's, so the new output row
       adds no bench.
   * - divider
     - The VCO runs once, at 6.4 GHz, to give the drive; the sweep up and
       down drives div2q and the chain from the source.
   * - vco
     - The swing row is read from the same runs as the tuning curves; fewer
       control-voltage points a band away from the lock points.
   * - cycles
     - The start-up before the ten cycles is cut to the amplitude
       calibration and the loop's own settling from a seeded operating
       point; today 12.5 ns of start-up and three reference periods run
       ahead of the 25 ns that the rows judge.
   * - settle
     - The delay-locked line is preset from its own lock state, and the
       start run's operating point seeds the settling run, as it does now.
   * - spur
     - The tap 0 run is a second transient of the nominal deck, beside the
       first rather than after it.
   * - short decks
     - Each deck keeps its step count at 50 steps a fastest cycle; the
       cml2cmos deck carries the I/Q loop in the same transient as the duty
       loops.

The first cut of the iq bench is in place. Every sample and the divider
bench run the VCO at the band, vtune and held tail that the nominal
devices need at the corner, from benches/vco_tuning.json (make
vco-tuning), and no longer repeat the calibration and the tuning sweep.
Over the first four samples at tt the I/Q figures moved by at most 0.05
degrees against the samples tuned in their own run (signoff sim iq,
2026-12-22, build/iq_table_tt against the clean-clone CI run of
09b6a06). The clean-clone CI run of f545e89 printed 253.3 minutes for the
IP and 11.9 for div2q, 265.2 in all: the iq bench fell from 104.3 to 76.9
minutes, while the spur, vco, model and outmux benches took 1.3 to 3.1
minutes more each than in the run of 09b6a06 at the same design.

Starting each sample's duty loops from the nominal devices' settled
controls was tried next, so that the iq run could end at 24 ns and measure
from 16 ns. It did not reproduce the full run: over the first two samples
at each corner the output figure moved by up to 3.9 degrees at ss_hot and
1.1 degrees at tt (signoff sim iq, 2026-12-22, build/iqpre_*), because a
sample's own mismatch moves its control further than the loop recovers in
16 ns. It was not taken.

The settle and cycles benches took the next cut. Each calibrated all eight
bands at vpark in its own four decks (about 2 to 2.5 minutes a corner)
before it swept the band the search leaves. They now take every band's
frequency and held tail at vpark from the same table, which
scripts/vco_tuning.py fills from the model bench's own calibration at
each corner, and check the listed frequency of their band against their
own held sweep at vpark within 0.3% (the calibration reads 0.07 to 0.10%
below the held sweep). The model bench still calibrates every band
itself. The clean-clone CI run of 1d61606 printed 226.3 minutes for
the IP and 12.8 for div2q, 239.1 in all, and the run of e81e32d, at the
same design, 215.7 and 11.6, 227.3 in all.

The settle bench is the hardest cut. Its length is set by the loop's
slow mode and its step count by about 110 time points a reference cycle
at the detector and interpolator (doc/notes/settle-run-time.rst), and a
looser tolerance was refused because it moved the lock error by up to
19 ps. A held interpolator line of fewer, slower stages is the lever
there. The clean-clone CI run of 0c1648f printed 307.0 minutes (290.8
and 16.2), about a tenth less than the release run at the same load. The
sum that .ci/run prints at the end of each step is given in the README
with the run that printed it.

4 Decks at once
---------------

Some benches run several ngspice processes at once, so that their
minutes stay short. Each counts as one bench in the minutes above but
takes as many cores while its decks overlap. The table below gives the
most decks each runs at once in the sign-off, as read from the thread
pools in benches/vco.py, benches/loop.py (settle, cycles and model),
benches/iq.py, benches/divider.py and benches/spur.py and in the helpers
they call (benches/vco_measure.py, benches/drive.py, benches/model_fit.py
and model/noise.py, whose decks run one after another). The short deck
benches run one deck each.

.. list-table::
   :header-rows: 1
   :widths: 16 14 60

   * - Bench
     - Decks
     - What runs at once
   * - vco
     - 4
     - four calibration chains from power-up ([7, 6, 7], [5, 4, 5],
       [3, 2, 3], [1, 0, 1]); then the nine held sweeps, the two pushing
       runs and the droop run four at a time; the drift runs alone
   * - settle
     - 4
     - the start run beside the two held sweeps of the preset band and the
       preset check; then the lock run beside the pump and filter runs and
       the settling run
   * - model
     - 3
     - a noise deck (they run one after another) and the preset check
       beside the tuning curve or a drift run; then a noise deck beside
       the lock run and a pump, filter or park run; then three Icarus runs
       of the logic (lock from reset twice, loss of reference) beside any
       noise deck still running
   * - cycles
     - 3
     - the two held sweeps of the preset band and the preset check; then
       the whole deck alone
   * - divider
     - 2
     - the preset check beside the VCO run; the source runs down from
       6.4 GHz beside those up from it
   * - iq
     - 1 (2 with nominal devices)
     - the preset check beside the iq run only with nominal devices
       (SIGNOFF_SEED unset), so each of the 30 mismatch samples of the
       sign-off runs alone
   * - spur
     - 2 (1 under mismatch)
     - the tap 0 run beside the nominal lock run, each after its own
       alignment run; the eight samples at tt have no tap 0 run
   * - flow
     - none
     - OpenROAD on two threads (NUM_CORES=2 in flow/flow.tcl), and the
       timing of each corner on one
   * - logic
     - none
     - the cases in one Icarus process (JOBS = 1 in benches/logic.py)

The table before this check gave the model bench two decks and the iq
bench two, and left out the divider's source runs, the flow and logic
benches and the samples of iq and spur. The run of 642fcf3 agrees with
the samples' rows, because its iq samples print no preset check and its
spur samples leave no tap 0 files. A bench that takes its VCO preset
from benches/vco_tuning.json calibrates every band itself, four chains at
once, when the table lacks its point or KAIDEN_VCO_TUNING is measure. The
model bench then runs the four chains before its other decks. Every bench
of the run of 642fcf3 read its preset from the table.

A calibration chain now gives the first band 75 ns from the preset (60 ns
from power-up) and every further band 40 ns, against 30 ns (50 ns) and
15 ns before, because a band's read is refused until its tail has
settled (doc/notes/vco-presets.rst). The vco bench's chains are twice as
many and about a quarter longer. Its calibration took 6.8 minutes at
ss_hot among about nine ngspice processes on the machine, and the bench
passed its 8-minute limit there (signoff sim vco, 2026-12-23, working
copy), so its limit is now 15 minutes, the budget of a block bench. The
model bench's decks were about 2.5 times longer, and it took 9.3 minutes
at tt in the first make vco-tuning (2026-12-23, commit 5c602ad), close to
its 10 minutes. It now takes every band at vpark from the checked table,
as the settle and cycles benches do, and calibrates only for make
vco-tuning: it took 5.7 minutes at tt (signoff sim model, 2026-12-23,
working copy, among about nine ngspice processes).

The clean-clone CI run of dc542ad ran the IP's benches eight at a time as
before. The first benches to start (vco, divider, iq, model and spur at
every corner) ran up to 35 ngspice processes on eight cores, and the vco
and divider benches passed their 15-minute limits at every corner (14.2
to 14.9 minutes by their folders, against 8.2 minutes for the vco bench
at ss_hot and 10.3 minutes for the divider bench at ff_cold among about
five other processes). The run was stopped there. The IP's sign-off now
runs three benches for every eight cores (PLL_JOBS in the Makefile), so
the vco bench's three corners share the machine as the first step, and
the whole CI run is longer in wall time. A calibration that settles in
fewer nanoseconds is the lasting cut, and a machine with two cores would
need it before its one bench at a time fits.
The vco bench at its three corners at once, as the first step of that
schedule, took 11.1 to 11.6 minutes with every row met (signoff sim vco,
2026-12-23, commit 5152064, nothing else on the machine).

5 Three benches for every eight cores
-------------------------------------

From commit 642fcf3 on, the IP's sign-off runs three benches for every
eight cores (PLL_JOBS in the Makefile, signoff run with -j 3 on this
machine), and div2q's still runs eight at a time. The clean-clone CI run
of 642fcf3 on 2026-12-23 was the first full run with it. The table below
sets its minutes, summed as in section 2, against the last runs that ran
the IP's benches eight at a time.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Figure
     - Eight at a time
     - Three at a time, CI run of 642fcf3
   * - settle, a corner
     - 11.2 to 13.8 (CI run of f545e89)
     - 6.9 to 9.3
   * - cycles, a corner
     - 10.2 to 12.2 (CI run of f545e89)
     - 7.2 to 7.8
   * - iq, 30 samples
     - 76.9 (CI run of f545e89)
     - 60.7
   * - vco, a corner
     - 14.2 to 14.9 by its folders, over its 15-minute limit (CI run of
       dc542ad, stopped)
     - 8.3 to 8.8
   * - divider, a corner
     - 14.2 to 14.9 by its folders, over its 15-minute limit (CI run of
       dc542ad, stopped)
     - 5.7 to 6.4
   * - IP, sum
     - 253.3 (CI run of f545e89), 215.7 (CI run of e81e32d)
     - 193.6
   * - div2q, sum (eight at a time in every run)
     - 11.9 (CI run of f545e89), 11.6 (CI run of e81e32d)
     - 15.1
   * - wall time of the CI run
     - 2508 s (CI run of f545e89), 2230 s (CI run of e81e32d)
     - 4568 s

Every bench in the table took fewer minutes at three at a time, and the
vco and divider benches met their 15-minute limits at every corner. The
wall time grew by 2338 s against the run of e81e32d and by 2060 s against
that of f545e89, because fewer benches share the cores at once. The design
and the benches also changed between the runs of f545e89 and e81e32d and
this one (the checked presets and the calibration read once settled,
commit 6fe85df, among them), so the figures do not separate the schedule
from those changes. div2q's benches ran eight at a time in every run above
and took 3.5 minutes more than in the run of e81e32d.

6 One bench for every four cores
--------------------------------

The clean-clone CI run of caf01e2 on 2026-12-23, three benches at a
time, printed 201.8 minutes for the IP and 13.6 for div2q, 215.4 in all,
over the 200 of section 1. The vco and settle benches run up to four
decks at once and the model and cycles benches three, so three benches
at a time put up to twelve ngspice processes on eight cores, and a
bench's minutes grew with its wait for a core. The vco bench at ss_hot
took 4.4 minutes alone on the machine, 5.6 minutes at tt and ff_cold with
two vco benches at once, and 6.2 to 6.8 minutes a corner in that run.
An iq sample, a single deck, took 1.8 minutes at ss_hot alone and 1.7 to
2.1 minutes in the run (signoff sim vco and iq, 2026-12-23).

The IP's sign-off now runs one bench for every four cores (PLL_JOBS in
the Makefile), so no deck waits for a core. Two benches also lost time
spent one deck at a time. The divider bench runs its sweep down from
6.4 GHz beside its sweep up, and took 3.75 minutes a corner with its
three corners at once against 5.3 to 5.6 before. The vco bench runs its
held sweeps, its tail pushing runs and its droop run four at a time, and
took 3.4 minutes at ss_hot alone against 4.8 before. Both gave the same
figures to the last digit (signoff sim divider at the three corners and
vco at ss_hot, 2026-12-23, schematic, div2q extracted).

The clean-clone CI run of 67a0bfe on 2026-12-23 printed 186.6 minutes for
the IP and 11.9 for div2q, 198.5 in all, within the 200, with every row's
figure as in the run of caf01e2. The table below sets the two runs side
by side.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Bench
     - Three at a time, CI run of caf01e2
     - Two at a time, CI run of 67a0bfe
   * - iq, 30 samples
     - 62.8
     - 62.5
   * - settle, a corner
     - 9.6 to 10.6
     - 8.4 to 9.9
   * - cycles, a corner
     - 7.4 to 9.1
     - 7.5 to 8.4
   * - vco, a corner
     - 6.2 to 6.8
     - 3.7 to 4.0
   * - divider, a corner
     - 5.3 to 5.6
     - 3.0 to 3.5
   * - model, a corner
     - 1.7 to 1.9
     - 2.4 to 2.5
   * - spur, with its samples
     - 11.6
     - 13.9
   * - IP, sum
     - 201.8
     - 186.6
   * - div2q, sum
     - 13.6
     - 11.9
   * - wall time of the CI run
     - 4792 s
     - 6286 s

The sum is 1.5 minutes inside the budget, so a run on a busier machine
can pass it. The wall time grew by 1494 s, because the iq bench's 30
single-deck samples now run two at a time, and while only they run six
of the eight cores are idle; at 6286 s
it is 914 s inside CI's 120 minutes. An iq run that reaches its
measurement window in fewer nanoseconds, with the converters' duty loops
started near their settled state, is the next cut for both.
