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

The run now starts about 110 ps off, with vctrl, vtune and the zero node
of the filter at the lock point, and lasts until the planned loop at the
corner's measured VCO gain has settled within 3 ps, times 1.2, then ten
cycles more. The 1.2 covers the pump current and the passives of the
corner, which the run does not measure. model/loop_design.py gives the
settling count from a cycle-by-cycle step response (the charge of each
phase error enters vctrl 2.2 ns after its reference edge, and the VCO
frequency error moves the next feedback edge). From 100 ps it gives
0.81 us at 380 MHz/V and 1.08 us at 250 MHz/V. Nothing presets the slow
mode away.

At tt (426 MHz/V) the model needs 314 cycles, so the run lasts 0.975 us.
The tt runs of 2026-12-20 (settle bench, schematic) took 1160 to 1690 s
on a loaded machine, for 34,500 to 55,900 time points.
