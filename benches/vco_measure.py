# ----------------------------------------------------------------------
# vco_measure.py  VCO band sweeps, tuning curves and device stress
# ----------------------------------------------------------------------
import csv
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import waves

MARGIN          = 0.3                   # control range ends, V from each rail
LOCK_MARGIN     = 0.35                  # vwin flags, V from each rail
KVCO_OFFSETS    = (-0.25, 0.0, 0.25)    # from vpark, V
KVCO_STEP       = 0.05                  # either side of a Kvco point, V
STEPS_PER_CYCLE = 50
NOMINAL_HZ      = 6.4e9
RUN_TIME        = 6e-9
SETTLE_TIME     = 3e-9
MIN_SWING       = 0.1                   # differential peak below this is no oscillation, V

# amplitude calibration
CAL_START       = 60e-9                 # first band, from an empty hold node
CAL_PRESET      = 0.3                   # hold node preset below oscillation at every corner, V
CAL_PRESET_RUN  = 75e-9                 # first band, from the preset
CAL_STEP        = 40e-9                 # each further band, a neighbour of the one before
CAL_READ        = 3e-9                  # end of each band window that is read
CAL_EARLIER     = 6e-9                  # the settling window ends this much before the read
CAL_MOVES       = 0.2e-3                # most the tail may move between the two windows, V
CAL_KICK        = "pulse(0 20u 0 10p 10p 50p 2n)"

# The amplitude loop settles with a time constant of about 9 ns at ss_hot
# and then creeps, so 40 ns after a band step the tail there still moves
# 0.07 to 0.13 mV in 6 ns. A read that moves more than CAL_MOVES is
# refused; two calibrations of one band then agree within 0.5 mV.

# preset check: the preset band at its vtune from the table's tail, held
# while the tank starts and then calibrating
CHECK_TIME      = 30e-9
CHECK_HELD      = 5e-9

VCO_PORTS = ("vdd", "vss", "nbias", "tank_p", "tank_n", "vtune", "band0", "band1", "band2")
BIAS_PORTS = ("vdd", "vss", "nbias", "park", "tank_p", "tank_n", "nbias_vco")
STRESSED_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
BENCH_NETS = dict(zip(VCO_PORTS, ("vdd_vco", "0", "nbias_vco", "tank_p", "tank_n", "vtune",
                                  "band0", "band1", "band2")))
BIAS_NETS = dict(zip(BIAS_PORTS, ("vdd", "0", "nbias", "park", "tank_p", "tank_n", "nbias_vco")))
STRESS_GROUPS = (("vco", "xvco", BENCH_NETS), ("vco_bias", "xvbias", BIAS_NETS))


class MeasureError(Exception):
    """A sweep or table that cannot give the figure asked for."""


# ----------------------------------------------------------------------
# Control points
# ----------------------------------------------------------------------

def control_range(vdd):
    """Lowest and highest vtune of the control range at this supply."""
    return MARGIN, vdd - MARGIN


def lock_range(vdd):
    """Lowest and highest vtune at which lock is held: the loop rails a
    band outside the vwin flags, so the band rows are judged inside them."""
    return LOCK_MARGIN, vdd - LOCK_MARGIN


def base_points(vdd):
    """Range ends, vpark and vpark +/- 0.25 V."""
    vpark = vdd / 2
    low, high = control_range(vdd)
    return sorted({round(low, 4), round(high, 4)} | {round(vpark + offset, 4) for offset in KVCO_OFFSETS})


def kvco_points(vdd):
    """Points either side of each Kvco point, for the difference."""
    vpark = vdd / 2
    return sorted({round(vpark + offset + sign * KVCO_STEP, 4)
                   for offset in KVCO_OFFSETS for sign in (-1, 1)})


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def band_bits(band):
    if not 0 <= band <= 7:
        raise MeasureError(f"band {band} is outside 0 to 7")
    return [(band >> bit) & 1 for bit in range(3)]


