#!/usr/bin/env python3
# ----------------------------------------------------------------------
# vco.py  VCO band set, Kvco and device stress bench
# ----------------------------------------------------------------------
import argparse
import sys
import time
from pathlib import Path
from types import SimpleNamespace

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import model_fit  # noqa: E402
import vco_measure as vm  # noqa: E402


DRIFT_BAND = 4


def main():
    parser = argparse.ArgumentParser(description="Sweep every VCO band over the control range.")
    parser.add_argument("--bands", default="0-7", help="band range to sweep, such as 3-5")
    args = parser.parse_args()
    first, _, last = args.bands.partition("-")
    bands = list(range(int(first), int(last or first) + 1))

    header, netlist, folder, vdd = vm.environment()
    folder = Path(folder)
    low, high = vm.control_range(vdd)
    vpark = vdd / 2
    started = time.time()

    # every band at the range ends, vpark and vpark +/- 0.25 V
    rows = []
    for band in bands:
        stressed = band in (0, 7)
        rows += vm.sweep_rows(band, vm.base_points(vdd), folder, header, netlist, vdd,
                              keep_stress=stressed)

    # the band nearest 6.4 GHz again, around each Kvco point
    centre = vm.nearest_band(rows, vm.NOMINAL_HZ, vpark)
    done = {row["vtune"] for row in rows if row["band"] == centre}
    extra = [vtune for vtune in vm.kvco_points(vdd) if vtune not in done]
    if extra:
        rows += vm.sweep_rows(centre, extra, folder, header, netlist, vdd)

    # table for the loop benches
    vm.write_table(folder / "vco_table.csv", rows)
    print("band  vtune_v  freq_ghz  swing_v  power_mw")
    for row in sorted(rows, key=lambda row: (row["band"], row["vtune"])):
        print(f"{row['band']:4d}  {row['vtune']:7.4f}  {row['hz'] / 1e9:8.5f}  "
              f"{row['swing']:7.3f}  {row['power_w'] * 1e3:8.3f}")

    # figures
    ranges = vm.band_ranges(rows, low, high)
    print(f"f_low_ghz = {min(lo for lo, _ in ranges.values()) / 1e9:.4f}")
    print(f"f_high_ghz = {max(hi for _, hi in ranges.values()) / 1e9:.4f}")
    if len(ranges) > 1:
        print(f"overlap_pct = {vm.overlap_pct(ranges):.2f}")
    print(f"centre_band = {centre}")
    for offset in vm.KVCO_OFFSETS:
        slope = vm.kvco(rows, centre, vpark + offset)
        print(f"kvco_mhz_v = {slope / 1e6:.1f}")

    stress = [row for row in rows if "device_v" in row]
    if stress:
        worst = max(stress, key=lambda row: row["device_v"])
        print(f"* worst device {worst['device']} in band {worst['band']} at vtune {worst['vtune']:.3f} V")
        print(f"device_v = {worst['device_v']:.4f}")
    # band 4 at fixed vtune over the temperature range, for the control-voltage budget
    corner = SimpleNamespace(header=header, netlist=netlist, directory=folder, name="", vdd=vdd)
    drift, ends = model_fit.drift(corner, DRIFT_BAND, vpark)
    print(f"* band {DRIFT_BAND} at vpark: {ends[model_fit.COLD] / 1e9:.4f} GHz at {model_fit.COLD} C, "
          f"{ends[model_fit.HOT] / 1e9:.4f} GHz at {model_fit.HOT} C")
    print(f"drift_mhz = {drift / 1e6:.2f}")

    nominal = min((row for row in rows if row["band"] == centre),
                  key=lambda row: abs(row["vtune"] - vpark))
    print(f"power_mw = {nominal['power_w'] * 1e3:.3f}")
    print(f"* wall time {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (vm.MeasureError, model_fit.FitError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
