# ----------------------------------------------------------------------
# test_vco_code.py  Known answers for the amplitude code bench
# ----------------------------------------------------------------------
import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vco_code as vc  # noqa: E402


def tank(side, frequency=6.4e9, stop=8e-9, steps_per_cycle=50, vdd=1.2, phase=0.3):
    t = np.arange(0.0, stop, 1.0 / (frequency * steps_per_cycle))
    wave = side * np.sin(2 * np.pi * frequency * t + phase)
    return {"time": t, "v(tank_p)": vdd + wave, "v(tank_n)": vdd - wave}


# ----------------------------------------------------------------------
# Swing and comparator
# ----------------------------------------------------------------------

def test_side_swing_known():
    assert vc.side_swing(tank(0.275), 2e-9, 8e-9) == pytest.approx(0.275, rel=2e-4)


def test_side_swing_coarse_samples():
    # 12 samples a cycle leave the raw peak 3% low; the interpolation must not
    data = tank(0.275, steps_per_cycle=12)
    assert vc.side_swing(data, 2e-9, 8e-9) == pytest.approx(0.275, rel=2e-3)


def test_side_swing_resolves_a_step():
    low = vc.side_swing(tank(0.2700), 2e-9, 8e-9)
    high = vc.side_swing(tank(0.2727), 2e-9, 8e-9)
    assert 100 * (high - low) / low == pytest.approx(1.0, abs=0.05)


def test_side_swing_window_only():
    data = tank(0.3)
    late = data["time"] >= 4e-9
    data["v(tank_p)"][late] = 1.2 + 0.5 * (data["v(tank_p)"][late] - 1.2)
    data["v(tank_n)"][late] = 1.2 + 0.5 * (data["v(tank_n)"][late] - 1.2)
    assert vc.side_swing(data, 4.5e-9, 8e-9) == pytest.approx(0.15, rel=1e-3)
    assert vc.side_swing(data, 0.5e-9, 3.5e-9) == pytest.approx(0.3, rel=1e-3)


def test_dead_tank_refused():
    with pytest.raises(vc.CodeError, match="no oscillation"):
        vc.side_swing(tank(0.02), 2e-9, 8e-9)


def test_missing_tank_refused():
    data = tank(0.275)
    del data["v(tank_n)"]
    with pytest.raises(vc.CodeError, match="tank_n"):
        vc.side_swing(data, 2e-9, 8e-9)


def comparator(level, vdd=1.2):
    t = np.linspace(0, 10e-9, 101)
    return {"time": t, "v(swing_high)": np.full_like(t, level)}


def test_comparator_levels():
    assert vc.comparator_state(comparator(1.19), 5e-9, 10e-9, 1.2) == (1, False)
    assert vc.comparator_state(comparator(0.01), 5e-9, 10e-9, 1.2) == (0, False)


def test_comparator_between_rails_marked():
    assert vc.comparator_state(comparator(0.7), 5e-9, 10e-9, 1.2) == (1, True)
    assert vc.comparator_state(comparator(0.5), 5e-9, 10e-9, 1.2) == (0, True)


def test_comparator_late_edge_by_mean():
    data = comparator(0.0)
    data["v(swing_high)"][-5:] = 1.2
    assert vc.comparator_state(data, 5e-9, 10e-9, 1.2) == (0, False)
    data = comparator(1.2)
    data["v(swing_high)"][-5:] = 0.0
    assert vc.comparator_state(data, 5e-9, 10e-9, 1.2) == (1, False)


def test_comparator_missing_refused():
    with pytest.raises(vc.CodeError, match="swing_high"):
        vc.comparator_state({"time": np.linspace(0, 1e-8, 11)}, 5e-9, 10e-9, 1.2)


def sweep(flip_at, levels=np.linspace(-0.05, 0.05, 201), vdd=1.2):
    return {"v(xvtail.sense)": 0.7 + levels, "v(xvtail.ref)": np.full_like(levels, 0.7),
            "v(swing_high)": np.where(levels > flip_at, vdd, 0.0)}


