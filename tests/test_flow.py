import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import figures  # noqa: E402
from figures import ReportError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SLOW = os.path.join(CASES, "flow_timing_slow.log")
FAST = os.path.join(CASES, "flow_timing_fast.log")
ROUTE_LOG = os.path.join(CASES, "flow_route.log")
DRC = os.path.join(CASES, "flow_route_drc.rpt")


def text(path):
    with open(path) as file:
        return file.read()


@pytest.fixture
def clean_drc(tmp_path):
    # the router writes an empty report when nothing is left
    path = tmp_path / "5_route_drc.rpt"
    path.write_text("")
    return str(path)


def test_known_run(clean_drc):
    values = figures.figures([SLOW, FAST], clean_drc, ROUTE_LOG)
    assert values["setup_slack_ns"] == pytest.approx(77.811)
    assert values["hold_slack_ns"] == pytest.approx(0.229)
    assert values["route_violations"] == 0


def test_worst_of_either_corner_order(clean_drc):
    # setup is worst at slow and hold at fast, so each order must pick from both files
    assert figures.figures([FAST, SLOW], clean_drc, ROUTE_LOG) == figures.figures([SLOW, FAST], clean_drc, ROUTE_LOG)
    assert figures.corner_slacks(text(SLOW), "slow") == {"max": pytest.approx(77.811), "min": pytest.approx(0.733)}
    assert figures.corner_slacks(text(FAST), "fast") == {"max": pytest.approx(79.225), "min": pytest.approx(0.229)}


def test_recovery_and_removal_count():
    recovery = "active$_DFFE_PN0P_/RESET_B (sky130_fd_sc_hd__dfrtp_1)  100.795   20.917   79.878 (MET)"
    removal = "sel[1]$_DFFE_PN0P_/RESET_B (sky130_fd_sc_hd__dfrtp_1)    1.354   20.828   19.474 (MET)"
    report = text(SLOW)
    assert recovery in report and removal in report
    report = report.replace(recovery, recovery.replace("79.878 (MET)", "-1.250 (VIOLATED)"))
    report = report.replace(removal, removal.replace("19.474 (MET)", "-0.040 (VIOLATED)"))
    assert figures.corner_slacks(report, "slow") == {"max": pytest.approx(-1.25), "min": pytest.approx(-0.04)}


def test_missing_recovery_group_fails():
    lines = text(SLOW).splitlines()
    start = lines.index("max_delay/setup group asynchronous")
    end = lines.index("max_delay/setup group sclk")
    with pytest.raises(ReportError, match="no max paths in group asynchronous"):
        figures.corner_slacks("\n".join(lines[:start] + lines[end:]), "slow")


def test_endpoint_outside_a_group_fails():
    report = text(SLOW).replace("max_delay/setup group asynchronous", "")
    with pytest.raises(ReportError, match="outside a path group"):
        figures.corner_slacks(report, "slow")


def test_group_without_paths_fails():
    lines = text(FAST).splitlines()
    start = lines.index("min_delay/hold group sclk")
    end = lines.index("", start + 2)
    kept = lines[:start + 5] + lines[end:]
    with pytest.raises(ReportError, match="no min paths in group sclk"):
        figures.corner_slacks("\n".join(kept), "fast")


def test_unfinished_timing_run_fails():
    report = text(FAST).replace("timing done at fast", "")
    with pytest.raises(ReportError, match="did not finish"):
        figures.corner_slacks(report, "fast")


def test_empty_timing_report_fails():
    with pytest.raises(ReportError):
        figures.corner_slacks("", "slow")


def test_route_report_is_counted():
    assert figures.route_violations(text(DRC), "[INFO DRT-0199]   Number of violations = 2.\n") == 2


def test_route_report_and_log_must_agree():
    with pytest.raises(ReportError, match="2 violations"):
        figures.route_violations(text(DRC), text(ROUTE_LOG))
    with pytest.raises(ReportError, match="no violation count"):
        figures.route_violations("", "Total wire length = 1201 um.\n")


def test_missing_report_prints_no_value(tmp_path, capsys):
    status = figures.main(["--drc", str(tmp_path / "absent.rpt"), "--route-log", ROUTE_LOG, SLOW, FAST])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert "absent.rpt" in captured.err


def test_printed_lines(clean_drc, capsys):
    assert figures.main(["--drc", clean_drc, "--route-log", ROUTE_LOG, SLOW, FAST]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 77.811",
        "hold_slack_ns = 0.229",
        "route_violations = 0",
    ]
