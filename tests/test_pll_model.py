# ----------------------------------------------------------------------
# test_pll_model.py  Tests of the lock points and the tap step response
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import loop_design as ld  # noqa: E402
import pll  # noqa: E402
import tuning  # noqa: E402


def linear_corner(gain=400e6, centre=6.41e9):
    """Bands 1% apart with centre at band 4, a straight curve of the given gain."""
    vctrl = [0.3, 0.4, 0.6, 0.8, 0.9]
    parts = ld.design()
    return {
        "vdd": 1.2, "vpark": 0.6, "clamp_low": 0.25, "clamp_high": 0.95,
        "vwin_low": 0.35, "vwin_high": 0.85,
        "band_hz": [centre * (1 + 0.01 * (band - 4)) for band in range(8)],
        "curve_band": 4, "curve_vctrl": vctrl,
        "curve_hz": [centre + gain * (v - 0.6) for v in vctrl],
        "icp": 160e-6, "filter": dict(zip(("r1", "c1", "c2", "r3", "c3"), parts)),
        "delay_s": 2.2e-9, "tap_delays_s": [0.5e-9, 1.1e-9, 1.7e-9, 2.3e-9],
    }


# ----------------------------------------------------------------------
# Tuning and band search
# ----------------------------------------------------------------------

def test_tuning_gain_and_inverse():
    corner = linear_corner()
    assert tuning.gain(corner, 4, 0.6) == pytest.approx(400e6, rel=1e-6)
    assert tuning.control_for(corner, 4, 6.41e9 + 40e6) == pytest.approx(0.7, abs=1e-3)
    assert tuning.control_for(corner, 4, 7e9) is None


def test_other_bands_scale_with_frequency_cubed():
    corner = linear_corner()
    ratio = corner["band_hz"][7] / corner["band_hz"][4]
    assert tuning.gain(corner, 7, 0.6) == pytest.approx(400e6 * ratio ** 3, rel=1e-6)


def test_search_band_is_nearest_either_side():
    corner = linear_corner()
    assert pll.search_band(corner) == 4
    above = dict(corner, band_hz=[6.3e9, 6.5e9, 6.41e9, 6.2e9, 6.0e9, 5.9e9, 5.8e9, 5.7e9])
    below = dict(corner, band_hz=[6.3e9, 6.5e9, 6.39e9, 6.2e9, 6.0e9, 5.9e9, 5.8e9, 5.7e9])
    assert pll.search_band(above) == 2
    assert pll.search_band(below) == 2
    assert pll.search_band(dict(corner, band_hz=[6.3e9, 6.39e9])) == 1
    assert pll.search_band(dict(corner, band_hz=[6.39e9, 6.3e9])) == 0


def test_residual_limits_take_each_neighbour():
    corner = linear_corner()
    corner["band_hz"][3] = corner["band_hz"][4] - 0.02 * pll.TARGET
    below, above = pll.residual_limits(corner, 4)
    assert below == pytest.approx(0.01 + pll.COUNT, rel=1e-6)
    assert above == pytest.approx(0.005 * 6.41e9 / pll.TARGET + pll.COUNT, rel=1e-6)


def test_lock_points_follow_the_residual_through_the_gain():
    corner = linear_corner()
    points = pll.lock_points(corner)
    assert [label for label, *_ in points] == ["lowest", "middle", "highest"]
    below, above = pll.residual_limits(corner, 4)
    lowest, middle, highest = (vctrl for _, _, vctrl, _, _ in points)
    assert middle == pytest.approx(0.6 - 10e6 / 400e6, abs=1e-3)
    assert lowest == pytest.approx(0.6 - above * pll.TARGET / 400e6, abs=1e-3)
    assert highest == pytest.approx(0.6 + below * pll.TARGET / 400e6, abs=1e-3)
    assert [residual for *_, residual in points] == pytest.approx([above, 10e6 / 6.4e9, -below])
    assert all(kvco == pytest.approx(400e6, rel=1e-4) for _, _, _, kvco, _ in points)


def test_trim_follows_the_count_error_either_way():
    assert pll.trim_for(2 * pll.COUNT) == "up"
    assert pll.trim_for(-2 * pll.COUNT) == "down"
    assert pll.trim_for(1.4 * pll.COUNT) == "none"
    assert pll.trim_for(-1.4 * pll.COUNT) == "none"
    corner = {"icp_trim": {"up": 192e-6, "none": 160e-6, "down": 128e-6}}
    assert pll.pump_current(corner, 0.02) == 192e-6
    assert pll.pump_current(corner, -0.02) == 128e-6


