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


# ----------------------------------------------------------------------
# div2q's stacked devices
# ----------------------------------------------------------------------

SCHEMATIC = """* div2q
.subckt div2q vdd vss nbias tank_p tank_n i_p i_n q_p q_n
XMB4  vbn    vbn    vss  vss  sg13_lv_nmos w=4u l=0.13u
XMT1  tm     vbn    vss  vss  sg13_lv_nmos w=220u l=0.13u ng=16
XM1   sm     ck_p   tm   vss  sg13_lv_nmos w=120u l=0.13u ng=8
XM2   hm     ck_n   tm   vss  sg13_lv_nmos w=120u l=0.13u ng=8
XM3   i_n    q_n    sm   vss  sg13_lv_nmos w=40u l=0.13u ng=4
XM4   i_p    q_p    sm   vss  sg13_lv_nmos w=40u l=0.13u ng=4
XM5   i_n    i_p    hm   vss  sg13_lv_nmos w=27u l=0.13u ng=4
XM6   i_p    i_n    hm   vss  sg13_lv_nmos w=27u l=0.13u ng=4
XMT2  ts     vbn    vss  vss  sg13_lv_nmos w=220u l=0.13u ng=16
XM7   ss     ck_n   ts   vss  sg13_lv_nmos w=120u l=0.13u ng=8
XM8   hs     ck_p   ts   vss  sg13_lv_nmos w=120u l=0.13u ng=8
XM9   q_n    i_p    ss   vss  sg13_lv_nmos w=40u l=0.13u ng=4
XM10  q_p    i_n    ss   vss  sg13_lv_nmos w=40u l=0.13u ng=4
XM11  q_n    q_p    hs   vss  sg13_lv_nmos w=27u l=0.13u ng=4
XM12  q_p    q_n    hs   vss  sg13_lv_nmos w=27u l=0.13u ng=4
XMB2  pd     pd     vdd  vdd  sg13_lv_pmos w=4u l=0.5u m=2
XMR   vr     vdd    vss  vss  sg13_lv_nmos w=1u l=1u
.ends div2q
.subckt other a b
XM1 sm ck_p vss vss sg13_lv_nmos w=1u l=0.13u
.ends other
"""

STACKED = ["xdiv2q.xmt1", "xdiv2q.xm1", "xdiv2q.xm2", "xdiv2q.xm3", "xdiv2q.xm4", "xdiv2q.xm5",
           "xdiv2q.xm6", "xdiv2q.xmt2", "xdiv2q.xm7", "xdiv2q.xm8", "xdiv2q.xm9", "xdiv2q.xm10",
           "xdiv2q.xm11", "xdiv2q.xm12"]


def test_stacked_devices_of_the_schematic():
    assert drive.stacked_devices(SCHEMATIC) == STACKED


def test_stacked_devices_of_an_extraction_with_swapped_ends():
    extracted = SCHEMATIC.replace("XM1   sm     ck_p   tm", "X0 tm ck_p sm") \
                         .replace("XM9   q_n    i_p    ss", "X17 ss i_p q_n") \
                         .replace("XMT2  ts     vbn    vss", "X21 vss vbn ts")
    found = drive.stacked_devices(extracted)
    assert {"xdiv2q.x0", "xdiv2q.x17", "xdiv2q.x21"} <= set(found)
    assert "xdiv2q.xmb4" not in found and "xdiv2q.xmr" not in found


def test_stacked_devices_missing_subcircuit_or_devices_fail():
    with pytest.raises(drive.DriveError):
        drive.stacked_devices(".subckt other a b\n.ends other\n")
    with pytest.raises(drive.DriveError):
        drive.stacked_devices(SCHEMATIC.replace("ck_p", "clk").replace("ck_n", "clkb"))
    with pytest.raises(drive.DriveError):
        drive.stacked_devices(SCHEMATIC.replace(" vbn ", " nbias "))


# ----------------------------------------------------------------------
# Held oscillator
# ----------------------------------------------------------------------

def test_oscillator_holds_the_calibrated_tail(monkeypatch):
    monkeypatch.setattr(drive, "CALIBRATED", {4: 0.4657})
    text = drive.oscillator_drive(4, 0.6, 1.2)
    assert ".ic v(nbias_vco)=0.46570" in text
    assert "vpark_set park 0 0" in text
    assert "xvco     vdd 0 nbias_vco" in text
    assert ".ic v(nbias_vco)=0.51000" in drive.oscillator_drive(4, 0.6, 1.2, hold=0.51)


def test_oscillator_without_calibration_fails(monkeypatch):
    monkeypatch.setattr(drive, "CALIBRATED", {4: 0.4657})
    with pytest.raises(drive.DriveError, match="band 5"):
        drive.oscillator_drive(5, 0.6, 1.2)
