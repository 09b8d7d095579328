# ----------------------------------------------------------------------
# test_spur_measure.py  Tests of the reference spur figures
# ----------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import spur_measure as sm  # noqa: E402

PERIOD = 1 / sm.F_REF


def uneven_time(stop, step=5e-12, seed=3):
    """Simulator-like time points with uneven steps."""
    generator = np.random.default_rng(seed)
    steps = step * (0.3 + 1.4 * generator.random(int(2 * stop / step)))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop * 1.01]


# ----------------------------------------------------------------------
# Fourier component
# ----------------------------------------------------------------------

def test_harmonic_of_a_sine_on_uneven_steps():
    t = uneven_time(12 * PERIOD)
    x = 2e-6 * np.cos(2 * np.pi * sm.F_REF * t + 0.4) + 5e-6
    value = sm.harmonic(t, x, sm.F_REF, 2 * PERIOD, 8)
    assert abs(value) == pytest.approx(2e-6, rel=1e-3)
    assert np.angle(value) == pytest.approx(0.4, abs=1e-3)


def test_harmonic_ignores_other_harmonics_and_offset():
    t = uneven_time(12 * PERIOD)
    x = 1e-6 * np.sin(2 * np.pi * sm.F_REF * t) + 7e-6 * np.sin(4 * np.pi * sm.F_REF * t) + 3e-6
    assert abs(sm.harmonic(t, x, sm.F_REF, PERIOD, 8)) == pytest.approx(1e-6, rel=2e-3)


def test_harmonic_of_a_pulse_train():
    # A rectangular pulse of height h and width w has a fundamental of
    # 2 h sin(pi w / T) / pi.
    t = np.linspace(0, 10 * PERIOD, 200001)
    width = 0.2 * PERIOD
    x = np.where((t % PERIOD) < width, 160e-6, 0.0)
    expected = 2 * 160e-6 * math.sin(math.pi * width / PERIOD) / math.pi
    assert abs(sm.harmonic(t, x, sm.F_REF, PERIOD, 8)) == pytest.approx(expected, rel=2e-3)


def test_four_equal_taps_cancel_the_fundamental():
    t = np.linspace(0, 10 * PERIOD, 200001)
    x = np.zeros_like(t)
    for tap in range(4):
        phase = (t - tap * PERIOD / 4) % PERIOD
        x += np.where(phase < 0.05 * PERIOD, 40e-6, 0.0)
    single = np.where((t % PERIOD) < 0.05 * PERIOD, 160e-6, 0.0)
    assert abs(sm.harmonic(t, x, sm.F_REF, PERIOD, 8)) < 1e-3 * abs(sm.harmonic(t, single, sm.F_REF, PERIOD, 8))


def test_record_too_short_fails():
    t = np.linspace(0, 5 * PERIOD, 1001)
    with pytest.raises(sm.MeasureError, match="does not cover"):
        sm.harmonic(t, np.zeros_like(t), sm.F_REF, PERIOD, 8)


def test_mean_sign():
    t = uneven_time(10 * PERIOD)
    x = -3e-6 + 1e-6 * np.sin(2 * np.pi * sm.F_REF * t)
    assert sm.mean(t, x, PERIOD, 8) == pytest.approx(-3e-6, rel=1e-3)


# ----------------------------------------------------------------------
# Sideband
# ----------------------------------------------------------------------

def test_sideband_known_value():
    # 1 uA through 100 ohm gives 100 uV, 38 kHz of deviation, beta 9.5e-5,
    # beta/2 at -86.47 dBc, and -92.49 dBc after the divide-by-2.
    assert sm.sideband_dbc(1e-6, 100.0) == pytest.approx(-92.49, abs=0.01)


def test_sideband_scales_with_current_and_divider():
    base = sm.sideband_dbc(1e-6, 100.0)
    assert sm.sideband_dbc(2e-6, 100.0) - base == pytest.approx(6.02, abs=0.01)
    assert sm.sideband_dbc(1e-6, 100.0, divide=1) - base == pytest.approx(6.02, abs=0.01)


