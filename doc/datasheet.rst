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

Between the logic and the analog top level run band[2:0], amp[5:0] (the
VCO tail code), pump_en, park, trim0, trim1, sel0, sel1 and lor, and back
vwin_low and vwin_high (the window comparator on vctrl), swing_high (the
VCO swing comparator), locked (the delay-locked line's flag, the logic's
dll_locked) and clk (fb divided by 4). The code-set tail and its
comparator are not in the analog top level yet, so the logic bench takes
swing_high from its plant model. The delay-locked line is
not in the analog top level yet, so spice/kaiden_clock.spice has no locked
port, and the logic bench takes the flag from its plant model
(signoff/pending, case_sl3_tap_hold).

The IP as built does not lock from reset. The logic searches the
amplitude code on a swing comparator and waits for the delay-locked
line's flag, neither of which is in the analog top level yet, and with
swing_high tied the sequence ends in fail. With swing_high held low or
high, the logic walks the code to 63 or to 0 and raises fail 6.84 or
6.13 us after release without closing the loop (logic bench cases
amplitude_stuck_low and amplitude_stuck_high on the loop model, the
clean-clone CI run of caf01e2 on 2026-12-23). Every lock
figure of this datasheet holds with the plant's swing comparator and
delay-locked line (signoff/pending, lock_from_reset).

2.1 Timing
----------

The analog ports were simulated with the drive and loads below, and the
logic ports are constrained by flow/constraint.sdc. The logic's figures
hold with a 5% derate at the kit's slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Port
     - Timing
   * - ref
     - 400 MHz, 50% duty, driven in every bench by a kit buf_4 through
       100 ohm with 100 fF at the pin (50 ps source edges)
   * - clk_i, clk_q
     - 3.2 GHz, duty 47 to 53%, Q 90 +/- 2.5 degrees after I, each loaded
       by a buf_8 and 50 fF; start and stop on the same cycle, I first,
       with no pulse under 125 ps
   * - pclk
     - up to 100 MHz (10 ns period in the SDC)
   * - psel, penable, pwrite, paddr, pwdata
     - valid from 3.0 ns after the rising edge of pclk to 0.5 ns after the
       next one
   * - prdata, pready
     - valid 7.0 ns after the rising edge of pclk (3.0 ns output delay),
       held 0 ns
   * - rst_n
     - asynchronous assertion, release synchronised in each clock domain
   * - lock, fail
     - from the clk domain (fail also from pclk), 2.0 ns output budget
   * - clk (logic)
     - 100 MHz in lock, fb divided by 4; the Gray count from ref_clk
       crosses into it within one reference period

3 Modes and registers
=====================

3.1 Sequence
------------

The mode register selects automatic operation, bypass (the reference at
both outputs) or stop. In automatic mode the logic runs the sequence
below.

1. Reset holds band 4, the amplitude start code, park, the pump off and
   both outputs stopped.
2. The logic waits at least 48 cycles (0.48 us) for vctrl to park, and
   until the delay-locked line that holds the interpolator's taps reports
   lock. The pump's park driver holds vctrl at vpark, so vtune lies within
   a count of vpark 106 ns after park at worst (park_settle, signoff sim
   pump at ss_hot with temp=-40, 2026-12-23, branch park). A line that has not locked 10 us into the wait ends in fail.
3. The band search sets each band
   bit from the top, waits 16 cycles and counts reference cycles over 64
   (256 expected, 0.4% a count), then counts the neighbouring band on the
   other side and keeps the nearer count. The search runs at the
   amplitude start code.
4. The pump trim is set from that count. The window is timed on fb, so a
   slow band counts above 256. Two counts or more above 256 set trim0
   (1.2 times the pump current), and two counts or more below set trim1
   (0.8 times). This is the reverse of the model's rule, which trims a
   fast band up because it locks low on its curve, where Kvco is low
   (signoff/pending, case_sl7_trim_sign).
5. The kept band is set with the pump still parked, the VCO settles in it
   for 16 cycles, and the amplitude code is searched in that band one step
   at a time on the swing comparator. The loop then closes. Lock is declared when the count error summed over the
   last three windows is within one count and vwin flags neither rail. The
   outputs then switch to the PLL clock.
6. Loss of reference raises lor, parks the pump and stops both outputs. The
   delay-locked line is held in reset while lor is high. When the reference
   has counted again for 16 cycles, the logic goes back to the wait of
   step 2 and then searches and relocks. A loop that has not locked 5 us
   after closing is searched once more and then ends in fail.
