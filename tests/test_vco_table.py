# ----------------------------------------------------------------------
# test_vco_table.py  Band record of the VCO tuning table
# ----------------------------------------------------------------------
import json
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402

ENVIRON = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.2"}
BANDS   = [5.8e9 + 0.12e9 * band for band in range(8)]
HOLDS   = [0.45 + 0.005 * band for band in range(8)]


def table(tmp_path, **fields):
    record = dict(process="tt", temp=27.0, vdd=1.2, band=5, vtune=0.76, hold=0.47, **fields)
    path = tmp_path / "table.json"
    path.write_text(json.dumps({"generated_by": "test", "corners": [record]}))
    return path


def corner(tmp_path):
    return SimpleNamespace(directory=tmp_path, vdd=1.2, header=None, netlist=None, name="tt")


def test_bands_from_the_table(tmp_path):
    path = table(tmp_path, band_hz=BANDS, band_hold=HOLDS)
    bands, holds, source = loop.band_calibration(corner(tmp_path), ENVIRON, path)
    assert bands == BANDS and holds[7] == HOLDS[7] and source.startswith("from")
    written = json.loads((tmp_path / "vco_bands.json").read_text())
    assert written["band_hz"] == pytest.approx(BANDS) and written["band_hold"] == pytest.approx(HOLDS)


@pytest.mark.parametrize("fields", [dict(band_hz=BANDS[:7], band_hold=HOLDS[:7]),
                                    dict(band_hz=BANDS, band_hold=HOLDS[:3] + [1.5] * 5),
                                    dict(band_hz=BANDS, band_hold="x"),
                                    dict(band_hz=BANDS)])
def test_garbled_band_record_fails(tmp_path, fields):
    with pytest.raises(loop.BenchError):
        loop.band_calibration(corner(tmp_path), ENVIRON, table(tmp_path, **fields))


def test_missing_table_fails(tmp_path):
    with pytest.raises(loop.BenchError):
        loop.band_calibration(corner(tmp_path), ENVIRON, tmp_path / "none.json")


@pytest.mark.parametrize("listed, swept", [(6.4e9, 6.4e9), (6.4e9, 6.41e9), (6.41e9, 6.4e9)])
def test_band_within_tolerance(listed, swept):
    loop.check_band(listed, swept)


@pytest.mark.parametrize("listed, swept", [(6.4e9, 6.43e9), (6.43e9, 6.4e9), (6.4e9, 3.2e9)])
def test_band_apart_fails(listed, swept):
    with pytest.raises(loop.BenchError):
        loop.check_band(listed, swept)
