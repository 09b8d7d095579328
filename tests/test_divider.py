# ----------------------------------------------------------------------
# test_divider.py  Tests of the divider bench's sweep and modes
# ----------------------------------------------------------------------

import json
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import divider  # noqa: E402
import drive  # noqa: E402
import vco_table  # noqa: E402
import waves  # noqa: E402
from test_divider_measure import LONG, VDD, chain_wave  # noqa: E402


class ThresholdSource:
    """Divides up to a set frequency and records every frequency it is asked about."""

    def __init__(self, highest, margin=-42.5):
        self.highest = highest
        self.margin = margin
        self.asked = []

    def calibrate(self):
        pass

    def divides_at(self, ghz):
        self.asked.append(ghz)
        return ghz <= self.highest + 1e-9

    def centre(self):
        return self.divides_at(divider.CENTRE_GHZ), self.margin


# ----------------------------------------------------------------------
# Upward sweep
# ----------------------------------------------------------------------

@pytest.mark.parametrize("highest, found", [(7.1, 7.025), (7.0, 6.9), (9.0, 8.4)])
def test_upward_edge_known(highest, found):
    source = ThresholdSource(highest)
    assert divider.edge_of_range(source, +1, divider.DIV2Q_HIGHEST_GHZ) == pytest.approx(found)
    assert min(source.asked) > divider.CENTRE_GHZ


def test_failure_one_step_up_gives_the_half_step():
    source = ThresholdSource(6.55)
    assert divider.edge_of_range(source, +1, divider.DIV2Q_HIGHEST_GHZ) == pytest.approx(6.525)


# ----------------------------------------------------------------------
# Stages judged in each mode
# ----------------------------------------------------------------------

def test_div2q_mode_needs_no_feedback_vectors():
    wave = chain_wave()
    del wave["v(fb)"]
    assert divider.failed_stage("div2q", wave, 1e-9, VDD) is None
    with pytest.raises(waves.WaveError):
        divider.failed_stage("chain", wave, 1e-9, VDD)


def test_div2q_mode_ignores_a_stopped_cml_divider():
    wave = chain_wave()
    wave["v(d4_p)"] = wave["v(d4_n)"] = np.full_like(LONG, 0.9)
    assert divider.failed_stage("div2q", wave, 1e-9, VDD) is None
    assert divider.failed_stage("chain", wave, 1e-9, VDD) == "cml_div2 to 1.6 GHz"


# ----------------------------------------------------------------------
# Figures printed
# ----------------------------------------------------------------------

def drive_file(path, corners):
    """A drive record fingerprinted over the project's sources as they stand."""
    listed = vco_table.digests(vco_table.SOURCES)
    path.write_text(json.dumps({"run": "a test", "sources": listed,
                                "fingerprint": vco_table.fingerprint(listed), "corners": corners}))
    return path


@pytest.fixture
def bench(monkeypatch, tmp_path):
    """The bench with its simulations replaced: the VCO drive is fixed, the same in the drive
    file at tt, and the source divides to 7.1 GHz."""
    sources = []

    def source(corner, swing, common, ohm, block="chain"):
        sources.append(ThresholdSource(7.1))
        sources[-1].drive = (swing, common, ohm)
        return sources[-1]

    recorded = {"vco_swing_v": 0.275, "vco_common_v": 1.194, "source_ohm": 158.7}
    slow = {"vco_swing_v": 0.261, "vco_common_v": 1.138, "source_ohm": 155.0}
    monkeypatch.setattr(divider, "DIV2Q_DRIVE",
                        drive_file(tmp_path / "drive.json", {"tt": recorded, "ss_hot": slow}))
    monkeypatch.setattr(drive, "Corner", lambda: SimpleNamespace(name="tt"))
    monkeypatch.setattr(divider, "measure_vco", lambda corner: (True, 0.275, 1.194, 158.7, -61.5))
    monkeypatch.setattr(divider, "Source", source)
    return sources


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_div2q_mode_prints_the_high_end_and_drive(bench, capsys):
    assert divider.main(["--block", "div2q"]) == 0
    assert printed(capsys) == {"vco_swing_v": "0.2750", "vco_common_v": "1.1940",
                               "source_ohm": "158.7", "f_high_ghz": "7.025"}
    assert min(bench[0].asked) == pytest.approx(divider.CENTRE_GHZ)
    assert bench[0].drive == (0.275, 1.194, 158.7)


def test_div2q_mode_takes_its_own_corner_drive(bench, monkeypatch, capsys):
    monkeypatch.setattr(drive, "Corner", lambda: SimpleNamespace(name="ss_hot"))
    assert divider.main(["--block", "div2q"]) == 0
    assert bench[0].drive == pytest.approx((0.261, 1.138, 155.0))
    assert divider.main(["--block", "div2q", "--swing-scale", "0.85"]) == 0
    assert bench[1].drive == pytest.approx((0.85 * 0.261, 1.138, 155.0))


