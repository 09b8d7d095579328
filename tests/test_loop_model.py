# ----------------------------------------------------------------------
# test_loop_model.py  Tests of the model bench's calibration hand-over
# ----------------------------------------------------------------------

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import loop  # noqa: E402


@pytest.fixture
def bench(monkeypatch, tmp_path):
    """model() with the calibration stubbed; returns what the noise decks and the fit were given."""
    given = {}
    holds = {band: 0.44 + 0.01 * band for band in range(8)}
    monkeypatch.setenv("KAIDEN_VCO_TUNING", "measure")

    def calibration(frequencies):
        monkeypatch.setattr(loop.model_fit, "band_frequencies",
                            lambda corner, vpark: (list(frequencies), dict(holds), [0.275] * 8))

    def measure(corner, folder, **options):
        given["noise"] = options
        return "measured"

    def figures(corner, options, measured, calibration, check=None):
        given["fit"] = calibration
        given["measured"] = measured.result()
        given["check"] = check

    monkeypatch.setattr(loop.noise, "measure", measure)
    monkeypatch.setattr(loop, "model_figures", figures)
    corner = SimpleNamespace(vdd=1.2, directory=tmp_path, name="tt")
    return SimpleNamespace(calibration=calibration, given=given, holds=holds,
                           run=lambda: loop.model(corner, SimpleNamespace(stand_ins=False)))


@pytest.mark.parametrize("nearest", [6, 2])
def test_noise_runs_in_the_search_band_with_its_hold(bench, nearest):
    bench.calibration([6.4e9 + 0.2e9 * (band - nearest) for band in range(8)])
    bench.run()
    assert bench.given["noise"] == {"band": nearest, "hold": pytest.approx(bench.holds[nearest])}
    assert bench.given["measured"] == "measured"
    assert bench.given["fit"][1] == bench.holds


def test_failed_calibration_stops_the_bench(bench, monkeypatch):
    def fails(corner, vpark):
        raise loop.model_fit.FitError("VCO calibration at vpark: ngspice failed")

    monkeypatch.setattr(loop.model_fit, "band_frequencies", fails)
    with pytest.raises(loop.model_fit.FitError):
        bench.run()
    assert "noise" not in bench.given


# ----------------------------------------------------------------------
# Bands from the checked table
# ----------------------------------------------------------------------
@pytest.fixture
def from_table(bench, monkeypatch):
    """model() on the table's bands, its preset check swinging at the given volts; returns
    the check it hands to the fit, a fitted stub and what the bench was given."""
    bands = [6.4e9 + 0.1e9 * (band - 5) for band in range(8)]
    record = {"band": 5, "vtune": 0.50, "tail": 0.46, "check_swing": 0.270}
    monkeypatch.delenv("KAIDEN_VCO_TUNING")
    monkeypatch.setattr(loop, "check_table", lambda environ=None: None)
    monkeypatch.setattr(loop, "band_calibration",
                        lambda corner: (bands, dict(bench.holds), [0.275] * 8, record, "from the table"))

    def run(swing=0.270):
        monkeypatch.setattr(loop.drive, "preset_swing", lambda corner, band, vtune, hold: (swing, hold))
        bench.run()
        fitted = {"curve_band": 5, "curve_vctrl": [0.3, 0.6, 0.9], "curve_hz": [6.3e9, 6.4e9, 6.5e9]}
        return SimpleNamespace(check=bench.given["check"], fitted=fitted, given=bench.given)
    return run


def test_table_preset_passes_its_own_run(from_table):
    ran = from_table()
    assert ran.given["noise"] == {"band": 5, "hold": pytest.approx(0.49)}
    ran.check(ran.fitted)


@pytest.mark.parametrize("factor", [1.05, 0.95])
def test_table_preset_swing_off_fails(from_table, factor):
    ran = from_table(0.270 * factor)
    with pytest.raises(loop.BenchError):
        ran.check(ran.fitted)


@pytest.mark.parametrize("shift", [0.01, -0.01])
def test_table_band_frequency_off_fails(from_table, shift):
    ran = from_table()
    ran.fitted["curve_hz"] = [hz * (1 + shift) for hz in ran.fitted["curve_hz"]]
    with pytest.raises(loop.BenchError):
        ran.check(ran.fitted)
