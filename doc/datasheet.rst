.. ----------------------------------------------------------------------
.. datasheet.rst  kaiden-clock datasheet
.. ----------------------------------------------------------------------

=======================
kaiden-clock datasheet
=======================

1 Description
=============

kaiden-clock is a 3.2 GHz quadrature clock PLL for the PHY of a wide
stacked-memory interface, built in IHP SG13G2 with the 1.2 V lv devices. It
locks an LC oscillator at 6.4 GHz to a 400 MHz reference and gives two CMOS
clocks, clk_i and clk_q, with Q lagging I by 90 degrees. It works from 1.14
to 1.26 V and from -40 to 105 C.

A pulse-interpolating charge pump sets it apart. A four-tap interpolator
repeats each detector pulse four times, a quarter of the reference period
apart, into four pump units of a quarter of the pump current each, so the
ripple at the first three reference harmonics cancels and the reference spur
falls without narrowing the loop.

The control logic runs at 100 MHz from the feedback clock divided by 4. From
reset it searches the VCO band by counting reference cycles, closes the loop,
sets the pump trim from the count of the band it keeps, declares lock,
watches the reference and the control voltage, and selects each output
between the PLL clock, the reference and a clean stop.

2 Ports
=======

The IP's ports are listed below. The analog top level is
spice/kaiden_clock.spice and the logic is rtl/kaiden_ctrl.sv.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V +/- 5%
   * - ref
     - in
     - 400 MHz CMOS reference from the clock spine, through its own source impedance
   * - clk_i, clk_q
     - out
     - 3.2 GHz CMOS clocks, Q lagging I by 90 degrees
   * - rst_n
     - in
     - asynchronous reset, active low; the outputs are stopped from reset on, also without a clock
   * - pclk, psel, penable, pwrite, paddr[7:0], pwdata[31:0], prdata[31:0], pready
     - in, out
     - APB register block in the pclk domain, zero wait states
   * - lock, lor, fail
     - out
     - status flags

Between the logic and the analog top level run band[2:0], pump_en, park,
trim0, trim1, sel0, sel1 and lor, and back vwin_low and vwin_high (the
window comparator on vctrl) and clk (fb divided by 4).

3 Modes and registers
=====================

The mode register selects automatic operation, bypass (the reference at
both outputs) or stop. The register map and the sequence from reset are
given in doc/registers.rst. In automatic mode the logic runs the sequence
below.

1. Reset holds band 4, park, the pump off and both outputs stopped.
2. 32 logic cycles after the clock starts, the band search sets each band
   bit from the top, waits 16 cycles and counts reference cycles over 64
   (256 expected, 0.4% a count), then counts the neighbouring band on the
   other side and keeps the nearer count.
3. The pump trim is set from that count: two counts or more fast adds a
   fifth of the pump current, two counts or more slow takes a fifth away.
4. The loop closes. Lock is declared when the count error summed over the
   last three windows is within one count and vwin flags neither rail; the
   outputs then switch to the PLL clock.
5. Loss of reference raises lor, parks the pump and stops both outputs; the
   logic searches and relocks when the reference has counted again for 16
   cycles. A loop that has not locked 5 us after closing is searched once
   more and then ends in fail.

4 Performance
=============

The table below holds every row of the sign-off with its limit, the worst
figure over the corners it runs at, that corner, its source (model,
schematic or extracted layout) and the run that made it. Rows not met stand
in signoff/pending with their reasons.

.. results: written by scripts/results.py, do not edit by hand

.. end of results

5 Loop
======

The loop is a type-II third-order charge-pump loop with N = 16. Its
figures come from the model bench, which fits the loop at each corner from
short block runs of its own: the VCO frequency of each band at vpark and
the tuning curve of the band the search leaves, the pump current through
the trim block at each trim, the filter's transimpedance, and the tap
delays, ripple and net current of a lock run of the transistor detector,
interpolator and pump. The band search can leave its band up to half a
band step and one count from the target at vpark, so each figure is given
at the lowest, middle and highest lock point, with the pump trim that the
logic sets there. The table below gives them from LOOP_RUN.

LOOP_TABLE

The closed-loop transfer from reference phase to output phase at the
three lock points of each corner is drawn below.

.. image:: plots/transfer.png

The settling run on the transistor detector, interpolator and pump, with
the phase-domain oscillator fitted to the corner's VCO, is drawn below with
the fitted model's step response. The model agrees with the run within
AGREEMENT of the start error over the settling window.

.. image:: plots/lock_tt.png

6 Jitter
========

Random jitter at the 3.2 GHz output from 10 kHz to 200 MHz is an estimate
from .noise at frozen bias points and simulated sensitivities, because
ngspice has no periodic noise analysis and its devices are silent in
transient. The VCO's sensitivity comes from small charge kicks at several
phases of its cycle in one transient. The table below gives the estimate
by source at the corner's own lock point, in fs rms, from JITTER_RUN.

JITTER_TABLE

7 Spur
======

The reference spur at 400 MHz offset is computed from the pump current of
a lock run through the filter's transimpedance and the Kvco of each lock
point, scaled by the trimmed pump current, and divided by 2 for the
3.2 GHz output. SPUR_TEXT

8 Lock and loss of reference
============================

LOCK_TEXT

.. image:: plots/loss_of_reference.png

9 Power
=======

POWER_TEXT
