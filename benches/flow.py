#!/usr/bin/env python3
# ----------------------------------------------------------------------
# flow.py  Control logic flow bench, routed slack and violations
# ----------------------------------------------------------------------
import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import flow_measure as measure  # noqa: E402

FLOW_SCRIPT = ROOT / "flow" / "flow.tcl"
SDC = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT = ROOT / "benches" / "flow_sta.tcl"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "kaiden_ctrl" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "kaiden_ctrl" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "kaiden_ctrl" / "base"

CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TYPICAL = "sg13g2_stdcell_typ_1p20V_25C.lib"

# Toggles per cycle of its clock at every input, propagated by OpenSTA
INPUT_ACTIVITY = 0.1

FLOW_MINUTES = 18
STA_MINUTES = 5


def work_folder():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow-bench"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def read(path):
    if not path.is_file():
        raise measure.MeasureError(f"{path.relative_to(ROOT)} is missing")
    return path.read_text(errors="replace")


def liberty(name):
    path = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / name
    if not path.is_file():
        raise measure.MeasureError(f"no Liberty {name} under PDK_ROOT")
    return path


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
def run_flow(work):
    log = work / "flow.log"
    started = time.monotonic()
    with log.open("w") as out:
        try:
            result = subprocess.run(["tclsh", str(FLOW_SCRIPT)], cwd=ROOT, stdout=out, stderr=subprocess.STDOUT,
                                    timeout=60 * FLOW_MINUTES)
        except subprocess.TimeoutExpired:
            raise measure.MeasureError(f"the flow ran over {FLOW_MINUTES} minutes (log {log})") from None
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise measure.MeasureError(f"the flow failed with exit code {result.returncode} (log {log})")
    return time.monotonic() - started


def run_sta(work, corner, lib_name, activity=None):
    environment = dict(os.environ,
                       FLOW_ODB=str(RESULTS / "6_final.odb"),
                       FLOW_SPEF=str(RESULTS / "6_final.spef"),
                       FLOW_SDC=str(SDC),
                       FLOW_LIBERTY=str(liberty(lib_name)),
                       FLOW_CORNER=corner)
    if activity is not None:
        environment["FLOW_ACTIVITY"] = str(activity)
    for name in ("6_final.odb", "6_final.spef"):
        if not (RESULTS / name).is_file():
            raise measure.MeasureError(f"the flow left no {name}")

    log = work / f"sta_{corner}.log"
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA_SCRIPT)]
    try:
        result = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True,
                                timeout=60 * STA_MINUTES)
    except subprocess.TimeoutExpired:
        raise measure.MeasureError(f"timing at {corner} ran over {STA_MINUTES} minutes") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise measure.MeasureError(f"timing at {corner} failed with exit code {result.returncode} (log {log})")
    return result.stdout


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Run the logic flow and print its routed figures.")
    parser.add_argument("--no-flow", action="store_true", help="time the results of an earlier flow run")
    arguments = parser.parse_args()
    work = work_folder()

    flow_seconds = None if arguments.no_flow else run_flow(work)

    # routing
    route_log = read(LOGS / "5_2_route.log")
    drc = measure.drc_violations(route_log, read(REPORTS / "5_route_drc.rpt"))
    read(REPORTS / "drt_antennas.log")
    antenna_nets, antenna_pins = measure.antenna_violations(route_log)

    # timing, one corner a session
    setup, hold, electrical = {}, {}, {}
    for corner, lib_name in CORNERS.items():
        report = run_sta(work, corner, lib_name)
        setup[corner] = measure.worst_slack(report, "max")
        hold[corner] = measure.worst_slack(report, "min")
        electrical[corner] = measure.electrical_violations(report)

    # power and cells at typical
    report = run_sta(work, "typ", TYPICAL, activity=INPUT_ACTIVITY)
    power = measure.total_power_mw(report)
    cells = measure.cell_figures(report)

    setup_corner, setup_slack = measure.worst_corner(setup)
    hold_corner, hold_slack = measure.worst_corner(hold)

    print(f"setup_slack_ns = {setup_slack:.4f}")
    print(f"hold_slack_ns = {hold_slack:.4f}")
    print(f"route_violations = {drc + antenna_nets}")
    print(f"area_um2 = {cells['area_um2']:.1f}")
    print(f"power_mw = {power:.4f}")
    for corner in CORNERS:
        print(f"note: {corner} corner setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns, "
              f"{electrical[corner]} slew, capacitance and fanout violations")
    print(f"note: worst setup at {setup_corner}, worst hold at {hold_corner}, derate 0.95 early and 1.05 late, "
          f"both corners on the one nominal SPEF that the flow extracts")
    print(f"note: {drc} DRC violations after detailed routing, antenna check {antenna_nets} nets "
          f"and {antenna_pins} pins")
    print(f"note: {cells['count']} cells without fillers, die {cells['die_width_um']:.2f} x "
          f"{cells['die_height_um']:.2f} um")
    print(f"note: power at typ_1p20V_25C with the flow's parasitics, every input toggling "
          f"{INPUT_ACTIVITY} times a cycle of its clock and register activity propagated by OpenSTA")
    if flow_seconds is not None:
        print(f"note: flow run time {flow_seconds / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
