#!/usr/bin/env python3
# ----------------------------------------------------------------------
# loop.py  Closed-loop benches of the PLL
# ----------------------------------------------------------------------
"""Closed-loop benches, run from the project root by signoff.

    build/venv/bin/python benches/loop.py settle
    build/venv/bin/python benches/loop.py cycles

Each mode measures the blocks it needs at the corner first, writes its
decks into $SIGNOFF_DIR and prints its figures as "name = number".
"""

import argparse
import csv
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT / "model"))

import drive  # noqa: E402
import loop_design  # noqa: E402
import loop_measure as lm  # noqa: E402
import model_fit  # noqa: E402
import noise  # noqa: E402
import pll  # noqa: E402
import spur  # noqa: E402
import spur_measure  # noqa: E402
import vco_measure  # noqa: E402
import vco_table  # noqa: E402
import waves  # noqa: E402

# ----------------------------------------------------------------------
# Loop plan
# ----------------------------------------------------------------------
REF_FREQUENCY  = 400e6
REF_PERIOD     = 1 / REF_FREQUENCY
VCO_TARGET     = 6.4e9
RATIO          = 16
PUMP_CURRENT   = 160e-6
NOMINAL_BAND   = 4
SWEEP_DECKS    = 2          # tuning-curve decks run at once
RANGE_MARGIN   = 0.3

# settle run
SETTLE_ERROR   = 103e-12
SETTLE_LEAST   = 100e-12
SETTLE_WITHIN  = 3e-12
REF_PATH_EXCESS = 145e-12
SETTLE_CYCLES  = 10

# cycles run
CYCLES_ERROR   = 50e-12
CYCLES_COUNT   = 10
STARTUP_TIME   = 12.5e-9
VCO_STEP       = 1 / (50 * VCO_TARGET)

TOP_NETLIST    = ROOT / "spice" / "kaiden_clock.spice"
STAND_INS      = BENCHES / "behavioural.spice"
KIT_CELLS      = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Blocks that each run puts on transistors
SETTLE_BLOCKS  = ["bias", "refbuf", "pfd", "interp", "pump_trim", "pump", "lpf", "vwin"]
CYCLES_BLOCKS  = SETTLE_BLOCKS + ["vco_bias", "vco", "div2q", "cml_div2", "cml_load", "cml2cmos",
                                  "tspc_div2", "outmux_enable", "outmux"]
BENCH_KIT      = ["sg13g2_buf_1", "sg13g2_buf_4", "sg13g2_buf_8", "sg13g2_tiehi", "sg13g2_tielo"]
HELPERS        = {"interp": ["interp_line"]}


class BenchError(Exception):
    """A run that cannot give its figures."""


# ----------------------------------------------------------------------
# Corner and netlists
# ----------------------------------------------------------------------

class Corner:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_CORNER", "SIGNOFF_VDD") if not os.environ.get(name)]
        if missing:
            raise BenchError(f"not started by signoff: {', '.join(missing)} unset")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.directory = Path(os.environ["SIGNOFF_DIR"])
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path}: missing")
        self.directory.mkdir(parents=True, exist_ok=True)


def subcircuits(text):
    """Name -> (text, number of element lines) of every .subckt in a netlist."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text, re.M | re.S | re.I):
        body = match.group(0).splitlines()[1:-1]
        elements = [line for line in body if line.strip() and line.lstrip()[0] not in "*+."]
        found[match.group(1).lower()] = (match.group(0), len(elements))
    return found


def support_file(corner, blocks, stand_ins, extra=()):
    """Write the cells a deck needs beyond the netlist; return the files to include."""
    cells = subcircuits(corner.netlist.read_text())
    missing = [block for block in blocks if cells.get(block, ("", 0))[1] == 0]
    if missing and not stand_ins:
        raise BenchError(f"blocks missing or empty in the netlist: {' '.join(missing)}; "
                         "list them in the bench's cell")

    behavioural = subcircuits(STAND_INS.read_text())
    wanted = list(extra)
    for block in missing:
        if block not in behavioural:
            raise BenchError(f"{block} is missing and has no behavioural stand-in")
        wanted += HELPERS.get(block, []) + [block]
        print(f"note: {block} is a behavioural stand-in in this run")
    text = [behavioural[name][0] for name in wanted]

    kit = subcircuits(KIT_CELLS.read_text())
    for name in BENCH_KIT:
        if name not in cells:
            text.append(kit[name][0])

    netlist = corner.netlist
    if missing:
        netlist = corner.directory / "cells.loop.spice"
        kept = corner.netlist.read_text()
        for block in missing:
            if block in cells:
                kept = kept.replace(cells[block][0], "")
        netlist.write_text(kept)
    support = corner.directory / "support.loop.spice"
    support.write_text("\n\n".join(text) + "\n")
    return [corner.header, netlist, support]


def includes(files):
    return "\n".join(f".include {path}" for path in files)


# ----------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------

def simulate(corner, name, deck, outputs):
    """Run one deck in the corner's folder; return (seconds, time points)."""
    path = corner.directory / f"{name}.sp"
    log = corner.directory / f"{name}.log"
    path.write_text(deck)
    for output in outputs:
        (corner.directory / output).unlink(missing_ok=True)

    began = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)],
                            cwd=corner.directory, stdout=subprocess.DEVNULL,
                            stderr=subprocess.STDOUT)
    seconds = time.monotonic() - began

    text = log.read_text(errors="replace") if log.is_file() else ""
    # The title is echoed as "Circuit: ...", and its words are no fault.
    fault = re.search(r"^(?!Circuit:).*(error|timestep too small|singular matrix|aborted).*$", text, re.M | re.I)
    if result.returncode != 0 or fault:
        reason = fault.group(0).strip() if fault else f"exit status {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({reason}); see {log}")
    for output in outputs:
        if not (corner.directory / output).is_file():
            raise BenchError(f"{name}: ngspice wrote no {output}; see {log}")
    points = re.search(r"transient timepoints\s*=\s*(\d+)", text, re.I)
    steps = int(points.group(1)) if points else 0
    print(f"note: {name} took {seconds:.0f} s for {steps} time points")
    return seconds, steps


CONTROL_HEAD = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
run
"""

CONTROL_TAIL = """rusage all
.endc
"""


# ----------------------------------------------------------------------
# Oscillator gain at the corner
# ----------------------------------------------------------------------

# The calibration decks read every band at vpark with park high and the
# held sweep reads 0.07 to 0.10% higher at vpark, so a band frequency from
# the table that sits further from the bench's own sweep is stale.
BAND_TOLERANCE = 0.003


def band_calibration(corner, environ=os.environ, path=None, measure=False):
    """Every band at vpark for the corner, and the table's preset of the point:
    (band frequencies, {band: held tail gate}, swings a side, preset or None, source).

    The bands come from benches/vco_tuning.json, whose fingerprint is checked,
    or are calibrated here when measure is set, the table lacks the point or
    KAIDEN_VCO_TUNING is "measure". What was used is written to vco_bands.json
    in the corner's folder, where scripts/vco_tuning.py reads it."""
    record = None
    if not measure and environ.get("KAIDEN_VCO_TUNING") != "measure":
        try:
            record = vco_table.preset(vco_table.corner_key(environ), path)
        except vco_table.TableError as error:
            raise BenchError(str(error)) from None
    if record is not None:
        bands = [float(hz) for hz in record["band_hz"]]
        holds = dict(enumerate(float(volts) for volts in record[f"band_{vco_table.TAIL}"]))
        swings = [float(volts) for volts in record["band_swing"]]
        source = f"from {vco_table.TABLE.name}"
    else:
        bands, holds, swings = model_fit.band_frequencies(corner, corner.vdd / 2)
        source = "calibrated in this run"
    used = {"band_hz": [round(hz, 1) for hz in bands],
            "band_hold": [round(holds[band], 7) for band in range(8)],
            "band_swing": [round(volts, 5) for volts in swings]}
    (Path(corner.directory) / "vco_bands.json").write_text(json.dumps(used) + "\n")
    return bands, holds, swings, record, source


