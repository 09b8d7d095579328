Lock declared on a free-running VCO
===================================

The first version of the lock_timeout case ran the loop at tt with no pump
current, to reach the lock timeout. The loop closed with vctrl where the
park path had left it, about 0.56 V, and band 4 then ran about 0.1% below
6.4 GHz. Over three windows that is less than one count, and vctrl was far
from both vwin flags, so the logic declared lock 6 us after reset on a VCO
that was not locked at all.

Lock is judged on the reference count and the rail flags only, so a VCO
that free-runs within about 0.13% of the target for three windows looks
locked. The logic cannot tell it apart without phase information, for
example the detector's UP and DN activity, which is not a port of the
logic. Such a loop is caught later by the loss-of-lock rule once it drifts
two counts, as the loss_of_lock case shows (lock dropped 1.1 us after the
pump died with the VCO 0.5% off).

The lock_timeout case now places band 4 two counts slow at vpark, so that it
exercises the timeout as intended. The free-running case is kept in this
note as a limit of count-based lock detection.

With the parameters fitted by the model bench (tests/cases/model_corners.json
from the signoff sim model runs of 2026-12-21) the loss_of_lock case fails
on the same limit. After the pump dies and the VCO walks off 0.5%, lock is
lost as intended, but the second search then finds a band whose frequency
at vpark lies within a count of 256 with the pump still dead, and declares
lock again instead of raising fail. The case stays in the logic bench as a
listed miss. A lock rule that also needs the detector to be quiet, or a
check that vctrl moves when the loop closes, is the next step.

With the file fitted again on the netlists of 2026-12-23 (signoff sim model
at tt, ss_hot and ff_cold, with the park driver) the loss_of_lock case
passes (benches/logic.py, 2026-12-23). Which band the second search finds
on that file was not examined. The limit itself is unchanged, because a
band that happens to free-run within a count still passes the count.
