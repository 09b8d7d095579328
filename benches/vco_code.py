#!/usr/bin/env python3
# ----------------------------------------------------------------------
# vco_code.py  VCO amplitude code, swing comparator and tail drift bench
# ----------------------------------------------------------------------
import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import divider_measure  # noqa: E402
import drive  # noqa: E402
import vco_measure as vm  # noqa: E402
import vco_table  # noqa: E402
import waves  # noqa: E402

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------
BITS          = 6
TOP_CODE      = 2**BITS - 1
FLOOR_CODE    = 0
START_CODE    = 27
SWING_TARGET  = 0.275          # V a side, the swing at tt
NOMINAL_HZ    = 6.4e9

COARSE_CODES  = (0, 12, 24, 36, 48, 63)
FINE_BELOW    = 3              # codes below the predicted flip
FINE_ABOVE    = 3              # codes from it upward
CODE_RUN      = 20e-9          # each static code, from its operating point
CONFIRM_RUN   = 50e-9          # the two codes either side of the flip, read again
READ_WINDOW   = 4e-9           # end of each code run that is read
KICK          = "pwl(0 0 10p 6m 60p 6m 70p 0)"
STARTUP_RUN   = 40e-9
DRIFT_RUN     = 2e-6
DRIFT_FROM    = 0.5e-6
STEPS_A_CYCLE = 50
LANES         = 2
FLOOR_BAND    = 0
FLOOR_SETTLE  = 12e-9
FLOOR_COUNT   = 10e-9

CODE_PORTS = ("vdd", "vss", "nbias", "pbias", "tank_p", "tank_n") + tuple(f"amp{bit}" for bit in range(BITS)) + \
             ("swing_high", "nbias_vco")
CODE_NETS = dict(zip(CODE_PORTS, ("vdd", "0", "nbias", "pbias", "tank_p", "tank_n")
                     + tuple(f"amp{bit}" for bit in range(BITS)) + ("swing_high", "nbias_vco")))
VECTORS = ["v(tank_p)", "v(tank_n)", "i(vsupply_vco)", "v(nbias_vco)", "v(swing_high)",
           "v(xvtail.sense)", "v(xvtail.ref)"]


class CodeError(Exception):
    """A run or waveform that cannot give the figure asked for."""


def log(text):
    print(f"vco_code: {text}", file=sys.stderr)


# ----------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------

def code_bits(code):
    """amp[5:0] of a code, bit 0 first."""
    if not 0 <= int(code) <= TOP_CODE or int(code) != code:
        raise CodeError(f"code {code} is outside 0 to {TOP_CODE}")
    return [(int(code) >> bit) & 1 for bit in range(BITS)]


def peak_values(t, v, kind):
    """Interpolated local maxima (kind "max") or minima ("min") of a sampled wave."""
    v = np.asarray(v, float) if kind == "max" else -np.asarray(v, float)
    t = np.asarray(t, float)
    inner = np.nonzero((v[1:-1] > v[:-2]) & (v[1:-1] >= v[2:]))[0] + 1
    values = []
    for index in inner:
        a, b, c = v[index - 1], v[index], v[index + 1]
        bend = a - 2 * b + c
        values.append(b - 0.125 * (a - c) ** 2 / bend if bend < 0 else b)
    values = np.array(values)
    return values if kind == "max" else -values


def side_swing(data, start, stop):
    """Swing a side in V over [start, stop]: a quarter of the mean peak-to-peak of
    tank_p - tank_n, from the interpolated peaks of every cycle."""
    for name in ("time", "v(tank_p)", "v(tank_n)"):
        if name not in data:
            raise CodeError(f"waveform lacks {name}")
    t = data["time"]
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 20:
        raise CodeError(f"too few samples from {start:g} to {stop:g} s")
    diff = data["v(tank_p)"][window] - data["v(tank_n)"][window]
    highs, lows = peak_values(t[window], diff, "max"), peak_values(t[window], diff, "min")
    if highs.size < 3 or lows.size < 3:
        raise CodeError(f"fewer than three tank cycles from {start:g} to {stop:g} s")
    swing = 0.25 * (float(np.mean(highs)) - float(np.mean(lows)))
    if 2 * swing < vm.MIN_SWING:
        raise CodeError(f"tank swing {swing:.3f} V a side, so no oscillation")
    return swing


