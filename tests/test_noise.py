# ----------------------------------------------------------------------
# test_noise.py  Tests of the random jitter estimate
# ----------------------------------------------------------------------

import copy
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import noise  # noqa: E402

# ----------------------------------------------------------------------
# A quiet record and simple loops
# ----------------------------------------------------------------------
GRID = np.logspace(3, 11, 81)
ICP, KVCO, N = 160e-6, 400e6, 16


def quiet_record():
    """Every source silent: the base that each test fills one source into."""
    zeros = np.zeros_like(GRID).tolist()
    phases = np.linspace(0, 2 * np.pi, 24, endpoint=False).tolist()
    return {
        "temperature_k": 300.0,
        "pump": {"frequency": GRID.tolist(), "s_current": zeros, "s_current_bias": zeros,
                 "on_time_s": 250e-12},
        "vco": {"phase": phases, "gamma_rad_per_c": [0.0] * 24,
                "bias_phase": phases[::2], "s_id_a2_per_hz": [0.0] * 12,
                "frequency": GRID.tolist(), "s_nbias": zeros, "s_tail": zeros,
                "k_nbias_hz_per_v": 0.0, "k_tail_hz_per_a": 0.0},
        "paths": {name: {"frequency": GRID.tolist(), "s_tau": zeros, "rate_hz": rate, "shaping": shaping,
                         "row": row, "baseband": True}
                  for name, rate, shaping, row in [
                      ("reference", noise.F_REF, "low", "reference path"),
                      ("detector", noise.F_REF, "low", "pfd, interp, pump"),
                      ("interp", noise.F_REF, "low", "pfd, interp, pump"),
                      ("feedback", noise.F_REF, "low", "feedback dividers"),
                      ("output", noise.F_OUT, "none", "cml2cmos and outmux"),
                      ("div2q_output", noise.F_OUT, "high", "cml2cmos and outmux")]},
    }


def first_order_parts(f_pole):
    """Filter that is a plain resistor, so the loop is H = 1 / (1 + s / w) with w = Icp Kvco R / N."""
    r = 2 * np.pi * f_pole * N / (ICP * KVCO)
    return (r, 1.0, 1e-21, 1e-6, 1e-21)


def second_order_parts(f_natural, damping):
    """R1 and C1 alone: 1 - H = s^2 / (s^2 + 2 zeta wn s + wn^2)."""
    gain = ICP * KVCO / N
    w = 2 * np.pi * f_natural
    return (2 * damping * w / gain, gain / w ** 2, 1e-21, 1e-6, 1e-21)


def to_output_ps(variance):
    return math.sqrt(variance) * 1e12


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_white_reference_noise_through_first_order_loop():
    # Timing noise S0 at the reference, white below half the reference rate,
    # gives S0 f_p (atan(fh/fp) - atan(fl/fp)) of output variance.
    record = quiet_record()
    grid = np.logspace(3, np.log10(noise.F_REF / 2), 60)
    s0 = 1e-31
    record["paths"]["reference"].update(frequency=grid.tolist(), s_tau=[s0] * grid.size)
    f_pole = 2e6
    total, table = noise.jitter(record, first_order_parts(f_pole), ICP, KVCO, n=N, td=0.0)
    expected = s0 * f_pole * (math.atan(200e6 / f_pole) - math.atan(1e4 / f_pole))
    assert table["reference path"] == pytest.approx(to_output_ps(expected), rel=0.01)
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in table.values())), rel=1e-9)


def test_vco_noise_high_passed_by_type_two_loop():
    # S_phi = S0 / f^2 through |1 - H|^2 of a type-II loop integrates to
    # pi^2 S0 / (2 zeta wn) from zero to infinity.
    record = quiet_record()
    gamma, current = 3e12, 2e-22
    record["vco"]["gamma_rad_per_c"] = [gamma] * 24
    record["vco"]["s_id_a2_per_hz"] = [current] * 12
    f_natural, damping = 1e6, 0.7
    _, table = noise.jitter(record, second_order_parts(f_natural, damping), ICP, KVCO, n=N, td=0.0)
    s0 = gamma ** 2 * current / (2 * np.pi) ** 2
    phase_variance = np.pi ** 2 * s0 / (2 * damping * 2 * np.pi * f_natural)
    expected = math.sqrt(phase_variance / 4) / (2 * np.pi * noise.F_OUT) * 1e12
    assert table["vco"] == pytest.approx(expected, rel=0.03)


