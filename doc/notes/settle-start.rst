.. ----------------------------------------------------------------------
.. settle-start.rst  Settling bench start state
.. ----------------------------------------------------------------------

Settling bench start state
==========================

The first settling runs started from about -10 ps instead of 250 ps of
phase error. The phase offset of the behavioural feedback edge had the
wrong sign, so the feedback edge landed one period minus the intended
offset after the reference, which is close to the reference edge itself.
The offset now adds the reference delay, the 250 ps error and the
measured excess delay of the reference path (about 200 ps through the kit
buffer, the source RC and refbuf), and the run prints the error it
started from.

The same runs showed vctrl falling from its preset 0.535 V to 0.37 V in
the first 2 ns, which pushed the phase error up by another 70 ps before
the loop turned. The detector's flip-flops leave the operating point in an
arbitrary state, and a DN held high from time zero was spread by the
interpolator into four pump units until the first reference edge. The
pump is now enabled through a kit buffer one and a half reference periods
after the reference starts, so the first correction that reaches vctrl
is a real one.
