#!/usr/bin/env python3
# ----------------------------------------------------------------------
# tspc_measure.py  Highest input frequency that tspc_div2 halves
# ----------------------------------------------------------------------
"""Read the sweep written by tspc.sp and print tspc.f_max_ghz."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

FILE_PATTERN = re.compile(r"^tspc_ghz_(\d+(?:\.\d+)?)$")
RATIO_TOLERANCE = 0.01
RAIL_FRACTION = 0.2


class MeasureError(Exception):
    """A sweep that cannot give the figure."""


# ----------------------------------------------------------------------
# One sweep point
# ----------------------------------------------------------------------

def divides(vectors, nominal_hz):
    """True when the output runs at exactly half the input over the second half of the run."""
    t = vectors["time"]
    supply = float(np.median(vectors["v(vdd)"]))
    start = t[-1] / 2
    level = supply / 2

    try:
        input_hz = waves.frequency(t, vectors["v(clk)"], level, start)
        output_hz = waves.frequency(t, vectors["v(fb)"], level, start)
    except waves.WaveError:
        return False
    if abs(input_hz / nominal_hz - 1) > RATIO_TOLERANCE:
        return False

    late = t >= start
    output = vectors["v(fb)"][late]
    full_swing = output.min() < RAIL_FRACTION * supply and output.max() > (1 - RAIL_FRACTION) * supply
    return full_swing and abs(2 * output_hz / input_hz - 1) <= RATIO_TOLERANCE


# ----------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------

def sweep_files(folder):
    """(GHz, path) of every sweep point in folder, lowest first."""
    points = []
    for path in Path(folder).iterdir():
        match = FILE_PATTERN.match(path.name)
        if match:
            points.append((float(match.group(1)), path))
    if not points:
        raise MeasureError(f"{folder}: no tspc_ghz_* waveform files")
    return sorted(points)


def f_max_ghz(results):
    """Highest frequency below which every swept point divides, or 0 when the lowest fails."""
    best = 0.0
    for ghz, ok in sorted(results):
        if not ok:
            break
        best = ghz
    return best


def figures(folder):
    results = []
    for ghz, path in sweep_files(folder):
        vectors = waves.read(path)
        missing = {"v(vdd)", "v(clk)", "v(fb)"} - set(vectors)
        if missing:
            raise MeasureError(f"{path}: no vector {', '.join(sorted(missing))}")
        results.append((ghz, divides(vectors, ghz * 1e9)))
    return {"f_max_ghz": f_max_ghz(results)}, results


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv):
    if len(argv) > 1:
        folder = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("tspc_measure: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        values, results = figures(folder)
    except (OSError, waves.WaveError, MeasureError) as error:
        print(f"tspc_measure: {error}", file=sys.stderr)
        return 1
    for ghz, ok in results:
        print(f"* {ghz:.2f} GHz {'divides' if ok else 'fails'}")
    for name, value in values.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
