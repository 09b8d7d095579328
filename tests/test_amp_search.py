# ----------------------------------------------------------------------
# test_amp_search.py  Figures of the co-simulated amplitude search
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import amp_search  # noqa: E402

VDD = 1.2


def waves(schedule, done=None, failed=None, stop=1e-6, points=2001):
    """amp[5:0] following [(time, code), ...], done and failed rising at the given times."""
    t = np.linspace(0.0, stop, points)
    code = np.zeros(points, dtype=int)
    for when, value in schedule:
        code[t >= when] = value
    data = {"time": t}
    for bit in range(6):
        data[f"v(amp{bit})"] = VDD * ((code >> bit) & 1).astype(float)
    for name, when in (("v(done_a)", done), ("v(failed_a)", failed)):
        data[name] = np.where(t >= when, VDD, 0.0) if when is not None else np.zeros(points)
    return data


def test_codes_follow_the_bits():
    times, codes = amp_search.codes_over_time(waves([(0, 27), (2e-7, 26), (3e-7, 27)]), VDD)
    assert list(codes) == [27, 26, 27]
    assert times[1] == pytest.approx(2e-7, abs=1e-9)


def test_search_down_and_back():
    data = waves([(0, 27), (1.6e-7, 26), (2.6e-7, 25), (3.6e-7, 26)], done=3.6e-7)
    found = amp_search.search_figures(data, VDD, release=6e-8)
    assert found == {"start": 27, "kept": 26, "steps": 3, "seconds": pytest.approx(3.0e-7, abs=1e-9),
                     "outcome": "done"}


def test_search_up_counts_each_step():
    data = waves([(0, 10)] + [(1.6e-7 + 1e-7 * index, 11 + index) for index in range(5)], done=5.6e-7)
    found = amp_search.search_figures(data, VDD, release=6e-8)
    assert (found["start"], found["kept"], found["steps"]) == (10, 15, 5)


def test_failed_search_is_reported_as_failed():
    data = waves([(0, 1), (1.6e-7, 0)], failed=2.6e-7)
    assert amp_search.search_figures(data, VDD, release=6e-8)["outcome"] == "failed"


def test_earlier_of_done_and_failed_wins_in_both_orders():
    early_done = waves([(0, 5)], done=2e-7, failed=4e-7)
    early_failed = waves([(0, 5)], done=4e-7, failed=2e-7)
    assert amp_search.search_figures(early_done, VDD, 6e-8)["outcome"] == "done"
    assert amp_search.search_figures(early_failed, VDD, 6e-8)["outcome"] == "failed"


def test_search_that_never_ends_fails():
    with pytest.raises(amp_search.SearchError, match="neither ended nor failed"):
        amp_search.search_figures(waves([(0, 27)]), VDD, release=6e-8)


def test_missing_bit_fails():
    data = waves([(0, 27)], done=2e-7)
    del data["v(amp3)"]
    with pytest.raises(amp_search.SearchError, match="amp3"):
        amp_search.codes_over_time(data, VDD)


def test_logic_compiles_with_the_start_code(tmp_path):
    vvp = amp_search.build_logic(tmp_path, 27, 0)
    assert vvp.is_file() and vvp.stat().st_size > 0


def test_passing_mix_of_bits_is_not_a_step():
    # 49 to 50 passes through 48 for 20 ps while bit 0 falls before bit 1 rises
    data = waves([(0, 49), (1.6e-7, 48), (1.6002e-7, 50), (2.6e-7, 51)], done=2.6e-7, points=200001)
    times, codes = amp_search.codes_over_time(data, VDD)
    assert list(codes) == [49, 50, 51]
    assert amp_search.search_figures(data, VDD, release=6e-8)["steps"] == 2
