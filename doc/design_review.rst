.. ----------------------------------------------------------------------
.. design_review.rst  Review findings of the plan and their cover
.. ----------------------------------------------------------------------

=================================
kaiden-clock design review record
=================================

1 Findings of the first review
==============================

The plan was reviewed before any design work by reviewers who saw only the
requirements and the plan. Each finding below came with a failing case worked
by hand. The table gives the case, its severity, the fix carried into the plan
and the test or run that keeps it from coming back. A finding whose cover is
not built yet is marked pending and is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR-1
     - A three-step binary search can end a whole step plus one count from
       6.4 GHz; at ss_hot the control range above vpark reaches only 1.3%, so
       vctrl rails and lock never comes. Code 000 is chosen uncounted.
     - serious
     - A fourth step counts the neighbouring band and keeps the nearer count.
     - logic bench cases band_edge_inside, band_edge_outside and band_tie
       at tt, lock_point_lowest and lock_point_highest at ss_hot (row
       logic_failures).
   * - DR-2
     - Count-only lock detection declares a loop railed 0.16 to 0.5% short
       locked, and never loses lock; no timeout exists.
     - serious
     - Count error summed over three windows, vwin rail flags, lock timeout
       that searches once more and then raises fail.
     - vwin bench (rows vwin_low and vwin_high). logic bench cases short_0p1,
       short_0p3 and short_0p5 (the best band 0.1%, 0.3% and 0.5% short at
       ss_hot),
       lock_timeout and loss_of_lock, each ending in fail (row
       logic_failures).
   * - DR-3
     - At 65 degrees, delays and a third pole give 1.5 to 1.9 dB of peaking.
     - serious
     - Filter designed for about 75 degrees with the delays and third pole.
     - model bench, row peaking at the lowest, middle and highest lock
       point at every corner, on the loop fitted at that corner.
   * - DR-4
     - One MOS varactor's slope falls from 420 to 185 MHz/V within 0.29 V, so
       Kvco spreads beyond the bandwidth window.
     - serious
     - Segmented varactor at staggered bias; Kvco printed at vpark and
       vpark +/- 0.25 V.
     - vco bench prints Kvco at vpark and vpark +/- 0.25 V; model bench,
       row bandwidth at the three lock points of every corner, with the
       pump trim that the logic sets there.
   * - DR-5
     - Only I carries the next divider, giving 3 to 6 degrees of I/Q error.
     - serious
     - Identical dummy clock input on Q inside div2q.
     - iq bench (iq_phase row), both outputs loaded as in the IP, ten
       mismatch samples at every corner.
   * - DR-6
     - The band set misses 6.56 GHz at ss_hot and has no margin at 6.24 GHz.
     - serious
     - Typical range 5.88 to 6.99 GHz, 3.6% bands on 1.9% steps.
     - vco bench at every corner (rows vco_low, vco_high, vco_overlap).
   * - DR-7
     - A closed loop with a behavioural oscillator that still emits 6.4 GHz
       keeps the step count and overruns the time limit.
     - serious
     - Phase-domain oscillator and divider stand-in emitting only feedback
       edges (settle), and ten cycles on the whole deck (cycles).
     - settle and cycles benches. Both run longer than the planned 15
       minutes a corner, which is listed as pending.
   * - DR-8
     - A starved stage of 750 ps per tap swallows the 0.33 ns lock pulses.
     - serious
     - Each tap is a chain of stages of at most 150 ps.
     - interp bench (rows interp_width, interp_tap_min, interp_tap_max):
       per-tap pulse transfer for 0.3 to 1 ns pulses, UP and DN, at every
       corner.
   * - DR-9
     - Beta-multiplier tails move VCO amplitude and CML swing twofold; a
       cross-coupled device sees 1.7 V at ss, 105 C, 1.26 V.
     - moderate
     - VCO, CML and pump currents from iref (supply over rppd).
     - device_voltage row on the vco bench. The ss, 105 C, 1.26 V crossing
       is pending.
   * - DR-10
     - Stacked CML clock pairs leave saturation at 1.14 V.
     - moderate
     - Clock inputs biased lower.
     - divider_margin row on the divider bench. It is not met: the
       clock-driven tails reach triode at the clock peak, and it is pending.
   * - DR-11
     - On loss of reference vctrl reaches 0 V and overstresses the varactors.
     - moderate
     - Clamps on vctrl at 0.25 V and vdd - 0.25 V.
     - clamp bench (rows clamp_low and clamp_high), not met, pending. The
       loss-of-reference case at ff_cold comes with the logic.
   * - DR-12
     - In bypass the outputs cannot stop when the reference stops high.
     - moderate
     - lor clears the reference-side enables asynchronously.
     - outmux bench, lor in bypass with the reference stopped high (row
       lor_stop).
   * - DR-13
     - Bypass and status hang when the VCO-derived clock is dead.
     - moderate
     - APB slave and mode register in the pclk domain, pclk watchdog.
     - logic bench case dead_clock (row logic_failures).
   * - DR-14
     - Kit flip-flops cannot retime at 3.2 GHz at the slow library.
     - moderate
     - Custom TSPC retiming latches on the clock they gate.
     - outmux bench (stop_pulse row) at every corner.
   * - DR-15
     - Converter offset gives about 4 degrees of I/Q error at 3 sigma between
       clk_i and clk_q, which the divider bench never sees.
     - moderate
     - A row for I/Q phase at clk_i and clk_q under mismatch.
     - cml2cmos bench (row cml2cmos_iq) under mismatch, out of reach after
       three attempts and pending; iq_clk on the cycles bench at nominal
       devices.

