.. ----------------------------------------------------------------------
.. cycles-startup.rst  Start-up time of the ten-cycle bench
.. ----------------------------------------------------------------------

Start-up time of the ten-cycle bench
====================================

The ten-cycle bench runs the whole transistor deck with the pump off,
pauses, measures the phase and period of fb, restarts the reference so
that it leads fb by 50 ps at the detector, and enables the pump. With
7.5 ns of start-up before the pause, the run at ss_hot found no fb edge in
its measuring window and stopped. At ss_hot the oscillator starts later
and the converter on the 800 MHz feedback takes about 10 ns to settle its
duty loop, so the feedback chain gives no steady edges before then. The
start-up is now 12.5 ns, followed by three reference periods, before the
pause.
