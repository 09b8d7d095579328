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
# Feedback chain
# ----------------------------------------------------------------------

VDD = 1.2


LONG = np.arange(0.0, 20e-9, 2e-12)


def chain_wave(ratios=(2, 2, 2, 1, 2)):
    """Tank at 6.4 GHz and each stage dividing by the given ratios in turn."""
    def sine(frequency, delay=0.0):
        return 0.2 * np.sin(2 * np.pi * frequency * (LONG - delay))

    def pair(name, signal):
        wave[f"v({name}_p)"], wave[f"v({name}_n)"] = 1.0 + signal / 2, 1.0 - signal / 2

    wave = {"time": LONG}
    pair("tank", 2.5 * sine(F_IN))
    frequency = F_IN / ratios[0]
    pair("i", sine(frequency))
    pair("q", sine(frequency, 1 / (4 * frequency)))
    frequency /= ratios[1]
    pair("d4", sine(frequency))
    frequency /= ratios[2]
    pair("d8", sine(frequency))
    frequency /= ratios[3]
    wave["v(d8)"] = np.where(sine(frequency) > 0, VDD, 0.0)
    frequency /= ratios[4]
    wave["v(fb)"] = np.where(sine(frequency) > 0, VDD, 0.0)
    return wave


def test_whole_chain_divides():
    assert measure.first_failure(chain_wave(), 1e-9, VDD) is None


def test_stopped_first_cml_divider_is_named():
    wave = chain_wave()
    wave["v(d4_p)"] = wave["v(d4_n)"] = np.full_like(LONG, 0.9)
    assert measure.first_failure(wave, 1e-9, VDD) == "cml_div2 to 1.6 GHz"


def test_tspc_passing_its_clock_is_caught():
    assert measure.first_failure(chain_wave(ratios=(2, 2, 2, 1, 1)), 1e-9, VDD) == "tspc_div2"


def test_converter_that_halves_is_caught():
    assert measure.first_failure(chain_wave(ratios=(2, 2, 2, 2, 2)), 1e-9, VDD) == "cml2cmos"


def test_missing_fb_raises():
    wave = chain_wave()
    del wave["v(fb)"]
    with pytest.raises(waves.WaveError):
        measure.first_failure(wave, 1e-9, VDD)


# ----------------------------------------------------------------------
# Tank drive
# ----------------------------------------------------------------------

def test_swing_and_common_mode():
    wave = {"time": T, "v(tank_p)": 1.1 + 0.2 * np.sin(2 * np.pi * F_IN * T),
            "v(tank_n)": 1.1 - 0.3 * np.sin(2 * np.pi * F_IN * T)}
    assert measure.side_swing(wave, 1e-9) == pytest.approx(0.25, abs=1e-3)
    assert measure.common_mode(wave, 1e-9) == pytest.approx(1.1, abs=5e-3)


def test_swing_without_tank_raises():
    with pytest.raises(waves.WaveError):
        measure.side_swing({"time": T, "v(tank_p)": CLOCK}, 1e-9)


# ----------------------------------------------------------------------
# div2q alone
# ----------------------------------------------------------------------

def test_div2q_alone_passes():
    assert measure.div2q_failure(chain_wave(), 1e-9) is None


def test_div2q_ignores_the_stages_behind_it():
    wave = chain_wave(ratios=(2, 2, 2, 1, 1))
    wave["v(d4_p)"] = wave["v(d4_n)"] = np.full_like(LONG, 0.9)
    del wave["v(fb)"], wave["v(d8)"]
    assert measure.div2q_failure(wave, 1e-9) is None


def test_div2q_passing_its_clock_is_caught():
    assert measure.div2q_failure(chain_wave(ratios=(1, 2, 2, 1, 2)), 1e-9) == "div2q i"


def test_div2q_q_at_a_quarter_is_caught():
    wave = chain_wave()
    quarter = 0.2 * np.sin(2 * np.pi * F_IN / 4 * LONG)
    wave["v(q_p)"], wave["v(q_n)"] = 1.0 + quarter / 2, 1.0 - quarter / 2
    assert measure.div2q_failure(wave, 1e-9) == "div2q q"


def test_div2q_swapped_q_is_caught():
    wave = chain_wave()
    wave["v(q_p)"], wave["v(q_n)"] = wave["v(q_n)"], wave["v(q_p)"]
    assert measure.div2q_failure(wave, 1e-9) == "div2q quadrature"


def test_div2q_missing_or_garbled_output_raises():
    wave = chain_wave()
    del wave["v(q_n)"]
    with pytest.raises(waves.WaveError):
        measure.div2q_failure(wave, 1e-9)

    wave = chain_wave()
    wave["v(i_p)"][len(LONG) // 2] = np.nan
    with pytest.raises(waves.WaveError):
        measure.div2q_failure(wave, 1e-9)


def test_margin_of_a_device_drawn_with_its_ends_swapped():
    t = np.linspace(0.0, 1e-9, 101)
    ids = np.full_like(t, 1e-3)
    forward = device_wave("xdut.x0", np.full_like(t, 0.30), np.full_like(t, 0.20), ids)
    swapped = device_wave("xdut.x1", np.full_like(t, -0.30), np.full_like(t, 0.20), -ids)
    wave = {"time": t, **forward, **swapped}
    assert measure.margin_mv(wave, ["xdut.x1"], 0.0) == pytest.approx(100.0)
    assert measure.margin_mv(wave, ["xdut.x0", "xdut.x1"], 0.0) == pytest.approx(100.0)