2 Findings of the second review
===============================

A second reading of the plan found the cases below, again without simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R2-1
     - A band chosen at one end of the temperature range leaves about 20 mV
       of control range before the rail flag when the chip moves to the other
       end, so a working clock is declared unlocked.
     - serious
     - Budget drift after lock in the band width and Kvco.
     - logic bench cases drift_after_lock (ss_hot, highest lock point,
       drift_hz of the model parameter file) and drift_rail_step (one band
       step after 4% of drift at tt).
   * - R2-2
     - Pull-in from a large phase error drives vctrl onto a clamp, below the
       rail flag, for several logic clocks, and the sequencer ends in fail.
     - serious
     - Act on a rail flag before lock only if it persists for a whole count
       window after pull-in.
     - logic bench case rail_during_pull_in. The model bench's lock time
       over closing phases of both signs is pending with the model.
   * - R2-3
     - Each outmux retimes sel alone, so Q can start a cycle before I.
     - moderate
     - Retime sel once in the I mux and pass its enable to the Q mux.
     - outmux bench with both outputs in quadrature (rows stop_pulse and
       outmux_order). One enable retimed on clk_i is shared by both muxes
       (outmux_enable) from two static master-slave flops, so Q starts
       and stops a quarter period after I at every corner
       (doc/notes/outmux-static-flop.rst).
   * - R2-4
     - The asynchronous lor clear landing just after a rising reference edge
       cuts a pulse under 125 ps.
     - moderate
     - While the reference runs, lor stops the reference enable only
       through its synchronous path; the asynchronous clear acts once the
       reference has held one level for about 2 ns, high or low
       (doc/notes/outmux-lor-clear.rst).
     - outmux bench, lor raised 350 ps and 150 ps before and 40 ps after a
       rising reference edge, and the reference stopping high and low
       (rows stop_pulse and lor_stop).

3 Findings of the review of the first loop
==========================================