def test_dc_offset_sign():
    assert vc.dc_offset(sweep(-0.004), 1.2) == pytest.approx(-0.004, abs=6e-4)
    assert vc.dc_offset(sweep(0.003), 1.2) == pytest.approx(0.003, abs=6e-4)


def test_read_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep v(xvtail.sense) v(swing_high)\n 1.2 0.69 0\n 1.21 0.70 0\n 1.22 0.71 1.2\n")
    data = vc.read_sweep(path)
    assert list(data) == ["v-sweep", "v(xvtail.sense)", "v(swing_high)"]
    assert data["v(swing_high)"][2] == pytest.approx(1.2)
    path.write_text(" v-sweep v(swing_high)\n 1.2 0\n 1.21 nan\n 1.22 1\n")
    with pytest.raises(vc.CodeError):
        vc.read_sweep(path)
    with pytest.raises(vc.CodeError, match="no such"):
        vc.read_sweep(tmp_path / "missing.txt")


def test_dc_offset_needs_one_edge():
    with pytest.raises(vc.CodeError, match="not once"):
        vc.dc_offset(sweep(0.2), 1.2)
    data = sweep(-0.01)
    data["v(swing_high)"][150:] = 0.0
    data["v(swing_high)"][180:] = 1.2
    with pytest.raises(vc.CodeError, match="not once"):
        vc.dc_offset(data, 1.2)


# ----------------------------------------------------------------------
# Flip code and steps
# ----------------------------------------------------------------------

def test_flip_code_lowest_high():
    assert vc.flip_code({20: 0, 21: 0, 22: 1, 23: 1}) == 22
    assert vc.flip_code({23: 1, 22: 1, 21: 0, 20: 0}) == 22


def test_flip_code_needs_both_sides():
    with pytest.raises(vc.CodeError, match="already reads high"):
        vc.flip_code({20: 1, 21: 1})
    with pytest.raises(vc.CodeError, match="no code"):
        vc.flip_code({20: 0, 21: 0})
    with pytest.raises(vc.CodeError, match="no code read"):
        vc.flip_code({})


def test_flip_code_not_monotonic_refused():
    with pytest.raises(vc.CodeError, match="not monotonic"):
        vc.flip_code({20: 0, 21: 1, 22: 0, 23: 1})


def test_largest_step_known():
    swings = {10: 0.2500, 11: 0.2540, 12: 0.2550}
    assert vc.largest_step_pct(swings) == pytest.approx(1.6, rel=1e-6)
    swings = {10: 0.2500, 11: 0.2510, 12: 0.2560}
    assert vc.largest_step_pct(swings) == pytest.approx(100 * 0.005 / 0.251, rel=1e-6)


def test_largest_step_keeps_a_fall():
    # a fall of 3% outweighs a rise of 2%, and keeps its sign
    swings = {10: 0.2500, 11: 0.2550, 12: 0.24735}
    assert vc.largest_step_pct(swings) == pytest.approx(-3.0, rel=1e-3)


def test_largest_step_dead_tank_refused():
    with pytest.raises(vc.CodeError, match="no oscillation at code 10"):
        vc.largest_step_pct({10: 0.0, 11: 0.25})


def test_largest_step_gap_refused():
    with pytest.raises(vc.CodeError, match="not adjacent"):
        vc.largest_step_pct({10: 0.25, 12: 0.26})
    with pytest.raises(vc.CodeError, match="fewer than two"):
        vc.largest_step_pct({10: 0.25})


def test_predicted_flip_interpolates():
    readings = {0: -60.0, 16: -20.0, 32: 20.0, 48: 60.0}
    assert vc.predicted_flip(readings) == pytest.approx(24.0)
    assert vc.predicted_flip({0: -10.0, 8: 30.0}) == pytest.approx(2.0)


