# ----------------------------------------------------------------------
# test_plant.py  Tests of the loop plant around the logic
# ----------------------------------------------------------------------
import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import loop_design  # noqa: E402
import plant  # noqa: E402
import tuning  # noqa: E402

CORNERS = ROOT / "tests" / "cases" / "model_corners.json"
TARGET = 6.4e9


def corner(name="tt"):
    return copy.deepcopy(plant.load_corners(CORNERS)[name])


def locked_plant(c, band=None, start_error=0.0):
    band = c["curve_band"] if band is None else band
    p = plant.Plant(c, start_vctrl=tuning.control_for(c, band, TARGET))
    p.band, p.pump_en, p.park = band, True, False
    # half a period first, so each later period holds one detector pulse whole
    p.run(0.5 / plant.F_REF)
    p.align_reference(start_error)
    return p


def rising(events, name):
    return [t for t, kind, level in events if kind == name and level == 1]


# ----------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------
def test_settled_loop_holds_its_phase():
    p = locked_plant(corner())
    errors = []
    for _ in range(400):
        p.run_period()
        errors.append(p.last_error)
    assert max(abs(e) for e in errors) < 0.5e-12
    assert p.frequency() == pytest.approx(TARGET, rel=1e-6)


def test_phase_step_matches_the_linear_loop():
    c = corner()
    p = locked_plant(c, start_error=20e-12)
    errors = []
    for _ in range(200):
        p.run_period()
        errors.append(p.last_error)
    kvco = tuning.gain(c, c["curve_band"], p.vctrl)
    linear = loop_design.phase_step(plant.filter_parts(c), 20e-12, 200, icp=c["icp"], kvco=kvco,
                                    td=float(np.mean(c["tap_delays_s"])))
    assert errors[0] == pytest.approx(20e-12, rel=0.02)
    # the plant error at each detector edge against the linear model, over the first 0.5 us
    assert np.max(np.abs(np.array(errors) - linear)) < 0.02 * 20e-12


def test_pump_current_slip_changes_the_step_response():
    c = corner()
    halved = copy.deepcopy(c)
    halved["icp"] = c["icp"] / 2
    responses = []
    for parameters in (c, halved):
        p = locked_plant(parameters, start_error=50e-12)
        for _ in range(40):
            p.run_period()
        responses.append(p.last_error)
    assert abs(responses[0]) < 0.5 * abs(responses[1])


def test_correction_sign_follows_the_error():
    for start, sign in ((30e-12, 1), (-30e-12, -1)):
        p = locked_plant(corner(), start_error=start)
        before = p.vctrl
        for _ in range(3):
            p.run_period()
        assert sign * (p.vctrl - before) > 0


# ----------------------------------------------------------------------
# Counts and clocks
# ----------------------------------------------------------------------
@pytest.mark.parametrize("count", [250, 262])
def test_frequency_error_gives_the_count(count):
    c = corner()
    c["band_hz"][4] = TARGET * 256 / count
    p = plant.Plant(c, start_vctrl=c["vpark"])
    events = p.run(4e-6)
    clk = rising(events, "clk")
    ref = rising(events, "ref")
    start, end = clk[3], clk[3 + 64]
    assert sum(start < t <= end for t in ref) == count


def test_clk_is_the_vco_over_64():
    c = corner()
    p = plant.Plant(c, start_vctrl=c["vpark"])
    clk = rising(p.run(2e-6), "clk")
    period = (clk[-1] - clk[0]) / (len(clk) - 1)
    assert period == pytest.approx(64 / c["band_hz"][4], rel=1e-6)


# ----------------------------------------------------------------------
# Park, clamps and flags
# ----------------------------------------------------------------------
def test_park_charges_a_single_capacitor_with_park_r_c2():
    c = corner()
    c.pop("park_slew", None)
    c["filter"] = {"r1": 1e3, "c1": 1e-18, "c2": 100e-12, "r3": 1e3, "c3": 1e-18}
    c["clamp_low"] = 0.0
    p = plant.Plant(c, start_vctrl=0.0)
    tau = c["park_r"] * 100e-12
    p.run(tau)
    assert p.vctrl == pytest.approx(c["vpark"] * (1 - math.exp(-1)), rel=0.01)


