#!/usr/bin/env python3
# ----------------------------------------------------------------------
# vco_tuning.py  Nominal VCO tuning table of the iq, divider and loop benches
# ----------------------------------------------------------------------
"""Run the iq and model benches once at each corner with nominal devices,
tuning and calibrating the VCO in the run, and write to
benches/vco_tuning.json the band, vtune and held tail that the iq bench
found for 6.4 GHz and every band's frequency and held tail at vpark from
the model bench's calibration."""

import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT        = Path(__file__).resolve().parents[1]
TABLE       = ROOT / "benches" / "vco_tuning.json"
CORNERS     = ("tt", "ss_hot", "ff_cold")
FIELDS      = ("process", "temp", "vdd", "band", "vtune", "hold")
BAND_FIELDS = ("band_hz", "band_hold")


def run(bench, corner, out, record, fields):
    """Run one bench at the corner with nominal devices and return its record."""
    folder = out / f"{bench}_{corner}"
    environment = dict(os.environ, KAIDEN_VCO_TUNING="measure")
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
    return found


def tune(corner, out):
    with ThreadPoolExecutor(max_workers=2) as pool:
        tuning = pool.submit(run, "iq", corner, out, "vco_tuning.json", FIELDS)
        bands = pool.submit(run, "model", corner, out, "vco_bands.json", BAND_FIELDS)
        return dict(corner=corner, **tuning.result(), **bands.result())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "vco_tuning")
    arguments = parser.parse_args(argv)

    try:
        with ThreadPoolExecutor(max_workers=len(arguments.corners)) as pool:
            records = list(pool.map(lambda corner: tune(corner, arguments.out), arguments.corners))
    except (RuntimeError, ValueError, OSError) as error:
        print(f"vco_tuning: {error}", file=sys.stderr)
        return 1

    table = {"generated_by": "scripts/vco_tuning.py, from iq and model bench runs with nominal devices; read by the iq, divider, settle and cycles benches",
             "corners": records}
    TABLE.write_text(json.dumps(table, indent=2) + "\n")
    for record in records:
        print(f"{record['corner']:<8} band {record['band']}  vtune {record['vtune']:.4f} V  "
              f"tail {record['hold']:.5f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
