# ----------------------------------------------------------------------
# test_interp_measure.py  Tests of the interpolator tap figures
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import interp_measure as im  # noqa: E402
import waves  # noqa: E402

VDD = 1.2
EDGE = 20e-12
STEP = 1e-12
STOP = 24e-9
SOURCE = {"up": [(1e-9, 0.3e-9), (6e-9, 0.5e-9), (11e-9, 1.0e-9), (18.5e-9, 0.47e-9)],
          "dn": [(3.5e-9, 0.3e-9), (8.5e-9, 0.5e-9), (13.5e-9, 1.0e-9), (18.5e-9, 0.47e-9)]}
STAGES = (40e-12, 20e-12) + (62.5e-12,) * 30
TAP_NODES = (2, 12, 22, 32)
DELAYS = (60e-12, 685e-12, 1310e-12, 1935e-12)


def trace(t, pulses):
    """Trapezoid pulses of (start, width), width taken at half swing."""
    v = np.zeros_like(t)
    for start, width in pulses:
        rise = np.clip((t - start + EDGE / 2) / EDGE, 0, 1)
        fall = np.clip((t - start - width + EDGE / 2) / EDGE, 0, 1)
        v += VDD * (rise - fall)
    return v


def vectors(delays=DELAYS, widen=None, drop=None, pair_widen=None):
    """Bench vectors with each tap a delayed copy of its input.

    widen maps (signal, tap) to extra width in s; drop is a (signal, tap, pulse) to leave out;
    pair_widen maps (signal, tap) to extra width of the last pulse only, the UP and DN pair.
    """
    widen = widen or {}
    pair_widen = pair_widen or {}
    t = np.arange(0, STOP, STEP)
    found = {"time": t}
    for signal, pulses in SOURCE.items():
        found[f"v({signal})"] = trace(t, pulses)
        for tap, delay in enumerate(delays):
            extra = widen.get((signal, tap), 0.0)
            last = len(pulses) - 1
            shifted = [(start + delay, width + extra + (pair_widen.get((signal, tap), 0.0) if index == last else 0.0))
                       for index, (start, width) in enumerate(pulses) if drop != (signal, tap, index)]
            found[f"v({signal}{tap})"] = trace(t, shifted)
    return found


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_clean_taps_give_spacing_and_no_width_error():
    result = im.figures(vectors())
    assert result["width_error_ps"] == pytest.approx(0.0, abs=0.5)
    assert result["tap_min_ps"] == pytest.approx(625.0, abs=0.5)
    assert result["tap_max_ps"] == pytest.approx(625.0, abs=0.5)
    assert result["mean_delay_ps"] == pytest.approx(997.5, abs=0.5)


def test_unequal_spacing_gives_min_and_max():
    result = im.figures(vectors(delays=(50e-12, 550e-12, 1250e-12, 1900e-12)))
    assert result["tap_min_ps"] == pytest.approx(500.0, abs=0.5)
    assert result["tap_max_ps"] == pytest.approx(700.0, abs=0.5)


def test_swapped_taps_give_negative_spacing():
    result = im.figures(vectors(delays=(60e-12, 1310e-12, 685e-12, 1935e-12)))
    assert result["tap_min_ps"] == pytest.approx(-625.0, abs=0.5)
    assert result["tap_max_ps"] == pytest.approx(1250.0, abs=0.5)


@pytest.mark.parametrize("larger", ["up", "dn"])
def test_width_error_takes_the_worst_of_up_and_dn(larger):
    smaller = "dn" if larger == "up" else "up"
    widen = {(larger, 2): -80e-12, (smaller, 1): 30e-12}
    result = im.figures(vectors(widen=widen))
    assert result["width_error_ps"] == pytest.approx(80.0, abs=0.5)


def test_widened_and_narrowed_taps_count_alike():
    narrowed = im.figures(vectors(widen={("up", 3): -45e-12}))
    widened = im.figures(vectors(widen={("up", 3): 45e-12}))
    assert narrowed["width_error_ps"] == pytest.approx(45.0, abs=0.5)
    assert widened["width_error_ps"] == pytest.approx(45.0, abs=0.5)


def test_swallowed_pulse_counts_its_whole_width():
    result = im.figures(vectors(drop=("dn", 3, 1)))
    assert result["width_error_ps"] == pytest.approx(500.0, abs=0.5)
    assert result["tap_min_ps"] == pytest.approx(625.0, abs=0.5)