def test_park_settles_with_the_slow_filter_mode():
    c = corner()
    c.pop("park_slew", None)
    p = plant.Plant(c, start_vctrl=c["vpark"] - 0.3)
    r1, c1 = c["filter"]["r1"], c["filter"]["c1"]
    p.run(3e-6)
    early = c["vpark"] - p.vctrl
    p.run(5e-6)
    late = c["vpark"] - p.vctrl
    rate = math.log(early / late) / 2e-6
    assert rate == pytest.approx(1 / ((c["park_r"] + r1) * c1), rel=0.05)
    p.run(20e-6)
    assert p.vctrl == pytest.approx(c["vpark"], abs=1e-3)


def test_park_driver_slews_to_vpark_and_holds_it():
    c = corner()
    c["park_slew"] = 10e6
    c["clamp_low"] = 0.0
    p = plant.Plant(c, start_vctrl=0.0)
    p.run(30e-9)
    assert p.vctrl == pytest.approx(0.3, abs=0.01)
    p.run(c["vpark"] / c["park_slew"] + 10e-9)
    assert p.vctrl == c["vpark"]
    r3, c3 = c["filter"]["r3"], c["filter"]["c3"]
    assert p.vtune == pytest.approx(c["vpark"], abs=1e-3 + c["park_slew"] * r3 * c3)


def test_park_driver_comes_down_from_the_high_clamp_and_charges_c1():
    c = corner()
    c["park_slew"] = 5e6
    p = plant.Plant(c, start_vctrl=c["clamp_high"])
    p.run((c["clamp_high"] - c["vpark"]) / c["park_slew"] + 5e-9)
    assert p.vctrl == c["vpark"]
    r1, c1 = c["filter"]["r1"], c["filter"]["c1"]
    # the zero node follows through R1 C1 alone, with vctrl held
    zero = p.state[0] - c["vpark"]
    p.run(p.time + r1 * c1)
    assert p.state[0] - c["vpark"] == pytest.approx(zero * math.exp(-1), rel=0.02)


def test_park_driver_leaves_the_closed_loop_alone():
    c = corner()
    c["park_slew"] = 10e6
    p = locked_plant(c)
    before = p.vctrl
    p.run(p.time + 100 / plant.F_REF)
    assert p.vctrl == pytest.approx(before, abs=2e-3)


@pytest.mark.parametrize("slew", [0.0, -1e6])
def test_park_slew_must_be_positive(slew):
    c = corner()
    c["park_slew"] = slew
    with pytest.raises(ValueError, match="park_slew"):
        plant.check_corner(c)


def test_stopped_reference_drives_vctrl_to_the_low_clamp():
    p = locked_plant(corner())
    p.stop_reference(high=True)
    p.run(p.time + 100e-9)
    assert not p.ref_running
    assert p.vctrl == pytest.approx(p.corner["clamp_low"], abs=1e-9)
    assert p.vwin_low and not p.vwin_high


def test_pump_disabled_leaves_vctrl_alone():
    p = locked_plant(corner(), start_error=100e-12)
    p.pump_en = False
    before = p.state.copy()
    p.run(p.time + 50e-9)
    assert np.allclose(p.state, before, atol=1e-9)


def test_flags_follow_vctrl_against_the_thresholds():
    c = corner()
    assert plant.Plant(c, start_vctrl=0.30).vwin_low
    assert plant.Plant(c, start_vctrl=0.90).vwin_high
    middle = plant.Plant(c, start_vctrl=0.60)
    assert not middle.vwin_low and not middle.vwin_high


# ----------------------------------------------------------------------
# Swing comparator and tank stop
# ----------------------------------------------------------------------
def test_swing_at_the_target_by_hand():
    c = corner()
    c["band_hz"][4] = TARGET
    # 2/pi x (85 + 27) x 23.7 uA x 10 x 2 pi 6.4 GHz x 1 nH
    assert plant.swing(c, 4, 27) == pytest.approx(0.6795, rel=1e-3)
    assert plant.amp_code(c, 4) == 27


def test_swing_step_vdd_and_tank_resistance():
    c = corner()
    step = plant.swing(c, 4, 28) - plant.swing(c, 4, 27)
    assert step / plant.swing(c, 4, 27) == pytest.approx(1 / 112, rel=1e-9)
    assert step / plant.swing(c, 4, 27) < 0.02
    low = dict(c, vdd=1.14)
    assert plant.swing(low, 4, 27) / plant.swing(c, 4, 27) == pytest.approx(0.95, rel=1e-9)
    assert plant.tank_resistance(2 * TARGET) == pytest.approx(4 * plant.tank_resistance(TARGET))


