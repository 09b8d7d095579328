# ----------------------------------------------------------------------
# test_vco_tuning.py  Writing the checked VCO preset table
# ----------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import vco_table  # noqa: E402
import vco_tuning  # noqa: E402

KEY   = dict(process="tt", temp=27.0, vdd=1.2, res="typ", cap="typ", coil_q=11.0)
BANDS = {"band_hz": [5.9e9 + 0.11e9 * band for band in range(8)],
         "band_hold": [0.48 - 0.003 * band for band in range(8)],
         "band_swing": [0.274 - 0.0005 * band for band in range(8)]}


@pytest.fixture
def benches(monkeypatch, tmp_path):
    """The bench runs and the logic entry replaced; returns what the iq run was given."""
    given = {}

    def run(bench, corner, out, record, fields, extra=None):
        if bench == "model":
            return dict(BANDS), tmp_path
        given[corner] = extra
        return dict(KEY, band=int(extra["KAIDEN_VCO_BAND"]), vtune=0.4984, tail=0.46366,
                    swing=0.2801, hz=6.3764e9, check_swing=0.2701), tmp_path

    monkeypatch.setattr(vco_tuning, "run", run)
    monkeypatch.setattr(vco_table, "logic_band", lambda params, corner: 5)
    return given


def test_table_holds_the_logics_band_and_the_fingerprint(benches, tmp_path):
    table = tmp_path / "table.json"
    assert vco_tuning.main(["tt", "--table", str(table), "--out", str(tmp_path)]) == 0
    assert benches["tt"] == {"KAIDEN_VCO_BAND": "5"}
    written = vco_table.load(table)
    vco_table.check_fingerprint(written, table.name)
    record = written["corners"][0]
    assert record["band"] == 5 and record["tail"] == pytest.approx(0.46366)
    assert record["band_tail"] == BANDS["band_hold"] and record["check_swing"] == pytest.approx(0.2701)
    assert "generated" in written["generated_by"] and "scripts/vco_tuning.py" in written["generated_by"]
    assert set(vco_table.SOURCES) <= set(written["sources"])


def test_iq_in_another_band_fails(benches, monkeypatch, tmp_path):
    monkeypatch.setattr(vco_table, "logic_band", lambda params, corner: 4)
    original = vco_tuning.run

    def run(bench, corner, out, record, fields, extra=None):
        found, folder = original(bench, corner, out, record, fields, extra)
        if bench == "iq":
            found["band"] = 5
        return found, folder

    monkeypatch.setattr(vco_tuning, "run", run)
    table = tmp_path / "table.json"
    assert vco_tuning.main(["tt", "--table", str(table), "--out", str(tmp_path)]) == 1
    assert not table.exists()


def test_logic_without_a_band_fails(benches, monkeypatch, tmp_path):
    def fails(params, corner):
        raise vco_table.TableError("the logic's band entry gave no band")

    monkeypatch.setattr(vco_table, "logic_band", fails)
    table = tmp_path / "table.json"
    assert vco_tuning.main(["tt", "--table", str(table), "--out", str(tmp_path)]) == 1
    assert not table.exists()
