.. ----------------------------------------------------------------------
.. outmux-lor-clear.rst  Reference enable clear on loss of reference
.. ----------------------------------------------------------------------

outmux: clearing the reference enable on loss of reference
==========================================================

1 Cause
-------

The reference enable comes from two kit flip-flops on the falling edge of
ref. In the single mux, lor cleared both flops asynchronously. A clear
that landed just after a rising reference edge ended that pulse early at
the output, so a running reference could give a runt when lor rose (the
design review case on a resumed reference). A latch open only while ref
is low would avoid the cut, but it never opens when the reference stops
high, and the output then stays high.

2 Fix
-----

The reference enable is now made once, in outmux_enable, and drives both
gates. While the reference runs, lor stops it through the synchronous
path only (lor is part of want_ref), so the last pulse always ends on a
falling edge of ref. lor clears the flops asynchronously only when the
reference has stopped. Two timer nodes detect that. Each charges through
24 kohm of rppd into 100 fF while ref holds one level and is emptied by
one NMOS when ref takes the other, and a kit NOR of the two gives idle_n.
A NAND pair latches the clear once lor is high on an idle reference and
holds it until lor falls, so a runt or a restart while lor is high does
not release the flops. Release runs through the synchronous path only.

The timer sets how long a level must hold before it counts as a stop. It
must exceed the 1.25 ns half period of the reference at ff_cold and end
well within the 2 ns of the lor_stop row at ss_hot. A first cut with
40 kohm gave 3.7 ns at tt. The values below are with 24 kohm, from a
transient of outmux_enable alone with the reference through a kit buf_4
(ngspice at each corner's models, 2026-12-21, schematic).

=========  ===========================  ==============================
Corner     last edge to idle_n falling  timer node peak, running ref
=========  ===========================  ==============================
tt         2.34 ns                      0.43 V
ss_hot     2.97 ns                      0.33 V
ff_cold    1.84 ns                      0.54 V
=========  ===========================  ==============================

3 Bench cases
-------------

The outmux bench stops the reference high and then low in bypass, raises
lor 2.7 ns after the last edge, restarts the reference with a 40 ps runt
while lor is high, and lowers lor again. It then raises lor on a running
reference 350 ps and 150 ps before and 40 ps after a rising edge.
lor_stop is the longest time from lor rising on a stopped reference to
the last falling edge at either output before lor falls.
