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

# code steps in a running tank, timed as ctrl_amplitude steps the code
# Flip codes of the vco_code runs by process, temperature and supply, each in the band
# that table_band gives there. At ff 105 C 1.14 V code 8 sits on the threshold and reads
# low once the tank has settled, so the running tank flips at 9 there.
FLIP_CODES    = {("tt", 27.0, 1.20): 27, ("ss", 105.0, 1.14): 54, ("ff", -40.0, 1.26): 10,
                 ("ss", -40.0, 1.14): 52, ("ff", 105.0, 1.14): 19, ("ss", 105.0, 1.26): 44}
AWAY_CODES    = 4              # a search run starts this many codes from the flip
CLOCK         = 10e-9          # logic clock period
SYNC_FLOPS    = 2              # swing_high's synchroniser
STEP_CYCLES   = 8              # clocks a step, as in ctrl_amplitude
READ_MARGIN   = 10e-9          # least time from the comparator's last flip to its sample
STEP_SETTLE   = 80e-9          # from the operating point to the first code edge
STEP_OBSERVE  = 200e-9         # after the edge of a single step
EDGE          = 50e-12         # code edge at the inverter inputs
SETTLE_SHARE  = 0.1            # of the step, for the settling times
FINAL_WINDOW  = 20e-9          # end of a run taken as the final value
SMOOTH_SPAN   = 4e-9           # moving mean on the analog nodes, about 26 tank cycles
STEP_LANES    = 3
STEP_VECTORS  = ["v(tank_p)", "v(tank_n)", "v(nbias_vco)", "v(swing_high)", "v(xvtail.sense)",
                 "v(xvtail.ref)"]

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


def peak_points(t, v, kind):
    """(times, values) of the interpolated local maxima (kind "max") or minima ("min")."""
    v = np.asarray(v, float) if kind == "max" else -np.asarray(v, float)
    t = np.asarray(t, float)
    inner = np.nonzero((v[1:-1] > v[:-2]) & (v[1:-1] >= v[2:]))[0] + 1
    times, values = [], []
    for index in inner:
        a, b, c = v[index - 1], v[index], v[index + 1]
        bend = a - 2 * b + c
        shift = 0.5 * (a - c) / bend if bend < 0 else 0.0
        times.append(t[index] + shift * 0.5 * (t[index + 1] - t[index - 1]))
        values.append(b - 0.125 * (a - c) ** 2 / bend if bend < 0 else b)
    values = np.array(values)
    return np.array(times), (values if kind == "max" else -values)


def peak_values(t, v, kind):
    """Interpolated local maxima (kind "max") or minima ("min") of a sampled wave."""
    return peak_points(t, v, kind)[1]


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


def known_flip(key):
    """Flip code of FLIP_CODES at the point of a corner key, or None."""
    return FLIP_CODES.get((key["process"], round(float(key["temp"]), 3), round(float(key["vdd"]), 3)))


def smooth(t, v, span=SMOOTH_SPAN):
    """(times, values) of v resampled evenly at its median time step and averaged over span,
    each mean placed at the middle of its span, so the ends lose half a span."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.size < 2 or t.shape != v.shape:
        raise CodeError("smoothing needs equal arrays of two points or more")
    step = float(np.median(np.diff(t)))
    even = np.arange(t[0], t[-1], step)
    values = np.interp(even, t, v)
    count = max(1, int(round(span / step)))
    if count > values.size:
        raise CodeError(f"a run of {t[-1] - t[0]:g} s is shorter than the span of {span:g} s")
    kernel = np.ones(count) / count
    return np.convolve(even, kernel, mode="valid"), np.convolve(values, kernel, mode="valid")


def swing_envelope(data, span=SMOOTH_SPAN):
    """(times, swing a side) cycle by cycle from the peaks of tank_p - tank_n, each a quarter
    of a peak less the trough around it, averaged over span."""
    for name in ("time", "v(tank_p)", "v(tank_n)"):
        if name not in data:
            raise CodeError(f"waveform lacks {name}")
    t = np.asarray(data["time"], float)
    diff = data["v(tank_p)"] - data["v(tank_n)"]
    high_t, high_v = peak_points(t, diff, "max")
    low_t, low_v = peak_points(t, diff, "min")
    if high_t.size < 8 or low_t.size < 8:
        raise CodeError("fewer than eight tank cycles, so no envelope")
    keep = (high_t >= low_t[0]) & (high_t <= low_t[-1])
    times = high_t[keep]
    swing = 0.25 * (high_v[keep] - np.interp(times, low_t, low_v))
    count = max(1, int(round(span / float(np.median(np.diff(times))))))
    kernel = np.ones(count) / count
    return np.convolve(times, kernel, mode="valid"), np.convolve(swing, kernel, mode="valid")


def settle_time(t, v, edge, share=SETTLE_SHARE, window=FINAL_WINDOW):
    """(seconds from edge until v stays within share of the step of its final value, step),
    where the step runs from the mean over window before the edge to the mean over the
    last window of the run. None in place of the seconds when v is still moving at the end:
    the window before the last must hold the final value to half the share."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    before = v[(t >= edge - window) & (t < edge)]
    final_from = t[-1] - window
    final = v[t >= final_from]
    previous = v[(t >= final_from - window) & (t < final_from)]
    if before.size < 3 or final.size < 3 or previous.size < 3 or final_from - window <= edge:
        raise CodeError(f"too few samples around the edge at {edge:g} s or at the end")
    level = float(np.mean(final))
    step = level - float(np.mean(before))
    if abs(float(np.mean(previous)) - level) > 0.5 * share * abs(step):
        return None, step
    outside = (t >= edge) & (np.abs(v - level) > share * abs(step))
    return (float(t[outside][-1]) - edge if np.any(outside) else 0.0), step


