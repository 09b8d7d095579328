.. ----------------------------------------------------------------------
.. park-driver.rst  Low-impedance park driver in the pump
.. ----------------------------------------------------------------------

Park driver
===========

The failure
-----------

vctrl starts from 0 V at power-up and parked through the pump's park
switch (about 1 kohm) from the bias block's vpark divider (two 10 kohm
rppd, a 5 kohm source) into the filter's C1 behind R1. The filter's
charging current also pulls vpark itself down, by up to 0.32 V at tt, so
vctrl and vtune came within 25 mV of vpark only 3.45 us after park at tt
(a transient of the old pump with the bias block, pump_trim and the
filter, outside the benches, 2026-12-23, branch park),
and the model bench measured
the path as 5.0 to 6.9 kohm, about 0.8 us with C1. The sequencer therefore
waited 256 cycles (2.56 us) before every band search
(doc/notes/logic-park-settle.rst), and lock from reset took 8.76 to
9.17 us of the 10 us allowed (clean-clone CI run of 642fcf3), with no room
for the amplitude code search of up to 32 steps that comes next.

Design
------

The park switch now closes the loop of a two-stage amplifier
(spice/pump.spice, section Park driver) that holds vctrl at vpark while
park is high. XAP, a pump_ota of two units, compares vctrl with vpark and
drives the common-source PMOS XMP against the class-A sink XMN; XCC with
XRZ is the Miller compensation from vpd to XAP's output pg. The switch
XKN/XKP sits between vpd and vctrl inside the loop, so neither its
resistance nor the divider's 5 kohm stands between vpark and the filter:
vctrl sits at vpark while C1 charges through R1 behind it, and vtune
follows through R3 C3 within nanoseconds. XAP's inputs are gates, so
vpark carries no current and no longer sags.

XAP reads vctrl through a small switch of its own (XSN/XSP), and XHN/XHP
hold its input at vpark while park is low, so with park low its input
pairs add no capacitance to vctrl and no gate floats. With park low XGNO
and XGPO take the bias from XAP's tails and XMN, and XMS opens XMP's
source, so the driver draws nothing in lock. XMS replaces a pull-up on pg,
which drew 30 uA at tt with park low from pg through XAP's PMOS pair into
its diode.

A plain follower of vpark, pump_ota with its output on its inverting input
as the dump buffer XAD uses it, was tried first through switches of 4/8 to
16/32 um. At 6 to 24 units (0.24 to 1 mA) its output resistance of several
hundred ohms held vctrl up to 100 mV off vpark while C1 charged, so vtune
came within 25 mV only after 0.64 to 1.6 us at tt, with 5 to 16 mV of
offset. Sensing vctrl behind the switch with a second gain stage removed
both.

Sizes, each with its reason beside it in the netlist:

* XAP: pump_ota units=2 (40 uA a pair), its pairs and loads at 2 um
  (pump_ota's new length parameter lo, 0.5 um for the replica and dump
  amplifiers as before, tails at the bias diodes' 0.5 um). At 0.5 um the
  amplifier's systematic offset moved with pg, which follows vdd through
  XMP's Vsg, over -4.0 to +4.8 mV across the corners and crossings; at
  2 um it spans -3.1 to +2.3 mV (operating points with the clamp bench's
  ideal bias).
* XMP: 8 um / 0.5 um, m=5, about 1 mA at full drive; its size puts pg
  near XAP's balance point. XMS: 8 um / 0.13 um, m=4, in series.
* XMN: 2 um / 0.5 um, m=16, 320 uA (sixteen nbias units), so C1's
  charging current from vdd, up to about 170 uA, is sunk with XMP still
  conducting.
* XCC: 2 pF, XRZ: about 1 kohm. With 0.94 pF the loop rang at ss and
  -40 C once the switch's drop sat inside it.
* XKN/XKP: 4 um and 8 um at 0.13 um, the widths of the old park switch.
  A 10/20 um switch added 29 nA to the static offset at ss_hot (below).
* XSN/XSP 2 um, XHN/XHP 0.5 um, the bias gates XGN/XGNO/XGP/XGPO 1 to 2 um.

Figures
-------

Park settling is a new row of the pump bench, park_settle
(benches/pump.sp, signoff/pll.toml). It runs two more pumps, idle, each on
its own filter with the bias block's nbias through pump_trim and its vpark
divider as in the IP, park rising at 10 ns with vctrl, C1 and vtune at 0 V
in one and at vdd in the other. The figure is the last time at which vctrl
or vtune lies more than 25 mV from the unloaded vpark. 25 mV is a count of
the band search (25 MHz at 6.4 GHz) at 1 GHz/V, tighter than every
corner's Kvco near vpark (406 to 541 MHz/V over the lock points in the
model bench). The limit is 200 ns, under half the start wait of 48 cycles.
The table below gives the settling times and the park row by corner.