The first closed loop was reviewed by reading its netlists and benches and
rerunning CI. The table gives each finding with its fix and the test or run
that covers it. A finding whose figure is still missed stands in
signoff/pending under the row it moves.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - FL-1
     - The settling run stopped at 0.5 us, while the filter's slow mode still
       carried 13 to 24 ps of a 250 ps step.
     - serious
     - Start at least 100 ps off with the filter at its lock state and run until
       the planned loop at the corner's measured gain has settled within
       3 ps, plus ten cycles (doc/notes/settle-length.rst).
     - settle bench, rows lock_typical and lock_corners; unit tests of the
       step response in tests/test_loop_design.py.
   * - FL-2
     - The detector's flip-flops took ref_buf and fb from unequal drivers,
       about 13 ps of static error that no bench saw.
     - serious
     - An inverter pair on each clock input inside pfd, a faster tspc_div2
       output stage, and the settle bench's fb stand-in ending in a copy of
       that stage (doc/notes/pfd-clock-inputs.rst).
     - pfd bench, row pfd_skew; spur bench row static_offset with ref
       through refbuf and fb from tspc_div2.
   * - FL-5
     - The reset overlap was 470 ps at tt, and the source and sink switch
       drivers did not track.
     - serious
     - Overlap cut to 280 ps at tt (392 ps at ss_hot, 203 ps at ff_cold,
       held above 150 ps by the pfd_reset row). Matched drivers were tried
       and set aside because the switch channel charge, not the driver
       timing, set the offset at the lock point; the sink switches now
       cancel it there (doc/notes/pump-static-offset.rst).
     - pfd bench, row pfd_reset; spur bench, row static_offset; settle
       bench. An overlap near 200 ps at ss_hot was not taken, because it
       would bring ff_cold under the 150 ps of the pfd_reset row.
   * - FL-8
     - The settling deck held about 700 transistors and ran 15 to 21
       minutes a corner for 0.5 us.
     - serious
     - Interpolator on inverter chains, 128 transistors instead of 306
       (doc/notes/interp-device-count.rst); CI prints each bench's minutes
       at each corner and their sum.
     - .ci/run output, scripts/bench_minutes.py with its tests; row
       bench_minutes pending.
   * - FL-3
     - At ss_hot the feedback chain stopped at the first cml_div2 on the
       whole deck, so the ten-cycle bench gave no figure there.
     - serious
     - Wider hold pairs and 700 ohm loads in cml_div2, 290 fF coupling caps
       into div2q, every divider latch preset in the cycles bench
       (doc/notes/feedback-chain-ss-hot.rst).
     - cycles bench at every corner (rows lock_count, lock_sign,
       duty_clk_i, duty_clk_q, iq_clk); divider bench through the whole
       chain.
   * - FL-4
     - The vctrl clamps rang against the pump current through R1 and held
       0.14 V at ss_hot.
     - moderate
     - Third attempt: the clamps steer each unit's own tail current, one
       pole at vctrl and under 0.5 nA of leakage in the window, but they
       hold about 0.13 V; 0.25 V needs gain ahead of the steering gates
       (doc/notes/pump-clamps.rst).
     - clamp bench, rows clamp_low and clamp_high, listed as pending after
       three attempts.
   * - FL-6
     - Nothing decided whether the VCO tail and the pump need their own
       filtered bias.
     - moderate
     - The model's noise table gives the VCO tail bias 195 fs of 339 fs at
       tt and 585 fs of 616 fs at ff_cold, over a fifth, and the pump bias
       4 to 12 fs. The VCO tail now takes nbias through its own 100 kohm and
       10 pF filter (vco_bias); the pump keeps the shared bias
       (doc/notes/jitter-estimate.rst).
     - model bench, row jitter with its table by source at every corner.
   * - FL-7
     - The spur was computed with the planned 380 MHz/V at vpark, not the
       gain at the lock points.
     - moderate
     - The model bench takes the pump ripple of a lock run at the corner's
       lock point and the measured Kvco and trimmed pump current at each of
       the three lock points, and prints the worst.
     - model bench, row spur at every corner. The spur bench keeps the
       planned gain at vpark for its mismatch samples (rows spur_corners
       and spur_mismatch).
   * - FL-9
     - iq_phase was 2.24 deg at ff_cold on the schematic, with little
       margin for extraction.
     - moderate
     - Larger coupling caps cut the data pairs' sensitivity; larger latch
       pairs slowed div2q below 6.9 GHz and were set aside
       (doc/notes/div2q-iq-ss-hot.rst).
     - iq bench under mismatch at every corner; the 1.75 deg target and
       the ss_hot row are listed as pending.
   * - FL-10
     - Kvco at the lock points (426, 525 and 395 MHz/V) was above the
       380 MHz/V the filter was sized for, and the lock points the search
       can leave spread it to 292 to 560 MHz/V at ss_hot, wider than the
       bandwidth window allows with one setting.
     - serious
     - Filter resized for 430 MHz/V at 2.8 MHz crossover, and a pump trim
       block (0.8, 1 or 1.2 of the current) that the logic sets from the
       count error of the band it keeps (doc/notes/bandwidth-window.rst).
     - model bench, rows bandwidth and peaking at the three lock points
       at every corner; logic bench registers case for the trim override.
   * - FL-11
     - The divider bench drove div2q with twice the tank swing and never
       checked the feedback dividers.
     - serious
     - The divider and iq benches drive div2q from the VCO at the corner,
       or from a source of its measured swing, common mode and impedance,
       and check every stage down to fb (doc/notes/divider-vco-drive.rst).
     - divider bench (rows divider_low, divider_high, divider_margin) and
       iq bench at every corner.

