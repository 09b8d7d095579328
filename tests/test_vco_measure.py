# ----------------------------------------------------------------------
# test_vco_measure.py  Known answers for the VCO measurements
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vco_measure as vm  # noqa: E402


def tank(frequency, amplitude=0.4, stop=6e-9, steps_per_cycle=50, vdd=1.2):
    t = np.arange(0.0, stop, 1.0 / (frequency * steps_per_cycle))
    swing = amplitude * np.sin(2 * np.pi * frequency * t)
    return {"time": t, "v(tank_p)": vdd + swing, "v(tank_n)": vdd - swing}


def rows_of(band, points):
    return [{"band": band, "vtune": vtune, "hz": hz} for vtune, hz in points]


# ----------------------------------------------------------------------
# Frequency and swing
# ----------------------------------------------------------------------

def test_frequency_known():
    hz, swing = vm.oscillation(tank(6.4e9))
    assert hz == pytest.approx(6.4e9, rel=1e-4)
    assert swing == pytest.approx(0.8, rel=1e-2)


def test_frequency_not_doubled():
    hz, _ = vm.oscillation(tank(3.2e9))
    assert hz == pytest.approx(3.2e9, rel=1e-4)


def test_dead_tank_refused():
    with pytest.raises(vm.MeasureError, match="no oscillation"):
        vm.oscillation(tank(6.4e9, amplitude=0.01))


def test_missing_vector_refused():
    data = tank(6.4e9)
    del data["v(tank_n)"]
    with pytest.raises(vm.MeasureError, match="tank_n"):
        vm.oscillation(data)


# ----------------------------------------------------------------------
# Device stress
# ----------------------------------------------------------------------

def test_device_voltage_picks_worst_either_order():
    data = tank(6.4e9, amplitude=0.3)
    data["v(xvco.tail)"] = np.full_like(data["time"], 0.5)
    ports = {"tank_p": "tank_p", "tank_n": "tank_n", "vss": "0"}
    pair = ("xm1", ["tank_p", "tank_n", "tail", "vss"])     # drain to bulk reaches 1.5 V
    tail = ("xmt", ["tail", "tail", "vss", "vss"])          # 0.5 V
    for devices in ([pair, tail], [tail, pair]):
        volts, name = vm.device_voltage(data, devices, ports)
        assert volts == pytest.approx(1.5, abs=0.01)
        assert name == "xm1"


def test_device_voltage_needs_every_terminal():
    ports = {"tank_p": "tank_p", "vss": "0"}
    with pytest.raises(vm.MeasureError, match="xvco.gap"):
        vm.device_voltage(tank(6.4e9), [("xvap", ["vtune", "gap", "vtune", "vss"])],
                          {**ports, "vtune": "tank_p"})


def test_devices_parsed_from_netlist():
    text = """
.subckt other a b
XM9 a b a b sg13_lv_nmos w=1u l=0.13u
.ends other
.subckt vco vdd vss nbias tank_p tank_n vtune band0 band1 band2
XM1   tank_p tank_n tail vss  sg13_lv_nmos w=64u l=0.13u ng=32   ; comment
XCF   tank_p tank_n cap_cmim w=11u l=11u
XIB0  en0 band0 vdd vss sg13g2_inv_1
.ends vco
"""
    devices = vm.vco_devices(text)
    assert devices == [("xm1", ["tank_p", "tank_n", "tail", "vss"]),
                       ("xib0", ["en0", "band0", "vdd", "vss"])]


def test_no_vco_in_netlist_refused():
    with pytest.raises(vm.MeasureError):
        vm.vco_devices(".subckt pump a b\n.ends pump\n")


# ----------------------------------------------------------------------
# Band tables
# ----------------------------------------------------------------------

def test_overlap_known_both_orders():
    # widths 100 and 80 MHz sharing 50 MHz, then widths 100 and 100 sharing 40 MHz
    ranges = {0: (6.00e9, 6.10e9), 1: (6.05e9, 6.13e9), 2: (6.09e9, 6.19e9)}
    assert vm.overlap_pct(ranges) == pytest.approx(40.0)
    swapped = {0: (6.00e9, 6.10e9), 1: (6.06e9, 6.16e9), 2: (6.11e9, 6.19e9)}
    assert vm.overlap_pct(swapped) == pytest.approx(40.0)
    gap = {0: (6.00e9, 6.10e9), 1: (6.12e9, 6.22e9)}
    assert vm.overlap_pct(gap) == pytest.approx(-20.0)


