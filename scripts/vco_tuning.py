#!/usr/bin/env python3
# ----------------------------------------------------------------------
# vco_tuning.py  Nominal VCO tuning table of the iq and divider benches
# ----------------------------------------------------------------------
"""Run the iq bench once at each corner with nominal devices, tuning the VCO
in the run, and write the band, vtune and held tail that it found to
benches/vco_tuning.json."""

import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
TABLE   = ROOT / "benches" / "vco_tuning.json"
CORNERS = ("tt", "ss_hot", "ff_cold")
FIELDS  = ("process", "temp", "vdd", "band", "vtune", "hold")


def tune(corner, out):
    folder = out / corner
    environment = dict(os.environ, KAIDEN_VCO_TUNING="measure")
    result = subprocess.run(["signoff", "sim", "signoff/pll.toml", "iq", "--corner", corner,
                             "--samples", "0", "--out", str(folder)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    records = sorted(folder.rglob("vco_tuning.json"))
    if result.returncode != 0 or len(records) != 1:
        raise RuntimeError(f"{corner}: the iq run failed or left {len(records)} records; "
                           f"see {folder}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    record = json.loads(records[0].read_text())
    if sorted(record) != sorted(FIELDS):
        raise RuntimeError(f"{records[0]}: fields {sorted(record)}, expected {sorted(FIELDS)}")
    return dict(corner=corner, **record)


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

    table = {"generated_by": "scripts/vco_tuning.py, from iq bench runs with nominal devices; read by the iq and divider benches",
             "corners": records}
    TABLE.write_text(json.dumps(table, indent=2) + "\n")
    for record in records:
        print(f"{record['corner']:<8} band {record['band']}  vtune {record['vtune']:.4f} V  "
              f"tail {record['hold']:.5f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
