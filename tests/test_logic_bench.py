# ----------------------------------------------------------------------
# test_logic_bench.py  Tests of the logic bench's placements and parsers
# ----------------------------------------------------------------------
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import logic  # noqa: E402
import logic_tb as tb  # noqa: E402
import plant  # noqa: E402

TARGET = 6.4e9


# ----------------------------------------------------------------------
# Counts and band placement
# ----------------------------------------------------------------------
def test_count_at_the_target_and_off_it():
    assert tb.count_of(TARGET) == pytest.approx(256)
    assert tb.count_of(TARGET * 1.004) == pytest.approx(254.98, abs=0.01)
    assert tb.count_of(TARGET / 2) == pytest.approx(512)


def test_place_band_sets_that_count():
    c = tb.corner("tt")
    tb.place_band(c, 3, 257.3)
    assert tb.count_of(c["band_hz"][3]) == pytest.approx(257.3)
    assert c["band_hz"] == sorted(c["band_hz"])


@pytest.mark.parametrize("margin", [2.5, -2.5, 0.0])
def test_place_between_sets_the_error_difference(margin):
    c = tb.corner("ss_hot")
    tb.place_between(c, 4, margin)
    low = tb.count_of(c["band_hz"][4]) - 256
    high = 256 - tb.count_of(c["band_hz"][5])
    assert low - high == pytest.approx(margin, abs=1e-6)
    assert low > 0 and high > 0


def test_place_pair_sets_both_counts_and_keeps_the_order():
    c = tb.corner("ss_hot")
    tb.place_pair(c, 4, 260, 253)
    assert tb.count_of(c["band_hz"][4]) == pytest.approx(260)
    assert tb.count_of(c["band_hz"][5]) == pytest.approx(253)
    assert c["band_hz"] == sorted(c["band_hz"])


def test_nearest_band_either_order_and_tie():
    c = tb.corner("tt")
    # every band 4 counts from the next, so only bands 3 and 4 can be nearest
    c["band_hz"] = [TARGET * 256 / count for count in (270, 266, 262, 258, 254, 250, 246, 242)]
    c["band_hz"][3] = TARGET * 256 / 258
    c["band_hz"][4] = TARGET * 256 / 255
    assert tb.nearest_band(c) == 4
    c["band_hz"][3] = TARGET * 256 / 257
    c["band_hz"][4] = TARGET * 256 / 253
    assert tb.nearest_band(c) == 3
    c["band_hz"][4] = TARGET * 256 / 254
    c["band_hz"][3] = TARGET * 256 / 258
    assert tb.nearest_band(c) == 3


def test_compress_curve_sets_the_reach():
    c = tb.corner("ss_hot")
    tb.place_band(c, 7, 259)
    tb.compress_curve(c, 7, TARGET * 0.999)
    assert tb.tuning.frequency(c, 7, c["clamp_high"]) == pytest.approx(TARGET * 0.999, rel=1e-9)
    assert tb.tuning.frequency(c, 7, c["vpark"]) == pytest.approx(c["band_hz"][7], rel=1e-9)


# ----------------------------------------------------------------------
# Result parsers
# ----------------------------------------------------------------------
RESULTS = """<testsuites><testsuite name="all">
<testcase name="lock_tt" classname="logic_tb" time="2.5"/>
<testcase name="band_tie" classname="logic_tb" time="2.1"><failure message="band 4, expected 3"/></testcase>
<testcase name="entry_lock" classname="logic_tb" time="0"><skipped/></testcase>
</testsuite></testsuites>"""


def test_results_pass_fail_skip_and_missing(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    outcome = logic.read_results(path, ["lock_tt", "band_tie", "entry_lock", "no_band"])
    assert outcome["lock_tt"][0] is True
    assert outcome["band_tie"] == (False, "band 4, expected 3")
    assert outcome["entry_lock"][0] is False
    assert outcome["no_band"] == (False, "did not run")


def test_results_file_missing_fails_every_case(tmp_path):
    outcome = logic.read_results(tmp_path / "results.xml", ["lock_tt", "no_band"])
    assert all(not passed for passed, _ in outcome.values())


def test_results_file_garbled_raises(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[:60])
    with pytest.raises(ElementTree.ParseError):
        logic.read_results(path, ["lock_tt"])


def test_unknown_outputs_parse():
    assert logic.parse_unknown("reset\nunknown_outputs = 3\n") == 3
    assert logic.parse_unknown("unknown_outputs = 0\n") == 0
    assert logic.parse_unknown("samples = 10\n") is None
    assert logic.parse_unknown("unknown_outputs = x\n") is None
    assert logic.parse_unknown("unknown_outputs = 1\nunknown_outputs = 0\n") is None


# ----------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------
def test_reset_test_clean_logic(tmp_path):
    assert logic.reset_test(tmp_path) == 0


def test_reset_test_sees_a_register_without_reset(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for source in logic.RTL:
        text = source.read_text()
        if source.name == "ctrl_sequencer.sv":
            assert "      trim_auto    <= 2'b00;\n" in text
            text = text.replace("      trim_auto    <= 2'b00;\n", "")
        (rtl / source.name).write_text(text)
    assert logic.reset_test(tmp_path, sorted(rtl.glob("*.sv"))) == 2


def test_reset_test_that_cannot_build_gives_none(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module kaiden_ctrl(; endmodule\n")
    assert logic.reset_test(tmp_path, [broken]) is None


# ----------------------------------------------------------------------
# Band entry
# ----------------------------------------------------------------------
def band_entry(corner_name, params=ROOT / "tests" / "cases" / "model_corners.json"):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "band", "--params", str(params),
                           "--corner", corner_name], cwd=ROOT, capture_output=True, text=True)


def test_band_entry_prints_the_kept_band_and_its_code():
    # tt counts 259.4 in band 4 and 254.5 in band 5 at vpark, ss_hot 257.4 in band 5
    corners = plant.load_corners(ROOT / "tests" / "cases" / "model_corners.json")
    for corner_name, band in (("tt", 5), ("ss_hot", 5)):
        ran = band_entry(corner_name)
        assert ran.returncode == 0, ran.stderr
        assert re.findall(r"^band = (\d+)$", ran.stdout, re.M) == [str(band)]
        code = plant.amp_code(corners[corner_name], band)
        assert re.findall(r"^amp_code = (\d+)$", ran.stdout, re.M) == [str(code)]


def test_band_entry_fails_on_an_unknown_corner():
    ran = band_entry("nowhere")
    assert ran.returncode != 0
    assert "band =" not in ran.stdout
