# ----------------------------------------------------------------------
# test_outmux_measure.py  Known answers for the outmux figures
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import outmux_measure  # noqa: E402

STEP = 1e-12
STOP = 30e-9
PERIOD = 312.5e-12
QUARTER = PERIOD / 4
HIGH = 1.2


def timeline():
    return np.arange(0.0, STOP, STEP)


def window(t, begin, end):
    return np.where((t >= begin) & (t < end), HIGH, 0.0)


def clock(t, first, last, duty=0.5):
    """Clock pulses rising at first + k periods, up to last."""
    out = np.zeros_like(t)
    rise = first
    while rise <= last + STEP / 2:
        out[(t >= rise) & (t < rise + duty * PERIOD)] = HIGH
        rise += PERIOD
    return out


def reference(t, shift=0.0, stuck=24.3e-9):
    """Reference pulses from 15.3 ns, stuck high from 20.3 ns until lor clears it."""
    return (window(t, 15.3e-9 + shift, 16.55e-9 + shift) + window(t, 17.8e-9 + shift, 19.05e-9 + shift)
            + window(t, 20.3e-9 + shift, stuck + shift))


def scenario(q_start=QUARTER, q_stop=QUARTER, duty_i=0.5, duty_q=0.5, ref_shift=0.0):
    """Clock selected from 2 to 8 ns, bypass from 12 ns, lor from 24 ns on a reference stuck high."""
    t = timeline()
    last = 3e-9 + 18 * PERIOD
    out_i = clock(t, 3e-9, last, duty_i) + reference(t)
    out_q = clock(t, 3e-9 + q_start, last + q_stop, duty_q) + reference(t, ref_shift)
    ref = window(t, 0.3e-9, 1.55e-9)
    for cycle in range(1, 8):
        begin = 0.3e-9 + cycle * 2.5e-9
        ref += window(t, begin, begin + 1.25e-9)
    ref += window(t, 20.3e-9, 25e-9)
    return {
        "time": t,
        "v(vdd)": np.full_like(t, HIGH),
        "v(sel0)": window(t, 2e-9, 8e-9),
        "v(sel1)": window(t, 12e-9, STOP),
        "v(lor)": window(t, 24e-9, STOP),
        "v(ref)": ref,
        "v(out_i)": out_i,
        "v(out_q)": out_q,
    }


def values(vectors):
    found = {}
    for name, value in outmux_measure.figures(vectors):
        found.setdefault(name, []).append(value)
    return found


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_clean_pair():
    found = values(scenario())
    assert found["min_pulse_ps"] == [pytest.approx(156.25, abs=2)]
    assert found["order_ps"] == [pytest.approx(78.125, abs=2), pytest.approx(78.125, abs=2)]
    assert found["bypass_skew_ps"] == [pytest.approx(0, abs=2)]
    assert found["duty_pct"] == [pytest.approx(50, abs=0.5), pytest.approx(50, abs=0.5)]
    assert found["lor_stop_ns"] == [pytest.approx(0.3, abs=0.01)]


def test_q_a_cycle_early_at_the_start():
    found = values(scenario(q_start=QUARTER - PERIOD))
    assert found["order_ps"] == [pytest.approx(-234.4, abs=2), pytest.approx(78.1, abs=2)]


def test_q_a_cycle_late_at_the_stop():
    found = values(scenario(q_stop=QUARTER + PERIOD))
    assert found["order_ps"] == [pytest.approx(78.1, abs=2), pytest.approx(390.6, abs=2)]


def test_order_sign_follows_the_leader():
    found = values(scenario(q_start=-QUARTER, q_stop=-QUARTER))
    assert found["order_ps"] == [pytest.approx(-78.1, abs=2), pytest.approx(-78.1, abs=2)]


def test_bypass_skew_either_sign():
    assert values(scenario(ref_shift=20e-12))["bypass_skew_ps"] == [pytest.approx(20, abs=2)]
    assert values(scenario(ref_shift=-30e-12))["bypass_skew_ps"] == [pytest.approx(30, abs=2)]


def test_duty_kept_per_output_in_order():
    assert values(scenario(duty_i=0.4))["duty_pct"] == [pytest.approx(40, abs=0.5), pytest.approx(50, abs=0.5)]
    assert values(scenario(duty_q=0.4))["duty_pct"] == [pytest.approx(50, abs=0.5), pytest.approx(40, abs=0.5)]


def test_runt_found_at_either_output():
    for name in ("v(out_i)", "v(out_q)"):
        vectors = scenario()
        t = vectors["time"]
        vectors[name] = vectors[name] + window(t, 10e-9, 10.06e-9)
        assert values(vectors)["min_pulse_ps"] == [pytest.approx(60, abs=2)]


def test_output_never_stops_on_lor():
    vectors = scenario()
    t = vectors["time"]
    vectors["v(out_q)"] = vectors["v(out_q)"] + window(t, 24.3e-9, STOP)
    assert values(vectors)["lor_stop_ns"] == [pytest.approx(STOP * 1e9 - 24 - 0.001, abs=0.01)]


def test_runt_after_a_stop_counts_as_late():
    vectors = scenario()
    t = vectors["time"]
    vectors["v(out_i)"] = vectors["v(out_i)"] + window(t, 27e-9, 27.05e-9)
    assert values(vectors)["lor_stop_ns"] == [pytest.approx(3.05, abs=0.01)]


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------

def test_q_never_starts_fails():
    vectors = scenario()
    vectors["v(out_q)"] = reference(vectors["time"])
    with pytest.raises(outmux_measure.MeasureError):
        outmux_measure.figures(vectors)


def test_clock_never_stops_fails():
    vectors = scenario()
    t = vectors["time"]
    vectors["v(out_i)"] = clock(t, 3e-9, 11.5e-9) + reference(t)
    with pytest.raises(outmux_measure.MeasureError):
        outmux_measure.figures(vectors)


def test_lor_on_a_running_reference_only_fails():
    vectors = scenario()
    t = vectors["time"]
    vectors["v(ref)"] = vectors["v(ref)"] + window(t, 23.5e-9, 23.6e-9) * -1
    with pytest.raises(outmux_measure.MeasureError):
        outmux_measure.figures(vectors)


def test_silent_outputs_fail():
    vectors = scenario()
    vectors["v(out_i)"] = np.zeros_like(vectors["time"])
    vectors["v(out_q)"] = np.zeros_like(vectors["time"])
    with pytest.raises(outmux_measure.MeasureError):
        outmux_measure.figures(vectors)


def test_missing_vector_fails():
    vectors = scenario()
    del vectors["v(out_q)"]
    with pytest.raises(outmux_measure.MeasureError):
        outmux_measure.figures(vectors)


def test_missing_file_exit_code(tmp_path):
    assert outmux_measure.main(["outmux_measure", str(tmp_path / "outmux.txt")]) == 1


def test_garbled_file_exit_code(tmp_path):
    path = tmp_path / "outmux.txt"
    path.write_text("time v(vdd) v(out_i) v(lor)\n0 1.2 0 zero\n1e-12 1.2 0 0\n")
    assert outmux_measure.main(["outmux_measure", str(path)]) == 1
