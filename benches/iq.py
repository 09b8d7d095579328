#!/usr/bin/env python3
# ----------------------------------------------------------------------
# iq.py  I to Q phase at div2q and at the clock outputs
# ----------------------------------------------------------------------
"""Command bench, one run for each mismatch sample: the VCO at the band,
vtune and held tail of the nominal devices' 6.4 GHz point at the corner
drives div2q, whose outputs carry the first CML divider with its load and
the output converters, muxes and loads of the IP in PLL mode. Prints the
I/Q error at div2q, at the converter outputs and at clk_i and clk_q from
one transient, and the VCO's frequency in it."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import divider_measure as measure  # noqa: E402
import drive  # noqa: E402
import waves  # noqa: E402

HZ            = drive.TARGET_HZ
SETTLE        = 5e-9
COUNT         = 20 / 3.2e9
MIN_OUT_EDGES = 8

# The converters' duty loops ring for about 25 ns at ss_hot with div2q's
# drive, and the muxes turn a duty change into an I/Q change, so the
# outputs are measured over the last 8 ns, one period of that ringing.
OUT_SETTLE    = 24e-9
STOP          = 32e-9


STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
                "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

IQ_VECTORS = ["v(tank_p)", "v(tank_n)", "v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)",
              "v(clk_i_pll)", "v(clk_q_pll)", "v(clk_i)", "v(clk_q)"]

# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

# Q's dummy clock input, placed on q_p and q_n as at the top level when the
# netlist holds its block
Q_LOAD = "xqload   vdd 0 nbias q_p q_n cml_load"

OUTPUTS = """
{chain}
{q_load}
* Output converters and muxes in PLL mode. Their supply rises in 200 ps at
* zero while div2q and the bias are already up, so each duty loop starts
* from its supply-up state as in the cml2cmos bench and not from a DC
* solution with its integrator at a rail.
vddo     vddo 0 pwl(0 0 0.2n {vdd})
xconv_i  vddo 0 nbias i_p i_n clk_i_pll cml2cmos
xconv_q  vddo 0 nbias q_p q_n clk_q_pll cml2cmos
xmux_en  vddo 0 clk_i_pll clk_q_pll ref_buf sel0 sel1 lor en_q en_i_in en_q_in en_ref outmux_enable
xmux_i   vddo 0 clk_i_pll ref_buf en_i_in en_ref en_i clk_i outmux
xmux_q   vddo 0 clk_q_pll ref_buf en_q_in en_ref en_q clk_q outmux
xload_i  load_i clk_i vdd 0 sg13g2_buf_8
xload_q  load_q clk_q vdd 0 sg13g2_buf_8
cload_i  clk_i  0 50f
cload_q  clk_q  0 50f

* reference from the spine, selects and lor through kit buffers
vref_s   ref_s  0 pulse(0 {vdd} 0.3n 40p 40p 1.21n 2.5n)
xref     ref_d  ref_s vdd 0 sg13g2_buf_4
rref     ref_d  ref_buf 100
cref     ref_buf 0 100f
vsel0_s  sel0_s 0 {vdd}
vsel1_s  sel1_s 0 0
vlor_s   lor_s  0 0
xsel0    sel0   sel0_s vdd 0 sg13g2_buf_1
xsel1    sel1   sel1_s vdd 0 sg13g2_buf_1
xlor     lor    lor_s  vdd 0 sg13g2_buf_1

* output wires as in the top level
cwci     clk_i_pll 0 5f
cwcq     clk_q_pll 0 5f
cwref    ref_buf   0 20f
"""


def q_load(netlist):
    """Q's dummy load instance; the netlist must define cml_load, because without it
    Q would carry less than I and the I/Q figures would be wrong."""
    text = Path(netlist).read_text(errors="replace")
    if not re.search(r"^\s*\.subckt\s+cml_load\b", text, re.I | re.M):
        raise drive.DriveError(f"{netlist}: no cml_load subcircuit, so Q would lack its load")
    return Q_LOAD


def deck(corner, source, title, output):
    step = 1 / (drive.STEPS_A_CYCLE * HZ)
    return f"""{title}
