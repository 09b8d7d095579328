.. ----------------------------------------------------------------------
.. logic-amplitude-code.rst  Amplitude code, kept band and clock watchdog
.. ----------------------------------------------------------------------

Amplitude code, kept band and clock watchdog
============================================

1 Design
--------

The VCO tail was held as charge on a capacitor while park was low, and
the hold droops until the tank stops within milliseconds (Review of the
clock path, TL-1). The tail is being redesigned as a static current DAC
set by a 6-bit code, with a swing comparator beside it. The logic keeps
that code in ctrl_amplitude, drives it on amp[5:0] and reads the
comparator on swing_high through a two-flop synchroniser.

Reset applies START_CODE, also before clk runs, and every START sets the
code back to it, so the band search always counts at one code. The search
starts from the present code and moves one step at a time. A first read
that is high steps down until a code reads low and then steps back up by
one. A first read that is low steps up until a code reads high. The code
kept is the lowest code that reads high, with the code below it read low,
and the comparator's set point is placed half a nominal step below the
target swing, so the upper code of the pair is the nearer one. The code
never goes below FLOOR_CODE, because clk is fb divided by 4 and a tank
that stops takes the logic's clock with it. A comparator that never
changes sign, high at FLOOR_CODE or low at code 63, ends the sequence in
FAILED, and FAILED returns the code to START_CODE so that a comparator
stuck low cannot leave the tail at full scale. START_CODE (27) and
FLOOR_CODE (0) are parameters of kaiden_ctrl, the codes that the second
code-set tail measured on its own bench (see the note on the VCO
amplitude set by a code). That cell is not in the IP yet, so the codes
drive nothing on the analog top level.

2 Kept band before the close
----------------------------

DECIDE used to set the kept band and drop park on the same edge, while the
band output followed one cycle later, so the analog side settled in the
last band counted and not in the band kept (Review of the clock path,
TL-2). DECIDE now only sets the kept band. The sequencer holds park high
and the pump off for 17 cycles in KEPT_BAND, runs the amplitude search in
AMPLITUDE, and closes the loop when the search ends. A rail step after
lock parks the pump on the same edge as the band change and goes through
KEPT_BAND and AMPLITUDE in the same way. The band output is thus final for
at least 17 cycles before park falls, and the code at the close is the kept
band's own.

On the landed RTL the band entry of the logic bench, reading the band on
the edge where pump_en rose, gave band 6 at ss_hot against band 5 kept,
which is TL-2 seen from the bench. The entry now reads 0.1 us after the
close.

3 Cycles
--------

Each step of the sequence costs the cycles of clk given below. A search
with r reads of the comparator takes 2 + 8 r cycles, the first read at
the present code, so a code 4 steps from the start costs 42 cycles.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Step
     - Cycles
     - Reason
   * - kept band settled (KEPT_BAND)
     - 17
     - band output final for 16 cycles before the first read
   * - first read of the comparator
     - 9
     - entry and STEP_CYCLES
   * - each further read
     - 8
     - STEP_CYCLES, comparator and synchroniser
   * - loop close after the last read
     - 1
     - done flag to the sequencer

With the first plant's codes (39 to 44 in the kept bands of the three
corners) and 10 cycles a step, lock from reset came at 8.76 us at tt, 9.14 us at ss_hot and 9.16 us at
ff_cold, against 8.37 to 8.48 us on the landed RTL (logic bench, 8439abe,
2026-12-22). The case dll_slow_start now locks 11.06 us after release with
the delay-locked line locked at 4.90 us, still within 10 us of the line's
lock, which is its check. The start wait of 256 cycles is the largest
step left against the plan's budget of 40, and the margin to 10 us at
ss_hot is 0.86 us. The park driver has since cut the wait to the plan's
40 cycles, then 48 for the reason of section 8, and lock from reset came at 6.55 to 6.96 us with the first
plant's codes (signoff sim model at tt, ss_hot and ff_cold, 2026-12-23,
branch park; doc/notes/park-driver.rst). Section 8 gives the figures with
the code-set tail's codes and 8 cycles a step.

4 Clock watchdog
----------------

The watchdog counted only until clk first ran (Review of the clock path,
PR-1). A heartbeat in the clk domain now toggles every fourth cycle and
crosses into pclk through a two-flop synchroniser, and the watchdog counts
pclk cycles while it keeps its level, at all times. After 5 us it raises
fail, amp returns to START_CODE at once through a multiplexer driven from
the pclk flop, and the clk domain's reset synchroniser is held in reset
until rst_n, so park, pump_en, band, sel0 and the automatic trim return to
their reset values even while the tank restarts at the start code. A
heartbeat toggled on every cycle would be sampled at the same level every
time by a pclk at half the rate of clk. The fourth-cycle toggle needs a
pclk of 30 MHz or more.

