# ----------------------------------------------------------------------
# divider_measure.py  Division check, I/Q phase and headroom margin
# ----------------------------------------------------------------------
"""Figures of the divider and iq benches, from ngspice wrdata files."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

PERIOD_TOLERANCE         = 0.1
MIN_SWING                = 0.1
QUADRATURE_TOLERANCE_DEG = 45.0


# ----------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------

def differential(wave, positive, negative):
    """v(positive) - v(negative) from a waves.read() table."""
    for name in (positive, negative):
        if name not in wave:
            raise waves.WaveError(f"no vector {name!r} in the waveform file")
    return wave[positive] - wave[negative]


def rising(t, v, start):
    edges = waves.crossings(t, v, 0.0, "rise")
    return edges[edges >= start]


# ----------------------------------------------------------------------
# Division
# ----------------------------------------------------------------------

def divides(t, clock, output, start, ratio=2):
    """True when every output period after start is ratio input periods and the swing is real."""
    clock_edges = rising(t, clock, start)
    output_edges = rising(t, output, start)
    if clock_edges.size < 2 * ratio + 1:
        raise waves.WaveError(f"only {clock_edges.size} clock edges after {start:g} s")
    if output_edges.size < 3:
        return False

    window = t >= start
    if np.ptp(output[window]) < 2 * MIN_SWING:
        return False

    expected = ratio * np.mean(np.diff(clock_edges))
    periods = np.diff(output_edges)
    if np.any(np.abs(periods - expected) > PERIOD_TOLERANCE * expected):
        return False

    # count check over the span both signals cover
    inside = output_edges[(output_edges >= clock_edges[0]) & (output_edges <= clock_edges[-1])]
    wanted = (clock_edges.size - 1) / ratio
    return abs(inside.size - wanted) <= 1


def chain_stages(wave, vdd):
    """(stage, clock, output, ratio) of every stage from the tank to fb."""
    def pair(name):
        return differential(wave, f"v({name}_p)", f"v({name}_n)")

    def logic(name):
        if f"v({name})" not in wave:
            raise waves.WaveError(f"no vector 'v({name})' in the waveform file")
        return wave[f"v({name})"] - vdd / 2

    tank = pair("tank")
    return [("div2q i", tank, pair("i"), 2),
            ("div2q q", tank, pair("q"), 2),
            ("cml_div2 to 1.6 GHz", pair("i"), pair("d4"), 2),
            ("cml_div2 to 800 MHz", pair("d4"), pair("d8"), 2),
            ("cml2cmos", pair("d8"), logic("d8"), 1),
            ("tspc_div2", logic("d8"), logic("fb"), 2)]


def first_failure(wave, start, vdd):
    """Name of the first stage of the chain that does not divide after start, or None."""
    t = wave["time"]
    for stage, clock, output, ratio in chain_stages(wave, vdd):
        if not divides(t, clock, output, start, ratio):
            return stage
    return None


def div2q_failure(wave, start):
    """First of div2q's I, Q and quadrature checks to fail after start, or None."""
    names = ("v(tank_p)", "v(tank_n)", "v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)")
    for name in names:
        if name in wave and not np.all(np.isfinite(wave[name])):
            raise waves.WaveError(f"vector {name!r} holds nan or inf")

    t = wave["time"]
    tank = differential(wave, "v(tank_p)", "v(tank_n)")
    i_signal = differential(wave, "v(i_p)", "v(i_n)")
    q_signal = differential(wave, "v(q_p)", "v(q_n)")

    if not divides(t, tank, i_signal, start):
        return "div2q i"
    if not divides(t, tank, q_signal, start):
        return "div2q q"
    if abs(iq_error_deg(t, i_signal, q_signal, start)) > QUADRATURE_TOLERANCE_DEG:
        return "div2q quadrature"
    return None


def tank_sides(wave, start):
    window = wave["time"] >= start
    differential(wave, "v(tank_p)", "v(tank_n)")
    return wave["v(tank_p)"][window], wave["v(tank_n)"][window]


def side_swing(wave, start):
    """Peak swing a side of the tank after start, the mean of both sides."""
    return float(np.mean([np.ptp(side) / 2 for side in tank_sides(wave, start)]))


def common_mode(wave, start):
    positive, negative = tank_sides(wave, start)
    return float(np.mean(positive + negative) / 2)


# ----------------------------------------------------------------------
# Quadrature
# ----------------------------------------------------------------------

def iq_error_deg(t, i_signal, q_signal, start):
    """Mean phase of Q behind I, less 90 degrees, from differential rising zero crossings."""
    i_edges = rising(t, i_signal, start)
    q_edges = rising(t, q_signal, start)
    if i_edges.size < 3 or q_edges.size < 2:
        raise waves.WaveError(f"too few I or Q edges after {start:g} s for a phase")

    period = np.mean(np.diff(i_edges))
    phases = []
    for edge in i_edges[:-1]:
        later = q_edges[q_edges > edge]
        if later.size == 0:
            break
        phases.append(360.0 * (later[0] - edge) / period)
    if not phases:
        raise waves.WaveError("no Q edge follows an I edge")
    return float(np.mean(phases)) - 90.0


# ----------------------------------------------------------------------
# Headroom
# ----------------------------------------------------------------------

def margin_mv(wave, devices, start, conducting=0.5):
    """Worst |Vds| - Vdsat in mV over devices, taken while each carries over half its peak
    current. An extracted device may have its drain and source swapped, so Vds and Ids are
    taken by magnitude."""
    t = wave["time"]
    window = t >= start
    worst = []
    for device in devices:
        names = [f"@n.{device}.nsg13_lv_nmos[{item}]" for item in ("vds", "vdss", "ids")]
        missing = [name for name in names if name not in wave]
        if missing:
            raise waves.WaveError(f"no vector {missing[0]!r} in the waveform file")
        vds, vdss, ids = (wave[name][window] for name in names)
        vds, ids = np.abs(vds), np.abs(ids)
        on = ids >= conducting * ids.max()
        worst.append(1000.0 * float(np.min(vds[on] - vdss[on])))
    return waves.worst(worst)
