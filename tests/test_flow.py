# ============================================================================
# test_flow.py    Known-answer checks of the flow report reader
# ============================================================================

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from caetone_meas.flow import (DESIGN, PLATFORM, VARIANT, FlowReportError, flow_figures,  # noqa: E402
                               read_corner_slack, read_metrics)

ROUTE_METRICS = {
    "detailedroute__route__drc_errors": 3,
    "detailedroute__antenna__violating__nets": 1,
    "detailedroute__antenna__violating__pins": 2,
    "detailedroute__route__wirelength": 5321,
}
FINISH_METRICS = {
    "finish__timing__drv__max_slew": 0,
    "finish__timing__drv__max_cap": 4,
    "finish__timing__drv__max_fanout": 0,
    "finish__timing__setup__ws": 37.2,
}
SLACK_REPORT = """\
slow   setup  37.2193
slow   hold   0.8504
fast   setup  39.0158
fast   hold   -0.0928
"""


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def write_run(work_home, route=ROUTE_METRICS, finish=FINISH_METRICS, slack=SLACK_REPORT, drc="7\n"):
    logs    = work_home / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work_home / "reports" / PLATFORM / DESIGN / VARIANT
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if route is not None:
        (logs / "5_2_route.json").write_text(json.dumps(route))
    if finish is not None:
        (logs / "6_report.json").write_text(json.dumps(finish))
    if slack is not None:
        (reports / "6_corner_slack.rpt").write_text(slack)
    if drc is not None:
        (reports / "6_drc_count.rpt").write_text(drc)
    return work_home


def run_cli(work_home):
    return subprocess.run([sys.executable, "-m", "caetone_meas.flow", str(work_home)],
                          cwd=ROOT, capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_figures_of_a_known_run(tmp_path):
    figures = flow_figures(write_run(tmp_path))
    assert figures == {"violations": 17.0, "slack_slow_ns": 0.8504, "slack_fast_ns": -0.0928}


def test_worst_of_setup_and_hold_in_either_order(tmp_path):
    report = tmp_path / "slack.rpt"
    report.write_text("slow setup 0.5\nslow hold 2.0\nfast hold -0.25\nfast setup 3.0\n")
    assert read_corner_slack(report) == {"slow": 0.5, "fast": -0.25}
    report.write_text("fast setup -0.25\nfast hold 3.0\nslow hold 0.5\nslow setup 2.0\n")
    assert read_corner_slack(report) == {"slow": 0.5, "fast": -0.25}


def test_corners_are_not_swapped(tmp_path):
    figures = flow_figures(write_run(tmp_path, slack="slow setup 1.5\nslow hold 4.0\n"
                                                    "fast setup 9.0\nfast hold 0.75\n"))
    assert figures["slack_slow_ns"] == 1.5
    assert figures["slack_fast_ns"] == 0.75


def test_command_line_prints_figures(tmp_path):
    result = run_cli(write_run(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["violations = 17.0000", "slack_slow_ns = 0.8504",
                                          "slack_fast_ns = -0.0928"]


# ----------------------------------------------------------------------------
# Missing and garbled reports
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("missing", ["route", "finish", "slack", "drc"])
def test_missing_report_fails(tmp_path, missing):
    work_home = write_run(tmp_path, **{missing: None})
    with pytest.raises(FlowReportError, match="no such report"):
        flow_figures(work_home)
    result = run_cli(work_home)
    assert result.returncode == 1
    assert result.stdout == ""


def test_missing_metric_fails(tmp_path):
    route = dict(ROUTE_METRICS)
    del route["detailedroute__route__drc_errors"]
    with pytest.raises(FlowReportError, match="no metric"):
        flow_figures(write_run(tmp_path, route=route))


@pytest.mark.parametrize("value", ["0", None, -1, 1.5, float("nan"), True])
def test_metric_that_is_no_count_fails(tmp_path, value):
    path = tmp_path / "metrics.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": value}))
    with pytest.raises(FlowReportError):
        read_metrics(path, ["detailedroute__route__drc_errors"])


@pytest.mark.parametrize("text", ["", "-1\n", "3 violations\n", "2.5\n"])
def test_garbled_drc_count_fails(tmp_path, text):
    with pytest.raises(FlowReportError, match="not a count"):
        flow_figures(write_run(tmp_path, drc=text))


def test_garbled_metrics_fail(tmp_path):
    path = tmp_path / "metrics.json"
    path.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(FlowReportError, match="cannot be read"):
        read_metrics(path, ["detailedroute__route__drc_errors"])


@pytest.mark.parametrize("text, reason", [
    ("slow setup 1.0\nslow hold 1.0\nfast setup 1.0\n", "no slack for fast hold"),
    ("slow setup 1.0\nslow hold abc\nfast setup 1.0\nfast hold 1.0\n", "unparsed"),
    ("slow setup 1.0\nslow hold 1.0\nfast setup 1.0\nfast hold 1e30\n", "not a path"),
    ("slow setup 1.0\nslow setup 2.0\nslow hold 1.0\nfast setup 1.0\nfast hold 1.0\n", "twice"),
    ("typical setup 1.0\nslow setup 1.0\nslow hold 1.0\nfast setup 1.0\nfast hold 1.0\n", "unknown"),
    ("", "no slack"),
])
def test_garbled_slack_report_fails(tmp_path, text, reason):
    report = tmp_path / "slack.rpt"
    report.write_text(text)
    with pytest.raises(FlowReportError, match=reason):
        read_corner_slack(report)