def check_band(listed_hz, swept_hz):
    """The band's frequency at vpark as calibrated against the bench's own held sweep."""
    try:
        vco_table.check_hz(swept_hz, listed_hz, BAND_TOLERANCE, "the band at vpark")
    except vco_table.TableError as error:
        raise BenchError(str(error)) from None


def check_swing(listed, checked):
    """The swing a side of the preset check in the table against the bench's own."""
    try:
        vco_table.check_swing(checked, listed, "the preset check")
    except vco_table.TableError as error:
        raise BenchError(str(error)) from None


def check_table(environ=os.environ):
    """Fail at once on a stale or garbled preset table, before any deck starts."""
    if environ.get("KAIDEN_VCO_TUNING") == "measure":
        return
    try:
        vco_table.preset(vco_table.corner_key(environ))
    except vco_table.TableError as error:
        raise BenchError(str(error)) from None


def vco_curve(corner, stand_ins):
    """(band, vtune points, frequencies, held tail bias) near 6.4 GHz at this corner.

    The band is the table's preset, which the logic's search keeps, or the
    logic's choice on every band calibrated here off the table. Its curve is
    taken with its tail held, as in lock. Its frequency at vpark and the
    swing of its preset check are checked against the table."""
    low, high = RANGE_MARGIN, corner.vdd - RANGE_MARGIN
    cells = subcircuits(corner.netlist.read_text())
    if cells.get("vco", ("", 0))[1] == 0:
        if not stand_ins:
            raise BenchError("vco missing or empty in the netlist, so f(vtune) cannot be measured")
        print("note: f(vtune) is the nominal plan, 380 MHz/V through 6.4 GHz at vpark")
        vtune = np.linspace(low, high, 5)
        return NOMINAL_BAND, vtune, VCO_TARGET + 380e6 * (vtune - corner.vdd / 2), None

    bands, holds, _, record, source = band_calibration(corner)
    if record is not None:
        band = int(record["band"])
    else:
        try:
            band = drive.logic_band_of(corner, bands)
        except drive.DriveError as error:
            raise BenchError(str(error)) from None
    print(f"note: band {band} is the band the logic keeps "
          f"({' '.join(f'{hz / 1e9:.4f}' for hz in bands)} GHz at vpark, {source})")

    # The preset check runs beside the sweep decks, one ngspice process more.
    with ThreadPoolExecutor(max_workers=1) as pool:
        checked = None if record is None else pool.submit(
            drive.preset_swing, corner, band, float(record["vtune"]), float(record[vco_table.TAIL]))
        try:
            vtune, frequency = vco_measure.sweep_band(corner, band, np.linspace(low, high, 5),
                                                       holds[band], decks=SWEEP_DECKS)
        except (vco_measure.MeasureError, waves.WaveError) as error:
            raise BenchError(f"VCO sweep of band {band}: {error}") from None
        try:
            found = checked and checked.result()
        except drive.DriveError as error:
            raise BenchError(str(error)) from None
    if found:
        swing, tail = found
        print(f"note: preset check at vtune {float(record['vtune']):.4f} V: {swing:.4f} V a side "
              f"against {float(record['check_swing']):.4f} V in the table, its tail ends at "
              f"{tail:.5f} V")
        check_swing(float(record["check_swing"]), swing)
    check_band(bands[band], float(np.interp(corner.vdd / 2, vtune, frequency)))
    if not frequency.min() <= VCO_TARGET <= frequency.max():
        raise BenchError(f"band {band} does not reach {VCO_TARGET / 1e9:g} GHz at {corner.name}")
    print(f"note: band {band} holds its tail gate at {holds[band]:.4f} V")
    return band, np.asarray(vtune), np.asarray(frequency), holds[band]


def lock_point(vtune, frequency):
    """The vtune that gives 6.4 GHz, and the Taylor terms of f(vtune) there in Hz/V^n."""
    degree = min(3, len(vtune) - 1)
    fit = np.polynomial.Polynomial.fit(vtune, frequency, degree)
    roots = [root.real for root in (fit - VCO_TARGET).roots()
             if abs(root.imag) < 1e-9 and vtune.min() <= root.real <= vtune.max()]
    if not roots:
        raise BenchError("f(vtune) does not cross 6.4 GHz inside the control range")
    vlock = min(roots, key=lambda root: abs(root - np.mean(vtune)))
    terms = [float(fit.deriv(order)(vlock)) / factorial for order, factorial in ((1, 1), (2, 2), (3, 6))]
    return float(vlock), terms


# ----------------------------------------------------------------------
# Bench pieces
# ----------------------------------------------------------------------

def reference_source(delay, period):
    """Reference from a kit buffer through 100 ohm and 100 fF."""
    half = period / 2 - 50e-12
    return f"""
* reference
Vrefsrc  refsrc 0 pulse(0 {{vdd}} {delay:.6e} 50p 50p {half:.6e} {period:.6e})
Xrefdrv  refdrv refsrc vddb 0 sg13g2_buf_4
Rref     refdrv ref 100
Cref     ref 0 100f
"""


SUPPLIES = """
* supplies
Vdd      vdd  0 {vdd}
Vddb     vddb 0 {vdd}
"""


# ----------------------------------------------------------------------
# settle
# ----------------------------------------------------------------------

def settle_length(parts, icp, kvco):
    """Reference cycles from pump enable to the end of the settling run.

    The loop fitted at the corner (filter, pump current and VCO gain)
    settles within SETTLE_WITHIN of a SETTLE_ERROR start, and SETTLE_CYCLES
    more follow.
    """
    cycles = loop_design.settle_cycles(parts, SETTLE_ERROR, SETTLE_WITHIN, icp=icp, kvco=kvco)
    return cycles + SETTLE_CYCLES, cycles


