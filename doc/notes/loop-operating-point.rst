Settling bench operating point
==============================

The first settling deck failed its operating point after about four
minutes of gmin and source stepping. The phase-domain oscillator
integrated the frequency error of vtune on a capacitor with a leak
resistor, which in the operating point is a DC gain of about 24 million
cycles per volt from vtune to the feedback phase. The loop was therefore
closed through the detector's undefined state, and any small error in
vctrl turned the feedback edge into a fast sine of the solver's guess.

The integrator current is now multiplied by a source that rises from 0 to
1 within the first picosecond, so the operating point sees no path from
vtune to the phase and the transient starts with the phase at its preset.
The integrator is also scaled to 1 uF and 1 Mohm to keep the node
conductance far above gmin.
