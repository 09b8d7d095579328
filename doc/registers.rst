.. ----------------------------------------------------------------------
.. registers.rst  Control logic ports, registers and sequence
.. ----------------------------------------------------------------------

========================================
kaiden-clock control logic and registers
========================================

1 Design
========

The control logic (rtl/kaiden_ctrl.sv) runs in three clock domains. The
sequencer runs on clk, the feedback clock divided by 4 (100 MHz in lock),
so it keeps running when the reference stops. The reference domain holds
only a free-running 10-bit Gray counter clocked by the reference. The APB
slave, the mode register and the band and amplitude overrides live in the
pclk domain and answer with pready high at once, so bypass and status work
when clk is dead.

Every crossing is a two-flop synchroniser. The Gray count is sampled into
clk. Flags cross alone, and multi-bit registers and status words cross as
words that are taken only once two successive synchronised samples agree.
The asynchronous reset rst_n is released through its own synchroniser in
each domain, so every output holds its reset value from the assertion of
rst_n on, with no clock running. The clk domain is also reset by the
watchdog's clock fail, which holds until rst_n.

The ports are listed below. The reference input is named ref_clk because
ref is a SystemVerilog keyword.

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 68

   * - Port
     - Dir
     - Bits
     - Function
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - clk
     - in
     - 1
     - logic clock, fb divided by 4
   * - ref_clk
     - in
     - 1
     - 400 MHz reference
   * - vwin_low, vwin_high
     - in
     - 1 each
     - window comparator flags on vctrl, asynchronous
   * - dll_locked
     - in
     - 1
     - locked flag of the interpolator's delay-locked line (locked at the analog top level), asynchronous
   * - swing_high
     - in
     - 1
     - VCO swing comparator, high when the swing a side is above its set point, asynchronous
   * - pclk, psel, penable, pwrite
     - in
     - 1 each
     - APB clock and control
   * - paddr, pwdata
     - in
     - 8, 32
     - APB address and write data
   * - prdata, pready
     - out
     - 32, 1
     - APB read data, ready (always high)
   * - band
     - out
     - 3
     - VCO capacitor bank code, a set bit raises the frequency
   * - amp
     - out
     - 6
     - VCO tail current code, a higher code gives more current and more swing
   * - pump_en, park
     - out
     - 1 each
     - pump enable, park switch to vpark
   * - sel0, sel1
     - out
     - 1 each
     - output select of both outmux blocks
   * - lor, lock, fail
     - out
     - 1 each
     - loss of reference, lock, failure
   * - trim
     - out
     - 2
     - pump current trim

The outputs take the values below while rst_n is low, and until the
sequencer acts after release.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Output
     - Reset value
     - State
   * - band
     - 4
     - middle of the bank
   * - amp
     - START_CODE (27)
     - a tail that starts the tank at every corner
   * - park, pump_en
     - 1, 0
     - vctrl held at vpark
   * - sel1, sel0
     - 0, 0
     - both outputs stopped
   * - lor, lock, fail
     - 0, 0, 0
     -
   * - trim
     - 0
     - nominal pump current

2 Output select
===============

The outmux blocks decode sel0 and sel1 as given below. sel0 comes from the
clk domain and is high only in lock in automatic mode with no loss of
reference. sel1 comes from the pclk domain and follows the bypass mode
alone, so bypass works without clk. The code 11 passes through on a change
between bypass and the PLL clock, and the outmux decodes it as stop. In
bypass a loss of reference stops the outputs through the lor input of the
outmux, which clears the reference-side enables.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - sel1
     - sel0
     - Output
   * - 0
     - 0
     - stopped
   * - 0
     - 1
     - PLL clock
   * - 1
     - 0
     - reference (bypass), stopped while lor is high
   * - 1
     - 1
     - stopped

3 Sequence
==========

