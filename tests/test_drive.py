# ----------------------------------------------------------------------
# test_drive.py  Tests of the tank impedance reading
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import drive  # noqa: E402


def parallel_tank(hz, ohm=400.0, henry=1e-9, farad=0.62e-12):
    admittance = 1 / ohm + 1 / (2j * np.pi * hz * henry) + 2j * np.pi * hz * farad
    return 1 / admittance


def test_peak_is_the_parallel_resistance():
    hz = np.linspace(4e9, 10e9, 601)
    z = parallel_tank(hz)
    assert drive.peak_ohm(hz, z.real, z.imag) == pytest.approx(400.0, rel=0.01)


def test_peak_at_the_sweep_end_fails():
    hz = np.linspace(4e9, 5e9, 101)
    z = parallel_tank(hz)
    with pytest.raises(drive.DriveError):
        drive.peak_ohm(hz, z.real, z.imag)


def test_sweep_file_is_read(tmp_path):
    path = tmp_path / "tank.txt"
    path.write_text("frequency zr zi\n4e9 10 5\n5e9 20 0\n6e9 10 -5\n")
    hz, real, imaginary = drive.read_sweep(path)
    assert list(hz) == [4e9, 5e9, 6e9]
    assert drive.peak_ohm(hz, real, imaginary) == pytest.approx(20.0)


def test_garbled_or_missing_sweep_fails(tmp_path):
    path = tmp_path / "tank.txt"
    path.write_text("frequency zr\n4e9 10\n5e9 x\n6e9 1\n")
    with pytest.raises(drive.DriveError):
        drive.read_sweep(path)
    with pytest.raises(drive.DriveError):
        drive.read_sweep(tmp_path / "absent.txt")