def line(stages, swallow_from=None):
    """Bench vectors with UP line nodes, each an inverted copy of the one before, delayed by its stage.

    The taps are the even nodes TAP_NODES of the line, as in the interpolator, and the DN taps
    follow the UP taps. From node swallow_from on, the first UP pulse is gone.
    """
    delays = np.cumsum(stages)
    found = vectors(delays=tuple(delays[node - 1] for node in TAP_NODES))
    t = found["time"]
    for node, delay in enumerate(delays, start=1):
        pulses = SOURCE["up"]
        if swallow_from is not None and node >= swallow_from:
            pulses = pulses[1:]
        copy = trace(t, [(start + delay, width) for start, width in pulses])
        if node in TAP_NODES:
            found[f"v(up{TAP_NODES.index(node)})"] = copy
        else:
            found[f"v(xdut.xup.n{node})"] = VDD - copy if node % 2 else copy
    return found


def test_equal_lines_give_no_skew():
    assert im.figures(vectors())["updn_skew_ps"] == pytest.approx(0.0, abs=0.5)


@pytest.mark.parametrize("wider", ["up", "dn"])
def test_skew_takes_the_worst_tap_in_either_direction(wider):
    narrower = "dn" if wider == "up" else "up"
    result = im.figures(vectors(pair_widen={(wider, 1): 7e-12, (narrower, 3): 3e-12}))
    assert result["updn_skew_ps"] == pytest.approx(7.0, abs=0.5)


def test_skew_ignores_pulses_that_do_not_come_together():
    result = im.figures(vectors(widen={("up", 2): 30e-12}, pair_widen={("up", 2): -30e-12}))
    assert result["updn_skew_ps"] == pytest.approx(0.0, abs=0.5)
    assert result["width_error_ps"] == pytest.approx(30.0, abs=0.5)


def test_swallowed_pair_pulse_counts_its_whole_width():
    result = im.figures(vectors(drop=("up", 2, 3)))
    assert result["updn_skew_ps"] == pytest.approx(470.0, abs=0.5)


def test_slowest_stage_is_found():
    stages = list(STAGES)
    stages[5] = 110e-12
    assert im.figures(line(stages))["stage_max_ps"] == pytest.approx(110.0, abs=0.5)


def test_stage_into_a_tap_counts():
    stages = list(STAGES)
    stages[21] = 130e-12
    assert im.figures(line(stages))["stage_max_ps"] == pytest.approx(130.0, abs=0.5)


def test_line_order_follows_the_edges_not_the_file():
    found = line(STAGES)
    shuffled = {name: found[name] for name in reversed(list(found))}
    assert im.figures(shuffled)["stage_max_ps"] == pytest.approx(62.5, abs=0.5)


def test_swallowed_pulse_keeps_the_line_order():
    stages = list(STAGES)
    stages[17] = 90e-12
    found = line(stages, swallow_from=7)
    assert im.figures(found)["stage_max_ps"] == pytest.approx(90.0, abs=0.5)


def test_no_line_nodes_gives_no_stage_figure():
    assert "stage_max_ps" not in im.figures(vectors())


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

def test_lines_without_a_common_pulse_are_refused():
    found = vectors()
    found["v(dn)"] = trace(found["time"], SOURCE["dn"][:3])
    with pytest.raises(im.MeasureError, match="together"):
        im.figures(found)


def test_missing_tap_vector_is_refused():
    found = vectors()
    del found["v(dn2)"]
    with pytest.raises(im.MeasureError, match="dn2"):
        im.figures(found)


def test_flat_input_is_refused():
    found = vectors()
    found["v(up)"] = np.zeros_like(found["time"])
    with pytest.raises(im.MeasureError, match="swings"):
        im.figures(found)


def test_dead_line_is_refused():
    found = vectors()
    for signal in ("up", "dn"):
        for tap in range(4):
            found[f"v({signal}{tap})"] = np.zeros_like(found["time"])
    with pytest.raises(im.MeasureError, match="spacing"):
        im.figures(found)


def test_missing_file_exits_non_zero(tmp_path, capsys):
    assert im.main(["interp_measure.py", str(tmp_path / "absent.txt")]) != 0
    assert "no such waveform file" in capsys.readouterr().err


def test_garbled_file_exits_non_zero(tmp_path, capsys):
    path = tmp_path / "interp.txt"
    path.write_text("time v(up)\n0 0\n1e-9 oops\n2e-9 0\n")
    assert im.main(["interp_measure.py", str(path)]) != 0
    assert "unreadable" in capsys.readouterr().err


def test_written_file_prints_figures(tmp_path, capsys):
    found = vectors()
    names = list(found)
    path = tmp_path / "interp.txt"
    table = np.column_stack([found[name] for name in names])
    np.savetxt(path, table[::4], header=" ".join(names), comments="")
    assert im.main(["interp_measure.py", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "width_error_ps = " in printed
    assert "tap_min_ps = 625.00" in printed
