#!/usr/bin/env python3
# ----------------------------------------------------------------------
# outmux_measure.py  Pulse, order, duty and stop figures of outmux
# ----------------------------------------------------------------------
"""Read outmux.txt written by outmux.sp and print the outmux figures."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

WAVE_FILE = "outmux.txt"
OUTPUTS   = ("v(out_i)", "v(out_q)")
INPUTS    = ("v(vdd)", "v(sel0)", "v(sel1)", "v(lor)", "v(ref)")

PERIOD    = 312.5e-12
WIDE      = 0.6e-9       # clock pulses are narrower, reference pulses wider
QUIET     = 0.5e-9       # a start or stop must be over this long before the next change
SETTLE    = 0.2e-9       # select bits moving within this time are one change
STOPPED   = 1.5e-9       # a reference with no edge for this long has stopped
DUTY_SKIP = 2 * PERIOD
DUTY_LEAST = 8

PLL, REF, STOP = "pll", "ref", "stop"


class MeasureError(Exception):
    """A waveform that cannot give the figures."""


# ----------------------------------------------------------------------
# Selected source
# ----------------------------------------------------------------------

def state(sel0, sel1, lor):
    if sel0 and not sel1:
        return PLL
    if sel1 and not sel0 and not lor:
        return REF
    return STOP


def changes(t, controls, level):
    """(time, before, after) of every change of the selected source."""
    moments = np.sort(np.concatenate([waves.crossings(t, v, level, edge)
                                      for v in controls for edge in ("rise", "fall")]))

    def at(moment):
        return state(*(np.interp(moment, t, v) > level for v in controls))

    found = []
    index = 0
    while index < moments.size:
        first = moments[index]
        while index < moments.size and moments[index] - first <= SETTLE:
            index += 1
        before, after = at(first - SETTLE / 10), at(min(first + SETTLE, t[-1]))
        if before != after:
            found.append((float(first), before, after))
    return found


def windows(t, events):
    """Each change with the time of the next one, or the end of the run."""
    ends = [event[0] for event in events[1:]] + [float(t[-1])]
    return [(begin, end, before, after) for (begin, before, after), end in zip(events, ends)]


# ----------------------------------------------------------------------
# Output pulses
# ----------------------------------------------------------------------

def split_pulses(t, v, level):
    """(clock pulses, reference pulses), each a list of (rise, fall)."""
    found = [(start, start + width) for start, width in waves.pulses(t, v, level)]
    return ([pulse for pulse in found if pulse[1] - pulse[0] < WIDE],
            [pulse for pulse in found if pulse[1] - pulse[0] >= WIDE])


def first_rise(pulses, begin, end):
    rises = [rise for rise, _ in pulses if begin < rise < end]
    return min(rises) if rises else None


def last_fall(pulses, begin, end):
    falls = [fall for _, fall in pulses if begin < fall < end]
    return max(falls) if falls else None


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def min_pulse(t, outputs, level):
    """Width of the narrowest whole high pulse at either output."""
    widths = [width for v in outputs for _, width in waves.pulses(t, v, level)]
    if not widths:
        raise MeasureError("no whole pulse at either output, so no select change passed a clock")
    return min(widths)


def clock_order(spans, clock):
    """Q's first edge after each clock start and last edge before each stop, less I's."""
    delays = []
    for begin, end, before, after in spans:
        if after == PLL:
            rises = [first_rise(pulses, begin, end - QUIET) for pulses in clock]
            if None in rises:
                name = "clk_i" if rises[0] is None else "clk_q"
                raise MeasureError(f"{name} did not start within {(end - QUIET - begin) * 1e9:.2f} ns "
                                   f"of the change at {begin * 1e9:.3f} ns")
            delays.append(rises[1] - rises[0])
        if before == PLL:
            falls = [last_fall(pulses, begin, end) for pulses in clock]
            for name, fall in zip(("clk_i", "clk_q"), falls):
                if fall is None or fall > end - QUIET:
                    raise MeasureError(f"{name} did not stop after the change at {begin * 1e9:.3f} ns")
            delays.append(falls[1] - falls[0])
    if not delays:
        raise MeasureError("no start or stop of the PLL clock in the run")
    return delays


def bypass_skew(spans, reference):
    """Largest difference between the outputs' first and last reference edges, either sign."""
    skews = []
    for begin, end, before, after in spans:
        if after == REF:
            rises = [first_rise(pulses, begin, end) for pulses in reference]
            if rises == [None, None]:
                raise MeasureError(f"the reference reached neither output after the change at "
                                   f"{begin * 1e9:.3f} ns")
            skews.append(abs(np.subtract(*[end if rise is None else rise for rise in rises])))
        if before == REF:
            # A reference that stopped low leaves no falling edge at either output.
            falls = [last_fall(pulses, begin, end) for pulses in reference]
            if falls != [None, None]:
                skews.append(abs(np.subtract(*[end if fall is None else fall for fall in falls])))
    if not skews:
        raise MeasureError("no start or stop of the reference in the run")
    return float(max(skews))


