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