def test_unshaped_white_output_edge():
    # An output edge with white timing noise up to half its rate keeps S0 (fh - fl).
    record = quiet_record()
    grid = np.logspace(3, np.log10(noise.F_OUT / 2), 60)
    s0 = 1e-33
    record["paths"]["output"] = {"frequency": grid.tolist(), "s_tau": [s0] * grid.size,
                                 "rate_hz": noise.F_OUT, "shaping": "none",
                                 "row": "cml2cmos and outmux", "baseband": True}
    _, table = noise.jitter(record, first_order_parts(2e6), ICP, KVCO, n=N, td=0.0)
    assert table["cml2cmos and outmux"] == pytest.approx(to_output_ps(s0 * (200e6 - 1e4)), rel=1e-3)


def test_folded_edge_noise_keeps_the_edge_variance():
    # White timing noise up to 4 GHz seen once per 400 MHz edge: the whole
    # variance lands below 200 MHz, so the density there is 2 sigma^2 / rate.
    grid = np.logspace(3, np.log10(4e9), 200)
    s0 = 1e-33
    density = noise.sampled(np.array([1e6]), grid, np.full(grid.size, s0), 400e6)
    assert density[0] == pytest.approx(2 * s0 * (4e9 - 1e3) / 400e6, rel=0.01)


def test_edge_spectrum_of_white_current():
    # White current S on C over a window t: sigma_v^2 = S t / (2 C^2), sigma_t = sigma_v / slope.
    frequency = np.logspace(3, 13, 4000)
    current, capacitance, slope, window = 1e-23, 20e-15, 20e9, 30e-12
    s_tau = noise.edge_spectrum(frequency, np.full(frequency.size, current), capacitance, slope, window)
    variance = np.trapezoid(s_tau, frequency)
    expected = current * window / (2 * capacitance ** 2) / slope ** 2
    assert variance == pytest.approx(expected, rel=0.02)


def test_filter_resistor_noise_at_low_frequency():
    # Far below every pole R1 and C1 dominate: vtune sees 4kTR1 times (C1 / Ctotal)^2.
    parts = (5e3, 100e-12, 1e-12, 2e3, 1e-12)
    density = noise.resistor_density(np.array([100.0]), parts, 300.0)
    ratio = parts[1] / (parts[1] + parts[2] + parts[4])
    assert density[0] == pytest.approx(4 * noise.BOLTZMANN * 300 * 5e3 * ratio ** 2, rel=0.01)


# ----------------------------------------------------------------------
# Scaling
# ----------------------------------------------------------------------

@pytest.mark.parametrize("source, row", [("vco", "vco"), ("pump", "pfd, interp, pump"),
                                         ("nbias", "vco tail bias")])
def test_twice_the_source_gives_root_two(source, row):
    record = quiet_record()
    record["vco"]["k_nbias_hz_per_v"] = 4e8
    if source == "vco":
        record["vco"]["gamma_rad_per_c"] = [3e12] * 24
        key, where = "s_id_a2_per_hz", record["vco"]
        where[key] = [2e-22] * 12
    elif source == "pump":
        key, where = "s_current", record["pump"]
        where[key] = (1e-22 * (1 + 1e5 / GRID)).tolist()
    else:
        key, where = "s_nbias", record["vco"]
        where[key] = (1e-16 * (1 + 1e5 / GRID)).tolist()
    parts = second_order_parts(1e6, 0.7)
    _, single = noise.jitter(record, parts, ICP, KVCO, n=N)
    where[key] = (2 * np.asarray(where[key])).tolist()
    _, double = noise.jitter(record, parts, ICP, KVCO, n=N)
    assert double[row] == pytest.approx(math.sqrt(2) * single[row], rel=1e-6)
    assert single[row] > 0


def test_bias_decision_reads_a_fifth_of_the_total():
    table = {row: 0.0 for row in noise.ROWS}
    table.update({"vco": 0.9, "vco tail bias": 0.25, "pump bias": 0.15})
    total = math.sqrt(sum(value ** 2 for value in table.values()))
    assert noise.bias_decision(total, table) == ["vco tail bias"]
    table.update({"vco tail bias": 0.15, "pump bias": 0.25})
    assert noise.bias_decision(total, table) == ["pump bias"]


