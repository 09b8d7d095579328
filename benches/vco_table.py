# ----------------------------------------------------------------------
# vco_table.py  Checked VCO presets of the loop benches
# ----------------------------------------------------------------------
import hashlib
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[1]
TABLE = ROOT / "benches" / "vco_tuning.json"
LOGIC = ROOT / "benches" / "logic.py"

# Files whose change makes a preset stale: the oscillator, its bias and
# load, div2q's layout and extraction, the coil, and the code that
# calibrates and tunes.
SOURCES = ("spice/vco.spice", "spice/vco_bias.spice", "spice/bias.spice", "spice/div2q.spice",
           "spice/cml_load.spice", "spice/cml_div2.spice", "layout/div2q.tcl",
           "layout/extblock.py", "models/coil.spice", "benches/vco_measure.py",
           "benches/model_fit.py", "benches/drive.py")

KEY          = ("process", "temp", "vdd", "res", "cap", "coil_q")
TEXT_KEYS    = ("process", "res", "cap")
TAIL         = "tail"
TAIL_MEANING = ("held tail gate of the VCO (node nbias_vco with park low) in volts, "
                "as the amplitude calibration leaves it in the band at vpark")
BANDS        = 8

# swing a side measured in a run against the table's, fraction
SWING_TOLERANCE = 0.03


class TableError(Exception):
    """A table that cannot serve, or a run that does not give the state it lists."""


# ----------------------------------------------------------------------
# Fingerprint
# ----------------------------------------------------------------------

def digests(paths, root=None):
    """{path: SHA-256 of the file} for paths relative to root, the project's by default."""
    root = root or ROOT
    found = {}
    for path in paths:
        try:
            found[path] = hashlib.sha256((Path(root) / path).read_bytes()).hexdigest()
        except OSError:
            raise TableError(f"{path}: missing, so the presets cannot be fingerprinted") from None
    return found


def fingerprint(listed):
    """One SHA-256 over every listed path and its digest, in the order listed."""
    total = hashlib.sha256()
    for path, digest in listed.items():
        total.update(f"{path}\0{digest}\n".encode())
    return total.hexdigest()


def check_fingerprint(table, name, root=None, required=None):
    """Fail unless every source that the table lists, and every one required, is as it was."""
    root = root or ROOT
    required = SOURCES if required is None else required
    listed = table["sources"]
    left_out = [path for path in required if path not in listed]
    if left_out:
        raise TableError(f"{name} does not list {', '.join(left_out)} among its sources; "
                         "rerun make vco-tuning")
    if fingerprint(listed) != table["fingerprint"]:
        raise TableError(f"{name}: the fingerprint does not match its own list of sources; "
                         "rerun make vco-tuning")
    for path, digest in listed.items():
        if not (Path(root) / path).is_file():
            raise TableError(f"{path} is missing, and {name} was made from it; rerun make vco-tuning")
        if digests([path], root)[path] != digest:
            raise TableError(f"{path} has changed since {name} was made, so its presets are stale; "
                             "rerun make vco-tuning")


# ----------------------------------------------------------------------
# Corner key
# ----------------------------------------------------------------------

def corner_key(environ=os.environ):
    """Process, temperature, supply, resistor and capacitor corners and coil Q that signoff runs."""
    names = {key: f"SIGNOFF_{key.upper()}" for key in KEY}
    missing = [name for name in names.values() if not environ.get(name)]
    if missing:
        raise TableError(f"not run by signoff: {', '.join(missing)} unset")
    key = {}
    for field, name in names.items():
        text = environ[name]
        if field in TEXT_KEYS:
            key[field] = text
            continue
        try:
            key[field] = float(text)
        except ValueError:
            raise TableError(f"{name} is {text!r}, not a number") from None
    return key


def same_point(record, key):
    for field in KEY:
        if field in TEXT_KEYS:
            if record[field] != key[field]:
                return False
        elif abs(float(record[field]) - key[field]) > 1e-6:
            return False
    return True


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def positive_list(record, field, count=BANDS, below=None):
    values = record[field]
    if not isinstance(values, list) or len(values) != count:
        raise ValueError(f"{field} needs {count} values")
    values = [float(value) for value in values]
    if not all(value > 0 and (below is None or value < below) for value in values):
        raise ValueError(f"{field} out of range")
    return values


