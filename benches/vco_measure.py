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
KVCO_OFFSETS    = (-0.25, 0.0, 0.25)    # from vpark, V
KVCO_STEP       = 0.05                  # either side of a Kvco point, V
STEPS_PER_CYCLE = 50
NOMINAL_HZ      = 6.4e9
RUN_TIME        = 6e-9
SETTLE_TIME     = 3e-9
MIN_SWING       = 0.1                   # differential peak below this is no oscillation, V

VCO_PORTS = ("vdd", "vss", "nbias", "tank_p", "tank_n", "vtune", "band0", "band1", "band2")
STRESSED_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
BENCH_NETS = dict(zip(VCO_PORTS, ("vdd_vco", "0", "nbias", "tank_p", "tank_n", "vtune",
                                  "band0", "band1", "band2")))


class MeasureError(Exception):
    """A sweep or table that cannot give the figure asked for."""


# ----------------------------------------------------------------------
# Control points
# ----------------------------------------------------------------------

def control_range(vdd):
    """Lowest and highest vtune of the control range at this supply."""
    return MARGIN, vdd - MARGIN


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


def probe_name(net, ports):
    """The top-level vector of a vco net in the bench deck."""
    if net in ports:
        top = ports[net]
        return None if top == "0" else f"v({top})"
    return f"v(xvco.{net})"


def write_band_deck(path, band, vtunes, vdd, header, netlist, devices, output_stem):
    """A deck that runs one band at every vtune point and writes one wrdata file per point."""
    bits = band_bits(band)
    ports = BENCH_NETS
    probes = ["v(tank_p)", "v(tank_n)", "i(vsupply_vco)"]
    for _, nets in devices:
        for net in nets:
            probe = probe_name(net, ports)
            if probe and probe not in probes:
                probes.append(probe)
    step = 1.0 / (NOMINAL_HZ * 1.1 * STEPS_PER_CYCLE)

    lines = [
        f"kaiden-clock vco band {band}",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies, the core and coil on their own source for power",
        "vsupply     vdd      0  {vdd}",
        "vsupply_vco vdd_vco  0  {vdd}",
        "",
        "xbias  vdd 0 nbias pbias vpark bias",
        "xvco   vdd_vco 0 nbias tank_p tank_n vtune band0 band1 band2 vco",
        "xcoil  tank_p tank_n vdd_vco 0 coil",
        "xdiv   vdd 0 nbias tank_p tank_n i_p i_n q_p q_n div2q",
        "",
        "* divider outputs, one CML clock input each",
        "ci_p   i_p 0 20f",
        "ci_n   i_n 0 20f",
        "cq_p   q_p 0 20f",
        "cq_n   q_n 0 20f",
        "",
        "* band bits from kit inverters",
    ]
    for bit, value in enumerate(bits):
        level = "0" if value else "{vdd}"
        lines += [f"vband{bit} band{bit}_b 0 {level}",
                  f"xband{bit} band{bit} band{bit}_b vdd 0 sg13g2_inv_1"]
    lines += [
        "",
        "* vtune through the filter output impedance",
        "vtune_set vtune_s 0 0.6",
        "rtune     vtune_s vtune 2k",
        "ctune     vtune   0     4p",
        "",
        ".options method=trap",
        "* start-up kick of about 0.1 V. A charge pulse leaves no DC step on the",
        "* AC-coupled varactor gates, which settle over 100 ns through their resistors.",
        "ikick tank_n tank_p pwl(0 0 10p 2m 60p 2m 70p 0)",
        "",
        "* the divider latches start off their metastable point",
        ".ic v(q_p)=1.1 v(q_n)=0.8",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",

    ]
    for index, vtune in enumerate(vtunes):
        lines += [
            f"alter vtune_set dc = {vtune:.4f}",
            f"tran {step:.4g} {RUN_TIME:.4g} 0 {step:.4g}",
            f"wrdata {output_stem}_{index}.txt {' '.join(probes)}",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    Path(path).write_text("\n".join(lines))
    return probes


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


def device_voltage(data, devices, ports, start=SETTLE_TIME):
    """Largest voltage between any two terminals of any device, over the cycles after start.

    Returns (volts, device name)."""
    mask = last_cycles(data, start)
    worst, worst_name = -1.0, None
    for name, nets in devices:
        traces = []
        for net in nets:
            probe = probe_name(net, ports)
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


def supply_power(data, vdd, start=SETTLE_TIME):
    """Mean power in W drawn from the core supply over the whole cycles after start."""
    if "i(vsupply_vco)" not in data:
        raise MeasureError("waveform lacks i(vsupply_vco)")
    mask = last_cycles(data, start)
    return -vdd * float(np.mean(data["i(vsupply_vco)"][mask]))


# ----------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------

def sweep_rows(band, vtunes, workdir, header, netlist, vdd, keep_stress=False, stem=None):
    """Run one band at each vtune and return a list of dicts (band, vtune, hz, swing, device_v, power_w).

    Runs ngspice in workdir and raises MeasureError when it fails."""
    workdir = Path(workdir)
    devices = vco_devices(Path(netlist).read_text(errors="replace"))
    ports = BENCH_NETS
    stem = stem or f"vco_band{band}"
    deck = workdir / f"{stem}.sp"
    for old in workdir.glob(f"{stem}_*.txt"):
        old.unlink()
    write_band_deck(deck, band, vtunes, vdd, header, netlist, devices, stem)
    log = workdir / f"{stem}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"ngspice failed on band {band}, see {log}")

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
            row["device_v"], row["device"] = device_voltage(data, devices, ports)
        rows.append(row)
    return rows


def sweep_band(corner, band, vtunes, decks=1):
    """(vtune, hz) arrays of one band at the corner of a loop bench, from decks run at once.

    corner carries header, netlist, directory and vdd as in the sign-off environment."""
    points = [float(vtune) for vtune in vtunes]
    shares = [points[start::decks] for start in range(decks) if points[start::decks]]
    with ThreadPoolExecutor(max_workers=len(shares)) as pool:
        runs = [pool.submit(sweep_rows, band, share, corner.directory, corner.header, corner.netlist,
                            corner.vdd, stem=f"vco_band{band}" + ("" if decks == 1 else f"_{index}"))
                for index, share in enumerate(shares)]
        rows = [row for run in runs for row in run.result()]
    return curve(rows, band)


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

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


def overlap_pct(ranges):
    """Least overlap of adjacent bands, in percent of the wider of the two."""
    bands = sorted(ranges)
    if len(bands) < 2:
        raise MeasureError("fewer than two bands, so no overlap")
    worst = None
    for lower, upper in zip(bands[:-1], bands[1:]):
        (low_a, high_a), (low_b, high_b) = ranges[lower], ranges[upper]
        wider = max(high_a - low_a, high_b - low_b)
        if wider <= 0:
            raise MeasureError(f"bands {lower} and {upper} have no width")
        shared = min(high_a, high_b) - max(low_a, low_b)
        value = 100.0 * shared / wider
        worst = value if worst is None else min(worst, value)
    return worst


def kvco(rows, band, vtune, step=KVCO_STEP):
    """Slope in Hz/V at vtune from the points step either side."""
    x, hz = curve(rows, band)
    below, above = vtune - step, vtune + step
    if below < x[0] - 1e-6 or above > x[-1] + 1e-6:
        raise MeasureError(f"band {band} has no points around {vtune:.3f} V")
    return float((np.interp(above, x, hz) - np.interp(below, x, hz)) / (above - below))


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