def comparator_state(data, start, stop, vdd):
    """swing_high over [start, stop]: (1 or 0 by its mean against vdd/2, marginal), where
    marginal is set when it spends a tenth of the window or more between 20% and 80% of vdd."""
    if "v(swing_high)" not in data:
        raise CodeError("waveform lacks v(swing_high)")
    t = data["time"]
    level = data["v(swing_high)"][(t >= start) & (t <= stop)]
    if level.size == 0:
        raise CodeError(f"no samples from {start:g} to {stop:g} s")
    between = np.count_nonzero((level > 0.2 * vdd) & (level < 0.8 * vdd))
    return int(np.mean(level) > vdd / 2), between >= 0.1 * level.size


def flip_code(states):
    """Lowest code that reads high, from {code: 0 or 1}. Every lower code must read low
    and every higher code high, and both must be seen."""
    codes = sorted(states)
    if not codes:
        raise CodeError("no code read")
    highs = [code for code in codes if states[code] == 1]
    if not highs:
        raise CodeError(f"no code from {codes[0]} to {codes[-1]} reads high")
    flip = highs[0]
    if flip == codes[0]:
        raise CodeError(f"the lowest code read, {flip}, already reads high")
    wrong = [code for code in codes if (code >= flip) != (states[code] == 1)]
    if wrong:
        raise CodeError(f"comparator not monotonic in the code at {wrong}")
    return flip


def largest_step_pct(swings):
    """Largest change of swing between adjacent codes of {code: swing}, in percent of the
    lower code's swing, with its sign, so that a fall between codes shows."""
    codes = sorted(swings)
    if len(codes) < 2:
        raise CodeError("fewer than two codes, so no step")
    steps = []
    for lower, upper in zip(codes[:-1], codes[1:]):
        if upper != lower + 1:
            raise CodeError(f"codes {lower} and {upper} are not adjacent")
        if swings[lower] <= 0:
            raise CodeError(f"no oscillation at code {lower}, so no step from it")
        steps.append(100.0 * (swings[upper] - swings[lower]) / swings[lower])
    return max(steps, key=abs)


def predicted_flip(readings, offset_mv=0.0):
    """Code at which sense - ref crosses the comparator's offset upward, by linear
    interpolation between the coarse codes either side, from {code: millivolts}."""
    codes = sorted(readings)
    for lower, upper in zip(codes[:-1], codes[1:]):
        below, above = readings[lower] - offset_mv, readings[upper] - offset_mv
        if below < 0 <= above:
            return lower + (upper - lower) * (-below) / (above - below)
    raise CodeError(f"sense - ref does not cross {offset_mv:.1f} mV upward between codes "
                    f"{codes[0]} and {codes[-1]}")


def fine_codes(predicted):
    """Codes read around a predicted flip, kept within the code range."""
    centre = int(np.ceil(predicted))
    low = max(0, centre - FINE_BELOW)
    high = min(TOP_CODE, centre + FINE_ABOVE - 1)
    return list(range(low, high + 1))


def drift_rate(data, start=DRIFT_FROM):
    """Slope of the tail gate after start, V/s, with its sign."""
    if "v(nbias_vco)" not in data:
        raise CodeError("waveform lacks v(nbias_vco)")
    t = data["time"]
    window = t >= start
    if np.count_nonzero(window) < 3:
        raise CodeError(f"no samples after {start:g} s")
    return float(np.polyfit(t[window], data["v(nbias_vco)"][window], 1)[0])


def table_band(key, path=None):
    """(preset band, record used) from the tuning table: the record of the point, else the
    record of the same process."""
    # The fingerprint is left unchecked: the presets follow vco_bias, which this bench
    # replaces, and only their band is taken.
    try:
        records = vco_table.load(path)["corners"]
    except vco_table.TableError as error:
        raise CodeError(str(error)) from None
    exact = [record for record in records if vco_table.same_point(record, key)]
    same = [record for record in records if record["process"] == key["process"]]
    chosen = (exact or same or [None])[0]
    if chosen is None:
        raise CodeError(f"no preset of process {key['process']} in the tuning table")
    return chosen["band"], chosen["corner"]


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

