# ----------------------------------------------------------------------
# divider.py  Feedback chain range, driven as by the VCO
# ----------------------------------------------------------------------
"""Command bench: the feedback chain from div2q to fb, driven by a source of
the VCO's swing, common mode and tank resistance and swept from 6.4 GHz down
and up until a stage fails. By default the source takes the calibrated VCO's
drive at the corner from tests/cases/div2q_drive.json; --drive vco measures
the drive on the VCO itself first, at the band, vtune and held tail of
benches/vco_tuning.json. With --block div2q, div2q alone is driven by that
source."""

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import divider_measure as measure  # noqa: E402
import drive  # noqa: E402
import vco_table  # noqa: E402
import waves  # noqa: E402

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------
CENTRE_GHZ        = 6.4
STEP_GHZ          = 0.25
LOWEST_GHZ        = 5.4
HIGHEST_GHZ       = 7.4
DIV2Q_HIGHEST_GHZ = 8.4
VCO_SETTLE        = 8e-9
ROOT              = Path(__file__).resolve().parents[1]
DIV2Q_DRIVE       = ROOT / "tests/cases/div2q_drive.json"

# div2q's loads as in the IP, simulated as schematics around the drawn block
DIV2Q_FIXTURES    = [ROOT / "spice" / f"{name}.spice"
                     for name in ("bias", "cml_div2", "cml_load", "cml2cmos")]
SETTLE            = 8e-9
COUNT             = 10e-9
LOWEST_SCALE      = 0.5
HIGHEST_SCALE     = 1.5

# Q carries the dummy of the first cml_div2's clock input, as in the top level
Q_LOAD = """
* dummy cml_div2 clock input on Q
xqload   vdd 0 nbias q_p q_n cml_load
"""


def log(text):
    print(f"divider: {text}", file=sys.stderr)


def failed_stage(block, wave, start, vdd):
    """First stage of the block that does not divide after start, or None."""
    if block == "div2q":
        return measure.div2q_failure(wave, start)
    return measure.first_failure(wave, start, vdd)


# ----------------------------------------------------------------------
# The VCO at the corner
# ----------------------------------------------------------------------

def measure_vco(corner):
    """Drive of the VCO at 6.4 GHz with the chain as its load: (ok, swing, common, ohm, margin)."""
    band, vtune, hold, record, source = drive.nominal_tuning(corner)

    # div2q's stacked devices, each finger of the extracted layout on its own
    stacked = drive.stacked_devices(corner.netlist.read_text())
    vectors = drive.CHAIN_VECTORS + drive.stacked_probes(stacked)

    text = drive.deck(corner, f"divider bench, VCO band {band} at {vtune:.4f} V",
                      drive.oscillator_drive(band, vtune, corner.vdd, hold) + Q_LOAD, VCO_SETTLE + COUNT,
                      drive.TARGET_HZ, "divider_vco.dat", vectors)
    # The preset check runs beside the VCO run, one ngspice process each.
    with ThreadPoolExecutor(max_workers=1) as pool:
        checked = pool.submit(drive.preset_swing, corner, band, vtune, hold)
        wave = drive.run(corner, "divider_vco", text, "divider_vco.dat")
        preset_swing, tail = checked.result()
    t = wave["time"]
    hz = waves.frequency(t, measure.differential(wave, "v(tank_p)", "v(tank_n)"), 0.0, VCO_SETTLE)
    swing = measure.side_swing(wave, VCO_SETTLE)
    common = measure.common_mode(wave, VCO_SETTLE)
    failed = measure.first_failure(wave, VCO_SETTLE, corner.vdd)
    margin = measure.margin_mv(wave, stacked, VCO_SETTLE)
    log(f"VCO band {band}, vtune {vtune:.4f} V, tail {hold:.5f} V {source}, {hz / 1e9:.3f} GHz, "
        f"{swing:.3f} V a side around {common:.3f} V")
    log(f"preset check: {preset_swing:.4f} V a side, its tail ends at {tail:.5f} V")
    drive.check_preset(corner, record, hz, swing, preset_swing)
    log(f"VCO-driven chain {'divides' if failed is None else 'fails at ' + failed}")
    ohm = drive.tank_ohm(corner, band, vtune) / 2
    log(f"tank resistance {ohm:.1f} ohm a side")
    return failed is None, swing, common, ohm, margin