4 Findings of the review of the plan for logic, model and corners
==================================================================

The plan of the work after the first loop was read against the
specification and the landed project, without simulation. The table gives
each finding and its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - NW-1
     - The lock timeout fired before the slowest normal lock, and a count
       error summed from loop close never forgot a slip in pull-in.
     - serious
     - Timeout 5 us after close; lock from a sliding sum over the last
       three windows after one window's wait.
     - logic bench cases lock_tt, lock_ss_hot, lock_ff_cold, lock_timeout
       and loss_of_lock; model bench lock_time at two closing phases of
       either sign at the worst residual, from vctrl at 0 V through the
       measured park path.
   * - NW-2
     - A lock point near a band edge can sit on a vwin flag at ss_hot, and
       drift over temperature after lock adds to it.
     - serious
     - Control-voltage budget with the drift measured by the model bench;
       a rail flag that persists a window after lock steps the band towards
       the centre with the outputs stopped.
     - logic bench cases residual_vwin_0p38_low, residual_vwin_0p38_high,
       residual_vwin_0p32_low, drift_after_lock and drift_rail_step.
   * - NW-3
     - The settling fix and the time budgets could not both hold, and the
       model bench had no budget.
     - serious
     - Start of at least 100 ps, settled within 3 ps and ten cycles more;
       budgets of 30, 10 and 15 minutes; CI prints each bench's minutes.
     - .ci/run output (scripts/bench_minutes.py); row bench_minutes
       pending where a bench runs over.
   * - NW-4
     - The outmux order fix had no measure that could fail.
     - serious
     - Both muxes in one bench, clocked in quadrature, with a figure for
       the order of first and last edges.
     - outmux bench.
   * - NW-5
     - A locked file arrived before the work that uses it.
     - serious
     - The lock was copied again in the first commit of the landing.
     - the lock check of every CI run.


5 Findings of the review of the built specification and of the next plan
=========================================================================