def test_lock_points_stop_at_the_window_flags():
    corner = linear_corner(gain=200e6)
    lowest, middle, highest = (vctrl for _, _, vctrl, _, _ in pll.lock_points(corner))
    assert lowest == pytest.approx(0.35)
    assert highest == pytest.approx(0.85)
    assert middle == pytest.approx(0.6 - 10e6 / 200e6, abs=1e-3)


def test_control_budget_adds_drift_and_tolerances_on_each_side():
    corner = dict(linear_corner(), drift_hz=0.0)
    below, above = pll.residual_limits(corner, 4)
    need_low, need_high, room_low, room_high = pll.control_budget(corner)
    assert need_low == pytest.approx(above * pll.TARGET / 400e6 + 0.05, abs=2e-3)
    assert need_high == pytest.approx(below * pll.TARGET / 400e6 + 0.05, abs=2e-3)
    assert (room_low, room_high) == pytest.approx((0.25, 0.25))
    drifting = pll.control_budget(dict(corner, drift_hz=-40e6))
    assert drifting[0] == pytest.approx(need_low + 0.1, abs=2e-3)
    assert drifting[1] == pytest.approx(need_high + 0.1, abs=2e-3)


# ----------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------

def test_taps_at_one_delay_match_the_single_charge_model():
    corner = linear_corner()
    corner["tap_delays_s"] = [1e-9] * 4
    corner["tap_delays_s"][1:] = [1e-9 + 1e-15, 1e-9 + 2e-15, 1e-9 + 3e-15]
    taps = pll.phase_step(corner, 400e6, 100e-12, 200)
    single = ld.phase_step(ld.design(), 100e-12, 200, icp=160e-6, kvco=400e6, td=1e-9)
    assert np.max(np.abs(taps - single)) < 1e-14


def test_step_response_settles_and_pump_current_matters():
    corner = linear_corner()
    errors = pll.phase_step(corner, 400e6, 100e-12, 800)
    assert errors[0] == 100e-12
    assert errors[1] < errors[0]
    assert abs(errors[-1]) < 3e-12
    halved = pll.phase_step(dict(corner, icp=80e-6), 400e6, 100e-12, 800)
    assert np.max(np.abs(halved - errors)) > 10e-12


def test_a_tap_a_period_late_acts_a_cycle_later():
    corner = linear_corner()
    early = pll.phase_step(dict(corner, tap_delays_s=[0.5e-9] * 4), 400e6, 1e-10, 50)
    late = pll.phase_step(dict(corner, tap_delays_s=[3.0e-9] * 4), 400e6, 1e-10, 50)
    assert late[1] == pytest.approx(1e-10, rel=1e-9)
    assert early[1] < 1e-10
    assert late[2] < late[1]


def test_net_current_leaves_its_static_error_with_the_sign_of_an_early_edge():
    corner = linear_corner()
    for net in (0.5e-6, -0.5e-6):
        errors = pll.phase_step(dict(corner, net_a=net), 400e6, 0.0, 3000)
        assert errors[-1] == pytest.approx(-net * pll.PERIOD / corner["icp"], rel=0.02)


def test_taps_out_of_range_raise():
    corner = linear_corner()
    with pytest.raises(ValueError):
        pll.phase_step(dict(corner, tap_delays_s=[0.5e-9, 7.6e-9]), 400e6, 1e-10, 10)
    with pytest.raises(ValueError):
        pll.phase_step(dict(corner, tap_delays_s=[-1e-12, 1e-9]), 400e6, 1e-10, 10)
    with pytest.raises(ValueError):
        pll.phase_step(dict(corner, tap_delays_s=[]), 400e6, 1e-10, 10)


def test_model_error_pct():
    assert pll.model_error_pct([100, 50, 10], [100, 40, 12]) == pytest.approx(10.0)
    assert pll.model_error_pct([100, 40, 12], [100, 50, 10]) == pytest.approx(10.0)
    assert pll.model_error_pct([-100, -50], [-100, -60]) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        pll.model_error_pct([1, 2], [1, 2, 3])
    with pytest.raises(ValueError):
        pll.model_error_pct([0, 1], [0, 1])
    with pytest.raises(ValueError):
        pll.model_error_pct([], [])
