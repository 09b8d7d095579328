#!/usr/bin/env python3
# ----------------------------------------------------------------------
# loop_design.py  Third-order loop filter sizing and margins
# ----------------------------------------------------------------------
"""Size the passive third-order loop filter and print the loop margins.

L(s) = Icp Kvco Z(s) exp(-s Td) / (N s), with Kvco in Hz/V.
"""

import numpy as np
from scipy.optimize import brentq

# ----------------------------------------------------------------------
# Loop plan
# ----------------------------------------------------------------------
ICP = 160e-6                # A, four units of 40 uA
KVCO = 380e6                # Hz/V at 6.4 GHz
N = 16
TD = 1.25e-9 + 0.94e-9      # s, sampling delay plus mean interpolator delay

F_CROSS = 2.7e6             # Hz, open-loop crossover target
ZERO_RATIO = 10.0           # crossover over zero
POLE2_RATIO = 20.0          # C2 pole over crossover
POLE3_RATIO = 40.0          # R3-C3 pole over crossover
C3 = 1.0e-12                # F, before the varactor load on vtune


# ----------------------------------------------------------------------
# Filter and loop
# ----------------------------------------------------------------------
def impedance(s, r1, c1, c2, r3, c3):
    """Pump current to vtune voltage."""
    z_zero = r1 + 1 / (s * c1)
    z_c2 = 1 / (s * c2)
    z_third = r3 + 1 / (s * c3)
    z_vctrl = 1 / (1 / z_zero + 1 / z_c2 + 1 / z_third)
    return z_vctrl / (1 + s * r3 * c3)


def open_loop(f, parts, icp=ICP, kvco=KVCO, n=N, td=TD):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp * kvco * impedance(s, *parts) * np.exp(-s * td) / (n * s)


def closed_loop(f, parts, **gains):
    """Reference phase to output phase, over N."""
    loop = open_loop(f, parts, **gains)
    return loop / (1 + loop)


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
def crossover(parts, **gains):
    return brentq(lambda f: abs(open_loop(f, parts, **gains)) - 1, 1e4, 1e9)


def phase_margin(parts, **gains):
    f = crossover(parts, **gains)
    return 180 + np.degrees(np.angle(open_loop(f, parts, **gains)))


def bandwidth_and_peaking(parts, **gains):
    f = np.logspace(4, 9, 20001)
    gain = np.abs(closed_loop(f, parts, **gains))
    peaking_db = 20 * np.log10(gain.max())
    above = np.nonzero(gain >= 1 / np.sqrt(2))[0]
    return f[above[-1]], peaking_db


def figures(parts, **gains):
    bandwidth, peaking = bandwidth_and_peaking(parts, **gains)
    return {
        "crossover_mhz": crossover(parts, **gains) / 1e6,
        "phase_margin_deg": phase_margin(parts, **gains),
        "bandwidth_mhz": bandwidth / 1e6,
        "peaking_db": peaking,
    }


# ----------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------
def design():
    """Place the zero and poles around the crossover and solve R1 for unit gain there."""
    w_cross = 2 * np.pi * F_CROSS
    r3 = 1 / (w_cross * POLE3_RATIO * C3)

    def parts_for(r1):
        c1 = ZERO_RATIO / (w_cross * r1)
        c2 = 1 / (w_cross * POLE2_RATIO * r1)
        return (r1, c1, c2, r3, C3)

    r1 = brentq(lambda r: abs(open_loop(F_CROSS, parts_for(r))) - 1, 100, 1e5)
    return parts_for(r1)


def describe(parts):
    r1, c1, c2, r3, c3 = parts
    total = c1 + c2 + c3
    return (f"R1 = {r1/1e3:.3f} kohm   C1 = {c1*1e12:.1f} pF   C2 = {c2*1e12:.2f} pF   "
            f"R3 = {r3/1e3:.3f} kohm   C3 = {c3*1e12:.2f} pF   total {total*1e12:.1f} pF")


def report(label, parts, **gains):
    values = figures(parts, **gains)
    print(f"{label:<22}" + "  ".join(f"{name} = {value:7.3f}" for name, value in values.items()))


def main():
    parts = design()
    print(describe(parts))

    report("nominal", parts)
    report("kvco x 0.7", parts, kvco=0.7 * KVCO)
    report("kvco x 1.4", parts, kvco=1.4 * KVCO)

    for scale in (0.9, 1.1):
        r1, c1, c2, r3, c3 = parts
        report(f"resistors x {scale}", (r1 * scale, c1, c2, r3 * scale, c3))
        report(f"capacitors x {scale}", (r1, c1 * scale, c2 * scale, r3, c3 * scale))

    spur_gain = abs(impedance(2j * np.pi * 400e6, *parts))
    print(f"|Z| at 400 MHz = {spur_gain:.2f} ohm")


if __name__ == "__main__":
    main()
