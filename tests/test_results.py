# ----------------------------------------------------------------------
# test_results.py  Tests of the results table's worst and margin
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import results  # noqa: E402


def test_margin_inside_and_outside_each_bound():
    assert results.margin({"max": -45}, -50) == pytest.approx(5)
    assert results.margin({"max": -45}, -40) == pytest.approx(-5)
    assert results.margin({"min": 6.56}, 6.78) == pytest.approx(0.22)
    assert results.margin({"min": 0.5, "max": 2}, 1.9) == pytest.approx(0.1)
    assert results.margin({"min": 0.5, "max": 2}, 0.42) == pytest.approx(-0.08)


def test_margin_without_bound_fails():
    with pytest.raises(ValueError):
        results.margin({"name": "x"}, 1.0)


@pytest.mark.parametrize("values", [
    [("tt", 0.92), ("ss_hot", 0.42), ("ff_cold", 1.38)],
    [("ff_cold", 1.38), ("ss_hot", 0.42), ("tt", 0.92)],
])
def test_worst_in_either_order(values):
    assert results.worst({"min": 0.5, "max": 2}, values) == ("ss_hot", 0.42)


@pytest.mark.parametrize("values", [[("tt", 1.9), ("ss_hot", 0.6)], [("ss_hot", 0.6), ("tt", 1.9)]])
def test_worst_picks_the_nearer_bound(values):
    assert results.worst({"min": 0.5, "max": 2}, values) == ("ss_hot", 0.6)