After reset release the sequencer waits in START for at least 48 clk
cycles (0.48 us), while vctrl parks, and until the delay-locked line that
holds the interpolator's taps reports lock on dll_locked. The pump's park
driver holds vctrl at vpark, so vtune lies within a count of vpark
within 200 ns of park at every corner (park_settle of the pump bench,
doc/notes/park-driver.rst). The line is held in reset while lor is high
and locks within about 0.1 to 0.2 us of lor falling, so it is normally
locked within the 48 cycles.
When dll_locked is still low 1000 cycles (10 us) after START was entered,
the sequence ends in fail. The pump stays parked through the whole wait.
The sequencer then searches the band. Each search step sets a band, waits 16 cycles and counts reference
cycles over a window of 64 cycles. The count is 256 when the VCO runs at
6.4 GHz, and each count is 0.4% of frequency. Three binary steps set the
band bits from the top, keeping a bit when the count is 256 or more. A
fourth step counts the band on the other side of the target from the last
counted one, and the band whose count lies nearer 256 is kept. On a tie
the lower band is kept, because the tuning curve is steeper above vpark
and the same frequency error then needs less control voltage. A band more
than 4 counts from 256 ends the sequence in fail.

The kept band is set with park still high and pump_en low, and the band
output follows one cycle later. The sequencer waits 17 cycles in
KEPT_BAND, so the VCO has run in the kept band for 16 cycles before its
amplitude is read. The amplitude code is then searched in that band
(AMPLITUDE), and only when the search ends is the loop closed. The band
output is therefore final for at least 17 cycles before park falls, and
the tail code is the one of the band the loop locks in.

The amplitude search starts from the present code and moves it one step at
a time. Each read of swing_high comes 8 cycles after the last code change,
which covers the settling of the tail, the comparator and its two-flop
synchroniser. The first flop thus samples the comparator 60 ns after the
code changes, and the slowest answer of the code-set tail came 44 ns after
the change (see the note on the VCO amplitude set by a code, section 6.1).
When the first read is high, the code steps down until a code reads low
and then steps back up by one. When it is low, the code steps up until a
code reads high. The code kept is thus the lowest code that reads high,
with the code below it read low. The comparator's set point is placed half
a nominal step below the target swing, so the upper code of the pair is
the nearer one. AMPLITUDE lasts 2 + 8 r cycles for r reads of the
comparator, at least two.

The code never goes below FLOOR_CODE, at which fb must still run in band 0
at ss, -40 C, 1.14 V, because clk is fb divided by 4. A comparator still
high at FLOOR_CODE or still low at code 63 ends the sequence in fail.
Every START, the return after a loss of reference included, sets the code
back to START_CODE, so the band search counts at that code. FAILED does
the same, because a comparator stuck low would otherwise leave the tail at
full scale. START_CODE (27) and FLOOR_CODE (0) are parameters of
kaiden_ctrl and are the codes of the second code-set tail, which is not in
the IP yet (see the note on the VCO amplitude set by a code). From code 27 its
search takes up to 26 steps in the preset bands, 2.1 us at 8 cycles a step.

The loop is then closed (park low, pump_en high) and the count runs in
back-to-back windows of 64 cycles. The first window after closing is
discarded. Lock is declared at the end of a window when the count errors of
the last 3 windows sum to at most 1 and neither vwin flag is set, and sel0
then selects the PLL clock. In lock, a sum of 2 or more clears lock and the
loop goes back to waiting for lock.

A vwin flag acts only once it has been set for 64 consecutive cycles,
counted from the end of the first window. Before lock it ends the attempt.
In lock it steps the band by one towards the flagged side (up for
vwin_high), clears lock so that the outputs stop, and counts the event in
the rail step register. The pump is parked on the same edge, and the new
band goes through KEPT_BAND and AMPLITUDE as after a search before the
loop closes and waits for lock again. A step beyond band 0 or 7 ends in
fail.

