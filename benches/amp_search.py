#!/usr/bin/env python3
# ----------------------------------------------------------------------
# amp_search.py  Logic's amplitude search co-simulated with the tank
# ----------------------------------------------------------------------
import argparse
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import vco_code  # noqa: E402
import vco_measure as vm  # noqa: E402
import vco_table  # noqa: E402

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------
BITS          = vco_code.BITS
CLOCK_HZ      = 100e6           # logic clock, fb / 4
RELEASE       = 60e-9           # reset held while the tail and tank settle at the start code
HOLD_CYCLES   = 8               # clocks after done or failed before the deck stops
LONGEST       = 15e-6           # deck end if the search never ends
FINAL_WINDOW  = 4e-9            # end of the run read for the kept code's swing
SHORTEST_CODE = 0.5e-9          # a code held for less is a passing mix of bits
LOGIC_RTL     = ("benches/amp_search.sv", "rtl/ctrl_sync.sv", "rtl/ctrl_amplitude.sv")
VECTORS       = ["v(tank_p)", "v(tank_n)", "v(swing_high)", "v(nbias_vco)", "v(done_a)",
                 "v(failed_a)", "v(ended_a)"] + [f"v(amp{bit})" for bit in range(BITS)]


class SearchError(Exception):
    """A run or waveform that cannot give the search's figures."""


def log(text):
    print(f"amp_search: {text}", file=sys.stderr)


# ----------------------------------------------------------------------
# Waveform figures
# ----------------------------------------------------------------------

def codes_over_time(data, vdd, shortest=SHORTEST_CODE):
    """(times, codes) at every change of the code read from amp[5:0], the first sample first.
    The bits' inverters differ in delay, so a code held for less than shortest is a passing
    mix of the old and new bits and is dropped."""
    names = [f"v(amp{bit})" for bit in range(BITS)]
    missing = [name for name in ["time"] + names if name not in data]
    if missing:
        raise SearchError(f"waveform lacks {', '.join(missing)}")
    t = np.asarray(data["time"], float)
    code = np.zeros(t.size, dtype=int)
    for bit, name in enumerate(names):
        code += (np.asarray(data[name], float) > vdd / 2).astype(int) << bit
    starts = np.concatenate([[0], np.nonzero(np.diff(code))[0] + 1])
    ends = np.append(t[starts[1:]], t[-1])
    times, codes = [], []
    for index, end in zip(starts, ends):
        if end - t[index] < shortest and index != starts[-1]:
            continue
        if codes and codes[-1] == code[index]:
            continue
        times.append(float(t[index]))
        codes.append(int(code[index]))
    return np.array(times), np.array(codes, dtype=int)


def first_high(data, name, vdd):
    """Time at which a logic-level vector first passes mid-rail, or None."""
    if name not in data:
        raise SearchError(f"waveform lacks {name}")
    above = np.nonzero(np.asarray(data[name], float) > vdd / 2)[0]
    return float(data["time"][above[0]]) if above.size else None


def search_figures(data, vdd, release):
    """Start code, kept code, steps, seconds from release to done or failed, and the outcome."""
    times, codes = codes_over_time(data, vdd)
    after = times >= release
    before = codes[~after]
    if before.size == 0:
        raise SearchError("no code before the reset was released")
    done_at = first_high(data, "v(done_a)", vdd)
    failed_at = first_high(data, "v(failed_a)", vdd)
    if done_at is None and failed_at is None:
        raise SearchError(f"the search neither ended nor failed within {data['time'][-1] * 1e6:.2f} us")
    ended = min(when for when in (done_at, failed_at) if when is not None)
    steps = int(np.count_nonzero(after & (times <= ended + 1e-9)))
    outcome = "done" if done_at is not None and ended == done_at else "failed"
    return {"start": int(before[-1]), "kept": int(codes[-1]), "steps": steps,
            "seconds": ended - release, "outcome": outcome}


def final_swing(data, window=FINAL_WINDOW):
    """Swing a side over the last window of the run, V."""
    end = float(data["time"][-1])
    return vco_code.side_swing(data, end - window, end)


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def build_logic(directory, start, floor):
    """Compile the search with Icarus for d_cosim; returns the vvp file."""
    output = Path(directory) / "amp_search.vvp"
    command = ["iverilog", "-g2012", "-s", "amp_search", f"-Pamp_search.START_CODE={start}",
               f"-Pamp_search.FLOOR_CODE={floor}", f"-Pamp_search.HOLD_CYCLES={HOLD_CYCLES}",
               "-o", str(output)] + [str(ROOT / path) for path in LOGIC_RTL]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise SearchError(f"iverilog failed: {result.stderr.strip() or result.stdout.strip()}")
    return output