7. A fall of the line's locked flag is handled as a loss of lock: lock
   drops, the pump parks, the outputs stop and the logic goes back to the
   wait of step 2.
8. A clk that stops for 5 us at any time raises fail, returns the
   amplitude code to its start code and holds the logic's clk domain in
   reset until rst_n.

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
     - 40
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
     - 40
     - amplitude code at the port

Status words cross from clk into pclk, so they lag the logic by up to about
six pclk cycles. With clk dead they keep their reset values, apart from
fail, clk_fail and dll_locked. The sequencer states are coded as follows.

.. list-table::
   :header-rows: 1
   :widths: 10 20 70

   * - Code
     - State
     - Activity
   * - 0
     - START
     - wait of at least 48 cycles, while vctrl parks, and for the delay-locked line, before every search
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
     - sequence ended, pump parked, outputs stopped, amp at the start code
   * - 8
     - KEPT_BAND
     - 17 cycles on the kept band with park high
   * - 9
     - AMPLITUDE
     - amplitude code search in the kept band, park high

doc/registers.rst gives the crossings between the domains, the sequence in
full and the logic bench's cases.

4 Performance
=============

The table below holds every row of the sign-off with its limit, the worst
figure over the corners it runs at, its margin to the nearer bound in the
row's unit (negative when missed), that corner, its source (model,
schematic, extracted layout or routed logic) and the run that made it. Rows not met stand
in signoff/pending with their reasons.