.. list-table:: signoff sim pump and clamp, 2026-12-23, branch park
   :header-rows: 1

   * - Corner
     - from 0 V (ns)
     - from vdd (ns)
     - park_settle (ns)
     - park, clamp bench (mV)
   * - tt
     - 58.4
     - 42.8
     - 58.4
     - 0.06
   * - ss_hot
     - 102.3
     - 65.7
     - 102.3
     - 3.13
   * - ff_cold
     - 32.7
     - 27.7
     - 32.7
     - 2.33
   * - ss, -40 C (crossing)
     - 105.6
     - 89.6
     - 105.6
     - 2.51

The park row, vctrl less vpark 3 us after park from the high clamp on the
clamp bench with its ideal 20 uA and vdd/2, now measures the driver's
offset rather than the tail of the divider's settling; it was 0.45 to 1.46
mV in the clean-clone CI run of 642fcf3 and 5.29 mV at ss -40 C in make
crossings. At tt it now reads 0.06 mV, which signoff took for a figure
printed in volts, as it did with 0.09 mV at ff_cold before, so the clamp
bench now declares park_mv as printed (signoff/pll.toml). At the operating
point the offset is -3.1 to +2.3 mV with the bench's ideal bias and -1.5
to +1.1 mV on the bias block and trim, over tt, ss_hot, ff_cold and the
crossings ss -40 C, ff 105 C 1.14 V and ss 105 C 1.26 V (operating points,
outside the benches, 2026-12-23, branch park). XAP's random offset, a few
millivolts, adds to it; a count is 46 to 62 mV at these gains.

The loop, broken at XAP's input with the filter as load, has 45 to 50 dB
of gain, a crossover of 3.3 to 16 MHz and 77 to 80 degrees of phase margin
at the same six points (AC runs outside the benches, 2026-12-23, branch
park). While park is high the driver adds 0.48 mW at tt, 0.35 mW at ss_hot
and 0.66 mW at ff_cold to the pump; with park low the pump draws the same
0.609, 0.443 and 0.863 mW as before, so the power row, measured in lock,
stands. With park low the pump's leakage into vctrl is -0.10 to +0.31 nA
at ss_hot over 0.35 to 0.8 V, against +0.20 to +0.46 nA with the old
switch (operating points, outside the benches, 2026-12-23, branch park).

When park falls, the switches open on the same edge that takes the
driver's bias away. vctrl dips by 3.8 to 4.6 mV for a few nanoseconds, and
once the charge has spread into C1 it is 9 uV higher than before the edge
at tt and ss_hot, against 13 to 14 uV with the old switch (kick run with
the filter, outside the benches, 2026-12-23, branch park).

The settle bench at ss_hot gives lock_corners of 9.627 ps with the driver
against 8.645 ps at the branch's base, with the lock point's net current at
0.383 uA against 0.379 uA (signoff sim settle at ss_hot, 2026-12-23, branch
park and its base). The row stays met, and a difference of this size is
within the solver error of the settling run (doc/notes/lock-corners-rise.rst).

Static offset
-------------

