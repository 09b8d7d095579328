.. ----------------------------------------------------------------------
.. outmux-q-handover.rst  Handing the shared clock enable to the Q mux
.. ----------------------------------------------------------------------

outmux: handing the shared clock enable to Q
============================================

1 Design
--------

The select is retimed once, by the two TSPC flops on the rising edge of
clk_i in outmux_enable, whose output is q2. Each output gate has its own
C2MOS enable latch, open while its own clock is low, and gates clk_buf,
two inverters behind that clock. The I latch takes q2 directly, as the
single mux did before. The Q latch must take a copy of q2 that is steady
over the whole low phase of clk_q of the cycle in which I starts, and that
does not move while the Q latch is still open from the cycle before.

At ss_hot q2 rises 131 to 150 ps after clk_i, and a latch with its driver
takes 150 to 180 ps, against a clock period of 312.5 ps. At ff_cold a
faster q2 can move before clk_q rises, while the Q latch of the previous
cycle is still open. Four hand-overs were tried against these two limits,
the last in three forms.

2 Attempts
----------

The figures below are from the outmux bench at ss_hot (signoff sim
outmux, 2026-12-21, schematic). A Q edge a whole cycle late gives an
order near 390 ps, a cycle early near -234 ps.

=========================================  ==================  =============
Hand-over to the Q latch                   outmux.order_ps     min_pulse_ps
=========================================  ==================  =============
I latch output (en_i)                      389.2 to 391.5      155.0
C2MOS latch open while clk_q is high       78.0 to 393.5       13.2
shared latch open while clk_i is low       -194.6 to 78.7      93.4
pass gate, 4 and 5 delays                  77.2 to 391.6       72.0
pass gate, 2 and 3 delays                  77.1 to 392.1       149.3
pass gate, copy inverter tripping low      79.5 to 390.5       152.4
=========================================  ==================  =============

2.1 I latch output
^^^^^^^^^^^^^^^^^^

en_i moved 183 ps after clk_i fell, which is 47 ps before clk_q rises and
closes the Q latch. The Q latch did not switch in that time, so Q started
and stopped one cycle after I at every select change. The same circuit
met the order at tt (78.8 to 79.9 ps), where en_i moves earlier.

2.2 Latch on the high phase of clk_q
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A dynamic C2MOS stage open while clk_q is high, with an inverter behind
it, took 162 ps from q2, against the 103 ps left between q2 and the
falling edge of clk_q. Starts came a cycle late and the late enable cut
a 13 ps pulse at Q. The TSPC output stage had been widened (3 um) to bring
q2 forward. The wider stage let q2 rise during the hold phase, because b2
then shares more charge with its wider pull-down stack, so the original
sizes were restored.

2.3 Shared latch on the low phase of clk_i
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A static latch open while clk_i is low fed both mux latches, so the I
path held two latches in series. The shared latch took 156 ps from the
falling edge of clk_i and the I latch another 160 ps, so I started one
cycle late and Q led it. Q's enable rose 14 ps before clk_buf in the Q
mux and cut a 93 ps pulse.

2.4 Pass gate on a delayed clk_q
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

q2 goes through two inverters to a static copy, which a pass gate puts
onto en_q_in while a delayed clk_q is high. The gate opens only after the
Q latch of the previous cycle has closed and is closed while the Q latch
of this cycle is open, so no path exists for Q to start a cycle ahead of
I. The first run left the copy stuck high, because the new inverter
output had the name of an inner TSPC node (q2_n), and it was renamed.
With four and five inverters on the gate's NMOS and PMOS, a stage took
about 55 ps at ss_hot, not the 25 to 30 ps assumed, and the gate opened
too late (Q a cycle late at starts, a 72 ps pulse at Q). With two and
three inverters it still gave Q a cycle late at most starts, while every
stop met the order (77.1 to 78.3 ps).

3 Open point
------------

At ss_hot q2 crosses half supply 150 ps after clk_i rises, only 10 ps
before clk_i falls and b2 precharges. It reaches only 0.9 V in the low
phase and dips to 0.67 V at the next rising edge of clk_i, because its
pull-up is off while b2 is high. With a centred copy inverter, en_q_in
crossed half supply 190 ps after q2, after the Q latch had closed, and Q
started a cycle late. The copy inverter now trips low (2 um NMOS against
0.5 um PMOS). Every start then meets the order at ss_hot (79.5 to
81.9 ps), but the copy follows q2 late at a stop and Q stops a cycle after
I (389.1 to 390.5 ps). At tt the same circuit gives 78.3 to 79.2 ps at the
starts and 389.8 to 390.6 ps at the stops, and ff_cold meets the row
(78.2 to 78.6 ps). The delay chain and the copy nodes were not probed,
so how the 190 ps divides between them is not known. The fix to try next
is a static second flop, a C2MOS master-slave pair on clk_i, so that q2
reaches either rail within the high phase and the copy needs no skew. The
outmux_order row stays pending until it holds at ss_hot.

Dummies keep the converter loads equal: copies of the two TSPC flops on
clk_q, and of the first inverter of the delay chain on clk_i.