def test_predicted_flip_with_offset():
    readings = {0: -60.0, 16: -20.0, 32: 20.0, 48: 60.0}
    assert vc.predicted_flip(readings, -4.0) == pytest.approx(22.4)
    assert vc.predicted_flip(readings, 4.0) == pytest.approx(25.6)


def test_predicted_flip_no_crossing_refused():
    with pytest.raises(vc.CodeError, match="does not cross"):
        vc.predicted_flip({0: 5.0, 8: 30.0})
    with pytest.raises(vc.CodeError, match="does not cross"):
        vc.predicted_flip({0: -50.0, 8: -30.0})


def test_fine_codes_clipped():
    assert vc.fine_codes(24.0) == [21, 22, 23, 24, 25, 26]
    assert vc.fine_codes(23.2) == [21, 22, 23, 24, 25, 26]
    assert vc.fine_codes(1.5) == [0, 1, 2, 3, 4]
    assert vc.fine_codes(62.5) == [60, 61, 62, 63]


def test_code_bits():
    assert vc.code_bits(37) == [1, 0, 1, 0, 0, 1]
    with pytest.raises(vc.CodeError):
        vc.code_bits(64)
    with pytest.raises(vc.CodeError):
        vc.code_bits(-1)


# ----------------------------------------------------------------------
# Code steps in a running tank
# ----------------------------------------------------------------------

def exponential(edge=80e-9, tau=12e-9, start=0.60, step=-2e-3, stop=280e-9, dt=0.1e-9):
    t = np.arange(0.0, stop, dt)
    return t, start + step * (1 - np.exp(-np.clip(t - edge, 0.0, None) / tau))


def test_settle_time_known():
    # within 10% of the step after tau ln 10, either way
    seconds, step = vc.settle_time(*exponential(), 80e-9)
    assert seconds == pytest.approx(12e-9 * np.log(10), rel=0.01)
    assert step == pytest.approx(-2e-3, rel=1e-3)
    seconds, step = vc.settle_time(*exponential(edge=100e-9, tau=24e-9, step=2e-3), 100e-9)
    assert seconds == pytest.approx(24e-9 * np.log(10), rel=0.01)
    assert step == pytest.approx(2e-3, rel=1e-3)


def test_settle_time_counts_an_overshoot():
    t, v = exponential()
    v = v - 0.5e-3 * np.exp(-((t - 150e-9) / 5e-9) ** 2)
    assert vc.settle_time(t, v, 80e-9)[0] > 150e-9 - 80e-9


def test_settle_time_still_moving_is_none():
    assert vc.settle_time(*exponential(tau=200e-9), 80e-9)[0] is None
    t, v = exponential()
    assert vc.settle_time(t, v + np.where(t > 250e-9, 1e-3, 0.0), 80e-9)[0] is None


def test_settle_time_short_run_refused():
    t, v = exponential()
    with pytest.raises(vc.CodeError, match="too few"):
        vc.settle_time(t[t >= 80e-9], v[t >= 80e-9], 80e-9)
    with pytest.raises(vc.CodeError, match="too few"):
        vc.settle_time(t[t < 110e-9], v[t < 110e-9], 80e-9)


def test_smooth_removes_ripple_on_uneven_samples():
    # tank ripple at 6.1 to 6.7 GHz and its second harmonic, on a time axis with a
    # breakpoint's finer samples in it
    t = np.sort(np.concatenate([np.arange(0.0, 40e-9, 2.84e-12), np.linspace(20e-9, 20.1e-9, 40)]))
    for hz in (6.1e9, 6.4e9, 6.7e9):
        v = 0.6 + 1e-3 * np.sin(2 * np.pi * hz * t) + 0.5e-3 * np.sin(4 * np.pi * hz * t + 1)
        times, values = vc.smooth(t, v, 4e-9)
        assert np.max(np.abs(values - 0.6)) < 2e-5
        assert times[0] == pytest.approx(2e-9, abs=0.01e-9)
        assert np.all(np.diff(times) > 0)


