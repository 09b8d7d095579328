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

3.1 Sequence
------------

The mode register selects automatic operation, bypass (the reference at
both outputs) or stop. In automatic mode the logic runs the sequence
below.

1. Reset holds band 4, park, the pump off and both outputs stopped.
2. 32 logic cycles after the clock starts, the band search sets each band
   bit from the top, waits 16 cycles and counts reference cycles over 64
   (256 expected, 0.4% a count), then counts the neighbouring band on the
   other side and keeps the nearer count.
3. The pump trim is set from that count. Two counts or more fast adds a
   fifth of the pump current, and two counts or more slow takes a fifth away.
4. The loop closes. Lock is declared when the count error summed over the
   last three windows is within one count and vwin flags neither rail. The
   outputs then switch to the PLL clock.
5. Loss of reference raises lor, parks the pump and stops both outputs. The
   logic searches and relocks when the reference has counted again for 16
   cycles. A loop that has not locked 5 us after closing is searched once
   more and then ends in fail.

3.2 Output select
-----------------

Both outmux blocks decode sel0 and sel1 as given below. sel0 is high only
in lock in automatic mode with no loss of reference, and sel1 follows the
bypass mode alone, so bypass works without clk. In bypass a loss of
reference stops the outputs through the lor input of the outmux.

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

3.3 Register map
----------------

The registers sit on an APB slave in the pclk domain with zero wait
states. They are 32 bits wide on word addresses. Bits not listed read as 0
and ignore writes, and a read of an unlisted address returns 0. The map is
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
     - sequence ended in fail, or clk never started
   * - 0x0C
     - clk_fail
     - 3
     - RO
     - 0
     - clk did not start within 5 us of reset release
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

Status words cross from clk into pclk, so they lag the logic by up to about
six pclk cycles. With clk dead they keep their reset values, apart from
fail and clk_fail. The sequencer states are coded as follows.

.. list-table::
   :header-rows: 1
   :widths: 10 20 70

   * - Code
     - State
     - Activity
   * - 0
     - START
     - wait of 256 cycles after release or before a second search, while vctrl parks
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
     - sequence ended, pump parked, outputs stopped

doc/registers.rst gives the crossings between the domains, the sequence in
full and the logic bench's cases.

4 Performance
=============

The table below holds every row of the sign-off with its limit, the worst
figure over the corners it runs at, that corner, its source (model,
schematic or extracted layout) and the run that made it. Rows not met stand
in signoff/pending with their reasons.