def clock_duty(t, outputs, spans, clock, level):
    """Duty cycle of each output over the longest steady clock selection."""
    best = None
    for begin, end, _, after in spans:
        if after != PLL:
            continue
        start = first_rise(clock[0], begin, end)
        if start is None:
            continue
        count = sum(1 for rise, _ in clock[0] if start + DUTY_SKIP <= rise <= end)
        if best is None or count > best[0]:
            best = (count, start + DUTY_SKIP, end)
    if best is None or best[0] < DUTY_LEAST:
        raise MeasureError(f"no clock selection of {DUTY_LEAST} steady periods for the duty cycle")
    _, start, stop = best
    inside = (t >= start) & (t <= stop)
    return [waves.duty(t[inside], v[inside], level) for v in outputs]


def lor_stop(t, outputs, lor, ref, level):
    """Longest time from lor rising on a stopped reference to the outputs staying low."""
    rises = waves.crossings(t, lor, level, "rise")
    falls = waves.crossings(t, lor, level, "fall")
    edges = np.concatenate([waves.crossings(t, ref, level, "rise"),
                            waves.crossings(t, ref, level, "fall")])
    times = []
    for rise in rises:
        if np.any((edges > rise - STOPPED) & (edges < rise)):
            continue
        later = falls[falls > rise]
        release = later[0] if later.size else t[-1]
        for v in outputs:
            if np.interp(release, t, v) > level:
                times.append(release - rise)
                continue
            drops = waves.crossings(t, v, level, "fall")
            drops = drops[(drops > rise) & (drops < release)]
            times.append(drops[-1] - rise if drops.size else 0.0)
    if not times:
        raise MeasureError("lor never rises on a stopped reference, so the stop cases did not run")
    return max(times)


def figures(vectors):
    missing = set(INPUTS + OUTPUTS) - set(vectors)
    if missing:
        raise MeasureError(f"no vector {', '.join(sorted(missing))}")
    t = vectors["time"]
    outputs = [vectors[name] for name in OUTPUTS]
    level = float(np.median(vectors["v(vdd)"])) / 2

    controls = [vectors["v(sel0)"], vectors["v(sel1)"], vectors["v(lor)"]]
    spans = windows(t, changes(t, controls, level))
    split = [split_pulses(t, v, level) for v in outputs]
    clock = [pulses[0] for pulses in split]
    reference = [pulses[1] for pulses in split]

    delays = clock_order(spans, clock)
    duty = clock_duty(t, outputs, spans, clock, level)
    return [
        ("min_pulse_ps", min_pulse(t, outputs, level) * 1e12),
        ("order_ps", min(delays) * 1e12),
        ("order_ps", max(delays) * 1e12),
        ("bypass_skew_ps", bypass_skew(spans, reference) * 1e12),
        ("duty_pct", duty[0] * 100),
        ("duty_pct", duty[1] * 100),
        ("lor_stop_ns", lor_stop(t, outputs, vectors["v(lor)"], vectors["v(ref)"], level) * 1e9),
    ]


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv):
    return waves.post("outmux_measure", WAVE_FILE, figures, (MeasureError,), argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
