.. ----------------------------------------------------------------------
.. settle-length.rst  Length of the settling run
.. ----------------------------------------------------------------------

Length of the settling run
==========================

The first settling runs stopped at 0.5 us. The filter puts its zero at a
tenth of the crossover (R1 C1 = 0.59 us), and about a seventh of a phase
step rides on that slow integrator mode, so a linear loop with the
filter as built still carries -13 ps at 0.5 us from 250 ps at 380 MHz/V.
The peak error of the last ten cycles then mixed that tail with the
detector and pump offset.

The run now aims at a start 103 ps off, with vctrl, vtune and the zero node of
the filter at the lock point, and lasts until the planned loop at the
corner's measured VCO gain has settled within 3 ps, then ten cycles more.
A short run before the pump is enabled measures the offset between the
reference path and the feedback stand-in at the corner, and the reference
source is moved by it, so every corner starts at least 100 ps off (the
first ss_hot run, with a fixed offset, started only 27 ps off). Moving
the feedback edge instead changed its level at time zero, and the
operating point then failed to converge at ff_cold (CI run of eca2eed). model/loop_design.py gives the
settling count from a cycle-by-cycle step response (the charge of each
phase error enters vctrl 2.2 ns after its reference edge, and the VCO
frequency error moves the next feedback edge). From 100 ps it gives
0.81 us at 380 MHz/V and 1.08 us at 250 MHz/V. Nothing presets the slow
mode away.

The first runs of 2026-12-20 (settle bench, schematic) started about
110 ps off and added a margin of 1.2 to the model's count, for 0.975 us
at tt. They took 1160 to 1690 s at tt on a loaded machine for 34,500 to
55,900 time points, and the ff_cold run (1.03 us) did not finish within
its 30 minutes. The tt trace was within 1 ps of its final error after
about 200 cycles, sooner than the model's 314, so the margin was dropped
and the start aimed at 103 ps. At tt (426 MHz/V) the model then needs
300 cycles, and the run lasts 0.78 us. Looser solver tolerances
(reltol 2e-3 or trtol 14) cut the time points by a third in a 0.1 us
trial but left 5 to 10 ps of scatter from cycle to cycle, against under
1 ps with the defaults, so they were not taken.

The aligned runs start a few ps beyond the aim: 109.6 ps at tt,
110.7 ps at ss_hot and 104.5 ps at ff_cold in the CI run of 5dbadbc. The
run fails if it starts under 100 ps. In that run the settle bench took
21.7, 15.3 and 25.0 minutes at tt, ss_hot and ff_cold.