.. results: written by scripts/results.py, do not edit by hand

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Unit
     - Corner
     - Source
     - Met
     - Run
   * - vco_low
     - <= 6.24
     - 5.922
     - GHz
     - ff_cold
     - schematic, div2q extracted
     - yes
     - CI run of 5470502 on 2026-12-21
   * - vco_high
     - >= 6.56
     - 6.782
     - GHz
     - ss_hot
     - schematic, div2q extracted
     - yes
     - CI run of 5470502 on 2026-12-21
   * - vco_overlap
     - >= 33.34
     - 40.03
     - %
     - ss_hot
     - schematic, div2q extracted
     - yes
     - CI run of 5470502 on 2026-12-21
   * - divider_low
     - <= 5.9
     - 5.4
     - GHz
     - tt
     - schematic, div2q extracted
     - yes
     - CI run of 5470502 on 2026-12-21
   * - divider_high
     - >= 6.9
     - 6.65
     - GHz
     - ss_hot
     - schematic, div2q extracted
     - no
     - CI run of 5470502 on 2026-12-21
   * - iq_phase
     - >= -2.5 and <= 2.5
     - 2.823
     - deg
     - ss_hot, 3sigma of 10 samples
     - schematic, div2q extracted
     - no
     - CI run of 5470502 on 2026-12-21
   * - spur
     - <= -45
     - -95.57
     - dBc
     - ff_cold
     - model
     - yes
     - CI run of 5470502 on 2026-12-21
   * - spur_stretch (stretch)
     - <= -48
     - -95.57
     - dBc
     - ff_cold
     - model
     - yes
     - CI run of 5470502 on 2026-12-21
   * - spur_mismatch
     - <= -45
     - -89.32
     - dBc
     - tt sample 1
     - schematic
     - yes
     - CI run of 5470502 on 2026-12-21
   * - bandwidth
     - >= 2.5 and <= 5
     - 4.963
     - MHz
     - ff_cold
     - model
     - yes
     - CI run of 5470502 on 2026-12-21
   * - peaking
     - <= 1.5
     - 0.853
     - dB
     - ff_cold
     - model
     - yes
     - CI run of 5470502 on 2026-12-21
   * - lock_time
     - <= 10
     - 8.371
     - us
     - ss_hot
     - model
     - yes
     - CI run of 5470502 on 2026-12-21
   * - lor_flag
     - <= 200
     - 109.7
     - ns
     - ff_cold
     - model
     - yes
     - CI run of 5470502 on 2026-12-21
   * - jitter
     - <= 1.5
     - 0.2756
     - ps
     - tt
     - model
     - yes
     - CI run of 5470502 on 2026-12-21
   * - jitter_stretch (stretch)
     - <= 1.1
     - 0.2756
     - ps
     - tt
     - model
     - yes
     - CI run of 5470502 on 2026-12-21
   * - power
     - <= 36
     - 31.63
     - mW
     - tt
     - schematic, div2q extracted
     - yes
     - CI run of 5470502 on 2026-12-21
   * - lock_typical
     - <= 10
     - 2.891
     - ps
     - tt
     - schematic, div2q extracted
     - yes
     - CI run of 5470502 on 2026-12-21
   * - lock_corners
     - <= 10
     - 5.249
     - ps
     - ss_hot
     - schematic, div2q extracted
     - yes
     - CI run of 5470502 on 2026-12-21
   * - lock_count
     - <= 0
     - 0
     -
     - tt
     - schematic, div2q extracted
     - yes
     - CI run of 5470502 on 2026-12-21
   * - lock_sign
     - >= 0.5 and <= 2
     - 0.4194
     -
     - ss_hot
     - schematic, div2q extracted
     - no
     - CI run of 5470502 on 2026-12-21
   * - model_agreement
     - <= 20
     - 9.82
     - %
     - tt
     - schematic, div2q extracted
     - yes
     - CI run of 5470502 on 2026-12-21
   * - stop_pulse
     - >= 125
     - 152.4
     - ps
     - ss_hot
     - schematic
     - yes
     - CI run of 5470502 on 2026-12-21
   * - logic_failures
     - <= 0
     - 1
     -
     - tt
     - logic bench on the model
     - no
     - CI run of 5470502 on 2026-12-21
   * - logic_unknown
     - <= 0
     - 0
     -
     - tt
     - logic bench on the model
     - yes
     - CI run of 5470502 on 2026-12-21
   * - setup_slack
     - >= 0
     - not measured
     - ns
     -
     -
     - no
     -
   * - hold_slack
     - >= 0
     - not measured
     - ns
     -
     -
     - no
     -
   * - route_violations
     - <= 0
     - not measured
     -
     -
     -
     - no
     -
   * - bias_vpark
     - >= -20 and <= 20
     - -0.0006265
     - mV
     - ff_cold
     - schematic
     - yes
     - CI run of 5470502 on 2026-12-21
   * - bias_start
     - <= 250
     - 126.8
     - ns
     - ss_hot
     - schematic
     - yes
     - CI run of 5470502 on 2026-12-21
   * - vwin_low
     - >= 0.32 and <= 0.38
     - 0.3737
     - V
     - ff_cold
     - schematic
     - yes
     - CI run of 5470502 on 2026-12-21
   * - vwin_high
     - >= 0.32 and <= 0.38
     - 0.3731
     - V
     - ff_cold
     - schematic
     - yes
     - CI run of 5470502 on 2026-12-21
   * - interp_width
     - <= 100
     - 36.86
     - ps
     - ff_cold
     - schematic
     - yes
     - CI run of 5470502 on 2026-12-21
   * - interp_tap_min
     - >= 406
     - 419.2
     - ps
     - ff_cold
     - schematic
     - yes
     - CI run of 5470502 on 2026-12-21
   * - interp_tap_max
     - <= 844
     - 802.9
     - ps
     - ss_hot
     - schematic
     - yes
     - CI run of 5470502 on 2026-12-21
   * - interp_updn_skew
     - <= 5
     - 10.65
     - ps
     - tt sample 2
     - schematic
     - no
     - CI run of 5470502 on 2026-12-21
   * - pfd_reset
     - >= 150
     - 202.6
     - ps
     - ff_cold
     - schematic
     - yes
     - CI run of 5470502 on 2026-12-21
   * - pfd_skew
     - >= -3 and <= 3
     - -0.7438
     - ps
     - ss_hot
     - schematic
     - yes
     - CI run of 5470502 on 2026-12-21
   * - pfd_gain
     - >= 1
     - 1
     -
     - tt
     - schematic
     - yes
     - CI run of 5470502 on 2026-12-21
   * - pump_up
     - >= 128 and <= 192
     - 144.4
     - uA
     - ss_hot
     - schematic
     - yes
     - CI run of 5470502 on 2026-12-21
   * - pump_dn
     - >= 128 and <= 192
     - 143.8
     - uA
     - ss_hot
     - schematic
     - yes
     - CI run of 5470502 on 2026-12-21
   * - pump_match
     - <= 2
     - 1.908
     - %
     - ff_cold
     - schematic
     - yes
     - CI run of 5470502 on 2026-12-21
   * - clamp_low
     - >= 0.25
     - 0.1253
     - V
     - ff_cold
     - schematic
     - no
     - CI run of 5470502 on 2026-12-21
   * - clamp_high
     - >= 0.25
     - 0.1323
     - V
     - ff_cold
     - schematic
     - no
     - CI run of 5470502 on 2026-12-21
   * - park
     - <= 5
     - 1.606
     - mV
     - ss_hot
     - schematic
     - yes
     - CI run of 5470502 on 2026-12-21
   * - static_offset
     - >= -0.3 and <= 0.3
     - 0.4742
     - uA
     - ss_hot
     - schematic
     - no
     - CI run of 5470502 on 2026-12-21
   * - spur_corners
     - <= -45
     - -97.55
     - dBc
     - ff_cold
     - schematic
     - yes
     - CI run of 5470502 on 2026-12-21
   * - device_voltage
     - <= 1.65
     - 1.618
     - V
     - ff_cold
     - schematic, div2q extracted
     - yes
     - CI run of 5470502 on 2026-12-21
   * - divider_margin
     - >= 0
     - -151.9
     - mV
     - ff_cold
     - schematic, div2q extracted
     - no
     - CI run of 5470502 on 2026-12-21
   * - tspc_f_max
     - >= 1
     - 3.6
     - GHz
     - tt
     - schematic
     - yes
     - CI run of 5470502 on 2026-12-21
   * - cml2cmos_duty
     - >= 47 and <= 53
     - 52.47
     - %
     - tt sample 4
     - schematic
     - yes
     - CI run of 5470502 on 2026-12-21
   * - cml2cmos_iq
     - >= -1 and <= 1
     - -5.76
     - deg
     - tt, 3sigma of 10 samples
     - schematic
     - no
     - CI run of 5470502 on 2026-12-21
   * - outmux_duty
     - >= 47 and <= 53
     - 52.91
     - %
     - ss_hot
     - schematic
     - yes
     - CI run of 5470502 on 2026-12-21
   * - outmux_order
     - >= 0 and <= 117
     - 390.7
     - ps
     - tt
     - schematic
     - no
     - CI run of 5470502 on 2026-12-21
   * - outmux_bypass_skew
     - <= 78
     - 6.39
     - ps
     - ff_cold
     - schematic
     - yes
     - CI run of 5470502 on 2026-12-21
   * - duty_clk_i
     - >= 47 and <= 53
     - 52.45
     - %
     - tt
     - schematic, div2q extracted
     - yes
     - CI run of 5470502 on 2026-12-21
   * - duty_clk_q
     - >= 47 and <= 53
     - 52.32
     - %
     - tt
     - schematic, div2q extracted
     - yes
     - CI run of 5470502 on 2026-12-21
   * - iq_clk
     - >= -2.5 and <= 2.5
     - 1.816
     - deg
     - ff_cold
     - schematic, div2q extracted
     - yes
     - CI run of 5470502 on 2026-12-21
   * - lor_stop
     - <= 2
     - 1.51
     - ns
     - ss_hot
     - schematic
     - yes
     - CI run of 5470502 on 2026-12-21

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
logic sets there. The table below gives them from the CI run of 5470502.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock point
     - vctrl (V)
     - Kvco (MHz/V)
     - Pump (uA)
     - Bandwidth (MHz)
     - Peaking (dB)
   * - tt
     - lowest, middle, highest
     - 0.388, 0.480, 0.790
     - 396, 414, 485
     - 194, 194, 135
     - 4.32, 4.56, 3.60
     - 0.60, 0.58, 0.68
   * - ss_hot
     - lowest, middle, highest
     - 0.350, 0.703, 0.748
     - 270, 534, 543
     - 158, 111, 111
     - 2.58, 3.77, 3.84
     - 0.75, 0.58, 0.57
   * - ff_cold
     - lowest, middle, highest
     - 0.417, 0.602, 0.823
     - 385, 375, 379
     - 258, 220, 181
     - 4.96, 4.03, 3.30
     - 0.64, 0.74, 0.85

