# ----------------------------------------------------------------------
# drive.py  div2q and the feedback chain driven as by the VCO
# ----------------------------------------------------------------------
"""Decks of the divider and iq benches: the feedback chain loaded as in the IP,
driven by the VCO itself or by a source of the VCO's measured swing, common
mode and impedance at the corner."""

import json
import os
import re
import subprocess
from pathlib import Path

import numpy as np

import vco_measure
import vco_table
import waves

TARGET_HZ     = 6.4e9
STEPS_A_CYCLE = 50
CAL_CHAINS    = 4               # calibration decks run at once off the table

# held tail gate of each band calibrated by tuning(), V
CALIBRATED = {}

# The iq bench's samples and the divider bench run the VCO at the nominal
# devices' presets from this table, so that no run repeats the calibration
# and tuning sweep. A sample keeps the mismatch of its own VCO.
TUNING       = vco_table.TABLE
PLANT        = vco_table.ROOT / "tests" / "cases" / "model_corners.json"
HZ_TOLERANCE = 0.01

# div2q's stacked devices: the tail under each latch, the clock pair on it
# and the data and hold pairs on top, found by their nets in the schematic
# or extraction
TAIL_GATES  = {"vbn"}
COMMONS     = {"tm", "ts"}
CLOCK_GATES = {"ck_p", "ck_n"}
TAILS       = {"sm", "hm", "ss", "hs"}
DATA_GATES  = {"i_p", "i_n", "q_p", "q_n"}
STACKED     = 14

DIVIDER_VECTORS = ["v(tank_p)", "v(tank_n)", "v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)",
                   "v(d4_p)", "v(d4_n)", "v(d8_p)", "v(d8_n)"]
CHAIN_VECTORS = DIVIDER_VECTORS + ["v(d8)", "v(fb)"]


class DriveError(Exception):
    """A run or measurement that cannot give the drive or the division asked for."""


# ----------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------

class Corner:
    def __init__(self):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise DriveError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.directory = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ.get("SIGNOFF_CORNER", "corner")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise DriveError(f"{path}: missing")
        self.directory.mkdir(parents=True, exist_ok=True)


# ----------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------

CHAIN = """
* div2q and both CML dividers
xdiv2q   vdd 0 nbias tank_p tank_n i_p i_n q_p q_n div2q
xdiv4    vdd 0 nbias i_p i_n d4_p d4_n cml_div2
xdiv8    vdd 0 nbias d4_p d4_n d8_p d8_n cml_div2

* wire as in the top level
cwtp     tank_p 0 4f
cwtn     tank_n 0 4f
cwip     i_p    0 8f
cwin     i_n    0 8f
cwqp     q_p    0 8f
cwqn     q_n    0 8f
cw4p     d4_p   0 5f
cw4n     d4_n   0 5f
cw8p     d8_p   0 5f
cw8n     d8_n   0 5f

* A balanced latch pair can rest at its metastable point in simulation,
* so every divider latch starts from a small offset.
.ic v(q_p)=1.1 v(q_n)=0.8 v(i_p)=1.1 v(i_n)=0.8
+   v(xdiv4.s_p)=1.1 v(xdiv4.s_n)=0.8 v(d4_p)=1.1 v(d4_n)=0.8
+   v(xdiv8.s_p)=1.1 v(xdiv8.s_n)=0.8 v(d8_p)=1.1 v(d8_n)=0.8
"""

CONVERTERS = """
* output converters, loaded as in the IP
xconv_i  vdd 0 nbias i_p i_n clk_i cml2cmos
xconv_q  vdd 0 nbias q_p q_n clk_q cml2cmos
cclk_i   clk_i  0 20f
cclk_q   clk_q  0 20f
"""

DIVIDERS = CHAIN + CONVERTERS

FEEDBACK = """
* converter and TSPC stage to fb, which drives the detector's input inverter
xconv_fb vdd 0 nbias d8_p d8_n d8 cml2cmos
xtspc    vdd 0 d8 fb tspc_div2
xfbload  fb_n fb vdd 0 sg13g2_inv_1
cw8      d8     0 3f
cwfb     fb     0 10f
"""

