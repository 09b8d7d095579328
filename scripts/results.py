#!/usr/bin/env python3
# ----------------------------------------------------------------------
# results.py  Results table for the README from a sign-off run
# ----------------------------------------------------------------------
"""Write the results tables of the README and the datasheet from a run's spec/values.csv."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results: written by scripts/results.py, do not edit by hand -->"
END = "<!-- end of results -->"
RST_BEGIN = ".. results: written by scripts/results.py, do not edit by hand"
RST_END = ".. end of results"
HEADINGS = ["Row", "Limit", "Figure", "Margin", "Unit", "Corner", "Source", "Met", "Run"]


def rows(config):
    """Every [[spec]] row of the configuration and the files it includes, in order."""
    found = []
    text = tomllib.loads(Path(config).read_text())
    for include in ([text["include"]] if isinstance(text.get("include"), str) else text.get("include", [])):
        found += rows(include)
    return found + text.get("spec", [])


def drawn_cells(config):
    """{bench: [drawn cells it simulates from their extraction]} of the configuration."""
    text = tomllib.loads(Path(config).read_text())
    drawn = {cell["name"] for cell in text.get("cell", []) if cell.get("layout")}
    if text.get("library", {}).get("layout"):
        drawn |= set(text["library"].get("cells", []))
    return {bench["name"]: sorted(drawn & set(bench.get("cell", []))) for bench in text.get("bench", [])}


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def margin(row, value):
    """Distance of the value inside the row's nearer bound, negative outside it."""
    edges = [value - row["min"]] if "min" in row else []
    edges += [row["max"] - value] if "max" in row else []
    if not edges:
        raise ValueError(f"row {row.get('name')} has no bound")
    return min(edges)


def worst(row, values):
    """The value furthest outside, or nearest to, the row's bounds, with its corner."""
    return min(values, key=lambda item: margin(row, item[1]))


def entries(config, values_csv, run):
    """One list of cells a row, in the order of HEADINGS."""
    measured = {}
    with open(values_csv, newline="") as handle:
        for entry in csv.DictReader(handle):
            measured.setdefault(entry["row"], []).append((entry["where"], float(entry["value"]), entry["netlist"]))
    drawn = drawn_cells(config)
    found = []
    for row in rows(config):
        unit = row.get("unit", "")
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        if row["name"] not in measured:
            found.append([name, limit(row), "not measured", "", unit, "", "", "no", ""])
            continue
        where, value, netlist = worst(row, measured[row["name"]])
        source = {"schematic": "schematic", "extracted": "extracted"}.get(netlist, netlist)
        extracted = drawn.get(row["figure"].split(".")[0], [])
        if source == "schematic" and extracted:
            source = f"schematic, {' and '.join(extracted)} extracted"
        if row["figure"].startswith("model."):
            source = "model"
        elif row["figure"].startswith("logic."):
            source = "logic bench on the model"
        elif row["figure"].startswith("flow."):
            source = "routed logic, slow and fast"
        met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
        found.append([name, limit(row), f"{value:.4g}", f"{margin(row, value):.3g}", unit, where, source,
                      "yes" if met else "no", run])
    return found


def table(config, values_csv, run):
    lines = ["| " + " | ".join(HEADINGS) + " |", "|" + "---|" * len(HEADINGS)]
    lines += ["| " + " | ".join(cells) + " |" for cells in entries(config, values_csv, run)]
    return "\n".join(lines)


def rst_table(config, values_csv, run):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [HEADINGS] + entries(config, values_csv, run):
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(lines)


def rewrite(path, begin, end, body):
    text = path.read_text()
    if begin not in text or end not in text:
        sys.exit(f"results: {path} has no results markers")
    path.write_text(re.sub(re.escape(begin) + ".*?" + re.escape(end),
                           lambda _: f"{begin}\n\n{body}\n\n{end}", text, flags=re.S))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/pll.toml")
    parser.add_argument("--values", default="build/signoff/pll/spec/values.csv")
    parser.add_argument("--run", required=True, help="name of the run that made the values")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    options = parser.parse_args()
    if not Path(options.values).is_file():
        sys.exit(f"results: {options.values} is missing; run the sign-off first")
    rewrite(Path(options.readme), BEGIN, END, table(options.config, options.values, options.run))
    rewrite(Path(options.datasheet), RST_BEGIN, RST_END,
            rst_table(options.config, options.values, options.run))


if __name__ == "__main__":
    main()
