# ----------------------------------------------------------------------
# model_fit.py  Block runs that fit the phase-domain model
# ----------------------------------------------------------------------
"""Short block runs at the corner, each giving one set of model parameters.

Every function takes the bench's Corner (header, netlist, directory, name,
vdd) and runs its own decks there, so the model reads nothing that another
bench wrote.
"""

import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
from scipy.optimize import least_squares

import loop_design
import vco_measure
import waves

COLD, HOT = -40, 105          # C, ends of the temperature range


class FitError(Exception):
    """A block run that cannot give its model parameter."""


def run_deck(corner, name, text, outputs=()):
    """Write and run one deck in the corner's folder; return its log text."""
    folder = Path(corner.directory)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), deck.name], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.is_file() else ""
    fault = re.search(r"^.*(error|singular matrix|timestep too small|aborted).*$", text, re.M | re.I)
    if result.returncode != 0 or fault:
        reason = fault.group(0).strip() if fault else f"exit status {result.returncode}"
        raise FitError(f"{name}: ngspice failed ({reason}); see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise FitError(f"{name}: ngspice wrote no {output}; see {log}")
    return text


def log_values(text, names):
    """The last 'name = number' line of each name in a log."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
        if not found:
            raise FitError(f"the log holds no '{name} = number' line")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise FitError(f"'{name}' is not a number: {found[-1]!r}") from None
        if not np.isfinite(values[name]):
            raise FitError(f"'{name}' is {values[name]}")
    return values


# ----------------------------------------------------------------------
# VCO
# ----------------------------------------------------------------------

CAL_CHAINS = 4               # calibration decks run at once, two bands each


def band_frequencies(corner, vpark):
    """Frequency of each band at vpark, Hz, its held tail bias {band: V} and its swing a
    side, V, from calibration decks that step the band bits with park high, the hold
    node preset below oscillation."""
    bands = list(range(8))
    try:
        rows, _ = vco_measure.calibrate_bands(bands, vpark, corner.directory, corner.header,
                                              corner.netlist, corner.vdd, chains=CAL_CHAINS,
                                              stem="model_cal", preset=True)
    except (vco_measure.MeasureError, waves.WaveError) as error:
        raise FitError(f"VCO calibration at vpark: {error}") from None
    if sorted(rows) != bands:
        raise FitError(f"calibration gave bands {sorted(rows)}, not 0 to 7")
    return ([float(rows[band]["hz"]) for band in bands], {band: rows[band]["hold"] for band in bands},
            [float(rows[band]["swing"]) / 2 for band in bands])


def point(corner, band, vtune, hold):
    """Frequency of one band at one vtune with the tail held, Hz."""
    rows = vco_measure.sweep_rows(band, [vtune], corner.directory, corner.header,
                                  corner.netlist, corner.vdd, hold)
    return float(rows[0]["hz"])


def tuning_curve(corner, band, points, hold):
    """(vctrl, Hz) of one band over the control points with the tail held."""
    vtune, hz = vco_measure.sweep_band(corner, band, points, hold)
    return [float(value) for value in vtune], [float(value) for value in hz]


def at_temperature(corner, celsius, name):
    """A copy of the corner whose header sets another temperature."""
    text = Path(corner.header).read_text()
    if not re.search(r"^\.temp\s", text, re.M | re.I):
        raise FitError(f"{corner.header}: no .temp line to change")
    header = Path(corner.directory) / name
    header.write_text(re.sub(r"^\.temp\s+\S+", f".temp {celsius}", text, flags=re.M | re.I))
    return SimpleNamespace(header=header, netlist=corner.netlist, directory=corner.directory,
                           name=corner.name, vdd=corner.vdd)


def drift(corner, band, vtune, hold):
    """Frequency of a band at fixed vtune and held tail, hot end less cold end of the range, Hz.

    The tail keeps the gate voltage calibrated at the corner, as it does after loop close."""
    found = {}
    for celsius in (COLD, HOT):
        copy = at_temperature(corner, celsius, f"header_{celsius:+d}C.spice".replace("+", "p")
                              .replace("-", "m"))
        found[celsius] = point(copy, band, vtune, hold)
    return found[HOT] - found[COLD], found


# ----------------------------------------------------------------------
# Pump current
# ----------------------------------------------------------------------

PUMP_DECK = """pump current at the lock point, all units on
.include {header}
.include {netlist}
vdd    vdd  0  {vdd}
xbias  vdd 0 nbias pbias vpark  bias
vpe    pump_en 0  {vdd}
vpa    park 0  0
vup    up 0  {up}
vdn    dn 0  {dn}
vtr0   trim0 0  {trim0}
vtr1   trim1 0  {trim1}
xtrim  vdd 0 nbias trim0 trim1 ntrim  pump_trim
xpump  vdd 0 ntrim up up up up dn dn dn dn pump_en park vctrl vpark  pump
vhold  vctrl 0  {vctrl}
.control
set num_threads=1
op
let current = i(vhold)
echo "pump_current = $&current"
.endc
.end
"""


def pump_current(corner, vctrl, trim=(0, 0)):
    """Source and sink current of the four units into vctrl held at vctrl, A."""
    currents = {}
    for side, up, dn in (("up", corner.vdd, 0.0), ("dn", 0.0, corner.vdd)):
        text = run_deck(corner, f"model_pump_{side}_{trim[0]}{trim[1]}", PUMP_DECK.format(
            header=corner.header, netlist=corner.netlist, vdd=corner.vdd, up=up, dn=dn,
            vctrl=f"{vctrl:.5f}", trim0=trim[0] * corner.vdd, trim1=trim[1] * corner.vdd))
        currents[side] = log_values(text, ["pump_current"])["pump_current"]
    if currents["up"] <= 0 or currents["dn"] >= 0:
        raise FitError(f"pump currents have the wrong sign: up {currents['up']:.3e} A, "
                       f"dn {currents['dn']:.3e} A")
    return (currents["up"] - currents["dn"]) / 2, currents


# ----------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------

FILTER_DECK = """filter transimpedance from vctrl to vtune
.include {header}
.include {netlist}
iin    0 vctrl  dc 0 ac 1
xlpf   vctrl vtune 0  lpf
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 1k 2G
let zr = real(v(vtune))
let zi = imag(v(vtune))
wrdata model_filter.txt zr zi
.endc
.end
"""


def read_sweep(path):
    """(frequency, complex value) of a wrdata file of zr and zi."""
    if not path.is_file():
        raise FitError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 21 or [name.lower() for name in lines[0]] != ["frequency", "zr", "zi"]:
        raise FitError(f"{path}: not a sweep of frequency, zr and zi with 20 points or more")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise FitError(f"{path}: unreadable number ({error})") from None
    if table.shape[1] != 3 or not np.all(np.isfinite(table)):
        raise FitError(f"{path}: rows of other than three finite numbers")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def filter_parts(corner, nominal):
    """R1, C1, C2, R3, C3 fitted to the filter's simulated transimpedance."""
    run_deck(corner, "model_filter", FILTER_DECK.format(header=corner.header,
                                                          netlist=corner.netlist),
             ["model_filter.txt"])
    f, measured = read_sweep(Path(corner.directory) / "model_filter.txt")
    return fit_filter(f, measured, nominal)


def fit_filter(f, measured, nominal):
    """Parts of the third-order filter whose transimpedance matches the measured one."""

    def misfit(logs):
        z = loop_design.impedance(2j * np.pi * f, *np.exp(logs))
        return np.concatenate((np.log(np.abs(z) / np.abs(measured)),
                               np.angle(z / measured)))

    fit = least_squares(misfit, np.log(nominal), xtol=1e-12, ftol=1e-12)
    worst = float(np.max(np.abs(misfit(fit.x))))
    if worst > 0.02:
        raise FitError(f"the filter fit misses the simulated impedance by {worst * 100:.1f}%")
    return tuple(float(value) for value in np.exp(fit.x)), worst


# ----------------------------------------------------------------------
# Detector, interpolator and pump in lock
# ----------------------------------------------------------------------

TAPS = ("v(up0)", "v(up1)", "v(up2)", "v(up3)")


def tap_delays(data, level, start, period):
    """Mean delay of each tap's rising edge after the reference edge at the detector, s.

    The taps follow each other down the line, so each is looked for within
    a period after the one before it; the last may land after the next
    reference edge at a slow corner.
    """
    for name in ("time", "v(ref_buf)") + TAPS:
        if name not in data:
            raise FitError(f"the lock run holds no {name}")
    t = data["time"]
    reference = waves.crossings(t, data["v(ref_buf)"], level, "rise")
    reference = reference[(reference >= start) & (reference < t[-1] - 2 * period)]
    if reference.size < 2:
        raise FitError("fewer than two reference edges in the lock run")
    previous = reference.copy()
    delays = []
    for name in TAPS:
        rises = waves.crossings(t, data[name], level, "rise")
        found = []
        for index, after_edge in enumerate(previous):
            after = rises[(rises > after_edge) & (rises < after_edge + period)]
            if after.size == 0:
                raise FitError(f"{name} has no rising edge within a period of {after_edge:.4e} s")
            found.append(after[0])
        previous = np.array(found)
        delays.append(float(np.mean(previous - reference)))
    return delays


# ----------------------------------------------------------------------
# Park path
# ----------------------------------------------------------------------

PARK_DECK = """park path from vctrl to the bias block's vpark
.include {header}
.include {netlist}
vdd    vdd  0  {vdd}
xbias  vdd 0 nbias pbias vpark  bias
vpe    pump_en 0  0
vpa    park 0  {vdd}
vtr    trim 0  0
xtrim  vdd 0 nbias trim trim ntrim  pump_trim
xpump  vdd 0 ntrim trim trim trim trim trim trim trim trim pump_en park vctrl vpark  pump
vhold  vctrl 0  {vctrl}
.control
set num_threads=1
op
let current = i(vhold)
echo "park_current = $&current"
.endc
.end
"""


def park_resistance(corner, step=0.1):
    """Resistance from vctrl to the park level, from the current at vpark +/- step, ohm."""
    currents = []
    for sign, name in ((1, "above"), (-1, "below")):
        text = run_deck(corner, f"model_park_{name}", PARK_DECK.format(
            header=corner.header, netlist=corner.netlist, vdd=corner.vdd,
            vctrl=f"{corner.vdd / 2 + sign * step:.5f}"))
        currents.append(log_values(text, ["park_current"])["park_current"])
    slope = (currents[1] - currents[0]) / (2 * step)
    if not slope > 0:
        raise FitError(f"park path draws {currents[0]:.3e} A above vpark and {currents[1]:.3e} A "
                       "below, not a resistance to vpark")
    return 1 / slope