OSCILLATOR = """
* oscillator at band {band} and vtune {vtune:.4f} V, tail held as from loop close
xbias    vdd 0 nbias pbias vpark bias
vpark_set park 0 0
xvbias   vdd 0 nbias park tank_p tank_n nbias_vco vco_bias
xvco     vdd 0 nbias_vco tank_p tank_n vtune band0 band1 band2 vco
xcoil    tank_p tank_n vdd 0 coil
.ic v(nbias_vco)={hold:.5f}
vband0   band0 0 {band0}
vband1   band1 0 {band1}
vband2   band2 0 {band2}
vtune_s  vtune_s 0 {vtune:.4f}
rtune    vtune_s vtune 2k
ctune    vtune 0 4p

* start-up kick, a charge pulse across the tank
ikick    tank_n tank_p pwl(0 0 10p 2m 60p 2m 70p 0)
"""

SOURCE = """
* the VCO as a source: its swing, common mode and tank resistance a side
xbias    vdd 0 nbias pbias vpark bias
vsp      sp 0 sin({common:.5f} {amplitude:.5f} {hz:.6g} 0 0 0)
vsn      sn 0 sin({common:.5f} {amplitude:.5f} {hz:.6g} 0 0 180)
rsp      sp tank_p {ohm:.2f}
rsn      sn tank_n {ohm:.2f}
"""

TANK_AC = """tank impedance, VCO core off, band {band} at vtune {vtune:.4f} V
.include {header}
.include {netlist}
vdd      vdd 0 {{vdd}}
xbias    vdd 0 nbias pbias vpark bias
vpark_set park 0 0
xvbias   vdd 0 nbias park tank_p tank_n nbias_off vco_bias
xvco     vdd 0 0 tank_p tank_n vtune band0 band1 band2 vco
xcoil    tank_p tank_n vdd 0 coil
vband0   band0 0 {band0}
vband1   band1 0 {band1}
vband2   band2 0 {band2}
vtune_s  vtune 0 {vtune:.4f}
cwtp     tank_p 0 4f
cwtn     tank_n 0 4f
itest    tank_n tank_p dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 401 4g 10g
let zr = real(v(tank_p) - v(tank_n))
let zi = imag(v(tank_p) - v(tank_n))
wrdata {output} zr zi
.endc
.end
"""


def band_levels(band, vdd):
    bits = vco_measure.band_bits(band)
    return {f"band{bit}": (vdd if value else 0.0) for bit, value in enumerate(bits)}


def deck(corner, title, drive, stop, hz, output, vectors, feedback=True, fixtures=()):
    """A transient deck of the drive and the dividers, with the stages to fb when feedback is set.
    fixtures are schematics of blocks around the one under test that the netlist does not hold."""
    step = 1 / (STEPS_A_CYCLE * hz)
    includes = "".join(f".include {path}\n" for path in fixtures)
    return f"""{title}
.include {corner.header}
.include {corner.netlist}
{includes}vdd      vdd 0 {{vdd}}
{drive}
{DIVIDERS}
{FEEDBACK if feedback else ""}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all {' '.join(vector for vector in vectors if vector.startswith('@'))}
tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata {output} {' '.join(vectors)}
.endc
.end
"""


def oscillator_drive(band, vtune, vdd, hold=None):
    """The VCO at band and vtune with its tail held at hold, by default the value that
    tuning() calibrated for that band."""
    if hold is None:
        if band not in CALIBRATED:
            raise DriveError(f"band {band} has no calibrated tail bias; run tuning() first")
        hold = CALIBRATED[band]
    return OSCILLATOR.format(band=band, vtune=vtune, hold=hold, **band_levels(band, vdd))


def source_drive(hz, common, amplitude, ohm):
    return SOURCE.format(hz=hz, common=common, amplitude=amplitude, ohm=ohm)


def stacked_devices(netlist, instance="xdiv2q"):
    """Instance paths of div2q's tail, clock, data and hold devices in a netlist's div2q subcircuit."""
    body = re.search(r"^\.subckt\s+div2q\b.*?^\.ends", netlist, re.M | re.S | re.I)
    if not body:
        raise DriveError("no div2q subcircuit in the netlist")
    found = []
    for line in body.group(0).splitlines():
        words = line.lower().split()
        if len(words) < 6 or not words[0].startswith("x") or words[5] != "sg13_lv_nmos":
            continue
        drain, gate, source = words[1:4]
        ends = {drain, source}
        if ((gate in TAIL_GATES and ends & COMMONS) or (gate in CLOCK_GATES and ends & TAILS)
                or (gate in DATA_GATES and ends & TAILS)):
            found.append(f"{instance}.{words[0]}")
    if len(found) < STACKED:
        raise DriveError(f"{len(found)} stacked devices found in div2q, at least {STACKED} expected")
    return found


