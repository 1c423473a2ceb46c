# ----------------------------------------------------------------------------
# test_flow_figures.py   parsers of the latch's flow reports
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "logic"))

import flow_figures  # noqa: E402
from flow_figures import FigureError  # noqa: E402

# ----------------------------------------------------------------------------
# Report excerpts
# ----------------------------------------------------------------------------

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 3 violations.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0180] Post processing.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 2 pin violations.
"""

SLOW = """\
liberty sky130_fd_sc_hd__ss_100C_1v60.lib
parasitics extracted, 6_final.spef
derate early 0.95 late 1.05
Startpoint: g4$_DLATCH_PN0_ (positive level-sensitive latch clocked by phi1)
Endpoint: g4b (output port clocked by phi2)
---------------------------------------------------------------------------
                              4.010   slack (MET)


worst slack max 4.010
tns max 0.000
Design area 98 um^2 4% utilization.
Cell type report:                       Count       Area
  Fill cell                               296    2334.74
  Tap cell                                 30      37.54
  Timing Repair Buffer                      4      40.04
  Inverter                                  1       3.75
  Sequential cell                           1      16.27
  Total                                   332    2432.33

Cell instance report:
  sky130_fd_sc_hd__dlrtp_1                  1      16.27
"""

FAST = """\
derate early 0.95 late 1.05
                              5.352   slack (MET)

worst slack min 5.352
tns min 0.000
"""

# ----------------------------------------------------------------------------
# Route and antennas
# ----------------------------------------------------------------------------

def test_route_takes_last_count():
    assert flow_figures.route_violations(ROUTE_LOG) == 0


def test_route_without_count_raises():
    with pytest.raises(FigureError):
        flow_figures.route_violations("[INFO DRT-0180] Post processing.\n")


def test_antennas_take_last_check():
    assert flow_figures.antenna_violations(ROUTE_LOG) == 2


def test_antennas_without_check_raise():
    with pytest.raises(FigureError):
        flow_figures.antenna_violations("[INFO GRT-0012] Found 0 antenna violations.\n")


# ----------------------------------------------------------------------------
# Slack, area and cells
# ----------------------------------------------------------------------------

def test_slacks():
    assert flow_figures.worst_slack(SLOW, "max") == pytest.approx(4.010)
    assert flow_figures.worst_slack(FAST, "min") == pytest.approx(5.352)


def test_negative_slack_is_kept():
    report = FAST.replace("5.352   slack (MET)", "-0.120   slack (VIOLATED)").replace("min 5.352", "min -0.120")
    assert flow_figures.worst_slack(report, "min") == pytest.approx(-0.120)


@pytest.mark.parametrize("report", [
    FAST.replace("worst slack min 5.352\n", ""),
    FAST.replace("derate early 0.95 late 1.05\n", ""),
    FAST.replace("5.352   slack (MET)", "No paths found."),
    FAST.replace("min 5.352", "min INF"),
])
def test_slack_missing_or_untimed_raises(report):
    with pytest.raises(FigureError):
        flow_figures.worst_slack(report, "min")


def test_slack_of_other_check_raises():
    with pytest.raises(FigureError):
        flow_figures.worst_slack(FAST, "max")


def test_area_and_cells():
    assert flow_figures.design_area(SLOW) == pytest.approx(98.0)
    assert flow_figures.cell_count(SLOW) == 36


def test_cells_without_table_raise():
    with pytest.raises(FigureError):
        flow_figures.cell_count(FAST)


def test_cells_with_unread_line_raise():
    with pytest.raises(FigureError):
        flow_figures.cell_count(SLOW.replace("  Inverter                                  1       3.75",
                                             "  Inverter                                  one"))


# ----------------------------------------------------------------------------
# Whole folder
# ----------------------------------------------------------------------------

def build_folder(folder):
    route = folder / flow_figures.FLOW
    route.mkdir(parents=True)
    (route / "5_2_route.log").write_text(ROUTE_LOG)
    (folder / "timing_slow.rpt").write_text(SLOW)
    (folder / "timing_fast.rpt").write_text(FAST)


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "logic" / "flow_figures.py"), str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    build_folder(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "route_violations = 0",
        "antenna_violations = 2",
        "setup_slack_ns = 4.01",
        "hold_slack_ns = 5.352",
        "cells = 36",
        "area_um2 = 98.0",
    ]


def test_script_fails_on_missing_report(tmp_path):
    build_folder(tmp_path)
    (tmp_path / "timing_fast.rpt").unlink()
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "timing_fast.rpt" in result.stderr