The middle point is the corner's own lock point. The lowest point at
ss_hot is held at the low vwin flag, where lock is still declared. The
control-voltage budget (the furthest lock point, the band's drift over
-40 to 105 C, and the tolerances of vpark and of the vwin flags) closes at
no corner: 0.291 V below vpark and 0.263 V above are needed against
0.250 V at tt, 0.620 V and 0.251 V against 0.220 V at ss_hot, and 0.284 V
below against 0.280 V at ff_cold, where the side above closes (0.264 V).
Where it does not close, a rail flag that persists
a whole window after lock steps the band towards the centre with the
outputs stopped, and the logic relocks; the logic bench's drift cases run
that step.

The closed-loop transfer from reference phase to output phase at the
three lock points of each corner is drawn below.

.. image:: plots/transfer.png

The settling run on the transistor detector, interpolator and pump, with
the phase-domain oscillator fitted to the corner's VCO, is drawn below with
the fitted model's step response. The runs end 2.89 ps off at tt,
5.25 ps at ss_hot and 3.12 ps at ff_cold, and the model fitted at each
corner (the same block runs, with the pump's net current at zero phase
error) stays within 9.8%, 6.4% and 8.4% of the start error of the run over
the whole settling window (CI run of 5470502, limit 20%). The VCO runs of
both benches carry the extracted div2q as the tank's load.

