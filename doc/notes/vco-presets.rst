.. ----------------------------------------------------------------------
.. vco-presets.rst  Checked VCO presets of the loop benches
.. ----------------------------------------------------------------------

Checked VCO presets of the loop benches
=======================================

1 Design
--------

The iq, divider, settle and cycles benches start the VCO from presets
instead of calibrating and tuning it in every run. The presets live in
benches/vco_tuning.json, which scripts/vco_tuning.py writes
(make vco-tuning) from runs with nominal devices at each corner, one
corner's model run after another and then the iq runs two at a time:

1. The model bench calibrates every band at vpark with park high and
   writes its fitted plant (model_params.json).
2. The logic's band entry (`benches/logic.py band`) runs the search on
   that plant and prints the band it keeps. That band is the preset band,
   so the presets sit in the band the loop locks in.
3. The iq bench calibrates that band alone, sweeps it with the tail held,
   takes the vtune for 6.4 GHz, and measures the state the preset gives.

benches/vco_table.py reads and checks the table. The table holds the
fields below. The tail state is one field, `tail`, whose meaning the
table states in `tail_state`. It is a held gate voltage today and will
become a code, with only its value and that text changing.

.. list-table::
   :header-rows: 1
   :widths: 20 70

   * - Field
     - Content
   * - generated_by
     - the generator, and that the file is generated
   * - tail_state
     - the meaning of `tail` and `band_tail`, which every reader checks
   * - sources
     - SHA-256 of each source the presets came from, by path
   * - fingerprint
     - SHA-256 over the listed paths and their digests, in order
   * - process, temp, vdd, res, cap, coil_q
     - the corner key; a point that differs in any of them is not in the
       table and is calibrated in the run
   * - band, vtune, tail
     - the preset: the logic's band, the vtune for 6.4 GHz in it, the tail
       calibrated in that band at vpark
   * - swing, hz
     - the state the preset gives: the swing a side and the frequency of
       the held VCO in the iq run
   * - check_swing
     - the swing a side at the end of the preset check (section 2)
   * - band_hz, band_tail, band_swing
     - every band at vpark from the model bench's calibration

The sources are the netlists of the VCO, its bias, the bias block, div2q
and its loads (spice/vco.spice, spice/vco_bias.spice, spice/bias.spice,
spice/div2q.spice, spice/cml_load.spice, spice/cml_div2.spice), the
layout script and extraction of div2q (layout/div2q.tcl,
layout/extblock.py), the coil (models/coil.spice) and the code that
calibrates and tunes (benches/vco_measure.py, benches/model_fit.py,
benches/drive.py). tests/cases/div2q_drive.json, which the div2q bench
reads, carries the same list and fingerprint and is checked in the same
way.

2 Checks
--------

Every bench that reads the table checks it before any deck starts and
fails with a message that names the changed file and make vco-tuning. A
missing or garbled table, a changed, missing or unlisted source, and a
fingerprint that does not match its own list all fail. A point off the
table still has its fingerprint checked and is then calibrated in the
run, with the band taken from the logic's band entry on the run's own
band frequencies.

In its own run each reader then measures the state its preset gives.
The held VCO cannot show a changed set point, because with park low the
amplitude loop is cut from the tail. A run with nominal devices therefore
also runs a preset check beside its main deck: the VCO in the preset band
at the preset vtune, its tail starting at the preset, held for 5 ns while
the tank starts and then calibrating with park high for 25 ns. A stale
tail or a changed set point moves the tail and the swing. The preset
check is exactly the run that measured `check_swing` for the table, so
with unchanged sources it repeats that figure. The bounds are given
below.

.. list-table::
   :header-rows: 1
   :widths: 20 22 22 36

   * - Bench
     - Held swing a side
     - Preset check swing
     - Frequency
   * - iq, nominal devices
     - within 3% of `swing`
     - within 3% of `check_swing`
     - held VCO within 1% of `hz`
   * - iq, mismatch sample
     - within 3% of `swing`
     - not run
     - held VCO within 1% of `hz`
   * - divider
     - within 3% of `swing`
     - within 3% of `check_swing`
     - held VCO within 1% of `hz`
   * - settle, cycles
     - not measured
     - within 3% of `check_swing`
     - held sweep at vpark within 0.3% of `band_hz` of the preset band

