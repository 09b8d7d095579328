# ----------------------------------------------------------------------
# spur_measure.py  Reference spur from the pump output current
# ----------------------------------------------------------------------
"""Turn the locked pump current into the reference spur at the 3.2 GHz output."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import waves  # noqa: E402

F_REF = 400e6               # Hz
KVCO = 380e6                # Hz/V at 6.4 GHz
OUTPUT_DIVIDE = 2           # 6.4 GHz VCO to the 3.2 GHz outputs
CURRENT = "i(vsense)"


class MeasureError(Exception):
    """Waveforms or logs that cannot give the spur figure."""


# ----------------------------------------------------------------------
# Fourier component
# ----------------------------------------------------------------------

def harmonic(t, x, frequency, start, periods):
    """Peak amplitude and phase of x at frequency, over whole periods from start.

    The samples may be unevenly spaced, so the product is integrated by the
    trapezoid rule on the simulator's own time points.
    """
    t, x = np.asarray(t, float), np.asarray(x, float)
    stop = start + periods / frequency
    if periods < 1 or t.size < 2 or t[0] > start or t[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the record from {t[0]:.3e} to {t[-1]:.3e} s does not cover "
                           f"{periods} periods from {start:.3e} s")
    inside = (t > start) & (t < stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    xw = np.interp(tw, t, x)
    product = xw * np.exp(-2j * np.pi * frequency * tw)
    integral = np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(tw))
    return 2 * integral / (stop - start)


def mean(t, x, start, periods, frequency=F_REF):
    """Average of x over whole periods from start."""
    stop = start + periods / frequency
    inside = (t > start) & (t < stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    xw = np.interp(tw, t, x)
    return float(np.sum(0.5 * (xw[1:] + xw[:-1]) * np.diff(tw)) / (stop - start))


# ----------------------------------------------------------------------
# Spur
# ----------------------------------------------------------------------

def sideband_dbc(current, impedance, kvco=KVCO, frequency=F_REF, divide=OUTPUT_DIVIDE):
    """Narrow-band FM sideband at the divided output, in dBc.

    current is the peak ripple current at frequency (A) and impedance the
    filter transimpedance to vtune there (ohm).
    """
    if current < 0 or impedance < 0:
        raise MeasureError("current and impedance must be magnitudes")
    if current == 0 or impedance == 0:
        return -math.inf
    deviation = kvco * current * impedance
    beta = deviation / frequency
    return 20 * math.log10(beta / 2) - 20 * math.log10(divide)


def log_value(text, name):
    """A 'name = number' line of an ngspice log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise MeasureError(f"the log holds no '{name} = number' line")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasureError(f"'{name}' is not a number: {found[-1]!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"'{name}' is {value}")
    return value


def pin_offset(data, level, after):
    """First fb rise less first ref_buf rise after a time, at the detector pins."""
    edges = []
    for name in ("v(ref_buf)", "v(fb)"):
        if name not in data:
            raise MeasureError(f"the waveform holds no {name}")
        rises = waves.crossings(data["time"], data[name], level, "rise")
        rises = rises[rises > after]
        if rises.size == 0:
            raise MeasureError(f"{name} has no rising edge after {after:.3e} s")
        edges.append(rises[0])
    return float(edges[1] - edges[0])


def figures(data, impedance, start, periods):
    """Spur figures from the wrdata vectors and the filter impedance at F_REF."""
    if CURRENT not in data:
        raise MeasureError(f"the waveform holds no {CURRENT}")
    t, current = data["time"], data[CURRENT]
    ripple = abs(harmonic(t, current, F_REF, start, periods))
    return {
        "i400_ua": ripple * 1e6,
        "net_ua": mean(t, current, start, periods) * 1e6,
        "z400_ohm": impedance,
        "spur_dbc": sideband_dbc(ripple, impedance),
    }


def main(argv):
    if len(argv) != 5:
        print("usage: spur_measure.py WAVE_FILE LOG_FILE START_S PERIODS", file=sys.stderr)
        return 2
    wave_file, log_file, start, periods = argv[1], argv[2], float(argv[3]), int(argv[4])
    try:
        data = waves.read(wave_file)
        log = Path(log_file)
        if not log.is_file():
            raise MeasureError(f"{log}: no such log")
        impedance = log_value(log.read_text(errors="replace"), "z400_ohm")
        values = figures(data, impedance, start, periods)
    except (waves.WaveError, MeasureError) as error:
        print(f"spur measure failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