# ----------------------------------------------------------------------
# Source runs
# ----------------------------------------------------------------------

class Source:
    def __init__(self, corner, swing, common, ohm, block="chain"):
        self.corner, self.swing, self.common, self.ohm = corner, swing, common, ohm
        self.block = block
        self.amplitude = swing

    def run(self, ghz, probes=()):
        hz = ghz * 1e9
        tag = f"f{ghz:.2f}".replace(".", "p")
        alone = self.block == "div2q"
        vectors = (drive.DIVIDER_VECTORS if alone else drive.CHAIN_VECTORS) + list(probes)
        text = drive.deck(self.corner, f"divider bench, {self.block} at {ghz:.3f} GHz",
                          drive.source_drive(hz, self.common, self.amplitude, self.ohm) + Q_LOAD,
                          SETTLE + COUNT, hz, f"divider_{tag}.dat", vectors,
                          feedback=not alone, fixtures=DIV2Q_FIXTURES if alone else ())
        return drive.run(self.corner, f"divider_{tag}", text, f"divider_{tag}.dat")

    def calibrate(self):
        """Scale the open-circuit amplitude so the loaded tank swing is the VCO's."""
        loaded = measure.side_swing(self.run(CENTRE_GHZ), SETTLE)
        self.amplitude = self.swing * self.swing / loaded
        log(f"source {self.amplitude:.3f} V a side behind {self.ohm:.1f} ohm "
            f"gives {self.swing:.3f} V at the tank")

    def divides_at(self, ghz):
        failed = failed_stage(self.block, self.run(ghz), SETTLE, self.corner.vdd)
        log(f"{ghz:.2f} GHz {'divides' if failed is None else 'fails at ' + failed}")
        return failed is None

    def centre(self):
        """(divides, margin_mv) at the centre, with div2q's stacked devices probed."""
        stacked = drive.stacked_devices(self.corner.netlist.read_text())
        wave = self.run(CENTRE_GHZ, drive.stacked_probes(stacked))
        failed = failed_stage(self.block, wave, SETTLE, self.corner.vdd)
        log(f"{CENTRE_GHZ:.2f} GHz {'divides' if failed is None else 'fails at ' + failed}")
        return failed is None, measure.margin_mv(wave, stacked, SETTLE)


def edge_of_range(source, direction, limit):
    """Last frequency from the centre outward at which the whole chain divides, to half a step."""
    passed = CENTRE_GHZ
    ghz = CENTRE_GHZ + direction * STEP_GHZ
    while direction * (limit - ghz) >= -1e-9:
        if not source.divides_at(ghz):
            middle = (passed + ghz) / 2
            return middle if source.divides_at(middle) else passed
        passed = ghz
        ghz += direction * STEP_GHZ
    return passed


# ----------------------------------------------------------------------
# Ranges
# ----------------------------------------------------------------------

def vco_drive(corner_name, path=None, root=None):
    """(swing, common, ohm) of the VCO at the corner, from the recorded drive file, whose
    fingerprint must match the sources it lists."""
    path = Path(path or DIV2Q_DRIVE)
    try:
        record = json.loads(path.read_text())
        if not isinstance(record.get("sources"), dict) or not isinstance(record.get("fingerprint"), str):
            raise drive.DriveError(f"{path.name} carries no fingerprint of its sources; rerun "
                                   "scripts/div2q_drive.py from divider runs after make vco-tuning")
        vco_table.check_fingerprint(record, path.name, root)
        values = record["corners"][corner_name]
        return (float(values["vco_swing_v"]), float(values["vco_common_v"]),
                float(values["source_ohm"]))
    except vco_table.TableError as error:
        raise drive.DriveError(f"{error}; then rerun scripts/div2q_drive.py") from None
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise drive.DriveError(f"{path}: no VCO drive for {corner_name} ({error})") from None


