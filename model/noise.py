#!/usr/bin/env python3
# ----------------------------------------------------------------------
# noise.py  Random jitter estimate by source
# ----------------------------------------------------------------------
"""Random jitter at the 3.2 GHz output, estimated from block simulations.

ngspice has no periodic noise analysis and its devices are silent in
transient, so every figure here is an estimate: device noise from .noise
at frozen bias points, and the sensitivity of each edge or of the VCO
phase from transient runs.

    SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_DIR=... SIGNOFF_CORNER=tt \\
    SIGNOFF_VDD=1.2 build/venv/bin/python model/noise.py --kvco-mhz 430
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

MODEL = Path(__file__).resolve().parent
sys.path.insert(0, str(MODEL))
sys.path.insert(0, str(MODEL.parent / "benches"))

import loop_design  # noqa: E402
import vco_measure  # noqa: E402
import waves  # noqa: E402

ESTIMATE = ("estimate from .noise at frozen bias points and simulated sensitivities, "
            "schematic; ngspice devices are silent in transient")

# ----------------------------------------------------------------------
# Plan and physics
# ----------------------------------------------------------------------
F_VCO          = 6.4e9
F_OUT          = 3.2e9
F_REF          = 400e6
BOLTZMANN      = 1.380649e-23
NOISE_SWEEP    = "dec 20 1e3 1e10"
EDGE_SWEEP     = "dec 10 1e3 1e10"
CAP_FREQUENCY  = 1e9                    # Hz, node capacitance from Im(Y) here
BAND           = 4                      # without a band from the bench
VCO_STEP       = 1 / (32 * F_VCO)

# VCO kicks
KICKS          = 20
KICK_SPACING   = 12                     # VCO cycles between kicks
KICK_CHARGE    = 4e-15                  # C, about 2% of the tank charge
KICK_WIDTH     = 2e-12
KICK_START     = 4.5e-9
FIT_BEFORE     = (-5.0, -0.3)           # cycles about each kick
FIT_AFTER      = (6.0, 11.0)
BIAS_POINTS    = 12

# pushing
PUSH_NBIAS     = 5e-3                   # V
PUSH_TAIL      = 50e-6                  # A
PUSH_WINDOWS   = ((4.5e-9, 6e-9), (7e-9, 8.5e-9), (9.5e-9, 11e-9))   # nominal, gate step, tail step
PUSH_STEP      = 1 / (30 * F_VCO)

# source rows of the table
ROWS = ["reference path", "pfd, interp, pump", "pump bias", "filter resistors",
        "vco", "vco tail bias", "feedback dividers", "cml2cmos and outmux"]
BIAS_ROWS = ["vco tail bias", "pump bias"]


class NoiseError(Exception):
    """A run or an input that cannot give the estimate."""


# ----------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------
FAULTS = re.compile(r"^.*(\berror\b|timestep too small|singular matrix|aborted|"
                    r"no such command|unable to open|undefined parameter|"
                    r"too (few|many) parameters).*$", re.I | re.M)


def control(body):
    return f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
{body}
.endc
.end
"""


