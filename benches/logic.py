#!/usr/bin/env python3
# ----------------------------------------------------------------------
# logic.py  Control logic bench, cocotb on Icarus around the plant
# ----------------------------------------------------------------------
import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

RTL = sorted((ROOT / "rtl").glob("*.sv"))
RESET_BENCH = ROOT / "benches" / "logic_reset_tb.sv"
TOP = "kaiden_ctrl"
PCLK_HZ = 100_000_000
OUTPUT_BITS = 51            # every output bit of kaiden_ctrl
JOBS = 1                    # signoff counts a command bench as one process

CASES = [
    "lock_tt", "lock_ss_hot", "lock_ff_cold",
    "worst_residual_tt", "worst_residual_ss_hot", "worst_residual_ff_cold",
    "lock_point_lowest", "lock_point_highest",
    "band_edge_inside", "band_edge_outside", "band_tie",
    "short_0p1", "short_0p3", "short_0p5",
    "residual_vwin_0p38_low", "residual_vwin_0p38_high", "residual_vwin_0p32_low",
    "lock_timeout", "loss_of_lock",
    "no_band",
    "loss_of_reference",
    "dll_slow_start", "dll_relock_after_outage", "dll_never_locks", "dll_loss_in_lock",
    "dead_clock", "clock_stop_after_lock",
    "kept_band_tt", "kept_band_ss_hot", "rail_step_parks",
    "amplitude_stuck_low", "amplitude_stuck_high", "amplitude_floor", "amplitude_longest_search",
    "lock_cycles",
    "rail_during_pull_in",
    "drift_after_lock", "drift_rail_step",
    "bypass_and_stop",
    "reset_mid_search",
    "registers",
]


def work_folder():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# ----------------------------------------------------------------------
# cocotb runs
# ----------------------------------------------------------------------
def build(work):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=work / "sim", timescale=("1ns", "1ps"),
                 parameters={"PCLK_HZ": PCLK_HZ}, always=True, log_file=work / "build.log")
    return runner


def run_group(work, group, cases, env):
    """Run some cases in one simulator; returns {case: (passed, message)}."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=work / "sim", timescale=("1ns", "1ps"),
                 parameters={"PCLK_HZ": PCLK_HZ}, always=False, log_file=work / "build.log")
    folder = work / f"run_{group}"
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    try:
        runner.test(test_module="logic_tb", hdl_toplevel=TOP, testcase=cases, test_dir=folder,
                    build_dir=work / "sim", results_xml=str(results), extra_env=env,
                    log_file=folder / "sim.log", timescale=("1ns", "1ps"))
    except SystemExit:
        pass
    return read_results(results, cases)


def read_results(path, cases):
    outcome = {case: (False, "did not run") for case in cases}
    if not path.exists():
        return outcome
    for test in ElementTree.parse(path).getroot().iter("testcase"):
        name = test.get("name")
        if name not in outcome:
            continue
        failure = test.find("failure")
        if test.find("skipped") is not None:
            outcome[name] = (False, "skipped")
        elif failure is not None:
            outcome[name] = (False, (failure.get("message") or "failed").splitlines()[0][:200])
        else:
            outcome[name] = (True, f"{float(test.get('time', 0)):.1f} s")
    return outcome


# ----------------------------------------------------------------------
# Reset test in plain Icarus
# ----------------------------------------------------------------------
def reset_test(work, rtl=RTL):
    """Unknown output bits from reset on, or None when the test cannot run."""
    image = work / "reset_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "logic_reset_tb", "-o", str(image),
                               str(RESET_BENCH), *map(str, rtl)], capture_output=True, text=True)
    (work / "reset_build.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        return None
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    (work / "reset_run.log").write_text(ran.stdout + ran.stderr)
    return parse_unknown(ran.stdout) if ran.returncode == 0 else None


def parse_unknown(text):
    """Unknown output bits printed by the reset test, or None without a clean figure."""
    found = re.findall(r"^unknown_outputs = (\S+)$", text, re.MULTILINE)
    if len(found) != 1 or not found[0].isdigit():
        return None
    return int(found[0])


# ----------------------------------------------------------------------
# Whole bench
# ----------------------------------------------------------------------
def bench(cases=CASES, jobs=JOBS):
    work = work_folder()
    started = time.time()
    build(work)
    groups = [cases[index::jobs] for index in range(jobs)]
    outcome = {}
    env = {"LOGIC_CORNERS": str(ROOT / "tests" / "cases" / "model_corners.json"),
           "LOGIC_WAVES": str(work / "lor_waves.csv")}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_group, work, index, group, env)
                   for index, group in enumerate(groups) if group]
        for future in futures:
            try:
                outcome.update(future.result())
            except Exception as error:  # a group that crashed leaves its cases unrun
                print(f"group failed: {error}")
    for case in cases:
        outcome.setdefault(case, (False, "did not run"))

    unknown = reset_test(work)
    reset_passed = unknown == 0
    outcome["reset_unknown"] = (reset_passed, "no unknown output bit" if reset_passed else
                                "reset test did not run" if unknown is None else f"{unknown} unknown bits")

    width = max(map(len, outcome))
    for case, (passed, message) in outcome.items():
        print(f"{case:<{width}}  {'pass' if passed else 'FAIL'}  {message}")
    failures = sum(not passed for passed, _ in outcome.values())
    print(f"bench wall time {time.time() - started:.0f} s")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {OUTPUT_BITS if unknown is None else unknown}")
    return 0


# ----------------------------------------------------------------------
# Entries for the model bench
# ----------------------------------------------------------------------
ENTRY_FIGURES = {"lock": ("lock_time_us",), "lor": ("lor_flag_ns",), "band": ("band", "amp_code")}


def entry(kind, args):
    # A folder of its own, so that several entries can run side by side.
    work = Path(tempfile.mkdtemp(prefix=f"entry_{kind}_{args.corner}_", dir=work_folder()))
    result = work / "result.json"
    env = {
        "LOGIC_ENTRY": kind,
        "LOGIC_PARAMS": str(Path(args.params).resolve()),
        "LOGIC_CORNER": args.corner,
        "LOGIC_RESULT": str(result),
    }
    if kind == "lock":
        if args.phase_ps is not None:
            env["LOGIC_PHASE_PS"] = str(args.phase_ps)
        if args.residual_pct is not None:
            env["LOGIC_RESIDUAL_PCT"] = str(args.residual_pct)
    build(work)
    outcome = run_group(work, 0, [f"entry_{kind}"], env)
    passed, message = outcome[f"entry_{kind}"]
    if not passed or not result.exists():
        print(f"entry_{kind} failed: {message}", file=sys.stderr)
        return 1
    figures = json.loads(result.read_text())
    for name in ENTRY_FIGURES[kind]:
        print(f"{name} = {figures[name]}")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command")
    for kind in ENTRY_FIGURES:
        command = commands.add_parser(kind)
        command.add_argument("--params", required=True)
        command.add_argument("--corner", required=True)
        if kind == "lock":
            command.add_argument("--phase-ps", type=float, help="fb less ref at loop close, ps")
            command.add_argument("--residual-pct", type=float)
    parser.add_argument("--cases", nargs="*", help="run only these cases")
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args()
    if args.command:
        return entry(args.command, args)
    return bench(args.cases or CASES, args.jobs)


if __name__ == "__main__":
    sys.exit(main())
