#!/usr/bin/env python3
# ----------------------------------------------------------------------
# loop_design.py  Third-order loop filter sizing and margins
# ----------------------------------------------------------------------
"""Size the passive third-order loop filter and print the loop margins.

L(s) = Icp Kvco Z(s) exp(-s Td) / (N s), with Kvco in Hz/V.
"""

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

# ----------------------------------------------------------------------
# Loop plan
# ----------------------------------------------------------------------
ICP = 160e-6                # A, four units of 40 uA
KVCO = 430e6                # Hz/V, the middle lock point at typical
N = 16
TD = 1.25e-9 + 0.94e-9      # s, sampling delay plus mean interpolator delay
F_REF = 400e6               # Hz

F_CROSS = 2.8e6             # Hz, open-loop crossover target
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
# Phase step in the time domain
# ----------------------------------------------------------------------
def filter_matrix(r1, c1, c2, r3, c3):
    """d/dt of (v_zero, v_ctrl, v_tune, integral of v_tune), all about the lock point."""
    return np.array([
        [-1 / (r1 * c1), 1 / (r1 * c1), 0, 0],
        [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2), 0],
        [0, 1 / (r3 * c3), -1 / (r3 * c3), 0],
        [0, 0, 1, 0],
    ])


def phase_step(parts, start_error, cycles, icp=ICP, kvco=KVCO, n=N, td=TD, f_ref=F_REF):
    """Phase error at each reference edge after a start error, filter at its lock state.

    The error is the feedback edge less the reference edge. Each error
    sends a charge icp * error into vctrl td after its reference edge, and
    the feedback edge moves by the VCO frequency error integrated over the
    period, divided by n.
    """
    period = 1 / f_ref
    if not 0 <= td < period:
        raise ValueError(f"td must lie within one reference period, not {td!r}")
    c2 = parts[2]
    a = filter_matrix(*parts)
    before, after = expm(a * td), expm(a * (period - td))
    state = np.zeros(4)
    errors = np.empty(cycles)
    error = start_error
    for cycle in range(cycles):
        errors[cycle] = error
        state = before @ state
        state[1] += icp * error / c2
        state = after @ state
        error -= kvco / (n * f_ref) * state[3]
        state[3] = 0.0
    return errors


def settle_cycles(parts, start_error, within, **gains):
    """Reference cycles until the error stays within the bound for good."""
    cycles = 4000
    errors = phase_step(parts, start_error, cycles, **gains)
    outside = np.nonzero(np.abs(errors) > within)[0]
    if outside.size and outside[-1] >= cycles - 1:
        raise ValueError(f"the loop does not settle within {within} in {cycles} cycles")
    return int(outside[-1] + 1) if outside.size else 0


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