def logic_lines(vvp, vdd, release=RELEASE):
    """Clock, reset, bridges and the co-simulated logic driving amp[5:0] through kit inverters."""
    code_out = " ".join(f"~c{bit}" for bit in reversed(range(BITS)))
    code_in = " ".join(f"c{bit}" for bit in range(BITS))
    driven = " ".join(f"amp{bit}_b" for bit in range(BITS))
    lines = [
        "* logic clock and reset",
        "aclock 0 clk logic_clock",
        f".model logic_clock d_osc cntl_array=[-1 1] freq_array=[{CLOCK_HZ:g} {CLOCK_HZ:g}]",
        f"vreset reset_a 0 pwl(0 0 {release:.6g} 0 {release + 50e-12:.6g} {vdd:g})",
        "",
        "* comparator and reset into the logic, code and flags out",
        "ain [reset_a swing_high] [rst_n swing_d] to_logic",
        f".model to_logic adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p",
        f"alogic [clk rst_n swing_d] [{code_out} done failed ended] search_logic",
        f'.model search_logic d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        f"aout [{code_in} done failed ended] [{driven} done_a failed_a ended_a] to_analog",
        f".model to_analog dac_bridge out_low=0 out_high={vdd:g} t_rise=50p t_fall=50p",
        "",
        "* amp[5:0] from kit inverters, as the logic's output cells drive them",
    ]
    lines += [f"xamp{bit} amp{bit} amp{bit}_b vdd 0 sg13g2_inv_1" for bit in range(BITS)]
    return lines + [""]


def search_deck(corner, band, vvp, output):
    step = 1.0 / (vco_code.NOMINAL_HZ * 1.1 * vco_code.STEPS_A_CYCLE)
    lines = vco_code.top(f"kaiden-clock amplitude search co-simulated, band {band}", corner)
    lines += logic_lines(vvp, corner.vdd) + vco_code.oscillator(band, corner.vdd)
    lines += ["* a charge kick of about 0.3 V starts the tank near its swing",
              f"ikick tank_n tank_p {vco_code.KICK}", ""]
    control = vm.control_lines(step, LONGEST, [([], output, VECTORS)])
    stop = [f"stop when v(ended_a) > {corner.vdd / 2:.3g}"]
    return "\n".join(lines + control[:1] + stop + control[1:])


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="The logic's amplitude search on the VCO tail cell.")
    parser.add_argument("--start", type=int, default=vco_code.START_CODE,
                        help=f"code the search starts from (default {vco_code.START_CODE})")
    parser.add_argument("--band", type=int, default=None, help="band (default: the tuning record's)")
    options = parser.parse_args(argv)
    vco_code.code_bits(options.start)

    began = time.monotonic()
    try:
        corner = vco_code.Corner()
        key = vco_table.corner_key()
        band, record = vco_code.table_band(key)
    except (vco_code.CodeError, vco_table.TableError) as error:
        raise SearchError(str(error)) from None
    if options.band is not None:
        band = options.band
    log(f"band {band} ({record} record), start code {options.start}, floor {vco_code.FLOOR_CODE}")

    vvp = build_logic(corner.directory, options.start, vco_code.FLOOR_CODE)
    output = corner.directory / "amp_search.txt"
    output.unlink(missing_ok=True)
    try:
        vco_code.run_deck(corner, "amp_search", search_deck(corner, band, vvp.name, output.name))
        data = vco_code.read(output)
    except vco_code.CodeError as error:
        raise SearchError(str(error)) from None

    found = search_figures(data, corner.vdd, RELEASE)
    if found["start"] != options.start:
        raise SearchError(f"the logic began at code {found['start']}, not {options.start}")
    times, codes = codes_over_time(data, corner.vdd)
    print("* time_ns  code")
    for when, code in zip(times, codes):
        print(f"* {when * 1e9:8.1f}  {code:4d}")
    print(f"band = {band}")
    print(f"start_code = {found['start']}")
    print(f"kept_code = {found['kept']}")
    print(f"search_steps = {found['steps']}")
    print(f"search_us = {found['seconds'] * 1e6:.3f}")
    print(f"search_failed = {int(found['outcome'] == 'failed')}")
    print(f"swing_side_v = {final_swing(data):.4f}")
    log(f"wall time {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SearchError, vco_code.CodeError) as error:
        print(f"amp_search bench failed: {error}", file=sys.stderr)
        sys.exit(1)
