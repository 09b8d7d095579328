.. ----------------------------------------------------------------------
.. outmux-static-flop.rst  Static retiming flops in outmux_enable
.. ----------------------------------------------------------------------

outmux: static retiming flops for the shared clock enable
=========================================================

1 Design
--------

The select is retimed by two static master-slave flops on the rising
edge of clk_i in outmux_enable. Each master is a transmission gate, open
while clk_i is low, with a clocked keeper. The first slave is a
transmission gate with an inverter behind it. The second slave is a
clocked inverter (b2) followed by the inverter that drives q2, so q2 is
driven to a rail at all times and holds its level for the whole cycle.
The I mux latch takes q2. The Q mux latch takes en_q_in, which is q2
passed by a transmission gate while a delayed clk_q is high, as before.
The copy inverters that tripped low for the dynamic q2 were removed, and
the pass gate takes q2 directly. Dummy flops on clk_q copy every device
of the two flops, so the converters see the same load on I and Q.

Each mux latch passes its input cleanly only when the input has settled
before the latch opens on the falling edge of its clock. At ss_hot a
falling input that arrives after the latch has opened starts a transition
that the latch does not finish before it closes. The enable then stalls
near 0.7 V and the next clock pulse is cut. At ss_hot q2 must therefore
settle within about 150 ps of the rising edge of clk_i (the I latch opens
163 ps after it), and en_q_in before clk_q falls. At ff_cold en_q_in must
not move before the Q latch of the previous cycle has closed, which the
pass gate on the delayed clk_q ensures.

A kit flip-flop was not used. The slow library of the kit gives 293 ps
from clock to output for sg13g2_dfrbp_1 at 1.08 V and 125 C with the
smallest load, close to a whole period at 3.2 GHz.

2 Attempts
----------

The figures below are from the outmux bench (signoff sim outmux,
2026-12-21, schematic). The bench was first run again on the TSPC flops
at ss_hot: order 79.5 to 390.5 ps, narrowest pulse 152.4 ps, duty cycle
52.71 to 52.91 % (run build/h_mux/base_ss). Times of q2 are from the
rising edge of clk_i at ss_hot.

==================================  ==================  ===============  ============  ============
Second flop at ss_hot               q2 rise, fall (ps)  outmux.order_ps  min_pulse_ps  duty_pct
==================================  ==================  ===============  ============  ============
C2MOS master and slave              60, 197             no figure        no figure     no figure
transmission-gate master and slave  155, 173            26.2 to 78.5     22.9          53.37, 53.51
clocked inverter drives q2          107, 71             no figure        no figure     no figure
master gate drives a C2MOS slave    137, 192            63.4 to 81.3     97.4          53.25, 53.29
same, wider clock and q2 drivers    159, 156            68.8 to 78.8     112.1         53.36, 53.41
same, sized for equal q2 edges      144, 147            76.8 to 81.5     154.0         53.30, 53.36
same, mux output PMOS 10 um         144, 147            76.7 to 81.5     146.0         50.65, 50.71
==================================  ==================  ===============  ============  ============

The runs are build/h_mux/b1_ss, b2_ss, b3_ss_hot, b4_ss_hot, b5_ss_hot,
b6_ss_hot and b7_ss_hot, in the order of the table.

2.1 C2MOS flops
^^^^^^^^^^^^^^^

Both flops were C2MOS master-slave pairs with clocked keepers. The master
of the second flop pulled up through two stacked 1.5 um PMOS and did not
settle within one low phase of clk_i, so the keeper took it back and the
select passed a cycle later. A clock start then came 2.1 ns after the
select change and the measure stopped the bench. The q2 falling edge
waited for the inverted clock and the stacked slave PMOS (197 ps).

2.2 Transmission-gate flops
^^^^^^^^^^^^^^^^^^^^^^^^^^^

Master and slave were transmission gates behind 1 um inverters. q2 moved
155 to 173 ps after clk_i, around the opening of the I latch at 163 ps,
and en_q_in fell 9 ps after the Q latch opened. Both latches stalled
part way through the transition, and a stop left a 22.9 ps pulse at Q.
The same circuit met every row at tt (order 77.7 to 79.0 ps, narrowest
pulse 161.2 ps, duty cycle 52.69 %, run build/h_mux/b2_tt).

