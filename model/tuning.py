# ----------------------------------------------------------------------
# tuning.py  VCO frequency against band and control voltage
# ----------------------------------------------------------------------
"""f(band, v) from one frequency a band at vpark and one measured curve.

The band nearest 6.4 GHz is swept over the control range; every other
band takes the same curve about vpark, scaled by (f_band / f_curve)^3
because a fixed varactor swing moves f in proportion to f^3 / C0 with
the tank capacitance C0 proportional to 1 / f^2.
"""

import numpy as np


def curve_offset(corner, vctrl):
    """Frequency of the measured band at vctrl less its frequency at vpark, Hz."""
    v = np.asarray(corner["curve_vctrl"], dtype=float)
    f = np.asarray(corner["curve_hz"], dtype=float)
    degree = min(3, v.size - 1)
    fit = np.polynomial.Polynomial.fit(v, f, degree)
    return fit(np.asarray(vctrl, dtype=float)) - fit(corner["vpark"])


def frequency(corner, band, vctrl):
    """VCO frequency in Hz of a band at a control voltage."""
    bands = corner["band_hz"]
    if not 0 <= band < len(bands):
        raise ValueError(f"band {band} outside 0 to {len(bands) - 1}")
    scale = (bands[band] / bands[corner["curve_band"]]) ** 3
    return bands[band] + scale * curve_offset(corner, vctrl)


def gain(corner, band, vctrl, step=1e-3):
    """Kvco in Hz/V of a band at a control voltage."""
    return (frequency(corner, band, vctrl + step) - frequency(corner, band, vctrl - step)) / (2 * step)


def control_for(corner, band, target, low=None, high=None):
    """Control voltage that gives the target frequency in a band, or None outside the range."""
    low = corner["clamp_low"] if low is None else low
    high = corner["clamp_high"] if high is None else high
    grid = np.linspace(low, high, 401)
    f = frequency(corner, band, grid)
    if not f.min() <= target <= f.max():
        return None
    return float(np.interp(target, f, grid))
