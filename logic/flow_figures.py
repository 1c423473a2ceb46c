# ----------------------------------------------------------------------------
# flow_figures.py   figures of the latch's flow and timing reports
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

FLOW = Path("logs/sky130hd/bg_gain_sync/base")

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA    = re.compile(r"\[INFO ANT-000([12])\] Found (\d+) (net|pin) violations\.")
SLACK      = re.compile(r"^worst slack (min|max) (\S+)$", re.MULTILINE)
DERATE     = re.compile(r"^derate early 0\.95 late 1\.05$", re.MULTILINE)
PATH       = re.compile(r"^\s+(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$", re.MULTILINE)
AREA       = re.compile(r"^Design area ([\d.]+) um\^2", re.MULTILINE)
CELL_TYPE  = re.compile(r"^Cell type report:.*\n((?:  .*\n)+)", re.MULTILINE)
CELL_ROW   = re.compile(r"^  (\S.*?)\s+(\d+)\s+([\d.]+)$")


class FigureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Parsers
# ----------------------------------------------------------------------------

def route_violations(log):
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise FigureError("the route log has no detailed-route violation count")
    return int(counts[-1])


def antenna_violations(log):
    """Violations of the last check_antennas, the larger of its net and pin counts."""
    found = ANTENNA.findall(log)
    if len(found) < 2 or {kind for _, _, kind in found[-2:]} != {"net", "pin"}:
        raise FigureError("the route log has no check_antennas result")
    return max(int(count) for _, count, _ in found[-2:])


def worst_slack(report, check):
    if not DERATE.search(report):
        raise FigureError("the timing report does not state the 5% derate")
    if "No paths found" in report or not PATH.search(report):
        raise FigureError(f"the timing report has no {check} path")
    slacks = [value for kind, value in SLACK.findall(report) if kind == check]
    if len(slacks) != 1:
        raise FigureError(f"the timing report has no single worst {check} slack")
    try:
        slack = float(slacks[0])
    except ValueError:
        raise FigureError(f"worst {check} slack '{slacks[0]}' is not a number") from None
    if not math.isfinite(slack):
        raise FigureError(f"worst {check} slack is {slacks[0]}, so nothing was timed")
    return slack


def design_area(report):
    match = AREA.search(report)
    if not match:
        raise FigureError("the timing report has no design area")
    return float(match.group(1))


def cell_count(report):
    """Placed cells without fill, the cells that the design area counts."""
    match = CELL_TYPE.search(report)
    if not match:
        raise FigureError("the timing report has no cell type table")
    counts = {}
    for line in match.group(1).splitlines():
        row = CELL_ROW.match(line)
        if not row:
            raise FigureError(f"unread line in the cell type table: '{line.strip()}'")
        counts[row.group(1)] = int(row.group(2))
    if "Total" not in counts:
        raise FigureError("the cell type table has no total")
    return counts["Total"] - counts.get("Fill cell", 0)


# ----------------------------------------------------------------------------
# Figures of a build folder
# ----------------------------------------------------------------------------

def read(path):
    if not path.is_file():
        raise FigureError(f"no {path}")
    return path.read_text()


def figures(folder):
    route = read(folder / FLOW / "5_2_route.log")
    slow  = read(folder / "timing_slow.rpt")
    fast  = read(folder / "timing_fast.rpt")
    return {
        "route_violations":   route_violations(route),
        "antenna_violations": antenna_violations(route),
        "setup_slack_ns":     worst_slack(slow, "max"),
        "hold_slack_ns":      worst_slack(fast, "min"),
        "cells":              cell_count(slow),
        "area_um2":           design_area(slow),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py FOLDER", file=sys.stderr)
        return 1
    try:
        values = figures(Path(argv[1]))
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
