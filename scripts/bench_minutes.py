#!/usr/bin/env python3
# ----------------------------------------------------------------------
# bench_minutes.py  Bench minutes by corner from a run's folders
# ----------------------------------------------------------------------
"""Print each bench's minutes at each corner and their sum.

A run folder's minutes run from its oldest file (the header that signoff
writes first) to its newest (the last log or waveform).
"""

import argparse
import sys
from pathlib import Path


def folder_minutes(folder):
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if not times:
        raise ValueError(f"{folder}: no files, so no run time")
    return (max(times) - min(times)) / 60


def bench_minutes(run):
    """{(bench, corner): minutes} for every run folder under run/spec."""
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise ValueError(f"{spec}: missing, so the run left no bench folders")
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for corner in sorted(path for path in bench.iterdir() if path.is_dir()):
            found[bench.name, corner.name] = folder_minutes(corner)
    if not found:
        raise ValueError(f"{spec}: no bench folders")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="a run folder, such as build/signoff/pll")
    arguments = parser.parse_args(argv)
    try:
        found = bench_minutes(arguments.run)
    except ValueError as error:
        print(f"bench_minutes: {error}", file=sys.stderr)
        return 1

    width = max(len(bench) for bench, _ in found)
    for (bench, corner), minutes in found.items():
        print(f"{bench:<{width}}  {corner:<16} {minutes:6.1f} min")
    print(f"{'sum':<{width}}  {'':<16} {sum(found.values()):6.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
