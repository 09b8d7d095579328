# ----------------------------------------------------------------------
# test_iq.py  Known answers for the iq bench figures
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import drive  # noqa: E402
import iq  # noqa: E402
import waves  # noqa: E402

VDD    = 1.2
PERIOD = 1 / 3.2e9
EDGE   = 20e-12
T      = np.arange(0.0, iq.STOP, 1e-12)


def clock(delay=0.0, duty=0.5, stop=None, period=PERIOD):
    """Trapezoid clock crossing half the supply at delay + k period (rising) and duty later (falling)."""
    since = (T - delay) % period
    rise = np.clip(0.5 + since / EDGE, 0.0, 1.0)
    fall = np.clip(0.5 - (since - duty * period) / EDGE, 0.0, 1.0)
    again = np.clip(0.5 + (since - period) / EDGE, 0.0, 1.0)
    level = np.maximum(np.minimum(rise, fall), again) * VDD
    return level if stop is None else np.where(T < stop, level, 0.0)


def outputs(clock_i, clock_q):
    return {"time": T, "v(clk_i)": clock_i, "v(clk_q)": clock_q}


def dividers(q_lag_deg, amplitude=0.2):
    """Tank at 6.4 GHz and differential I and Q at 3.2 GHz, Q lagging I by q_lag_deg."""
    lag = np.radians(q_lag_deg)
    tank = 0.3 * np.sin(2 * np.pi * 6.4e9 * T)
    i_signal = amplitude * np.sin(2 * np.pi * 3.2e9 * T)
    q_signal = amplitude * np.sin(2 * np.pi * 3.2e9 * T - lag)
    return {"time": T, "v(tank_p)": 1.0 + tank / 2, "v(tank_n)": 1.0 - tank / 2,
            "v(i_p)": 1.0 + i_signal / 2, "v(i_n)": 1.0 - i_signal / 2,
            "v(q_p)": 1.0 + q_signal / 2, "v(q_n)": 1.0 - q_signal / 2}


# ----------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------

def test_outputs_in_quadrature():
    assert iq.output_error(outputs(clock(), clock(PERIOD / 4)), VDD) == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("degrees", [4.0, -4.0, 10.0])
def test_outputs_late_and_early_q(degrees):
    late = PERIOD / 4 + degrees / 360 * PERIOD
    assert iq.output_error(outputs(clock(), clock(late)), VDD) == pytest.approx(degrees, abs=0.05)


def test_outputs_ignore_falling_edges():
    wave = outputs(clock(duty=0.47), clock(PERIOD / 4 + 3 / 360 * PERIOD, duty=0.53))
    assert iq.output_error(wave, VDD) == pytest.approx(3.0, abs=0.05)


def test_outputs_swapped_is_three_quarters_off():
    wave = outputs(clock(PERIOD / 4), clock())
    assert iq.output_error(wave, VDD) == pytest.approx(180.0, abs=0.05)


def test_output_missing_fails():
    with pytest.raises(waves.WaveError):
        iq.output_error({"time": T, "v(clk_i)": clock()}, VDD)


def test_output_stopped_fails():
    with pytest.raises(drive.DriveError):
        iq.output_error(outputs(clock(), clock(PERIOD / 4, stop=iq.OUT_SETTLE + 1e-9)), VDD)


def test_output_at_half_rate_fails():
    wave = outputs(clock(period=2 * PERIOD), clock(PERIOD / 2, period=2 * PERIOD))
    with pytest.raises(drive.DriveError):
        iq.output_error(wave, VDD)


# ----------------------------------------------------------------------
# div2q
# ----------------------------------------------------------------------

@pytest.mark.parametrize("degrees", [2.0, -3.0])
def test_div2q_error_known(degrees):
    assert iq.div2q_error(dividers(90.0 + degrees)) == pytest.approx(degrees, abs=0.05)


def test_div2q_error_only_before_the_outputs_window():
    wave = dividers(92.0)
    late = wave["time"] > iq.SETTLE + iq.COUNT
    wave["v(q_p)"] = np.where(late, 1.0, wave["v(q_p)"])
    wave["v(q_n)"] = np.where(late, 1.0, wave["v(q_n)"])
    assert iq.div2q_error(wave) == pytest.approx(2.0, abs=0.05)


def test_div2q_without_division_fails():
    wave = dividers(90.0)
    for name in ("v(q_p)", "v(q_n)"):
        wave[name] = np.full_like(T, 1.0)
    with pytest.raises(drive.DriveError):
        iq.div2q_error(wave)


def test_div2q_missing_vector_fails():
    wave = dividers(90.0)
    del wave["v(i_n)"]
    with pytest.raises(waves.WaveError):
        iq.div2q_error(wave)


def test_converter_outputs_by_name():
    wave = {"time": T, "v(clk_i_pll)": clock(), "v(clk_q_pll)": clock(PERIOD / 4 - 2 / 360 * PERIOD)}
    assert iq.output_error(wave, VDD, ("clk_i_pll", "clk_q_pll")) == pytest.approx(-2.0, abs=0.05)


# ----------------------------------------------------------------------
# Q's dummy load
# ----------------------------------------------------------------------

def test_q_load_when_the_netlist_has_it(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt div2q vdd vss\n.ends\n.SUBCKT cml_load vdd vss nbias clk_p clk_n\n.ends\n")
    assert iq.q_load(netlist) == iq.Q_LOAD


def test_no_q_load_without_its_block_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt div2q vdd vss\n.ends\n* cml_load comes later\n")
    with pytest.raises(drive.DriveError):
        iq.q_load(netlist)


def test_q_load_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        iq.q_load(tmp_path / "absent.spice")


# ----------------------------------------------------------------------
# VCO tuning and frequency
# ----------------------------------------------------------------------

@pytest.mark.parametrize("hz", [6.4e9, 6.35e9, 3.2e9])
def test_vco_hz_known(hz):
    tank = 0.3 * np.sin(2 * np.pi * hz * T)
    wave = {"time": T, "v(tank_p)": 1.0 + tank / 2, "v(tank_n)": 1.0 - tank / 2}
    assert iq.vco_hz(wave) == pytest.approx(hz, rel=1e-4)


def test_vco_hz_still_fails():
    wave = {"time": T, "v(tank_p)": np.full_like(T, 1.0), "v(tank_n)": np.full_like(T, 1.0)}
    with pytest.raises(waves.WaveError):
        iq.vco_hz(wave)


@pytest.mark.parametrize("hz", [6.4e9, 6.34e9, 6.46e9])
def test_tuned_within_one_percent(hz):
    drive.check_tuned(hz)


@pytest.mark.parametrize("hz", [6.3e9, 6.5e9, 3.2e9, 12.8e9])
def test_tuned_off_fails(hz):
    with pytest.raises(drive.DriveError):
        drive.check_tuned(hz)