.. results: written by scripts/results.py, do not edit by hand

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Margin
     - Unit
     - Corner
     - Source
     - Met
     - Run
   * - vco_low
     - <= 6.24
     - 6.02
     - 0.22
     - GHz
     - ff_cold
     - schematic, div2q extracted
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - vco_high
     - >= 6.56
     - 6.822
     - 0.262
     - GHz
     - ss_hot
     - schematic, div2q extracted
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - vco_overlap
     - >= 33.34
     - 39.11
     - 5.77
     - %
     - ss_hot
     - schematic, div2q extracted
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - divider_low
     - <= 5.9
     - 5.4
     - 0.5
     - GHz
     - tt
     - schematic, div2q extracted
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - divider_high
     - >= 6.9
     - 7.4
     - 0.5
     - GHz
     - tt
     - schematic, div2q extracted
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - iq_phase
     - >= -2.5 and <= 2.5
     - 3.021
     - -0.521
     - deg
     - ss_hot, 3sigma of 10 samples
     - schematic, div2q extracted
     - no
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - spur
     - <= -45
     - -95.13
     - 50.1
     - dBc
     - ff_cold
     - model
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - spur_stretch (stretch)
     - <= -48
     - -95.13
     - 47.1
     - dBc
     - ff_cold
     - model
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - spur_mismatch
     - <= -45
     - -88.94
     - 43.9
     - dBc
     - tt sample 4
     - schematic
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - bandwidth
     - >= 2.5 and <= 5
     - 4.5
     - 0.5
     - MHz
     - ff_cold
     - model
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - peaking
     - <= 1.5
     - 0.958
     - 0.542
     - dB
     - ff_cold
     - model
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - lock_time
     - <= 10
     - 7.075
     - 2.92
     - us
     - ss_hot
     - model
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - lor_flag
     - <= 200
     - 110.6
     - 89.4
     - ns
     - ss_hot
     - model
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - jitter
     - <= 1.5
     - 0.2772
     - 1.22
     - ps
     - tt
     - model
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - jitter_stretch (stretch)
     - <= 1.1
     - 0.2772
     - 0.823
     - ps
     - tt
     - model
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - power
     - <= 36
     - 26.71
     - 9.29
     - mW
     - tt
     - schematic, div2q extracted
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - lock_typical
     - <= 10
     - 3.224
     - 6.78
     - ps
     - tt
     - schematic, div2q extracted
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - lock_corners
     - <= 10
     - 6.782
     - 3.22
     - ps
     - ss_hot
     - schematic, div2q extracted
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - lock_count
     - <= 0
     - 0
     - 0
     -
     - tt
     - schematic, div2q extracted
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - lock_sign
     - >= 0.5 and <= 2
     - 0.9664
     - 0.466
     -
     - ss_hot
     - schematic, div2q extracted
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - model_agreement
     - <= 20
     - 12.14
     - 7.86
     - %
     - tt
     - schematic, div2q extracted
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - stop_pulse
     - >= 125
     - 146
     - 21
     - ps
     - ss_hot
     - schematic
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - logic_failures
     - <= 0
     - 1
     - -1
     -
     - tt
     - logic bench on the model
     - no
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - logic_unknown
     - <= 0
     - 0
     - 0
     -
     - tt
     - logic bench on the model
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - setup_slack
     - >= 0
     - 0.2787
     - 0.279
     - ns
     - tt
     - routed logic, slow and fast
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - hold_slack
     - >= 0
     - 0.091
     - 0.091
     - ns
     - tt
     - routed logic, slow and fast
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - route_violations
     - <= 0
     - 0
     - 0
     -
     - tt
     - routed logic, slow and fast
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - bias_vpark
     - >= -20 and <= 20
     - -0.0006265
     - 20
     - mV
     - ff_cold
     - schematic
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - bias_start
     - <= 250
     - 126.8
     - 123
     - ns
     - ss_hot
     - schematic
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - vwin_low
     - >= 0.32 and <= 0.38
     - 0.3737
     - 0.00635
     - V
     - ff_cold
     - schematic
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - vwin_high
     - >= 0.32 and <= 0.38
     - 0.3731
     - 0.00694
     - V
     - ff_cold
     - schematic
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - interp_width
     - <= 100
     - 36.86
     - 63.1
     - ps
     - ff_cold
     - schematic
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - interp_tap_min
     - >= 406
     - 419.2
     - 13.2
     - ps
     - ff_cold
     - schematic
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - interp_tap_max
     - <= 844
     - 802.9
     - 41.1
     - ps
     - ss_hot
     - schematic
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - interp_updn_skew
     - <= 5
     - 10.65
     - -5.65
     - ps
     - tt sample 2
     - schematic
     - no
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - pfd_reset
     - >= 150
     - 202.6
     - 52.6
     - ps
     - ff_cold
     - schematic
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - pfd_skew
     - >= -3 and <= 3
     - -0.7433
     - 2.26
     - ps
     - ss_hot
     - schematic
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - pfd_gain
     - >= 1
     - 1
     - 0
     -
     - tt
     - schematic
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - pfd_disabled
     - <= 0
     - 0
     - 0
     -
     - tt
     - schematic
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - pump_up
     - >= 128 and <= 192
     - 144.4
     - 16.4
     - uA
     - ss_hot
     - schematic
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - pump_dn
     - >= 128 and <= 192
     - 143.8
     - 15.8
     - uA
     - ss_hot
     - schematic
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - pump_match
     - <= 2
     - 1.908
     - 0.0921
     - %
     - ff_cold
     - schematic
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - clamp_low
     - >= 0.25
     - 0.1259
     - -0.124
     - V
     - ff_cold
     - schematic
     - no
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - clamp_high
     - >= 0.25
     - 0.1319
     - -0.118
     - V
     - ff_cold
     - schematic
     - no
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - park
     - <= 5
     - 3.131
     - 1.87
     - mV
     - ss_hot
     - schematic
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - park_settle
     - <= 200
     - 102.3
     - 97.7
     - ns
     - ss_hot
     - schematic
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - static_offset
     - >= -0.3 and <= 0.3
     - -0.5287
     - -0.229
     - uA
     - ff_cold
     - schematic
     - no
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - spur_corners
     - <= -45
     - -96.93
     - 51.9
     - dBc
     - ff_cold
     - schematic
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - device_voltage
     - <= 1.6
     - 1.581
     - 0.0191
     - V
     - ff_cold
     - schematic, div2q extracted
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - vco_swing
     - >= -15 and <= 15
     - -10.49
     - 4.51
     - %
     - ss_hot
     - schematic, div2q extracted
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - vco_kvco_flat
     - >= -20 and <= 20
     - -8.95
     - 11.1
     - %
     - ss_hot
     - schematic, div2q extracted
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - divider_margin
     - >= 0
     - -167.4
     - -167
     - mV
     - ss_hot
     - schematic, div2q extracted
     - no
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - tspc_f_max
     - >= 1
     - 3.6
     - 2.6
     - GHz
     - tt
     - schematic
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - cml2cmos_duty
     - >= 47 and <= 53
     - 52.47
     - 0.533
     - %
     - tt sample 4
     - schematic
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - cml2cmos_iq
     - >= -1 and <= 1
     - -5.76
     - -4.76
     - deg
     - tt, 3sigma of 10 samples
     - schematic
     - no
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - outmux_duty
     - >= 47 and <= 53
     - 50.95
     - 2.05
     - %
     - tt
     - schematic
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - outmux_order
     - >= 0 and <= 117
     - 81.52
     - 35.5
     - ps
     - ss_hot
     - schematic
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - outmux_bypass_skew
     - <= 78
     - 5.95
     - 72
     - ps
     - ff_cold
     - schematic
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - iq_outputs
     - >= -2.5 and <= 2.5
     - 18.38
     - -15.9
     - deg
     - ss_hot, 3sigma of 10 samples
     - schematic, div2q extracted
     - no
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - duty_clk_i
     - >= 47 and <= 53
     - 50.99
     - 2.01
     - %
     - tt
     - schematic, div2q extracted
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - duty_clk_q
     - >= 47 and <= 53
     - 50.97
     - 2.03
     - %
     - tt
     - schematic, div2q extracted
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - iq_clk
     - >= -2.5 and <= 2.5
     - -0.416
     - 2.08
     - deg
     - ss_hot
     - schematic, div2q extracted
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - analog_power
     - <= 30
     - 26.71
     - 3.29
     - mW
     - tt
     - schematic, div2q extracted
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - div2q_power
     - <= 7
     - 6.898
     - 0.102
     - mW
     - tt
     - schematic, div2q extracted
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - logic_power
     - <= 4.5
     - 4.293
     - 0.207
     - mW
     - tt
     - routed logic, slow and fast
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23
   * - lor_stop
     - <= 2
     - 1.51
     - 0.49
     - ns
     - ss_hot
     - schematic
     - yes
     - clean-clone CI run of caf01e2 on 2026-12-23

