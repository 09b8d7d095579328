# ----------------------------------------------------------------------
# test_div2q_drive.py  Tests of the VCO drive record for the div2q bench
# ----------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import div2q_drive  # noqa: E402

LOG = """divider: VCO band 5, vtune 0.6972 V
vco_swing_v = 0.1877
vco_common_v = 1.1380
source_ohm = 155.0
f_low_ghz = 5.400
"""


def test_drive_is_read_from_a_log(tmp_path):
    (tmp_path / "command.log").write_text(LOG)
    assert div2q_drive.corner_drive(tmp_path / "command.log") == {
        "vco_swing_v": 0.1877, "vco_common_v": 1.138, "source_ohm": 155.0}


def test_record_holds_each_corner_and_the_run(tmp_path):
    for corner, swing in (("tt", "0.2750"), ("ss_hot", "0.1877")):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "command.log").write_text(LOG.replace("0.1877", swing))
    out = tmp_path / "drive.json"
    assert div2q_drive.main(["--run", "a run", "--out", str(out),
                             f"tt={tmp_path / 'tt'}", f"ss_hot={tmp_path / 'ss_hot'}"]) == 0
    record = json.loads(out.read_text())
    assert record["run"] == "a run"
    assert record["corners"]["tt"]["vco_swing_v"] == pytest.approx(0.275)
    assert record["corners"]["ss_hot"]["vco_swing_v"] == pytest.approx(0.1877)


def test_missing_figure_or_log_fails(tmp_path):
    (tmp_path / "command.log").write_text(LOG.replace("source_ohm = 155.0\n", ""))
    with pytest.raises(ValueError):
        div2q_drive.corner_drive(tmp_path / "command.log")
    assert div2q_drive.main(["--run", "r", "--out", str(tmp_path / "x.json"), f"tt={tmp_path / 'none'}"]) == 1