def test_smooth_keeps_the_step_in_place():
    t, v = exponential(tau=15e-9)
    times, values = vc.smooth(t, v, 4e-9)
    assert vc.settle_time(times, values, 80e-9)[0] == pytest.approx(15e-9 * np.log(10), abs=0.3e-9)


def test_smooth_short_run_refused():
    with pytest.raises(vc.CodeError, match="shorter"):
        vc.smooth(np.arange(0.0, 2e-9, 0.1e-9), np.zeros(20), 4e-9)


def stepped_tank(low=0.2700, high=0.2727, edge=80e-9, tau=15e-9, stop=200e-9, frequency=6.4e9):
    t = np.arange(0.0, stop, 1.0 / (frequency * 50))
    side = low + (high - low) * (1 - np.exp(-np.clip(t - edge, 0.0, None) / tau))
    wave = side * np.sin(2 * np.pi * frequency * t + 0.3)
    return {"time": t, "v(tank_p)": 1.2 + wave, "v(tank_n)": 1.2 - wave}


def test_swing_envelope_settles_as_the_tank():
    times, swing = vc.swing_envelope(stepped_tank())
    assert swing[times < 70e-9].mean() == pytest.approx(0.2700, rel=2e-4)
    seconds, step = vc.settle_time(times, swing, 80e-9)
    assert step == pytest.approx(0.0027, rel=0.02)
    assert seconds == pytest.approx(15e-9 * np.log(10), abs=1e-9)
    times, swing = vc.swing_envelope(stepped_tank(low=0.2727, high=0.2700, tau=30e-9, stop=300e-9))
    seconds, step = vc.settle_time(times, swing, 80e-9)
    assert step == pytest.approx(-0.0027, rel=0.02)
    assert seconds == pytest.approx(30e-9 * np.log(10), abs=1e-9)


def test_swing_envelope_missing_refused():
    data = stepped_tank()
    del data["v(tank_p)"]
    with pytest.raises(vc.CodeError, match="tank_p"):
        vc.swing_envelope(data)


def swing_high(edges, stop=280e-9, start=1, vdd=1.2):
    """swing_high from its start level, toggled at each of the given times."""
    t = np.arange(0.0, stop, 0.1e-9)
    level = np.full_like(t, float(start))
    for when in edges:
        level = np.where(t >= when, 1.0 - level, level)
    return t, vdd * level


def test_last_crossing():
    t, level = swing_high([90e-9, 95e-9, 117e-9])
    assert vc.last_crossing(t, level, 0.6, 80e-9, t[-1]) == pytest.approx(117e-9, abs=0.1e-9)
    assert vc.last_crossing(t, level, 0.6, 80e-9, 100e-9) == pytest.approx(95e-9, abs=0.1e-9)
    assert vc.last_crossing(t, level, 0.6, 120e-9, t[-1]) is None
    with pytest.raises(vc.CodeError, match="too few"):
        vc.last_crossing(t, level, 0.6, 300e-9, 310e-9)


def test_threshold_time_first_crossing():
    # a step of -2 mV from 0.600 V through 0.599 V: tau ln 2 after the edge, either way
    t, v = exponential()
    assert vc.threshold_time(t, v, 0.599, 80e-9) == pytest.approx(12e-9 * np.log(2), rel=0.01)
    t, v = exponential(start=0.598, step=2e-3, tau=20e-9)
    assert vc.threshold_time(t, v, 0.5995, 80e-9) == pytest.approx(20e-9 * np.log(4), rel=0.01)
    # ripple that crosses the level again later does not move the first crossing
    t, v = exponential()
    v = v + 0.3e-3 * np.exp(-((t - 150e-9) / 3e-9) ** 2)
    assert vc.threshold_time(t, v, 0.599, 80e-9) == pytest.approx(12e-9 * np.log(2), rel=0.01)