.. end of results

The VCO rows vco_low, vco_high and vco_overlap are judged over vctrl from
0.35 V to vdd - 0.35 V, between the vwin flags, because lock is declared
and held only there. Bands 0 and 7 are also run at 0.30 V and
vdd - 0.30 V for device_voltage.

lock_time holds with the logic in Icarus on the model's plant, whose
swing comparator and delay-locked line are not in the analog top level
yet. The IP as built does not lock from reset (section 2).

5 Loop
======

The loop is a type-II third-order charge-pump loop with N = 16. Its
figures come from the model bench, which fits the loop at each corner from
short block runs of its own: the VCO frequency of each band at vpark and
the tuning curve of the band the search leaves, the pump current through
the trim block at each trim, the filter's transimpedance, and the tap
delays, ripple and net current of a lock run of the transistor detector,
interpolator and pump. Bandwidth is the -3 dB frequency of the
closed-loop transfer from reference phase to output phase
(model/loop_design.py), about a third above the open-loop crossover,
which the plan puts at 2.8 MHz. The band search can leave its band up to
half a band step and one count from the target at vpark, so each figure
is given at the lowest, middle and highest lock point, with the model's
pump trim, the reverse of the logic's (signoff/pending,
case_sl7_trim_sign). With the logic's trim the lowest or the highest lock
point leaves 2.5 to 5 MHz at every corner (model): 5.05 MHz at tt's highest
point, 2.10 MHz at ss_hot's lowest and 5.23 MHz at ff_cold's highest
(model/pll.py's loop figures on the run's fitted corners with the two
trims exchanged, computed outside the bench). The bandwidth also leaves
2.5 to 5 MHz between the sign-off corners (signoff/pending,
case_sl6_bandwidth_grid). The table below gives the model's figures
from the clean-clone CI run of caf01e2 on 2026-12-23.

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
     - 0.417, 0.609, 0.760
     - 402, 452, 513
     - 200, 170, 140
     - 3.81, 3.64, 3.38
     - 0.74, 0.76, 0.81
   * - ss_hot
     - lowest, middle, highest
     - 0.369, 0.505, 0.729
     - 374, 451, 550
     - 155, 132, 108
     - 3.05, 3.14, 3.15
     - 0.75, 0.73, 0.73
   * - ff_cold
     - lowest, middle, highest
     - 0.450, 0.721, 0.789
     - 404, 431, 461
     - 263, 185, 185
     - 4.50, 3.33, 3.57
     - 0.77, 0.96, 0.91

The middle point is the corner's own lock point. Every lock point lies
between the vwin flags, where lock is held, and the lowest, at ss_hot,
sits at 0.369 V. The control-voltage budget (the furthest lock point, the
band's drift over -40 to 105 C, and the tolerances of vpark and of the
vwin flags) closes at no corner in the same run: 0.288 V below vpark and
0.252 V above are needed against 0.250 V at tt, 0.360 V and 0.275 V
against 0.220 V at ss_hot, and 0.291 V below against 0.280 V at ff_cold,
where the side above closes (0.262 V).
Where it does not close, a rail flag that persists
a whole window after lock steps the band towards the centre with the
outputs stopped, and the logic relocks; the logic bench's drift cases run
that step.

