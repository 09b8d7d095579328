# ----------------------------------------------------------------------
# test_flow_measure.py  Tests of the logic flow measurements
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import flow_measure as measure  # noqa: E402

STA_REPORT = """\
Found 0 unannotated drivers.
corner slow
worst slack max 0.3492
worst slack min 0.3040
Startpoint: ref_counter.count[0]$_DFF_PN0_
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 672.
[INFO DRT-0195] Start 6th stubborn tiles iteration.
[INFO DRT-0199]   Number of violations = {final}.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""

DRC_ENTRY = """\
violation type: Metal Spacing
\tsrcs: net:_0176_ net:clk
\tbbox = (150.8200, 161.0050) - (151.1000, 161.1800) on Layer Metal2
"""

POWER_REPORT = """\
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.299749e-03 1.891935e-05 1.638486e-07 2.318832e-03  59.1%
------------------------------------------------------------------------
Total                3.292760e-03 6.329571e-04 4.933611e-07 3.926211e-03 100.0%
                            83.9%        16.1%         0.0%
"""

CELL_LINES = """\
cell_count 2271
cell_area_um2 38318.314
die_um 298.995 298.995
"""


# ----------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------

def test_worst_slack_from_report():
    assert measure.worst_slack(STA_REPORT, "max") == pytest.approx(0.3492)
    assert measure.worst_slack(STA_REPORT, "min") == pytest.approx(0.3040)


def test_negative_slack_is_kept():
    assert measure.worst_slack("worst slack max -0.0183\n", "max") == pytest.approx(-0.0183)


@pytest.mark.parametrize("report", [
    "",
    "worst slack min 0.30\n",
    "worst slack max INF\n",
    "worst slack max 0.3x\n",
    "worst slack max 0.35\nworst slack max 0.40\n",
])
def test_missing_or_garbled_slack_raises(report):
    with pytest.raises(measure.MeasureError):
        measure.worst_slack(report, "max")


def test_slow_corner_worse():
    assert measure.worst_corner({"slow": 0.35, "fast": 1.54}) == ("slow", 0.35)


def test_fast_corner_worse():
    assert measure.worst_corner({"slow": 0.30, "fast": 0.11}) == ("fast", 0.11)


def test_negative_corner_is_worst():
    assert measure.worst_corner({"slow": -0.02, "fast": 0.5}) == ("slow", -0.02)


def test_no_corner_raises():
    with pytest.raises(measure.MeasureError):
        measure.worst_corner({})
    with pytest.raises(measure.MeasureError):
        measure.worst_corner({"slow": 0.3, "fast": None})


def test_electrical_violations():
    assert measure.electrical_violations("worst slack max 0.3\nelectrical_violations 0\n") == 0
    assert measure.electrical_violations("electrical_violations 3\n") == 3


@pytest.mark.parametrize("report", ["", "electrical_violations\n", "electrical_violations -1\n"])
def test_missing_or_garbled_electrical_raises(report):
    with pytest.raises(measure.MeasureError):
        measure.electrical_violations(report)


# ----------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------

def test_clean_route():
    log = ROUTE_LOG.format(final=0, nets=0, pins=0)
    assert measure.drc_violations(log, "") == 0
    assert measure.antenna_violations(log) == (0, 0)


def test_violations_left():
    log = ROUTE_LOG.format(final=2, nets=1, pins=3)
    assert measure.drc_violations(log, DRC_ENTRY * 2) == 2
    assert measure.antenna_violations(log) == (1, 3)


def test_log_and_report_disagree_raises():
    log = ROUTE_LOG.format(final=0, nets=0, pins=0)
    with pytest.raises(measure.MeasureError):
        measure.drc_violations(log, DRC_ENTRY)


def test_unfinished_route_raises():
    log = ROUTE_LOG.format(final=0, nets=0, pins=0).replace("Complete detail routing", "Stopped")
    with pytest.raises(measure.MeasureError):
        measure.drc_violations(log, "")
    with pytest.raises(measure.MeasureError):
        measure.antenna_violations(log)


def test_garbled_route_counts_raise():
    with pytest.raises(measure.MeasureError):
        measure.drc_violations(ROUTE_LOG.format(final="many", nets=0, pins=0), "")
    with pytest.raises(measure.MeasureError):
        measure.antenna_violations(ROUTE_LOG.format(final=0, nets="-1", pins=0))


def test_missing_antenna_check_raises():
    log = ROUTE_LOG.format(final=0, nets=0, pins=0)
    with pytest.raises(measure.MeasureError):
        measure.antenna_violations(log.split("[INFO ANT-0002]")[0])


# ----------------------------------------------------------------------
# Power and cells
# ----------------------------------------------------------------------

def test_total_power():
    assert measure.total_power_mw(POWER_REPORT) == pytest.approx(3.926211)


@pytest.mark.parametrize("report", ["", POWER_REPORT.replace("3.926211e-03", "nan"),
                                    POWER_REPORT.replace("Total    ", "Sum      ")])
def test_missing_or_garbled_power_raises(report):
    with pytest.raises(measure.MeasureError):
        measure.total_power_mw(report)


def test_cell_figures():
    figures = measure.cell_figures(CELL_LINES)
    assert figures["count"] == 2271
    assert figures["area_um2"] == pytest.approx(38318.314)
    assert figures["die_width_um"] == pytest.approx(298.995)


@pytest.mark.parametrize("text", ["", CELL_LINES.replace("die_um", "die"),
                                  CELL_LINES.replace("38318.314", "lots")])
def test_missing_or_garbled_cells_raise(text):
    with pytest.raises(measure.MeasureError):
        measure.cell_figures(text)
