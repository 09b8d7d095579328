# ----------------------------------------------------------------------
# test_cml2cmos_measure.py  Known answers for the cml2cmos figures
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cml2cmos_measure  # noqa: E402
import waves  # noqa: E402

STEP = 1e-12
STOP = 24e-9
PERIOD = 312.5e-12
VDD = 1.2


def timeline():
    return np.arange(0.0, STOP, STEP)


EDGE = 20e-12


def clock(t, delay=0.0, duty=0.5, start=0.0):
    """Trapezoid clock that crosses half the supply at delay + k PERIOD (rising) and duty later (falling)."""
    since = (t - delay) % PERIOD
    rise = np.clip(0.5 + since / EDGE, 0.0, 1.0)
    fall = np.clip(0.5 - (since - duty * PERIOD) / EDGE, 0.0, 1.0)
    next_rise = np.clip(0.5 + (since - PERIOD) / EDGE, 0.0, 1.0)
    level = np.maximum(np.minimum(rise, fall), next_rise)
    return np.where(t >= start, level * VDD, 0.0)


def vectors(clock_i, clock_q):
    t = timeline()
    supply = np.minimum(t / 0.2e-9, 1.0) * VDD
    return {"time": t, "v(vdd)": supply, "v(clk_i)": clock_i, "v(clk_q)": clock_q}


def figures(clock_i, clock_q):
    return dict(cml2cmos_measure.figures(vectors(clock_i, clock_q)))


def all_duties(clock_i, clock_q):
    return [value for name, value in cml2cmos_measure.figures(vectors(clock_i, clock_q))
            if name == "duty_pct"]


# ----------------------------------------------------------------------
# Duty cycle
# ----------------------------------------------------------------------

def test_quadrature_clocks():
    t = timeline()
    values = figures(clock(t), clock(t, PERIOD / 4))
    assert values["iq_error_deg"] == pytest.approx(0.0, abs=0.1)
    assert all_duties(clock(t), clock(t, PERIOD / 4)) == pytest.approx([50.0, 50.0], abs=0.1)


def test_duty_printed_for_both_in_order():
    t = timeline()
    assert all_duties(clock(t, duty=0.46), clock(t, PERIOD / 4, duty=0.53)) == pytest.approx([46.0, 53.0], abs=0.1)
    assert all_duties(clock(t, duty=0.53), clock(t, PERIOD / 4, duty=0.46)) == pytest.approx([53.0, 46.0], abs=0.1)


# ----------------------------------------------------------------------
# I/Q phase
# ----------------------------------------------------------------------

def test_q_late_is_positive():
    t = timeline()
    late = PERIOD / 4 + PERIOD * 2 / 360
    assert figures(clock(t), clock(t, late))["iq_error_deg"] == pytest.approx(2.0, abs=0.1)


def test_q_early_is_negative():
    t = timeline()
    early = PERIOD / 4 - PERIOD * 3 / 360
    assert figures(clock(t), clock(t, early))["iq_error_deg"] == pytest.approx(-3.0, abs=0.1)


def test_q_ahead_of_i_is_half_a_turn_off():
    t = timeline()
    error = figures(clock(t), clock(t, -PERIOD / 4))["iq_error_deg"]
    assert abs(error) == pytest.approx(180.0, abs=0.2)


# ----------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------

def test_settle_time_of_late_start():
    t = timeline()
    settle = figures(clock(t, start=5e-9), clock(t, PERIOD / 4, start=5e-9))["settle_ns"]
    assert settle == pytest.approx(4.8, abs=0.35)


def test_settle_waits_for_the_slower_output():
    t = timeline()
    early = clock(t, start=2e-9)
    late = clock(t, PERIOD / 4, start=7e-9)
    assert figures(early, late)["settle_ns"] == pytest.approx(6.8, abs=0.35)
    assert figures(late, early)["settle_ns"] == pytest.approx(6.8, abs=0.35)


def test_duty_drift_counts_as_unsettled():
    t = timeline()
    drifting = clock(t, duty=0.40)
    steady = t >= 10e-9
    drifting[steady] = clock(t, duty=0.50)[steady]
    assert figures(drifting, clock(t, PERIOD / 4))["settle_ns"] == pytest.approx(9.8, abs=0.35)


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

def test_stuck_output_fails():
    t = timeline()
    with pytest.raises(cml2cmos_measure.MeasureError, match="does not toggle"):
        cml2cmos_measure.figures(vectors(clock(t), np.zeros_like(t)))


def test_missing_vector_fails():
    t = timeline()
    data = vectors(clock(t), clock(t, PERIOD / 4))
    del data["v(clk_q)"]
    with pytest.raises(cml2cmos_measure.MeasureError, match="clk_q"):
        cml2cmos_measure.figures(data)


def test_garbled_file_exits_nonzero(tmp_path):
    path = tmp_path / "cml2cmos.txt"
    path.write_text("time v(vdd) v(clk_i) v(clk_q)\n0 0 0 0\n1e-12 0.1 x 0\n")
    assert cml2cmos_measure.main(["cml2cmos_measure", str(path)]) == 1


def test_missing_file_exits_nonzero(tmp_path):
    assert cml2cmos_measure.main(["cml2cmos_measure", str(tmp_path / "none.txt")]) == 1