def test_threshold_time_level_at_the_end_is_none():
    # a level that the step ends on, or short of, or one already passed gives no time
    t, v = exponential()
    assert vc.threshold_time(t, v, 0.5981, 80e-9) is None
    assert vc.threshold_time(t, v, 0.5975, 80e-9) is None
    assert vc.threshold_time(t, v, 0.6005, 80e-9) is None
    with pytest.raises(vc.CodeError, match="too few"):
        vc.threshold_time(t[t >= 80e-9], v[t >= 80e-9], 0.599, 80e-9)


def test_search_schedule_down_ends_below_the_flip():
    # the logic steps back to the flip without reading it, so the run ends below it
    down = vc.search_schedule(27, "down", cycles=6)
    assert [code for _, code in down] == [31, 30, 29, 28, 27, 26]
    assert [edge for edge, _ in down] == pytest.approx([0.0, 80e-9, 140e-9, 200e-9, 260e-9, 320e-9])


def test_search_schedule_up_ends_at_the_flip():
    up = vc.search_schedule(10, "up", cycles=8)
    assert [code for _, code in up] == [6, 7, 8, 9, 10]
    assert up[-1][0] == pytest.approx(80e-9 + 3 * 80e-9)


def test_search_schedule_refused():
    with pytest.raises(vc.CodeError, match="sideways"):
        vc.search_schedule(27, "sideways")
    with pytest.raises(vc.CodeError, match="outside"):
        vc.search_schedule(61, "down")
    with pytest.raises(vc.CodeError, match="outside"):
        vc.search_schedule(2, "up")


def test_schedule_sources_bits_and_edges():
    lines = vc.schedule_sources([(0.0, 27), (80e-9, 26)], 1.2)
    assert "vamp0 amp0_b 0 pwl(0 0 8e-08 0 8.005e-08 1.2)" in lines
    assert "vamp1 amp1_b 0 0" in lines
    assert "vamp2 amp2_b 0 1.2" in lines
    assert "vamp4 amp4_b 0 0" in lines
    assert "vamp5 amp5_b 0 1.2" in lines
    assert lines.count("xamp3 amp3 amp3_b vdd 0 sg13g2_inv_1") == 1


def test_schedule_reads_sample_two_flops_early():
    # at 6 clocks a step the first flop samples 4 clocks, 40 ns, after each code edge
    schedule = vc.search_schedule(27, "down", cycles=6)
    low_at = schedule[5][0] + 25e-9
    t, level = swing_high([low_at], stop=schedule[-1][0] + 80e-9)
    reads = vc.schedule_reads(t, level, schedule, 27, 1.2, cycles=6)
    assert [read[:3] for read in reads] == [(30, 1, 1), (29, 1, 1), (28, 1, 1), (27, 1, 1), (26, 0, 0)]
    assert reads[0][3] == pytest.approx(40e-9, abs=0.2e-9)
    assert reads[4][3] == pytest.approx(15e-9, abs=0.2e-9)
    # at 10 clocks the same flip is read 80 ns after the edge
    schedule = vc.search_schedule(27, "down", cycles=10)
    t, level = swing_high([schedule[5][0] + 25e-9], stop=schedule[-1][0] + 120e-9)
    assert vc.schedule_reads(t, level, schedule, 27, 1.2, cycles=10)[4][3] == pytest.approx(55e-9, abs=0.2e-9)


def test_schedule_reads_up_search():
    schedule = vc.search_schedule(10, "up", cycles=5)
    t, level = swing_high([schedule[-1][0] + 18e-9], stop=schedule[-1][0] + 70e-9, start=0)
    reads = vc.schedule_reads(t, level, schedule, 10, 1.2, cycles=5)
    assert [read[:3] for read in reads] == [(7, 0, 0), (8, 0, 0), (9, 0, 0), (10, 1, 1)]
    assert reads[-1][3] == pytest.approx(12e-9, abs=0.2e-9)


