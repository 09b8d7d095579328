#!/usr/bin/env python3
# ----------------------------------------------------------------------
# vco.py  VCO calibration, band set, Kvco and device stress bench
# ----------------------------------------------------------------------
import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import model_fit  # noqa: E402
import vco_measure as vm  # noqa: E402


DRIFT_BAND   = 4
SWING_TARGET = 0.275           # V a side, the calibrated swing at tt, mean of the bands
PUSH_STEP    = 0.01            # tail gate either side of its held value, V

# Each chain calibrates from power-up in its first band, steps to its
# neighbour and comes back, because the tank at ss_hot starts only near
# 40 ns. A band is read at the end of its last window, once settled.
START_CHAINS = ([7, 6, 7], [5, 4, 5], [3, 2, 3], [1, 0, 1])


def main():
    parser = argparse.ArgumentParser(description="Calibrate and sweep every VCO band.")
    parser.parse_args()

    header, netlist, folder, vdd = vm.environment()
    folder = Path(folder)
    low, high = vm.lock_range(vdd)
    stress_low, stress_high = vm.control_range(vdd)
    vpark = vdd / 2
    started = time.time()

    # calibration at vpark with park high, four chains from power-up
    with ThreadPoolExecutor(max_workers=len(START_CHAINS)) as pool:
        runs = [pool.submit(vm.calibrate, chain, vpark, folder, header, netlist, vdd,
                            f"vco_cal_{index}", True) for index, chain in enumerate(START_CHAINS)]
        results = [run.result() for run in runs]
    calibrated = {row["band"]: row for rows, _ in results for row in rows}
    start_v, start_device = max((stress for _, stress in results), key=lambda item: item[0])
    hold = {band: row["hold"] for band, row in calibrated.items()}

    # held sweeps: every band at the vwin flags, bands 0 and 7 also at the
    # control range ends for device stress, the Kvco points of the band
    # nearest 6.4 GHz
    rows = [dict(row) for row in calibrated.values()]
    centre = min(calibrated, key=lambda band: abs(calibrated[band]["hz"] - vm.NOMINAL_HZ))
    tasks = [(band, [stress_low, low, high, stress_high] if band in (0, 7) else [low, high],
              band in (0, 7), f"vco_band{band}") for band in sorted(calibrated)]
    tasks.append((centre, vm.kvco_points(vdd), False, f"vco_kvco{centre}"))
    tasks.sort(key=lambda task: -len(task[1]))

    # the sweeps, the tail pushing runs and the droop run share no deck, so
    # they run four at a time, as the calibration chains do
    with ThreadPoolExecutor(max_workers=len(START_CHAINS)) as pool:
        runs = [pool.submit(vm.sweep_rows, band, points, folder, header, netlist, vdd, hold,
                            stressed, stem) for band, points, stressed, stem in tasks]
        pushes = [pool.submit(vm.sweep_rows, centre, [vpark], folder, header, netlist, vdd,
                              hold[centre] + sign * PUSH_STEP, False, f"vco_push{index}")
                  for index, sign in enumerate((-1, 1))]
        droop = pool.submit(vm.droop, folder, header, netlist, hold[centre])
        for run in runs:
            rows += run.result()
        pushed = [run.result()[0]["hz"] for run in pushes]
        rate = droop.result()

    # table for the loop benches
    vm.write_table(folder / "vco_table.csv", rows)
    print("band  vtune_v  freq_ghz  swing_v  power_mw")
    for row in sorted(rows, key=lambda row: (row["band"], row["vtune"])):
        print(f"{row['band']:4d}  {row['vtune']:7.4f}  {row['hz'] / 1e9:8.5f}  "
              f"{row['swing']:7.3f}  {row['power_w'] * 1e3:8.3f}")

    # band set between the vwin flags
    ranges = vm.band_ranges(rows, low, high)
    print(f"* bands judged over vtune {low:.3f} to {high:.3f} V, the vwin flags")
    print("* bands  shared_mhz  overlap_pct")
    for lower, upper, shared, value in vm.pair_overlaps(ranges):
        print(f"* {lower}/{upper}  {shared / 1e6:10.1f}  {value:11.2f}")
    print(f"f_low_ghz = {min(lo for lo, _ in ranges.values()) / 1e9:.4f}")
    print(f"f_high_ghz = {max(hi for _, hi in ranges.values()) / 1e9:.4f}")
    print(f"overlap_pct = {vm.overlap_pct(ranges):.2f}")
    print(f"centre_band = {centre}")
    slopes = [vm.kvco(rows, centre, vpark + offset) for offset in vm.KVCO_OFFSETS]
    for slope in slopes:
        print(f"kvco_mhz_v = {slope / 1e6:.1f}")
    print(f"kvco_spread_pct = {vm.kvco_spread(slopes, slopes[vm.KVCO_OFFSETS.index(0.0)]):.2f}")

    # calibrated swing a side at vpark
    print("band  hold_v  swing_side_v")
    for band, row in sorted(calibrated.items()):
        print(f"* {band:4d}  {row['hold']:6.4f}  {row['swing'] / 2:6.4f}")
    swings = [row["swing"] / 2 for row in calibrated.values()]
    print(f"* target {SWING_TARGET:.3f} V a side, from {min(swings):.4f} to {max(swings):.4f} V")
    print(f"swing_side_v = {min(swings):.4f}")
    print(f"swing_side_v = {max(swings):.4f}")
    print(f"swing_pct = {vm.swing_deviation(swings, SWING_TARGET):.2f}")

    # device stress, start-up and held range ends
    stress = [row for row in rows if "device_v" in row]
    worst = max(stress, key=lambda row: row["device_v"])
    print(f"* start-up: worst device {start_device} at {start_v:.4f} V")
    print(f"* held: worst device {worst['device']} in band {worst['band']} at vtune {worst['vtune']:.3f} V")
    print(f"device_v = {max(start_v, worst['device_v']):.4f}")

    # hold droop and what it does to the frequency
    pushing = (pushed[1] - pushed[0]) / (2 * PUSH_STEP)
    print(f"* tail gate pushing {pushing / 1e6:.0f} MHz/V in band {centre} at vpark")
    print(f"droop_mv_us = {rate * 1e3 / 1e6:.4f}")
    print(f"droop_khz_us = {rate * pushing / 1e3 / 1e6:.2f}")

    # band 4 at fixed vtune and held tail over the temperature range
    corner = SimpleNamespace(header=header, netlist=netlist, directory=folder, name="", vdd=vdd)
    drift, ends = model_fit.drift(corner, DRIFT_BAND, vpark, hold[DRIFT_BAND])
    print(f"* band {DRIFT_BAND} at vpark: {ends[model_fit.COLD] / 1e9:.4f} GHz at {model_fit.COLD} C, "
          f"{ends[model_fit.HOT] / 1e9:.4f} GHz at {model_fit.HOT} C")
    print(f"drift_mhz = {drift / 1e6:.2f}")

    print(f"power_mw = {calibrated[centre]['power_w'] * 1e3:.3f}")
    print(f"* wall time {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (vm.MeasureError, model_fit.FitError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