# ----------------------------------------------------------------------
# Impulse sensitivity from crossings
# ----------------------------------------------------------------------

def test_isf_sign_and_size_from_a_phase_step():
    # A kick that advances the phase by 2 mrad must read +2 mrad / q, and one that delays it, negative.
    f0, step = 6.4e9, 1 / (6.4e9 * 200)
    times = [2e-9 + k * 12.05 / f0 for k in range(6)]
    jumps = [2e-3, -2e-3, 1e-3, -1e-3, 3e-3, 0.5e-3]
    t = np.arange(0, times[-1] + 14 / f0, step)
    phase = sum(jump * (t >= centre) for jump, centre in zip(jumps, times))
    charge = 1e-15
    phases, gammas = noise.isf_from_wave(t, np.sin(2 * np.pi * f0 * t + phase), times, charge)
    assert gammas * charge == pytest.approx(np.array(jumps), abs=2e-5)
    assert np.all((phases >= 0) & (phases < 2 * np.pi))


def test_crossings_keep_their_direction():
    t = np.linspace(0.01, 1.01, 1001)
    v = np.sin(2 * np.pi * 2 * t)
    assert noise.crossings(t, v, 0.0, "rise") == pytest.approx([0.5, 1.0], abs=1e-3)
    assert noise.crossings(t, v, 0.0, "fall") == pytest.approx([0.25, 0.75], abs=1e-3)


# ----------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------

def broken(change):
    record = quiet_record()
    change(record)
    return record


@pytest.mark.parametrize("change", [
    lambda r: r.pop("vco"),
    lambda r: r["pump"].pop("on_time_s"),
    lambda r: r["vco"].__setitem__("gamma_rad_per_c", [float("nan")] * 24),
    lambda r: r["vco"].__setitem__("s_nbias", ["a"] * GRID.size),
    lambda r: r["vco"].__setitem__("phase", r["vco"]["phase"][:10]),
    lambda r: r["pump"].__setitem__("s_current", [-1.0] * GRID.size),
    lambda r: r["pump"].__setitem__("on_time_s", 5e-9),
    lambda r: r["paths"]["reference"].__setitem__("s_tau", [1.0] * 3),
    lambda r: r["paths"]["reference"].__setitem__("row", "somewhere"),
    lambda r: r.__setitem__("temperature_k", "hot"),
    lambda r: r.__setitem__("paths", {}),
    lambda r: r["paths"].pop("feedback"),
    lambda r: r.__setitem__("partial", "feedback dividers and output path not measured"),
])
def test_missing_or_garbled_record_raises(change):
    with pytest.raises(noise.NoiseError):
        noise.jitter(broken(change), second_order_parts(1e6, 0.7), ICP, KVCO)


def test_quiet_record_is_accepted():
    record = quiet_record()
    before = copy.deepcopy(record)
    total, table = noise.jitter(record, second_order_parts(1e6, 0.7), ICP, KVCO)
    assert record == before
    assert set(table) == set(noise.ROWS)
    assert total == pytest.approx(table["filter resistors"], rel=1e-9)