def vco_devices(netlist_text, subckt="vco"):
    """(name, nets) of every stressed device in the subcircuit: lv MOS and kit cells."""
    devices = []
    inside = False
    for raw in netlist_text.splitlines():
        line = raw.split(";")[0].split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            continue
        model, nets = plain[-1].lower(), [net.lower() for net in plain[:-1]]
        if model in STRESSED_MODELS or model.startswith("sg13g2_"):
            devices.append((words[0].lower(), nets))
    if not devices:
        raise MeasureError(f"no transistor found in subcircuit {subckt}")
    return devices


def probe_name(net, ports, instance="xvco"):
    """The top-level vector of a net of the instance in the bench deck."""
    if net in ports:
        top = ports[net]
        return None if top == "0" else f"v({top})"
    return f"v({instance}.{net})"


def stress_groups(netlist_text):
    """(instance, ports, devices) of the VCO and its bias block, as the bench decks place them."""
    return [(instance, ports, vco_devices(netlist_text, subckt))
            for subckt, instance, ports in STRESS_GROUPS]


def stress_probes(groups):
    probes = []
    for instance, ports, devices in groups:
        for _, nets in devices:
            for net in nets:
                probe = probe_name(net, ports, instance)
                if probe and probe not in probes:
                    probes.append(probe)
    return probes


def held_vco(hold):
    """The VCO and its bias block with the tail gate held at hold volts, park low."""
    return [
        "* tail bias held, as from loop close",
        "vpark_set park 0 0",
        "xvbias vdd 0 nbias park tank_p tank_n nbias_vco vco_bias",
        "xvco   vdd_vco 0 nbias_vco tank_p tank_n vtune band0 band1 band2 vco",
        f".ic v(nbias_vco)={hold:.5f}",
    ]


def calibrating_vco(start=0.0, held=0.0):
    """The VCO and its bias block calibrating with park high, the hold node starting at start,
    held there for the first held seconds."""
    park = "{vdd}" if held <= 0 else f"pwl(0 0 {held:.4g} 0 {held + 50e-12:.4g} {{vdd}})"
    return [
        "* park high from reset, hold node empty at power-up, preset below oscillation",
        "* or at the tail to be checked",
        f"vpark_set park 0 {park}",
        "xvbias vdd 0 nbias park tank_p tank_n nbias_vco vco_bias",
        "xvco   vdd_vco 0 nbias_vco tank_p tank_n vtune band0 band1 band2 vco",
        f".ic v(nbias_vco)={start:.5f}",
    ]


def bench_top(title, header, netlist):
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies, the core and coil on their own source for power",
        "vsupply     vdd      0  {vdd}",
        "vsupply_vco vdd_vco  0  {vdd}",
        "",
        "xbias  vdd 0 nbias pbias vpark bias",
        "xcoil  tank_p tank_n vdd_vco 0 coil",
        "xdiv   vdd 0 nbias tank_p tank_n i_p i_n q_p q_n div2q",
        "",
        "* divider outputs, one CML clock input each",
        "ci_p   i_p 0 20f",
        "ci_n   i_n 0 20f",
        "cq_p   q_p 0 20f",
        "cq_n   q_n 0 20f",
        "",
        "* vtune through the filter output impedance",
        "rtune     vtune_s vtune 2k",
        "ctune     vtune   0     4p",
        "",
        "* the divider latches start off their metastable point",
        ".ic v(q_p)=1.1 v(q_n)=0.8",
        ".options method=trap",
        "",
    ]


def band_sources(bits):
    """Band bits from kit inverters, each input a source (set bit = low input)."""
    lines = ["* band bits from kit inverters"]
    for bit, level in enumerate(bits):
        lines += [f"vband{bit} band{bit}_b 0 {level}",
                  f"xband{bit} band{bit} band{bit}_b vdd 0 sg13g2_inv_1"]
    return lines + [""]


def control_lines(step, stop, runs):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for before, output, probes in runs:
        lines += before + [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                           f"wrdata {output} {' '.join(probes)}", "destroy all"]
    return lines + [".endc", ".end", ""]


