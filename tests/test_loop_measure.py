# ----------------------------------------------------------------------
# test_loop_measure.py  Tests of the closed-loop bench figures
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop_measure as lm  # noqa: E402
import waves  # noqa: E402

PERIOD = 2.5e-9


def reference_edges(count=12, start=1e-9):
    return start + PERIOD * np.arange(count)


# ----------------------------------------------------------------------
# Phase error
# ----------------------------------------------------------------------

def test_late_feedback_gives_positive_error():
    reference = reference_edges()
    _, errors = lm.phase_errors(reference, reference + 50e-12, PERIOD)
    assert errors == pytest.approx(np.full(12, 50e-12), abs=1e-15)


def test_early_feedback_gives_negative_error():
    reference = reference_edges()
    _, errors = lm.phase_errors(reference, reference - 120e-12, PERIOD)
    assert errors == pytest.approx(np.full(12, -120e-12), abs=1e-15)


def test_unpaired_end_edges_are_dropped():
    reference = reference_edges()
    times, errors = lm.phase_errors(reference, reference[3:] + 10e-12, PERIOD)
    assert times.size == 9
    assert times[0] == pytest.approx(reference[3])


def test_slip_in_mid_record_raises():
    reference = reference_edges()
    feedback = np.delete(reference + 10e-12, 6)
    with pytest.raises(lm.MeasureError, match="mid-record"):
        lm.phase_errors(reference, feedback, PERIOD)


def test_no_edges_raise():
    with pytest.raises(lm.MeasureError):
        lm.phase_errors([], reference_edges(), PERIOD)


def test_unordered_edges_raise():
    with pytest.raises(lm.MeasureError, match="order"):
        lm.phase_errors([3e-9, 1e-9], [1e-9, 3e-9], PERIOD)


def test_peak_error_keeps_sign_in_both_orders():
    assert lm.peak_error([100, 2, -7, 3], 3) == -7
    assert lm.peak_error([100, -7, 2, 3], 3) == -7
    assert lm.peak_error([100, 5, -3, 1], 3) == 5
    assert lm.peak_error([100, -3, 5, 1], 3) == 5


def test_peak_error_ignores_earlier_cycles():
    assert lm.peak_error([250e-12, 4e-12, 3e-12], 2) == pytest.approx(4e-12)


def test_peak_error_too_few_raises():
    with pytest.raises(lm.MeasureError, match="fewer"):
        lm.peak_error([1.0, 2.0], 10)


# ----------------------------------------------------------------------
# Edge count
# ----------------------------------------------------------------------

def test_count_error_zero_in_lock():
    reference = reference_edges()
    assert lm.count_error(reference, reference + 30e-12, 0.5e-9, 25.5e-9) == 0


def test_count_error_signs():
    reference = reference_edges()
    fast = 1e-9 + PERIOD * 0.8 * np.arange(14)
    slow = 1e-9 + PERIOD * 1.25 * np.arange(10)
    assert lm.count_error(reference, fast, 0.5e-9, 25.5e-9) == 3
    assert lm.count_error(reference, slow, 0.5e-9, 25.5e-9) == -2


def test_count_error_empty_window_raises():
    with pytest.raises(lm.MeasureError):
        lm.count_error(reference_edges(), reference_edges(), 5e-9, 5e-9)


# ----------------------------------------------------------------------
# Charge, ratio and power
# ----------------------------------------------------------------------

def test_charge_of_a_pulse_train():
    t = np.linspace(0, 10e-9, 10001)
    current = np.where((t % PERIOD) < 50e-12, 160e-6, 0.0)
    delivered = lm.charge(t, current, 0.0, 10e-9)
    assert delivered == pytest.approx(4 * 160e-6 * 50e-12, rel=0.01)


def test_charge_window_outside_record_raises():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(lm.MeasureError, match="outside"):
        lm.charge(t, np.ones(11), 0.0, 20e-9)


def test_correction_ratio_right_amount_and_sign():
    errors = np.full(10, 50e-12)
    assert lm.correction_ratio(160e-6 * 500e-12, errors, 160e-6) == pytest.approx(1.0)
    assert lm.correction_ratio(80e-6 * 500e-12, errors, 160e-6) == pytest.approx(0.5)
    assert lm.correction_ratio(-160e-6 * 500e-12, errors, 160e-6) == pytest.approx(-1.0)
    assert lm.correction_ratio(-160e-6 * 500e-12, -errors, 160e-6) == pytest.approx(1.0)


def test_correction_ratio_without_error_raises():
    with pytest.raises(lm.MeasureError, match="nothing"):
        lm.correction_ratio(1e-15, [10e-12, -10e-12], 160e-6)


def test_average_power():
    t = np.linspace(0, 20e-9, 2001)
    current = 10e-3 + 5e-3 * np.sin(2 * np.pi * t / 5e-9)
    assert lm.average_power(t, current, 1.2, 0.0, 20e-9) == pytest.approx(12e-3, rel=1e-3)


def test_average_power_wrong_sign_raises():
    t = np.linspace(0, 20e-9, 11)
    with pytest.raises(lm.MeasureError, match="sign"):
        lm.average_power(t, -np.ones(11), 1.2, 0.0, 20e-9)


def test_garbled_waveform_raises():
    t = np.linspace(0, 20e-9, 11)
    current = np.ones(11)
    current[4] = np.nan
    with pytest.raises(lm.MeasureError, match="nan"):
        lm.charge(t, current, 0.0, 20e-9)


def test_missing_waveform_file_raises(tmp_path):
    with pytest.raises(waves.WaveError, match="no such"):
        waves.read(tmp_path / "absent.txt")


# ----------------------------------------------------------------------
# Quadrature
# ----------------------------------------------------------------------

def test_iq_error_sign():
    period = 312.5e-12
    i_rises = 1e-9 + period * np.arange(20)
    late_q = i_rises + period * 95 / 360
    early_q = i_rises + period * 87 / 360
    assert lm.iq_error_deg(i_rises, late_q) == pytest.approx(5.0, abs=1e-6)
    assert lm.iq_error_deg(i_rises, early_q) == pytest.approx(-3.0, abs=1e-6)


def test_iq_error_swapped_outputs():
    period = 312.5e-12
    i_rises = 1e-9 + period * np.arange(20)
    q_rises = i_rises + period / 4
    assert lm.iq_error_deg(q_rises[:-1], i_rises[1:]) == pytest.approx(180.0, abs=1e-6)


def test_iq_missing_edge_raises():
    period = 312.5e-12
    i_rises = 1e-9 + period * np.arange(20)
    q_rises = np.delete(i_rises + period / 4, 7)
    with pytest.raises(lm.MeasureError, match="Q edges"):
        lm.iq_error_deg(i_rises, q_rises)