The spur bench's net current at ss_hot is 0.4270 uA with the driver,
against 0.4233 uA at the same commit without it (signoff sim spur at
ss_hot, 2026-12-23, branch park and the branch's base). Every femtofarad
on vctrl moves the split of the steering switches' channel charge. The
first version, with a 10/20 um switch and XAP's inputs on vctrl, gave
0.4601 uA (+37 nA), of which about 20 nA came from XAP's input pairs and
17 nA from the wider switch. With the switch at 4/8 um and the sense
switch, holding vpd at vpark through a small switch while park is low made
it 0.599 uA, so vpd is left to float. The sense switch of 2 um gives +3.7
nA and one of 1 um +1.6 nA, but at 1 um the driver took 157 ns at ss -40
C. The variants ran on the spur bench's own deck with the pump swapped,
outside signoff (2026-12-23, branch park).

Model and logic
---------------

model_fit.park_resistance takes the slope of the park current at vpark -/+
0.1 V, which with the driver is that of its saturated currents, 240 ohm at
tt, 350 ohm at ss_hot and 163 ohm at ff_cold. As a linear conductance in
the plant that is pessimistic, because it leaves vctrl 30 to 46 mV off
vpark while C1 charges, decaying over 0.5 to 0.65 us, where the driver
holds vctrl at vpark within a few millivolts after 33 to 106 ns, and with
it the logic bench's rail_step_parks case saw no band step at tt. A linear
conductance small enough to hold vctrl would instead park it at once,
which is optimistic against the driver's slew. The plant therefore models
the driver, from a corner key park_slew that the model bench now fits
(benches/loop.py park_driver). vctrl moves towards vpark at most park_slew
and is then held there, while the zero node and vtune follow through R1 C1
and R3 C3. The slew is vpark over the settling time from 0 V or (vdd -
vpark) over that from vdd, whichever is slower, from the same two-sided
run as the pump bench, and is 10.3 V/us at tt, 5.6 V/us at ss_hot and 19.3
V/us at ff_cold. The driver's offset of a few millivolts is left out. A
corner without park_slew keeps the conductance (tests/test_plant.py).

The sequencer's start wait (rtl/ctrl_sequencer.sv, START_CYCLES) was cut
to the plan's 40 cycles (0.4 us), 3.8 times the slowest park_settle
(105.6 ns at ss -40 C), and is now 48 cycles for the routed logic's power
estimate (see the note on the logic's amplitude code, section 8). The
figures of this section were taken with 40. Lock from reset comes at 6.55 us at tt, 6.96 us at ss_hot
and 6.87 us at ff_cold (signoff sim model, 2026-12-23, branch park),
against 8.76 to 9.17 us before. The logic bench's lock_cycles case at
ss_hot counts 3 cycles of clock start, 40 of start wait, 321 of band
search, 17 on the kept band, 52 of amplitude code and 256 of pull-in, 689
in all, and locks 6.90 us after release (benches/logic.py, 2026-12-23,
branch park).
Singular initial solution
-------------------------

With park low the driver's pg and pz (XAP's output, XMP's gate and the
Miller network) touch only gates and capacitors. In the clean-clone CI
run of bbd1cbd the model bench's park-driver deck printed "singular
matrix: check node xhigh.pz" in its initial solution under the planted
fault lpf_r1_long at ss_hot. ngspice recovered by gmin stepping and the
deck finished, but the bench refuses any log with that warning, so the
fault gave no bandwidth figure and the faults check failed. The deck now
starts pz of both pumps at vdd, with XMP off, so the driver first pulls
pg down. From 0 V it then settles in 77 ns at tt, 130 ns at ss_hot and
45 ns at ff_cold, slower than the figures above, and the plant's slew is
7.8, 4.4 and 14.0 V/us. Lock from reset comes at 6.60, 7.08 and 7.01 us
with the start wait of 48 cycles (signoff sim model at the three corners,
schematic, 2026-12-23, with the deck's pz start). The
node still has no defined level with park low in the netlist itself, and
every other deck that holds the pump depends on the solver's handling of
it; a weak tie of pg with park low, which must not feed XAP's PMOS pair
as the first pull-up did, is the fix at the circuit.