A mismatch sample leaves the preset check out, because its own detector
and amplifier offsets move the set point. In the iq bench at tt (scratch
copy, 2026-12-22) the second mismatch sample's preset check gave 0.2444 V
a side against 0.2701 V with nominal devices, 9.5% less, while its held
VCO swung 0.2826 V against 0.2801 V, 0.9% more. The samples run the
nominal preset tail, so the held swing is the state they are judged in,
and the fingerprint stands for the set point.

3 Calibration reads
-------------------

A calibration chain steps the band bits with park high and reads each
band's tail at the end of its window. The amplitude loop settles with a
time constant of about 9 ns at ss_hot, so the 15 ns that every band after
the first used to get were too short. In a scratch deck at ss_hot with
75 ns a band (vco bench command replaced by the deck, 2026-12-22,
working copy), band 5 read 0.51277 V 15 ns after band 1 and 0.50829 V
30 ns from the preset alone, and both settled to 0.5077 V. Those are the
two readings of the review, 0.5128 V and 0.5085 V, and both were high.

Each read is now compared with the mean tail over the 3 ns that end 6 ns
earlier, and a band whose tail moved more than 0.2 mV between the two is
refused, which fails the bench. The first band gets 75 ns from the
preset (60 ns from power-up) and every further band 40 ns. The chains
hold neighbouring bands, whose tails lie 3 to 5 mV apart, instead of
bands four apart. At 60 ns from the preset band 4 at ss_hot still moved
0.14 mV, and after 40 ns more band 5 moved 0.05 mV (same deck). The vco
bench reads a band only at the end of its last window, so its first
window from power-up, in which the tank at ss_hot starts only near
40 ns, is never read.

The bound was 0.1 mV at first. The first make vco-tuning (2026-12-23,
commit 5c602ad) refused the model bench at ss_hot, because band 3 moved
0.12 mV in the 6 ns before its read. After the fast settling the tail
there creeps, and the second band of every chain still moved 0.07 to
0.13 mV 40 ns after its step. A window of 60 ns would have taken the
model bench past its 10 minutes, so the bound is 0.2 mV. Band 5 at
ss_hot read 0.50775 V alone from the preset (scratch deck above) and
0.50778 V after band 4 (the refused model run), and the unit tests hold
every committed preset tail within 0.5 mV of the chain's reading of the
same band.

The preset check was tried at ss_hot in band 5 at 0.64 V from a tail of
0.50772 V (same deck). It gave 0.2481 V a side, and 0.2708 V with XRT
10% longer, 9.2% more.

4 Preset band
-------------

The table used to keep the first band from band 4 whose sweep spanned
6.4 GHz, so at tt it gave band 4 at 0.760 V while the logic's search
keeps band 5 (36.5 MHz above 6.4 GHz at vpark against 85.3 MHz below for
band 4). The band now comes from the logic itself. On the old table's
band frequencies and the committed plant of tests/cases/model_corners.json
the band entry keeps band 5 at tt, band 5 at ss_hot and band 4 at
ff_cold. A unit test runs the entry at each corner on the committed
table's band frequencies and compares its band with the table's.

5 Scratch check with XRT 10% longer
-----------------------------------

XRT in spice/vco_bias.spice was drawn 10% longer (l=61.6u) on a scratch
copy of the working tree whose table held tt alone, made by
scripts/vco_tuning.py on that copy with three calibration decks at once
(2026-12-22). The iq, divider, settle and cycles benches were then run at
tt (`signoff sim signoff/pll.toml BENCH --corner tt --samples 0`). Each
stopped on the fingerprint before any deck started, within 5 s, and
printed the message below.

::

    spice/vco_bias.spice has changed since vco_tuning.json was made, so
    its presets are stale; rerun make vco-tuning

