.. ----------------------------------------------------------------------
.. jitter-estimate.rst  Random jitter estimate by source
.. ----------------------------------------------------------------------

Random jitter estimate
======================

ngspice has no periodic noise analysis, and its devices are silent in
transient. The random jitter at the 3.2 GHz output is therefore an
estimate. Device noise comes from .noise at bias points frozen from a
transient, and the sensitivity of each edge, of the pump charge and of
the VCO phase comes from transient runs. Every figure below is such an
estimate on schematics, and model/noise.py prints that with each table.

1 Method
--------

model/noise.py writes and runs its decks serially in one folder, each
ngspice single-threaded and every .noise on the sparse solver (KLU
breaks .noise). ``measure(corner, folder)`` returns the measured
quantities and writes them to noise_measured.json. ``jitter(measured,
parts, icp, kvco)`` shapes each source by the loop and integrates it
from 10 kHz to 200 MHz at the 3.2 GHz output.

1.1 Edges
~~~~~~~~~

Every switching node of the reference path, the detector, the
interpolator, the feedback dividers and the output path is taken as a
stage. A transient with real drivers and loads gives the crossing of
each stage output. The nets at the stage input and output are then held
by sources at their values at that crossing, and .noise gives the
current noise density S_i into the held output and an AC run its
capacitance C. The noise current integrates on C from the start of the
swing to the crossing (window t), so the timing noise density of the
edge is

    S_tau(f) = S_i(f) |1 - exp(-j w t)|^2 / (w C slope)^2

which for white S_i gives the variance S_i t / (2 C^2 slope^2). Each
edge is seen once a period, so noise below half the edge rate is kept
and the rest folds down as a white floor. Stages in series add as
powers. The feedback chain is driven by the VCO itself, and only the
stage edges that lead to the fb edge count, at 400 MHz. The interpolator
moves both edges of each pulse, so its slow noise cancels in the pulse
width and only its white part is kept, weighted by the square of the
number of taps after each stage.

1.2 Pump
~~~~~~~~

The pump is held with all four units on and vctrl at vpark, and .noise
gives its output current noise. In lock each unit conducts only for the
detector's reset overlap (262 ps at tt), so the white part is scaled by
the on-time over the reference period and the slow part by its square,
and the result is referred to the input through Icp times the reference
frequency. A second run with nbias from an ideal source separates the
share of the pump's bias.

1.3 VCO
~~~~~~~

One transient of the VCO, its coil and div2q at vpark in band 4 carries
20 charge kicks of 4 fC across the tank, 12 cycles apart, each a
twentieth of a cycle later in phase than the one before. The shift of
the tank crossings 6 to 11 cycles after each kick, against a fit of the
5 cycles before it, gives the impulse sensitivity Gamma in rad/C. The
tank is then held at 12 points of one cycle, and .noise gives the
differential noise current S_id into it near the carrier. The 1/f^2
phase noise is

    S_phi(f) = < Gamma^2 S_id > / (2 pi f)^2

averaged over the cycle. Slow noise reaches the phase through the
oscillator's pushing instead: one run steps the tail gate by 5 mV and
then the tail current by 50 uA, and the frequency steps give Hz/V and
Hz/A. The nbias noise at the tail gate comes from .noise with the bias
block, and the tail node noise, referred to a current through the node's
impedance, from .noise with a quiet gate. The kit models carry flicker
noise, so both terms rise as 1/f^3 below their corners.

1.4 Filter resistors and loop shaping
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

R1 and R3 contribute 4kTR at the corner temperature, taken to vtune with
the pump as an open circuit and to the phase through Kvco/f. The loop
shapes each source as listed below, with H the closed-loop response of
model/loop_design.py for the planned filter, 160 uA, N = 16 and 2.2 ns.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Source
     - Shaping
   * - reference path, pfd, interp, pump, feedback dividers
     - N H, referred to the reference phase
   * - vco, vco tail bias, filter resistors
     - 1 - H
   * - cml2cmos and outmux
     - none, edges at 3.2 GHz
   * - div2q I edge on the output path
     - 1 - H, because the loop tracks the same edge through the
       feedback, added to the cml2cmos and outmux row

The 6.4 GHz phase is halved for the 3.2 GHz output, which leaves the
time jitter unchanged.

2 Results
---------

The table below gives the estimate by source at each corner, in fs rms,
with the planned loop (model/loop_design.design(), 160 uA) and the
listed Kvco at the lock point. The runs are model/noise.py at each
corner on 2026-12-21, schematic. Their corner header and netlist are
those that ``signoff sim signoff/pll.toml cycles`` wrote at that corner,
a run that was stopped once they were written. The limit is 1.5 ps at
typical, and the stretch goal 1.1 ps.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Source
     - tt
     - ss_hot
     - ff_cold
   * - Kvco, MHz/V
     - 430
     - 490
     - 370
   * - reference path
     - 51.8
     - 85.4
     - 30.9
   * - pfd, interp, pump
     - 225.1
     - 337.2
     - 150.8
   * - pump bias
     - 6.9
     - 12.3
     - 3.9
   * - filter resistors
     - 78.5
     - 94.4
     - 63.9
   * - vco
     - 90.3
     - 133.8
     - 83.3
   * - vco tail bias
     - 194.9
     - 360.9
     - 584.6
   * - feedback dividers
     - 64.5
     - not measured
     - 36.4
   * - cml2cmos and outmux
     - 71.3
     - not measured
     - 33.9
   * - total
     - 339.0
     - not given
     - 615.6

