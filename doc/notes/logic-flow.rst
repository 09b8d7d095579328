.. ----------------------------------------------------------------------
.. logic-flow.rst  Control logic through OpenROAD-flow-scripts
.. ----------------------------------------------------------------------

Control logic flow
==================

`make flow` runs the stock OpenROAD-flow-scripts in $FLOW_HOME on
kaiden_ctrl with flow/config.mk and flow/constraint.sdc, from an empty
build/flow. The flow bench (benches/flow.py) runs the same script and then
times 6_final.odb with the flow's SPEF in one OpenROAD session for each
corner, with that corner's Liberty alone. Synthesis gives 2,139 cells, 348
of them flip-flops. At 50% utilisation the die is 299 um square, and the
whole flow takes about 7 minutes on two threads, about 4.5 of them in
detailed routing.

The routed design gives the figures below (signoff sim flow,
2026-12-21). Both corners are timed on the flow's one extraction at
nominal RC.

=====================  ==========  ==========
Figure                 slow        fast
=====================  ==========  ==========
setup slack (ns)       0.349       1.542
hold slack (ns)        0.180       0.111
=====================  ==========  ==========

Detailed routing left no DRC violation and the antenna check found none.
The cells without fillers cover 38,235 um2, and the logic draws 3.92 mW at
typical with every input toggling 0.1 times a cycle of its clock.

Clock root fanout
-----------------

With CTS_BUF_DISTANCE at 100 um the tree builder left the pclk root
buffer driving 16 buffers, twice the fanout limit in the kit's Liberty,
and the flow's repair leaves clock nets alone. At 50 um every level of
the tree is buffered, and no net breaks a slew, capacitance or fanout
limit at either corner.

Sink buffers
------------

Without CTS_BUF_LIST the tree builder drives each cluster of eight
registers with buf_16. Limited to buf_2, buf_4 and buf_8, it takes buf_8,
the clock power at typical falls from 2.18 to 1.43 mW (total 4.68 to
3.92 mW) and the cell area from 39,890 to 38,235 um2, with both slacks
within 1 ps of the buf_16 trees.

Reference counter
-----------------

ABC maps the whole design for the first period in the SDC (clk, 10 ns),
so the 10-bit increment of the reference counter came out of synthesis
0.02 ns short of its 2.5 ns period at the slow corner, with ideal clocks.
The repair after placement closes it, and after routing this counter
still holds the worst setup slack of the design. Keep clk first in the
SDC, or set ABC_CLOCK_PERIOD_IN_PS, if the clocks are reordered.

Clean reports
-------------

The flow leaves 5_route_drc.rpt and drt_antennas.log empty when nothing
is violated, so an empty report cannot tell a clean route from a report
that was never filled. The bench takes the count of the last routing
iteration from 5_2_route.log and the antenna counts from the check that
follows it, requires both reports to exist, and fails when the log and
the DRC report disagree.

Run time
--------

The runs below differ only in the setting named. The detailed router
needed four or five iterations in these runs, which sets most of the
spread.

==========================================  ===========  ==========
Run                                         routing (s)  flow (min)
==========================================  ===========  ==========
50%, 100 um buffer distance, buf_16 sinks   332          7.8
50%, 50 um, buf_16 sinks                    245          6.1
60%, placement density 0.70, buf_16 sinks   291          7.1
50%, 50 um, buf_8 sinks (as used)           280 to 284   7.2
==========================================  ===========  ==========

A denser core did not route faster, so the utilisation stays at 50%.