The tuning curves of the eight bands at each corner, from the vco bench
with the extracted div2q on the tank, are drawn below. The shaded band is
the specification's 6.24 to 6.56 GHz.

.. image:: plots/tuning.png

The closed-loop transfer from reference phase to output phase at the
three lock points of each corner is drawn below.

.. image:: plots/transfer.png

The settling run on the transistor detector, interpolator and pump, with
the phase-domain oscillator fitted to the corner's VCO, is drawn below with
the fitted model's step response. The runs end 3.22 ps off at tt,
6.78 ps at ss_hot and 1.14 ps at ff_cold (peak of the last ten cycles),
and the model fitted at each corner (the same block runs, with the pump's
net current at zero phase error) stays within 12.1%, 9.7% and 8.6% of the
start error of the run over the whole settling window (the clean-clone CI
run of caf01e2 on 2026-12-23, limit 20%). lock_corners is met at every
corner. The figure at ss_hot still carries the static error of the pump's
net current at the lock point (0.359 uA in the same run) and the solver
error of the settling run at ngspice's default tolerance, which can move
it by several picoseconds with any change to the deck or its presets
(doc/notes/lock-corners-rise.rst).
The VCO runs of both benches carry the extracted div2q as the tank's load.

.. image:: plots/lock_tt.png

6 Lock on transistors
=====================

Two runs in CI stand in for a closed loop on transistors at each corner,
because the whole deck runs for about four and a half hours a simulated
microsecond.
The settling run above keeps the oscillator and dividers behavioural. The
cycles bench runs the whole transistor deck with the extracted div2q for
ten reference cycles, started in lock with a 50 ps phase error. It keeps
the feedback count (count_error 0 at every corner) and its pump charge
corrects the error with the right sign, with correction ratios of
1.22 at tt, 0.97 at ss_hot and 1.46 at ff_cold
(the clean-clone CI run of caf01e2 on 2026-12-23).

The whole loop was also run on transistors at tt by `make
lock-transistors`, outside CI, to see it settle. Every block is a
transistor schematic with the extracted div2q, and the logic's outputs are
tied as the logic drives them in lock (band 5, trim 0, pump enabled, PLL
clock selected). A start-up run with the pump off measures the VCO on the
whole deck, and vtune is preset so that the loop starts at 6.4 GHz. The
reference then steps the phase error to 50 ps. The run of 5bdec6f lasted
twice the 38 cycles in which the loop fitted at tt settles within 5 ps,
plus ten. Its figures are given below (make lock-transistors run of 5bdec6f on 2026-12-21, measured again from its record by benches/loop.py transistors-again).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - start error, fb less ref at the first edge with the pump on
     - 51.7 ps
   * - largest error, at cycle 7
     - 63.2 ps
   * - error after 87 cycles (218 ns)
     - 16.4 ps, still falling by about 0.1 ps a cycle
   * - within 5 ps of zero
     - not reached in the run
   * - feedback edges less reference edges over the run
     - 0
   * - VCO on the whole deck at the curve's lock point (vtune 0.4731 V)
     - 6.3855 GHz
   * - vctrl and vtune at the end
     - 0.516 V and 0.527 V
   * - simulated time
     - 241.5 ns (20 ns start-up with the pump off, 87 cycles)
   * - run time
     - 65.3 minutes for 85,374 time points, one thread, plus 5.3 minutes for the start-up run

The phase error and the control voltages of the run are drawn below.

.. image:: plots/lock_transistors.png

The loop on transistors keeps its count and pulls the error in, but it
had not settled within 5 ps when the run ended, so the whole-transistor
lock at tt stands in signoff/pending. Enabling the pump stepped vctrl
down by about 40 mV, which slowed the VCO, and the loop's zero pulls that
back over about 90 reference cycles. The error was also levelling off
near 15 ps, and vtune sat 11 mV above vctrl at the reference edges,
which may point to a DC current between the filter and the VCO's tuning
input that the behavioural settling run does not have. Neither cause is isolated yet. A run of 220
cycles is the next record (doc/notes/lock-transistors.rst).

7 Jitter and phase noise
========================