.. image:: plots/lock_tt.png

6 Jitter
========

Random jitter at the 3.2 GHz output from 10 kHz to 200 MHz is an estimate
from .noise at frozen bias points and simulated sensitivities, because
ngspice has no periodic noise analysis and its devices are silent in
transient. The VCO's sensitivity comes from small charge kicks at several
phases of its cycle in one transient. The table below gives the estimate
by source at the corner's own lock point, in fs rms, from the CI run of 5470502.

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss_hot
     - ff_cold
   * - reference path
     - 52
     - 83
     - 32
   * - detector, interpolator and pump
     - 213
     - 372
     - 132
   * - pump bias
     - 8
     - 19
     - 5
   * - filter resistors
     - 73
     - 141
     - 66
   * - VCO
     - 91
     - 156
     - 69
   * - VCO tail bias
     - 81
     - 135
     - 134
   * - feedback dividers
     - 62
     - 111
     - 37
   * - cml2cmos and outmux
     - 64
     - 137
     - 30
   * - total
     - 276
     - 489
     - 218

The total at tt, 0.28 ps, meets the 1.5 ps limit and the 1.1 ps stretch
row. The VCO tail takes nbias through its own filter (vco_bias), which
brought its row at tt from 195 fs to under 100 fs.

7 Spur
======

