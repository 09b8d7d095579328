# ----------------------------------------------------------------------
# interp_measure.py  Interpolator tap widths, delays and spacing
# ----------------------------------------------------------------------
"""Turn the interp bench waveforms into width error and tap spacing figures."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import waves  # noqa: E402

SIGNALS = ("up", "dn")
TAPS = 4
WAVE_FILE = "interp.txt"


class MeasureError(Exception):
    """Waveforms that cannot give the interpolator figures."""


# ----------------------------------------------------------------------
# Pulse matching
# ----------------------------------------------------------------------

def half_swing(v):
    """Level halfway between the low and high rail of a logic waveform."""
    low, high = float(np.min(v)), float(np.max(v))
    if high - low < 0.1:
        raise MeasureError(f"input swings only {high - low:.3f} V, so it carries no pulse")
    return 0.5 * (low + high)


def match(source, output):
    """For each source pulse, the first output pulse that starts before the next source pulse.

    Both are lists of (start, width). A source pulse with no output pulse gets None.
    """
    matched = []
    for index, (start, _) in enumerate(source):
        end = source[index + 1][0] if index + 1 < len(source) else np.inf
        found = [pulse for pulse in output if start <= pulse[0] < end]
        matched.append(found[0] if found else None)
    return matched


def transfer(t, source, taps, level):
    """Rows (tap, input width, output width, delay) for every source pulse and tap.

    A pulse that a tap swallowed has output width 0 and delay None.
    """
    inputs = waves.pulses(t, source, level)
    if not inputs:
        raise MeasureError("the input carries no whole pulse")
    rows = []
    for tap, v in enumerate(taps):
        for (start, width), found in zip(inputs, match(inputs, waves.pulses(t, v, level))):
            if found is None:
                rows.append((tap, width, 0.0, None))
            else:
                rows.append((tap, width, found[1], found[0] - start))
    return rows


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def spacings(rows):
    """Delay from each tap to the next, for every pulse that both taps passed."""
    delays = {}
    for tap, _, _, delay in rows:
        delays.setdefault(tap, []).append(delay)
    found = []
    for tap in range(1, TAPS):
        for early, late in zip(delays.get(tap - 1, []), delays.get(tap, [])):
            if early is not None and late is not None:
                found.append(late - early)
    return found


def figures(vectors):
    """Width error, smallest and largest tap spacing and mean tap delay, in ps."""
    t = vectors["time"]
    errors, gaps, delays = [], [], []
    for signal in SIGNALS:
        names = [f"v({signal})"] + [f"v({signal}{tap})" for tap in range(TAPS)]
        missing = [name for name in names if name not in vectors]
        if missing:
            raise MeasureError(f"waveforms lack {', '.join(missing)}")
        source = vectors[names[0]]
        rows = transfer(t, source, [vectors[name] for name in names[1:]], half_swing(source))
        errors += [abs(output - width) for _, width, output, _ in rows]
        delays += [delay for _, _, _, delay in rows if delay is not None]
        gaps += spacings(rows)
    if not gaps:
        raise MeasureError("no pulse passed two neighbouring taps, so no tap spacing")
    return {
        "width_error_ps": max(errors) * 1e12,
        "tap_min_ps": min(gaps) * 1e12,
        "tap_max_ps": max(gaps) * 1e12,
        "mean_delay_ps": float(np.mean(delays)) * 1e12,
    }


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / WAVE_FILE
    else:
        print("interp_measure: give the waveform file or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        results = figures(waves.read(path))
    except (waves.WaveError, MeasureError) as error:
        print(f"interp_measure: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