def calibrated_drive(corner_name, scale=1.0, path=None):
    """(swing, common, ohm) of the calibrated VCO at the corner, from the recorded drive
    file, with the swing scaled by scale."""
    if not LOWEST_SCALE <= scale <= HIGHEST_SCALE:
        raise drive.DriveError(f"swing scale {scale:g} outside {LOWEST_SCALE:g} to {HIGHEST_SCALE:g}")
    swing, common, ohm = vco_drive(corner_name, path)
    return scale * swing, common, ohm


def drive_figures(swing, common, ohm):
    return [("vco_swing_v", f"{swing:.4f}"), ("vco_common_v", f"{common:.4f}"),
            ("source_ohm", f"{ohm:.1f}")]


def chain_range(corner, mode="source", scale=1.0):
    """Figures of the whole chain, swept down and up from the centre."""
    if mode == "vco":
        ok, swing, common, ohm, margin = measure_vco(corner)
    else:
        swing, common, ohm = calibrated_drive(corner.name, scale)
        log(f"calibrated drive at {corner.name}: {swing:.4f} V a side around {common:.4f} V, "
            f"{ohm:.1f} ohm a side")
        ok = True

    f_low = f_high = CENTRE_GHZ
    if ok:
        source = Source(corner, swing, common, ohm)
        source.calibrate()
        if mode == "vco":
            ok = source.divides_at(CENTRE_GHZ)
        else:
            ok, margin = source.centre()
        if ok:
            # the two sweeps share no deck, so they run at once
            with ThreadPoolExecutor(max_workers=2) as pool:
                low = pool.submit(edge_of_range, source, -1, LOWEST_GHZ)
                high = pool.submit(edge_of_range, source, +1, HIGHEST_GHZ)
                f_low, f_high = low.result(), high.result()
        else:
            log("the source-driven chain does not divide at the centre, so the range is empty")
    else:
        log("no division at the centre, so the range is empty")

    return drive_figures(swing, common, ohm) + [
        ("f_low_ghz", f"{f_low:.3f}"), ("f_high_ghz", f"{f_high:.3f}"), ("margin_mv", f"{margin:.1f}")]


def div2q_range(corner, scale=1.0):
    """Figures of div2q alone, swept upward from the centre."""
    swing, common, ohm = calibrated_drive(corner.name, scale)
    log(f"calibrated drive at {corner.name}: {swing:.4f} V a side around {common:.4f} V, "
        f"{ohm:.1f} ohm a side")
    source = Source(corner, swing, common, ohm, "div2q")
    source.calibrate()
    if not source.divides_at(CENTRE_GHZ):
        raise drive.DriveError("the source-driven div2q does not divide at the centre, "
                               "so its high end lies below the sweep")

    f_high = edge_of_range(source, +1, DIV2Q_HIGHEST_GHZ)
    if f_high >= DIV2Q_HIGHEST_GHZ - 1e-9:
        log(f"div2q still divides at {DIV2Q_HIGHEST_GHZ:.2f} GHz, the top of the sweep, "
            "so f_high_ghz is a lower bound")
    return drive_figures(swing, common, ohm) + [("f_high_ghz", f"{f_high:.3f}")]


# ----------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(description="Divider range driven as by the VCO.")
    parser.add_argument("--block", choices=("chain", "div2q"), default="chain",
                        help="chain: every stage to fb, down and up from 6.4 GHz; "
                             "div2q: div2q's I and Q alone, upward")
    parser.add_argument("--drive", choices=("source", "vco"), default="source",
                        help="source: the corner's recorded drive; vco: the VCO's own, measured "
                             "first (chain only)")
    parser.add_argument("--swing-scale", type=float, default=1.0,
                        help="source swing as a fraction of the corner's recorded swing (source drive only)")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    began = time.monotonic()
    try:
        corner = drive.Corner()
        if options.block == "div2q":
            figures = div2q_range(corner, options.swing_scale)
        else:
            figures = chain_range(corner, options.drive, options.swing_scale)
    except (drive.DriveError, waves.WaveError) as failure:
        log(str(failure))
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    log(f"wall time {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
