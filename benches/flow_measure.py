# ----------------------------------------------------------------------
# flow_measure.py  Slack, route and power figures of the logic flow
# ----------------------------------------------------------------------
"""Figures of the flow bench, read from OpenROAD logs and OpenSTA reports."""

import math
import re


class MeasureError(Exception):
    """A report or a line that a figure needs is missing or unreadable."""


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what}: {text!r} is not a finite number")
    return value


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise MeasureError(f"{what}: {text!r} is not a count")
    return int(text)


# ----------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------

def worst_slack(report, side):
    """Worst slack in ns from report_worst_slack -max or -min."""
    if side not in ("max", "min"):
        raise ValueError(f"side must be max or min, not {side!r}")
    lines = re.findall(rf"^worst slack {side}\b(.*)$", report, re.MULTILINE)
    if len(lines) != 1:
        raise MeasureError(f"expected one 'worst slack {side}' line, found {len(lines)}")
    return number(lines[0].strip(), f"worst slack {side}")


def worst_corner(slacks):
    """(corner, slack) of the least slack in a {corner: slack} map."""
    if not slacks:
        raise MeasureError("no corner was timed")
    for corner, slack in slacks.items():
        if slack is None or not math.isfinite(slack):
            raise MeasureError(f"corner {corner} has no slack")
    corner = min(slacks, key=slacks.get)
    return corner, slacks[corner]


def electrical_violations(report):
    """Slew, capacitance and fanout violations from the bench's own line."""
    lines = re.findall(r"^electrical_violations (.*)$", report, re.MULTILINE)
    if len(lines) != 1:
        raise MeasureError(f"expected one electrical_violations line, found {len(lines)}")
    return count(lines[0].strip(), "electrical violations")


# ----------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------

ROUTE_DONE   = "[INFO DRT-0198] Complete detail routing."
DRC_COUNT    = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", re.MULTILINE)
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.", re.MULTILINE)
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\S+) pin violations\.", re.MULTILINE)


def drc_violations(route_log, drc_report):
    """Violations left by the last detailed routing run.

    The log's last count before the last 'Complete detail routing' must
    agree with the entries of the DRC report that the run wrote.
    """
    end = route_log.rfind(ROUTE_DONE)
    if end < 0:
        raise MeasureError("the route log never completes detailed routing")
    counts = DRC_COUNT.findall(route_log[:end])
    if not counts:
        raise MeasureError("the route log has no violation count")
    logged = count(counts[-1], "route log violation count")
    reported = len(re.findall(r"^violation type:", drc_report, re.MULTILINE))
    if logged != reported:
        raise MeasureError(f"the route log counts {logged} violations and the DRC report lists {reported}")
    return logged


def antenna_violations(route_log):
    """(nets, pins) from the antenna check after the last detailed routing run."""
    end = route_log.rfind(ROUTE_DONE)
    if end < 0:
        raise MeasureError("the route log never completes detailed routing")
    after = route_log[end:]
    nets = ANTENNA_NETS.findall(after)
    pins = ANTENNA_PINS.findall(after)
    if not nets or not pins:
        raise MeasureError("no antenna check follows the last detailed routing run")
    return count(nets[-1], "antenna net violations"), count(pins[-1], "antenna pin violations")


# ----------------------------------------------------------------------
# Power and cells
# ----------------------------------------------------------------------

def total_power_mw(report):
    """Total power in mW from the Total row of report_power (watts)."""
    rows = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", report, re.MULTILINE)
    if len(rows) != 1:
        raise MeasureError(f"expected one Total row in the power report, found {len(rows)}")
    watts = number(rows[0][3], "total power")
    if watts <= 0:
        raise MeasureError(f"total power {watts:g} W is not positive")
    return 1e3 * watts


def cell_figures(text):
    """{count, area_um2, die_width_um, die_height_um} from the bench's own lines."""
    cells = re.findall(r"^cell_count (.*)$", text, re.MULTILINE)
    area = re.findall(r"^cell_area_um2 (.*)$", text, re.MULTILINE)
    die = re.findall(r"^die_um (\S+) (\S+)\s*$", text, re.MULTILINE)
    if len(cells) != 1 or len(area) != 1 or len(die) != 1:
        raise MeasureError("the cell count, cell area or die size is missing")
    figures = {
        "count": count(cells[0].strip(), "cell count"),
        "area_um2": number(area[0].strip(), "cell area"),
        "die_width_um": number(die[0][0], "die width"),
        "die_height_um": number(die[0][1], "die height"),
    }
    if figures["count"] == 0 or figures["area_um2"] <= 0:
        raise MeasureError("the routed design holds no cells")
    return figures