def checked_record(record):
    """The record with its types and ranges checked; raises ValueError, KeyError or TypeError."""
    vdd = float(record["vdd"])
    band = record["band"]
    if not isinstance(band, int) or not 0 <= band < BANDS:
        raise ValueError(f"band {band!r}")
    for field in ("vtune", TAIL):
        if not 0 < float(record[field]) < vdd:
            raise ValueError(f"{field} {record[field]!r} outside 0 to {vdd} V")
    for field in ("swing", "check_swing"):
        if not 0 < float(record[field]) < vdd:
            raise ValueError(f"{field} {record[field]!r}")
    if not float(record["hz"]) > 0:
        raise ValueError(f"hz {record['hz']!r}")
    positive_list(record, "band_hz")
    positive_list(record, f"band_{TAIL}", below=vdd)
    positive_list(record, "band_swing", below=vdd)
    for field in KEY:
        if field in TEXT_KEYS and not isinstance(record[field], str):
            raise ValueError(f"{field} {record[field]!r}")
        if field not in TEXT_KEYS:
            float(record[field])
    return record


def load(path=None):
    """The whole table, its layout checked; raises TableError for a missing or garbled file."""
    path = Path(path or TABLE)
    try:
        table = json.loads(path.read_text())
        if not isinstance(table["generated_by"], str) or table["tail_state"] != TAIL_MEANING:
            raise ValueError("its tail state is not the one the benches hold")
        if not isinstance(table["sources"], dict) or not table["sources"]:
            raise ValueError("no sources")
        if not all(isinstance(value, str) and re.fullmatch(r"[0-9a-f]{64}", value)
                   for value in list(table["sources"].values()) + [table["fingerprint"]]):
            raise ValueError("a digest is not SHA-256")
        if not isinstance(table["corners"], list) or not table["corners"]:
            raise ValueError("no corners")
        for record in table["corners"]:
            checked_record(record)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path.name}: unreadable preset table ({error}); "
                         "rerun make vco-tuning") from None
    return table


def preset(key, path=None, root=None):
    """The checked record of the point, or None when the table does not hold it. The
    fingerprint is checked first, whether the point is there or not."""
    path = Path(path or TABLE)
    table = load(path)
    check_fingerprint(table, path.name, root)
    for record in table["corners"]:
        if same_point(record, key):
            return record
    return None


# ----------------------------------------------------------------------
# Checks of a run against its preset
# ----------------------------------------------------------------------

def check_swing(measured, listed, what="the VCO"):
    """Swing a side measured in the run against the table's, within SWING_TOLERANCE."""
    if not listed > 0:
        raise TableError(f"listed swing {listed!r} V is not positive")
    if not abs(measured / listed - 1) <= SWING_TOLERANCE:
        raise TableError(f"{what} swings {measured:.4f} V a side against {listed:.4f} V in "
                         f"{TABLE.name}, over {SWING_TOLERANCE:.0%} apart, so the presets are "
                         "stale; rerun make vco-tuning")


def check_hz(measured, listed, tolerance, what="the VCO"):
    """Frequency measured in the run against the table's, within tolerance."""
    if not listed > 0:
        raise TableError(f"listed frequency {listed!r} Hz is not positive")
    if not abs(measured / listed - 1) <= tolerance:
        raise TableError(f"{what} runs at {measured / 1e9:.4f} GHz against {listed / 1e9:.4f} GHz "
                         f"in {TABLE.name}, over {tolerance:.1%} apart; rerun make vco-tuning")


# ----------------------------------------------------------------------
# The band the logic keeps
# ----------------------------------------------------------------------

def logic_band(params, corner, python=sys.executable):
    """The band that the logic's search keeps on the corner's plant in a parameter file."""
    command = [python, str(LOGIC), "band", "--params", str(params), "--corner", corner]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return parse_band(result.returncode, result.stdout, result.stderr)


def parse_band(status, stdout, stderr=""):
    found = re.findall(r"^band = (\d+)$", stdout, re.M)
    if status != 0 or len(found) != 1 or not 0 <= int(found[0]) < BANDS:
        raise TableError(f"the logic's band entry gave no band (exit {status}): "
                         f"{(stderr or stdout).strip()[-300:]}")
    return int(found[0])
