# ----------------------------------------------------------------------
# test_divider_measure.py  Tests of the divider and iq measurements
# ----------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import divider_measure as measure  # noqa: E402
import waves  # noqa: E402

F_IN = 6.4e9
T = np.arange(0.0, 5e-9, 1e-12)
CLOCK = 0.5 * np.sin(2 * np.pi * F_IN * T)


def tone(frequency, delay=0.0, amplitude=0.2):
    return amplitude * np.sin(2 * np.pi * frequency * (T - delay))


# ----------------------------------------------------------------------
# Division
# ----------------------------------------------------------------------

def test_divide_by_two_passes():
    assert measure.divides(T, CLOCK, tone(F_IN / 2), start=1e-9)


def test_divide_by_three_fails():
    assert not measure.divides(T, CLOCK, tone(F_IN / 3), start=1e-9)


def test_feedthrough_fails():
    assert not measure.divides(T, CLOCK, tone(F_IN), start=1e-9)


def test_missed_edge_fails():
    output = tone(F_IN / 2)
    gap = (T > 2.5e-9) & (T < 2.5e-9 + 1 / (F_IN / 2))
    output[gap] = -0.2
    assert not measure.divides(T, CLOCK, output, start=1e-9)


def test_small_swing_fails():
    assert not measure.divides(T, CLOCK, tone(F_IN / 2, amplitude=0.05), start=1e-9)


def test_dead_clock_raises():
    with pytest.raises(waves.WaveError):
        measure.divides(T, np.zeros_like(T), tone(F_IN / 2), start=1e-9)


# ----------------------------------------------------------------------
# Quadrature
# ----------------------------------------------------------------------

def test_exact_quadrature_is_zero():
    quarter = 1 / (4 * F_IN / 2)
    error = measure.iq_error_deg(T, tone(F_IN / 2), tone(F_IN / 2, delay=quarter), 1e-9)
    assert error == pytest.approx(0.0, abs=0.05)


def test_known_lag_error():
    lag = 95.0 / 360 / (F_IN / 2)
    error = measure.iq_error_deg(T, tone(F_IN / 2), tone(F_IN / 2, delay=lag), 1e-9)
    assert error == pytest.approx(5.0, abs=0.05)


def test_swapped_q_sign_reads_180_off():
    quarter = 1 / (4 * F_IN / 2)
    error = measure.iq_error_deg(T, tone(F_IN / 2), -tone(F_IN / 2, delay=quarter), 1e-9)
    assert error == pytest.approx(180.0, abs=0.05)


def test_q_leading_reads_180_off():
    quarter = 1 / (4 * F_IN / 2)
    error = measure.iq_error_deg(T, tone(F_IN / 2), tone(F_IN / 2, delay=-quarter), 1e-9)
    assert error == pytest.approx(180.0, abs=0.05)


# ----------------------------------------------------------------------
# Headroom
# ----------------------------------------------------------------------

def device_wave(name, vds, vdss, ids):
    prefix = f"@n.{name}.nsg13_lv_nmos"
    return {f"{prefix}[vds]": vds, f"{prefix}[vdss]": vdss, f"{prefix}[ids]": ids}


def test_margin_picks_worst_in_both_orders():
    t = np.linspace(0.0, 1e-9, 101)
    ids = np.full_like(t, 1e-3)
    good = device_wave("xdut.xm1", np.full_like(t, 0.40), np.full_like(t, 0.15), ids)
    bad = device_wave("xdut.xm2", np.full_like(t, 0.20), np.full_like(t, 0.25), ids)
    wave = {"time": t, **good, **bad}
    assert measure.margin_mv(wave, ["xdut.xm1", "xdut.xm2"], 0.0) == pytest.approx(-50.0)
    assert measure.margin_mv(wave, ["xdut.xm2", "xdut.xm1"], 0.0) == pytest.approx(-50.0)


def test_margin_ignores_the_off_half():
    t = np.linspace(0.0, 1e-9, 101)
    on = t < 0.5e-9
    ids = np.where(on, 1e-3, 1e-6)
    vds = np.where(on, 0.30, 0.05)
    wave = {"time": t, **device_wave("xdut.xm1", vds, np.full_like(t, 0.20), ids)}
    assert measure.margin_mv(wave, ["xdut.xm1"], 0.0) == pytest.approx(100.0)


def test_margin_missing_probe_raises():
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(waves.WaveError):
        measure.margin_mv({"time": t}, ["xdut.xm1"], 0.0)


# ----------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------

def run_post(*arguments):
    script = ROOT / "benches" / "divider_measure.py"
    return subprocess.run([sys.executable, str(script), *arguments], capture_output=True, text=True)


def test_post_prints_error(tmp_path):
    quarter = 1 / (4 * F_IN / 2)
    i_signal, q_signal = tone(F_IN / 2), tone(F_IN / 2, delay=quarter + 1e-12)
    table = np.column_stack([T, 1 + i_signal / 2, 1 - i_signal / 2, 1 + q_signal / 2, 1 - q_signal / 2])
    path = tmp_path / "iq.dat"
    lines = ["time v(i_p) v(i_n) v(q_p) v(q_n)"] + [" ".join(f"{x:.6e}" for x in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    result = run_post(str(path), "1e-9")
    assert result.returncode == 0, result.stderr
    value = float(result.stdout.split("=")[1])
    assert value == pytest.approx(360 * 3.2e9 * 1e-12, abs=0.05)


def test_post_missing_file_fails(tmp_path):
    result = run_post(str(tmp_path / "absent.dat"), "1e-9")
    assert result.returncode != 0
    assert "no such waveform file" in result.stderr


def test_post_garbled_file_fails(tmp_path):
    path = tmp_path / "iq.dat"
    path.write_text("time v(i_p)\n1 x\n2 y\n")
    result = run_post(str(path), "1e-9")
    assert result.returncode != 0