2.3 Clocked inverter driving q2
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A slave of one clocked inverter moved q2 in one stage, but q2 was then
held only by a 0.5 um keeper while clk_i was low. The pass gate opened
in that phase and pulled q2 from 1.05 V to 0.81 V through the charge of
en_q_in, and the second master stalled at 0.55 V. Q started a cycle late
(order 361 to 375 ps at the starts, run build/h_mux/b3_ss_hot). ff_cold
met every row (order 76.6 to 78.5 ps, run build/h_mux/b3_ff_cold).

2.4 Master gate into a C2MOS slave
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The master of the second flop was reduced to one transmission gate that
drives the slave gates directly, with a small inverter for its keeper.
The slave is a clocked inverter with the clocked devices next to b2, and
an inverter drives q2. With a 1.5 um NMOS in the inverted-clock driver,
a 3 um slave PMOS and a 2 um NMOS in the q2 driver, q2 fell 192 ps after
clk_i, so every stop at Q gave a cut pulse (97.4 ps). With 2 um, 4 um and
3 um, q2 fell at 156 ps but rose at 159 ps, and the first pulse of each
start was cut (112.1 ps). A 3 um NMOS in the inverted-clock driver and a
2 um slave NMOS then gave 144 and 147 ps. Every order
was then met at ss_hot (76.8 to 81.5 ps), with the narrowest pulse at
154.0 ps, and ff_cold met every row (order 77.9 to 79.1 ps, narrowest
pulse 159.7 ps, duty cycle 51.92 %, run build/h_mux/b6_ff_cold).

2.5 Duty cycle
^^^^^^^^^^^^^^

The duty cycle at ss_hot rose from 52.91 % to 53.36 %, over the limit of
53 %. The converters gave 51.75 % at clk_i on the TSPC flops and 51.92 %
on the static flops, so the larger clock load accounts for 0.17 points
and the gate for the rest. The output PMOS of the mux (XM25) was reduced
from 12 um to 10 um, which delays the rising edge of the output. The gate
now takes 1.2 points off the high phase at ss_hot (51.92 % at clk_i,
50.71 % at the output) and at tt (52.11 % and 50.95 %).

3 Results
---------

The table below gives the outmux rows of the design as it stands
(outmux bench, 2026-12-21, schematic).

=======  ===============  ============  ============  ==============  ===========  =========================
Corner   outmux.order_ps  min_pulse_ps  duty_pct      bypass_skew_ps  lor_stop_ns  Run
=======  ===============  ============  ============  ==============  ===========  =========================
tt       78.05 to 78.99   155.69        50.90, 50.95  2.66            0.60         build/h_mux/final_tt
ss_hot   76.70 to 81.52   145.99        50.65, 50.71  4.42            1.51         build/h_mux/final_ss_hot
ff_cold  78.00 to 79.09   156.12        50.70, 50.74  5.95            0.45         build/h_mux/final_ff_cold
=======  ===============  ============  ============  ==============  ===========  =========================

en_q_in floats while the pass gate is off and is lifted by the clock
edges of the Q latch. It reaches 1.49 V at ff_cold on the 1.26 V supply
(run build/h_mux/final_ff_cold), under the 1.65 V limit of the lv devices.

The stops at ss_hot leave the least margin. q2 falls 147 ps after clk_i,
16 ps before the I latch opens. Three mismatch samples at each corner
(seed 1) met every row, as the table below gives.

=========  ===============  ============  ==============  ===========  ======================
Corner     outmux.order_ps  min_pulse_ps  duty_pct        lor_stop_ns  Run
=========  ===============  ============  ==============  ===========  ======================
tt         72.96 to 80.93   152.55        49.92 to 51.64  0.64         build/h_mux/mc_tt
ss_hot     72.14 to 84.26   140.96        49.10 to 52.11  1.67         build/h_mux/mc_ss_hot
ff_cold    74.08 to 80.03   153.74        49.97 to 51.34  0.45         build/h_mux/mc_ff_cold
=========  ===============  ============  ==============  ===========  ======================

The whole transistor deck (cycles bench) was not run with these blocks,
so duty_clk_i, duty_clk_q, iq_clk and the power of outmux_enable have no
new figure.