def test_pair_overlaps_known():
    # 0/1 share 50 of the wider 100 MHz, 1/2 share 40 of the wider 100 MHz
    ranges = {0: (6.00e9, 6.10e9), 1: (6.05e9, 6.13e9), 2: (6.09e9, 6.19e9)}
    pairs = vm.pair_overlaps(ranges)
    assert [(lower, upper) for lower, upper, _, _ in pairs] == [(0, 1), (1, 2)]
    assert [shared for _, _, shared, _ in pairs] == pytest.approx([50e6, 40e6])
    assert [value for _, _, _, value in pairs] == pytest.approx([50.0, 40.0])
    with pytest.raises(vm.MeasureError, match="fewer than two"):
        vm.pair_overlaps({3: (6.0e9, 6.1e9)})
    with pytest.raises(vm.MeasureError, match="no width"):
        vm.pair_overlaps({0: (6.0e9, 6.0e9), 1: (6.0e9, 6.0e9)})


def test_band_ranges_inside_the_lock_range():
    # the points 50 mV beyond each flag are left out of the band's range
    low, high = vm.lock_range(1.14)
    assert (low, high) == pytest.approx((0.35, 0.79))
    assert vm.control_range(1.14) == pytest.approx((0.30, 0.84))
    rows = rows_of(0, [(0.30, 5.90e9), (0.35, 5.92e9), (0.79, 6.06e9), (0.84, 6.09e9)])
    rows += rows_of(1, [(0.35, 6.02e9), (0.79, 6.17e9)])
    ranges = vm.band_ranges(rows, low, high)
    assert ranges[0] == pytest.approx((5.92e9, 6.06e9))
    # 40 MHz shared of the wider 150 MHz, against 70 of 190 over 0.30 to 0.84 V
    assert vm.overlap_pct(ranges) == pytest.approx(100 * 40 / 150)
    wide = vm.band_ranges(rows, *vm.control_range(1.14))
    assert vm.overlap_pct(wide) == pytest.approx(100 * 70 / 190)


def test_kvco_and_vtune_for():
    rows = rows_of(4, [(0.3, 6.2e9), (0.6, 6.32e9), (0.9, 6.44e9)])
    assert vm.kvco(rows, 4, 0.6) == pytest.approx(400e6)
    assert vm.vtune_for(rows, 4, 6.35e9) == pytest.approx(0.675)
    with pytest.raises(vm.MeasureError, match="outside"):
        vm.vtune_for(rows, 4, 6.5e9)


def test_kvco_sign_kept():
    rows = rows_of(2, [(0.3, 6.44e9), (0.9, 6.2e9)])
    assert vm.kvco(rows, 2, 0.6) == pytest.approx(-400e6)


def test_nearest_band_either_order():
    low = rows_of(3, [(0.3, 6.20e9), (0.9, 6.36e9)])
    high = rows_of(4, [(0.3, 6.33e9), (0.9, 6.49e9)])
    assert vm.nearest_band(low + high, 6.4e9, 0.6) == 4
    assert vm.nearest_band(high + low, 6.4e9, 0.6) == 4


def test_table_round_trip(tmp_path):
    rows = rows_of(1, [(0.3, 6.1e9), (0.9, 6.3e9)])
    path = tmp_path / "vco_table.csv"
    vm.write_table(path, rows)
    back = vm.read_table(path)
    assert [row["hz"] for row in back] == pytest.approx([6.1e9, 6.3e9])