At tt the estimate is 0.34 ps against the 1.5 ps limit and the 1.1 ps
stretch goal. The pfd, interp and pump row is split in the table below,
in fs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Part
     - tt
     - ss_hot
     - ff_cold
   * - detector (input inverters and output buffers of pfd)
     - 161.7
     - 266.5
     - 90.7
   * - pump current, gated by the reset overlap
     - 149.7
     - 190.9
     - 117.5
   * - interpolator lines
     - 45.8
     - 78.6
     - 26.3

The detector's share comes mostly from the flicker noise of the
minimum-size inverters on its clock inputs and of its output buffers,
which the loop passes below its bandwidth. Its white part alone gives
51 fs at tt.

The VCO alone, free running at tt, gives -110 dBc/Hz at 1 MHz from the
tank noise and -100 dBc/Hz with the tail gate noise. Its L(f) falls by
28 dB a decade from 100 kHz to 1 MHz, and the tail gate term stays above
the tank's own 1/f^2 noise up to about 12 MHz at tt and ss_hot and
64 MHz at ff_cold, which places the 1/f^3 corner there. The tail gate
pushes the frequency by 424 MHz/V at tt, 698 MHz/V at ss_hot and
-1420 MHz/V at ff_cold. At ff_cold the frequency falls as the tail
current rises, while the swing grows from 0.71 to 0.74 V.

At ss_hot the feedback chain driven by the VCO does not divide. The
first cml_div2 output stays within 1 mV of balance while its clock
swings (FL-3 in section 2 of the design review record), so measure()
stops there and no total is given. The full run at ss_hot stops after
about 3 minutes with "fb does not toggle from 5 to 9.5 ns". The ss_hot
rows above come from a run with --without-dividers, which leaves out the
feedback chain and the output path and exits with status 1.

3 Bias noise
------------

Both bias rows are judged against a fifth of the total jitter. The VCO
tail bias gives 195 fs of 339 fs at tt and 585 fs of 616 fs at ff_cold,
well over a fifth, so the VCO tail needs its own filtered bias, for
example a low-pass on the tail gate in rppd and cap_cmim near 100 kHz
fed from a mirror branch of its own. The pump bias gives 7 fs at tt,
12 fs at ss_hot and 4 fs at ff_cold, far under a fifth, so the pump can
keep the shared nbias.

The VCO tail now takes nbias through vco_bias, 100 kohm of rppd and
10 pF of cap_cmim with its corner near 160 kHz; the tail gate draws no
current, so its DC level is unchanged. In the model bench at tt
(2026-12-21, schematic, the loop fitted at tt with its own pump current
and filter) the tail bias row fell from 195 fs to 65 fs and the total from
339 fs to 281 fs. 65 fs is still a little over a fifth of 281 fs in
amplitude, but about 5% of the jitter power. A lower corner needs a larger
capacitor, which was not tried.

4 Limits of the estimate
------------------------

- Each edge is linearised at one frozen crossing. Noise at the switching
  point is taken with the devices at their crossing bias, which overstates
  the flicker of devices that conduct only during the edge.
- The detector's kit flip-flops are left out between their clock pins
  and outputs, because their internal nodes have no static switching
  point.
- The VCO is measured at vpark in band 4, not at the lock point, and
  its pushing comes from one 5 mV and one 50 uA step. The frequency drifts
  by about 10 kHz/ns at tt as the varactor gates settle, a few percent of
  the steps over the 2.5 to 5 ns between the measuring windows.
- The pump is referred with 160 uA and the detector's reset
  overlap, not the interpolator's tap pulse widths.
- One run took 270 s at tt and 201 s at ff_cold in model/noise.py's
  own count (67 s at ss_hot without the dividers), on a machine running
  about eight other simulations.

5 Running it
------------

model/noise.py reads the same environment as the benches. The corner
header and netlist of a signoff run (header.spice and cells.spice of the
cycles bench folder) serve, with SPICE_USERINIT_DIR pointing at that run's
spice folder for the kit's device models.

::

    SIGNOFF_HEADER=.../cycles/tt/header.spice SIGNOFF_NETLIST=.../cycles/tt/cells.spice \
    SIGNOFF_DIR=build/noise-runs/tt SIGNOFF_CORNER=tt SIGNOFF_VDD=1.2 \
    build/venv/bin/python model/noise.py --kvco-mhz 430

5 Held tail
-----------

Sections 1.3 and 3 describe the earlier filtered tail bias and a fixed
band 4. The VCO's tail gate is now the hold node of the amplitude
calibration, and the noise decks run in the band that the search leaves
with the tail held at its calibrated value (doc/notes/noise-held-tail.rst).
The jitter at tt is 0.275 ps (clean-clone CI run of 09b6a06, model).