On a second scratch copy the fingerprint check was bypassed, and the
settle and cycles benches ran one sweep deck instead of two to keep to
three decks at once. Each bench then failed on the swing of its preset
check, as the table below gives. These runs were made with the working
copy of commit c4b3c5e, in which the table's `swing` was the swing of the
preset check; from commit dde43d9 that figure is `check_swing` and the
message begins "the preset check swings". The held VCO's frequency did not move
(6.3764 GHz in the iq run against 6.3764 GHz in the table), so the
frequency check alone would have passed.

.. list-table::
   :header-rows: 1
   :widths: 14 24 14 48

   * - Bench
     - Swing a side (V)
     - Minutes
     - Message
   * - iq
     - 0.2949 against 0.2701
     - 3.6
     - the VCO swings 0.2949 V a side against 0.2701 V in vco_tuning.json,
       over 3% apart, so its tail preset is stale; rerun make vco-tuning
   * - divider
     - 0.2949 against 0.2701
     - 1.2
     - the same
   * - settle
     - 0.2948 against 0.2701
     - 1.2
     - the VCO at its preset swings 0.2948 V a side against 0.2701 V in
       vco_tuning.json, over 3% apart, ...
   * - cycles
     - 0.2948 against 0.2701
     - 1.3
     - the same as settle

The tail of the preset check ended 9.7 mV above the preset (0.47338 V
against 0.46366 V).

6 Runs in the logic's band at tt
--------------------------------

At tt the presets now sit in band 5, the band the loop locks in, at
vtune 0.4984 V and a tail of 0.46366 V, where the old table gave band 4
at 0.760 V. The benches below ran at tt on a scratch copy whose table
held this tt preset (scripts/vco_tuning.py on that copy, 2026-12-22,
with three calibration decks at once). The iq and divider benches ran
the bench code of commit dde43d9, and the cycles bench that of commit
f7ddc32. The iq bench ran its ten samples (`signoff
sim signoff/pll.toml iq --corner tt -j 2`), and every sample passed the
held swing (0.2757 to 0.2837 V against 0.2801 V) and frequency (6.3691
to 6.3843 GHz against 6.3764 GHz) checks. The figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 30 30

   * - Bench and row
     - Figure at tt
     - Minutes
   * - iq, iq_phase (3 sigma of 10)
     - -1.084 to +1.524 deg, met
     - 21.3 for ten samples
   * - iq, iq_outputs (3 sigma of 10)
     - -10.60 to +14.93 deg, missed as listed
     - same run
   * - divider, divider_low and divider_high
     - 5.400 and 7.400 GHz, met
     - 10.9
   * - divider, divider_margin
     - -110.1 mV, missed as listed
     - same run
   * - cycles, lock_count and lock_sign
     - 0 and 1.140, met
     - 15.8
   * - cycles, power and div2q_power
     - 26.667 and 6.881 mW, met
     - same run

7 Presets at each corner
------------------------

The table below gives the presets that make vco-tuning wrote
(2026-12-23, commit 338213d). The preset tail is the iq bench's
calibration of the preset band alone, and the chain's is the model
bench's reading of the same band after its neighbour.

.. list-table::
   :header-rows: 1
   :widths: 10 6 9 10 10 9 9 9 16

   * - Corner
     - Band
     - vtune (V)
     - Tail (V)
     - Chain's tail (V)
     - Held swing (V)
     - Check swing (V)
     - Held (GHz)
     - Band tails (V)
   * - tt
     - 5
     - 0.4984
     - 0.46366
     - 0.46368
     - 0.2801
     - 0.2701
     - 6.3764
     - 0.4572 to 0.4800
   * - ss_hot
     - 5
     - 0.6332
     - 0.50775
     - 0.50778
     - 0.2575
     - 0.2480
     - 6.3771
     - 0.4973 to 0.5323
   * - ff_cold
     - 4
     - 0.6619
     - 0.42762
     - 0.42762
     - 0.3163
     - 0.2971
     - 6.3784
     - 0.4216 to 0.4368

The tt preset above is exactly the one that the runs of section 6 used,
so their figures stand for this table. tests/cases/div2q_drive.json was
not regenerated, because that needs the divider bench at all three
corners on this table, so the div2q bench and its unit test fail on its
missing fingerprint until scripts/div2q_drive.py is rerun. The vco bench
with its four chains and the settle bench were not run on this table.