def stacked_probes(devices):
    return [f"@n.{device}.nsg13_lv_nmos[{item}]" for device in devices for item in ("vds", "vdss", "ids")]


# ----------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------

def ngspice(corner, deck, log):
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.directory,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error|timestep too small", text, re.I | re.M):
        raise DriveError(f"ngspice failed on {deck.name}, see {log}")


def run(corner, name, text, output):
    """Write and run one deck in the corner's folder; return its waveform table."""
    path = corner.directory / f"{name}.sp"
    log = corner.directory / f"{name}.log"
    target = corner.directory / output
    path.write_text(text)
    target.unlink(missing_ok=True)
    ngspice(corner, path, log)
    try:
        return waves.read(target)
    except waves.WaveError as error:
        raise DriveError(f"{name}: {error}; see {log}") from None


# ----------------------------------------------------------------------
# Band and vtune for the target
# ----------------------------------------------------------------------

def tuning(corner, band, target=TARGET_HZ):
    """vtune that puts the VCO with div2q on the target in band at this corner.

    The band is calibrated at vpark with park high, and its held tail
    bias is kept in CALIBRATED for oscillator_drive()."""
    low, high = vco_measure.control_range(corner.vdd)
    points = [low, corner.vdd / 2, high]
    try:
        calibrated, _ = vco_measure.calibrate([band], corner.vdd / 2, corner.directory,
                                              corner.header, corner.netlist, corner.vdd,
                                              stem=f"vco_cal{band}", preset=True)
        CALIBRATED[band] = calibrated[0]["hold"]
        rows = vco_measure.sweep_rows(band, points, corner.directory, corner.header,
                                      corner.netlist, corner.vdd, CALIBRATED[band])
        vtune, hz = vco_measure.curve(rows, band)
    except (vco_measure.MeasureError, waves.WaveError) as error:
        raise DriveError(f"VCO sweep of band {band}: {error}") from None
    if not hz.min() <= target <= hz.max():
        raise DriveError(f"band {band} does not reach {target / 1e9:g} GHz at {corner.name} "
                         f"({hz.min() / 1e9:.4f} to {hz.max() / 1e9:.4f} GHz)")
    if not np.all(np.diff(hz) > 0):
        raise DriveError(f"band {band} is not monotonic in vtune")
    return float(np.interp(target, hz, vtune))


def band_in_run(corner):
    """The band that the logic keeps on every band calibrated at vpark in this run."""
    try:
        rows, _ = vco_measure.calibrate_bands(list(range(vco_table.BANDS)), corner.vdd / 2,
                                              corner.directory, corner.header, corner.netlist,
                                              corner.vdd, chains=CAL_CHAINS, stem="drive_cal",
                                              preset=True)
    except (vco_measure.MeasureError, waves.WaveError) as error:
        raise DriveError(f"VCO calibration at vpark: {error}") from None
    return logic_band_of(corner, [rows[band]["hz"] for band in range(vco_table.BANDS)])


def logic_band_of(corner, band_hz):
    """The band that the logic keeps on these band frequencies at vpark.

    The rest of the plant comes from the committed model parameters of the
    sign-off corner, because the search counts with the filter parked at
    vpark and so reads the band frequencies alone."""
    try:
        base = json.loads(PLANT.read_text())["corners"][corner.name]
    except (OSError, ValueError, KeyError) as error:
        raise DriveError(f"{PLANT.name}: no plant for {corner.name} ({error})") from None
    params = corner.directory / "band_params.json"
    params.write_text(json.dumps({"corners": {corner.name: dict(base, band_hz=band_hz)}}, indent=1) + "\n")
    try:
        return vco_table.logic_band(params, corner.name)
    except vco_table.TableError as error:
        raise DriveError(str(error)) from None


