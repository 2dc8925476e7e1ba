"""Figures of the routed SAR: routing and antenna violations, worst slack over both corners."""
import json
import math
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_LINE = re.compile(r"^kaudet_slack (setup|hold) (\w+) (\S+)$")
ANTENNA_LINE = re.compile(r"^kaudet_antenna (\d+)$")
DRC_KEY = "detailedroute__route__drc_errors"


class FlowReportError(Exception):
    pass


def route_violations(metrics_text):
    """Detailed router's violations left after its last iteration, from 5_2_route.json."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"route metrics are not JSON: {error}") from None
    value = metrics.get(DRC_KEY) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowReportError(f"route metrics have no count under {DRC_KEY}")
    return value


def report_figures(report_text):
    """Slack of each check at each corner and the antenna count, from flow/report.tcl's log."""
    slack = {}
    antenna = []
    for line in report_text.splitlines():
        line = line.strip()
        match = SLACK_LINE.match(line)
        if match:
            check, corner, text = match.groups()
            if corner not in CORNERS:
                raise FlowReportError(f"slack at an unknown corner: {line}")
            if (check, corner) in slack:
                raise FlowReportError(f"slack given twice: {line}")
            try:
                value = float(text)
            except ValueError:
                raise FlowReportError(f"slack is not a number: {line}") from None
            # no path gives an infinite slack: nothing was timed
            if not math.isfinite(value) or abs(value) > 1e6:
                raise FlowReportError(f"no timed path: {line}")
            slack[(check, corner)] = value
            continue
        match = ANTENNA_LINE.match(line)
        if match:
            antenna.append(int(match.group(1)))
    missing = [f"{check} {corner}" for check in CHECKS for corner in CORNERS
               if (check, corner) not in slack]
    if missing:
        raise FlowReportError("no slack for " + ", ".join(missing))
    if len(antenna) != 1:
        raise FlowReportError(f"expected one antenna count, found {len(antenna)}")
    return slack, antenna[0]


def figures(metrics_text, report_text):
    drc = route_violations(metrics_text)
    slack, antenna = report_figures(report_text)
    worst = min(slack.values())
    return {"violations": drc + antenna, "slack_ns": worst}, slack


def main(argv):
    if len(argv) != 3:
        print("usage: flow_figures.py ROUTE_METRICS_JSON REPORT_LOG", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as metrics, open(argv[2]) as report:
            result, slack = figures(metrics.read(), report.read())
    except (OSError, FlowReportError) as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for (check, corner), value in sorted(slack.items()):
        print(f"flow: {check} slack at {corner}: {value:.4f} ns")
    print(f"violations = {result['violations']}")
    print(f"slack_ns = {result['slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
