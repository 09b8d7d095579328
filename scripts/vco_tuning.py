#!/usr/bin/env python3
# ----------------------------------------------------------------------
# vco_tuning.py  Checked VCO presets of the iq, divider and loop benches
# ----------------------------------------------------------------------
"""Run the model bench, the logic's band entry and the iq bench at each
corner with nominal devices, and write benches/vco_tuning.json: every
band's frequency, tail and swing at vpark from the model bench's
calibration, the band that the logic keeps on the model bench's fitted
plant, the vtune and tail that the iq bench finds for 6.4 GHz in that band
and the state they give, and the fingerprint of the sources."""

import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import vco_table  # noqa: E402

CORNERS       = ("tt", "ss_hot", "ff_cold")
TUNING_FIELDS = vco_table.KEY + ("band", "vtune", vco_table.TAIL, "swing", "hz", "check_swing")
BAND_FIELDS   = ("band_hz", "band_hold", "band_swing")
IQ_AT_ONCE    = 2


def run(bench, corner, out, record, fields, extra=None):
    """Run one bench at the corner with nominal devices; return (its record, its folder)."""
    folder = out / f"{bench}_{corner}"
    environment = dict(os.environ, KAIDEN_VCO_TUNING="measure", **(extra or {}))
    result = subprocess.run(["signoff", "sim", "signoff/pll.toml", bench, "--corner", corner,
                             "--samples", "0", "--out", str(folder)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    records = sorted(folder.rglob(record))
    if result.returncode != 0 or len(records) != 1:
        raise RuntimeError(f"{corner}: the {bench} run failed or left {len(records)} records; "
                           f"see {folder}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    found = json.loads(records[0].read_text())
    if sorted(found) != sorted(fields):
        raise RuntimeError(f"{records[0]}: fields {sorted(found)}, expected {sorted(fields)}")
    return found, records[0].parent


def calibrate(corner, out):
    """Every band at vpark from the model bench, and the band the logic keeps on its plant."""
    bands, folder = run("model", corner, out, "vco_bands.json", BAND_FIELDS)
    band = vco_table.logic_band(folder / "model_params.json", corner)
    print(f"{corner:<8} the logic keeps band {band}", flush=True)
    return bands, band


def tune(corner, out, bands, band):
    """The table's record of one corner: the iq bench tunes in the logic's band and
    measures what the preset gives."""
    tuning, _ = run("iq", corner, out, "vco_tuning.json", TUNING_FIELDS,
                    {"KAIDEN_VCO_BAND": str(band)})
    if tuning["band"] != band:
        raise RuntimeError(f"{corner}: the iq bench tuned band {tuning['band']}, not {band}")
    record = dict(corner=corner, **{field: tuning[field] for field in TUNING_FIELDS},
                  band_hz=bands["band_hz"], band_swing=bands["band_swing"])
    record[f"band_{vco_table.TAIL}"] = bands["band_hold"]
    return vco_table.checked_record(record)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "vco_tuning")
    parser.add_argument("--table", type=Path, default=vco_table.TABLE)
    arguments = parser.parse_args(argv)

    # The model runs go one after another, because the model bench's
    # calibration alone runs four decks at once; the iq runs, two decks at
    # most each, then go two at a time.
    try:
        sources = vco_table.digests(vco_table.SOURCES)
        found = {corner: calibrate(corner, arguments.out) for corner in arguments.corners}
        with ThreadPoolExecutor(max_workers=IQ_AT_ONCE) as pool:
            runs = [pool.submit(tune, corner, arguments.out, *found[corner])
                    for corner in arguments.corners]
            records = [result.result() for result in runs]
        if vco_table.digests(vco_table.SOURCES) != sources:
            raise RuntimeError("a source changed during the runs, so the table would be stale")
    except (RuntimeError, ValueError, KeyError, TypeError, OSError,
            vco_table.TableError) as error:
        print(f"vco_tuning: {error}", file=sys.stderr)
        return 1

    table = {"generated_by": "scripts/vco_tuning.py (make vco-tuning), generated from model, "
                             "logic and iq bench runs with nominal devices; do not edit",
             "tail_state": vco_table.TAIL_MEANING,
             "sources": sources,
             "fingerprint": vco_table.fingerprint(sources),
             "corners": records}
    arguments.table.write_text(json.dumps(table, indent=2) + "\n")
    for record in records:
        print(f"{record['corner']:<8} band {record['band']}  vtune {record['vtune']:.4f} V  "
              f"tail {record[vco_table.TAIL]:.5f} V  {record['swing']:.4f} V a side  "
              f"{record['hz'] / 1e9:.4f} GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