def settle_deck(corner, files, run, options):
    """The settling deck; run holds ref_delay, stop, record, vlock, terms, phase0, enable, nodeset."""
    k1, k2, k3 = run["terms"]
    vlock = run["vlock"]
    enable = run["enable"]
    nodeset = f".include {run['nodeset']}" if run.get("nodeset") else ""
    save = f"wrnodev {run['save_nodes']}\n" if run.get("save_nodes") else ""
    return f"""Settling run, transistor detector and pump, phase-domain oscillator
{includes(files)}
.option method=trap {options.options}
{SUPPLIES}
{reference_source(run["ref_delay"], REF_PERIOD)}
* detector, interpolator, pump, filter
Xbias    vdd 0 nbias pbias vpark                               bias
Xrefbuf  vdd 0 ref ref_buf                                     refbuf
Xpfd     vdd 0 ref_buf fb pump_en up dn                        pfd
Xinterp  vdd 0 nbias up dn up0 up1 up2 up3 dn0 dn1 dn2 dn3     interp
Xptrim   vdd 0 nbias trim0 trim1 ntrim                         pump_trim
Xpump    vdd 0 ntrim up0 up1 up2 up3 dn0 dn1 dn2 dn3 pump_en park vctrl vpark pump
Xlpf     vctrl vtune 0                                         lpf
Xvwin    vdd 0 nbias vctrl low high                            vwin

* loop controls
* The pump is enabled one reference period after the first reference edge,
* because the detector's flip-flops come out of the operating point in an
* arbitrary state and the interpolator would spread that into vctrl.
Vensrc   ensrc   0 pwl(0 0 {enable:.6e} 0 {enable + 50e-12:.6e} {{vdd}})
Xendrv   pump_en ensrc vddb 0                                  sg13g2_buf_1
Xpark    park    vdd 0                                         sg13g2_tielo
Xtrim0   trim0   vdd 0                                         sg13g2_tielo
Xtrim1   trim1   vdd 0                                         sg13g2_tielo

* phase-domain oscillator and dividers
Xfb      vdd 0 vtune fb fb_model fbase={VCO_TARGET / RATIO:.9e} ratio={RATIO}
+        vlock={vlock:.6f} k1={k1:.6e} k2={k2:.6e} k3={k3:.6e} phase0={run["phase0"]:.9f}

* loads: two outmux reference inputs, the control logic, the varactor bias
Xlref1   nc1 ref_buf vddb 0 sg13g2_buf_8
Xlref2   nc2 ref_buf vddb 0 sg13g2_buf_8
Xlfb     nc3 fb      vddb 0 sg13g2_buf_1
Xllow    nc4 low     vddb 0 sg13g2_buf_1
Xlhigh   nc5 high    vddb 0 sg13g2_buf_1
Cwref    ref_buf 0 50f
Cwfb     fb      0 10f
Cvtune   vtune   0 1p

{nodeset}
.ic v(vctrl)={vlock:.6f} v(vtune)={vlock:.6f} v(xlpf.zero)={vlock:.6f}
.tran 10p {run["stop"]:.6e} 0 {REF_PERIOD / 50:.6e}
{CONTROL_HEAD}wrdata {run["record"]} v(ref_buf) v(fb) v(vctrl) v(vtune)
{save}{CONTROL_TAIL}.end
"""


def detector_errors(corner, record):
    """(waves, (reference times, fb less ref)) of a settling record at the detector's pins."""
    wave = waves.read(corner.directory / record)
    level = corner.vdd / 2
    reference = waves.crossings(wave["time"], wave["v(ref_buf)"], level, "rise")
    feedback = waves.crossings(wave["time"], wave["v(fb)"], level, "rise")
    return wave, lm.phase_errors(reference, feedback, REF_PERIOD)


def nodeset_from(path):
    """A saved transient state turned into .nodeset lines, a first guess for the operating point."""
    lines = [re.sub(r"^\.ic\b", ".nodeset", line) for line in path.read_text().splitlines()
             if line.startswith(".ic ")]
    if not lines:
        raise BenchError(f"{path}: no node voltages saved")
    target = path.with_suffix(".nodeset.spice")
    target.write_text("\n".join(lines) + "\n")
    return target


def settle(corner, options):
    check_table()
    files = support_file(corner, SETTLE_BLOCKS, options.stand_ins, extra=["fb_model"])

    # Start the feedback edge SETTLE_ERROR after the reference edge at
    # the detector. The reference path (kit buffer, RC, refbuf) is about
    # 145 ps longer than the fb stand-in's edge and output stage at tt, and
    # a short run before the pump is enabled measures the corner's own
    # difference.
    ref_delay = 1e-9
    run = {"ref_delay": ref_delay, "enable": ref_delay + 1.5 * REF_PERIOD,
           "phase0": (ref_delay + SETTLE_ERROR + REF_PATH_EXCESS) / REF_PERIOD}

    # The start run keeps vtune where the stand-in's frequency error is zero,
    # so its edges do not depend on the lock point, and it runs beside the
    # VCO runs that find it. Its last state seeds the settling run's
    # operating point.
    start = dict(run, stop=run["enable"] - 0.2 * REF_PERIOD, record="settle_start.txt",
                 vlock=corner.vdd / 2, terms=(loop_design.KVCO, 0.0, 0.0),
                 save_nodes="settle_start.ic")
    with ThreadPoolExecutor(max_workers=1) as pool:
        started = pool.submit(simulate, corner, "settle_start", settle_deck(corner, files, start, options),
                              ["settle_start.txt", "settle_start.ic"])
        band, vtune, frequency, _ = vco_curve(corner, options.stand_ins)
        vlock, (k1, k2, k3) = lock_point(vtune, frequency)
        print(f"note: band {band}, lock at vtune {vlock:.4f} V, "
              f"Kvco {k1 / 1e6:.0f} MHz/V at {corner.name}")
        started.result()
    _, (_, first) = detector_errors(corner, "settle_start.txt")
    print(f"note: {first[0] * 1e12:.1f} ps before the start was aligned")
    run.update(vlock=vlock, terms=(k1, k2, k3), record="settle_waves.txt",
               ref_delay=ref_delay - (SETTLE_ERROR - first[0]),
               nodeset=nodeset_from(corner.directory / "settle_start.ic"))

    # The lock run for the model's taps and net current goes on beside the
    # settling run, one ngspice process each.
    with ThreadPoolExecutor(max_workers=1) as pool:
        locked = pool.submit(lock_run, corner, vlock)
        settle_runs(corner, options, files, run, locked)