def write_band_deck(path, band, vtunes, vdd, header, netlist, groups, output_stem, hold):
    """A deck that runs one band at every vtune point with the tail held, one wrdata file a point."""
    bits = ["0" if value else "{vdd}" for value in band_bits(band)]
    probes = ["v(tank_p)", "v(tank_n)", "i(vsupply_vco)", "v(nbias_vco)"]
    probes += [probe for probe in stress_probes(groups) if probe not in probes]
    step = 1.0 / (NOMINAL_HZ * 1.1 * STEPS_PER_CYCLE)
    lines = bench_top(f"kaiden-clock vco band {band}", header, netlist)
    lines += band_sources(bits) + held_vco(hold) + [
        "vtune_set vtune_s 0 0.6",
        "",
        "* start-up kick of about 0.1 V. A charge pulse leaves no DC step on the",
        "* AC-coupled varactor gates, which settle over 100 ns through their resistors.",
        "ikick tank_n tank_p pwl(0 0 10p 2m 60p 2m 70p 0)",
        "",
    ]
    runs = [([f"alter vtune_set dc = {vtune:.4f}"], f"{output_stem}_{index}.txt", probes)
            for index, vtune in enumerate(vtunes)]
    lines += control_lines(step, RUN_TIME, runs)
    Path(path).write_text("\n".join(lines))
    return probes


def band_schedule(bands, vdd, first=CAL_START):
    """PWL levels of the three band inputs that step through bands, and each band's window end."""
    ends, waves_of = [], [[] for _ in range(3)]
    start = 0.0
    for index, band in enumerate(bands):
        stop = start + (first if index == 0 else CAL_STEP)
        for bit, value in enumerate(band_bits(band)):
            level = 0.0 if value else vdd
            edge = start + (20e-12 if index else 0.0)
            waves_of[bit] += [(edge, level), (stop, level)]
        ends.append(stop)
        start = stop
    pwls = [" ".join(f"{time:.4g} {level:.4g}" for time, level in points) for points in waves_of]
    return pwls, ends


def write_calibration_deck(path, bands, vtune, vdd, header, netlist, groups, output, preset=False,
                           start=None):
    """A deck that calibrates in the first band, from power-up, from the preset or from a
    tail start given in volts, and then steps through the others."""
    held = 0.0
    if start is None:
        first, level = (CAL_PRESET_RUN, CAL_PRESET) if preset else (CAL_START, 0.0)
        kick = ["* small kicks every 2 ns stand in for the noise that starts the tank",
                f"ikick tank_n tank_p {CAL_KICK}"]
    else:
        first, level, held = CHECK_TIME, start, CHECK_HELD
        kick = ["* one charge pulse starts the tank near its swing, as in the held runs",
                "ikick tank_n tank_p pwl(0 0 10p 2m 60p 2m 70p 0)"]
    pwls, ends = band_schedule(bands, vdd, first)
    probes = ["v(tank_p)", "v(tank_n)", "i(vsupply_vco)", "v(nbias_vco)"]
    probes += [probe for probe in stress_probes(groups) if probe not in probes]
    step = 1.0 / (NOMINAL_HZ * 1.1 * STEPS_PER_CYCLE)
    lines = bench_top(f"kaiden-clock vco calibration, bands {' '.join(map(str, bands))}",
                      header, netlist)
    lines += band_sources([f"pwl({pwl})" for pwl in pwls]) + calibrating_vco(level, held) + [
        f"vtune_set vtune_s 0 {vtune:.4f}",
        "",
        *kick,
        "",
    ]
    lines += control_lines(step, ends[-1], [([], output, probes)])
    Path(path).write_text("\n".join(lines))
    return ends


# ----------------------------------------------------------------------
# Waveform figures
# ----------------------------------------------------------------------

def oscillation(data, start=SETTLE_TIME):
    """Frequency in Hz and differential peak in V of the tank after start."""
    for name in ("time", "v(tank_p)", "v(tank_n)"):
        if name not in data:
            raise MeasureError(f"waveform lacks {name}")
    t = data["time"]
    diff = data["v(tank_p)"] - data["v(tank_n)"]
    window = t >= start
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"no samples after {start:g} s")
    peak = 0.5 * (diff[window].max() - diff[window].min())
    if peak < MIN_SWING:
        raise MeasureError(f"tank swing {peak:.3f} V after {start:g} s, so no oscillation")
    return waves.frequency(t, diff, 0.0, start), peak