def test_unreadable_wrdata_file_raises(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("frequency onoise_spectrum\n1e3 x\n")
    with pytest.raises(noise.NoiseError):
        noise.read_columns(path)
    with pytest.raises(noise.NoiseError):
        noise.read_columns(tmp_path / "absent.txt")


def test_echoed_value_must_be_printed():
    assert noise.echoed("ycap = 1.5e-4\n", "ycap") == pytest.approx(1.5e-4)
    with pytest.raises(noise.NoiseError):
        noise.echoed("nothing here\n", "ycap")


# ----------------------------------------------------------------------
# Held VCO tail
# ----------------------------------------------------------------------
CORNER = type("Corner", (), {"vdd": 1.2, "header": "header.spice", "netlist": "cells.spice",
                             "name": "tt"})()


def element(text, name):
    found = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    return found[0]


def test_held_bias_uses_the_calibrated_ports_and_value():
    text = noise.oscillator(1.2, 4, hold=0.4712)
    assert element(text, "Xvbias")[1:] == ["vdd", "0", "nbias", "park", "tank_p", "tank_n",
                                           "nbias_vco", "vco_bias"]
    assert element(text, "Vpark")[1:] == ["park", "0", "0"]
    assert element(text, "Vhold")[1:5] == ["hold_set", "0", "dc", "0.471200"]
    assert element(text, "Lhold")[1:3] == ["hold_set", "nbias_vco"]
    assert element(text, ".option") == [".option", "noopiter"]
    assert element(text, "Xvco")[3] == "nbias_vco"


def test_held_bias_needs_its_value():
    with pytest.raises(noise.NoiseError):
        noise.oscillator(1.2, 4)


@pytest.mark.parametrize("band, inputs", [(6, ["{vdd}", "0", "0"]), (3, ["0", "0", "{vdd}"])])
def test_band_bits_follow_the_band(band, inputs):
    # A set bit drives its inverter's input low.
    text = noise.oscillator(1.2, band, bias_block=False)
    assert [element(text, f"Vband{bit}")[3] for bit in range(3)] == inputs


def captured_deck(monkeypatch, call):
    """The text of the first deck a function writes, without running it."""
    decks = []

    def keep(folder, name, text, outputs, noise=False):
        decks.append(text)
        raise noise_error

    noise_error = noise.NoiseError("not run")
    monkeypatch.setattr(noise, "run_deck", keep)
    monkeypatch.setattr(noise, "includes", lambda corner, folder: "* includes")
    with pytest.raises(noise.NoiseError):
        call()
    return decks[0]


def test_quiet_oscillator_keeps_tail_gate_and_nbias_apart(monkeypatch, tmp_path):
    deck = captured_deck(monkeypatch, lambda: noise.vco_isf(CORNER, tmp_path, 0.4561, 6, 0.4712))
    assert element(deck, "Vnbias")[1:] == ["nbias_vco", "0", "dc", "0.471200"]
    assert element(deck, "Vnbias_b")[1:] == ["nbias", "0", "dc", "0.456100"]


def test_pushing_steps_the_held_gate(monkeypatch, tmp_path):
    deck = captured_deck(monkeypatch, lambda: noise.vco_pushing(CORNER, tmp_path, 0.4561, 6, 0.4712))
    gate = deck.split("Vnbias   nbias_vco 0 pwl(")[1].split(")")[0].split()
    levels = [float(value) for value in gate[1::2]]
    assert levels[0] == pytest.approx(0.4712)
    assert max(levels) == pytest.approx(0.4712 + noise.PUSH_NBIAS)
    assert element(deck, "Vnbias_b")[1:] == ["nbias", "0", "dc", "0.456100"]


def test_chain_holds_the_tail_gate_and_nbias_apart(monkeypatch, tmp_path):
    deck = captured_deck(monkeypatch,
                         lambda: noise.dividers_and_outputs(CORNER, tmp_path, 0.4561, 6, 0.4712))
    assert element(deck, "Vnbias")[1:] == ["nbias_vco", "0", "dc", "0.471200"]
    assert element(deck, "Xvco")[3] == "nbias_vco"
    assert "{" not in deck.replace("{vdd}", "")


def test_calibrated_hold_reads_its_band(monkeypatch, tmp_path):
    asked = []

    def calibrate(bands, vtune, *args, **options):
        asked.append((bands, vtune, options.get("preset")))
        return [{"band": bands[0], "hold": 0.4712, "hz": 6.4e9}], None

    monkeypatch.setattr(noise.vco_measure, "calibrate", calibrate)
    assert noise.calibrated_hold(CORNER, tmp_path, 6) == pytest.approx(0.4712)
    assert asked == [([6], pytest.approx(0.6), True)]


@pytest.mark.parametrize("result", [
    [{"band": 5, "hold": 0.47}],
    [],
    [{"band": 6, "hold": 1.3}],
    [{"band": 6, "hold": 0.0}],
    noise.vco_measure.MeasureError("ngspice failed"),
])
def test_calibrated_hold_refuses_a_bad_run(monkeypatch, tmp_path, result):
    def calibrate(*args, **options):
        if isinstance(result, Exception):
            raise result
        return result, None

    monkeypatch.setattr(noise.vco_measure, "calibrate", calibrate)
    with pytest.raises(noise.NoiseError):
        noise.calibrated_hold(CORNER, tmp_path, 6)