def settle_runs(corner, options, files, run, locked):
    """The settling run, its lock error, and the model fitted at the corner against it."""
    vlock, (k1, _, _), enable = run["vlock"], run["terms"], run["enable"]
    icp, _ = model_fit.pump_current(corner, vlock)
    parts, _ = model_fit.filter_parts(corner, loop_design.design())
    length, model_cycles = settle_length(parts, icp, k1)
    run["stop"] = options.stop_us * 1e-6 if options.stop_us else enable + (length + 1) * REF_PERIOD
    print(f"note: the fitted loop settles within {SETTLE_WITHIN * 1e12:g} ps in "
          f"{model_cycles} cycles at this gain; the run lasts {run['stop'] * 1e6:.3f} us")

    # The reference moves, not the feedback edge, because the phase of
    # the behavioural edge at time zero sets the operating point, which
    # then fails to converge at some corners.
    simulate(corner, "settle", settle_deck(corner, files, run, options), ["settle_waves.txt"])
    wave, (times, errors) = detector_errors(corner, "settle_waves.txt")
    if errors[0] < SETTLE_LEAST:
        raise BenchError(f"the run started {errors[0] * 1e12:.1f} ps off, under "
                         f"{SETTLE_LEAST * 1e12:g} ps")

    with open(corner.directory / "settle_phase.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["cycle", "reference_ns", "error_ps", "vctrl_v"])
        for cycle, (moment, error) in enumerate(zip(times, errors)):
            table.writerow([cycle, f"{moment * 1e9:.4f}", f"{error * 1e12:.3f}",
                            f"{np.interp(moment, wave['time'], wave['v(vctrl)']):.5f}"])

    print(f"note: start error {errors[0] * 1e12:.1f} ps, {errors.size} cycles")
    print(f"lock_error_ps = {abs(lm.peak_error(errors, SETTLE_CYCLES)) * 1e12:.3f}")

    # the model fitted at this corner, from the first reference edge with the pump on
    taps, ripple = locked.result()
    fitted = {"icp": icp, "filter": dict(zip(("r1", "c1", "c2", "r3", "c3"), parts)),
              "tap_delays_s": taps, "net_a": ripple["net_ua"] * 1e-6}
    begin = int(np.nonzero(times > enable)[0][0])
    predicted = pll.phase_step(fitted, k1, errors[begin], errors.size - begin)
    with open(corner.directory / "settle_model.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["cycle", "measured_ps", "model_ps"])
        for cycle, (measured, model_error) in enumerate(zip(errors[begin:], predicted)):
            table.writerow([cycle, f"{measured * 1e12:.3f}", f"{model_error * 1e12:.3f}"])
    print(f"note: model with pump {icp * 1e6:.1f} uA, net {ripple['net_ua']:.3f} uA, "
          f"Kvco {k1 / 1e6:.0f} MHz/V, taps "
          + " ".join(f"{tap * 1e12:.0f}" for tap in taps) + " ps, from cycle "
          f"{begin} ({errors[begin] * 1e12:.1f} ps)")
    print(f"model_error_pct = {pll.model_error_pct(predicted, errors[begin:]):.2f}")


# ----------------------------------------------------------------------
# cycles
# ----------------------------------------------------------------------

def probed_top():
    """The top netlist with a sense source between the pump and vctrl, and one on each block's supply.

    Returns (file name, text, {block: supply source}). The coil's centre tap
    is the oscillator's supply, so the coil counts with the VCO.
    """
    text = TOP_NETLIST.read_text()
    text = re.sub(r"\n\+", " ", text)
    lines = []
    supplies = {}
    found = False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            words[1] = "kaiden_clock_probed"
            line = " ".join(words)
        elif words and words[0].lower().startswith("x"):
            name = words[0].lower()
            if name == "xpump":
                if len(words) < 17 or words[14].lower() != "vctrl":
                    raise BenchError(f"{TOP_NETLIST}: Xpump does not end on vctrl vpark pump")
                words[14] = "vctrl_pump"
                found = True
            nodes = [word.lower() for word in words[1:-1]]
            extra = "\nVpump vctrl_pump vctrl 0" if name == "xpump" else ""
            if "vdd" in nodes:
                source = f"vsup_{name[1:]}"
                words[1 + nodes.index("vdd")] = f"vdd_{name[1:]}"
                extra += f"\n{source} vdd vdd_{name[1:]} 0"
                block = "vco" if name in ("xvco", "xcoil") else name[1:]
                supplies.setdefault(block, []).append(source)
            line = " ".join(words) + extra
        lines.append(line)
    if not found:
        raise BenchError(f"{TOP_NETLIST}: no Xpump instance")
    path = TOP_NETLIST.name.replace(".spice", ".probed.spice")
    return path, "\n".join(lines) + "\n", supplies


def cycles_deck(files, top, vlock, band, align, stop, probes, vdd, error=CYCLES_ERROR,
                record="cycles_waves.txt", title="Ten reference cycles on the transistor deck",
                hold=None):
    """One run: start-up with the pump off, a pause to align the reference to fb, then the measured cycles.

    park is tied low as in lock, so the VCO's tail gate starts at hold, the value
    that the bench's own calibration run left in this band."""
    bits = [(band >> bit) & 1 for bit in range(3)]
    held = "" if hold is None else f"\n+   v(xip.nbias_vco)={hold:.5f}"
    ties = "\n".join(
        f"Xband{bit}   band{bit} vdd 0 {'sg13g2_tiehi' if value else 'sg13g2_tielo'}"
        for bit, value in enumerate(bits))
    level = vdd / 2
    look = align - 2.6 * REF_PERIOD
    return f"""{title}
{includes(files)}
.include {top}
.option method=trap
{SUPPLIES}
{reference_source(0.5e-9, REF_PERIOD)}
* IP
Xip      vdd 0 ref band0 band1 band2 pump_en park trim0 trim1 sel0 sel1 lor clk_i clk_q fb vctrl
+        low high
+        kaiden_clock_probed

* controls: band, PLL clock selected, pump enabled after the alignment
{ties}
Xpark    park vdd 0  sg13g2_tielo
Xtrim0   trim0 vdd 0 sg13g2_tielo
Xtrim1   trim1 vdd 0 sg13g2_tielo
Xsel0    sel0 vdd 0  sg13g2_tiehi
Xsel1    sel1 vdd 0  sg13g2_tielo
Xlor     lor  vdd 0  sg13g2_tielo
Vensrc   ensrc 0 pwl(0 0 {stop:.6e} 0)
Xendrv   pump_en ensrc vddb 0 sg13g2_buf_1

* loads: output buffers and wire, control logic
Xlci     nc1 clk_i vddb 0 sg13g2_buf_8
Xlcq     nc2 clk_q vddb 0 sg13g2_buf_8
Cwci     clk_i 0 50f
Cwcq     clk_q 0 50f
Xlfb     nc3 fb   vddb 0 sg13g2_buf_1
Xllow    nc4 low  vddb 0 sg13g2_buf_1
Xlhigh   nc5 high vddb 0 sg13g2_buf_1

* start-up
* The kick is a charge pulse across the tank, because a voltage preset
* fights the coil in the operating point. Both latches of every CML
* divider are preset off their metastable point, and vctrl and vtune at
* the lock point.
Ikick    xip.tank_n xip.tank_p pwl(0 0 10p 2m 60p 2m 70p 0)
.ic v(vctrl)={vlock:.6f} v(xip.vtune)={vlock:.6f}
+   v(xip.i_p)=1.1 v(xip.i_n)=0.8 v(xip.q_p)=1.1 v(xip.q_n)=0.8
+   v(xip.d4_p)=1.1 v(xip.d4_n)=0.8 v(xip.xdiv4.s_p)=1.1 v(xip.xdiv4.s_n)=0.8
+   v(xip.d8_p)=1.1 v(xip.d8_n)=0.8 v(xip.xdiv8.s_p)=1.1 v(xip.xdiv8.s_n)=0.8{held}
.tran 1p {stop:.6e} 0 {VCO_STEP:.6e}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* start-up with the pump off, then pause
stop when time > {align:.6e}
run
meas tran fb_first when v(fb)={level:.4f} rise=1 td={look:.6e}
meas tran fb_second when v(fb)={level:.4f} rise=2 td={look:.6e}
meas tran ref_seen when v(xip.ref_buf)={level:.4f} rise=1
let period = fb_second - fb_first
let path = ref_seen - 0.5e-9

* The reference restarts so that its edge at the detector leads the third
* fb edge after the pause by the injected error. Its source jumps at the
* pause, so the pump stays off until the reference edge before that.
let target = fb_second + 3 * period
let delay = target - {error:.6e} - path - period
let width = period / 2 - 50e-12
let enable = delay + path + 0.3 * period
let enable_end = enable + 50e-12
echo alignment period $&period path $&path delay $&delay enable $&enable
alter @vrefsrc[pulse] = [ 0 {vdd} $&delay 50p 50p $&width $&period ]
alter @vensrc[pwl] = [ 0 0 $&enable 0 $&enable_end {vdd} ]
delete all
resume
wrdata {record} {' '.join(probes)}
rusage all
.endc
.end
"""


def cycles(corner, options):
    check_table()
    stand_ins = options.stand_ins
    band, vtune, frequency, hold = vco_curve(corner, stand_ins)
    vlock, _ = lock_point(vtune, frequency)
    print(f"note: band {band}, lock at vtune {vlock:.4f} V at {corner.name}")

    files = support_file(corner, CYCLES_BLOCKS, stand_ins)
    top_name, top_text, supplies = probed_top()
    top = corner.directory / top_name
    top.write_text(top_text)
    level = corner.vdd / 2
    probes = ["v(xip.ref_buf)", "v(fb)", "v(clk_i)", "v(clk_q)", "v(vctrl)", "v(pump_en)",
              "i(vdd)", "i(v.xip.vpump)"]
    probes += [f"i(v.xip.{source})" for sources in supplies.values() for source in sources]

    align = STARTUP_TIME + 3 * REF_PERIOD
    stop = align + (CYCLES_COUNT + 2.6) * REF_PERIOD
    simulate(corner, "cycles", cycles_deck(files, top, vlock, band, align, stop, probes, corner.vdd,
                                           hold=hold),
             ["cycles_waves.txt"])
    log = (corner.directory / "cycles.log").read_text(errors="replace")
    if not re.search(r"^alignment period", log, re.M):
        raise BenchError(f"cycles: the alignment step printed nothing; see {corner.directory / 'cycles.log'}")

    wave = waves.read(corner.directory / "cycles_waves.txt")
    t = wave["time"]
    feedback = waves.crossings(t, wave["v(fb)"], level, "rise")
    late = feedback[(feedback > align - 3 * REF_PERIOD) & (feedback < align)]
    if late.size < 2:
        raise BenchError(f"fb gave {feedback.size} edges in {align * 1e9:.1f} ns, "
                         "so the oscillator or the dividers did not start")
    period = float(np.mean(np.diff(late)))
    print(f"note: free-running fb period {period * 1e12:.2f} ps, VCO {RATIO / period / 1e9:.4f} GHz")

    enabled = waves.crossings(t, wave["v(pump_en)"], level, "rise")
    reference = waves.crossings(t, wave["v(xip.ref_buf)"], level, "rise")
    if enabled.size != 1:
        raise BenchError(f"pump_en rose {enabled.size} times, not once")
    after = reference[reference > enabled[0]]
    if after.size < CYCLES_COUNT:
        raise BenchError(f"{after.size} reference edges after the pump was enabled, not {CYCLES_COUNT}")
    window = (after[0] - period / 8, after[0] - period / 8 + CYCLES_COUNT * period)

    inside = (reference >= window[0]) & (reference < window[1])
    times, errors = lm.phase_errors(reference[inside], feedback, period)
    if times.size != CYCLES_COUNT:
        raise BenchError(f"{times.size} paired cycles in the window, not {CYCLES_COUNT}")
    delivered = lm.charge(t, wave["i(v.xip.vpump)"], *window)

    print(f"note: phase errors (ps) {' '.join(f'{e * 1e12:.1f}' for e in errors)}")
    print(f"note: pump charge {delivered * 1e15:.2f} fC in the window")
    print(f"count_error = {lm.count_error(reference, feedback, *window)}")
    print(f"correction_ratio = {lm.correction_ratio(delivered, errors, PUMP_CURRENT):.4f}")
    power = lm.average_power(t, -wave["i(vdd)"], corner.vdd, *window)
    print(f"power_mw = {power * 1e3:.3f}")
    blocks = {block: lm.average_power(t, sum(wave[f"i(v.xip.{source})"] for source in sources),
                                      corner.vdd, *window) for block, sources in supplies.items()}
    for block, value in blocks.items():
        print(f"power_{block}_mw = {value * 1e3:.3f}")
    if abs(sum(blocks.values()) - power) > 0.02 * power:
        raise BenchError(f"the blocks draw {sum(blocks.values()) * 1e3:.3f} mW in all, "
                         f"the supply gives {power * 1e3:.3f} mW")
    for side in ("i", "q"):
        duty = waves.duty(t, wave[f"v(clk_{side})"], level, start=window[0])
        print(f"duty_{side}_pct = {duty * 100:.2f}")
    i_rises = waves.crossings(t, wave["v(clk_i)"], level, "rise")
    q_rises = waves.crossings(t, wave["v(clk_q)"], level, "rise")
    i_rises = i_rises[i_rises >= window[0]]
    q_rises = q_rises[q_rises >= i_rises[0]]
    print(f"iq_error_deg = {lm.iq_error_deg(i_rises, q_rises[q_rises < i_rises[-1]]):.3f}")


# ----------------------------------------------------------------------
# transistors: the whole loop on transistors until it has settled
# ----------------------------------------------------------------------

LOCK_ERROR     = CYCLES_ERROR       # preset phase error at pump enable
LOCK_WITHIN    = 5e-12              # settled: within half the specification's lock limit

# Enabling the pump steps vctrl down by about 40 mV at tt, and the loop's
# zero pulls that back with a time constant of about 90 reference cycles,
# so the run lasts well beyond the phase step's own settling.
LOCK_CYCLES    = 220


def transistors(corner, options):
    """The cycles deck, run on for LOCK_CYCLES or twice the fitted loop's settling from LOCK_ERROR.

    Outside CI (make lock-transistors): every block on transistors, the
    logic's outputs tied as the logic drives them in lock.
    """
    band, vtune, frequency, hold = vco_curve(corner, options.stand_ins)
    vlock, (k1, _, _) = lock_point(vtune, frequency)
    icp, _ = model_fit.pump_current(corner, vlock)
    parts, _ = model_fit.filter_parts(corner, loop_design.design())
    predicted = loop_design.settle_cycles(parts, LOCK_ERROR, LOCK_WITHIN, icp=icp, kvco=k1)
    count = max(LOCK_CYCLES, 2 * predicted + SETTLE_CYCLES)
    print(f"note: band {band}, lock at vtune {vlock:.4f} V, pump {icp * 1e6:.1f} uA, "
          f"Kvco {k1 / 1e6:.0f} MHz/V at {corner.name}")
    print(f"note: the fitted loop settles within {LOCK_WITHIN * 1e12:g} ps of a "
          f"{LOCK_ERROR * 1e12:g} ps start in {predicted} cycles; the run lasts {count} cycles")

    files = support_file(corner, CYCLES_BLOCKS, options.stand_ins)
    top_name, top_text, _ = probed_top()
    top = corner.directory / top_name
    top.write_text(top_text)
    level = corner.vdd / 2
    probes = ["v(xip.ref_buf)", "v(fb)", "v(vctrl)", "v(xip.vtune)", "v(pump_en)"]
    align = STARTUP_TIME + 3 * REF_PERIOD

    # The whole deck runs slower than the VCO bench's curve at the same
    # vtune (the dividers and converters load the tank), and a type-II loop
    # takes about a microsecond to pull in a 0.2% offset. A start-up run
    # with the pump off measures the offset, and the main run presets vtune
    # by it, so that the run shows the phase step alone.
    simulate(corner, "transistors_start", cycles_deck(
        files, top, vlock, band, align, align + 0.2 * REF_PERIOD, probes, corner.vdd,
        error=LOCK_ERROR, record="transistors_start.txt", title="Start-up of the whole loop, pump off",
        hold=hold),
        ["transistors_start.txt"])
    start = waves.read(corner.directory / "transistors_start.txt")
    feedback = waves.crossings(start["time"], start["v(fb)"], level, "rise")
    late = feedback[(feedback > align - 3 * REF_PERIOD) & (feedback < align)]
    if late.size < 2:
        raise BenchError(f"fb gave {feedback.size} edges in {align * 1e9:.1f} ns in the start-up run")
    running = RATIO / float(np.mean(np.diff(late)))
    preset = vlock + (VCO_TARGET - running) / k1
    print(f"note: the VCO runs at {running / 1e9:.4f} GHz at vtune {vlock:.4f} V on the whole deck, "
          f"so vtune starts at {preset:.4f} V")

    stop = align + (count + 2.6) * REF_PERIOD
    seconds, steps = simulate(corner, "transistors", cycles_deck(
        files, top, preset, band, align, stop, probes, corner.vdd, error=LOCK_ERROR,
        record="transistors_waves.txt", title="Whole loop on transistors from a preset phase step",
        hold=hold),
        ["transistors_waves.txt"])
    transistors_figures(corner, count, running, stop, seconds, steps)


def transistors_again(corner, options):
    """The figures of a finished transistors run, measured again from its record and logs."""
    notes = (corner.directory / "command.log").read_text(errors="replace")
    log = (corner.directory / "transistors.log").read_text(errors="replace")
    found = [re.search(pattern, text) for pattern, text in (
        (r"the run lasts (\d+) cycles", notes), (r"the VCO runs at (\S+) GHz", notes),
        (r"Total analysis time \(seconds\) = (\S+)", log), (r"Transient timepoints = (\d+)", log))]
    if not all(found):
        raise BenchError(f"{corner.directory}: the notes or the log of a finished run are incomplete")
    count, running = int(found[0].group(1)), float(found[1].group(1)) * 1e9
    stop = STARTUP_TIME + 3 * REF_PERIOD + (count + 2.6) * REF_PERIOD
    transistors_figures(corner, count, running, stop, float(found[2].group(1)), int(found[3].group(1)))


def transistors_figures(corner, count, running, stop, seconds, steps):
    """Phase record and figures of the transistors run."""
    level = corner.vdd / 2
    wave = waves.read(corner.directory / "transistors_waves.txt")
    t = wave["time"]
    feedback = waves.crossings(t, wave["v(fb)"], level, "rise")
    reference = waves.crossings(t, wave["v(xip.ref_buf)"], level, "rise")
    enabled = waves.crossings(t, wave["v(pump_en)"], level, "rise")
    if enabled.size != 1:
        raise BenchError(f"pump_en rose {enabled.size} times, not once")
    after = reference[reference > enabled[0]]
    times, errors = lm.phase_errors(after, feedback, REF_PERIOD)
    if times.size < count:
        raise BenchError(f"{times.size} paired cycles after the pump was enabled, not {count}")
    outside = np.nonzero(np.abs(errors) > LOCK_WITHIN)[0]
    settled = int(outside[-1] + 1) if outside.size else 0

    with open(corner.directory / "transistors_phase.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["cycle", "reference_ns", "error_ps", "vctrl_v", "vtune_v"])
        for cycle, (moment, error) in enumerate(zip(times, errors)):
            table.writerow([cycle, f"{moment * 1e9:.4f}", f"{error * 1e12:.3f}",
                            f"{np.interp(moment, t, wave['v(vctrl)']):.5f}",
                            f"{np.interp(moment, t, wave['v(xip.vtune)']):.5f}"])
    print(f"note: phase errors (ps) {' '.join(f'{e * 1e12:.1f}' for e in errors)}")
    print(f"start_error_ps = {errors[0] * 1e12:.3f}")
    print(f"settled_cycles = {settled}")
    print(f"free_running_ghz = {running / 1e9:.5f}")
    print(f"lock_error_ps = {abs(lm.peak_error(errors, SETTLE_CYCLES)) * 1e12:.3f}")
    print(f"count_error = {lm.count_error(reference, feedback, times[0] - REF_PERIOD / 8, times[-1] + REF_PERIOD / 8)}")
    print(f"simulated_ns = {stop * 1e9:.1f}")
    print(f"run_minutes = {seconds / 60:.1f}")
    print(f"time_points = {steps}")
    if settled > errors.size - SETTLE_CYCLES:
        raise BenchError(f"the loop is not within {LOCK_WITHIN * 1e12:g} ps over the last "
                         f"{SETTLE_CYCLES} cycles")


# ----------------------------------------------------------------------
# model
# ----------------------------------------------------------------------

CLAMP_MARGIN   = 0.25       # V from each rail, the clamp levels of the plan
DRIFT_BAND     = 4
TRIMS          = {"up": (1, 0), "down": (0, 1)}
CLOSE_PHASES   = (-1000, 1000)      # ps, fb less ref at loop close
MODEL_LOCK_PERIODS = (8, 8)         # reference periods to settle, then to record
CURVE_OFFSETS  = (-0.2, 0.0, 0.2)


def lock_run(corner, vlock, trim=(0, 0)):
    """Detector, interpolator and pump in lock at vlock: (tap delays, ripple figures)."""
    data, text, start = spur.locked_run(corner.header, corner.netlist, corner.directory,
                                        corner.vdd, vlock, " ".join(model_fit.TAPS), "model_lock",
                                        trim=trim, periods=MODEL_LOCK_PERIODS)
    taps = model_fit.tap_delays(data, corner.vdd / 2, start, REF_PERIOD)
    impedance = spur_measure.log_value(text, "z400_ohm")
    return taps, spur_measure.figures(data, impedance, start, MODEL_LOCK_PERIODS[1])


def fit_corner(corner, stand_ins=False, calibration=None):
    """Measure the blocks at the corner and return the model's parameter dict.

    calibration is (band frequencies, held tail gates) when the bench has
    already calibrated every band at vpark."""
    vpark = corner.vdd / 2
    low, high = RANGE_MARGIN, corner.vdd - RANGE_MARGIN
    vwin_low, vwin_high = vco_measure.lock_range(corner.vdd)
    fitted = {"vdd": corner.vdd, "vpark": vpark,
              "clamp_low": CLAMP_MARGIN, "clamp_high": corner.vdd - CLAMP_MARGIN,
              "vwin_low": vwin_low, "vwin_high": vwin_high}

    # oscillator: each band at vpark, the chosen band's curve, drift
    fitted["band_hz"], holds = calibration or model_fit.band_frequencies(corner, vpark)[:2]
    band = pll.search_band(fitted)
    points = sorted({round(low, 4), round(high, 4)} |
                    {round(vpark + offset, 4) for offset in CURVE_OFFSETS})
    fitted["curve_band"] = band
    fitted["curve_vctrl"], fitted["curve_hz"] = model_fit.tuning_curve(corner, band, points, holds[band])
    fitted["drift_hz"], ends = model_fit.drift(corner, DRIFT_BAND, vpark, holds[DRIFT_BAND])
    print(f"note: band {band} is nearest {VCO_TARGET / 1e9:g} GHz at vpark; band {DRIFT_BAND} at "
          f"vpark {ends[model_fit.COLD] / 1e9:.4f} GHz at {model_fit.COLD} C, "
          f"{ends[model_fit.HOT] / 1e9:.4f} GHz at {model_fit.HOT} C")

    # pump, filter, detector and interpolator at the corner's lock point; the
    # lock run goes on beside the short block runs, one ngspice process each
    middle = [point for point in pll.lock_points(dict(fitted, icp=0, filter={}, delay_s=0))
              if point[0] == "middle"][0]
    vlock = middle[2]
    with ThreadPoolExecutor(max_workers=1) as pool:
        locked = pool.submit(lock_run, corner, vlock)
        currents, misfit = fit_blocks(corner, fitted, vlock)
        fitted["tap_delays_s"], ripple = locked.result()
    fitted["delay_s"] = REF_PERIOD / 2 + float(np.mean(fitted["tap_delays_s"]))
    fitted["i400_a"] = ripple["i400_ua"] * 1e-6
    fitted["z400_ohm"] = ripple["z400_ohm"]
    fitted["net_a"] = ripple["net_ua"] * 1e-6

    print(f"note: lock point {vlock:.4f} V; pump {currents['up'] * 1e6:.2f} uA up, "
          f"{-currents['dn'] * 1e6:.2f} uA down; filter "
          + "  ".join(f"{name} {value:.4g}" for name, value in fitted["filter"].items())
          + f" (fit within {misfit * 100:.2f}%); trimmed "
          + "  ".join(f"{name} {value * 1e6:.1f} uA" for name, value in fitted["icp_trim"].items())
          + f"; park path {fitted['park_r']:.0f} ohm")
    print("note: tap delays after the reference edge "
          + " ".join(f"{delay * 1e12:.0f}" for delay in fitted["tap_delays_s"]) + " ps; "
          f"ripple {ripple['i400_ua']:.3f} uA at 400 MHz, net {ripple['net_ua']:.3f} uA")
    return fitted


def fit_blocks(corner, fitted, vlock):
    """Pump current with each trim, filter and park path at the lock point, into fitted."""
    fitted["icp"], currents = model_fit.pump_current(corner, vlock)
    fitted["icp_trim"] = {"none": fitted["icp"]}
    for name, bits in TRIMS.items():
        fitted["icp_trim"][name], _ = model_fit.pump_current(corner, vlock, bits)
    nominal = loop_design.design()
    parts, misfit = model_fit.filter_parts(corner, nominal)
    fitted["filter"] = dict(zip(("r1", "c1", "c2", "r3", "c3"), parts))
    fitted["park_r"] = model_fit.park_resistance(corner)
    fitted["park_slew"], times = park_driver(corner)
    print(f"note: park driver within {PARK_BAND * 1e3:g} mV of vpark {times[0] * 1e9:.1f} ns after "
          f"park from 0 V and {times[1] * 1e9:.1f} ns from vdd: "
          f"{fitted['park_slew'] / 1e6:.2f} V/us in the plant")
    return currents, misfit


# The pump's park driver holds vctrl at vpark through an amplifier, so the
# path is no resistance: its saturated currents at vpark -/+ 0.1 V give
# park_r, while from a rail it settles in the time its amplifier takes to
# slew. The plant takes that time as a slew of vctrl towards vpark.
PARK_BAND = 0.025            # V, a count of the band search at 1 GHz/V
PARK_RUN = 600e-9
PARK_RISE = 10e-9

PARK_DRIVER_DECK = """park driver from 0 V and from vdd on the filter
.include {header}
.include {netlist}
vdd    vdd  0  {vdd}
xbias  vdd 0 nbias pbias vpark  bias
vpe    pump_en 0  0
vtr    trim 0  0
xtrim  vdd 0 nbias trim trim ntrim  pump_trim
vpa    park 0  pwl(0 0 {rise} 0 {rise_end} {vdd})
xlow   vdd 0 ntrim trim trim trim trim trim trim trim trim pump_en park vctrl_l vpark  pump
xlpfl  vctrl_l vtune_l 0  lpf
xhigh  vdd 0 ntrim trim trim trim trim trim trim trim trim pump_en park vctrl_h vpark  pump
xlpfh  vctrl_h vtune_h 0  lpf
* With park low the driver's pg and pz touch only gates and capacitors, so
* the initial solution is singular there unless they are given a level.
.ic v(vctrl_l)=0 v(vtune_l)=0 v(xlpfl.zero)=0 v(vctrl_h)={vdd} v(vtune_h)={vdd} v(xlpfh.zero)={vdd}
.ic v(xlow.pz)={vdd} v(xhigh.pz)={vdd}
.options method=trap
.control
set num_threads=1
tran 0.1n {run} 0 0.5n
let vpark0 = v(vpark)[0]
let late = time - {rise}
let a = vecmax(late * (abs(v(vctrl_l) - vpark0) gt {band}))
let b = vecmax(late * (abs(v(vtune_l) - vpark0) gt {band}))
let t_low = (a + b + abs(a - b)) / 2
let a = vecmax(late * (abs(v(vctrl_h) - vpark0) gt {band}))
let b = vecmax(late * (abs(v(vtune_h) - vpark0) gt {band}))
let t_high = (a + b + abs(a - b)) / 2
echo "park_low_s = $&t_low"
echo "park_high_s = $&t_high"
echo "park_vpark = $&vpark0"
.endc
.end
"""


def park_slew(low_s, high_s, vpark, vdd, run=PARK_RUN - PARK_RISE):
    """Slew of vctrl towards vpark, V/s, from the settling times from 0 V and from vdd.

    The slower of the two sides is taken, so the plant parks no sooner than
    the driver from either rail."""
    for name, value in (("from 0 V", low_s), ("from vdd", high_s)):
        if not 0 < value < 0.98 * run:
            raise BenchError(f"the park driver did not settle {name} within {run * 1e9:.0f} ns "
                             f"({value * 1e9:.1f} ns)")
    if not 0 < vpark < vdd:
        raise BenchError(f"vpark {vpark:.4f} V lies outside 0 to {vdd:.3f} V")
    return min(vpark / low_s, (vdd - vpark) / high_s)


def park_driver(corner):
    """Slew of the park driver, V/s, and its settling times (from 0 V, from vdd), s."""
    text = model_fit.run_deck(corner, "model_park_driver", PARK_DRIVER_DECK.format(
        header=corner.header, netlist=corner.netlist, vdd=corner.vdd, rise=PARK_RISE,
        rise_end=PARK_RISE + 50e-12, run=PARK_RUN, band=PARK_BAND))
    values = model_fit.log_values(text, ["park_low_s", "park_high_s", "park_vpark"])
    times = (values["park_low_s"], values["park_high_s"])
    return park_slew(*times, values["park_vpark"], corner.vdd), times


def model(corner, options):
    # Every band at vpark comes from the checked table, as in the settle and
    # cycles benches, and this run measures the preset's swing and the kept
    # band's frequency at vpark against it. make vco-tuning runs this bench
    # with KAIDEN_VCO_TUNING=measure, and then every band is calibrated here
    # and written for the table.
    check_table()
    bands, holds, _, record, source = band_calibration(corner)
    calibration = bands, holds
    band = pll.search_band({"band_hz": bands})
    hold = holds[band]
    print(f"note: bands at vpark {source}; noise decks in band {band}, tail gate held at {hold:.4f} V")
    with ThreadPoolExecutor(max_workers=2) as pool:
        measured = pool.submit(noise.measure, corner, corner.directory / "noise", band=band, hold=hold)
        checked = None if record is None else pool.submit(
            drive.preset_swing, corner, int(record["band"]), float(record["vtune"]),
            float(record[vco_table.TAIL]))

        def check_preset(fitted):
            curve_hz = float(np.interp(corner.vdd / 2, fitted["curve_vctrl"], fitted["curve_hz"]))
            check_band(bands[fitted["curve_band"]], curve_hz)
            if checked is None:
                return
            try:
                swing, tail = checked.result()
            except drive.DriveError as error:
                raise BenchError(str(error)) from None
            print(f"note: preset check at vtune {float(record['vtune']):.4f} V: {swing:.4f} V a side "
                  f"against {float(record['check_swing']):.4f} V in the table, its tail ends at "
                  f"{tail:.5f} V")
            check_swing(float(record["check_swing"]), swing)

        model_figures(corner, options, measured, calibration, check_preset)


def model_figures(corner, options, measured, calibration=None, check=None):
    fitted = fit_corner(corner, options.stand_ins, calibration)
    if check is not None:
        check(fitted)
    record = corner.directory / "model_corner.json"
    record.write_text(json.dumps({"corner": corner.name, "values": fitted}, indent=1) + "\n")

    points = pll.lock_points(fitted)
    for label, band, vctrl, kvco, residual in points:
        icp = pll.pump_current(fitted, residual)
        figures = pll.loop_figures(fitted, kvco, icp)
        print(f"note: {label} lock point, band {band} {residual * 100:+.2f}% at vpark, locks at "
              f"{vctrl:.4f} V, Kvco {kvco / 1e6:.0f} MHz/V, trim {pll.trim_for(residual)} "
              f"{icp * 1e6:.1f} uA: crossover {figures['crossover_mhz']:.2f} MHz, "
              f"margin {figures['phase_margin_deg']:.1f} deg")
        print(f"bandwidth_mhz = {figures['bandwidth_mhz']:.3f}")
        print(f"peaking_db = {figures['peaking_db']:.3f}")

    need_low, need_high, room_low, room_high = pll.control_budget(fitted)
    print(f"note: control-voltage budget below vpark {need_low:.3f} V of {room_low:.3f} V, "
          f"above {need_high:.3f} V of {room_high:.3f} V "
          f"({'closes' if need_low <= room_low and need_high <= room_high else 'does not close'})")

    # The lock run's ripple scales with the pump current that each lock point's trim sets.
    spurs = [spur_measure.sideband_dbc(fitted["i400_a"] * pll.pump_current(fitted, residual)
                                       / fitted["icp"], fitted["z400_ohm"], kvco=kvco)
             for _, _, _, kvco, residual in points]
    print(f"note: spur at the lock points {' '.join(f'{value:.1f}' for value in spurs)} dBc")
    print(f"spur_dbc = {max(spurs):.2f}")

    # The logic's runs go on beside the noise decks, one process each way.
    params = corner.directory / "model_params.json"
    params.write_text(json.dumps({"corners": {corner.name: fitted}}, indent=1) + "\n")
    band = pll.search_band(fitted)
    worst = max(pll.residual_limits(fitted, band)) * 100
    runs = [("lock", ["--phase-ps", f"{phase:g}", "--residual-pct", f"{worst:.3f}"])
            for phase in CLOSE_PHASES] + [("lor", [])]
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        logic_runs = [pool.submit(logic_entry, corner, kind, params, extra) for kind, extra in runs]
        jitter_figures(corner, fitted, points, measured)
        found = [run.result() for run in logic_runs]

    # lock time and loss-of-reference flag with the logic in Icarus
    for phase, value in zip(CLOSE_PHASES, found):
        print(f"note: lock from reset at {worst:+.2f}% residual, closing {phase:+g} ps: {value:.3f} us")
        print(f"lock_time_us = {value:.4f}")
    print(f"lor_flag_ns = {found[-1]:.2f}")


def jitter_figures(corner, fitted, points, measured):
    """Random jitter at the corner's own lock point, with its table by source."""
    middle = [point for point in points if point[0] == "middle"][0]

    # A run that cannot give the estimate prints no figure, and the row then
    # fails at the corner it is judged at; the other figures still stand.
    try:
        measured = measured.result()
        f, rows = noise.phase_spectra(measured, pll.filter_parts(fitted),
                                      pll.pump_current(fitted, middle[4]), middle[3],
                                      td=fitted["delay_s"])
    except noise.NoiseError as error:
        print(f"note: no jitter estimate at {corner.name}: {error}")
        return
    table = {source: noise.integrated_ps(f, density) for source, density in rows.items()}
    total = float(np.sqrt(sum(value ** 2 for value in table.values())))

    # phase noise at the 3.2 GHz output, L(f) = S_phi / 2 of the divided phase
    with open(corner.directory / "noise_spectra.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz"] + [f"{source} dbc_hz" for source in rows] + ["total dbc_hz"])
        densities = np.array([rows[source] / 4 for source in rows])
        for index in range(0, f.size, 20):
            values = list(densities[:, index]) + [densities[:, index].sum()]
            writer.writerow([f"{f[index]:.6e}"] + [f"{10 * np.log10(max(value / 2, 1e-30)):.2f}"
                                                   for value in values])
    print(f"note: {noise.ESTIMATE}")
    for source, value in table.items():
        print(f"note: jitter of {source:<22} {value * 1e3:7.1f} fs")
    for row in noise.bias_decision(total, table):
        print(f"note: {row} is over a fifth of the jitter")
    print(f"jitter_ps = {total:.4f}")


def logic_entry(corner, kind, params, extra):
    """One run of the logic around the corner's model; its figure."""
    command = [sys.executable, str(BENCHES / "logic.py"), kind, "--params", str(params),
               "--corner", corner.name] + extra
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    name = "lock_time_us" if kind == "lock" else "lor_flag_ns"
    found = re.findall(rf"^{name} = (\S+)$", result.stdout, re.M)
    if result.returncode != 0 or len(found) != 1:
        raise BenchError(f"logic {kind} entry failed: {result.stderr.strip()[-300:]}")
    return float(found[0])


# ----------------------------------------------------------------------
# Entry

# ----------------------------------------------------------------------

MODES = {"settle": settle, "cycles": cycles, "model": model, "transistors": transistors,
         "transistors-again": transistors_again}


def main():
    parser = argparse.ArgumentParser(description="Closed-loop benches of the PLL")
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--stand-ins", action="store_true",
                        help="replace missing blocks by the behavioural stand-ins")
    parser.add_argument("--stop-us", type=float, default=None,
                        help="length of the settling run in us, for trial runs")
    parser.add_argument("--options", default="",
                        help="more ngspice options for the settling run, for trial runs")
    arguments = parser.parse_args()
    try:
        MODES[arguments.mode](Corner(), arguments)
    except (BenchError, waves.WaveError, model_fit.FitError, spur_measure.MeasureError,
            vco_measure.MeasureError, noise.NoiseError, ValueError) as error:
        print(f"loop {arguments.mode}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
