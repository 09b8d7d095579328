#!/usr/bin/env python3
# ----------------------------------------------------------------------
# div2q_drive.py  The VCO's drive at each corner for the div2q bench
# ----------------------------------------------------------------------
"""Write tests/cases/div2q_drive.json from the divider bench of a run: the
VCO's swing a side, common mode and tank resistance a side at 6.4 GHz,
which the div2q bench applies to the drawn block alone."""

import argparse
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vco_table  # noqa: E402

NAMES = ("vco_swing_v", "vco_common_v", "source_ohm")


def corner_drive(log):
    """{name: value} of the three drive figures printed in a divider command log."""
    text = Path(log).read_text()
    found = {}
    for name in NAMES:
        match = re.search(rf"^{name} = ([-+0-9.eE]+)$", text, re.M)
        if not match:
            raise ValueError(f"{log}: no {name} printed")
        found[name] = float(match.group(1))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="name of the run, kept in the file")
    parser.add_argument("--out", default="tests/cases/div2q_drive.json")
    parser.add_argument("corners", nargs="+", help="CORNER=FOLDER, a divider bench folder of that corner")
    options = parser.parse_args(argv)
    drive = {}
    try:
        for entry in options.corners:
            corner, _, folder = entry.partition("=")
            drive[corner] = corner_drive(Path(folder) / "command.log")
    except (OSError, ValueError) as error:
        print(f"div2q_drive: {error}", file=sys.stderr)
        return 1
    try:
        sources = vco_table.digests(vco_table.SOURCES)
    except vco_table.TableError as error:
        print(f"div2q_drive: {error}", file=sys.stderr)
        return 1
    record = {"written_by": "scripts/div2q_drive.py, generated; rerun it after make vco-tuning",
              "run": options.run, "sources": sources,
              "fingerprint": vco_table.fingerprint(sources), "corners": drive}
    Path(options.out).write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
