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
       (outmux_enable); the stops of Q still come a cycle late at tt and
       ss_hot, listed as pending (doc/notes/outmux-q-handover.rst).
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