Random jitter at the 3.2 GHz output from 10 kHz to 200 MHz is an estimate
from .noise at frozen bias points and simulated sensitivities, because
ngspice has no periodic noise analysis and its devices are silent in
transient. The VCO's sensitivity comes from small charge kicks at several
phases of its cycle in one transient. The table below gives the estimate
by source at the corner's own lock point, in fs rms, from the clean-clone CI run of caf01e2 on 2026-12-23.

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss_hot
     - ff_cold
   * - reference path
     - 51.4
     - 81.4
     - 31.0
   * - detector, interpolator and pump
     - 216.5
     - 336.8
     - 140.0
   * - pump bias
     - 8.2
     - 14.2
     - 4.6
   * - filter resistors
     - 81.0
     - 122.9
     - 66.1
   * - VCO
     - 107.7
     - 151.8
     - 95.6
   * - VCO tail bias
     - 27.0
     - 45.0
     - 9.9
   * - feedback dividers
     - 68.5
     - 100.9
     - 46.5
   * - cml2cmos and outmux
     - 60.4
     - 95.7
     - 30.5
   * - total
     - 277.2
     - 424.0
     - 193.1

The total at tt, 0.28 ps, meets the 1.5 ps limit and the 1.1 ps stretch
row. The VCO tail takes nbias through its own filter (vco_bias). Its row
at tt was 195 fs on the shared nbias (doc/notes/jitter-estimate.rst) and
is 27.0 fs in this run with the tail held.

The phase noise at the 3.2 GHz output by source at tt, from the same
estimate, is drawn below. The in-band floor comes from the detector,
interpolator and pump.

.. image:: plots/phase_noise.png

8 Spur
======

The reference spur at 400 MHz offset is computed from the pump current of
a lock run through the filter's transimpedance and the Kvco of each lock
point, scaled by the trimmed pump current, and divided by 2 for the
3.2 GHz output. The worst lock point gives -113.21 dBc at tt, -105.34 dBc
at ss_hot and -95.13 dBc at ff_cold (the clean-clone CI run of caf01e2
on 2026-12-23), against the -45 dBc limit and the -48 dBc stretch row.

The spur bench also runs the same detector, pump and filter with all four
pump units switched by tap 0 of the interpolator, so that the same charge
arrives in one packet with the same total pump current and bandwidth. The
comparison below, at vctrl = vdd/2 with nominal devices, is the one that
"Integrated Phase Locked Loop and ILFD with VCO for Robotics Transmitter"
(its abstract) makes for its four-stage interpolator (the clean-clone CI run of caf01e2 on 2026-12-23).

.. list-table::
   :header-rows: 1

   * - Corner
     - Ripple at 400 MHz, interpolated (uA)
     - Ripple, tap 0 alone (uA)
     - Spur, interpolated (dBc)
     - Spur, tap 0 alone (dBc)
   * - tt
     - 0.059
     - 0.647
     - -114.9
     - -94.2
   * - ss_hot
     - 0.191
     - 0.856
     - -106.8
     - -93.7
   * - ff_cold
     - 0.378
     - 0.975
     - -96.9
     - -88.7

Spreading the charge over four taps lowers the spur by 20.7 dB at tt,
13.1 dB at ss_hot and 8.2 dB at ff_cold, against the 6 dB that the paper
reports for its own interpolator. The gain is smaller at the corners
because the taps' pulses no longer cancel as well when their widths and
delays move (interp_updn_skew in signoff/pending).

9 Lock and loss of reference
============================

The figures of this section hold with the logic on the plant's swing
comparator and delay-locked line. The IP as built does not lock from
reset, because neither is in the analog top level yet (section 2).

From reset, with vctrl at 0 V, the logic waits 0.48 us for vctrl to park,
searches the band in four counted steps, finds the amplitude code in the
kept band, closes the loop and declares lock after three windows. With
the logic in Icarus around the model of each corner, at the worst search
residual and with the loop closing 1 ns early or late, lock comes after
6.61 us at tt, 7.08 us at ss_hot and 6.98 us at ff_cold (limit 10 us),
and the loss-of-reference flag rises 108.6 to 110.6 ns after the last
reference edge (limit 200 ns) (model bench, the clean-clone CI run of
caf01e2 on 2026-12-23). The logic bench's lock cases, on the corners of
tests/cases/model_corners.json, lock at 6.70 us at tt, 7.12 us at ss_hot
and 6.99 us at ff_cold, and the longest search that the code-set tail can
need, 32 steps at ss_hot in band 4, at 9.13 us (same run). The waveforms
below come from the logic bench's loss-of-reference case at tt in that
run, whose record is sampled every 5 ns. The reference stops at
7.705 us, lock drops, the pump parks and both outputs stop within 40 ns,
and lor rises at 7.815 us. The reference returns at 8.815 us and lor
clears at 8.985 us. The logic then waits, searches and closes the loop
again at 13.105 us, and declares lock and selects the PLL clock at
15.665 us, 6.85 us after the reference returned.

