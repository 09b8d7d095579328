interp: device count in the loop deck
=====================================

The interpolator held 306 transistors, which made it the largest block in
the settling deck of the loop. Each delay line spent 152 of them on 19
starved stages, 30 restoring inverters and four kit tap buffers, and two
more set the local pbias. It now holds 128 transistors and two MIM
capacitors.

1. Line
-------

Each line is a chain of plain CMOS inverters. A slow stage is loaded by
the gate of the next slow stage only, so its delay follows gate length and
needs no capacitor, and every stage regenerates its edge. A tap step is
nine slow stages and one drive stage, which makes ten inversions, so every
tap keeps the input polarity. The drive stage is sized like the output
stage of sg13g2_buf_4, drives the pump unit gates on the tap and the next
slow stage together, and restores a sharp edge once a step. Tap 0 is one
slow stage and one drive stage after the input. The last tap carries a MIM
of about one slow-stage gate, so the last step matches the first two.

The line draws no bias current and nbias is left on the port list only.
The delay of a plain inverter follows process, supply and temperature, and
the tap step spreads by a factor of 1.9 from ff_cold to ss_hot. This fits
the 406 to 844 ps window only with tt near 580 ps, which sets the gate
length of 0.255 um.

The device count of each version is given in the table below.

============  ===========  ===========  =====  =======================
Version       Per line     Bias         MIM    Total transistors
============  ===========  ===========  =====  =======================
starved       152          2            2      306
inverter      64           0            2      128
============  ===========  ===========  =====  =======================

2. Results
----------

The figures below are in ps, from signoff sim interp on the schematic,
2026-12-20. Runs are kept under build/signoff. The mismatch samples of the
inverter line were run from the decks of wide_tt, two at a time, with
seeds 1 to 3 and the bench post script, because signoff sim starts all four
tt runs at once.

============  ========  ============  ==========  ===========  ==========  =======================
Line          Corner    Width error   Tap step    UP-DN skew   Slowest     Run
============  ========  ============  ==========  ===========  ==========  =======================
starved       tt        3.8           585 to 587  0            116         h2b_tt.sim.interp
starved       ss_hot    8.8           825 to 827  0            163         h2b_ss_hot.sim.interp
starved       ff_cold   1.3           421 to 422  0            84          h2b_ff_cold.sim.interp
starved       tt, 3 MC  13.6 to 27.6  579 to 599  5.4 to 28.0  119 to 122  h2b_mc.sim.interp
inverter      tt        23.6          577 to 577  0            75          wide_tt
inverter      ss_hot    27.9          797 to 803  0            101         wide_ss_hot
inverter      ff_cold   36.9          419 to 422  0            57          wide_ff_cold
inverter      tt, 3 MC  27.4 to 28.0  574 to 583  4.9 to 10.7  76         wide_tt
============  ========  ============  ==========  ===========  ==========  =======================

The slowest figure is the worst delay between neighbouring nodes of the UP
line, the taps included. The UP-to-DN skew is down from 28.0 to 10.7 ps
and still misses the 5 ps row. A first inverter line with half the widths
and a buf_2 drive stage (light_tt, light_ss_hot and light_ff_cold) gave
13.4 ps of skew over the same seeds. Doubling every width took it to
10.7 ps, less than the square root of the area would give, and the rows at
the three corners held. Mismatch of the drive stages and of the kit loads
was not separated from that of the slow stages.

The bench runs in about 30 s a corner (32.9 s at ss_hot, wall time of
signoff sim), against 63 s for the starved line at tt.

3. Supply charge
----------------

A plain inverter line switches its full gate load on every edge, where the
starved line held its current at 100 uA a stage. The charge drawn from vdd
was integrated over the whole tt bench (copies of the tt deck of the
starved line, light_tt and wide_tt with one added measurement, schematic,
2026-12-20, not a signoff run). About 2.5 pC of each figure is the bench's
own buffers, tap loads and bias. The line power in lock assumes one UP and
one DN traversal a reference period at 400 MHz and 1.2 V.

The charge figures are given in the table below.

=================  ==============  ===============  ==================
Line               Bench, pC       Per pulse, pC    Line power, mW
=================  ==============  ===============  ==================
starved            5.4             0.36             0.35
inverter, half     9.4             0.86             0.8
inverter           17.4            1.86             1.8
=================  ==============  ===============  ==================

The committed line uses most of the 2.0 mW that section 3.2 of the
architecture gives to the detector, interpolator, pump, reference buffer
and bias together. The half-width line gives 13.4 ps of skew at about
0.8 mW. Doubling the widths bought 20% of skew for about twice the power,
so the 5 ps row is not in reach by width alone.

4. Earlier attempt
------------------

A line of bare starved inverters was tried at 150 devices for the whole
block. Each stage was one 20 uA unit from nbias and pbias, five stages made
a tap step, and every tap stage ran three units because its node also
carries a tap driver. It passed 0.5 and 1.0 ns pulses, but every 0.3 ns
pulse was lost before the last tap, even at tt. At ss_hot the 0.47 ns pulse
pair was lost as well. Both switches of a bare starved stage carry the
full unit current over most of its input ramp, so the output only moves
once the input is near the far rail, and a pulse that spans only a few
stage delays loses width at every stage.

============  ========  ============  ==========  ===========  ==========  =======================
Line          Corner    Width error   Tap step    UP-DN skew   Slowest     Run
============  ========  ============  ==========  ===========  ==========  =======================
bare starved  tt        312           512 to 547  0            123         h2b_light_tt.sim.interp
bare starved  ss_hot    477           671 to 709  0            159         h2b_light.sim.interp
============  ========  ============  ==========  ===========  ==========  =======================