.include {corner.header}
.include {corner.netlist}
* Kit cells the netlist lacks come from the kit library, whose repeated
* definitions ngspice ignores.
.include {STDCELLS}
vdd      vdd 0 {{vdd}}
{source}
{OUTPUTS.format(chain=drive.CHAIN, q_load=q_load(corner.netlist), vdd="{vdd}")}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4g} {STOP:.4g} 0 {step:.4g}
wrdata {output} {' '.join(IQ_VECTORS)}
.endc
.end
"""


# ----------------------------------------------------------------------
# VCO tuning
# ----------------------------------------------------------------------

def vco_hz(wave):
    """The tank's frequency from SETTLE to the end of the run."""
    tank = measure.differential(wave, "v(tank_p)", "v(tank_n)")
    return waves.frequency(wave["time"], tank, 0.0, SETTLE)


# ----------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------

def window(wave, start, stop):
    """The rows of a waves.read() table from start to stop."""
    t = wave["time"]
    keep = (t >= start) & (t <= stop)
    return {name: values[keep] for name, values in wave.items()}


def div2q_error(wave):
    """div2q's I/Q error from SETTLE over COUNT, ahead of the outputs' window."""
    part = window(wave, 0.0, SETTLE + COUNT)
    t = part["time"]
    tank = measure.differential(part, "v(tank_p)", "v(tank_n)")
    i_signal = measure.differential(part, "v(i_p)", "v(i_n)")
    q_signal = measure.differential(part, "v(q_p)", "v(q_n)")
    if not all(measure.divides(t, tank, signal, SETTLE) for signal in (i_signal, q_signal)):
        raise drive.DriveError("div2q does not divide the VCO")
    return measure.iq_error_deg(t, i_signal, q_signal, SETTLE)


def output_error(wave, vdd, names=("clk_i", "clk_q")):
    """Phase of the second clock behind the first less 90 degrees, from rising edges at half
    the supply."""
    vectors = [f"v({name})" for name in names]
    for vector in vectors:
        if vector not in wave:
            raise waves.WaveError(f"no vector {vector!r} in the waveform file")
    t = wave["time"]
    clock_i = wave[vectors[0]] - vdd / 2
    clock_q = wave[vectors[1]] - vdd / 2
    for name, clock in zip(names, (clock_i, clock_q)):
        edges = measure.rising(t, clock, OUT_SETTLE)
        if edges.size < MIN_OUT_EDGES:
            raise drive.DriveError(f"{name} has {edges.size} rising edges after "
                                   f"{OUT_SETTLE * 1e9:g} ns, fewer than {MIN_OUT_EDGES}")
        if not np.all(np.abs(np.diff(edges) * HZ / 2 - 1) < 0.1):
            raise drive.DriveError(f"{name} does not run at {HZ / 2e9:g} GHz after "
                                   f"{OUT_SETTLE * 1e9:g} ns")
    return measure.iq_error_deg(t, clock_i, clock_q, OUT_SETTLE)


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def main():
    try:
        corner = drive.Corner()
        band, vtune, hold, record, source = drive.nominal_tuning(corner)

        text = deck(corner, drive.oscillator_drive(band, vtune, corner.vdd, hold),
                    f"iq bench, VCO band {band} at {vtune:.4f} V", "iq.dat")

        # The preset check runs beside the iq run, one ngspice process each,
        # with nominal devices only: a sample's own detector and amplifier
        # offsets move its set point by up to about 10% of the swing.
        with ThreadPoolExecutor(max_workers=1) as pool:
            checked = None if os.environ.get("SIGNOFF_SEED") else pool.submit(
                drive.preset_swing, corner, band, vtune, hold)
            wave = drive.run(corner, "iq", text, "iq.dat")
            check_swing, tail = checked.result() if checked else (None, None)
        hz = vco_hz(wave)
        swing = measure.side_swing(wave, SETTLE)
        print(f"iq: VCO band {band}, vtune {vtune:.4f} V, tail {hold:.5f} V {source}; held "
              f"{hz / 1e9:.4f} GHz, {swing:.4f} V a side", file=sys.stderr)
        if checked:
            print(f"iq: preset check {check_swing:.4f} V a side, its tail ends at {tail:.5f} V",
                  file=sys.stderr)
        drive.check_preset(corner, record, hz, swing, check_swing)
        error = div2q_error(wave)
        pll_error = output_error(wave, corner.vdd, ("clk_i_pll", "clk_q_pll"))
        out_error = output_error(wave, corner.vdd)
    except (drive.DriveError, waves.WaveError) as failure:
        print(f"iq: {failure}", file=sys.stderr)
        return 1
    print(f"vco_ghz = {hz / 1e9:.4f}")
    print(f"error_deg = {error:.4f}")
    print(f"pll_error_deg = {pll_error:.4f}")
    print(f"out_error_deg = {out_error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