The built specification was reviewed at c386120 with runs of its own (SL),
and the plan of the next four steps was read against it without
simulation (NP). The table gives each finding and its cover. Findings of
later steps are pending and listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - SL-1
     - The pump is switched on while a detector pulse is still in the
       interpolator, so lock_sign reads 0.42 at ss_hot.
     - serious
     - Detector held in reset, or UP and DN gated at the interpolator's
       input, while pump_en is low; the cycles bench moves the reference
       without losing an edge.
     - The detector's flip-flops take D from pump_en, so the detector is
       idle while the pump is off (pfd bench row pfd_disabled). The
       cycles bench's move of the reference and its second transient are
       pending, with the delay-locked interpolator (case_sl1_pump_start).
   * - SL-2
     - Lock is judged on frequency alone, so a free-running VCO within a
       count of the target is declared locked.
     - serious
     - Phase-window lock detector beside the detector.
     - pending, with the lock detector (pll:spec:logic_failures).
   * - SL-3
     - The interpolator's taps follow open-loop inverter delay, 420 to
       803 ps against 625 ps, and its worth falls to 9 dB at ff_cold.
     - serious
     - Delay-locked line on a replica of the tap stages.
     - pending (case_sl3_tap_hold). A line on starved stages, held by a
       delay-locked loop on a replica, holds the taps at 603 to 645 ps
       on a working copy, but its lock from reset makes the interp,
       spur and settle benches two to seven times longer.
   * - SL-4
     - The CML dividers' current follows the VCO swing: the chain stops at
       6.65 GHz at ss_hot, the tails reach triode at ff_cold and div2q
       draws 11.4 mW.
     - serious
     - VCO amplitude calibrated over corners; real tail sources under
       steering clock pairs in div2q and cml_div2; short data pairs.
     - vco bench (rows vco_swing, device_voltage with the start-up,
       vco_kvco_flat); divider bench driven by the calibrated VCO (rows
       divider_low, divider_high, divider_margin, the last pending);
       cycles bench rows div2q_power and analog_power
       (doc/notes/div2q-real-tail.rst, cml_div2-real-tail.rst,
       vco-amplitude-hold.rst).
   * - SL-5
     - The converters add 5.5 deg (3 sigma) between I and Q under
       mismatch, and the outputs are judged at nominal devices only.
     - serious
     - I/Q loop across the two converters on rising edges; larger first
       inverters.
     - iq bench row iq_outputs and cml2cmos bench row cml2cmos_iq
       under mismatch, both pending after three attempts. The first I/Q
       loop was taken out because its own detector left 1.65 deg of
       sigma, and the chopped third loop because its two chop phases
       integrate with unequal gain and its detector still leaves about
       1.35 deg (doc/notes/iq-loop-first-attempt.rst, iq-loop-chopped.rst,
       iq-outputs.rst).
   * - SL-6
     - The bandwidth leaves 2.5 to 5 MHz between the sign-off corners
       (2.19 to 5.93 MHz over 27 points), and the cold operating point
       fails at five points.
     - serious
     - Loop-gain calibration; the grid of 27 points outside CI.
     - pending, with the loop-gain calibration (case_sl6_bandwidth_grid).
   * - SL-7
     - The logic trims the pump the other way from the model that judges
       the loop.
     - serious
     - The sign corrected; the model bench reads the trim from the logic.
     - pending, with the loop-gain calibration (case_sl7_trim_sign).
   * - NP-1
     - An XOR I/Q loop on the outputs settles 1.8 deg off per point of duty
       difference and runs to a rail in stop and bypass.
     - serious
     - Rising edges only, weighted 3 to 1, sensed ahead of the muxes.
     - The first loop compared rising edges only, through halved
       clocks, ahead of the muxes (doc/notes/iq-loop-first-attempt.rst).
       The third sensed behind the muxes and held its trim on en_q, so
       stop and bypass hold it (doc/notes/iq-loop-chopped.rst). Neither
       landed, so the checks with the duty loops forced apart and across
       stop and bypass wait for a loop that does (iq_loop in
       signoff/pending).
   * - NP-2
     - An always-on amplitude loop starts at its largest tail and stresses
       the VCO, and tunes it in lock through the tail.
     - serious
     - Calibration while parked, held from loop close, tail started low.
     - vco bench: device_voltage includes both calibration runs
       from power-up, Kvco is taken with the tail held (row
       vco_kvco_flat), and the hold's droop is printed (vco_hold in
       signoff/pending; doc/notes/vco-amplitude-overshoot.rst).
   * - NP-3
     - The lock detector's window and the transistor records need the held
       line first.
     - serious
     - The delay-locked interpolator comes before the lock detector.
     - pending, with the lock detector (case_np3_window_on_held_line).
   * - NP-4
     - The bench budget cannot close as planned once the new benches come
       in.
     - serious
     - A table of minutes by bench and corner with the cuts that reach
       200, and a printed sum of at most 260, 230, 215 and 200 at the end
       of each step.
     - doc/notes/bench-minutes.rst and the sum that .ci/run prints
       (bench_minutes in signoff/pending while it is over). The iq and
       divider benches run the VCO at the nominal tuning of a generated
       table, and the clean-clone CI run of f545e89 printed 265.2
       minutes against 260 for this step.
   * - NP-5
     - A fixed window count passes a free-running VCO within 0.03 to
       0.05%, and the relock after a loss of reference skips a wait for
       the delay-locked line.
     - serious
     - Window held through the three-window check; bounded relocks; the
       line reset while lor is high, with a locked flag.
     - The wait for the line's locked flag at every start, the return
       from a loss of reference included, is built and kept by the logic
       bench's dll cases (doc/notes/logic-dll-wait.rst); the window and
       relock rules are pending, with the lock detector
       (case_np5_close_vco).
   * - NP-6
     - A 64-cycle count cannot resolve the gain, and the lock budget
       leaves 1.55 us.
     - serious
     - A measurement that meets both resolution and time.
     - pending, with the loop-gain calibration (case_np6_gain_count).
   * - NP-7
     - The gain counted is not the gain the loop runs on.
     - serious
     - Count around the predicted lock point, with the amplitude held.
     - pending, with the loop-gain calibration (case_np7_gain_point).

