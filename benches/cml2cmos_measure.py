#!/usr/bin/env python3
# ----------------------------------------------------------------------
# cml2cmos_measure.py  Duty cycle, I/Q phase and settling of cml2cmos
# ----------------------------------------------------------------------
"""Read cml2cmos.txt written by cml2cmos.sp and print the cml2cmos figures."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

WAVE_FILE = "cml2cmos.txt"

# final window, after the correction loop has settled
FINAL_START = 16e-9

# settled means every later cycle is within this many points of the final duty
SETTLE_POINTS = 1.0

# fewest whole cycles in the final window
MIN_CYCLES = 8


class MeasureError(Exception):
    """A waveform that cannot give the figures."""


# ----------------------------------------------------------------------
# Cycle by cycle
# ----------------------------------------------------------------------

def cycle_duty(t, v, level):
    """Start time and high fraction of every whole cycle, rising edge to rising edge."""
    rises = waves.crossings(t, v, level, "rise")
    falls = waves.crossings(t, v, level, "fall")
    starts, duties = [], []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            continue
        starts.append(begin)
        duties.append((inside[0] - begin) / (end - begin))
    return np.array(starts), np.array(duties)


def final_duty(t, v, level, name):
    starts, duties = cycle_duty(t, v, level)
    final = starts >= FINAL_START
    if np.count_nonzero(final) < MIN_CYCLES:
        raise MeasureError(f"{name} has {np.count_nonzero(final)} whole cycles after "
                           f"{FINAL_START * 1e9:g} ns, fewer than {MIN_CYCLES}, so it does not toggle")
    return waves.duty(t, v, level, FINAL_START)


def settle_time(t, v, level, supply_up, final):
    """Time from supply_up to the start of the first cycle after which every cycle is within
    SETTLE_POINTS of final, or to the end of the run if the last cycle is not."""
    starts, duties = cycle_duty(t, v, level)
    off = np.nonzero(np.abs(duties - final) * 100 > SETTLE_POINTS)[0]
    if off.size == 0:
        settled = starts[0]
    elif off[-1] + 1 >= starts.size:
        print("cml2cmos_measure: the duty cycle is still moving in the last cycle", file=sys.stderr)
        settled = t[-1]
    else:
        settled = starts[off[-1] + 1]
    return settled - supply_up


def iq_error(t, clock_i, clock_q, level):
    """Mean phase of Q behind I on rising edges, less 90 degrees."""
    rises_i = waves.crossings(t, clock_i, level, "rise")
    rises_q = waves.crossings(t, clock_q, level, "rise")
    rises_i = rises_i[rises_i >= FINAL_START]
    rises_q = rises_q[rises_q >= FINAL_START]
    if rises_i.size < MIN_CYCLES or rises_q.size < MIN_CYCLES:
        raise MeasureError("too few rising edges in the final window for the I/Q phase")
    period = (rises_i[-1] - rises_i[0]) / (rises_i.size - 1)
    after = rises_q[rises_q > rises_i[0]]
    lead = rises_i[np.searchsorted(rises_i, after) - 1]
    degrees = np.mean((after - lead) / period) * 360.0 - 90.0
    return (degrees + 180.0) % 360.0 - 180.0


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def figures(vectors):
    missing = {"v(vdd)", "v(clk_i)", "v(clk_q)"} - set(vectors)
    if missing:
        raise MeasureError(f"no vector {', '.join(sorted(missing))}")
    t = vectors["time"]
    supply = vectors["v(vdd)"]
    level = float(supply[-1]) / 2
    up = waves.crossings(t, supply, 0.9 * supply[-1], "rise")
    supply_up = up[0] if up.size else t[0]

    results = []
    settles = []
    for name in ("v(clk_i)", "v(clk_q)"):
        duty = final_duty(t, vectors[name], level, name)
        results.append(("duty_pct", duty * 100))
        settles.append(settle_time(t, vectors[name], level, supply_up, duty))

    results.append(("iq_error_deg", iq_error(t, vectors["v(clk_i)"], vectors["v(clk_q)"], level)))
    results.append(("settle_ns", waves.worst(settles, max) * 1e9))
    return results


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv):
    return waves.post("cml2cmos_measure", WAVE_FILE, figures, (MeasureError,), argv, digits=3)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