def last_cycles(data, start=SETTLE_TIME):
    """Mask of the whole cycles after start, from the first to the last rising tank crossing."""
    t = data["time"]
    diff = data["v(tank_p)"] - data["v(tank_n)"]
    edges = waves.crossings(t, diff, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < 2:
        raise MeasureError(f"fewer than two tank cycles after {start:g} s")
    return (t >= edges[0]) & (t <= edges[-1])


def device_voltage(data, devices, ports, start=SETTLE_TIME, instance="xvco", mask=None):
    """Largest voltage between any two terminals of any device, over the cycles after start
    or over the samples of mask when given.

    Returns (volts, device name)."""
    if mask is None:
        mask = last_cycles(data, start)
    worst, worst_name = -1.0, None
    for name, nets in devices:
        traces = []
        for net in nets:
            probe = probe_name(net, ports, instance)
            if probe is None:
                traces.append(np.zeros(np.count_nonzero(mask)))
                continue
            if probe not in data:
                raise MeasureError(f"waveform lacks {probe} of device {name}")
            traces.append(data[probe][mask])
        stack = np.vstack(traces)
        spread = float((stack.max(axis=0) - stack.min(axis=0)).max())
        if spread > worst:
            worst, worst_name = spread, name
    if worst_name is None:
        raise MeasureError("no device to judge")
    return worst, worst_name


def group_voltage(data, groups, start=SETTLE_TIME, mask=None):
    """Worst device voltage over every group; returns (volts, instance.device)."""
    found = [device_voltage(data, devices, ports, start, instance, mask) + (instance,)
             for instance, ports, devices in groups]
    volts, name, instance = max(found, key=lambda item: item[0])
    return volts, f"{instance}.{name}"


def supply_power(data, vdd, start=SETTLE_TIME):
    """Mean power in W drawn from the core supply over the whole cycles after start."""
    if "i(vsupply_vco)" not in data:
        raise MeasureError("waveform lacks i(vsupply_vco)")
    mask = last_cycles(data, start)
    return -vdd * float(np.mean(data["i(vsupply_vco)"][mask]))


# ----------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------

def run_deck(workdir, deck, what):
    log = Path(workdir) / (Path(deck).stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=workdir,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error|timestep too small", text,
                                           re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"ngspice failed on {what}, see {log}")


def hold_of(hold, band):
    """The held tail gate voltage of a band from a number or a {band: volts} map."""
    if isinstance(hold, dict):
        if band not in hold:
            raise MeasureError(f"band {band} has no calibrated tail bias")
        return float(hold[band])
    return float(hold)


def sweep_rows(band, vtunes, workdir, header, netlist, vdd, hold, keep_stress=False, stem=None):
    """Run one band at each vtune with the tail held and return a list of dicts
    (band, vtune, hz, swing, device_v, power_w).

    Runs ngspice in workdir and raises MeasureError when it fails."""
    workdir = Path(workdir)
    groups = stress_groups(Path(netlist).read_text(errors="replace"))
    stem = stem or f"vco_band{band}"
    deck = workdir / f"{stem}.sp"
    for old in workdir.glob(f"{stem}_*.txt"):
        old.unlink()
    write_band_deck(deck, band, vtunes, vdd, header, netlist, groups, stem, hold_of(hold, band))
    run_deck(workdir, deck, f"band {band}")

    rows = []
    for index, vtune in enumerate(vtunes):
        try:
            data = waves.read(workdir / f"{stem}_{index}.txt")
        except waves.WaveError as error:
            raise MeasureError(f"band {band} at vtune {vtune:.3f} V: {error}") from None
        hz, swing = oscillation(data)
        row = {"band": band, "vtune": vtune, "hz": hz, "swing": swing,
               "power_w": supply_power(data, vdd)}
        if keep_stress:
            row["device_v"], row["device"] = group_voltage(data, groups)
        rows.append(row)
    return rows


def window_figures(data, start, stop, vdd):
    """Frequency, differential peak, mean tail gate and core power over [start, stop]
    of a calibration run."""
    t = data["time"]
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"no samples from {start:g} to {stop:g} s")
    part = {name: values[window] for name, values in data.items()}
    hz, swing = oscillation(part, start)
    if "v(nbias_vco)" not in data:
        raise MeasureError("waveform lacks v(nbias_vco)")
    return hz, swing, float(np.mean(part["v(nbias_vco)"])), supply_power(part, vdd, start)