class Corner:
    def __init__(self, environ=os.environ):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                 "SIGNOFF_PROCESS", "SIGNOFF_TEMP")
        missing = [name for name in names if not environ.get(name)]
        if missing:
            raise CodeError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.directory = Path(environ["SIGNOFF_DIR"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.process = environ["SIGNOFF_PROCESS"]
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise CodeError(f"{path}: missing")
        self.directory.mkdir(parents=True, exist_ok=True)


def stress_groups(netlist_text):
    return [("xvco", vm.BENCH_NETS, vm.vco_devices(netlist_text, "vco")),
            ("xvtail", CODE_NETS, vm.vco_devices(netlist_text, "vco_tail"))]


def top(title, corner):
    """The vco bench's deck head, with the filter's output impedance from vpark."""
    lines = vm.bench_top(title, corner.header, corner.netlist)
    tune = lines.index("rtune     vtune_s vtune 2k")
    lines[tune - 1:tune + 1] = ["* vtune at vpark through the filter output impedance",
                                "rtune     vpark   vtune 2k"]
    return lines


def code_sources(code, vdd):
    """Code bits from kit inverters, as the logic drives them; each input a source."""
    lines = ["* amp[5:0] from kit inverters"]
    for bit, value in enumerate(code_bits(code)):
        lines += [f"vamp{bit} amp{bit}_b 0 {0.0 if value else vdd:g}",
                  f"xamp{bit} amp{bit} amp{bit}_b vdd 0 sg13g2_inv_1"]
    return lines + [""]


def oscillator(band, vdd):
    lines = vm.band_sources(["0" if value else "{vdd}" for value in vm.band_bits(band)])
    return lines + [
        "xvtail vdd 0 nbias pbias tank_p tank_n amp0 amp1 amp2 amp3 amp4 amp5 swing_high nbias_vco vco_tail",
        "xvco   vdd_vco 0 nbias_vco tank_p tank_n vtune band0 band1 band2 vco",
        "",
    ]


def code_deck(corner, band, codes, stem, run=CODE_RUN):
    """One band at vpark, one run a static code, each from its operating point with a kick."""
    step = 1.0 / (NOMINAL_HZ * 1.1 * STEPS_A_CYCLE)
    lines = top(f"kaiden-clock vco amplitude codes {' '.join(map(str, codes))}, band {band}", corner)
    lines += code_sources(codes[0], corner.vdd) + oscillator(band, corner.vdd)
    lines += ["* a charge kick of about 0.3 V starts the tank near its swing", f"ikick tank_n tank_p {KICK}", ""]
    runs = []
    for index, code in enumerate(codes):
        alters = [f"alter vamp{bit} dc = {0.0 if value else corner.vdd:g}"
                  for bit, value in enumerate(code_bits(code))]
        runs.append((alters, f"{stem}_{index}.txt", VECTORS))
    return "\n".join(lines + vm.control_lines(step, run, runs))


def startup_deck(corner, band, code, vectors, output):
    """The tank from rest at the code, started by small kicks. The DAC's gate line settles
    over about 0.5 us from power-up, before the tank can start, so the run begins from the
    operating point with the code applied."""
    step = 1.0 / (NOMINAL_HZ * 1.1 * STEPS_A_CYCLE)
    lines = top(f"kaiden-clock vco start-up at code {code}, band {band}", corner)
    lines += code_sources(code, corner.vdd) + oscillator(band, corner.vdd)
    lines += ["* small kicks every 2 ns stand in for the noise that starts the tank",
              f"ikick tank_n tank_p {vm.CAL_KICK}", ""]
    return "\n".join(lines + vm.control_lines(step, STARTUP_RUN, [([], output, vectors)]))


def chain_drive(band, code, vdd):
    """The VCO at the code in band at vpark, with one supply, for the divider chain's deck."""
    lines = ["xbias  vdd 0 nbias pbias vpark bias", "xcoil  tank_p tank_n vdd 0 coil"]
    lines += code_sources(code, vdd) + vm.band_sources(
        ["0" if value else "{vdd}" for value in vm.band_bits(band)])
    lines += [
        "xvtail vdd 0 nbias pbias tank_p tank_n amp0 amp1 amp2 amp3 amp4 amp5 swing_high nbias_vco vco_tail",
        "xvco   vdd 0 nbias_vco tank_p tank_n vtune band0 band1 band2 vco",
        "rtune  vpark vtune 2k",
        "ctune  vtune 0 4p",
        "* small kicks every 2 ns stand in for the noise that starts the tank",
        f"ikick  tank_n tank_p {vm.CAL_KICK}",
    ]
    return "\n".join(lines)


def floor_verdict(wave, start, stop, vdd):
    """(divides, swing a side, first failing stage) of a chain run read from start to stop."""
    try:
        failed = divider_measure.first_failure(wave, start, vdd)
    except waves.WaveError as error:
        raise CodeError(str(error)) from None

    # A free-running divider kicks a small copy of its own clock back into a tank that
    # does not oscillate, and the chain's count then passes, so the tank must swing.
    try:
        swing = side_swing(wave, start, stop)
    except CodeError as error:
        if "no oscillation" not in str(error) and "fewer than three" not in str(error):
            raise
        return False, 0.0, "tank, no oscillation"
    return failed is None, swing, failed


def floor_run(corner, code, band=FLOOR_BAND):
    """(divides, swing a side, first failing stage) of the chain to fb at the code."""
    stem = f"vco_code_floor{code}"
    text = drive.deck(corner, f"kaiden-clock vco floor code {code}, band {band}, chain to fb",
                      chain_drive(band, code, corner.vdd), FLOOR_SETTLE + FLOOR_COUNT, NOMINAL_HZ,
                      f"{stem}.dat", drive.CHAIN_VECTORS)
    try:
        wave = drive.run(corner, stem, text, f"{stem}.dat")
    except drive.DriveError as error:
        raise CodeError(str(error)) from None
    return floor_verdict(wave, FLOOR_SETTLE, FLOOR_SETTLE + FLOOR_COUNT, corner.vdd)


def floor_check(corner, codes):
    """Divider chain at each code in band 0: prints each run, whether the floor code divides
    when it was run, and the lowest code run above which every code run divides."""
    with ThreadPoolExecutor(max_workers=LANES) as pool:
        runs = {code: pool.submit(floor_run, corner, code) for code in codes}
        results = {code: run.result() for code, run in runs.items()}
    for code, (divides, swing, failed) in sorted(results.items()):
        state = "divides to fb" if divides else f"fails at {failed}"
        print(f"* code {code:2d} in band {FLOOR_BAND}: {swing:.4f} V a side, {state}")
    if FLOOR_CODE in results:
        print(f"floor_divides = {int(results[FLOOR_CODE][0])}")
    lowest = None
    for code in sorted(results, reverse=True):
        if not results[code][0]:
            break
        lowest = code
    if lowest is None:
        raise CodeError(f"no code run divides in band {FLOOR_BAND}")
    print(f"lowest_dividing_code = {lowest}")
    return 0


OFFSET_DECK = """kaiden-clock swing comparator offset at DC
.include {header}
.include {netlist}
vsupply  vdd 0 {{vdd}}
xbias    vdd 0 nbias pbias vpark bias
{sources}
vtank    tank 0 {{vdd}}
xvtail   vdd 0 nbias pbias tank tank amp0 amp1 amp2 amp3 amp4 amp5 swing_high nbias_vco vco_tail
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vtank {low:.4f} {high:.4f} 0.0005
wrdata {output} v(xvtail.sense) v(xvtail.ref) v(swing_high)
.endc
.end
"""


def dc_offset(data, vdd):
    """sense - ref in V at which swing_high rises as the DC tank level rises."""
    for name in ("v(xvtail.sense)", "v(xvtail.ref)", "v(swing_high)"):
        if name not in data:
            raise CodeError(f"sweep lacks {name}")
    difference = data["v(xvtail.sense)"] - data["v(xvtail.ref)"]
    rises = waves.crossings(np.arange(difference.size, dtype=float), data["v(swing_high)"], vdd / 2, "rise")
    if rises.size != 1:
        raise CodeError(f"swing_high rose {rises.size} times over the sweep, not once")
    return float(np.interp(rises[0], np.arange(difference.size, dtype=float), difference))


def comparator_offset(corner, code=0):
    """Input offset of the comparator (sense - ref where it flips), with the tank held at DC."""
    output = corner.directory / "vco_code_offset.txt"
    output.unlink(missing_ok=True)
    sources = "\n".join(code_sources(code, corner.vdd))
    run_deck(corner, "vco_code_offset", OFFSET_DECK.format(
        header=corner.header, netlist=corner.netlist, sources=sources, low=corner.vdd,
        high=corner.vdd + 0.3, output=output.name))
    return dc_offset(read_sweep(output), corner.vdd)


DRIFT_DECK = """kaiden-clock vco tail drift at code {code}
.include {header}
.include {netlist}
vsupply  vdd 0 {{vdd}}
xbias    vdd 0 nbias pbias vpark bias
{sources}
* tank at its common mode, so the tail gate sees only the DAC and the leakage
xvtail   vdd 0 nbias pbias vdd vdd amp0 amp1 amp2 amp3 amp4 amp5 swing_high nbias_vco vco_tail
xvco     vdd 0 nbias_vco vdd vdd vpark band0 band1 band2 vco
vband0   band0 0 0
vband1   band1 0 0
vband2   band2 0 {{vdd}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n {stop:.4g} 0 10n
wrdata {output} v(nbias_vco)
.endc
.end
"""


def run_deck(corner, stem, text):
    deck = corner.directory / f"{stem}.sp"
    deck.write_text(text)
    try:
        drive.ngspice(corner, deck, corner.directory / f"{stem}.log")
    except drive.DriveError as error:
        raise CodeError(str(error)) from None


def read_sweep(path):
    """Vectors of a wrdata file of a DC sweep, keyed by name, with the sweep first."""
    path = Path(path)
    if not path.is_file():
        raise CodeError(f"{path}: no such sweep file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise CodeError(f"{path}: too few lines for a sweep")
    names = [name.lower() for name in lines[0]]
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise CodeError(f"{path}: unreadable number ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise CodeError(f"{path}: ragged or not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def read(path):
    try:
        return waves.read(path)
    except waves.WaveError as error:
        raise CodeError(str(error)) from None


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def read_codes(corner, band, codes, stem, run=CODE_RUN):
    """{code: (swing a side, swing_high, sense - ref in mV, hz, tail A)} of static codes,
    split over LANES decks run at once."""
    shares = [codes[index::LANES] for index in range(LANES) if codes[index::LANES]]

    def lane(index, share):
        name = f"{stem}{index}"
        for old in corner.directory.glob(f"{name}_*.txt"):
            old.unlink()
        run_deck(corner, name, code_deck(corner, band, share, name, run))
        found = {}
        for position, code in enumerate(share):
            data = read(corner.directory / f"{name}_{position}.txt")
            start, stop = run - READ_WINDOW, run
            mask = (data["time"] >= start) & (data["time"] <= stop)
            part = {key: value[mask] for key, value in data.items()}
            try:
                hz = waves.frequency(part["time"], part["v(tank_p)"] - part["v(tank_n)"], 0.0)
            except waves.WaveError:
                hz = 0.0
            state, marginal = comparator_state(data, start, stop, corner.vdd)
            if marginal:
                log(f"code {code}: swing_high between rails for part of the read window")
            try:
                swing = side_swing(data, start, stop)
            except CodeError as error:
                if "no oscillation" not in str(error) and "fewer than three" not in str(error):
                    raise
                log(f"code {code}: {error}")
                swing = 0.0
            found[code] = (swing, state,
                           1e3 * float(np.mean(part["v(xvtail.sense)"] - part["v(xvtail.ref)"])), hz,
                           -float(np.mean(part["i(vsupply_vco)"])))
        return found

    with ThreadPoolExecutor(max_workers=len(shares)) as pool:
        lanes = [pool.submit(lane, index, share) for index, share in enumerate(shares)]
        results = {}
        for future in lanes:
            results.update(future.result())
    return results


def startup(corner, band, code):
    """Worst device voltage of vco and vco_tail from power-up at the code: (volts, device)."""
    groups = stress_groups(corner.netlist.read_text(errors="replace"))
    vectors = ["v(tank_p)", "v(tank_n)", "i(vsupply_vco)", "v(nbias_vco)"]
    vectors += [probe for probe in vm.stress_probes(groups) if probe not in vectors]
    output = corner.directory / "vco_code_start.txt"
    output.unlink(missing_ok=True)
    run_deck(corner, "vco_code_start", startup_deck(corner, band, code, vectors, output.name))
    data = read(output)
    swing = side_swing(data, STARTUP_RUN - READ_WINDOW, STARTUP_RUN)
    try:
        volts, device = vm.group_voltage(data, groups, mask=np.ones(data["time"].size, dtype=bool))
    except vm.MeasureError as error:
        raise CodeError(str(error)) from None
    return volts, device, swing


def drift(corner, code):
    output = corner.directory / "vco_code_drift.txt"
    output.unlink(missing_ok=True)
    sources = "\n".join(code_sources(code, corner.vdd))
    run_deck(corner, "vco_code_drift", DRIFT_DECK.format(
        code=code, header=corner.header, netlist=corner.netlist, sources=sources,
        stop=DRIFT_RUN, output=output.name))
    return drift_rate(read(output))


# ----------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Swing at each amplitude code around the comparator's flip.")
    parser.add_argument("--start-band", type=int, default=None,
                        help="band of the power-up run (default: the band read)")
    parser.add_argument("--floor", nargs="*", type=int, default=None, metavar="CODE",
                        help="run only the divider chain to fb in band 0 at these codes "
                             "(default: the floor code)")
    options = parser.parse_args(argv)

    began = time.monotonic()
    corner = Corner()
    if options.floor is not None:
        return floor_check(corner, options.floor or [FLOOR_CODE])
    try:
        key = vco_table.corner_key()
    except vco_table.TableError as error:
        raise CodeError(str(error)) from None
    band, record = table_band(key)
    log(f"band {band}, preset in the tuning table's {record} record")

    # comparator offset at DC, coarse codes, then the codes around the predicted flip
    comparator_mv = 1e3 * comparator_offset(corner)
    coarse = read_codes(corner, band, list(COARSE_CODES), "vco_code_coarse")
    for code, (swing, high, difference, hz, tail) in sorted(coarse.items()):
        log(f"coarse code {code:2d}: {swing:.4f} V a side, sense - ref {difference:+7.2f} mV, "
            f"swing_high {high}, {hz / 1e9:.4f} GHz, tail {tail * 1e3:.3f} mA")
    predicted = predicted_flip({code: values[2] for code, values in coarse.items()}, comparator_mv)
    codes = fine_codes(predicted)
    log(f"flip predicted near code {predicted:.1f}, reading codes {codes[0]} to {codes[-1]}")
    fine = read_codes(corner, band, codes, "vco_code_fine")

    # widen the window once on a side where it missed the flip
    states = {code: values[1] for code, values in fine.items()}
    extra = []
    if states[codes[0]] == 1 and codes[0] > 0:
        extra = list(range(max(0, codes[0] - FINE_BELOW - 1), codes[0]))
    elif states[codes[-1]] == 0 and codes[-1] < TOP_CODE:
        extra = list(range(codes[-1] + 1, min(TOP_CODE, codes[-1] + FINE_ABOVE) + 1))
    if extra:
        log(f"flip outside the window, reading codes {extra[0]} to {extra[-1]} as well")
        fine.update(read_codes(corner, band, extra, "vco_code_more"))

    # The comparator answers a small overdrive slowly, so the codes either side of the
    # flip are read again after a longer run, and their later answer is kept.
    flip = flip_code({code: values[1] for code, values in fine.items()})
    pair = [code for code in (flip - 1, flip) if code in fine]
    again = read_codes(corner, band, pair, "vco_code_confirm", CONFIRM_RUN)
    for code in pair:
        if again[code][1] != fine[code][1]:
            log(f"code {code} reads {again[code][1]} after {CONFIRM_RUN * 1e9:.0f} ns "
                f"against {fine[code][1]} after {CODE_RUN * 1e9:.0f} ns")
        fine[code] = fine[code][:1] + again[code][1:2] + fine[code][2:]
    flip = flip_code({code: values[1] for code, values in fine.items()})

    # start-up at the start code beside the held tail
    with ThreadPoolExecutor(max_workers=2) as pool:
        start_run = pool.submit(startup, corner, band if options.start_band is None else options.start_band,
                                START_CODE)
        rate = drift(corner, flip)
        start_v, start_device, start_swing = start_run.result()

    print("* code  swing_side_v  swing_high  sense_ref_mv  freq_ghz  tail_ma")
    for code, (swing, high, difference, hz, tail) in sorted(fine.items()):
        print(f"* {code:4d}  {swing:12.4f}  {high:10d}  {difference:12.2f}  {hz / 1e9:8.4f}  {tail * 1e3:7.3f}")
    swings = {code: values[0] for code, values in fine.items()}
    flip_swing = swings[flip]
    print(f"band = {band}")
    print(f"flip_code = {flip}")
    print(f"step_pct = {largest_step_pct(swings):.3f}")
    print(f"swing_side_v = {flip_swing:.4f}")
    print(f"swing_pct = {100.0 * (flip_swing - SWING_TARGET) / SWING_TARGET:.2f}")
    print(f"drift_mv_us = {rate * 1e3 / 1e6:.3e}")
    print(f"offset_mv = {comparator_mv:.2f}")
    print(f"* start code {START_CODE} from rest: worst device {start_device}, "
          f"{start_swing:.4f} V a side at {STARTUP_RUN * 1e9:.0f} ns")
    print(f"device_v = {start_v:.4f}")
    print(f"tail_ma = {fine[flip][4] * 1e3:.3f}")
    log(f"wall time {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CodeError as error:
        print(f"vco_code bench failed: {error}", file=sys.stderr)
        sys.exit(1)
