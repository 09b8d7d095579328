# ----------------------------------------------------------------------
# loop_measure.py  Phase error, edge count, charge and power figures
# ----------------------------------------------------------------------
"""Figures of the closed-loop benches, from edge lists and sampled waveforms.

A phase error is the feedback edge time less the reference edge time at
the detector inputs, so a positive error is a late feedback edge, which
the pump must answer with charge into vctrl.
"""

import numpy as np

import waves


class MeasureError(waves.WaveError):
    """Edges or waveforms that cannot give a loop figure."""


def _edges(values, name):
    edges = np.asarray(values, dtype=float)
    if edges.ndim != 1:
        raise MeasureError(f"{name} edges must be a flat list of times")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} edges hold nan or inf")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} edges are not in rising time order")
    return edges


# ----------------------------------------------------------------------
# Phase error
# ----------------------------------------------------------------------

def phase_errors(reference, feedback, period):
    """(reference times, errors): the nearest feedback edge less each reference edge.

    Reference edges with no feedback edge within half a period are dropped
    at the two ends of the record only. A gap in the middle is a slip and
    raises, because no phase error can be given for it.
    """
    reference = _edges(reference, "reference")
    feedback = _edges(feedback, "feedback")
    if period <= 0:
        raise MeasureError(f"period must be positive, not {period!r}")
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no reference or no feedback edges, so no phase error")

    index = np.clip(np.searchsorted(feedback, reference), 1, feedback.size - 1)
    if feedback.size == 1:
        nearest = np.zeros(reference.size, dtype=int)
    else:
        before, after = feedback[index - 1], feedback[index]
        nearest = np.where(reference - before <= after - reference, index - 1, index)
    errors = feedback[nearest] - reference
    paired = np.abs(errors) < period / 2

    if not paired.any():
        raise MeasureError("no feedback edge lies within half a period of any reference edge")
    first, last = np.nonzero(paired)[0][[0, -1]]
    if not paired[first:last + 1].all():
        raise MeasureError("a reference edge in mid-record has no feedback edge within half a period")
    return reference[first:last + 1], errors[first:last + 1]


def peak_error(errors, count):
    """Largest magnitude among the last count phase errors, sign kept."""
    errors = np.asarray(errors, dtype=float)
    if count < 1:
        raise MeasureError(f"count must be at least 1, not {count!r}")
    if errors.size < count:
        raise MeasureError(f"only {errors.size} phase errors, fewer than the {count} asked for")
    tail = errors[-count:]
    if not np.all(np.isfinite(tail)):
        raise MeasureError("phase errors hold nan or inf")
    return float(tail[np.argmax(np.abs(tail))])


# ----------------------------------------------------------------------
# Edge count
# ----------------------------------------------------------------------

def count_error(reference, feedback, start, stop):
    """Feedback edges less reference edges in the window start <= t < stop."""
    reference = _edges(reference, "reference")
    feedback = _edges(feedback, "feedback")
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    inside_reference = np.count_nonzero((reference >= start) & (reference < stop))
    inside_feedback = np.count_nonzero((feedback >= start) & (feedback < stop))
    if inside_reference == 0:
        raise MeasureError("no reference edge in the counting window")
    return int(inside_feedback - inside_reference)


# ----------------------------------------------------------------------
# Charge and power
# ----------------------------------------------------------------------

def _window(t, v, start, stop):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("time and signal must be equal arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds nan or inf")
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record {t[0]:g} to {t[-1]:g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return times, values


def charge(t, current, start, stop):
    """Integral of current over start to stop, in coulombs."""
    times, values = _window(t, current, start, stop)
    return float(np.trapezoid(values, times))


def correction_ratio(delivered, errors, pump_current):
    """Delivered charge over pump_current times the sum of the phase errors.

    One means the right amount of charge with the right sign, and a
    negative ratio means the pump answered the wrong way.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasureError("no usable phase errors for the correction ratio")
    if pump_current <= 0:
        raise MeasureError(f"pump current must be positive, not {pump_current!r}")
    expected = pump_current * errors.sum()
    if abs(expected) < 1e-18:
        raise MeasureError("the phase errors sum to nothing, so no charge is expected")
    return float(delivered / expected)


def average_power(t, supply_current, vdd, start, stop):
    """Mean power drawn from a supply of vdd volts; supply_current is positive when drawn."""
    times, values = _window(t, supply_current, start, stop)
    power = vdd * np.trapezoid(values, times) / (stop - start)
    if power <= 0:
        raise MeasureError(f"supply delivers {power:g} W; check the sign of the current")
    return float(power)


# ----------------------------------------------------------------------
# Quadrature
# ----------------------------------------------------------------------

def iq_error_deg(i_rises, q_rises):
    """Mean lag of Q behind I, in degrees, less 90."""
    i_rises = _edges(i_rises, "I")
    q_rises = _edges(q_rises, "Q")
    if i_rises.size < 2:
        raise MeasureError("fewer than two I edges, so no period")
    lags = []
    for begin, end in zip(i_rises[:-1], i_rises[1:]):
        inside = q_rises[(q_rises >= begin) & (q_rises < end)]
        if inside.size != 1:
            raise MeasureError(f"I period at {begin:g} s holds {inside.size} Q edges, not one")
        lags.append(360.0 * (inside[0] - begin) / (end - begin))
    return float(np.mean(lags) - 90.0)