def settled_hold(data, band, end, vdd):
    """Mean tail gate over the window that ends at end, once it has stopped moving."""
    _, _, earlier, _ = window_figures(data, end - CAL_EARLIER - CAL_READ, end - CAL_EARLIER, vdd)
    _, _, hold, _ = window_figures(data, end - CAL_READ, end, vdd)
    if abs(hold - earlier) > CAL_MOVES:
        raise MeasureError(f"band {band} still moves {(hold - earlier) * 1e3:+.2f} mV in the "
                           f"{CAL_EARLIER * 1e9:g} ns before its read at {end * 1e9:g} ns, "
                           f"over {CAL_MOVES * 1e3:g} mV, so its calibration has not settled")
    return hold


def calibrate(bands, vtune, workdir, header, netlist, vdd, stem="vco_cal", keep_stress=False,
              preset=False, start=None):
    """Calibrate the amplitude in bands[0], then in each further band in turn. The hold
    node starts empty as at power-up, with preset at CAL_PRESET to save run time, or at
    start volts for a check of a preset tail.

    Returns rows (band, vtune, hz, swing, hold) read at the end of each band's last window,
    a band's reads refused while its tail still moves, and, with keep_stress, the worst
    device voltage over the whole run from t = 0."""
    workdir = Path(workdir)
    groups = stress_groups(Path(netlist).read_text(errors="replace"))
    deck = workdir / f"{stem}.sp"
    output = workdir / f"{stem}.txt"
    output.unlink(missing_ok=True)
    ends = write_calibration_deck(deck, bands, vtune, vdd, header, netlist,
                                  groups if keep_stress else [], output.name, preset, start)
    run_deck(workdir, deck, f"calibration of bands {bands}")
    try:
        data = waves.read(output)
    except waves.WaveError as error:
        raise MeasureError(f"calibration of bands {bands}: {error}") from None
    rows = []
    for index, (band, end) in enumerate(zip(bands, ends)):
        if band in bands[index + 1:]:
            continue
        hz, swing, _, power = window_figures(data, end - CAL_READ, end, vdd)
        hold = settled_hold(data, band, end, vdd) if start is None else \
            window_figures(data, end - CAL_READ, end, vdd)[2]
        rows.append({"band": band, "vtune": vtune, "hz": hz, "swing": swing, "hold": hold,
                     "power_w": power})
    stress = None
    if keep_stress:
        stress = group_voltage(data, groups, mask=np.ones(data["time"].size, dtype=bool))
    return rows, stress