def last_crossing(t, v, level, start, stop):
    """Time of the last crossing of level by v, either way, within [start, stop], or None."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    span = (t >= start) & (t <= stop)
    if np.count_nonzero(span) < 2:
        raise CodeError(f"too few samples from {start:g} to {stop:g} s")
    times = np.concatenate([waves.crossings(t[span], v[span], level, "rise"),
                            waves.crossings(t[span], v[span], level, "fall")])
    return float(times.max()) if times.size else None


def threshold_time(t, v, level, edge, share=SETTLE_SHARE, window=FINAL_WINDOW):
    """Seconds from edge to the first crossing of level by v, or None when v does not end
    past level by share of its step, because the crossing of a level that v settles
    onto is lost in its ripple."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    before = v[(t >= edge - window) & (t < edge)]
    final = v[t >= t[-1] - window]
    if before.size < 3 or final.size < 3:
        raise CodeError(f"too few samples around the edge at {edge:g} s or at the end")
    start, end = float(np.mean(before)), float(np.mean(final))
    if (start - level) * (end - level) >= 0 or abs(end - level) < share * abs(end - start):
        return None
    after = t >= edge
    times = waves.crossings(t[after], v[after], level, "rise" if end > start else "fall")
    return float(times[0]) - edge if times.size else None


def search_schedule(flip, direction, cycles=STEP_CYCLES, start=STEP_SETTLE, clock=CLOCK):
    """[(edge, code), ...] of the logic's search from AWAY_CODES off the flip, the first code
    from the operating point and each next one cycles clocks after the last: down to the code
    below the flip, whose low read ends the search (the step back to the flip is not read),
    or up to the flip."""
    if direction == "down":
        codes = list(range(flip + AWAY_CODES, flip - 2, -1))
    elif direction == "up":
        codes = list(range(flip - AWAY_CODES, flip + 1))
    else:
        raise CodeError(f"direction {direction!r} is not down or up")
    for code in codes:
        code_bits(code)
    return [(0.0, codes[0])] + [(start + index * cycles * clock, code)
                                 for index, code in enumerate(codes[1:])]


def schedule_reads(t, level, schedule, flip, vdd, cycles=STEP_CYCLES, clock=CLOCK, flops=SYNC_FLOPS):
    """[(code, read, expected, margin)] for every code of a schedule [(edge, code), ...] after
    the first. The code flop changes the code on a clock edge, the logic acts on the read
    cycles clocks later, and the read is the synchroniser's second flop, so its first flop
    samples swing_high (cycles - flops) clocks after the code edge. expected is 1 from the
    flip code up. margin is the time from swing_high's last mid-rail crossing in the step
    (from its edge to the next code edge, or to the end of the run) to the sample, or from
    the edge when it does not cross; it is negative when swing_high still moves after the
    sample."""
    t, level = np.asarray(t, float), np.asarray(level, float)
    if len(schedule) < 2:
        raise CodeError("a schedule needs two codes or more")
    reads = []
    for index, (edge, code) in enumerate(schedule[1:], start=1):
        sample = edge + (cycles - flops) * clock
        end = schedule[index + 1][0] if index + 1 < len(schedule) else t[-1]
        if sample > t[-1]:
            raise CodeError(f"the run ends before the sample of code {code}")
        value = int(float(np.interp(sample, t, level)) > vdd / 2)
        crossing = last_crossing(t, level, vdd / 2, edge, end)
        reads.append((code, value, int(code >= flip), sample - (edge if crossing is None else crossing)))
    return reads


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


