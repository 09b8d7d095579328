#!/usr/bin/env python3
# ----------------------------------------------------------------------
# outmux_measure.py  Narrowest output pulse and duty cycle of outmux
# ----------------------------------------------------------------------
"""Read outmux.txt written by outmux.sp and print the outmux figures."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

WAVE_FILE = "outmux.txt"

# PLL clock window for the duty cycle, inside the second clock selection
DUTY_START = 58e-9
DUTY_STOP = 64e-9


class MeasureError(Exception):
    """A waveform that cannot give the figures."""


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def min_pulse(t, v, level):
    """Width of the narrowest whole high pulse, and its start."""
    found = waves.pulses(t, v, level)
    if not found:
        raise MeasureError("no whole pulse at the output, so the select changes never passed a clock")
    start, width = min(found, key=lambda pulse: pulse[1])
    return width, start


def window_duty(t, v, level, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"no samples between {start:g} s and {stop:g} s for the duty cycle")
    return waves.duty(t[inside], v[inside], level)


def lor_stop(t, v, lor, level):
    """Time from the rise of lor to the output falling below level, or to the end of the run."""
    rises = waves.crossings(t, lor, level, "rise")
    if rises.size == 0:
        raise MeasureError("lor never rises, so the loss-of-reference case did not run")
    asserted = rises[0]
    falls = waves.crossings(t, v, level, "fall")
    falls = falls[falls >= asserted]
    if v[np.searchsorted(t, asserted)] < level:
        return 0.0
    if falls.size == 0:
        return t[-1] - asserted
    return falls[0] - asserted


def figures(vectors):
    missing = {"v(vdd)", "v(out)", "v(lor)"} - set(vectors)
    if missing:
        raise MeasureError(f"no vector {', '.join(sorted(missing))}")
    t = vectors["time"]
    out = vectors["v(out)"]
    level = float(np.median(vectors["v(vdd)"])) / 2

    width, _ = min_pulse(t, out, level)
    return {
        "min_pulse_ps": width * 1e12,
        "duty_pct": window_duty(t, out, level, DUTY_START, DUTY_STOP) * 100,
        "lor_stop_ns": lor_stop(t, out, vectors["v(lor)"], level) * 1e9,
    }


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv):
    return waves.post("outmux_measure", WAVE_FILE, figures, (MeasureError,), argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