An attempt that has not locked 500 cycles (5 us) after closing, or that
ended on a rail flag, parks the pump and searches once more from the start
wait. A second attempt that ends the same way raises fail. In fail the pump
stays parked and the outputs stay stopped until reset.

The reference watch compares the synchronised count on every cycle. When it
has not advanced for 8 cycles, lor rises and, on the same clock edge, the
pump is parked and lock cleared, with sel0 falling one cycle later. This is
about 105 ns after the last reference edge. When the count has advanced on
16 consecutive cycles, lor falls and the sequencer returns to START. The
return therefore waits 48 cycles for vctrl to park again and waits for
dll_locked, because the line was held in reset through lor and saw no
reference edges during the outage.

A fall of dll_locked outside START, NO_REF and FAILED is treated as a loss
of lock, because the interpolator's taps are no longer held and the loop
would run on open-loop tap delays. On the next clk edge after the
synchroniser, lock is cleared, the pump is parked and the sequencer returns
to START, where it waits for the flag again under the same 10 us bound.
sel0 falls one cycle later. This does not count as a failed attempt.

A heartbeat in the clk domain toggles every fourth clk cycle and is
synchronised into pclk. The watchdog counts pclk cycles while the
heartbeat keeps its level, from reset release on and at all times after,
and after 5 us it raises fail and the clock fail status bit. This covers
a clk that never starts as well as one that stops later with the tank.
The clock fail returns amp to START_CODE at once from the pclk domain, and
holds the clk domain in reset until rst_n, so band, park, pump_en, sel0
and the automatic trim return to their reset values while fail stays
high. The count is set by the parameter PCLK_HZ (100 MHz by default), and
pclk must run at 30 MHz or more to see every level of the heartbeat.

4 Register map
==============

The registers are 32 bits wide on word addresses. Bits not listed read as
0 and ignore writes, and a read of an unlisted address returns 0. The map is
given below.

.. list-table::
   :header-rows: 1
   :widths: 9 14 8 8 8 53

   * - Address
     - Field
     - Bits
     - Access
     - Reset
     - Meaning
   * - 0x00
     - mode
     - 1:0
     - RW
     - 0
     - 0 automatic, 1 bypass (reference out), 2 and 3 stop
   * - 0x04
     - override_band
     - 2:0
     - RW
     - 4
     - band driven while override_en is set
   * - 0x04
     - override_en
     - 3
     - RW
     - 0
     - band port and status follow override_band, and the sequence runs on unchanged
   * - 0x08
     - trim_value
     - 1:0
     - RW
     - 0
     - pump current while trim_override is set: 0 nominal, 1 for 1.2 times, 2 for 0.8 times, 3 nominal
   * - 0x08
     - trim_override
     - 2
     - RW
     - 0
     - trim port follows trim_value in place of the search's choice
   * - 0x0C
     - lock
     - 0
     - RO
     - 0
     - loop locked, PLL clock selectable
   * - 0x0C
     - lor
     - 1
     - RO
     - 0
     - reference stopped
   * - 0x0C
     - fail
     - 2
     - RO
     - 0
     - sequence ended in fail, or clk_fail
   * - 0x0C
     - clk_fail
     - 3
     - RO
     - 0
     - clk did not run for 5 us, from reset release or at any later time
   * - 0x0C
     - band
     - 6:4
     - RO
     - 4
     - band at the port
   * - 0x0C
     - state
     - 11:8
     - RO
     - 0
     - sequencer state, see the table below
   * - 0x0C
     - dll_locked
     - 12
     - RO
     - 0
     - locked flag of the delay-locked line, synchronised into pclk from the pin
   * - 0x10
     - count
     - 9:0
     - RO
     - 0
     - reference count of the last window
   * - 0x14
     - rail_steps
     - 7:0
     - RO
     - 0
     - band steps made on a rail flag after lock, saturating at 255
   * - 0x18
     - amp_value
     - 5:0
     - RW
     - 27
     - amplitude code driven while amp_override is set
   * - 0x18
     - amp_override
     - 6
     - RW
     - 0
     - amp port follows amp_value, and the sequence runs on unchanged
   * - 0x18
     - amp
     - 13:8
     - RO
     - 27
     - amplitude code at the port