def schedule_sources(schedule, vdd, edge=EDGE):
    """amp[5:0] from kit inverters whose inputs follow a schedule [(time, code), ...]."""
    lines = ["* amp[5:0] from kit inverters, stepped as the logic steps them"]
    for bit in range(BITS):
        levels = [(when, 0.0 if code_bits(code)[bit] else vdd) for when, code in schedule]
        points = [(0.0, levels[0][1])]
        for when, level in levels[1:]:
            if level != points[-1][1]:
                points += [(when, points[-1][1]), (when + edge, level)]
        text = " ".join(f"{when:.6g} {level:g}" for when, level in points)
        lines += [f"vamp{bit} amp{bit}_b 0 {f'pwl({text})' if len(points) > 1 else f'{points[0][1]:g}'}",
                  f"xamp{bit} amp{bit} amp{bit}_b vdd 0 sg13g2_inv_1"]
    return lines + [""]


def step_deck(corner, band, schedule, stop, output):
    """One band at vpark, the codes of a schedule in a running tank, from the operating point
    of the first code with a kick."""
    step = 1.0 / (NOMINAL_HZ * 1.1 * STEPS_A_CYCLE)
    codes = " ".join(str(code) for _, code in schedule)
    lines = top(f"kaiden-clock vco amplitude code steps {codes}, band {band}", corner)
    lines += schedule_sources(schedule, corner.vdd) + oscillator(band, corner.vdd)
    lines += ["* a charge kick of about 0.3 V starts the tank near its swing", f"ikick tank_n tank_p {KICK}", ""]
    return "\n".join(lines + vm.control_lines(step, stop, [([], output, STEP_VECTORS)]))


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


def run_schedule(corner, band, schedule, stop, stem):
    output = corner.directory / f"{stem}.txt"
    output.unlink(missing_ok=True)
    run_deck(corner, stem, step_deck(corner, band, schedule, stop, output.name))
    data = read(output)
    missing = [name for name in STEP_VECTORS if name not in data]
    if missing:
        raise CodeError(f"{stem}: waveform lacks {', '.join(missing)}")
    return data


def single_step(corner, band, start, end, flip, offset, stem):
    """Figures of one code step in a running tank, in seconds from the code edge: swing_high's
    last mid-rail crossing (output), the first crossing of the comparator's offset by
    sense - ref (input, see threshold_time), and the settling of the tail gate, the swing and
    sense - ref with their steps. A settling time is None where the node still moves at the
    end of the run."""
    edge = STEP_SETTLE
    data = run_schedule(corner, band, [(0.0, start), (edge, end)], edge + STEP_OBSERVE, stem)
    t, vdd = data["time"], corner.vdd
    level = data["v(swing_high)"]
    before = int(float(np.mean(level[(t >= edge - FINAL_WINDOW) & (t < edge)])) > vdd / 2)
    after = int(float(np.mean(level[t >= t[-1] - FINAL_WINDOW])) > vdd / 2)
    output = last_crossing(t, level, vdd / 2, edge, t[-1])
    sense_t, sense = smooth(t, data["v(xvtail.sense)"] - data["v(xvtail.ref)"])
    found = {"start": start, "end": end, "reads": (before, after),
             "expected": (int(start >= flip), int(end >= flip)),
             "output_s": None if output is None else output - edge}
    found["input_s"] = threshold_time(sense_t, sense, offset, edge)
    found["tail_s"], found["tail_step"] = settle_time(*smooth(t, data["v(nbias_vco)"]), edge)
    found["swing_s"], found["swing_step"] = settle_time(*swing_envelope(data), edge)
    found["sense_s"], found["sense_step"] = settle_time(sense_t, sense, edge)
    return found


def search_run(corner, band, flip, direction, cycles, stem):
    schedule = search_schedule(flip, direction, cycles)
    stop = schedule[-1][0] + cycles * CLOCK + FINAL_WINDOW
    data = run_schedule(corner, band, schedule, stop, stem)
    return schedule_reads(data["time"], data["v(swing_high)"], schedule, flip, corner.vdd, cycles)


def nanoseconds(seconds, width=0):
    return f"{'-':>{width}s}" if seconds is None else f"{seconds * 1e9:{width}.1f}"