def calibrate_bands(bands, vtune, workdir, header, netlist, vdd, chains=2, stem="vco_cal",
                    keep_stress=False, preset=False):
    """calibrate() over bands split into chains of neighbours, run at once.

    Returns ({band: row}, worst stress or None)."""
    bands = sorted(bands)
    size = -(-len(bands) // chains)
    shares = [bands[start:start + size] for start in range(0, len(bands), size)]
    with ThreadPoolExecutor(max_workers=len(shares)) as pool:
        runs = [pool.submit(calibrate, share, vtune, workdir, header, netlist, vdd,
                            f"{stem}_{index}", keep_stress, preset)
                for index, share in enumerate(shares)]
        results = [run.result() for run in runs]
    rows = {row["band"]: row for found, _ in results for row in found}
    stresses = [stress for _, stress in results if stress]
    return rows, (max(stresses, key=lambda item: item[0]) if stresses else None)


def sweep_band(corner, band, vtunes, hold, decks=1):
    """(vtune, hz) arrays of one band with its tail held, at the corner of a loop bench,
    from decks run at once.

    corner carries header, netlist, directory and vdd as in the sign-off environment."""
    points = [float(vtune) for vtune in vtunes]
    shares = [points[start::decks] for start in range(decks) if points[start::decks]]
    with ThreadPoolExecutor(max_workers=len(shares)) as pool:
        runs = [pool.submit(sweep_rows, band, share, corner.directory, corner.header, corner.netlist,
                            corner.vdd, hold,
                            stem=f"vco_band{band}" + ("" if decks == 1 else f"_{index}"))
                for index, share in enumerate(shares)]
        rows = [row for run in runs for row in run.result()]
    return curve(rows, band)


# ----------------------------------------------------------------------
# Hold droop
# ----------------------------------------------------------------------

DROOP_TIME = 2e-6
DROOP_DECK = """kaiden-clock vco hold droop
.include {header}
.include {netlist}
vsupply  vdd 0 {{vdd}}
xbias    vdd 0 nbias pbias vpark bias
vpark_set park 0 0

* no swing, so the amplifier sources into the open gate
vtank_a  tank_a 0 {{vdd}}
xvbias_a vdd 0 nbias park tank_a tank_a hold_a vco_bias
xvco_a   vdd 0 hold_a tank_a tank_a vpark band0 band1 band2 vco

* a large swing read on one side, so the amplifier sinks
vtank_b  tank_b 0 {{vdd + 0.3}}
xvbias_b vdd 0 nbias park tank_b tank_ref hold_b vco_bias
vtank_r  tank_ref 0 {{vdd}}
xvco_b   vdd 0 hold_b tank_ref tank_ref vpark band0 band1 band2 vco
vband0   band0 0 0
vband1   band1 0 0
vband2   band2 0 {{vdd}}

.ic v(hold_a)={hold:.5f} v(hold_b)={hold:.5f}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n {stop:.4g} 0 10n
wrdata {output} v(hold_a) v(hold_b)
.endc
.end
"""


def droop_rate(data, start=DROOP_TIME / 4):
    """Worst slope of the two held nodes after start, V/s, with its sign."""
    t = data["time"]
    window = t >= start
    if np.count_nonzero(window) < 3:
        raise MeasureError(f"no samples after {start:g} s")
    slopes = []
    for name in ("v(hold_a)", "v(hold_b)"):
        if name not in data:
            raise MeasureError(f"waveform lacks {name}")
        slopes.append(float(np.polyfit(t[window], data[name][window], 1)[0]))
    return max(slopes, key=abs)


def droop(workdir, header, netlist, hold, stem="vco_droop"):
    """Slope of the held tail gate with park low, V/s, the worse of the two amplifier rails."""
    workdir = Path(workdir)
    deck = workdir / f"{stem}.sp"
    output = workdir / f"{stem}.txt"
    output.unlink(missing_ok=True)
    deck.write_text(DROOP_DECK.format(header=header, netlist=netlist, hold=hold,
                                      stop=DROOP_TIME, output=output.name))
    run_deck(workdir, deck, "the hold droop run")
    try:
        return droop_rate(waves.read(output))
    except waves.WaveError as error:
        raise MeasureError(f"hold droop: {error}") from None


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def swing_deviation(swings, target):
    """Deviation of the side swing furthest from target, in percent of target, with its sign."""
    if target <= 0:
        raise MeasureError(f"swing target {target} V is not positive")
    values = [float(value) for value in swings]
    if not values:
        raise MeasureError("no swing to judge")
    worst = max(values, key=lambda value: abs(value - target))
    return 100.0 * (worst - target) / target

def curve(rows, band, low=None, high=None):
    """Sorted (vtune, hz) arrays of one band, limited to [low, high] when given."""
    points = sorted((row["vtune"], row["hz"]) for row in rows if row["band"] == band
                    and (low is None or row["vtune"] >= low - 1e-9)
                    and (high is None or row["vtune"] <= high + 1e-9))
    if len(points) < 2:
        raise MeasureError(f"band {band} has fewer than two points")
    vtune, hz = (np.array(column) for column in zip(*points))
    return vtune, hz


def band_ranges(rows, low, high):
    """{band: (lowest hz, highest hz)} over the control range."""
    ranges = {}
    for band in sorted({row["band"] for row in rows}):
        _, hz = curve(rows, band, low, high)
        ranges[band] = (float(hz.min()), float(hz.max()))
    return ranges


def pair_overlaps(ranges):
    """[(lower band, upper band, shared hz, overlap %)] of each adjacent pair,
    the overlap in percent of the wider of the two."""
    bands = sorted(ranges)
    if len(bands) < 2:
        raise MeasureError("fewer than two bands, so no overlap")
    pairs = []
    for lower, upper in zip(bands[:-1], bands[1:]):
        (low_a, high_a), (low_b, high_b) = ranges[lower], ranges[upper]
        wider = max(high_a - low_a, high_b - low_b)
        if wider <= 0:
            raise MeasureError(f"bands {lower} and {upper} have no width")
        shared = min(high_a, high_b) - max(low_a, low_b)
        pairs.append((lower, upper, shared, 100.0 * shared / wider))
    return pairs


def overlap_pct(ranges):
    """Least overlap of adjacent bands, in percent of the wider of the two."""
    return min(value for _, _, _, value in pair_overlaps(ranges))


def kvco(rows, band, vtune, step=KVCO_STEP):
    """Slope in Hz/V at vtune from the points step either side."""
    x, hz = curve(rows, band)
    below, above = vtune - step, vtune + step
    if below < x[0] - 1e-6 or above > x[-1] + 1e-6:
        raise MeasureError(f"band {band} has no points around {vtune:.3f} V")
    return float((np.interp(above, x, hz) - np.interp(below, x, hz)) / (above - below))


def kvco_spread(slopes, centre):
    """Largest departure of Kvco from centre (its value at vpark), in percent of centre,
    with its sign."""
    if not slopes:
        raise MeasureError("no Kvco to judge")
    if centre <= 0:
        raise MeasureError(f"Kvco at vpark is {centre / 1e6:.1f} MHz/V, not positive")
    worst = max(slopes, key=lambda slope: abs(slope - centre))
    return 100.0 * (worst - centre) / centre


def nearest_band(rows, target_hz, vtune):
    """The band whose frequency at vtune is nearest the target."""
    bands = sorted({row["band"] for row in rows})
    if not bands:
        raise MeasureError("empty table")
    return min(bands, key=lambda band: abs(np.interp(vtune, *curve(rows, band)) - target_hz))


def vtune_for(rows, band, target_hz):
    """vtune that gives target_hz in this band, by linear interpolation on the measured curve."""
    x, hz = curve(rows, band)
    if not np.all(np.diff(hz) > 0):
        raise MeasureError(f"band {band} is not monotonic in vtune")
    if not hz[0] <= target_hz <= hz[-1]:
        raise MeasureError(f"{target_hz / 1e9:.4f} GHz is outside band {band} "
                           f"({hz[0] / 1e9:.4f} to {hz[-1] / 1e9:.4f} GHz)")
    return float(np.interp(target_hz, hz, x))


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vtune_v", "freq_ghz"])
        for row in sorted(rows, key=lambda row: (row["band"], row["vtune"])):
            writer.writerow([row["band"], f"{row['vtune']:.4f}", f"{row['hz'] / 1e9:.5f}"])


def read_table(path):
    """Rows (band, vtune, hz) from a table written by write_table."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["band", "vtune_v", "freq_ghz"]:
            raise MeasureError(f"{path}: header is {reader.fieldnames}, not band, vtune_v, freq_ghz")
        for line in reader:
            try:
                rows.append({"band": int(line["band"]), "vtune": float(line["vtune_v"]),
                             "hz": float(line["freq_ghz"]) * 1e9})
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: unreadable row {line}") from None
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return rows


def environment():
    """Header, netlist, run folder and supply from the sign-off environment."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
