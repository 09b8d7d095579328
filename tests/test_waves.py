# ----------------------------------------------------------------------
# test_waves.py  Known answers for the waveform reader
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import waves  # noqa: E402


def square(frequency, duty, stop, delay=0.0, points=20001):
    t = np.linspace(0.0, stop, points)
    phase = ((t - delay) * frequency) % 1.0
    return t, np.where((t >= delay) & (phase < duty), 1.2, 0.0)


def test_frequency_known():
    t, v = square(400e6, 0.5, 50e-9)
    assert waves.frequency(t, v, 0.6) == pytest.approx(400e6, rel=1e-3)


def test_frequency_not_halved():
    t, v = square(800e6, 0.5, 50e-9)
    assert waves.frequency(t, v, 0.6) == pytest.approx(800e6, rel=1e-3)


def test_duty_both_ways():
    t, v = square(400e6, 0.3, 50e-9, points=200001)
    assert waves.duty(t, v, 0.6) == pytest.approx(0.3, abs=2e-3)
    assert waves.duty(t, 1.2 - v, 0.6) == pytest.approx(0.7, abs=2e-3)


def test_edges_not_swapped():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.2, 1.2, 0.0])
    assert waves.crossings(t, v, 0.6, "rise") == pytest.approx([0.5])
    assert waves.crossings(t, v, 0.6, "fall") == pytest.approx([2.5])


def test_pulses_width():
    t, v = square(100e6, 0.25, 40e-9, delay=1e-9, points=400001)
    found = waves.pulses(t, v, 0.6)
    assert len(found) == 4
    assert found[0][1] == pytest.approx(2.5e-9, rel=1e-3)


def test_worst_picks_either_order():
    assert waves.worst([3.0, 1.0]) == 1.0
    assert waves.worst([1.0, 3.0]) == 1.0
    assert waves.worst([1.0, 3.0], max) == 3.0
    assert waves.worst([3.0, 1.0], max) == 3.0
    with pytest.raises(waves.WaveError):
        waves.worst([])


def test_read_round_trip(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 0\n1e-9 1.2\n2e-9 0\n")
    table = waves.read(path)
    assert list(table) == ["time", "v(a)"]
    assert table["v(a)"][1] == 1.2


@pytest.mark.parametrize("text", ["", "time v(a)\n0 0\n", "v(a) time\n0 0\n1 1\n", "time v(a)\n0 0\n1e-9 x\n", "time v(a)\n0 0\n1e-9\n"])
def test_read_refuses_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(waves.WaveError):
        waves.read(path)


def test_read_refuses_missing(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read(tmp_path / "absent.txt")


def test_frequency_refuses_flat():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(waves.WaveError):
        waves.frequency(t, np.zeros_like(t), 0.6)