@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold"])
def test_codes_near_the_start_and_apart_in_neighbouring_bands(name):
    c = corner(name)
    codes = [plant.amp_code(c, band) for band in range(8)]
    assert all(high < low for low, high in zip(codes, codes[1:]))
    band = min(range(8), key=lambda b: abs(c["band_hz"][b] - TARGET))
    assert abs(codes[band] - plant.TARGET_CODE) <= 8
    assert codes[band] - codes[band + 1] >= 2 and codes[band - 1] - codes[band] >= 2


def test_lower_supply_needs_a_higher_code():
    codes = {name: plant.amp_code(corner(name), 4) for name in ("ss_hot", "tt", "ff_cold")}
    assert codes["ss_hot"] > codes["tt"] > codes["ff_cold"]


def test_comparator_reads_high_from_the_calibrated_code():
    c = corner()
    p = plant.Plant(c, start_vctrl=c["vpark"])
    code = plant.amp_code(c, p.band)
    p.amp = code
    assert p.swing_high
    p.amp = code - 1
    assert not p.swing_high
    p.swing_scale = 4.0
    assert p.swing_high
    assert plant.amp_code(c, p.band, scale=0.1) is None


def test_tank_stops_below_the_stop_code():
    c = corner()
    p = plant.Plant(c, start_vctrl=c["vpark"])
    p.amp = 0
    assert rising(p.run(1e-6), "clk")
    p.stop_code = 8
    p.amp = 7
    assert not rising(p.run(2e-6), "clk")
    p.amp = 8
    assert rising(p.run(3e-6), "clk")


# ----------------------------------------------------------------------
# Delay-locked line flag
# ----------------------------------------------------------------------
def test_dll_locks_its_lock_time_after_power_up_and_after_lor():
    p = plant.Plant(corner())
    p.run(0.95 * plant.DLL_LOCK_S)
    assert not p.dll_locked
    p.run(1.05 * plant.DLL_LOCK_S)
    assert p.dll_locked

    p.lor = True
    p.run(p.time + 20e-9)
    assert not p.dll_locked
    p.lor = False
    fall = p.time
    p.run(fall + 0.95 * plant.DLL_LOCK_S)
    assert not p.dll_locked
    p.run(fall + 1.05 * plant.DLL_LOCK_S)
    assert p.dll_locked


def test_dll_is_lost_while_the_reference_is_stopped():
    p = plant.Plant(corner())
    p.run(2 * plant.DLL_LOCK_S)
    p.stop_reference(high=True)
    p.run(p.time + 10e-9)
    assert not p.ref_running and not p.dll_locked
    p.run(p.time + 2 * plant.DLL_LOCK_S)
    assert not p.dll_locked
    p.start_reference()
    p.run(p.time + 0.9 * plant.DLL_LOCK_S)
    assert not p.dll_locked
    p.run(p.time + 0.2 * plant.DLL_LOCK_S)
    assert p.dll_locked


def test_dll_that_never_locks():
    p = plant.Plant(corner(), dll_lock_s=math.inf)
    p.run(2e-6)
    assert not p.dll_locked


# ----------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------
def test_every_committed_corner_loads():
    assert set(plant.load_corners(CORNERS)) == {"tt", "ss_hot", "ff_cold"}


@pytest.mark.parametrize("garble", [
    lambda c: c.pop("icp"),
    lambda c: c["filter"].pop("c2"),
    lambda c: c["band_hz"].pop(),
    lambda c: c["curve_hz"].pop(),
    lambda c: c.update(vwin_low=1.0),
    lambda c: c.update(park_r=0.0),
])
def test_garbled_corner_fails(garble, tmp_path):
    data = json.loads(CORNERS.read_text())
    garble(data["corners"]["tt"])
    path = tmp_path / "corners.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        plant.load_corners(path)


def test_file_without_corners_fails(tmp_path):
    path = tmp_path / "corners.json"
    path.write_text(json.dumps({"corners": {}}))
    with pytest.raises(ValueError):
        plant.load_corners(path)
