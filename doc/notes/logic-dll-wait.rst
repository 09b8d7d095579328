.. ----------------------------------------------------------------------
.. logic-dll-wait.rst  Sequencer wait for the delay-locked line
.. ----------------------------------------------------------------------

Sequencer wait for the delay-locked line
========================================

The delay-locked line that holds the interpolator's taps is reset while lor
is high and locks in about 0.1 to 0.2 us. The sequencer left START after its
256-cycle wait alone, and the return from a loss of reference went from
NO_REF straight to SETTLE, so a wait for the line placed in START would not
have covered the relock after an outage (the review of the built
specification and of the next plan, NP-5).

The sequencer now takes dll_locked through a two-flop synchroniser, leaves
START only when the start wait has passed (256 cycles then, 40 since the
park driver, doc/notes/park-driver.rst) and the flag is high, and
returns from NO_REF to START. The return therefore also waits for vctrl to
park again, which NP-6 of the same review asks for. A line that has not
locked 1000 cycles (10 us) after START was entered ends the sequence in
fail, and a fall of the flag while the loop runs drops lock and returns to
START.

With the line's nominal 200 ns lock in the loop model, the relock case
passed with the wait in START left out, because the 256-cycle start wait
already covers it. The case dll_relock_after_outage therefore gives the
line 4 us to relock after the outage. With the RTL's wait on dll_locked
removed (checked on a scratch edit, 2026-12-22), dll_slow_start,
dll_relock_after_outage, dll_never_locks and dll_loss_in_lock all fail,
and with it they pass.

The relock after a 1 us outage at tt now comes 8.50 us after the reference
returns, against 5.93 us before, because of the start wait (logic bench at
tt, 2026-12-22). The routed logic's worst setup slack fell from 0.349 ns
to 0.287 ns and hold slack is 0.108 ns (flow bench, 2026-12-22,
build/signoff/flow_dll).

With the start wait at 40 cycles (0.4 us) the nominal 200 ns lock of the
line still falls within the wait, and the four dll cases pass
(benches/logic.py, 2026-12-23, branch park; doc/notes/park-driver.rst).
The wait is now 48 cycles (see the note on the logic's amplitude code,
section 8), and the four cases pass with it as well (benches/logic.py,
2026-12-23).
