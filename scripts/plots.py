#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plots.py  Datasheet plots from a sign-off run
# ----------------------------------------------------------------------
"""Draw the tuning curves, lock transient and loop transfer of a run into doc/plots."""

import argparse
import csv
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loop_design  # noqa: E402
import pll  # noqa: E402


def read_csv(path):
    if not path.is_file():
        sys.exit(f"plots: {path} is missing; run the sign-off first")
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def tuning(run, corners, name, out):
    figure, axes = plt.subplots(1, len(corners), figsize=(3.2 * len(corners), 3.0), sharey=True, dpi=90)
    for axis, corner in zip(axes, corners):
        rows = read_csv(run / "spec" / "vco" / corner / "vco_table.csv")
        for band in sorted({int(row["band"]) for row in rows}):
            points = sorted((float(row["vtune_v"]), float(row["freq_ghz"])) for row in rows if int(row["band"]) == band)
            axis.plot(*zip(*points), marker=".", label=str(band))
        axis.axhspan(6.24, 6.56, color="0.9")
        axis.set_title(corner)
        axis.set_xlabel("vtune (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("f (GHz)")
    axes[-1].legend(title="band", fontsize=6, title_fontsize=7)
    figure.suptitle(f"VCO tuning, schematic, {name}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "tuning.png")


def lock(run, corner, name, out):
    rows = read_csv(run / "spec" / "settle" / corner / "settle_phase.csv")
    time = [float(row["reference_ns"]) / 1e3 for row in rows]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.0, 4.0), sharex=True, dpi=90)
    upper.plot(time, [float(row["error_ps"]) for row in rows], ".-", markersize=2)
    upper.axhspan(-10, 10, color="0.9")
    upper.set_ylabel("phase error (ps)")
    lower.plot(time, [float(row["vctrl_v"]) for row in rows], ".-", markersize=2)
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    model = run / "spec" / "settle" / corner / "settle_model.csv"
    if model.is_file():
        fitted = read_csv(model)
        offset = len(rows) - len(fitted)
        upper.plot(time[offset:], [float(row["model_ps"]) for row in fitted], "-", linewidth=0.8,
                   label="model")
        upper.legend(fontsize=7)
    start = float(rows[0]["error_ps"])
    figure.suptitle(f"Settling from a {start:.0f} ps phase error, {corner}, {name}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / f"lock_{corner}.png")


def transfer(run, corners, name, out):
    figure, axes = plt.subplots(1, len(corners), figsize=(3.2 * len(corners), 3.0), sharey=True, dpi=90)
    f = np.logspace(5, 8.3, 400)
    for axis, corner in zip(axes, corners):
        path = run / "spec" / "model" / corner / "model_corner.json"
        if not path.is_file():
            sys.exit(f"plots: {path} is missing; run the sign-off first")
        fitted = json.loads(path.read_text())["values"]
        for label, band, vctrl, kvco, residual in pll.lock_points(fitted):
            gain = loop_design.closed_loop(f, pll.filter_parts(fitted),
                                           icp=pll.pump_current(fitted, residual), kvco=kvco,
                                           n=pll.N, td=fitted["delay_s"])
            axis.semilogx(f / 1e6, 20 * np.log10(np.abs(gain)), label=f"{label}, {vctrl:.2f} V")
        axis.axhline(-3, color="0.6", linewidth=0.6)
        axis.set_ylim(-20, 3)
        axis.set_title(corner)
        axis.set_xlabel("offset (MHz)")
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=6)
    axes[0].set_ylabel("reference to output phase (dB)")
    figure.suptitle(f"Closed-loop transfer at the lock points, model, {name}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "transfer.png")


def loss_of_reference(run, name, out):
    found = sorted((run / "spec" / "logic").glob("*/lor_waves.csv"))
    if not found:
        sys.exit(f"plots: no lor_waves.csv under {run / 'spec' / 'logic'}; run the sign-off first")
    rows = read_csv(found[0])
    time = [float(row["time_us"]) for row in rows]
    traces = [("reference running", "ref_running"), ("lor", "lor"), ("park", "park"),
              ("pump_en", "pump_en"), ("sel0 (PLL clock)", "sel0"), ("lock", "lock")]
    figure, axes = plt.subplots(len(traces) + 1, 1, figsize=(5.0, 5.0), sharex=True, dpi=90)
    for axis, (label, key) in zip(axes, traces):
        axis.step(time, [int(row[key]) for row in rows], where="post", linewidth=0.9)
        axis.set_ylim(-0.2, 1.2)
        axis.set_yticks([])
        axis.set_ylabel(label, rotation=0, ha="right", fontsize=7)
    axes[-1].plot(time, [float(row["vctrl_v"]) for row in rows], linewidth=0.9)
    axes[-1].set_ylabel("vctrl (V)", rotation=0, ha="right", fontsize=7)
    axes[-1].set_xlabel("time from reset release (us)")
    figure.suptitle(f"Loss and return of the reference, logic bench on the tt model, {name}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "loss_of_reference.png")


def lock_transistors(folder, name, out):
    rows = read_csv(folder / "transistors_phase.csv")
    time = [float(row["reference_ns"]) for row in rows]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.0, 4.0), sharex=True, dpi=90)
    upper.plot(time, [float(row["error_ps"]) for row in rows], ".-", markersize=3)
    upper.axhspan(-10, 10, color="0.9")
    upper.set_ylabel("fb less ref (ps)")
    lower.plot(time, [float(row["vctrl_v"]) for row in rows], ".-", markersize=3, label="vctrl")
    lower.plot(time, [float(row["vtune_v"]) for row in rows], ".-", markersize=3, label="vtune")
    lower.set_ylabel("V")
    lower.set_xlabel("time (ns)")
    lower.legend(fontsize=7)
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    figure.suptitle(f"Whole loop on transistors at tt from a 50 ps error, {name}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "lock_transistors.png")


def phase_noise(run, corner, name, out):
    rows = read_csv(run / "spec" / "model" / corner / "noise_spectra.csv")
    frequency = [float(row["frequency_hz"]) for row in rows]
    sources = [key for key in rows[0] if key.endswith(" dbc_hz")]
    figure, axis = plt.subplots(figsize=(5.0, 3.4), dpi=90)
    for key in sources:
        total = key == "total dbc_hz"
        axis.semilogx(frequency, [float(row[key]) for row in rows], label=key[:-len(" dbc_hz")],
                      color="black" if total else None, linewidth=1.6 if total else 0.9)
    axis.set_ylim(-170, -80)
    axis.set_xlabel("offset from 3.2 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=5.5, ncol=2)
    figure.suptitle(f"Phase noise by source at the 3.2 GHz output, model estimate at {corner}, {name}",
                    fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "phase_noise.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/pll", help="folder of the sign-off run")
    parser.add_argument("--name", required=True, help="name of the run, printed on each plot")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--transistors", help="folder of a make lock-transistors run; draws its plot alone")
    options = parser.parse_args()
    run, out = Path(options.run), Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    if options.transistors:
        lock_transistors(Path(options.transistors), options.name, out)
        return
    tuning(run, ["tt", "ss_hot", "ff_cold"], options.name, out)
    lock(run, "tt", options.name, out)
    transfer(run, ["tt", "ss_hot", "ff_cold"], options.name, out)
    loss_of_reference(run, options.name, out)
    phase_noise(run, "tt", options.name, out)


if __name__ == "__main__":
    main()