.. image:: plots/loss_of_reference.png

The return from a loss of reference passes through the start wait of
0.48 us and waits for the line's locked flag. The wait is that short
because the pump's park driver holds vctrl at vpark within tens of
nanoseconds (doc/notes/park-driver.rst).

10 Power
========

The analog IP's power comes from the cycles bench, in lock over ten
reference cycles on the whole transistor deck with the extracted div2q. A
zero-volt source on each block's supply gives its share. The coil's centre
tap feeds the oscillator core, so the coil counts with the VCO. The
logic's power comes from the flow bench at typical (1.2 V, 25 C) with
every input toggling 0.1 times a cycle of its clock. The table below gives
both (the clean-clone CI run of caf01e2 on 2026-12-23), in mW.

.. list-table::
   :header-rows: 1

   * - Block
     - tt
     - ss_hot
     - ff_cold
   * - bias
     - 0.210
     - 0.182
     - 0.246
   * - refbuf
     - 0.102
     - 0.089
     - 0.118
   * - pfd
     - 0.156
     - 0.136
     - 0.178
   * - interp
     - 1.848
     - 1.562
     - 2.141
   * - pump_trim
     - 0.084
     - 0.064
     - 0.111
   * - pump
     - 0.890
     - 0.687
     - 1.156
   * - vwin
     - 0.116
     - 0.090
     - 0.151
   * - vco_bias, amplitude calibration
     - 0.517
     - 0.392
     - 0.678
   * - vco and coil
     - 3.288
     - 3.122
     - 3.573
   * - div2q
     - 6.898
     - 5.431
     - 9.045
   * - cml_div2 to 1.6 GHz
     - 1.775
     - 1.377
     - 2.370
   * - cml_load on Q
     - 1.795
     - 1.403
     - 2.391
   * - cml_div2 to 800 MHz
     - 1.778
     - 1.378
     - 2.379
   * - cml2cmos in the feedback chain
     - 1.201
     - 0.918
     - 1.613
   * - tspc_div2
     - 0.043
     - 0.038
     - 0.049
   * - cml2cmos, I and Q
     - 3.554
     - 2.606
     - 4.690
   * - outmux_enable
     - 0.384
     - 0.333
     - 0.440
   * - outmux, I and Q
     - 2.070
     - 1.746
     - 2.367
   * - analog IP
     - 26.708
     - 21.555
     - 33.697
   * - control logic, routed
     - 4.294
     - not run
     - not run
   * - total
     - 31.00
     - -
     - -

The analog IP draws 26.7 mW at tt against its 30 mW budget, and with the
logic the IP draws 31.0 mW against the 36 mW limit. div2q draws
6.90 mW against its 7 mW budget now that its latches take their current
from tail sources, and cml_load, the copy of the first cml_div2's clock
input that loads Q as that divider loads I, costs 1.79 mW.

The pump's park driver is off while park is low, so the pump's figure in
lock stands: with park low and vctrl at vdd/2 the pump draws the same
0.609 mW at tt, 0.443 mW at ss_hot and 0.863 mW at ff_cold with the
driver as without it (operating points of the pump with the bias block,
pump_trim and the filter, 2026-12-23, branch park). While park is high,
from reset through the band and amplitude searches, the driver adds
0.48 mW at tt, 0.35 mW at ss_hot and 0.66 mW at ff_cold
(doc/notes/park-driver.rst).


11 Area and layout
==================

div2q is the drawn block. It is laid out in Magic by layout/div2q.tcl from
the kit's device generators, with common-centroid pairs, each latch
stacked as tail, clock pair, data and hold pairs and loads, and the Q
latch the mirror image of the I latch. The outputs leave on Metal4 trunks
at mirrored pins, so I and Q meet the same wiring; Q's dummy clock input
is the block cml_load at the top level. div2q is signed off on its own by
signoff/div2q.toml: the kit's DRC, LVS against spice/div2q.spice, and the
highest frequency that it halves into I and Q, driven by a source of the
calibrated VCO's drive at the corner and loaded by the next stages as in
the IP. Every bench of the IP that holds div2q simulates its extraction.

