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

    def calibration(frequencies):
        monkeypatch.setattr(loop.model_fit, "band_frequencies",
                            lambda corner, vpark: (list(frequencies), dict(holds)))

    def measure(corner, folder, **options):
        given["noise"] = options
        return "measured"

    def figures(corner, options, measured, calibration):
        given["fit"] = calibration
        given["measured"] = measured.result()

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
