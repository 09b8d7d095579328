# ----------------------------------------------------------------------
# test_loop_design.py  Tests of the loop filter model
# ----------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import loop_design as ld  # noqa: E402


def test_impedance_is_total_capacitance_at_low_frequency():
    parts = (5e3, 100e-12, 1e-12, 2e3, 1e-12)
    s = 2j * math.pi * 10.0
    assert ld.impedance(s, *parts) == pytest.approx(1 / (s * 102e-12), rel=1e-3)


def test_impedance_is_r1_between_zero_and_poles():
    parts = (5e3, 1e-6, 1e-18, 1e-3, 1e-18)
    assert ld.impedance(2j * math.pi * 1e6, *parts) == pytest.approx(5e3, rel=1e-3)


def test_open_loop_gain_and_sign():
    # With Z = R the loop is Icp Kvco R / (N s), a -90 degree integrator.
    parts = (5e3, 1e-6, 1e-18, 1e-3, 1e-18)
    loop = ld.open_loop(1e6, parts, td=0.0)
    expected = ld.ICP * ld.KVCO * 5e3 / (ld.N * 2 * math.pi * 1e6)
    assert abs(loop) == pytest.approx(expected, rel=1e-3)
    assert np.degrees(np.angle(loop)) == pytest.approx(-90, abs=0.1)


def test_delay_costs_phase():
    parts = ld.design()
    assert ld.phase_margin(parts, td=0.0) - ld.phase_margin(parts) == pytest.approx(
        360 * ld.crossover(parts) * ld.TD, abs=0.05)


def test_design_meets_the_plan():
    values = ld.figures(ld.design())
    assert values["crossover_mhz"] == pytest.approx(ld.F_CROSS / 1e6, rel=1e-3)
    assert 72 < values["phase_margin_deg"] < 78
    assert 3.0 < values["bandwidth_mhz"] < 4.0
    assert values["peaking_db"] < 1.0


def test_more_gain_widens_the_loop():
    parts = ld.design()
    low = ld.figures(parts, kvco=0.7 * ld.KVCO)["bandwidth_mhz"]
    high = ld.figures(parts, kvco=1.4 * ld.KVCO)["bandwidth_mhz"]
    assert low < ld.figures(parts)["bandwidth_mhz"] < high


# ----------------------------------------------------------------------
# Phase step
# ----------------------------------------------------------------------

def test_first_cycle_of_an_integrating_filter():
    # With R1 and R3 negligible the filter is one capacitor, so the charge
    # icp * e0 arrives td into the cycle and vtune holds q / C until its end.
    parts = (1e-3, 100e-12, 1e-12, 1e-3, 1e-12)
    start = 100e-12
    errors = ld.phase_step(parts, start, 2)
    step = ld.ICP * start / 102e-12 * (1 / ld.F_REF - ld.TD)
    assert errors[0] == start
    assert errors[1] == pytest.approx(start - ld.KVCO / (ld.N * ld.F_REF) * step, rel=1e-3)


def test_the_loop_pulls_a_start_error_of_either_sign_in():
    parts = ld.design()
    for start in (100e-12, -100e-12):
        errors = ld.phase_step(parts, start, 400)
        assert np.sign(errors[5]) == np.sign(start)
        assert abs(errors[5]) < abs(start)
        assert abs(errors[-1]) < 3e-12


def test_more_gain_settles_sooner():
    parts = ld.design()
    slow = ld.settle_cycles(parts, 100e-12, 3e-12, kvco=250e6)
    fast = ld.settle_cycles(parts, 100e-12, 3e-12, kvco=525e6)
    assert fast < slow
    # the plan's figures: about 0.8 us at 380 MHz/V, 1.1 us at 250 MHz/V
    assert ld.settle_cycles(parts, 100e-12, 3e-12) / ld.F_REF == pytest.approx(0.8e-6, rel=0.05)
    assert slow / ld.F_REF == pytest.approx(1.1e-6, rel=0.05)


def test_a_loop_without_gain_never_settles():
    with pytest.raises(ValueError):
        ld.settle_cycles(ld.design(), 100e-12, 3e-12, kvco=0.0)
    with pytest.raises(ValueError):
        ld.phase_step(ld.design(), 100e-12, 10, td=3e-9)