# ----------------------------------------------------------------------
# Calibrated drive
# ----------------------------------------------------------------------

def test_calibrated_drive_takes_the_corner_and_scales_its_swing(tmp_path):
    path = drive_file(tmp_path / "drive.json", {
        "tt": {"vco_swing_v": 0.281, "vco_common_v": 1.194, "source_ohm": 163.6},
        "ff_cold": {"vco_swing_v": 0.316, "vco_common_v": 1.257, "source_ohm": 164.0}})
    assert divider.calibrated_drive("ff_cold", path=path) == pytest.approx((0.316, 1.257, 164.0))
    assert divider.calibrated_drive("tt", 1.15, path) == pytest.approx((0.32315, 1.194, 163.6))


def test_calibrated_drive_without_the_corner_or_in_range_scale_fails(tmp_path):
    path = drive_file(tmp_path / "drive.json", {
        "ss_hot": {"vco_swing_v": 0.261, "vco_common_v": 1.138, "source_ohm": 155.0}})
    with pytest.raises(drive.DriveError):
        divider.calibrated_drive("tt", path=path)
    path = drive_file(tmp_path / "both.json", {
        "tt": {"vco_swing_v": 0.281, "vco_common_v": 1.194, "source_ohm": 163.6}})
    for scale in (0.4, 1.6, float("nan")):
        with pytest.raises(drive.DriveError):
            divider.calibrated_drive("tt", scale, path)


def test_div2q_mode_without_the_corner_or_file_fails(bench, monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(drive, "Corner", lambda: SimpleNamespace(name="ff_cold"))
    assert divider.main(["--block", "div2q"]) == 1
    monkeypatch.setattr(divider, "DIV2Q_DRIVE", tmp_path / "missing.json")
    monkeypatch.setattr(drive, "Corner", lambda: SimpleNamespace(name="tt"))
    assert divider.main(["--block", "div2q"]) == 1
    (tmp_path / "garbled.json").write_text("{not json")
    monkeypatch.setattr(divider, "DIV2Q_DRIVE", tmp_path / "garbled.json")
    assert divider.main(["--block", "div2q"]) == 1
    assert capsys.readouterr().out == ""


def test_chain_mode_takes_the_margin_from_the_calibrated_centre(bench, capsys):
    assert divider.main([]) == 0
    assert printed(capsys) == {"vco_swing_v": "0.2750", "vco_common_v": "1.1940", "source_ohm": "158.7",
                               "f_low_ghz": "5.400", "f_high_ghz": "7.025", "margin_mv": "-42.5"}


def test_chain_mode_scales_its_own_corner_swing(bench, monkeypatch, capsys):
    monkeypatch.setattr(drive, "Corner", lambda: SimpleNamespace(name="ss_hot"))
    assert divider.main(["--swing-scale", "1.15"]) == 0
    assert bench[0].drive == pytest.approx((1.15 * 0.261, 1.138, 155.0))
    assert printed(capsys)["vco_swing_v"] == "0.3001"
    assert divider.main(["--swing-scale", "2"]) == 1
    assert capsys.readouterr().out == ""


def test_chain_mode_on_the_vco_keeps_its_figures(bench, capsys):
    assert divider.main(["--drive", "vco"]) == 0
    assert printed(capsys) == {"vco_swing_v": "0.2750", "vco_common_v": "1.1940", "source_ohm": "158.7",
                               "f_low_ghz": "5.400", "f_high_ghz": "7.025", "margin_mv": "-61.5"}


def test_chain_not_dividing_at_the_centre_gives_an_empty_range(bench, monkeypatch, capsys):
    monkeypatch.setattr(divider, "Source", lambda corner, swing, common, ohm, block="chain": ThresholdSource(6.0))
    assert divider.main([]) == 0
    figures = printed(capsys)
    assert (figures["f_low_ghz"], figures["f_high_ghz"]) == ("6.400", "6.400")
    assert figures["margin_mv"] == "-42.5"


def test_div2q_not_dividing_at_the_centre_fails(bench, monkeypatch, capsys):
    monkeypatch.setattr(divider, "Source", lambda corner, swing, common, ohm, block="chain": ThresholdSource(6.0))
    assert divider.main(["--block", "div2q"]) == 1
    assert capsys.readouterr().out == ""


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def run_bench(*arguments):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "divider.py"), *arguments],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def test_unknown_block_is_refused():
    result = run_bench("--block", "div4")
    assert result.returncode != 0
    assert result.stdout == ""


def test_div2q_outside_signoff_fails():
    result = run_bench("--block", "div2q")
    assert result.returncode == 1
    assert "f_high_ghz" not in result.stdout
