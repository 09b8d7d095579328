# ----------------------------------------------------------------------
# waves.py  Waveform reader and edge measurements for benches
# ----------------------------------------------------------------------
"""Read ngspice wrdata files and measure edges, frequency, duty and pulses."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class WaveError(Exception):
    """A waveform file or signal that cannot give the figure asked for."""


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def read(path):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames, keyed by name, with "time"."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: too few lines for a waveform")
    names = [name.lower() for name in lines[0]]
    if names[0] != "time":
        raise WaveError(f"{path}: the first column is {names[0]!r}, not time (set wr_singlescale and wr_vecnames)")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise WaveError(f"{path}: unreadable number ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise WaveError(f"{path}: rows do not all have {len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: holds nan or inf")
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name: table[:, index] for index, name in enumerate(names)}


# ----------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------

def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, by linear interpolation, in the given direction."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 2:
        raise WaveError("time and signal must be equal arrays of two points or more")
    if edge not in ("rise", "fall"):
        raise WaveError(f"edge must be rise or fall, not {edge!r}")
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def frequency(t, v, level, start=0.0):
    """Mean frequency in Hz from the rising edges after start."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= start]
    if edges.size < 2:
        raise WaveError(f"fewer than two rising edges after {start:g} s, so no frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(t, v, level, start=0.0):
    """High fraction over the whole periods between the first and last rising edge after start."""
    rises = crossings(t, v, level, "rise")
    rises = rises[rises >= start]
    if rises.size < 2:
        raise WaveError(f"fewer than two rising edges after {start:g} s, so no duty cycle")
    falls = crossings(t, v, level, "fall")
    high = 0.0
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise WaveError(f"period at {begin:g} s holds {inside.size} falling edges, not one")
        high += inside[0] - begin
    return high / (rises[-1] - rises[0])


def pulses(t, v, level):
    """(start, width) of every whole high pulse: a rising edge followed by a falling one."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    found = []
    for begin in rises:
        later = falls[falls > begin]
        if later.size:
            found.append((float(begin), float(later[0] - begin)))
    return found


def worst(values, key=min):
    """The worst of several figures, refusing an empty list or a nan."""
    values = list(values)
    if not values or any(math.isnan(value) for value in values):
        raise WaveError("no figure, or a nan among them, to pick the worst from")
    return key(values)


# ----------------------------------------------------------------------
# Post scripts
# ----------------------------------------------------------------------

def post(program, wave_file, figures, errors=(), argv=None, digits=2):
    """Read a bench's waveform file (argument, or wave_file in $SIGNOFF_DIR) and print its figures; exit status."""
    argv = sys.argv if argv is None else argv
    if len(argv) > 1:
        path = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / wave_file
    else:
        print(f"{program}: give the waveform file or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        results = figures(read(path))
    except (WaveError, *errors) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in (results.items() if isinstance(results, dict) else results):
        print(f"{name} = {value:.{digits}f}")
    return 0
