#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model_cases.py  Fitted model corners for the logic bench
# ----------------------------------------------------------------------
"""Gather the model bench's fitted parameters of each corner into one file.

    build/venv/bin/python scripts/model_cases.py --run build/signoff/pll --name "CI run of abc1234"
"""

import argparse
import json
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold")
OUTPUT = Path(__file__).resolve().parents[1] / "tests" / "cases" / "model_corners.json"


def gather(run, name):
    corners = {}
    for corner in CORNERS:
        path = Path(run) / "spec" / "model" / corner / "model_corner.json"
        if not path.is_file():
            raise SystemExit(f"model_cases: {path} is missing")
        record = json.loads(path.read_text())
        if record.get("corner") != corner or "values" not in record:
            raise SystemExit(f"model_cases: {path} is not the fit of {corner}")
        corners[corner] = record["values"]
    return {
        "note": f"written by scripts/model_cases.py from the model bench of the {name}; "
                "regenerate rather than edit",
        "run": name,
        "corners": corners,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="a finished signoff run folder")
    parser.add_argument("--name", required=True, help="the run's name, as the docs cite it")
    parser.add_argument("--output", default=str(OUTPUT))
    arguments = parser.parse_args()
    text = json.dumps(gather(arguments.run, arguments.name), indent=1) + "\n"
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    print(f"model_cases: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
