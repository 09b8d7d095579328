.. ----------------------------------------------------------------------
.. logic-park-settle.rst  Band search before vctrl has parked
.. ----------------------------------------------------------------------

Band search before vctrl has parked
===================================

The sequencer waited 32 logic cycles after reset release before the first
count of the band search. vctrl starts from 0 V and parks through the bias
block's vpark divider and the park switch, about 5.8 kohm at tt (model
bench, 2026-12-21), into the filter's 138 pF, a time constant of about
0.8 us. With the parameters fitted by the model bench, the logic bench's
lock_tt and loss_of_reference cases then kept band 5 where band 4 lies
nearest 6.4 GHz at vpark, because the first counts ran with vctrl still
far below vpark.

The sequencer now waits 256 cycles (2.56 us) before every search, about
three time constants, so vctrl lies within a count of vpark when the
search counts. Lock from reset then takes about 2.2 us longer, about
8.3 us of the 10 us allowed. A band step after lock that does not relock
within the timeout searches again with the same wait, so the
drift_rail_step case now waits up to the 10 us lock limit for the relock.

The park driver (doc/notes/park-driver.rst) now holds vctrl at vpark
through the park switch with an amplifier, so the path no longer runs
through the divider's 5 kohm. From 0 V, vctrl and vtune lie within 25 mV
of vpark (a count at 1 GHz/V) 33 to 106 ns after park, and from vdd 28 to
90 ns, at tt, ss_hot, ff_cold and ss at -40 C (park_settle, at most
200 ns, signoff sim pump, 2026-12-23, branch park). The old path took
3.45 us at tt to the same 25 mV, because the filter's current also pulls
vpark itself down by up to 0.32 V through the divider's source resistance.

The sequencer's wait was cut to the plan's 40 cycles (0.4 us), and lock
from reset came 2.2 us sooner (signoff sim model, 2026-12-23, branch
park). It is now 48 cycles, because 40 raised the routed logic's power
estimate over its limit (see the note on the logic's amplitude code,
section 8).
The model bench's park path, the slope of the driver's saturated currents
at vpark -/+ 0.1 V, is 163 to 350 ohm against 5.0 to 6.9 kohm before. As a
conductance in the plant it would leave vctrl 30 to 46 mV off while C1
charges, for 0.5 to 0.65 us, so the plant now slews vctrl to vpark at the
driver's fitted rate and then holds it there.