The reference spur at 400 MHz offset is computed from the pump current of
a lock run through the filter's transimpedance and the Kvco of each lock
point, scaled by the trimmed pump current, and divided by 2 for the
3.2 GHz output. The worst lock point gives -110.6 dBc at tt, -110.0 dBc at
ss_hot and -95.6 dBc at ff_cold (CI run of 5470502), against the -45 dBc
limit and the -48 dBc stretch row.

8 Lock and loss of reference
============================

From reset, with vctrl at 0 V, the logic waits 2.56 us for vctrl to park,
searches the band in four counted steps, closes the loop and declares lock
after three windows. With the logic in Icarus around the model of each
corner, at the worst search residual and with the loop closing 1 ns early
or late, lock comes after 8.33 to 8.37 us (limit 10 us), and the
loss-of-reference flag rises 106 to 110 ns after the last reference edge
(limit 200 ns), both in the CI run of 5470502. The waveforms below come from the
logic bench's loss-of-reference case at tt: lor rises, the pump parks, both
outputs stop, and the loop searches and relocks when the reference
returns.

.. image:: plots/loss_of_reference.png

9 Power
=======

The analog IP draws 31.6 mW at tt in lock over ten reference cycles on the
whole transistor deck with the extracted div2q (CI run of 5470502, limit
36 mW), 22.5 mW at ss_hot and 42.8 mW at ff_cold. The routed control
logic draws 3.92 mW at typical (1.2 V, 25 C) with every input toggling 0.1
times a cycle of its clock (flow bench, signoff sim flow, 2026-12-21).

10 Layout
=========

div2q is the drawn block. It is laid out in Magic by layout/div2q.tcl from
the kit's device generators, with common-centroid pairs, mirrored I and Q
latches and the dummy clock input on Q, and signed off on its own by
signoff/div2q.toml: the kit's DRC, LVS against spice/div2q.spice, and the
highest frequency that it halves into I and Q, driven by a source of the
VCO's drive at the corner and loaded by the next stages as in the IP.
Every bench of the IP that holds div2q simulates its extraction. Its
figures are given below.

The drawn block covers 6667 um² (its bounding box) and carries 314 fF of
extracted wiring capacitance (CI run of 5470502). The table below gives
its figures on the extracted layout beside those on its schematic with
the estimated 8 fF a side (clean-clone CI run of f26e643), each as tt,
ss_hot, ff_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Extracted layout
     - Schematic
   * - div2q alone, highest frequency halved (GHz)
     - 6.9 or more
     - 8.4 or more (top of the sweep), 6.9, 8.4 or more
     - not run
   * - chain, lowest frequency divided (GHz)
     - 5.9 or less
     - 5.4, 5.4, 5.4 (bottom of the sweep)
     - 5.4, 5.4, 5.4
   * - chain, highest frequency divided (GHz)
     - 6.9 or more
     - 7.4, 6.65, 7.4
     - 7.4, 6.9, 7.4
   * - I/Q phase error, 3 sigma of 10 samples (deg)
     - within 2.5
     - 2.64, 2.82, 2.74
     - 2.33, -3.00, 2.29

The chain's high end at ss_hot and the I/Q error are not met on the
extracted layout and stand in signoff/pending.

.. image:: plots/div2q_layout.png
   :width: 60%

11 Design files
===============

The blocks are hand-written SPICE subcircuits in spice/, one a file, with
the top level in spice/kaiden_clock.spice; the coil is a pi model in
models/coil.spice, outside every block. The logic is in rtl/, the model in
model/, the benches in benches/ and the layout script in layout/. Figures
of the benches that hold div2q come from its extracted layout with the
other blocks as schematics; every other figure comes from the schematics
with estimated wire loads or from the model fitted to them.