Status words cross from clk into pclk, so they lag the logic by up to about
six pclk cycles. With clk dead they keep their reset values, apart from
fail, clk_fail and dll_locked. The amp field shows the override and the
clock fail's start code at once, because both are applied in pclk. The dll_locked bit is synchronised from the
pin straight into pclk, so it can differ from the sequencer's own view for
a few cycles around a change. The sequencer states are coded as follows.

.. list-table::
   :header-rows: 1
   :widths: 10 20 70

   * - Code
     - State
     - Activity
   * - 0
     - START
     - wait of at least 48 cycles, while vctrl parks, and for dll_locked, after release, before a second search, after a loss of reference and after a loss of dll_locked
   * - 1
     - SETTLE
     - 16 cycles on a new band before its count
   * - 2
     - COUNT
     - counting window of a search step
   * - 3
     - DECIDE
     - choice between the last two bands counted
   * - 4
     - PULL_IN
     - loop closed, waiting for lock
   * - 5
     - LOCKED
     - lock declared
   * - 6
     - NO_REF
     - reference lost, pump parked
   * - 7
     - FAILED
     - sequence ended, pump parked, outputs stopped, amp at START_CODE
   * - 8
     - KEPT_BAND
     - 17 cycles on the kept band with park high before its amplitude search
   * - 9
     - AMPLITUDE
     - amplitude code search in the kept band, park high

The trim port drives pump_trim, whose legs set the pump current (trim0 for
1.2 times, trim1 for 0.8 times).

5 Verification
==============

The logic bench (benches/logic.py, signoff bench logic) runs the cocotb
cases below on Icarus around the loop model in model/plant.py, with the
three corners of tests/cases/model_corners.json. Cases with the filter
preset at vpark see the counts of the band table exactly, so their expected
band is known. The figures come from a run of benches/logic.py on
2026-12-21 with the provisional parameters from the vco bench tables of the
CI run of 5dbadbc (model, not transistors). The four dll cases and the
figures of loss_of_reference come from the logic bench run by signoff sim
at tt on 2026-12-22 with tests/cases/model_corners.json (build/signoff/logic_dll).
The loop model gives dll_locked 200 ns after lor falls or the reference
returns, whichever is later, and holds it low while lor is high or the
reference is stopped. It also gives swing_high from a tail current set by
amp into a tank resistance that grows as the square of the band's
frequency, so the kept band's code is 22 to 34 at the three corners and
neighbouring bands differ by 3 to 5 codes, and it stops fb and clk below a
case's stop code. Every result marked 12-23 comes from benches/logic.py run on
2026-12-23 on the merge of the park driver (48-cycle start wait, refitted
parameter file), the code-set tail's start and floor codes (27 and 0, with
the plant's tank following the cell's DAC) and 8 cycles a search step.

On 2026-12-23 (branch park) the park driver cut the start wait to 40
cycles, and tests/cases/model_corners.json was fitted again by signoff sim
model at tt, ss_hot and ff_cold on the netlists of that day (the file
before came from 2026-12-21). With it every case passes but
drift_after_lock, and loss_of_lock, which failed on the older file,
passes. drift_after_lock fails because the refitted drift of band 4 at
ss_hot is +33.2 MHz from -40 to 105 C with the tail held, against -8.4 MHz
in the older file. From the lowest lock point at the cold end (0.406 V)
the drift takes vctrl below the low vwin flag, and the band steps once. It
fails the same way with the 256-cycle wait and the old park path, so it
follows the fit, not the driver. The control-voltage budget at ss_hot does
not close in the model bench either, with 0.380 V needed below vpark
against 0.220 V (doc/notes/logic-drift-refit.rst). band_tie now also
places the bands beside the tie at least 4 counts further off, because the
refitted band 5 at tt counts 254.5 once band 4 is placed at 254, above
band 4 and nearer the target than the tie.

