# ----------------------------------------------------------------------
# interp_measure.py  Interpolator tap widths, delays and spacing
# ----------------------------------------------------------------------
"""Turn the interp bench waveforms into width, spacing, skew and stage delay figures."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import waves  # noqa: E402

SIGNALS = ("up", "dn")
TAPS = 4
WAVE_FILE = "interp.txt"
LINE_PREFIX = "v(xdut.xup."
TOGETHER = 20e-12
STAGE_WINDOW = 1e-9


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


def updn_skew(t, vectors, level):
    """Worst UP less DN width change at any tap, over the pulse pairs that start together.

    A pulse that a tap swallowed has width 0, as in the width error.
    """
    ups = waves.pulses(t, vectors["v(up)"], level)
    dns = waves.pulses(t, vectors["v(dn)"], level)
    pairs = [(up, dn) for up in ups for dn in dns if abs(up[0] - dn[0]) < TOGETHER]
    if not pairs:
        raise MeasureError("UP and DN carry no pulses that start together, so no UP-to-DN skew")
    worst = 0.0
    for tap in range(TAPS):
        up_out = waves.pulses(t, vectors[f"v(up{tap})"], level)
        dn_out = waves.pulses(t, vectors[f"v(dn{tap})"], level)
        for up, dn in pairs:
            widths = []
            for source, output in ((up, up_out), (dn, dn_out)):
                found = match([source, (np.inf, 0.0)], output)[0]
                widths.append(0.0 if found is None else found[1])
            skew = (widths[0] - up[1]) - (widths[1] - dn[1])
            worst = max(worst, abs(skew))
    return worst


def first_edge(t, v, level, after):
    """Time of the first crossing of either direction after a given time, or inf without one."""
    edges = np.concatenate([waves.crossings(t, v, level, edge) for edge in ("rise", "fall")])
    edges = edges[edges > after]
    return float(np.min(edges)) if edges.size else np.inf


def line_order(t, vectors, level):
    """UP line nodes and UP taps in the order that the first UP pulse reaches them.

    The taps are nodes of the line as well, so they take their place between the inner nodes.
    """
    nodes = [name for name in vectors if name.startswith(LINE_PREFIX)]
    if not nodes:
        return []
    nodes += [f"v(up{tap})" for tap in range(TAPS)]
    starts = waves.crossings(t, vectors["v(up)"], level, "rise")
    if not starts.size:
        raise MeasureError("UP has no rising edge, so the line nodes cannot be put in order")
    return sorted(nodes, key=lambda name: first_edge(t, vectors[name], level, starts[0]))


def stage_max(t, vectors, level):
    """Slowest delay between neighbouring nodes of the UP line, or None without line nodes.

    Every stage inverts, so each crossing of a node is followed by the next node's crossing
    of either direction.
    """
    nodes = line_order(t, vectors, level)
    if not nodes:
        return None
    chain = ["v(up)"] + nodes
    worst = 0.0
    for early, late in zip(chain, chain[1:]):
        edges = np.sort(np.concatenate([waves.crossings(t, vectors[late], level, edge)
                                        for edge in ("rise", "fall")]))
        for edge in ("rise", "fall"):
            for start in waves.crossings(t, vectors[early], level, edge):
                after = edges[(edges > start) & (edges < start + STAGE_WINDOW)]
                if after.size:
                    worst = max(worst, after[0] - start)
    return worst


def figures(vectors):
    """Width error, tap spacing, mean tap delay, UP-to-DN skew and slowest stage, in ps."""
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
    level = half_swing(vectors["v(up)"])
    results = {
        "width_error_ps": max(errors) * 1e12,
        "tap_min_ps": min(gaps) * 1e12,
        "tap_max_ps": max(gaps) * 1e12,
        "mean_delay_ps": float(np.mean(delays)) * 1e12,
        "updn_skew_ps": updn_skew(t, vectors, level) * 1e12,
    }
    stage = stage_max(t, vectors, level)
    if stage is not None:
        results["stage_max_ps"] = stage * 1e12
    return results


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv):
    return waves.post("interp_measure", WAVE_FILE, figures, (MeasureError,), argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
