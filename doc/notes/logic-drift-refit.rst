.. ----------------------------------------------------------------------
.. logic-drift-refit.rst  Drift after lock with the refitted model
.. ----------------------------------------------------------------------

Drift after lock with the refitted model
========================================

The logic bench's drift_after_lock case locks at ss_hot at the lock point
that the drift then pushes furthest, at the cold end of the band's drift,
moves the VCO by the parameter file's drift_hz over 3 us and expects no
band step. tests/cases/model_corners.json was fitted again on 2026-12-23
(signoff sim model at tt, ss_hot and ff_cold, branch park) on netlists
that had changed in the VCO, its tail hold and the filter since the file
of 2026-12-21. Band 4's drift at vpark at ss_hot is now +33.2 MHz from
-40 to 105 C with the tail held, against -8.4 MHz in the older file.

The case then locks at 0.406 V at the cold end, and the drift takes vctrl
below the low vwin flag, so the band steps once with the outputs stopped
and the case fails (benches/logic.py, 2026-12-23, branch park). It fails
the same way with the 256-cycle start wait and the old park path on the
same file, so it follows the fit and not the park driver. The model
bench's control-voltage budget at ss_hot does not close either, with
0.380 V needed below vpark against 0.220 V, as in the clean-clone CI run
of 642fcf3.

The fix belongs to the control-voltage budget (a smaller drift of the held
tail, or more room below vpark) or, if a band step is accepted there, to
the case's expectation. Neither is made on this branch.