.. list-table::
   :header-rows: 1
   :widths: 24 56 20

   * - Case
     - Stimulus and checks
     - Result
   * - lock_tt, lock_ss_hot, lock_ff_cold
     - from reset with vctrl at 0 V, band of the table, lock within 10 us,
       PLL clock selected, VCO within 100 ppm
     - pass, lock 6.70, 7.12 and 6.99 us (12-23)
   * - worst_residual_tt, _ss_hot, _ff_cold
     - from 0 V, bands placed for equal count errors on both sides
     - pass
   * - lock_point_lowest, lock_point_highest
     - ss_hot, kept band 3 counts off on either side of the target
     - pass, vctrl 0.406 and 0.719 V (12-23)
   * - band_edge_inside, band_edge_outside, band_tie
     - tt, band 3 counting 257.3, 254.7, and 258 against 254 for band 4
     - pass, band 3 in each
   * - residual_vwin_0p38_low, _0p38_high, residual_vwin_0p32_low
     - ss_hot lock points above with vwin thresholds 0.38 or 0.32 V from the
       rails, no rail step
     - pass
   * - short_0p1, short_0p3, short_0p5
     - ss_hot, band 7 passes the search 3 counts slow but reaches 0.1%,
       0.3% or 0.5% short of the target at the clamp, two closes then fail
     - pass
   * - lock_timeout
     - tt, no pump current and a band 2 counts off, two attempts of at least
       5 us, then fail
     - pass
   * - loss_of_lock
     - pump dead in lock and the VCO 0.5% off, lock and PLL select drop,
       then fail
     - pass, lock lost 1.07 us after the pump died (12-23); it failed on the
       parameter file of 2026-12-21, where lock was declared again on the
       free-running VCO
   * - no_band
     - every band at least 5% slow, fail reported in the status register
     - pass
   * - loss_of_reference
     - reference stopped high in lock, lor, stop select and parked pump
       within 200 ns, relock when the reference returns
     - pass, lor 108 ns, relock 6.85 us after the reference returns (12-23)
   * - dll_slow_start
     - tt, the line locks 5 us after power-up, START held with the pump
       parked and the status DLL bit clear at 4 us, pump enabled only after
       dll_locked, lock within 10 us of it
     - pass, dll_locked 4.90 us, pump 8.56 us, lock 11.12 us after release (12-23)
   * - dll_relock_after_outage
     - tt, 1 us reference outage in lock with the line taking 4 us to relock,
       START held with the pump parked 3 us after lor falls, pump enabled
       only after dll_locked returns, relock
     - pass, dll_locked 4.17 us, pump 7.83 us, lock 10.39 us after the
       reference returns (12-23)
   * - dll_never_locks
     - tt, dll_locked never rises, fail after the 10 us wait with no loop
       close, no lock and the DLL bit clear
     - pass, fail 10.15 us after release (12-23)
   * - dll_loss_in_lock
     - tt, dll_locked low for 0.5 us in lock, lock and PLL select gone and
       the pump parked within 0.1 us, relock from START
     - pass, relock 6.74 us after the drop (12-23)
   * - dead_clock
     - no clk, reset outputs and the start code held, fail from the
       watchdog at 5 us, bypass and status over APB
     - pass, fail 5.02 us after release (12-23)
   * - clock_stop_after_lock
     - tt, the tank stops in lock, fail within 5 to 5.1 us of the last clk
       edge, amp back to the start code with fail, reset values on every
       clk-domain output, and still so 1 us after the tank runs again
     - pass, fail 5.01 us after the last edge (12-23)
   * - kept_band_tt
     - tt with band 4 85.3 MHz slow and band 5 36.5 MHz fast (the tuning
       table of the clock-path review, TL-2), band 4 counted last and band
       5 kept, band final 17 cycles or more before park falls, the plant's
       code of band 5 at close
     - pass, 42 cycles, code 26 (12-23)
   * - kept_band_ss_hot
     - ss_hot as in the parameter file, band 6 counted last and band 5
       kept, with the same checks
     - pass, 82 cycles, code 34 (12-23)
   * - rail_step_parks
     - tt, 2% drift after lock, one band step from 3 to 4 with park high
       and the pump off before the band changes, band final 17 cycles or
       more before park falls, the plant's code of band 4, relock
     - pass, 66 cycles, code 30 (12-23)
   * - amplitude_stuck_low, amplitude_stuck_high
     - tt, swing_high held low or high, the code walks to 63 or to the
       floor 0 and the sequence fails without a close, amp back to the
       start code
     - pass, fail 6.84 and 6.13 us after release (12-23)
   * - amplitude_floor
     - tt, a tank four times too strong whose fb would stop below the floor
       code 0, fail at the floor with clk running on and no clock fail
     - pass (12-23)
   * - amplitude_longest_search
     - ss_hot, a tank weakened until the kept band flips 32 codes above the
       start code, as the code-set tail at ss_hot in band 4, one step at a
       time, lock within 10 us
     - pass, code 59, lock 9.13 us after release (12-23)
   * - lock_cycles
     - ss_hot from reset, clk cycles in each state against the plan's lock
       budget, lock within 10 us
     - pass, see the table below (12-23)
   * - rail_during_pull_in
     - flags of 0.4 to 0.5 us in the first window, after it, and across the
       first end of window at which lock could be declared, one close only
       and lock after the last flag
     - pass, lock 3.2 us after close, 7.34 us after release (12-23)
   * - drift_after_lock
     - ss_hot, highest lock point at the cold end, drift_hz of the
       parameter file over 3 us, no band step
     - fail, 1 rail step: drift_hz is +33.2 MHz in the refitted file
       (12-23, listed as pending)
   * - drift_rail_step
     - tt, 4% drift after lock, one band step with the outputs stopped
     - pass
   * - bypass_and_stop
     - mode changes over APB in lock
     - pass
   * - reset_mid_search
     - rst_n asserted 1.5 us after release, reset values at once, relock
     - pass
   * - registers
     - reset values, every writable bit, read-only registers, band and
       amplitude overrides, the code in lock against the plant's
     - pass
   * - reset_unknown
     - plain Icarus testbench, 51 output bits sampled every 0.25 ns from the
       reset edge on, with no clock, each clock alone, release without clk,
       a second reset in mid-search, and clk stopped until the watchdog
       fails and started again
     - pass, no unknown bit (12-23)

The case lock_cycles gives the cycles of each state of a lock from reset
at ss_hot against the plan's budget, from benches/logic.py on 2026-12-23
with the park driver's 48-cycle start wait, the code-set tail's start and
floor codes and 8 cycles a search step, on the parameter file that the
model bench fitted with the driver (at 8439abe the wait was 256 cycles,
904 cycles in all and lock 9.14 us after release). The clock start counts
only the reset synchronisers, because the plant's clk runs from the start.
The gain count and the park at the predicted lock point are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - Step
     - Plan
     - RTL
     - State
   * - clock start and synchronisers
     - 12
     - 3
     -
   * - start wait
     - 40
     - 48
     - START
   * - band search
     - 320
     - 321
     - SETTLE, COUNT, DECIDE
   * - kept band settled
     - 17
     - 17
     - KEPT_BAND
   * - amplitude code (7 steps at ss_hot)
     - 40
     - 66
     - AMPLITUDE
   * - loop gain counted
     - 204
     - not built
     -
   * - C1 parked at the lock point
     - 1
     - not built
     -
   * - pull-in and lock windows
     - 256
     - 256
     - PULL_IN
   * - total, lock 7.12 us after release
     - 890
     - 711
     -
