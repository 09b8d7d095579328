# ----------------------------------------------------------------------
# pll.py  Phase-domain model of the loop at its lock points
# ----------------------------------------------------------------------
"""Lock points the band search can leave, loop figures there, and the
cycle-by-cycle response to a phase step with the four interpolator taps.

A corner is a dict as written by the model fit (see model_corners.json):
band_hz, curve_band, curve_vctrl, curve_hz, vpark, icp, filter, delay_s,
tap_delays_s.
"""

import numpy as np
from scipy.linalg import expm

import loop_design
import tuning

F_REF = 400e6
PERIOD = 1 / F_REF
N = 16
TARGET = N * F_REF
COUNT = 1 / 256             # one reference count in 64 logic cycles
TRIM_COUNTS = 2             # count error of the final band that moves the pump trim


# ----------------------------------------------------------------------
# Band search and lock points
# ----------------------------------------------------------------------

def search_band(corner):
    """The band whose frequency at vpark lies nearest the target, as the search leaves it."""
    bands = np.asarray(corner["band_hz"], dtype=float)
    return int(np.argmin(np.abs(bands - TARGET)))


def residual_limits(corner, band):
    """Fractional offsets of the chosen band at vpark that the search can leave, below and above.

    The search keeps the band whose count lies nearest the target, so its
    frequency at vpark lies within half the step to each neighbour, and
    one count more.
    """
    bands = np.asarray(corner["band_hz"], dtype=float)
    below = bands[band] - bands[band - 1] if band > 0 else bands[band + 1] - bands[band]
    above = bands[band + 1] - bands[band] if band < bands.size - 1 else below
    return below / 2 / TARGET + COUNT, above / 2 / TARGET + COUNT


def lock_points(corner):
    """(label, band, vctrl, kvco) at the lowest, middle and highest lock point.

    The band may sit anywhere from half a step below the target to half a
    step above it at vpark, one count more each way, and the loop locks
    where the band's curve, shifted by that residual, reaches the target.
    The middle point is the corner's own lock point. Lock is never declared
    with a vwin flag raised, so no lock point lies beyond the flags.
    """
    band = search_band(corner)
    below, above = residual_limits(corner, band)
    at_park = tuning.frequency(corner, band, corner["vpark"])
    points = []
    for residual in (above, (at_park - TARGET) / TARGET, -below):
        vctrl = tuning.control_for(corner, band, at_park - residual * TARGET)
        if vctrl is None:
            raise ValueError(f"band {band} cannot lock {residual * 100:+.2f}% off the target "
                             "inside the clamps")
        vctrl = min(max(vctrl, corner["vwin_low"]), corner["vwin_high"])
        points.append((vctrl, residual))
    points.sort()
    return [(label, band, vctrl, tuning.gain(corner, band, vctrl), residual)
            for label, (vctrl, residual) in zip(("lowest", "middle", "highest"), points)]


def trim_for(residual):
    """Pump trim that the logic sets from the final band's count error.

    A band fast at vpark locks low on its curve, where Kvco is low, so the
    pump current rises, and a slow band's current falls.
    """
    error = round(residual / COUNT)
    if error >= TRIM_COUNTS:
        return "up"
    if error <= -TRIM_COUNTS:
        return "down"
    return "none"


def pump_current(corner, residual):
    """Pump current at the trim that the logic sets for this residual, A."""
    return corner["icp_trim"][trim_for(residual)]


VPARK_TOLERANCE = 0.02      # V, bias_vpark row
VWIN_TOLERANCE = 0.03       # V, vwin_low and vwin_high rows about 0.35 V


def control_budget(corner):
    """Control-voltage budget of the chosen band: (need below, need above, room below, room above).

    The need on each side is the lock point furthest from vpark that the
    search can leave, moved further by the drift over the temperature
    range, plus the tolerances of vpark and of the window flags. The room
    is the distance from vpark to the nominal window flag.
    """
    band = search_band(corner)
    below, above = residual_limits(corner, band)
    at_park = tuning.frequency(corner, band, corner["vpark"])
    drift = abs(corner["drift_hz"])
    needs = []
    for residual, sign in ((above + drift / TARGET, -1), (-below - drift / TARGET, 1)):
        vctrl = tuning.control_for(corner, band, at_park - residual * TARGET,
                                   low=0.0, high=corner["vdd"])
        reach = abs(vctrl - corner["vpark"]) if vctrl is not None else corner["vdd"]
        needs.append(reach + VPARK_TOLERANCE + VWIN_TOLERANCE)
    return (needs[0], needs[1], corner["vpark"] - corner["vwin_low"],
            corner["vwin_high"] - corner["vpark"])


def filter_parts(corner):
    part = corner["filter"]
    return (part["r1"], part["c1"], part["c2"], part["r3"], part["c3"])


def loop_figures(corner, kvco, icp=None):
    """Bandwidth, peaking and margin of the continuous-time loop at one gain."""
    return loop_design.figures(filter_parts(corner), icp=corner["icp"] if icp is None else icp,
                               kvco=kvco, n=N, td=corner["delay_s"])


# ----------------------------------------------------------------------
# Phase step with the interpolator taps
# ----------------------------------------------------------------------

def phase_step(corner, kvco, start_error, cycles):
    """Feedback less reference edge at each reference edge after a phase step.

    Each error sends a quarter of icp * error into vctrl at each tap's
    delay after its reference edge, which for the last taps may fall in a
    later period, and the feedback edge moves by the VCO frequency error
    integrated over the period, divided by N. The pump's net current at
    zero phase error (net_a, when given) adds its charge every period.
    """
    delays = np.asarray(corner["tap_delays_s"], dtype=float)
    if delays.size == 0 or delays.min() < 0 or delays.max() >= 3 * PERIOD:
        raise ValueError("tap delays must lie within three reference periods")
    late, within = np.divmod(delays, PERIOD)
    order = np.argsort(within)
    late, within = late[order].astype(int), within[order]
    parts = filter_parts(corner)
    matrix = loop_design.filter_matrix(*parts)
    marks = np.concatenate(([0.0], within, [PERIOD]))
    hops = [expm(matrix * span) for span in np.diff(marks)]
    share = corner["icp"] / delays.size / parts[2]
    offset = corner.get("net_a", 0.0) * PERIOD / parts[2]

    state = np.zeros(4)
    errors = np.zeros(cycles)
    error = start_error
    for cycle in range(cycles):
        errors[cycle] = error
        state[1] += offset
        for hop, behind in zip(hops, late):
            state = hop @ state
            if cycle - behind >= 0:
                state[1] += share * errors[cycle - behind]
        state = hops[-1] @ state
        error -= kvco / (N * F_REF) * state[3]
        state[3] = 0.0
    return errors


def model_error_pct(model, measured):
    """Largest gap between model and measured errors, in percent of the measured start."""
    model, measured = np.asarray(model, float), np.asarray(measured, float)
    if model.shape != measured.shape or measured.size == 0:
        raise ValueError("model and measured errors must be equal, non-empty lists")
    if measured[0] == 0:
        raise ValueError("the measured start error is zero")
    return float(np.max(np.abs(model - measured)) / abs(measured[0]) * 100)