def test_schedule_reads_late_comparator_reads_wrong():
    schedule = vc.search_schedule(27, "down", cycles=6)
    t, level = swing_high([schedule[5][0] + 45e-9], stop=schedule[-1][0] + 80e-9)
    reads = vc.schedule_reads(t, level, schedule, 27, 1.2, cycles=6)
    assert reads[4][:3] == (26, 1, 0)
    assert reads[4][3] == pytest.approx(-5e-9, abs=0.2e-9)


def test_schedule_reads_flip_after_the_sample_counts_within_the_step():
    # a flip back after the sample but before the next code edge leaves a negative margin
    schedule = vc.search_schedule(27, "down", cycles=6)
    t, level = swing_high([schedule[2][0] + 45e-9, schedule[2][0] + 50e-9], stop=schedule[-1][0] + 80e-9)
    reads = vc.schedule_reads(t, level, schedule, 27, 1.2, cycles=6)
    assert reads[1][:3] == (29, 1, 1)
    assert reads[1][3] == pytest.approx(-10e-9, abs=0.2e-9)
    assert reads[0][3] == pytest.approx(40e-9, abs=0.2e-9)


def test_schedule_reads_refused():
    schedule = vc.search_schedule(27, "up", cycles=6)
    t, level = swing_high([], stop=schedule[-1][0] + 20e-9, start=0)
    with pytest.raises(vc.CodeError, match="ends before"):
        vc.schedule_reads(t, level, schedule, 27, 1.2, cycles=6)
    with pytest.raises(vc.CodeError, match="two codes"):
        vc.schedule_reads(t, level, schedule[:1], 27, 1.2)


def test_known_flip_at_the_six_points():
    records = {record["corner"]: record for record in json.loads(TUNING.read_text())["corners"]}
    assert vc.known_flip(key_of(records["tt"])) == 27
    assert vc.known_flip(key_of(records["ss_hot"])) == 54
    assert vc.known_flip(key_of(records["ff_cold"])) == 10
    assert vc.known_flip(key_of(records["ss_hot"], temp=-40.0)) == 52
    assert vc.known_flip(key_of(records["ff_cold"], temp=105.0, vdd=1.14)) == 19
    assert vc.known_flip(key_of(records["ss_hot"], vdd=1.26)) == 44
    assert vc.known_flip(key_of(records["tt"], vdd=1.26)) is None


# ----------------------------------------------------------------------
# Drift and band
# ----------------------------------------------------------------------

def test_drift_rate_sign_and_size():
    t = np.linspace(0, 2e-6, 201)
    rising = {"time": t, "v(nbias_vco)": 0.5 + 3.0 * t}
    falling = {"time": t, "v(nbias_vco)": 0.5 - 3.0 * t}
    assert vc.drift_rate(rising) == pytest.approx(3.0, rel=1e-6)
    assert vc.drift_rate(falling) == pytest.approx(-3.0, rel=1e-6)


def test_drift_rate_ignores_settling():
    t = np.linspace(0, 2e-6, 201)
    data = {"time": t, "v(nbias_vco)": 0.5 - 0.01 * np.exp(-t / 20e-9)}
    assert abs(vc.drift_rate(data)) < 1e-6


def test_drift_missing_refused():
    with pytest.raises(vc.CodeError, match="nbias_vco"):
        vc.drift_rate({"time": np.linspace(0, 2e-6, 5)})


# ----------------------------------------------------------------------
# Divider chain at the floor code
# ----------------------------------------------------------------------