6 Findings of the review of the clock path and of its plan
==========================================================

The clock path was reviewed at 3513c9d with runs of its own at points off
the sign-off corners (TL), and the plan of the next five steps was read
against it (PR). The table gives each finding and its cover. Findings of
later steps are pending and listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - TL-1
     - The held VCO tail droops until the tank stops within
       milliseconds of lock, and the logic's clock stops with it.
     - serious
     - The amplitude kept as a code by the logic, set on the tail by a
       static current DAC, and found on a swing comparator while
       parked.
     - The logic keeps the code (ctrl_amplitude, logic cases
       amplitude_stuck_low, amplitude_stuck_high, amplitude_floor;
       doc/notes/logic-amplitude-code.rst). The code-set tail, in its
       second attempt, steps the swing by 0.82 to 1.08% at the three
       corners, and the logic's own search run on it through d_cosim
       keeps its flip codes (amp_search bench,
       doc/notes/vco-amplitude-code.rst), but it is not in the IP yet
       (vco_hold in signoff/pending).
   * - TL-2
     - The analog calibration closes on the last band counted, not
       the band kept.
     - serious
     - The kept band set with park high, the VCO settled and the code
       found in that band before the loop closes; a rail step does the
       same.
     - Logic cases kept_band_tt and kept_band_ss_hot (both orders of
       the last two counts, band final for at least 17 cycles before
       park falls, the kept code the kept band's) and rail_step_parks.
   * - TL-3
     - At tt the iq and divider benches run a band the loop does not
       lock in.
     - measurement
     - The preset band is the band the logic's search keeps.
     - make vco-tuning takes each corner's band from the logic's band
       entry on the model bench's fitted plant (band 5 at tt, vtune
       0.498 V), and a unit test runs the logic on the table's band
       frequencies at each corner (doc/notes/vco-presets.rst).
   * - TL-4
     - The ss_hot presets are read before the amplitude loop has
       settled.
     - measurement
     - A calibration is read only once settled.
     - The first band of a chain gets 75 ns and each further band
       40 ns, and a read whose tail moved over 0.2 mV in 6 ns is
       refused; unit tests hold the table's tails monotonic in band and
       two calibrations of one band within 0.5 mV.
   * - TL-5
     - Nothing checks the tail state that the table carries, and the
       table cannot serve off its corners.
     - measurement
     - A fingerprint of the sources and the state each preset gives,
       both checked in every run that reads the table.
     - The table carries a fingerprint of its sources and each
       preset's swing a side and frequency. The iq, divider, model,
       settle and cycles benches check the fingerprint before any deck
       and the swing (3%) and frequency in their own run. With XRT 10%
       longer on a scratch copy the iq, divider, settle and cycles
       benches stopped on the fingerprint, and with that check bypassed,
       on the swing (doc/notes/vco-presets.rst). tests/cases/div2q_drive.json
       carries the same fingerprint.
   * - TL-6
     - A met row (lock_corners) was moved to the pending list.
     - process
     - A met row is never listed again; the cause of the rise found.
     - The settle bench at ss_hot on the four landed steps and reruns of
       their settling decks (doc/notes/lock-corners-rise.rst): about
       4 ps of the rise is the pump's net current at a lower lock
       point, the rest solver error at the default tolerance. With the
       checked presets the row read 8.645 ps at ss_hot in the
       clean-clone CI run of 642fcf3, met at every corner, and came off
       signoff/pending; the wander it still carries is a row of the
       delay-locked interpolator step.
   * - TL-7
     - The delay-locked line stays out of the IP for its simulation
       time.
     - serious
     - Loop benches start the line from a checked preset.
     - pending, with the delay-locked interpolator (case_sl3_tap_hold).
   * - TL-8
     - The outputs are 15 to 18 deg out of quadrature under mismatch.
     - serious
     - An I/Q calibration on a detector read with I and Q exchanged.
     - pending, with the outputs over the whole range
       (pll:spec:iq_outputs).
   * - TL-9
     - Off the corners the VCO's rows miss at slow and cold, and the
       model has no operating point there.
     - serious
     - Loop-gain calibration; the code's set point and range cover the
       crossing.
     - pending, with the loop-gain calibration (crossings,
       case_sl6_bandwidth_grid).
   * - TL-10
     - At ss, -40 C, 1.14 V the outputs stop.
     - serious
     - Mend the converter and mux at that point; crossing rows in CI.
     - pending, with the outputs over the whole range (crossings).
   * - PR-1
     - The amplitude search can stop the logic's own clock, and the
       watchdog watches only the first start.
     - serious
     - A floor code, a start code applied by reset, searches from the
       present code, a heartbeat watched on pclk at all times whose
       fail returns the start code.
     - Logic cases amplitude_floor, clock_stop_after_lock and
       dead_clock; the floor and start codes are the code-set tail's 0
       and 27, and the tail is not in the IP yet (vco_hold).
   * - PR-2
     - An I/Q calibration run while the outputs are not the PLL clock
       cannot see the muxes.
     - serious
     - The detector senses behind the muxes in PLL mode.
     - pending, with the outputs over the whole range (iq_loop).
   * - PR-3
     - Lock from reset misses 10 us once every step is counted.
     - serious
     - Section 3.4 rebudgeted with a parked gain count, C1 parked at the
       lock point and a shorter start wait.
     - The logic case lock_cycles prints each state's cycles against
       the budget. The pump's park driver cut the start wait to the
       plan's 40 cycles, then 48 for the logic's power estimate (pump
       bench row park_settle,
       doc/notes/park-driver.rst). The gain count and the C1 park are
       pending, with the loop-gain calibration (case_np6_gain_count).
   * - PR-4
     - The amplitude code cannot be short, safe and fine at once as
       planned.
     - serious
     - Steps of at most 2%, the comparator read on both sides, searches
       from the present code, a set point that does not follow vdd.
     - The logic's search reads both sides and moves one step at a
       time, 8 cycles a step. The second code-set tail steps by at most
       1.08% at the corners and crossings, and its bandgap set point
       holds the swing at the flip within 0.7% of 0.275 V there. Its
       search of up to 32 steps does not
       fit the plan's four, but with the shorter start wait lock from
       reset holds (logic case amplitude_longest_search, 9.13 us). The
       tail is not in the IP yet (vco_hold).
   * - PR-5
     - Benching the line's lock and relock separately breaks the
       minute budget.
     - moderate
     - The interp bench runs only the relock from lor.
     - pending, with the delay-locked interpolator (case_sl3_tap_hold).

7 Findings on the landed IP
===========================

Faults found later in runs of the landed IP are kept below with their
cover.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - LI-1
     - Between the vwin flags bands 0 and 1 overlap by 27% at ss_hot.
     - serious
     - Bank step cut to about 0.6 of a band.
     - vco_overlap judged between the flags at every corner
       (doc/notes/vco-band-overlap.rst).