def nominal_tuning(corner, environ=os.environ):
    """(band, vtune, hold, record, source) for 6.4 GHz at the corner.

    record is the table's checked preset of the point, or None when the
    point is tuned here: with KAIDEN_VCO_TUNING set to "measure" (the band
    then from KAIDEN_VCO_BAND when given) or when the table lacks the point.
    What is used goes to the corner's folder, where scripts/vco_tuning.py
    reads it."""
    try:
        key = vco_table.corner_key(environ)
        measure = environ.get("KAIDEN_VCO_TUNING") == "measure"
        record = None if measure else vco_table.preset(key)
    except vco_table.TableError as error:
        raise DriveError(str(error)) from None
    if record is None:
        given = environ.get("KAIDEN_VCO_BAND", "") if measure else ""
        if given:
            if not given.isdigit() or not 0 <= int(given) < vco_table.BANDS:
                raise DriveError(f"KAIDEN_VCO_BAND is {given!r}, not a band")
            band, source = int(given), "band given, tuned in this run"
        else:
            band, source = band_in_run(corner), "band from the logic, tuned in this run"
        vtune = tuning(corner, band)
        hold = CALIBRATED[band]
    else:
        band, vtune, hold = record["band"], float(record["vtune"]), float(record[vco_table.TAIL])
        source = f"from {TUNING.name}"
    used = dict(key, band=band, vtune=round(vtune, 4))
    used[vco_table.TAIL] = round(hold, 5)
    (corner.directory / TUNING.name).write_text(json.dumps(used) + "\n")
    return band, vtune, hold, record, source


def preset_swing(corner, band, vtune, hold):
    """(swing a side, tail at the end) of the VCO in band at vtune, calibrating for
    CHECK_TIME from the tail hold. A tail that the amplitude loop would not keep moves,
    and the swing with it."""
    try:
        rows, _ = vco_measure.calibrate([band], vtune, corner.directory, corner.header,
                                        corner.netlist, corner.vdd, stem="vco_check", start=hold)
    except (vco_measure.MeasureError, waves.WaveError) as error:
        raise DriveError(f"preset check of band {band}: {error}") from None
    return rows[0]["swing"] / 2, rows[0]["hold"]


def check_preset(corner, record, hz, swing, check_swing=None):
    """The held VCO's frequency and swing a side in this run, and the swing of the preset
    check when it ran, against the table. The state found is added to the corner's record
    of the tuning."""
    path = corner.directory / TUNING.name
    try:
        used = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise DriveError(f"{path}: no tuning record ({error})") from None
    used.update(swing=round(swing, 5), hz=round(hz, 1))
    if check_swing is not None:
        used.update(check_swing=round(check_swing, 5))
    path.write_text(json.dumps(used) + "\n")
    if record is None:
        check_tuned(hz)
        return
    try:
        vco_table.check_hz(hz, float(record["hz"]), HZ_TOLERANCE)
        vco_table.check_swing(swing, float(record["swing"]), "the held VCO")
        if check_swing is not None:
            vco_table.check_swing(check_swing, float(record["check_swing"]), "the preset check")
    except vco_table.TableError as error:
        raise DriveError(str(error)) from None


def check_tuned(hz):
    if abs(hz / TARGET_HZ - 1) > HZ_TOLERANCE:
        raise DriveError(f"the VCO runs at {hz / 1e9:.4f} GHz, over {HZ_TOLERANCE:.0%} from "
                         f"{TARGET_HZ / 1e9:g} GHz")


def tank_ohm(corner, band, vtune):
    """Differential resistance of the tank at its resonance, with the VCO core off."""
    output = "tank_ac.txt"
    text = TANK_AC.format(header=corner.header, netlist=corner.netlist, band=band, vtune=vtune,
                          output=output, **band_levels(band, corner.vdd))
    path = corner.directory / "tank_ac.sp"
    path.write_text(text)
    (corner.directory / output).unlink(missing_ok=True)
    log = corner.directory / "tank_ac.log"
    ngspice(corner, path, log)
    hz, real, imaginary = read_sweep(corner.directory / output)
    return peak_ohm(hz, real, imaginary)


def read_sweep(path):
    """Frequency, real and imaginary columns of the tank impedance sweep."""
    if not path.is_file():
        raise DriveError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(rows) < 3 or [name.lower() for name in rows[0]] != ["frequency", "zr", "zi"]:
        raise DriveError(f"{path}: not a frequency, zr, zi table")
    try:
        table = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise DriveError(f"{path}: unreadable number") from None
    if table.ndim != 2 or table.shape[1] != 3 or not np.all(np.isfinite(table)):
        raise DriveError(f"{path}: ragged or non-finite rows")
    return table[:, 0], table[:, 1], table[:, 2]


def peak_ohm(hz, real, imaginary):
    """Magnitude at the peak of an impedance sweep, which must lie inside the sweep."""
    magnitude = np.hypot(real, imaginary)
    index = int(np.argmax(magnitude))
    if index in (0, magnitude.size - 1):
        raise DriveError(f"impedance peak at the sweep end ({hz[index] / 1e9:.2f} GHz)")
    return float(magnitude[index])
