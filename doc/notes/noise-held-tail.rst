.. ----------------------------------------------------------------------
.. noise-held-tail.rst  Noise decks with the calibrated VCO tail
.. ----------------------------------------------------------------------

noise: the VCO decks still held the filtered tail bias
======================================================

The VCO's tail gate is now the hold node of the amplitude calibration in
vco_bias, whose ports are vdd, vss, nbias, park, tank_p, tank_n and
nbias_vco. The oscillator decks of model/noise.py still placed the earlier
three-port vco_bias (nbias through 100 kohm and 10 pF), and the decks with
an ideal tail gate set it to the bias block's nbias, the value div2q also
receives. With the calibration the two differ (0.4648 V on the held gate
against 0.4568 V of nbias in band 4 at tt), and the tail gate carries no
path to nbias once park is low.

The model bench now calibrates every band at vpark first and passes the
band that the search leaves, with its held gate voltage, to the noise
decks, which then run beside the rest of the fit. model/noise.py run on
its own calibrates its band itself with park high from the preset hold
node, as the VCO benches do. Every deck then uses the two values apart:

- The transient decks (impulse sensitivity, pushing, feedback chain) drive
  the tail gate from a source at the held value and div2q's nbias from a
  source at the bias block's operating point.
- The .noise decks of the tail gate and of the tank's bias points place
  the bias block and vco_bias with park tied low. A noiseless 1 MH
  inductor from a source at the held value fixes the floating hold node's
  operating point and is open above about 100 Hz. The gate's noise then
  comes from the open switch, the hold capacitor and the tail's own gate,
  and no longer from nbias through the filter.

The table below gives the jitter rows that the change moves, from the
model bench on 2026-12-22 (signoff sim model, schematic with div2q on its
schematic, runs model_tt1, model_ss1 and model_ff2), beside the tt figures
of the earlier filtered tail from the model bench at tt on 2026-12-21
(Random jitter estimate, section 3).

========================= ================ ======= ======= ========
Figure                    Filtered tail tt tt      ss_hot  ff_cold
========================= ================ ======= ======= ========
Noise band, held gate (V) 4, none          4 0.465 5 0.511 4 0.427
VCO tail bias row (fs)    65               6.5     5.8     4.5
VCO row (fs)              not recorded     83.7    137.1   72.5
Total jitter (ps)         0.281            0.272   0.423   0.181
========================= ================ ======= ======= ========

These runs held the tail gate directly on the hold capacitor. Once
vco_bias placed 700 ohm (XRH) between the two, shorted by XSB while the
tail is held, the model bench at tt gave 27.0 fs in the tail bias row and
0.275 ps in all (run model_tt2, held gate 0.4661 V in band 4), and the
other jitter rows stayed within 8 fs of run model_tt1.

The held gate's noise in the first runs was mostly the shot noise of the leakage into the
hold node, integrated on about 4.7 pF (9.2e-16 V^2/Hz at 10 kHz and
1.0e-19 V^2/Hz at 1 MHz at tt, run model_tt1), which the loop suppresses
below its bandwidth. The tail bias
row is therefore no longer over a fifth of the total at any corner.

The first run at ff_cold (model_ff1) gave no jitter, because the deck of
the tank's bias points stopped on "Warning: singular matrix" in the bias
block. Every operating point of these decks converges only by dynamic gmin
stepping at every corner, and at ff_cold also without vco_bias in the
deck. The warning came from the direct Newton attempt before it. The .noise
decks with the held gate now skip that attempt (.option noopiter). The
deck of model_ff1 run again both ways wrote identical noise files for all
twelve points, and the model bench at ff_cold then completed
(model_ff2).