In the case clock_stop_after_lock the tank stopped in lock at tt, and fail
came 5.01 us after the last clk edge, against 5.02 us after release with
no clk at all in dead_clock (logic bench, 8439abe, 2026-12-22).

5 Plant
-------

The loop model takes the swing a side as 2/pi of the tail current into
the tank resistance Q w L, with Q taken in proportion to f, so the
resistance grows as f squared and neighbouring bands differ by 3 to 5
codes. The tail follows the code-set tail's DAC, 85 base units and one
unit a code (23.7 uA of tail a unit), scaled by vdd over 1.2 V, and the
set point is half a code below the swing of code 27 at tt and 6.4 GHz.
The cell's own spread over process and temperature is not in the model
(section 8). The tank runs down to code 0, as the cell does at the floor,
and a case can set a stop code below which the tank stops, and with it fb
and clk.

6 Changes to existing cases
---------------------------

The close now comes about 0.2 to 0.7 us later, so rail_during_pull_in waits
up to 7 us for it instead of 6 us. Every other case kept its stimulus and
checks, and loss_of_lock still fails as before. A first version of
rail_step_parks used the 4% drift of drift_rail_step, which needs two
bands, and the retry after the first step then searched again. It now
uses 2% drift, which moves band 3's lock point at tt from 0.66 to 0.94 V
while band 4 holds it at 0.70 V, so the band steps exactly once.

7 Routed logic
--------------

With the amplitude search, the heartbeat and the amp register, the routed
logic kept a worst setup slack of 0.358 ns and a hold slack of 0.114 ns
with no route violation, and draws 4.28 mW at typical against the row's
4.5 mW, up from 3.92 mW in the clean-clone CI run of f545e89 (flow bench,
f33af05, 2026-12-22). The pclk to clk reset path of the watchdog is left
untimed by the asynchronous clock groups of flow/constraint.sdc, because
its release comes from rst_n alone.

8 Codes of the second code-set tail
-----------------------------------

The second code-set tail flips at code 27 at tt, 54 at ss_hot and 10 at
ff_cold in the preset bands, and at 19 to 52 at the crossings, so a
search from code 27 takes up to 27 steps there and 32 at ss_hot in
band 4 (vco_code runs of 2026-12-23 with the bandgap set point). The
logic's own search, run on the cell through ngspice's d_cosim, ended on
the flip codes at the three corners with the earlier comparator and at tt
with the new one (amp_search bench, 2026-12-23). The logic now takes the cell's START_CODE 27 and FLOOR_CODE
0, and the plant's tank follows the cell's DAC: 85 base units and one unit
a code, with the flip at code 27 at tt and 6.4 GHz. The plant's corners
differ only in supply, frequency and band, so it flips at codes 26, 34
and 22 in the bands nearest 6.4 GHz at tt, ss_hot and ff_cold (amp_code of
model/plant.py on tests/cases/model_corners.json), not at the cell's 54
and 10.

The park driver cut the start wait from 256 to 48 cycles, which pays for
the longer search, and the step is 8 cycles of clk. At 8 cycles every
read of the cell's search in a running tank came at least 18 ns after the
comparator had settled at tt, ss_hot and ff_cold, while at 7 cycles the
one-step move down to code 52 at ss_hot left 8.6 ns (see the note on the
VCO amplitude set by a code, section 6.1). The table below gives the
logic bench's figures on the loop model (benches/logic.py, 2026-12-23, on the merge of the
park driver, the codes and plant above and the 8-cycle step).
amplitude_longest_search weakens the tank at ss_hot until the kept band
flips 32 codes above the start code, as the cell does at ss_hot in band 4.

========================= ===== ==========
Case                      Reads Lock (us)
========================= ===== ==========
lock_cycles (ss_hot)      8     7.117
amplitude_longest_search  33    9.130
========================= ===== ==========

lock_cycles counted 66 cycles in AMPLITUDE, the 2 + 8 r of section 3, and
711 in all. The longest search leaves 0.87 us of the 10 us.

The start wait is 48 cycles rather than the plan's 40. With 40 the routed
logic's power estimate read 5.19 mW against 4.29 mW with 48 and 4.27 mW
with 64 (flow bench at tt, routed logic, 2026-12-23), over logic_power's 4.5 mW, while
the timing and cell count hardly moved. The flow's estimate propagates a
fixed input activity through the netlist, and the comparator that
START's count of 40 gave raised the combinational share from 0.17 to
0.81 mW. The 8 cycles cost 0.08 us of lock time.

