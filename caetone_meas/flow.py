# ============================================================================
# flow.py    Violations and corner slack from the OpenROAD flow
# ============================================================================
import argparse
import json
import math
import re
import sys
from pathlib import Path

from .waveform import MeasurementError

PLATFORM = "sky130hd"
DESIGN   = "caetone_ctrl"
VARIANT  = "base"
CORNERS  = ("slow", "fast")
CHECKS   = ("setup", "hold")

# Metrics that count violations, by the flow's log that holds them. The
# KLayout DRC of the final GDS adds its own count from 6_drc_count.rpt.
VIOLATIONS = {
    "5_2_route.json": ("detailedroute__route__drc_errors",
                       "detailedroute__antenna__violating__nets",
                       "detailedroute__antenna__violating__pins"),
    "6_report.json":  ("finish__timing__drv__max_slew",
                       "finish__timing__drv__max_cap",
                       "finish__timing__drv__max_fanout"),
}

SLACK_LINE = re.compile(r"(\w+)\s+(\w+)\s+([+-]?\d+(?:\.\d+)?(?:[eE][+-]?\d+)?)")


class FlowReportError(MeasurementError):
    pass


# ---------------------------------------------------------------- readers
def read_metrics(path, names):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no such report")
    try:
        metrics = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise FlowReportError(f"{path}: cannot be read ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path}: not a table of metrics")

    values = {}
    for name in names:
        if name not in metrics:
            raise FlowReportError(f"{path}: no metric {name}")
        value = metrics[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value < 0 or value != int(value):
            raise FlowReportError(f"{path}: {name} = {value!r} is not a count")
        values[name] = int(value)
    return values


def read_count(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no such report")
    try:
        text = path.read_text(encoding="utf-8").strip()
    except (OSError, UnicodeDecodeError) as error:
        raise FlowReportError(f"{path}: cannot be read ({error})") from None
    if not text.isdigit():
        raise FlowReportError(f"{path}: {text[:40]!r} is not a count")
    return int(text)


def read_corner_slack(path, corners=CORNERS):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no such report")
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise FlowReportError(f"{path}: cannot be read ({error})") from None

    slack = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise FlowReportError(f"{path}:{number}: unparsed line {line!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if corner not in corners or check not in CHECKS:
            raise FlowReportError(f"{path}:{number}: unknown corner or check in {line!r}")
        if (corner, check) in slack:
            raise FlowReportError(f"{path}:{number}: {corner} {check} appears twice")

        # A corner with no constrained path reports a slack near 1e30
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowReportError(f"{path}:{number}: {corner} {check} slack {value} is not a path's")
        slack[(corner, check)] = value

    missing = [f"{corner} {check}" for corner in corners for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise FlowReportError(f"{path}: no slack for {', '.join(missing)}")
    return {corner: min(slack[(corner, check)] for check in CHECKS) for corner in corners}


# ---------------------------------------------------------------- figures
def flow_figures(work_home):
    work_home = Path(work_home)
    logs    = work_home / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work_home / "reports" / PLATFORM / DESIGN / VARIANT

    violations = read_count(reports / "6_drc_count.rpt")
    for log, names in VIOLATIONS.items():
        violations += sum(read_metrics(logs / log, names).values())

    slack = read_corner_slack(reports / "6_corner_slack.rpt")
    figures = {"violations": float(violations)}
    for corner in CORNERS:
        figures[f"slack_{corner}_ns"] = slack[corner]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m caetone_meas.flow",
                                     description="Print the flow's violations and worst slack of each corner.")
    parser.add_argument("work_home", help="WORK_HOME of the flow run (build/flow)")
    parser.add_argument("--prefix", default="", help="prefix of every figure name (flow gives flow.violations)")
    arguments = parser.parse_args(argv)
    try:
        figures = flow_figures(arguments.work_home)
    except MeasurementError as error:
        print(f"caetone_meas.flow: error: {error}", file=sys.stderr)
        return 1
    prefix = arguments.prefix.rstrip(".")
    for name, value in figures.items():
        print(f"{prefix}.{name} = {value:.4f}" if prefix else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