def test_table_missing_or_garbled(tmp_path):
    with pytest.raises(vm.MeasureError, match="no such table"):
        vm.read_table(tmp_path / "absent.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("band,vtune_v,freq_ghz\n1,0.3,fast\n")
    with pytest.raises(vm.MeasureError, match="unreadable"):
        vm.read_table(garbled)


def test_control_points():
    assert vm.base_points(1.2) == pytest.approx([0.3, 0.35, 0.6, 0.85, 0.9])
    assert vm.base_points(1.14) == pytest.approx([0.3, 0.32, 0.57, 0.82, 0.84])


# ----------------------------------------------------------------------
# Amplitude calibration
# ----------------------------------------------------------------------

def test_swing_deviation_known_both_orders():
    # 0.25 is 10.7% under 0.28, 0.30 is 7.1% over, so the low one is the worst
    for swings in ([0.25, 0.30, 0.28], [0.30, 0.28, 0.25]):
        assert vm.swing_deviation(swings, 0.28) == pytest.approx(-10.714, abs=1e-3)
    assert vm.swing_deviation([0.33, 0.27], 0.30) == pytest.approx(10.0)


def test_swing_deviation_refuses_nothing():
    with pytest.raises(vm.MeasureError, match="no swing"):
        vm.swing_deviation([], 0.28)
    with pytest.raises(vm.MeasureError, match="not positive"):
        vm.swing_deviation([0.28], 0.0)


def test_droop_rate_worst_with_sign():
    t = np.linspace(0.0, 2e-6, 201)
    up, down = 0.5 + 1e3 * t, 0.5 - 3e3 * t           # 1 and -3 mV/us
    assert vm.droop_rate({"time": t, "v(hold_a)": up, "v(hold_b)": down}) == pytest.approx(-3e3)
    assert vm.droop_rate({"time": t, "v(hold_a)": down, "v(hold_b)": up}) == pytest.approx(-3e3)
    with pytest.raises(vm.MeasureError, match="hold_b"):
        vm.droop_rate({"time": t, "v(hold_a)": up})


def test_window_figures_read_one_band():
    data = tank(6.4e9, amplitude=0.3, stop=20e-9)
    late = data["time"] >= 10e-9
    data["v(tank_p)"][late] = 1.2 + 0.5 * (data["v(tank_p)"][late] - 1.2)
    data["v(tank_n)"][late] = 1.2 + 0.5 * (data["v(tank_n)"][late] - 1.2)
    data["v(nbias_vco)"] = np.where(late, 0.45, 0.30)
    data["i(vsupply_vco)"] = np.full_like(data["time"], -2e-3)
    hz, swing, hold, power = vm.window_figures(data, 15e-9, 20e-9, 1.2)
    assert hz == pytest.approx(6.4e9, rel=1e-3)
    assert swing == pytest.approx(0.3, rel=1e-2)          # differential peak, 0.15 V a side
    assert hold == pytest.approx(0.45)
    assert power == pytest.approx(2.4e-3)
    del data["v(nbias_vco)"]
    with pytest.raises(vm.MeasureError, match="nbias_vco"):
        vm.window_figures(data, 15e-9, 20e-9, 1.2)


def test_band_schedule_windows_and_levels():
    pwls, ends = vm.band_schedule([7, 0], 1.2)
    assert ends == pytest.approx([vm.CAL_START, vm.CAL_START + vm.CAL_STEP])
    for pwl in pwls:
        levels = [float(word) for word in pwl.split()[1::2]]
        assert levels == pytest.approx([0.0, 0.0, 1.2, 1.2])   # set bits drive the inverter low
    with pytest.raises(vm.MeasureError, match="outside"):
        vm.band_schedule([8], 1.2)


def test_hold_of_map_and_number():
    assert vm.hold_of(0.42, 3) == pytest.approx(0.42)
    assert vm.hold_of({3: 0.41, 4: 0.43}, 4) == pytest.approx(0.43)
    with pytest.raises(vm.MeasureError, match="band 5"):
        vm.hold_of({3: 0.41}, 5)


BIAS_TEXT = """
.subckt vco_bias vdd vss nbias park tank_p tank_n nbias_vco
XMDP  vdd tank_p det vss sg13_lv_nmos w=8u l=0.13u ng=4
.ends vco_bias
.subckt vco vdd vss nbias tank_p tank_n vtune band0 band1 band2
XMT   tail nbias vss vss sg13_lv_nmos w=2u l=0.5u
.ends vco
"""


def test_decks_park_and_hold(tmp_path):
    groups = vm.stress_groups(BIAS_TEXT)
    assert [instance for instance, _, _ in groups] == ["xvco", "xvbias"]
    probes = vm.stress_probes(groups)
    assert "v(xvbias.det)" in probes and "v(nbias_vco)" in probes and "v(xvco.tail)" in probes

    held = tmp_path / "held.sp"
    vm.write_band_deck(held, 4, [0.6], 1.2, "h", "n", groups, "out", 0.4321)
    text = held.read_text()
    assert "vpark_set park 0 0" in text and ".ic v(nbias_vco)=0.43210" in text

    calibrating = tmp_path / "cal.sp"
    ends = vm.write_calibration_deck(calibrating, [4, 5], 0.6, 1.2, "h", "n", groups, "out.txt")
    text = calibrating.read_text()
    assert "vpark_set park 0 {vdd}" in text and ".ic v(nbias_vco)=0" in text
    assert "tran" in text and f"{ends[-1]:.4g} 0" in text


def test_stress_groups_need_the_bias_block():
    with pytest.raises(vm.MeasureError, match="vco_bias"):
        vm.stress_groups(BIAS_TEXT.split(".ends vco_bias")[1])


def test_kvco_spread_known_both_orders():
    # 383 is 18% under 467, 462 is 1% under, so the low end is the worst
    for slopes in ([462e6, 467e6, 383e6], [383e6, 467e6, 462e6]):
        assert vm.kvco_spread(slopes, 467e6) == pytest.approx(-17.987, abs=1e-3)
    assert vm.kvco_spread([400e6, 480e6], 400e6) == pytest.approx(20.0)
    with pytest.raises(vm.MeasureError, match="not positive"):
        vm.kvco_spread([400e6], -400e6)
    with pytest.raises(vm.MeasureError, match="no Kvco"):
        vm.kvco_spread([], 400e6)


# ----------------------------------------------------------------------
# Settled reads of a calibration chain
# ----------------------------------------------------------------------

def settling(tau, step=20e-3, stop=100e-9, final=0.5077):
    """A calibration record whose tail steps by step at 40 ns and settles with time constant tau."""
    data = tank(6.4e9, amplitude=0.25, stop=stop)
    t = data["time"]
    data["v(nbias_vco)"] = final + np.where(t < 40e-9, 0.0, step * np.exp(-(t - 40e-9) / tau))
    data["i(vsupply_vco)"] = np.full_like(t, -2e-3)
    return data


@pytest.mark.parametrize("step", [20e-3, -20e-3])
def test_settled_read_known(step):
    hold = vm.settled_hold(settling(4e-9, step), 5, 100e-9, 1.2)
    assert hold == pytest.approx(0.5077, abs=0.05e-3)


@pytest.mark.parametrize("step", [20e-3, -20e-3])
def test_read_that_still_moves_is_refused(step):
    # 9 ns at ss_hot: after 40 ns the tail still moves about 0.2 mV over 6 ns
    with pytest.raises(vm.MeasureError, match="still moves"):
        vm.settled_hold(settling(9e-9, step), 5, 80e-9, 1.2)


def test_chains_hold_neighbours(monkeypatch):
    given = []

    def calibrate(share, vtune, *arguments):
        given.append(list(share))
        return [{"band": band, "hold": 0.5 - 0.004 * band} for band in share], None

    monkeypatch.setattr(vm, "calibrate", calibrate)
    rows, _ = vm.calibrate_bands([7, 0, 3, 4, 1, 2, 6, 5], 0.6, ".", "h", "n", 1.2, chains=4)
    assert sorted(given) == [[0, 1], [2, 3], [4, 5], [6, 7]]
    assert sorted(rows) == list(range(8))


def test_only_the_last_visit_is_read(tmp_path, monkeypatch):
    # The first window of [7, 6, 7] has not settled and must not be read.
    ends = [vm.CAL_START, vm.CAL_START + vm.CAL_STEP, vm.CAL_START + 2 * vm.CAL_STEP]
    data = tank(6.4e9, amplitude=0.25, stop=ends[-1] + 1e-12)
    t = data["time"]
    data["v(nbias_vco)"] = np.where(t < ends[0], 0.3 + t * 1e6, 0.49)
    data["i(vsupply_vco)"] = np.full_like(t, -2e-3)
    monkeypatch.setattr(vm, "stress_groups", lambda text: [])
    monkeypatch.setattr(vm, "run_deck", lambda *arguments: None)
    monkeypatch.setattr(vm.waves, "read", lambda path: data)
    (tmp_path / "n.spice").write_text("")
    rows, _ = vm.calibrate([7, 6, 7], 0.6, tmp_path, "h", tmp_path / "n.spice", 1.2)
    assert [row["band"] for row in rows] == [6, 7]
    assert rows[1]["hold"] == pytest.approx(0.49)