def run_deck(folder, name, text, outputs, noise=False):
    """Run one deck in the folder; return the log text, raising on any fault."""
    folder = Path(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    began = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - began
    text = log.read_text(errors="replace") if log.is_file() else ""

    fault = FAULTS.search(text)
    if result.returncode != 0 or fault:
        reason = fault.group(0).strip() if fault else f"exit status {result.returncode}"
        raise NoiseError(f"{name}: ngspice failed ({reason}); see {log}")
    if noise and (re.search(r"Using KLU", text) or "Using SPARSE" not in text):
        raise NoiseError(f"{name}: .noise must run on the sparse solver, not KLU; see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise NoiseError(f"{name}: ngspice wrote no {output}; see {log}")
    return text, seconds


def read_columns(path):
    """Columns of a wrdata file, keyed by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise NoiseError(f"{path}: no data")
    names = [name.lower() for name in lines[0]]
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise NoiseError(f"{path}: unreadable number ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: ragged rows, nan or inf")
    return {name: table[:, index] for index, name in enumerate(names)}


def echoed(text, name):
    """The value printed as "name = number" in a log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise NoiseError(f"the log prints no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise NoiseError(f"{name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise NoiseError(f"{name} is {value}")
    return value


def corner_temperature(header):
    """Kelvin from the .temp card of the corner's header."""
    found = re.search(r"^\s*\.temp\s+(\S+)", Path(header).read_text(), re.M | re.I)
    if not found:
        raise NoiseError(f"{header}: no .temp card")
    return float(found.group(1)) + 273.15


# ----------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------

def crossings(t, v, level, direction):
    """Times at which v crosses level: direction rise, fall or any."""
    above = v > level
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    falling = np.nonzero(above[:-1] & ~above[1:])[0]
    index = {"rise": rising, "fall": falling, "any": np.sort(np.concatenate([rising, falling]))}[direction]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def value_at(wave, node, moment):
    key = f"v({node})"
    if key not in wave:
        raise NoiseError(f"the waveform lacks {key}")
    return float(np.interp(moment, wave["time"], wave[key]))


# ----------------------------------------------------------------------
# Edge noise at the switching point
# ----------------------------------------------------------------------

class Stage:
    """One switching node: its output (one net, or a differential pair) and the nets that drive it."""

    def __init__(self, name, out, held, direction="any", parts=None):
        self.name = name
        self.out = tuple(out) if isinstance(out, (list, tuple)) else (out,)
        self.held = tuple(held)
        self.direction = direction
        self.parts = parts

    def signal(self, wave):
        first = wave.get(f"v({self.out[0]})")
        if first is None:
            raise NoiseError(f"the waveform lacks v({self.out[0]}) of stage {self.name}")
        if len(self.out) == 1:
            return first
        second = wave.get(f"v({self.out[1]})")
        if second is None:
            raise NoiseError(f"the waveform lacks v({self.out[1]}) of stage {self.name}")
        return first - second

    def nodes(self):
        return self.out + self.held


def snapshot(wave, stage, anchor, before_only):
    """Bias point, slope and window of a stage at the crossing nearest the anchor edge."""
    t = wave["time"]
    signal = stage.signal(wave)
    high, low = float(signal.max()), float(signal.min())
    level = 0.0 if len(stage.out) == 2 else 0.5 * (high + low)
    if high - low < 0.1:
        raise NoiseError(f"stage {stage.name} swings {high - low:.3f} V, so it does not switch")
    found = crossings(t, signal, level, stage.direction)
    if before_only:
        found = found[found <= anchor + 1e-15]
    if found.size == 0:
        raise NoiseError(f"stage {stage.name} has no {stage.direction} crossing near the anchor")
    moment = float(found[np.argmin(np.abs(found - anchor))])

    span = np.nonzero((t > moment - 3e-12) & (t < moment + 3e-12))[0]
    if span.size < 2:
        span = np.nonzero(np.abs(t - moment) <= np.sort(np.abs(t - moment))[1])[0]
    slope = float(np.polyfit(t[span], signal[span], 1)[0])
    if slope == 0:
        raise NoiseError(f"stage {stage.name} has no slope at its crossing")
    values = {node: value_at(wave, node, moment) for node in stage.nodes()}
    return {"time": moment, "slope": abs(slope), "swing": high - low,
            "window": 0.5 * (high - low) / abs(slope), "values": values}


def whole(circuit, parts=None):
    """Circuit text from a string, or from (head, fragments) keeping the named fragments."""
    if isinstance(circuit, str):
        return circuit
    head, fragments = circuit
    names = list(fragments) if parts is None else parts
    missing = [name for name in names if name not in fragments]
    if missing:
        raise NoiseError(f"no circuit fragment {' '.join(missing)}")
    return "\n".join([head] + [fragments[name] for name in names])


def stage_deck(title, circuit, stimuli, wave, stage, snap):
    """DC deck with the stage's nets held at the snapshot, noise of the output current and its capacitance."""
    lines = [title, whole(circuit, stage.parts)]
    for name, node in stimuli:
        lines.append(f"V{name}_dc {node} 0 dc {value_at(wave, node, snap['time']):.6f}")
    stimulus_nodes = {node for _, node in stimuli}
    for index, node in enumerate(stage.out):
        drive = "ac 1" if len(stage.out) == 1 else ("ac 0.5" if index == 0 else "ac 0.5 180")
        lines.append(f"Vhold_o{index} {node} 0 dc {snap['values'][node]:.6f} {drive}")
        lines.append(f"Hsense_o{index} sense{index} 0 Vhold_o{index} 1")
    for index, node in enumerate(stage.held):
        if node not in stimulus_nodes:
            lines.append(f"Vhold_i{index} {node} 0 dc {snap['values'][node]:.6f}")

    if len(stage.out) == 1:
        output, admittance = "v(sense0)", "i(vhold_o0)"
    else:
        output, admittance = "v(sense0,sense1)", "(i(vhold_o0)-i(vhold_o1))/2"
    body = f"""noise {output} vhold_o0 {EDGE_SWEEP}
setplot noise1
wrdata {stage.name}.noise.txt onoise_spectrum
ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}
let ycap = abs(imag({admittance}))
echo "ycap = $&ycap"
"""
    return "\n".join(lines) + "\n" + control(body)


def edge_spectrum(frequency, current, capacitance, slope, window):
    """Timing noise density in s^2/Hz of one edge from the output noise current density.

    The noise current integrates on the node capacitance from the start of
    the swing to the crossing, so the voltage error is the current through
    (1 - exp(-j w t)) / (j w C), and the time error is that over the slope.
    """
    w = 2 * np.pi * np.asarray(frequency, float)
    window_gain = 4 * np.sin(w * window / 2) ** 2 / w ** 2
    return np.asarray(current, float) * window_gain / (capacitance * slope) ** 2


def measure_stages(folder, prefix, title, circuit, stimuli, wave, stages, anchor, before_only=False):
    """Timing noise density of each stage on the common frequency grid, with its record."""
    results = {}
    for stage in stages:
        snap = snapshot(wave, stage, anchor, before_only)
        name = f"{prefix}_{stage.name}"
        named = Stage(name, stage.out, stage.held, stage.direction, stage.parts)
        text, _ = run_deck(folder, name, stage_deck(title, circuit, stimuli, wave, named, snap),
                           [f"{name}.noise.txt"], noise=True)
        table = read_columns(Path(folder) / f"{name}.noise.txt")
        frequency = table["frequency"]
        density = table["onoise_spectrum"] ** 2
        if len(stage.out) == 2:
            density = density / 4
        capacitance = echoed(text, "ycap") / (2 * np.pi * CAP_FREQUENCY)
        if capacitance <= 0:
            raise NoiseError(f"{name}: no capacitance at its output")
        s_tau = edge_spectrum(frequency, density, capacitance, snap["slope"], snap["window"])
        sigma = math.sqrt(np.trapezoid(s_tau, frequency))
        results[stage.name] = {"frequency": frequency.tolist(), "s_tau": s_tau.tolist(),
                               "sigma_fs": sigma * 1e15, "slope_v_per_ns": snap["slope"] * 1e-9,
                               "window_ps": snap["window"] * 1e12, "cap_ff": capacitance * 1e15,
                               "crossing_ns": snap["time"] * 1e9}
    return results


def summed(stages, weights=None):
    """Sum of stage spectra, each with its weight."""
    weights = weights or {}
    names = list(stages)
    frequency = np.asarray(stages[names[0]]["frequency"])
    total = np.zeros_like(frequency)
    for name in names:
        if not np.array_equal(np.asarray(stages[name]["frequency"]), frequency):
            raise NoiseError(f"stage {name} is on a different frequency grid")
        total += weights.get(name, 1.0) * np.asarray(stages[name]["s_tau"])
    return frequency, total


# ----------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BENCH_KIT = ["sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4", "sg13g2_buf_8", "sg13g2_inv_1",
             "sg13g2_nand2_1"]


def subcircuit_names(text):
    return {match.lower() for match in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}


def includes(corner, folder):
    """The corner's header and netlist, and the kit cells that the benches add as drivers and loads."""
    present = subcircuit_names(Path(corner.netlist).read_text(errors="replace"))
    wanted = [name for name in BENCH_KIT if name not in present]
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    if wanted:
        if not KIT_CELLS.is_file():
            raise NoiseError(f"{KIT_CELLS}: missing, so the bench cells {' '.join(wanted)} cannot be read")
        kit = KIT_CELLS.read_text(errors="replace")
        text = []
        for name in wanted:
            found = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", kit, re.M | re.S | re.I)
            if not found:
                raise NoiseError(f"{KIT_CELLS}: no subcircuit {name}")
            text.append(found.group(0))
        support = Path(folder) / "noise_kit_cells.spice"
        support.write_text("\n\n".join(text) + "\n")
        lines.append(f".include {support}")
    return "\n".join(lines)


SUPPLIES = """Vdd      vdd  0 {vdd}
Vddb     vddb 0 {vdd}"""


def band_ties(band):
    lines = []
    for bit in range(3):
        value = (band >> bit) & 1
        lines.append(f"Vband{bit}   band{bit}_b 0 {'0' if value else '{vdd}'}")
        lines.append(f"Xband{bit}   band{bit} band{bit}_b vdd 0 sg13g2_inv_1")
    return "\n".join(lines)


HOLD_INDUCTANCE = 1e6                   # H, DC path of the held tail gate in .noise decks


def held_bias(hold):
    """The bias block and vco_bias with park low and the tail gate held at hold, for .noise decks.

    The hold node floats once park is low, so the operating point would
    otherwise come from leakage alone. A noiseless inductor from a source at
    the calibrated value fixes its DC exactly and is open above about 100 Hz,
    where the hold capacitor, the open switch and the tail's gate set its noise.
    """
    return f"""Xbias    vdd 0 nbias pbias vpark bias
Xvbias   vdd 0 nbias park tank_p tank_n nbias_vco vco_bias
Vpark    park 0 0
Vhold    hold_set 0 dc {hold:.6f} ac 1
Lhold    hold_set nbias_vco {HOLD_INDUCTANCE:g}
* Every operating point of these decks converges only by gmin stepping.
* The direct Newton attempt before it is skipped, because with vco_bias
* present it can stop on a singular matrix in the bias block at ff_cold.
.option noopiter"""


def oscillator(vdd, band, hold=None, bias_block=True):
    """VCO at vpark in the given band with its coil, and the bias with the held tail gate,
    or an ideal tail gate line in its place.

    Without the bias block the tail gate comes from a source ({nbias_vco_dc}
    is filled in later), which is quiet in transient anyway, and the noise of
    the held gate is taken by a .noise deck of its own.
    """
    if bias_block:
        if hold is None:
            raise NoiseError("the held tail gate needs its calibrated value")
        bias = held_bias(hold)
    else:
        bias = "Vnbias   nbias_vco 0 dc {nbias_vco_dc}"
    return f"""{bias}
Xvco     vdd 0 nbias_vco tank_p tank_n vtune band0 band1 band2            vco
Xcoil    tank_p tank_n vdd 0                                     coil
{band_ties(band)}
Vtune_set vtune_s 0 {vdd / 2:.4f}
Rtune    vtune_s vtune 2k
Ctune    vtune 0 4p
CWtp     tank_p 0 4f
CWtn     tank_n 0 4f
Ikick    tank_n tank_p pwl(0 0 10p 2m 60p 2m 70p 0)"""


DIV2Q_LOAD = """Xdiv2q   vdd 0 nbias tank_p tank_n i_p i_n q_p q_n   div2q
Ci_p     i_p 0 20f
Ci_n     i_n 0 20f
Cq_p     q_p 0 20f
Cq_n     q_n 0 20f
.nodeset v(q_p)=1.1 v(q_n)=0.8 v(i_p)=1.1 v(i_n)=0.8"""


# ----------------------------------------------------------------------
# Reference path and detector
# ----------------------------------------------------------------------

def reference_circuit():
    """Reference and an identical feedback drive into the detector, each from a kit buf_4 through 100 ohm and 100 fF."""
    return """Xrefdrv  refdrv refsrc vddb 0 sg13g2_buf_4
Rref     refdrv ref 100
Cref     ref 0 100f
Xrefbuf  vdd 0 ref ref_buf refbuf
Xfbdrv   fbdrv fbsrc vddb 0 sg13g2_buf_4
Rfb      fbdrv fbin 100
Cfb      fbin 0 100f
Xfbbuf   vdd 0 fbin fb refbuf
Xpfd     vdd 0 ref_buf fb vdd up dn pfd
Xlup     vdd 0 up nup interp_slow
Xldn     vdd 0 dn ndn interp_slow
CWup     up 0 4f
CWdn     dn 0 4f
Xlref1   nc1 ref_buf vddb 0 sg13g2_buf_8
Xlref2   nc2 ref_buf vddb 0 sg13g2_buf_8
CWref    ref_buf 0 70f
CWfb     fb 0 10f"""


REFERENCE_STAGES = [
    Stage("buf4_in", "xrefdrv.net1", ["refsrc"], "fall"),
    Stage("buf4_out", "refdrv", ["xrefdrv.net1"], "rise"),
    Stage("refbuf_in", "xrefbuf.mid", ["ref"], "fall"),
    Stage("refbuf_out", "ref_buf", ["xrefbuf.mid"], "rise"),
]

DETECTOR_STAGES = [
    Stage("ref_in", "xpfd.ref_m", ["ref_buf"], "fall"),
    Stage("ref_clock", "xpfd.ref_c", ["xpfd.ref_m"], "rise"),
    Stage("fb_in", "xpfd.fb_m", ["fb"], "fall"),
    Stage("fb_clock", "xpfd.fb_c", ["xpfd.fb_m"], "rise"),
    Stage("up_rise_in", "xpfd.xbufu.net1", ["xpfd.upq"], "fall"),
    Stage("up_rise", "up", ["xpfd.xbufu.net1"], "rise"),
    Stage("dn_rise_in", "xpfd.xbufd.net1", ["xpfd.dnq"], "fall"),
    Stage("dn_rise", "dn", ["xpfd.xbufd.net1"], "rise"),
    Stage("up_fall_in", "xpfd.xbufu.net1", ["xpfd.upq"], "rise"),
    Stage("up_fall", "up", ["xpfd.xbufu.net1"], "fall"),
    Stage("dn_fall_in", "xpfd.xbufd.net1", ["xpfd.dnq"], "rise"),
    Stage("dn_fall", "dn", ["xpfd.xbufd.net1"], "fall"),
]


def reference_and_detector(corner, folder):
    period = 1 / F_REF
    half = period / 2 - 50e-12
    stimulus = f"pulse(0 {{vdd}} 0.5n 50p 50p {half:.6e} {period:.6e})"
    circuit = f"{includes(corner, folder)}\n{SUPPLIES}\n{reference_circuit()}"
    stop = 0.5e-9 + 2 * period + 2e-9
    probes = sorted({f"v({node})" for stage in REFERENCE_STAGES + DETECTOR_STAGES
                     for node in stage.nodes()} | {"v(ref_buf)", "v(up)", "v(dn)", "v(refsrc)", "v(fbsrc)"})
    deck = f"""Reference path and detector, transient
{circuit}
Vrefsrc  refsrc 0 {stimulus}
Vfbsrc   fbsrc  0 {stimulus}
.option method=trap
.tran 1p {stop:.6e} 0 4p
""" + control(f"run\nwrdata refpfd_waves.txt {' '.join(probes)}")
    run_deck(folder, "refpfd_tran", deck, ["refpfd_waves.txt"])
    wave = read_columns(Path(folder) / "refpfd_waves.txt")

    anchors = crossings(wave["time"], wave["v(ref_buf)"], corner.vdd / 2, "rise")
    anchors = anchors[anchors > 0.5e-9 + 2 * period]
    if anchors.size == 0:
        raise NoiseError("no reference edge in the third cycle")
    anchor = float(anchors[0])

    up_rise = crossings(wave["time"], wave["v(up)"], corner.vdd / 2, "rise")
    up_fall = crossings(wave["time"], wave["v(up)"], corner.vdd / 2, "fall")
    rise = up_rise[up_rise > anchor]
    fall = up_fall[up_fall > anchor]
    if rise.size == 0 or fall.size == 0 or fall[0] < rise[0]:
        raise NoiseError("the detector gives no UP pulse after the reference edge")
    on_time = float(fall[0] - rise[0])

    stimuli = [("refsrc", "refsrc"), ("fbsrc", "fbsrc")]
    title = "Reference path and detector, frozen at a crossing"
    reference = measure_stages(folder, "ref", title, circuit, stimuli, wave, REFERENCE_STAGES, anchor)
    detector = measure_stages(folder, "pfd", title, circuit, stimuli, wave, DETECTOR_STAGES, anchor)
    return reference, detector, on_time


# ----------------------------------------------------------------------
# Interpolator
# ----------------------------------------------------------------------

# Stages of one line before each tap (slow, drive), and the weight of a
# stage: the taps at and after it, squared, because a stage delays every
# later tap by the same amount.
TAP_STAGES = [(1, 1), (9, 1), (9, 1), (9, 1)]


def interp_weights():
    slow = drive = 0.0
    for tap, (slow_count, drive_count) in enumerate(TAP_STAGES):
        later = len(TAP_STAGES) - tap
        slow += slow_count * later ** 2
        drive += drive_count * later ** 2
    return slow, drive


INTERP_STAGES = [
    Stage("slow_rise", "n2", ["n1"], "rise"),
    Stage("slow_fall", "n2", ["n1"], "fall"),
    Stage("drive_rise", "tap", ["n3"], "rise"),
    Stage("drive_fall", "tap", ["n3"], "fall"),
]


def interpolator(corner, folder):
    period = 1 / F_REF
    circuit = f"""{includes(corner, folder)}
{SUPPLIES}
Xsrc     start insrc vddb 0 sg13g2_buf_2
XS1      vdd 0 start n1 interp_slow
XS2      vdd 0 n1 n2 interp_slow
XS3      vdd 0 n2 n3 interp_slow
XD       vdd 0 n3 tap interp_drive
XL       vdd 0 tap nl interp_slow
XG       ng tap vdd vdd 0 sg13g2_nand2_1
CWt      tap 0 3f"""
    stop = 0.5e-9 + 2.5 * period
    probes = sorted({f"v({node})" for stage in INTERP_STAGES for node in stage.nodes()} | {"v(insrc)"})
    deck = f"""Interpolator stages, transient
{circuit}
Vinsrc   insrc 0 pulse(0 {{vdd}} 0.5n 50p 50p 1n {period:.6e})
.option method=trap
.tran 1p {stop:.6e} 0 2p
""" + control(f"run\nwrdata interp_waves.txt {' '.join(probes)}")
    run_deck(folder, "interp_tran", deck, ["interp_waves.txt"])
    wave = read_columns(Path(folder) / "interp_waves.txt")
    anchor = 0.5e-9 + 1.3 * period
    return measure_stages(folder, "interp", "Interpolator stages, frozen at a crossing", circuit,
                          [("insrc", "insrc")], wave, INTERP_STAGES, anchor)


# ----------------------------------------------------------------------
# Pump
# ----------------------------------------------------------------------

def pump_deck(corner, folder, nbias_value=None):
    """Pump with every unit on, vctrl held at vpark, noise of the output current."""
    if nbias_value is None:
        bias = "Xbias    vdd 0 nbias pbias vpark bias"
    else:
        bias = f"Xbias    vdd 0 nbias_unused pbias vpark bias\nVnbias   nbias 0 dc {nbias_value:.6f}"
    ties = "\n".join(f"V{name}   {name} 0 {{vdd}}" for name in
                     ["up0", "up1", "up2", "up3", "dn0", "dn1", "dn2", "dn3", "pump_en"])
    return f"""Pump output current noise, every unit on
{includes(corner, folder)}
{SUPPLIES}
{bias}
Xpump    vdd 0 nbias up0 up1 up2 up3 dn0 dn1 dn2 dn3 pump_en park vctrl vpark pump
{ties}
Vpark    park 0 0
Vhold    vctrl 0 dc {corner.vdd / 2:.4f} ac 1
Hsense   sense 0 Vhold 1
""" + control(f"""op
print v(nbias)
let nbias_dc = v(nbias)
echo "nbias_dc = $&nbias_dc"
noise v(sense) vhold {NOISE_SWEEP}
setplot noise1
wrdata pump{'_quiet' if nbias_value is not None else ''}.noise.txt onoise_spectrum""")


def pump(corner, folder):
    text, _ = run_deck(folder, "pump_noise", pump_deck(corner, folder), ["pump.noise.txt"], noise=True)
    nbias = echoed(text, "nbias_dc")
    run_deck(folder, "pump_quiet", pump_deck(corner, folder, nbias), ["pump_quiet.noise.txt"], noise=True)
    full = read_columns(Path(folder) / "pump.noise.txt")
    quiet = read_columns(Path(folder) / "pump_quiet.noise.txt")
    return {"frequency": full["frequency"].tolist(),
            "s_current": (quiet["onoise_spectrum"] ** 2).tolist(),
            "s_current_bias": np.clip(full["onoise_spectrum"] ** 2 - quiet["onoise_spectrum"] ** 2,
                                      0, None).tolist()}


# ----------------------------------------------------------------------
# VCO: impulse sensitivity, bias-point noise, pushing
# ----------------------------------------------------------------------

def kick_times():
    """Kick centres, each a little later in the cycle than the one before."""
    period = 1 / F_VCO
    return [KICK_START + k * (KICK_SPACING + 1 / KICKS) * period for k in range(KICKS)]


def kick_source():
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for centre in kick_times():
        start = centre - KICK_WIDTH / 2
        points += [f"{start:.6e} 0", f"{centre:.6e} {peak:.6e}", f"{start + KICK_WIDTH:.6e} 0"]
    return "Iisf     tank_n tank_p pwl(" + " ".join(points) + ")"


def isf_from_wave(t, differential, times, charge):
    """(phase in rad, Gamma in rad/C) of each kick from the shift of the later crossings."""
    edges = crossings(t, differential, 0.0, "rise")
    phases, gammas = [], []
    for centre in times:
        # A crossing within a few ps of the kick is part moved, so the fit skips it.
        margin = 2 * KICK_WIDTH + 2 * float(np.max(np.diff(t[:50])))
        before = edges[edges < centre - margin]
        if before.size < 3:
            raise NoiseError(f"too few cycles before the kick at {centre * 1e9:.3f} ns")
        period = float(np.mean(np.diff(before[-6:])))
        base = before[-1]
        rank = np.round((edges - base) / period)
        pick_before = (rank >= FIT_BEFORE[0]) & (rank <= 0) & (edges < centre - margin)
        pick_after = (rank >= FIT_AFTER[0]) & (rank <= FIT_AFTER[1])
        if np.count_nonzero(pick_before) < 4 or np.count_nonzero(pick_after) < 4:
            raise NoiseError(f"the run ends too soon after the kick at {centre * 1e9:.3f} ns")
        chosen = pick_before | pick_after
        design = np.column_stack([np.ones(np.count_nonzero(chosen)), rank[chosen],
                                  pick_after[chosen].astype(float)])
        (_, fitted_period, shift), *_ = np.linalg.lstsq(design, edges[chosen], rcond=None)
        phases.append(2 * np.pi * ((centre - base) / fitted_period % 1.0))
        gammas.append(-2 * np.pi * shift / fitted_period / charge)
    return np.array(phases), np.array(gammas)


def periodic_interp(x, xp, fp):
    order = np.argsort(xp)
    xp, fp = np.asarray(xp)[order], np.asarray(fp)[order]
    return np.interp(x, xp, fp, period=2 * np.pi)


def calibrated_hold(corner, folder, band):
    """Tail gate voltage that the amplitude calibration leaves in the band at vpark, V.

    The calibration runs here with park high from the preset hold node, as in
    the VCO benches, so that every deck below holds the tail as in lock.
    """
    try:
        rows, _ = vco_measure.calibrate([band], corner.vdd / 2, folder, corner.header,
                                        corner.netlist, corner.vdd, stem="noise_cal", preset=True)
    except (vco_measure.MeasureError, waves.WaveError) as error:
        raise NoiseError(f"VCO calibration in band {band}: {error}") from None
    if len(rows) != 1 or rows[0]["band"] != band:
        raise NoiseError(f"the calibration gave no row for band {band}")
    hold = float(rows[0]["hold"])
    if not 0 < hold < corner.vdd:
        raise NoiseError(f"the calibration left the tail gate at {hold:.4f} V, outside the supply")
    return hold


def quiet_oscillator(corner, folder, nbias, band, hold):
    """VCO and div2q, the tail gate from a source at the calibrated hold and div2q's nbias
    from a source at the bias block's operating point."""
    return "\n".join([includes(corner, folder), SUPPLIES,
                      oscillator(corner.vdd, band, bias_block=False).replace("{nbias_vco_dc}", f"{hold:.6f}"),
                      f"Vnbias_b nbias 0 dc {nbias:.6f}", DIV2Q_LOAD])


def vco_isf(corner, folder, nbias, band, hold):
    """One transient with kicks: the ISF and the tank voltages over an unkicked cycle."""
    stop = kick_times()[-1] + (FIT_AFTER[1] + 2) / F_VCO
    deck = f"""VCO impulse sensitivity, {KICKS} charge kicks
{quiet_oscillator(corner, folder, nbias, band, hold)}
{kick_source()}
.ic v(q_p)=1.1 v(q_n)=0.8
.option method=trap
.tran {VCO_STEP:.4e} {stop:.6e} {KICK_START - 1e-9:.6e} {VCO_STEP:.4e}
""" + control("run\nwrdata vco_isf_waves.txt v(tank_p) v(tank_n)")
    _, seconds = run_deck(folder, "vco_isf", deck, ["vco_isf_waves.txt"])
    wave = read_columns(Path(folder) / "vco_isf_waves.txt")
    t = wave["time"]
    differential = wave["v(tank_p)"] - wave["v(tank_n)"]
    phases, gammas = isf_from_wave(t, differential, kick_times(), KICK_CHARGE)

    edges = crossings(t, differential, 0.0, "rise")
    quiet = edges[edges < kick_times()[0] - KICK_WIDTH]
    if quiet.size < 3:
        raise NoiseError("no whole cycle before the first kick")
    start, period = quiet[-2], quiet[-1] - quiet[-2]
    cycle = (t >= start) & (t <= start + period)
    amplitude = 0.5 * float(differential[cycle].max() - differential[cycle].min())
    points = []
    for index in range(BIAS_POINTS):
        moment = start + index / BIAS_POINTS * period
        points.append({"phase": 2 * np.pi * index / BIAS_POINTS,
                       "tank_p": float(np.interp(moment, t, wave["v(tank_p)"])),
                       "tank_n": float(np.interp(moment, t, wave["v(tank_n)"]))})
    return {"phase": phases.tolist(), "gamma_rad_per_c": gammas.tolist(), "carrier_hz": 1 / period,
            "amplitude_v": amplitude, "isf_seconds": seconds}, points


def vco_bias_points(corner, folder, points, band, hold):
    """Differential noise current into the tank, held at each bias point of the cycle, near the carrier."""
    body = ["op"]
    for index, point in enumerate(points):
        body += [f"alter vhold_p dc = {point['tank_p']:.6f}",
                 f"alter vhold_n dc = {point['tank_n']:.6f}",
                 f"noise v(sense_p,sense_n) vhold_p lin 3 {0.95 * F_VCO:.4e} {1.05 * F_VCO:.4e}",
                 "setplot noise1",
                 f"wrdata vco_point{index}.noise.txt onoise_spectrum",
                 "destroy all"]
    deck = f"""VCO tank current noise at bias points of the cycle
{includes(corner, folder)}
{SUPPLIES}
{oscillator(corner.vdd, band, hold)}
{DIV2Q_LOAD}
Vhold_p  tank_p 0 dc {corner.vdd:.4f} ac 1
Vhold_n  tank_n 0 dc {corner.vdd:.4f}
Hsense_p sense_p 0 Vhold_p 1
Hsense_n sense_n 0 Vhold_n 1
""" + control("\n".join(body))
    outputs = [f"vco_point{index}.noise.txt" for index in range(len(points))]
    run_deck(folder, "vco_points", deck, outputs, noise=True)
    densities = []
    for output in outputs:
        table = read_columns(Path(folder) / output)
        densities.append(float(np.mean(table["onoise_spectrum"] ** 2)) / 4)
    return densities


def vco_low_frequency(corner, folder, band, hold):
    """Noise of the held tail gate, and of the tail node referred to a current.

    Once park is low the error amplifier, and the detector behind it, are cut
    off from the tail gate, which then keeps the calibrated voltage on its
    capacitor. Its noise comes from the open switch, the hold capacitor and
    the tail's own gate, all of which this deck holds as in lock. nbias for
    div2q is the bias block's operating point in the same deck.
    """
    deck = f"""VCO held tail gate noise
{includes(corner, folder)}
{SUPPLIES}
{oscillator(corner.vdd, band, hold)}
{DIV2Q_LOAD}
""" + control(f"""op
let nbias_dc = v(nbias)
echo "nbias_dc = $&nbias_dc"
let hold_dc = v(nbias_vco)
echo "hold_dc = $&hold_dc"
noise v(nbias_vco) vhold {NOISE_SWEEP}
setplot noise1
wrdata vco_nbias.noise.txt onoise_spectrum""")
    text, _ = run_deck(folder, "vco_nbias", deck, ["vco_nbias.noise.txt"], noise=True)
    nbias = echoed(text, "nbias_dc")
    if abs(echoed(text, "hold_dc") - hold) > 1e-4:
        raise NoiseError(f"the tail gate sits at {echoed(text, 'hold_dc'):.5f} V, not at its "
                         f"calibrated {hold:.5f} V")

    deck = f"""VCO tail node noise with a quiet tail gate
{includes(corner, folder)}
{SUPPLIES}
Xbias    vdd 0 nbias pbias vpark bias
{oscillator(corner.vdd, band, bias_block=False).replace("{nbias_vco_dc}", f"{hold:.6f}")}
{DIV2Q_LOAD}
Iprobe   xvco.tail 0 dc 0 ac 1
""" + control(f"""op
noise v(xvco.tail) iprobe {NOISE_SWEEP}
setplot noise1
wrdata vco_tail.noise.txt onoise_spectrum
destroy all
ac {NOISE_SWEEP}
let impedance = mag(v(xvco.tail))
wrdata vco_tail.ac.txt impedance""")
    run_deck(folder, "vco_tail", deck, ["vco_tail.noise.txt", "vco_tail.ac.txt"], noise=True)
    gate = read_columns(Path(folder) / "vco_nbias.noise.txt")
    tail = read_columns(Path(folder) / "vco_tail.noise.txt")
    impedance = read_columns(Path(folder) / "vco_tail.ac.txt")
    if not np.allclose(tail["frequency"], impedance["frequency"], rtol=1e-6):
        raise NoiseError("tail noise and impedance are on different grids")
    return nbias, {"frequency": gate["frequency"].tolist(),
                   "s_nbias": (gate["onoise_spectrum"] ** 2).tolist(),
                   "s_tail": ((tail["onoise_spectrum"] / impedance["impedance"]) ** 2).tolist()}


def vco_pushing(corner, folder, nbias, band, hold):
    """Hz/V of the tail gate and Hz/A of the tail current, from steps in one run.

    The frequency drifts by about 10 kHz/ns at tt while the varactor gates
    settle, a few percent of either step's shift over these windows.
    """
    (nominal, stepped, tail), ramp = PUSH_WINDOWS, 50e-12
    gate = (f"pwl(0 {hold:.6f} {nominal[1]:.4e} {hold:.6f} {nominal[1] + ramp:.4e} "
            f"{hold + PUSH_NBIAS:.6f} {stepped[1]:.4e} {hold + PUSH_NBIAS:.6f} "
            f"{stepped[1] + ramp:.4e} {hold:.6f})")
    current = f"pwl(0 0 {stepped[1]:.4e} 0 {stepped[1] + ramp:.4e} {PUSH_TAIL:.4e})"
    deck = f"""VCO pushing by the tail gate and tail current
{quiet_oscillator(corner, folder, nbias, band, hold)}
Ipush    xvco.tail 0 {current}
.ic v(q_p)=1.1 v(q_n)=0.8
.option method=trap
.tran {PUSH_STEP:.4e} {tail[1]:.4e} {nominal[0]:.4e} {PUSH_STEP:.4e}
""".replace(f"Vnbias   nbias_vco 0 dc {hold:.6f}", f"Vnbias   nbias_vco 0 {gate}")
    deck += control("run\nwrdata vco_push.txt v(tank_p) v(tank_n)")
    if "Vnbias   nbias_vco 0 pwl" not in deck:
        raise NoiseError("the pushing deck lost its stepped tail gate source")
    _, seconds = run_deck(folder, "vco_push", deck, ["vco_push.txt"])
    wave = read_columns(Path(folder) / "vco_push.txt")
    edges = crossings(wave["time"], wave["v(tank_p)"] - wave["v(tank_n)"], 0.0, "rise")
    frequencies = []
    for begin, end in PUSH_WINDOWS:
        inside = edges[(edges > begin) & (edges < end)]
        if inside.size < 8:
            raise NoiseError(f"the VCO gives {inside.size} cycles from {begin * 1e9:g} to "
                             f"{end * 1e9:g} ns, under 8, so it is not running")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return {"k_nbias_hz_per_v": (frequencies[1] - frequencies[0]) / PUSH_NBIAS,
            "k_tail_hz_per_a": (frequencies[2] - frequencies[0]) / PUSH_TAIL,
            "free_running_hz": frequencies[0], "push_seconds": seconds}


# ----------------------------------------------------------------------
# Feedback dividers and output path
# ----------------------------------------------------------------------

def chain_circuit(corner, folder, band):
    """Supplies, then the blocks of the feedback chain and the I output path, each with its wire."""
    head = f"{includes(corner, folder)}\n{SUPPLIES}"
    fragments = {
        "bias":    "Xbias    vdd 0 nbias pbias vpark bias",
        "quiet":   "Vnbias_b nbias 0 dc {nbias_dc}",
        "vco":     oscillator(corner.vdd, band, bias_block=False),
        "div2q":   """Xdiv2q   vdd 0 nbias tank_p tank_n i_p i_n q_p q_n   div2q
CWip     i_p 0 8f
CWin     i_n 0 8f
CWqp     q_p 0 8f
CWqn     q_n 0 8f""",
        "div4":    """Xdiv4    vdd 0 nbias i_p i_n d4_p d4_n              cml_div2
CW4p     d4_p 0 5f
CW4n     d4_n 0 5f""",
        "div8":    """Xdiv8    vdd 0 nbias d4_p d4_n d8_p d8_n            cml_div2
CW8p     d8_p 0 5f
CW8n     d8_n 0 5f""",
        "conv_fb": """Xconv_fb vdd 0 nbias d8_p d8_n d8                   cml2cmos
CW8      d8 0 3f""",
        "tspc":    """Xtspc    vdd 0 d8 fb                                tspc_div2
Xlfb     nc3 fb vddb 0 sg13g2_buf_1
Cwfb     fb 0 10f""",
        "conv_i":  """Xconv_i  vdd 0 nbias i_p i_n clk_i_pll              cml2cmos
CWcp     clk_i_pll 0 5f""",
        "conv_q":  """Xconv_q  vdd 0 nbias q_p q_n clk_q_pll              cml2cmos
Cwcq     clk_q_pll 0 25f""",
        "mux":     """Xmux_i   vdd 0 clk_i_pll ref_buf en_i_in en_ref en_i clk_i outmux
Venin    en_i_in vdd dc 0
Venref   en_ref 0 dc 0
Xlci     nc1 clk_i vddb 0 sg13g2_buf_8
Cwci     clk_i 0 50f""",
    }
    return head, fragments


def converter(prefix, inputs, out, parts):
    """Stages of a cml2cmos instance from its CML input to its CMOS output."""
    node = lambda name: f"{prefix}.{name}"  # noqa: E731
    inputs = tuple(inputs)
    return [
        Stage(f"{prefix}_pre", (node("pre_p"), node("pre_n")), inputs, parts=parts),
        Stage(f"{prefix}_amp", (node("amp_p"), node("amp_n")), (node("pre_p"), node("pre_n")) + inputs,
              parts=parts),
        Stage(f"{prefix}_s1", node("s1"), (node("gate"),) + inputs, parts=parts),
        Stage(f"{prefix}_drive", node("drive"), (node("s1"),) + inputs, parts=parts),
        Stage(f"{prefix}_out", out, (node("drive"),) + inputs, parts=parts),
    ]


# Each stage keeps its own block and its load, with nbias from a source at
# its operating point. Nets of the blocks left out that would float are
# held at the snapshot too.
FEEDBACK_STAGES = [
    Stage("div2q", ("i_p", "i_n"), ["q_p", "q_n", "tank_p", "tank_n"],
          parts=["quiet", "div2q", "div4", "conv_i", "conv_q"]),
    Stage("div4", ("d4_p", "d4_n"), ["xdiv4.s_p", "xdiv4.s_n", "i_p", "i_n"],
          parts=["quiet", "div4", "div8"]),
    Stage("div8", ("d8_p", "d8_n"), ["xdiv8.s_p", "xdiv8.s_n", "d4_p", "d4_n"],
          parts=["quiet", "div8", "conv_fb"]),
    *converter("xconv_fb", ("d8_p", "d8_n"), "d8", ["quiet", "conv_fb", "tspc"]),
    Stage("tspc_second", "xtspc.second", ["d8", "xtspc.first"], parts=["tspc"]),
    Stage("tspc_state", "xtspc.state", ["xtspc.second", "d8"], parts=["tspc"]),
    Stage("tspc_buffer", "xtspc.state_n", ["xtspc.state", "d8"], parts=["tspc"]),
    Stage("tspc_out", "fb", ["xtspc.state_n", "d8"], parts=["tspc"]),
]

OUTPUT_STAGES = [
    *converter("xconv_i", ("i_p", "i_n"), "clk_i_pll", ["quiet", "conv_i", "mux"]),
    Stage("mux_clock", "xmux_i.clk_n", ["clk_i_pll"], parts=["mux"]),
    Stage("mux_buffer", "xmux_i.clk_buf", ["xmux_i.clk_n", "clk_i_pll"], parts=["mux"]),
    Stage("mux_gate", "xmux_i.clk_gated_n", ["xmux_i.clk_buf", "en_i", "clk_i_pll"],
          parts=["mux"]),
    Stage("mux_out", "clk_i", ["xmux_i.clk_gated_n", "xmux_i.ref_gated_n", "clk_i_pll"], parts=["mux"]),
]

CHAIN_STOP = 9.5e-9
CHAIN_FROM = 5e-9
CHAIN_STEP = 1 / (40 * F_VCO)


def dividers_and_outputs(corner, folder, nbias, band, hold):
    circuit = chain_circuit(corner, folder, band)
    head, fragments = circuit
    fragments["vco"] = fragments["vco"].replace("{nbias_vco_dc}", f"{hold:.6f}")
    fragments["quiet"] = fragments["quiet"].replace("{nbias_dc}", f"{nbias:.6f}")
    fragments_all = {name: text for name, text in fragments.items() if name != "quiet"}
    stimuli = [("ref_buf", "ref_buf"), ("sel0", "sel0"), ("sel1", "sel1"), ("lor", "lor")]
    nodes = {node for stage in FEEDBACK_STAGES + OUTPUT_STAGES for node in stage.nodes()}
    probes = sorted(f"v({node})" for node in nodes | {"fb", "clk_i"} | {node for _, node in stimuli})
    deck = f"""Feedback dividers and output path driven by the VCO
{whole((head, fragments_all))}
Vref_buf ref_buf 0 pulse(0 {{vdd}} 0.3n 50p 50p {0.5 / F_REF - 50e-12:.6e} {1 / F_REF:.6e})
Vsel0    sel0 0 {{vdd}}
Vsel1    sel1 0 0
Vlor     lor 0 0
.ic v(q_p)=1.1 v(q_n)=0.8 v(d4_p)=1.1 v(d4_n)=0.8
.option method=trap
.tran {CHAIN_STEP:.4e} {CHAIN_STOP:.4e} {CHAIN_FROM:.4e} {CHAIN_STEP:.4e}
""" + control(f"run\nwrdata chain_waves.txt {' '.join(probes)}")
    _, seconds = run_deck(folder, "chain_tran", deck, ["chain_waves.txt"])
    wave = read_columns(Path(folder) / "chain_waves.txt")

    level = corner.vdd / 2
    feedback = crossings(wave["time"], wave["v(fb)"], level, "rise")
    if feedback.size < 1 or crossings(wave["time"], wave["v(fb)"], level, "fall").size < 1:
        raise NoiseError(f"fb does not toggle from {CHAIN_FROM * 1e9:g} to {CHAIN_STOP * 1e9:g} ns, "
                         "so the feedback chain does not divide here")
    eighth = crossings(wave["time"], wave["v(d8)"], level, "rise")
    if eighth.size < 2 or abs(float(np.mean(np.diff(eighth))) * 2 * F_REF - 1) > 0.1:
        raise NoiseError("d8 is not near 800 MHz, so the feedback chain does not divide by 8")
    outputs = crossings(wave["time"], wave["v(clk_i)"], level, "rise")
    if outputs.size < 4:
        raise NoiseError(f"clk_i gives {outputs.size} rising edges, so the output path does not run")

    title = "Feedback dividers and output path, frozen at a crossing"
    feedback_stages = measure_stages(folder, "fb", title, circuit, stimuli, wave, FEEDBACK_STAGES,
                                     float(feedback[-1]), before_only=True)
    output_stages = measure_stages(folder, "out", title, circuit, stimuli, wave, OUTPUT_STAGES,
                                   float(outputs[-1]), before_only=True)
    return feedback_stages, output_stages, seconds


# ----------------------------------------------------------------------
# Measurement at one corner
# ----------------------------------------------------------------------

def measure(corner, folder, dividers=True, band=BAND, hold=None):
    """Run every noise deck of the corner serially in folder; return the measured quantities.

    The VCO runs in band with its tail gate held at hold, the value that the
    bench's own calibration left there; without hold the band is calibrated
    here first. With dividers False the feedback chain and output path are
    left out and the record is marked partial, which jitter() refuses.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    record = {"corner": corner.name, "vdd": float(corner.vdd),
              "temperature_k": corner_temperature(corner.header), "estimate": ESTIMATE}

    reference, detector, on_time = reference_and_detector(corner, folder)
    interp = interpolator(corner, folder)
    record["pump"] = pump(corner, folder)
    record["pump"]["on_time_s"] = on_time

    if hold is None:
        hold = calibrated_hold(corner, folder, band)
    nbias, low_frequency = vco_low_frequency(corner, folder, band, hold)
    isf, points = vco_isf(corner, folder, nbias, band, hold)
    isf["bias_phase"] = [point["phase"] for point in points]
    isf["s_id_a2_per_hz"] = vco_bias_points(corner, folder, points, band, hold)
    record["vco"] = {**isf, **low_frequency, **vco_pushing(corner, folder, nbias, band, hold),
                     "nbias_v": nbias, "band": band, "hold_v": hold}

    if dividers:
        feedback, output, _ = dividers_and_outputs(corner, folder, nbias, band, hold)
    else:
        record["partial"] = "feedback dividers and output path not measured"

    slow, drive = interp_weights()
    # Four units of Icp/4, UP and DN lines, a rise and a fall per pulse:
    # the input-referred variance is an eighth of the weighted stage sum.
    interp_weights_by_stage = {"slow_rise": slow / 8, "slow_fall": slow / 8,
                               "drive_rise": drive / 8, "drive_fall": drive / 8}
    record["paths"] = {
        "reference": path(reference, F_REF, "low", "reference path"),
        "detector": path(detector, F_REF, "low", "pfd, interp, pump"),
        "interp": path(interp, F_REF, "low", "pfd, interp, pump", interp_weights_by_stage, baseband=False),
    }
    record["stages"] = {"reference": reference, "detector": detector, "interp": interp}
    if dividers:
        record["paths"].update({
            "feedback": path(feedback, F_REF, "low", "feedback dividers"),
            "output": path(output, F_OUT, "none", "cml2cmos and outmux"),
            "div2q_output": path({"div2q": feedback["div2q"]}, F_OUT, "high", "cml2cmos and outmux"),
        })
        record["stages"].update({"feedback": feedback, "output": output})
    record["seconds"] = time.monotonic() - began

    check_measured(record, complete=dividers)
    (folder / "noise_measured.json").write_text(json.dumps(record, indent=1))
    return record


def path(stages, rate, shaping, row, weights=None, baseband=True):
    frequency, s_tau = summed(stages, weights)
    return {"frequency": frequency.tolist(), "s_tau": s_tau.tolist(), "rate_hz": rate,
            "shaping": shaping, "row": row, "baseband": baseband}


# ----------------------------------------------------------------------
# Checking the measured record
# ----------------------------------------------------------------------
REQUIRED = {
    "temperature_k": "number",
    "pump": {"frequency": "array", "s_current": "array", "s_current_bias": "array", "on_time_s": "number"},
    "vco": {"phase": "array", "gamma_rad_per_c": "array", "bias_phase": "array",
            "s_id_a2_per_hz": "array", "frequency": "array", "s_nbias": "array", "s_tail": "array",
            "k_nbias_hz_per_v": "number", "k_tail_hz_per_a": "number"},
    "paths": "paths",
}


COMPLETE_PATHS = ["reference", "detector", "interp", "feedback", "output", "div2q_output"]


def check_measured(measured, complete=True):
    """Refuse a record with a missing, empty, negative or non-numeric quantity, or a partial one."""
    if not isinstance(measured, dict):
        raise NoiseError("the measured record is not a dictionary")
    if complete and measured.get("partial"):
        raise NoiseError(f"the measured record is partial: {measured['partial']}")

    def number(value, where):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NoiseError(f"{where} is not a finite number: {value!r}")

    def array(value, where):
        try:
            values = np.asarray(value, dtype=float)
        except (TypeError, ValueError):
            raise NoiseError(f"{where} is not an array of numbers") from None
        if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
            raise NoiseError(f"{where} is empty, ragged or holds nan or inf")
        return values

    def walk(spec, value, where):
        if spec == "number":
            number(value, where)
        elif spec == "array":
            array(value, where)
        elif spec == "paths":
            if not isinstance(value, dict) or not value:
                raise NoiseError(f"{where} holds no path")
            for name, item in value.items():
                if not isinstance(item, dict):
                    raise NoiseError(f"{where}.{name} is not a dictionary")
                frequency = array(item.get("frequency"), f"{where}.{name}.frequency")
                s_tau = array(item.get("s_tau"), f"{where}.{name}.s_tau")
                if frequency.size != s_tau.size or np.any(s_tau < 0) or np.any(np.diff(frequency) <= 0):
                    raise NoiseError(f"{where}.{name}: spectrum and grid disagree, or the density is negative")
                number(item.get("rate_hz"), f"{where}.{name}.rate_hz")
                if item.get("shaping") not in ("low", "high", "none") or item.get("row") not in ROWS:
                    raise NoiseError(f"{where}.{name}: unknown shaping or row")
        else:
            if not isinstance(value, dict):
                raise NoiseError(f"{where} is missing")
            for key, inner in spec.items():
                if key not in value:
                    raise NoiseError(f"{where}.{key} is missing")
                walk(inner, value[key], f"{where}.{key}")

    walk(REQUIRED, measured, "measured")
    pump_record, vco = measured["pump"], measured["vco"]
    for name in ("s_current", "s_current_bias"):
        if len(pump_record[name]) != len(pump_record["frequency"]) or min(pump_record[name]) < 0:
            raise NoiseError(f"measured.pump.{name} does not match its grid or is negative")
    for name in ("s_nbias", "s_tail"):
        if len(vco[name]) != len(vco["frequency"]) or min(vco[name]) < 0:
            raise NoiseError(f"measured.vco.{name} does not match its grid or is negative")
    if len(vco["phase"]) != len(vco["gamma_rad_per_c"]) or len(vco["phase"]) < 20:
        raise NoiseError("measured.vco needs at least 20 kicks, each with a phase")
    if len(vco["bias_phase"]) != len(vco["s_id_a2_per_hz"]) or min(vco["s_id_a2_per_hz"]) < 0:
        raise NoiseError("measured.vco bias points and densities do not match")
    if not 0 < pump_record["on_time_s"] < 1 / F_REF:
        raise NoiseError("measured.pump.on_time_s lies outside one reference period")
    if measured["temperature_k"] <= 0:
        raise NoiseError("measured.temperature_k is not positive")
    missing = [name for name in COMPLETE_PATHS if name not in measured["paths"]]
    if complete and missing:
        raise NoiseError(f"measured.paths lacks {', '.join(missing)}")


# ----------------------------------------------------------------------
# Loop shaping and jitter
# ----------------------------------------------------------------------

def log_interp(f, fp, values):
    """Log-log interpolation of a density, flat beyond the ends."""
    fp, values = np.asarray(fp, float), np.asarray(values, float)
    floor = max(values.max() * 1e-30, 1e-300)
    return np.exp(np.interp(np.log(f), np.log(fp), np.log(np.maximum(values, floor))))


def sampled(f, fp, s_tau, rate, baseband=True):
    """One-sided density of an edge's timing error seen once per edge at the given rate.

    Noise below half the rate stays where it is; the rest folds down as a
    white floor, so the total per-edge variance is kept.
    """
    fp, s_tau = np.asarray(fp, float), np.asarray(s_tau, float)
    above = fp >= rate / 2
    grid = np.concatenate([[rate / 2], fp[above]])
    folded = 2 / rate * np.trapezoid(log_interp(grid, fp, s_tau), grid)
    low = log_interp(f, fp, s_tau) if baseband else 0.0
    return low + folded


def resistor_density(f, parts, temperature):
    """Voltage density at vtune in V^2/Hz from R1 and R3, the pump taken as an open circuit."""
    r1, c1, c2, r3, c3 = parts
    s = 2j * np.pi * np.asarray(f, float)
    zc1, zc2, zc3 = 1 / (s * c1), 1 / (s * c2), 1 / (s * c3)
    parallel = lambda a, b: a * b / (a + b)  # noqa: E731

    rest = parallel(zc2, r3 + zc3)
    from_r1 = rest / (rest + r1 + zc1) * zc3 / (r3 + zc3)
    left = parallel(zc2, r1 + zc1)
    from_r3 = zc3 / (zc3 + r3 + left)
    kt4 = 4 * BOLTZMANN * temperature
    return kt4 * r1 * np.abs(from_r1) ** 2 + kt4 * r3 * np.abs(from_r3) ** 2


def vco_white(measured):
    """<Gamma^2 S_id> over the cycle, in rad^2 s^-2 Hz^-1: the 1/f^2 phase noise times (2 pi f)^2."""
    vco = measured["vco"]
    gamma = periodic_interp(np.asarray(vco["bias_phase"]), vco["phase"], vco["gamma_rad_per_c"])
    return float(np.mean(gamma ** 2 * np.asarray(vco["s_id_a2_per_hz"])))


def pump_input_density(f, measured, icp):
    """Input-referred timing density in s^2/Hz of the pump, and of its bias, with the units gated on."""
    pump_record = measured["pump"]
    duty = pump_record["on_time_s"] * F_REF
    fp = np.asarray(pump_record["frequency"])
    densities = []
    for name in ("s_current", "s_current_bias"):
        values = np.asarray(pump_record[name])
        white = float(np.min(values[(fp >= 10e6) & (fp <= 1e9)])) if np.any((fp >= 10e6) & (fp <= 1e9)) \
            else float(values[-1])
        spectrum = log_interp(f, fp, values)

        # A gated white current keeps its duty share; a slow one keeps the square of it.
        gated = duty * white + duty ** 2 * np.maximum(spectrum - white, 0)
        densities.append(gated / (icp * F_REF) ** 2)
    return densities


def phase_spectra(measured, parts, icp, kvco, n=16, td=2.2e-9, f_ref=F_REF, f_low=1e4, f_high=200e6,
                  points=4001, complete=True):
    """Frequency grid and the 6.4 GHz output phase density in rad^2/Hz of each row."""
    check_measured(measured, complete)
    if f_ref != F_REF:
        raise NoiseError(f"the measured edges are for a {F_REF / 1e6:g} MHz reference, not {f_ref / 1e6:g}")
    if not 0 < f_low < f_high:
        raise NoiseError("the band must have 0 < f_low < f_high")
    f = np.logspace(np.log10(f_low), np.log10(f_high), points)
    gains = dict(icp=icp, kvco=kvco, n=n, td=td)
    low_pass = np.abs(loop_design.closed_loop(f, parts, **gains)) ** 2
    high_pass = np.abs(1 - loop_design.closed_loop(f, parts, **gains)) ** 2
    shaping = {"low": low_pass, "high": high_pass, "none": np.ones_like(f)}
    to_phase = (2 * np.pi * F_VCO) ** 2
    rows = {row: np.zeros_like(f) for row in ROWS}

    for item in measured["paths"].values():
        s_tau = sampled(f, item["frequency"], item["s_tau"], item["rate_hz"], item.get("baseband", True))
        rows[item["row"]] += to_phase * shaping[item["shaping"]] * s_tau

    pump_own, pump_bias = pump_input_density(f, measured, icp)
    rows["pfd, interp, pump"] += to_phase * low_pass * pump_own
    rows["pump bias"] += to_phase * low_pass * pump_bias

    rows["filter resistors"] += (kvco / f) ** 2 * resistor_density(f, parts, measured["temperature_k"]) * high_pass

    vco = measured["vco"]
    fp = vco["frequency"]
    rows["vco"] += (vco_white(measured) / (2 * np.pi * f) ** 2
                    + (vco["k_tail_hz_per_a"] / f) ** 2 * log_interp(f, fp, vco["s_tail"])) * high_pass
    rows["vco tail bias"] += (vco["k_nbias_hz_per_v"] / f) ** 2 * log_interp(f, fp, vco["s_nbias"]) * high_pass
    return f, rows


def integrated_ps(f, phase_density):
    """rms jitter in ps at the 3.2 GHz output from a 6.4 GHz phase density."""
    output_phase = np.asarray(phase_density) / 4
    return math.sqrt(np.trapezoid(output_phase, f)) / (2 * np.pi * F_OUT) * 1e12


def jitter(measured, parts, icp, kvco, n=16, td=2.2e-9, f_ref=400e6, f_low=1e4, f_high=200e6):
    """Random jitter estimate at the 3.2 GHz output: (total ps rms, {source: ps rms})."""
    f, rows = phase_spectra(measured, parts, icp, kvco, n, td, f_ref, f_low, f_high)
    table = {row: integrated_ps(f, density) for row, density in rows.items()}
    total = math.sqrt(sum(value ** 2 for value in table.values()))
    return total, table


def bias_decision(total, table):
    """Bias rows above a fifth of the total, which then need their own filtered bias."""
    return [row for row in BIAS_ROWS if table[row] > total / 5]


# ----------------------------------------------------------------------
# Driver
# ----------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Random jitter estimate at one corner")
    parser.add_argument("--kvco-mhz", type=float, required=True, help="VCO gain at the lock point, MHz/V")
    parser.add_argument("--icp-ua", type=float, default=160.0)
    parser.add_argument("--band", type=int, choices=range(8), default=BAND,
                        help="VCO band, calibrated at vpark before the VCO decks")
    parser.add_argument("--without-dividers", action="store_true",
                        help="leave out the feedback chain and output path; prints rows, no total, exit 1")
    arguments = parser.parse_args()

    sys.path.insert(0, str(MODEL.parent / "benches"))
    import loop  # noqa: E402

    parts = loop_design.design()
    icp, kvco = arguments.icp_ua * 1e-6, arguments.kvco_mhz * 1e6
    complete = not arguments.without_dividers
    try:
        corner = loop.Corner()
        measured = measure(corner, corner.directory, dividers=complete, band=arguments.band)
        f, rows = phase_spectra(measured, parts, icp, kvco, complete=complete)
        table = {row: integrated_ps(f, density) for row, density in rows.items()}
    except (NoiseError, loop.BenchError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print(f"note: random jitter at {corner.name} is an {ESTIMATE}")
    print(f"note: measured in {measured['seconds']:.0f} s, Kvco {arguments.kvco_mhz:g} MHz/V, "
          f"Icp {arguments.icp_ua:g} uA, 10 kHz to 200 MHz at 3.2 GHz")
    left_out = {"feedback dividers", "cml2cmos and outmux"} if not complete else set()
    for row in ROWS:
        shown = "not measured" if row in left_out else f"{table[row] * 1e3:8.1f} fs"
        print(f"  {row:<22} {shown}")
    result = {"corner": corner.name, "kvco_hz_per_v": kvco, "icp_a": icp, "table_ps": table,
              "estimate": ESTIMATE, "seconds": measured["seconds"]}
    if not complete:
        print("note: partial, the feedback dividers and the output path were left out, "
              "so no total is given")
        result["partial"] = measured["partial"]
    else:
        total = math.sqrt(sum(value ** 2 for value in table.values()))
        over = bias_decision(total, table)
        print(f"  {'total':<22} {total * 1e3:8.1f} fs")
        print(f"note: bias rows over a fifth of the total: {', '.join(over) if over else 'none'}")
        print(f"jitter_ps = {total:.4f}")
        result.update(total_ps=total, bias_over_a_fifth=over)
    with open(Path(corner.directory) / "noise_table.json", "w") as handle:
        json.dump(result, handle, indent=1)
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
