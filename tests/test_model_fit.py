# ----------------------------------------------------------------------
# test_model_fit.py  Tests of the model fit's measurements
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import model_fit as mf  # noqa: E402

PERIOD = 2.5e-9


def pulses(t, starts, width):
    v = np.zeros_like(t)
    for start in starts:
        v[(t >= start) & (t < start + width)] = 1.2
    return v


def lock_waves(delays, cycles=6):
    t = np.arange(0, cycles * PERIOD, 1e-12)
    reference = [0.3e-9 + cycle * PERIOD for cycle in range(cycles)]
    data = {"time": t, "v(ref_buf)": pulses(t, reference, PERIOD / 2)}
    for tap, delay in enumerate(delays):
        data[f"v(up{tap})"] = pulses(t, [edge + delay for edge in reference], 0.3e-9)
    return data


def test_tap_delays_known():
    delays = [0.47e-9, 1.03e-9, 1.58e-9, 2.14e-9]
    found = mf.tap_delays(lock_waves(delays), 0.6, 0.0, PERIOD)
    assert found == pytest.approx(delays, abs=2e-12)


def test_tap_delays_beyond_a_period():
    delays = [0.66e-9, 1.43e-9, 2.19e-9, 2.96e-9]
    found = mf.tap_delays(lock_waves(delays, cycles=8), 0.6, 0.0, PERIOD)
    assert found == pytest.approx(delays, abs=2e-12)


def test_tap_delays_missing_tap_raises():
    data = lock_waves([0.47e-9, 1.03e-9, 1.58e-9, 2.14e-9])
    del data["v(up2)"]
    with pytest.raises(mf.FitError):
        mf.tap_delays(data, 0.6, 0.0, PERIOD)
    data = lock_waves([0.47e-9, 1.03e-9, 1.58e-9, 2.14e-9])
    data["v(up3)"][:] = 0
    with pytest.raises(mf.FitError):
        mf.tap_delays(data, 0.6, 0.0, PERIOD)


def test_log_values():
    text = "x\npump_current = 1.5e-4\npump_current = 1.6e-4\nz = 3\n"
    assert mf.log_values(text, ["pump_current", "z"]) == {"pump_current": 1.6e-4, "z": 3.0}
    with pytest.raises(mf.FitError):
        mf.log_values(text, ["missing"])
    with pytest.raises(mf.FitError):
        mf.log_values("a = nan\n", ["a"])
    with pytest.raises(mf.FitError):
        mf.log_values("a = 1,2\n", ["a"])


def test_read_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    rows = ["frequency zr zi"] + [f"{f:.6e} {1.0:.3e} {-2.0:.3e}" for f in np.logspace(3, 9, 30)]
    path.write_text("\n".join(rows))
    f, z = mf.read_sweep(path)
    assert f.size == 30 and z[0] == 1 - 2j
    path.write_text("\n".join(rows[:5]))
    with pytest.raises(mf.FitError):
        mf.read_sweep(path)
    path.write_text("\n".join(["frequency zr"] + rows[1:]))
    with pytest.raises(mf.FitError):
        mf.read_sweep(path)
    with pytest.raises(mf.FitError):
        mf.read_sweep(tmp_path / "none.txt")


def test_filter_fit_recovers_parts_from_either_side():
    import loop_design as ld
    f = np.logspace(3, 9.3, 64)
    nominal = ld.design()
    for scale in (0.8, 1.25):
        true = (nominal[0] * scale, nominal[1] / scale, nominal[2] * scale, nominal[3] / scale,
                nominal[4] * scale)
        parts, worst = mf.fit_filter(f, ld.impedance(2j * np.pi * f, *true), nominal)
        # The two high poles can trade their parts, so only the zero's parts
        # and the impedance are unique.
        assert parts[:2] == pytest.approx(true[:2], rel=1e-2)
        assert sum(parts[1:3]) + parts[4] == pytest.approx(sum(true[1:3]) + true[4], rel=1e-3)
        assert worst < 1e-3


def test_filter_fit_fails_on_another_network():
    f = np.logspace(3, 9.3, 64)
    import loop_design as ld
    coil = 2j * np.pi * f * 1e-9 + 10
    with pytest.raises(mf.FitError):
        mf.fit_filter(f, coil, ld.design())