The drawn block covers 51.2 um x 99.95 um, 5117 um² (its bounding box),
and carries 379.5 fF of extracted wiring capacitance, 23.9 to 24.0 fF on
each output (extraction of the redrawn block, 2026-12-22). The table below
gives its figures on the extracted layout in the clean-clone CI run of
caf01e2 on 2026-12-23, each as tt, ss_hot, ff_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Extracted layout
   * - div2q alone, highest frequency halved (GHz)
     - 6.9 or more
     - 8.4 or more at each corner (top of the sweep)
   * - chain, lowest frequency divided (GHz)
     - 5.9 or less
     - 5.4, 5.4, 5.4 (bottom of the sweep)
   * - chain, highest frequency divided (GHz)
     - 6.9 or more
     - 7.4, 7.4, 7.4 (top of the sweep)
   * - I/Q phase error, mean -/+ 3 sigma of 10 samples (deg)
     - within 2.5
     - -1.08 / 1.52, -2.26 / 3.02, -0.85 / 1.19
   * - stacked-device margin (mV)
     - 0 or more
     - -110.0, -167.4, -82.1

The I/Q error at ss_hot and the stacked-device margin are not met and
stand in signoff/pending.

.. image:: plots/div2q_layout.png
   :width: 60%

The routed control logic covers 43,377 um² of standard cells, 55% of its
core, in a die of 317.06 um x 317.06 um (flow bench, the clean-clone CI
run of caf01e2 on 2026-12-23). The other
analog blocks are not drawn, so no total area of the IP is given.

12 Control logic implementation
===============================

The control logic goes through the stock OpenROAD-flow-scripts on the
kit's platform by one script (flow/flow.tcl, `make flow`), with the
configuration in flow/config.mk and the constraints in
flow/constraint.sdc. The flow repairs at the slow and fast corners, and
the flow bench then times the routed design once for each corner with
that corner's Liberty alone and the 5% derate. The table below gives its
figures (the clean-clone CI run of caf01e2 on 2026-12-23, from the flow
bench's notes and its flow log).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - worst setup slack (slow corner)
     - 0.279 ns
   * - setup slack at the fast corner
     - 1.512 ns
   * - worst hold slack (fast corner)
     - 0.091 ns
   * - hold slack at the slow corner
     - 0.146 ns
   * - DRC violations after detailed routing
     - 0
   * - antenna violations
     - 0 nets, 0 pins
   * - slew, capacitance and fanout violations
     - 0 at each corner
   * - cells without fillers
     - 2,572 (2,395 after synthesis; 348 flip-flops in the release run of
       8a3a653, a count this run does not print)
   * - cell area
     - 43,377 um²
   * - die
     - 317.06 um x 317.06 um, core set for 50% utilisation, 55% after routing
   * - power at typical
     - 4.29 mW, inputs toggling 0.1 times a clock cycle
   * - flow run time
     - 5.3 minutes on two threads

Both corners are timed on the flow's one extraction at nominal RC.
doc/notes/logic-flow.rst gives the settings that the kit needed.

13 Sign-off
===========

CI runs `make test`, then `signoff run` on signoff/div2q.toml and
signoff/pll.toml, from a clean clone. The figures of sections 4 to 12
come from the clean-clone CI run of caf01e2 on 2026-12-23, except the
whole loop on transistors of section 6 and the figures that name another
run. The clean-clone CI run of 67a0bfe on the same day gave the same
figures, with the IP's benches one for every four cores (two at a time on
8 cores, PLL_JOBS in the Makefile) and div2q's eight at a time. It took
6286 s and printed 11.9 bench minutes for div2q and 186.6 for the IP
(scripts/bench_minutes.py), 198.5 in all against the 200 of the budget
(doc/notes/bench-minutes.rst). The iq bench took 62.5 of those minutes
over its 30 samples, settle 8.4 to 9.9 minutes a corner and cycles 7.5
to 8.4.

In both runs signoff/div2q.toml ended SIGNOFF PASS and signoff/pll.toml
SIGNOFF OPEN. Every failed row was listed, and the faults check stayed
open on logic_tie_upper_band, which is listed too. The rows not met are
listed with their reasons in the README (section 2.1) and in
signoff/pending. Of them, only the clamp rows carry the records of three
attempts that let a row stand at a release, so no release is cut.


14 Design files
===============

The blocks are hand-written SPICE subcircuits in spice/, one a file, with
the top level in spice/kaiden_clock.spice; the coil is a pi model in
models/coil.spice, outside every block. The logic is in rtl/, the model in
model/, the benches in benches/ and the layout script in layout/. Figures
of the benches that hold div2q come from its extracted layout with the
other blocks as schematics; every other figure comes from the schematics
with estimated wire loads or from the model fitted to them.

The xschem views are in xschem/: a symbol for each block and for the
coil, and the top schematic xschem/kaiden_clock.sch. `make test` netlists
it with xschem and compares the netlist with spice/kaiden_clock.spice,
device by device and pin by pin.