def step_check(corner, band, flip, part, cycles, lanes):
    """Single steps across the flip and the logic's search at cycles a step; prints the
    figures and returns 1 when a code reads wrong or a read has less than READ_MARGIN."""
    singles = {"flip_down": (flip, flip - 1), "flip_up": (flip - 1, flip)}
    for start, end in singles.values():
        code_bits(start), code_bits(end)
    faults = []
    offset = comparator_offset(corner) if part in ("all", "single") else None
    with ThreadPoolExecutor(max_workers=lanes) as pool:
        steps = {name: pool.submit(single_step, corner, band, start, end, flip, offset, f"vco_step_{name}")
                 for name, (start, end) in singles.items()} if part in ("all", "single") else {}
        searches = {direction: pool.submit(search_run, corner, band, flip, direction, cycles,
                                           f"vco_step_search_{direction}")
                    for direction in ("down", "up")} if part in ("all", "sequence") else {}

        if steps:
            print(f"* comparator offset {offset * 1e3:.2f} mV; times in ns from the code edge, "
                  f"settled to {100 * SETTLE_SHARE:.0f}% of the step")
            print("* step       codes  reads  output  input  tail  tail_mv  swing  swing_mv  sense  sense_mv")
        needed = []
        for name, future in steps.items():
            found = future.result()
            reads = found["reads"]
            print(f"* {name:9s}  {found['start']:2d}>{found['end']:2d}  {reads[0]}>{reads[1]}  "
                  f"{nanoseconds(found['output_s'], 6)}  {nanoseconds(found['input_s'], 5)}  "
                  f"{nanoseconds(found['tail_s'], 4)}  {found['tail_step'] * 1e3:7.3f}  "
                  f"{nanoseconds(found['swing_s'], 5)}  {found['swing_step'] * 1e3:8.3f}  "
                  f"{nanoseconds(found['sense_s'], 5)}  {found['sense_step'] * 1e3:8.3f}")
            if reads != found["expected"] or found["output_s"] is None:
                faults.append(f"{name} reads {reads[0]}>{reads[1]}, not "
                              f"{found['expected'][0]}>{found['expected'][1]}")
                continue
            needed.append(SYNC_FLOPS + int(np.ceil((found["output_s"] + READ_MARGIN) / CLOCK - 1e-9)))
            for figure in ("output", "input", "tail", "swing", "sense"):
                if found[f"{figure}_s"] is not None:
                    print(f"{name}_{figure}_ns = {found[f'{figure}_s'] * 1e9:.1f}")
                elif figure == "input":
                    log(f"{name}: sense - ref does not cross the comparator's offset by "
                        f"{100 * SETTLE_SHARE:.0f}% of its step, so no input time")
                else:
                    log(f"{name}: no {figure} time, still moving at the end of the run")
            if found["input_s"] is not None:
                print(f"{name}_comparator_ns = {(found['output_s'] - found['input_s']) * 1e9:.1f}")
        if needed:
            print(f"single_cycles = {max(needed)}")

        margins = []
        for direction, future in searches.items():
            reads = future.result()
            print(f"* search {direction} at {cycles} clocks a step, sampled {cycles - SYNC_FLOPS} "
                  f"clocks after each edge: code, read, expected, margin ns")
            for code, value, expected, margin in reads:
                print(f"*   {code:2d}  {value}  {expected}  {margin * 1e9:6.1f}")
                if value != expected:
                    faults.append(f"search {direction}: code {code} reads {value}, not {expected}")
                elif margin < READ_MARGIN:
                    faults.append(f"search {direction}: code {code} read {margin * 1e9:.1f} ns after "
                                  f"swing_high last flipped, under {READ_MARGIN * 1e9:.0f} ns")
            margins.append(min(read[3] for read in reads))
            print(f"search_{direction}_margin_ns = {margins[-1] * 1e9:.1f}")
        if margins:
            print(f"margin_ns = {min(margins) * 1e9:.1f}")
    for text in faults:
        log(text)
    print(f"faults = {len(faults)}")
    return 1 if faults else 0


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
    parser.add_argument("--step", nargs="?", const="all", choices=("all", "single", "sequence"),
                        help="run only code steps in a running tank about the flip: single steps "
                             "across it, the search at --cycles a step, or all (default)")
    parser.add_argument("--flip", type=int, default=None,
                        help="flip code for --step (default: the point's from FLIP_CODES)")
    parser.add_argument("--cycles", type=int, default=STEP_CYCLES,
                        help=f"clocks a step of the search for --step (default {STEP_CYCLES})")
    parser.add_argument("--lanes", type=int, default=STEP_LANES,
                        help=f"ngspice runs at once for --step (default {STEP_LANES})")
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
    if options.step is not None:
        flip = options.flip if options.flip is not None else known_flip(key)
        if flip is None:
            raise CodeError(f"no flip code known at {key['process']}, {key['temp']:g} C, "
                            f"{key['vdd']:g} V, so give --flip")
        if options.cycles <= SYNC_FLOPS or options.lanes < 1:
            raise CodeError(f"--cycles must exceed {SYNC_FLOPS} and --lanes be 1 or more")
        log(f"flip code {flip}, search at {options.cycles} clocks a step")
        status = step_check(corner, band, flip, options.step, options.cycles, options.lanes)
        log(f"wall time {time.monotonic() - began:.0f} s")
        return status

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
