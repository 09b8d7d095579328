.. ----------------------------------------------------------------------
.. pfd-clock-inputs.rst  Detector clock input skew and reset overlap
.. ----------------------------------------------------------------------

Detector clock inputs and reset overlap
=======================================

1 Design
--------

In the IP the detector takes ref_buf from refbuf and fb from the output
stage of tspc_div2 (1.5u/3u). The two edges differ mostly above about 60%
of vdd, where fb slows down. The kit flip-flop's clock inverter switches
in that part of the edge, so a flip-flop clocked straight from the pin
turned the difference into a clock-to-output skew. Each input now has its
own pair of inverters inside pfd. The first (0.74u N, 0.15u P) switches
below vdd/2 into a load of one minimum inverter, and the second drives the
flip-flop clock pin alone.

The reset path is a NAND of two series stacks with opposite input order,
so upq and dnq carry the same load, and it drives the reset pins directly.
The two buf_1 delay stages are gone and the flip-flops are
sg13g2_dfrbpq_2, the fastest from reset to Q of the four kit flip-flops
with reset. The detector holds 90 devices, against 92 before.

2 Skew measure
--------------

benches/pfd.sp has a fourth detector driven as in the top netlist: ref
from a kit buf_4 through 100 ohm and 100 fF into refbuf, whose output is
also loaded by two buf_8 inputs and 50 fF, and fb from tspc_div2 clocked
at 800 MHz from a kit buf_4, loaded by one buf_1 input and 10 fF. It
prints skew_ps, the UP less DN width minus the fb less ref_buf crossing
time at vdd/2 at the pins, which is the offset that the detector adds
between the two paths. Positive means net UP charge with the inputs
aligned.

The deck runs twice and moves the 800 MHz clock on the second run to put
fb onto ref_buf within 0.1 ps. The skew depends on the residual offset
near zero, because the two flip-flops then switch together (1.6 ps at
-1.4 ps offset and 4.1 ps at +18 ps offset at ff_cold in trial runs of the
new detector, 2026-12-20, schematic).

3 Results
---------

The table below gives the pfd bench figures before the change (detector of
commit 69074ed) and after it, from signoff sim pfd at each corner,
2026-12-20, schematic.

=========  =============  =============  ================  ================  ========
corner     skew before    skew after     overlap before    overlap after     gain_ok
=========  =============  =============  ================  ================  ========
tt         8.13 ps        3.11 ps        469.9 ps          280.4 ps          1, 1
ss_hot     11.83 ps       4.99 ps        661.5 ps          391.7 ps          1, 1
ff_cold    5.55 ps        1.72 ps        340.2 ps          202.6 ps          1, 1
=========  =============  =============  ================  ================  ========

The spur bench at tt without mismatch samples (signoff sim spur,
2026-12-20, schematic) gives these figures, with both inputs from matched
kit buffers as before, so the change comes from the shorter overlap.

===============  ===========  ===========
row              before       after
===============  ===========  ===========
static_offset    0.4364 uA    0.3465 uA
spur_corners     -101.7 dBc   -103.1 dBc
===============  ===========  ===========

4 Skew left above 3 ps
----------------------

The skew stays above 3 ps at tt and ss_hot, so no pfd_skew row was added.
A trial decomposition at ss_hot shows where it arises: fb's first
inverter crosses 3.0 ps later than ref_buf's, relative to the pin
crossings, and the second inverter brings this to 4.3 ps at the clock
pins. The first inverter cannot switch before its input has passed about
0.6 vdd, where the tspc_div2 edge already lags. Trial runs at tt of the
same instance with other buffers, before the reset change and with fb
within 1 ps of ref_buf, gave the following skews.

================================================  ========
input buffer                                      skew
================================================  ========
none (flip-flop clock pin)                        8.2 ps
sg13g2_buf_2                                      7.9 ps
sg13g2_buf_1                                      6.9 ps
inverters 0.74u/1.12u, 0.74u/1.12u (N/P)          7.7 ps
inverters 0.74u/0.15u, 0.15u/0.3u (N/P)           5.0 ps
================================================  ========

A larger first NMOS, a stronger second stage or a long-channel first
PMOS each made it worse, because they load the node between the two
inverters. A minimum second stage (0.15u/0.15u) saved 0.3 ps at ss_hot
but left a clock pin edge of 190 ps. The symmetric reset NAND removed a further 1.3 ps, which came
from upq driving the output-side input of the kit nand2_1 (its Miller
load slowed the fall of UP at the end of reset). Closing the rest needs
fb to arrive with an edge as fast as ref_buf's, in tspc_div2's output
stage or a buffer after it.

5 Overlap left above 200 ps at ss_hot
-------------------------------------

Most of the overlap is now the kit flip-flop's reset to Q, whose master
latch is pulled up by a 0.42u PMOS. The overlap at ss_hot is 1.9 times
that at ff_cold, so 200 ps at ss_hot would put ff_cold near 100 ps, below
the 150 ps of pfd_reset. The trial runs below, of the pfd bench at tt and
ff_cold, 2026-12-20, schematic, show the steps taken.

================================================  ========  =========
reset path                                        tt        ff_cold
================================================  ========  =========
nand2_1, two buf_1, dfrbp_1 (before)              469.9 ps  340.2 ps
nand2_1, no delay, dfrbp_1                        396.5 ps  289.9 ps
symmetric NAND 0.74u, dfrbp_1                     345.3 ps  251.0 ps
symmetric NAND 0.74u, dfrbpq_1                    323.9 ps  234.7 ps
symmetric NAND 0.74u, dfrbpq_2                    313.9 ps  227.5 ps
symmetric NAND 1.48u, dfrbpq_2 (chosen)           280.4 ps  202.6 ps
symmetric NAND 2.22u, dfrbpq_2                    273.8 ps  197.6 ps
================================================  ========  =========

An output stage with a slow rising edge would shorten the overlap further,
but its added delay would enter the UP to DN timing with its own mismatch,
so it was not tried.

6 Faster fb edge from tspc_div2
-------------------------------

The output stage of tspc_div2 was doubled (1u/2u into 3u/6u, from
0.5u/1u into 1.5u/3u), so fb reaches the detector with an edge close to
ref_buf's. The settling bench's fb stand-in carries the same stage. The
tspc bench still divides up to 3.6 GHz at ss_hot. The skew of the pfd
bench's IP-driven instance then fell to within 0.75 ps at every corner,
and the project row pfd_skew holds it within 3 ps.

==========  ===============  ================
corner      skew, 1.5u/3u    skew, 3u/6u
==========  ===============  ================
tt          3.11 ps          -0.71 ps
ss_hot      4.99 ps          -0.74 ps
ff_cold     1.72 ps          -0.63 ps
==========  ===============  ================

Runs: signoff sim pfd at each corner and signoff sim tspc at ss_hot,
2026-12-20, schematic.