def chain(side, vdd=1.2, frequency=6.4e9, stop=22e-9):
    """A tank of the given swing a side and every stage to fb dividing it."""
    data = tank(side, frequency=frequency, stop=stop, vdd=vdd)
    t = data["time"]

    def sine(ratio, shift=0.0):
        return np.sin(2 * np.pi * frequency / ratio * t + 0.1 + shift)

    for name, ratio, shift in (("i", 2, 0.0), ("q", 2, np.pi / 2), ("d4", 4, 0.0), ("d8", 8, 0.0)):
        data[f"v({name}_p)"] = 0.9 + 0.15 * sine(ratio, shift)
        data[f"v({name}_n)"] = 0.9 - 0.15 * sine(ratio, shift)
    data["v(d8)"] = np.where(sine(8) >= 0, vdd, 0.0)
    data["v(fb)"] = np.where(sine(16) >= 0, vdd, 0.0)
    return data


def test_floor_verdict_divides():
    divides, swing, failed = vc.floor_verdict(chain(0.12), 12e-9, 22e-9, 1.2)
    assert (divides, failed) == (True, None)
    assert swing == pytest.approx(0.12, rel=2e-3)


def test_floor_verdict_dead_tank_fails():
    # the chain's count passes on a 4 mV tank, as a free-running divider leaves it
    assert vc.floor_verdict(chain(0.004), 12e-9, 22e-9, 1.2) == (False, 0.0, "tank, no oscillation")


def test_floor_verdict_stuck_stage():
    data = chain(0.12)
    data["v(fb)"] = np.full_like(data["time"], 1.2)
    divides, swing, failed = vc.floor_verdict(data, 12e-9, 22e-9, 1.2)
    assert (divides, failed) == (False, "tspc_div2")
    assert swing == pytest.approx(0.12, rel=2e-3)


def test_floor_verdict_missing_stage_refused():
    data = chain(0.12)
    del data["v(fb)"]
    with pytest.raises(vc.CodeError, match="fb"):
        vc.floor_verdict(data, 12e-9, 22e-9, 1.2)


TUNING = Path(__file__).resolve().parents[1] / "benches" / "vco_tuning.json"


def tuning(tmp_path, bands, digest=None):
    """The project's table with the given band in each named record, and optionally a
    source digest that no longer matches."""
    table = json.loads(TUNING.read_text())
    for record in table["corners"]:
        record["band"] = bands.get(record["corner"], record["band"])
    if digest:
        table["sources"][next(iter(table["sources"]))] = digest
    path = tmp_path / "tuning.json"
    path.write_text(json.dumps(table))
    return path, {record["corner"]: record for record in table["corners"]}


def key_of(record, **changes):
    key = {field: record[field] for field in ("process", "temp", "vdd", "res", "cap", "coil_q")}
    return {**key, **changes}


def test_table_band_is_the_preset(tmp_path):
    path, records = tuning(tmp_path, {"tt": 3, "ss_hot": 6})
    assert vc.table_band(key_of(records["tt"]), path) == (3, "tt")
    assert vc.table_band(key_of(records["ss_hot"]), path) == (6, "ss_hot")


def test_table_band_at_a_crossing(tmp_path):
    path, records = tuning(tmp_path, {"ss_hot": 6})
    assert vc.table_band(key_of(records["ss_hot"], temp=-40.0), path) == (6, "ss_hot")
    with pytest.raises(vc.CodeError, match="no preset of process sf"):
        vc.table_band(key_of(records["tt"], process="sf"), path)


def test_table_band_ignores_the_fingerprint(tmp_path):
    path, records = tuning(tmp_path, {"tt": 2}, digest="0" * 64)
    assert vc.table_band(key_of(records["tt"]), path) == (2, "tt")


def test_table_band_refused(tmp_path):
    for band in (8, -1, 4.0, "4", None):
        path, records = tuning(tmp_path, {"tt": band})
        with pytest.raises(vc.CodeError, match="unreadable"):
            vc.table_band(key_of(records["tt"]), path)
    path.write_text("{")
    with pytest.raises(vc.CodeError, match="unreadable"):
        vc.table_band(key_of(records["tt"]), path)
