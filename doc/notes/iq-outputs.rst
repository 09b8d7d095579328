I/Q at the clock outputs under mismatch
=======================================

1 Bench
-------

The iq bench carries the whole output path in one transient of 32 ns for
each mismatch sample. The VCO tuned to 6.4 GHz at the corner drives the
extracted div2q. I carries the first cml_div2 with the second as its load,
and both outputs carry a converter, outmux_enable and an outmux in PLL
mode, each output then a kit sg13g2_buf_8 and 50 fF, with the top level's
wire estimates. Q's dummy load (cml_load) is placed on q_p and q_n when the
netlist holds its block. The figures of the bench are listed below.

=================  ==========================================================
Figure             Meaning
=================  ==========================================================
error_deg          div2q's I/Q error from 5 ns over 20 output cycles, the
                   window of the iq_phase row
pll_error_deg      I/Q error at the converter outputs (clk_i_pll, clk_q_pll)
                   from 24 ns on, rising edges only
out_error_deg      I/Q error at clk_i and clk_q from 24 ns on, rising edges
                   only
=================  ==========================================================

Every sample runs the VCO at the band, vtune and held tail voltage that
the nominal devices need for 6.4 GHz at the corner, from the table
benches/vco_tuning.json, which scripts/vco_tuning.py (make vco-tuning) writes
from one iq run a corner with the VCO tuned and calibrated in the run, in
the band the logic keeps. Each sample keeps the mismatch of its own VCO,
which moves the I/Q phase, but no longer repeats the calibration and the
three-point tuning sweep, which took about 50 to 100 s of each sample.
The bench checks the table's fingerprint before it starts, and fails
when the tank in the run (vco_ghz) is more than 1% from the table's
frequency or when the preset check beside the run swings more than 3%
from the table's swing (doc/notes/vco-presets.rst). A point that the
table does not hold, such as a crossing, is tuned in the run.

The converters and muxes take their supply from a source that rises in 200
ps at zero, as in the cml2cmos bench. On a supply that is up from the
start, ngspice solves the DC point with each duty loop's integrator at a
rail, and at ss_hot the converters then did not toggle until 6 ns and the
muxes dropped whole cycles up to 18 ns in 4 of 10 samples
(build/h_iq/iqmc_ss). With the ramp the duty loops still ring with a period
near 8 ns for about 25 ns at ss_hot, where the cml2cmos bench settles
within 11 ns, so the outputs are measured from 24 ns (nominal devices,
build/h_iq/iqss_long).

2 Results
---------

The table below gives the figures over 10 samples at each corner (signoff
sim iq, div2q extracted, every other block a schematic). For error_deg and
out_error_deg it gives the mean plus or minus 3 sigma, whichever is farther
from zero, as signoff judges the rows, and for pll_error_deg the sigma
alone.

=========  ==========  ==============  ==============  ==================
Corner     error_deg   pll_error_deg   out_error_deg   Run
=========  ==========  ==============  ==============  ==================
tt         2.70        2.55            10.71           build/h_iq/vco_tt
ss_hot     1.78        2.41            9.57            build/h_iq/vco_ss
ff_cold    -4.46       2.16            -16.16          build/h_iq/vco_ff
=========  ==========  ==============  ==============  ==================

A sample takes 2.7 to 3.5 minutes with two benches at a time, of which
about 50 s go to tuning the VCO, so the bench takes 28 to 35 minutes a
corner. The runs are of 2026-12-22 on the working tree of that night, in
which the VCO's tail is held by its amplitude calibration. cml_div2 was
simulated from its committed netlist, because its working copy was being
changed and did not simulate.

3 What fails
------------

The I/Q error at clk_i and clk_q misses the specification's 2.5 degrees by
a factor of four at tt and ss_hot and six at ff_cold, where div2q itself is
3.3 to 4.1 degrees early on Q in every sample. The converters, driven by
div2q and with div2q's own spread in their figure, give a sigma of 2.2 to
2.6 degrees, against 1.8 degrees on the cml2cmos bench with its 0.35 V
sources. The two muxes add 2 to 3 degrees of sigma (the root of the difference of
the squares of the two sigmas), as much as the converters.
With nominal devices at ss_hot the I/Q error at clk_i and clk_q follows the
ringing duty cycle with about twice the swing that the converter outputs
show, so the muxes turn duty differences into I/Q error. An I/Q loop must
therefore sense after the muxes, or the muxes must be made insensitive to
the duty cycle at their input.

In the source-driven runs of section 4, ss_hot sample 8 ran cleanly at the
converter outputs, but both mux outputs passed only a burst of a few cycles
about every 4 ns from 8 ns to the end of the run.

4 A source in place of the VCO
------------------------------

A source of the VCO's swing, common mode and tank resistance a side at the
corner (tests/cases/div2q_drive.json), its open-circuit amplitude scaled in
a 4 ns run so that the tank sees the VCO's swing, was tried in place of the
VCO to cut the bench time to 1.3 to 1.6 minutes a sample. The table below
gives its figures in the form of section 2 (runs of 2026-12-21).

=========  ================  ==============  ==================  ================
Corner     error_deg         pll_error_deg   out_error_deg       Run
=========  ================  ==============  ==================  ================
tt         1.52              2.06            12.28               build/h_iq/fin_tt
ss_hot     1.99 (9 samples)  2.00            21.91 (9 samples)   build/h_iq/fin_ss
ff_cold    1.70              1.78            10.11               build/h_iq/fin_ff
=========  ================  ==============  ==================  ================

On the same working tree, the iq bench as it was, with the VCO and without
the outputs, gave an error_deg of 2.70 degrees at tt (sigma 0.53 against
0.28 with the source, build/h_iq/iqv_tt). The source leaves out about half
of div2q's I/Q spread, most likely the VCO's own device mismatch
unbalancing the tank, and the iq_phase row would read as met on it at every
corner. It was therefore not taken, and the bench keeps the VCO.