def test_sideband_rejects_negative_magnitude():
    with pytest.raises(sm.MeasureError):
        sm.sideband_dbc(-1e-6, 100.0)


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

def test_log_value_takes_the_last_line():
    text = "z400_ohm = 12.5\nother = 3\nz400_ohm = 129.1\n"
    assert sm.log_value(text, "z400_ohm") == pytest.approx(129.1)


def test_log_value_missing_or_garbled_fails():
    with pytest.raises(sm.MeasureError, match="no 'z400_ohm"):
        sm.log_value("nothing here\n", "z400_ohm")
    with pytest.raises(sm.MeasureError, match="not a number"):
        sm.log_value("z400_ohm = abc\n", "z400_ohm")


def test_figures_need_the_current():
    t = np.linspace(0, 10 * PERIOD, 1001)
    with pytest.raises(sm.MeasureError, match="i\\(vsense\\)"):
        sm.figures({"time": t, "v(vctrl)": np.zeros_like(t)}, 100.0, PERIOD, 8)


def test_main_fails_on_missing_and_garbled_files(tmp_path, capsys):
    log = tmp_path / "spur.log"
    log.write_text("z400_ohm = 100\n")
    assert sm.main(["spur_measure.py", str(tmp_path / "none.txt"), str(log), "2.5e-9", "8"]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time i(vsense)\n0 1\n1e-9 x\n2e-9 3\n")
    assert sm.main(["spur_measure.py", str(garbled), str(log), "2.5e-9", "8"]) == 1
    assert "spur measure failed" in capsys.readouterr().err


def test_main_prints_the_spur(tmp_path, capsys):
    t = np.linspace(0, 10 * PERIOD, 20001)
    x = 1e-6 * np.cos(2 * np.pi * sm.F_REF * t)
    wave = tmp_path / "spur.txt"
    np.savetxt(wave, np.column_stack((t, x)), header="time i(vsense)", comments="")
    log = tmp_path / "spur.log"
    log.write_text("z400_ohm = 100\n")
    assert sm.main(["spur_measure.py", str(wave), str(log), str(PERIOD), "8"]) == 0
    output = capsys.readouterr().out
    value = float(output.split("spur_dbc = ")[1].split()[0])
    assert value == pytest.approx(-92.49, abs=0.05)


# ----------------------------------------------------------------------
# Alignment at the detector pins
# ----------------------------------------------------------------------

def square(t, delay, period=PERIOD, edge=30e-12):
    """A 0 to 1.2 V clock with linear edges, first rising at delay."""
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return 1.2 * (rise - fall) * (t >= delay)


def test_pin_offset_of_a_late_feedback_edge():
    t = uneven_time(4 * PERIOD, step=2e-12)
    data = {"time": t, "v(ref_buf)": square(t, 1.000e-9), "v(fb)": square(t, 1.037e-9)}
    assert sm.pin_offset(data, 0.6, 2e-9) == pytest.approx(37e-12, abs=0.5e-12)


def test_pin_offset_keeps_its_sign_when_the_inputs_swap():
    t = uneven_time(4 * PERIOD, step=2e-12)
    data = {"time": t, "v(ref_buf)": square(t, 1.037e-9), "v(fb)": square(t, 1.000e-9)}
    assert sm.pin_offset(data, 0.6, 2e-9) == pytest.approx(-37e-12, abs=0.5e-12)


def test_pin_offset_needs_both_pins_and_an_edge():
    t = uneven_time(4 * PERIOD, step=2e-12)
    with pytest.raises(sm.MeasureError):
        sm.pin_offset({"time": t, "v(ref_buf)": square(t, 1e-9)}, 0.6, 2e-9)
    with pytest.raises(sm.MeasureError):
        sm.pin_offset({"time": t, "v(ref_buf)": square(t, 1e-9), "v(fb)": 0 * t}, 0.6, 2e-9)
