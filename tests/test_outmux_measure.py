# ----------------------------------------------------------------------
# test_outmux_measure.py  Known answers for the outmux figures
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import outmux_measure  # noqa: E402
import waves  # noqa: E402

STEP = 1e-12
STOP = 87e-9


def timeline():
    return np.arange(0.0, STOP, STEP)


def clock(t, start, stop, period=312.5e-12, duty=0.5):
    phase = ((t - start) / period) % 1.0
    return np.where((t >= start) & (t < stop) & (phase < duty), 1.2, 0.0)


def vectors(out, lor):
    t = timeline()
    return {"time": t, "v(vdd)": np.full_like(t, 1.2), "v(out)": out, "v(lor)": lor}


def lor_pulse(t):
    return np.where((t >= 83e-9) & (t < 85e-9), 1.2, 0.0)


def test_clean_clock():
    t = timeline()
    out = clock(t, 55e-9, 65e-9)
    values = outmux_measure.figures(vectors(out, lor_pulse(t)))
    assert values["min_pulse_ps"] == pytest.approx(156.25, abs=2)
    assert values["duty_pct"] == pytest.approx(50.0, abs=0.5)
    assert values["lor_stop_ns"] == 0.0


def test_runt_found_either_order():
    t = timeline()
    base = clock(t, 55e-9, 65e-9)
    early = base.copy()
    early[(t >= 20e-9) & (t < 20.06e-9)] = 1.2
    late = base.copy()
    late[(t >= 70e-9) & (t < 70.09e-9)] = 1.2
    late[(t >= 72e-9) & (t < 72.06e-9)] = 1.2
    assert outmux_measure.figures(vectors(early, lor_pulse(t)))["min_pulse_ps"] == pytest.approx(60, abs=2)
    assert outmux_measure.figures(vectors(late, lor_pulse(t)))["min_pulse_ps"] == pytest.approx(60, abs=2)


def test_duty_not_inverted():
    t = timeline()
    out = clock(t, 55e-9, 65e-9, duty=0.4)
    assert outmux_measure.figures(vectors(out, lor_pulse(t)))["duty_pct"] == pytest.approx(40.0, abs=0.5)


def test_reference_stuck_high_until_lor():
    t = timeline()
    out = np.where((t >= 80.6e-9) & (t < 83.5e-9), 1.2, 0.0) + clock(t, 55e-9, 65e-9)
    assert outmux_measure.figures(vectors(out, lor_pulse(t)))["lor_stop_ns"] == pytest.approx(0.5, abs=0.01)


def test_output_never_stops():
    t = timeline()
    out = np.where(t >= 80.6e-9, 1.2, 0.0) + clock(t, 55e-9, 65e-9)
    assert outmux_measure.figures(vectors(out, lor_pulse(t)))["lor_stop_ns"] == pytest.approx(4.0, abs=0.01)


def test_silent_output_fails():
    t = timeline()
    with pytest.raises(outmux_measure.MeasureError):
        outmux_measure.figures(vectors(np.zeros_like(t), lor_pulse(t)))


def test_missing_vector_fails():
    t = timeline()
    data = vectors(clock(t, 55e-9, 65e-9), lor_pulse(t))
    del data["v(lor)"]
    with pytest.raises(outmux_measure.MeasureError):
        outmux_measure.figures(data)


def test_missing_file_exit_code(tmp_path):
    assert outmux_measure.main(["outmux_measure", str(tmp_path / "outmux.txt")]) == 1


def test_garbled_file_exit_code(tmp_path):
    path = tmp_path / "outmux.txt"
    path.write_text("time v(vdd) v(out) v(lor)\n0 1.2 0 zero\n1e-12 1.2 0 0\n")
    assert outmux_measure.main(["outmux_measure", str(path)]) == 1
