.. ----------------------------------------------------------------------
.. crossings.rst  Block benches at the corner crossings
.. ----------------------------------------------------------------------

Block benches at the corner crossings
=====================================

`make crossings` runs each block's shortest bench at three crossings of the
corners, outside CI, with no mismatch samples. Each crossing takes a
corner's models and moves its temperature or supply with signoff's --at
option: slow and cold (ss_hot at -40 C), fast and hot at low supply
(ff_cold at 105 C and 1.14 V) and slow and hot at high supply (ss_hot at
1.26 V, for device stress). The passives against transistors (ss with bcs,
ff with wcs) need corners of their own in a configuration and were not
run.

The run of 2026-12-21 (make crossings with the benches bias, vwin, pfd,
interp, pump, clamp, tspc and cml2cmos, schematic, commit 82c1e05) gave the
results below. The cml2cmos rows hold mismatch samples and were left out by
--samples 0, and the outmux, vco, divider and closed-loop benches were not
run at the crossings.

.. list-table::
   :header-rows: 1

   * - Row
     - ss, -40 C
     - ff, 105 C, 1.14 V
     - ss, 105 C, 1.26 V
   * - bias_start (ns)
     - 144.9
     - 84.5
     - 102.4
   * - vwin_low, vwin_high (V)
     - 0.328, 0.328
     - 0.329, 0.328
     - 0.363, 0.362
   * - interp_tap_min, interp_tap_max (ps)
     - 655, 659
     - 605, 608
     - 678, 681
   * - pfd_reset, pfd_skew (ps)
     - 381, -0.68
     - 255, -0.55
     - 318, -0.63
   * - pump_up, pump_dn (uA)
     - 141.1, 141.0
     - 152.8, 149.7
     - 145.8, 144.1
   * - pump_match (%)
     - 0.41
     - 2.005, missed
     - 1.31
   * - clamp_low, clamp_high margin (V)
     - 0.111, 0.134, missed
     - 0.138, 0.141, missed
     - 0.141, 0.162, missed
   * - park (mV)
     - 5.29, missed
     - 0.21
     - 0.98
   * - tspc_f_max (GHz)
     - 2.4
     - 3.6
     - 3.6

Every other row of these benches is met. Three misses are new beside the
clamps, which are missed at every corner. pump_match reaches 2.005% at ff,
105 C and 1.14 V, against 1.9% at ff_cold. park reaches 5.29 mV at ss and
-40 C. Neither cause was looked into in this run. Both stand in signoff/pending under crossings.
