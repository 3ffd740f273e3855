#!/usr/bin/env python3
# ==============================================================================
# flow_figures.py               Worst slack and route violations of a flow
# ==============================================================================
"""Print the worst setup and hold slack over corners and the route violations.

Each timing log holds lines "slack setup|hold ENDPOINT NS" written by
flow/corner_timing.tcl for one corner, an endpoint being an output port or a
register's data or reset pin. Route violations are the detailed
router's count (the larger of its metrics and its report) plus the nets that
break the antenna rule. A figure that can't be read is printed as a failing
value, and the script then exits 1.

    flow_figures.py --timing slow=LOG --timing fast=LOG \\
        --metrics 5_2_route.json --drc 5_route_drc.rpt
"""

import argparse
import json
import math
import pathlib
import re
import sys

SLACK     = re.compile(r"^slack (setup|hold) (\S+) (\S+)$")
VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)
DRC_KEY     = "detailedroute__route__drc_errors"
ANTENNA_KEY = "detailedroute__antenna__violating__nets"

# Printed when a figure can't be read
FAILED = {"setup_slack_ns": -999.0, "hold_slack_ns": -999.0, "route_violations": 999}


class ReportError(Exception):
    pass


def corner_slacks(text):
    """Return {check: {endpoint: slack_ns}} from one corner's timing log."""
    slacks = {"setup": {}, "hold": {}}
    for line in text.splitlines():
        match = SLACK.match(line.strip())
        if not match:
            continue
        check, endpoint, value = match.groups()
        if value == "unconstrained":
            raise ReportError(f"{check} at {endpoint} is unconstrained")
        try:
            slack = float(value)
        except ValueError as error:
            raise ReportError(f"{check} slack at {endpoint} reads {value}") from error
        if not math.isfinite(slack):
            raise ReportError(f"{check} slack at {endpoint} reads {value}")
        if endpoint in slacks[check]:
            raise ReportError(f"{check} at {endpoint} printed twice")
        slacks[check][endpoint] = slack
    if not slacks["setup"]:
        raise ReportError("no slack lines")
    if set(slacks["setup"]) != set(slacks["hold"]):
        raise ReportError("setup and hold name different endpoints")
    return slacks


def worst_slacks(corners):
    """Return the worst setup and hold slack over {corner: log text}."""
    if not corners:
        raise ReportError("no corner given")
    endpoints = None
    worst = {"setup": math.inf, "hold": math.inf}
    for corner, text in corners.items():
        try:
            slacks = corner_slacks(text)
        except ReportError as error:
            raise ReportError(f"{corner}: {error}") from error
        if endpoints is not None and set(slacks["setup"]) != endpoints:
            raise ReportError(f"{corner} times other endpoints than the first corner")
        endpoints = set(slacks["setup"])
        for check in worst:
            worst[check] = min(worst[check], min(slacks[check].values()))
    return worst


def route_violations(metrics_text, drc_text):
    try:
        metrics = json.loads(metrics_text)
        drc = metrics[DRC_KEY]
        antenna = metrics[ANTENNA_KEY]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"route metrics unreadable: {error}") from error
    for name, value in ((DRC_KEY, drc), (ANTENNA_KEY, antenna)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{name} reads {value!r}")
    reported = len(VIOLATION.findall(drc_text))
    return max(drc, reported) + antenna


def corner_argument(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=LOG, got {text}")
    return corner, pathlib.Path(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--timing", type=corner_argument, action="append", required=True)
    parser.add_argument("--metrics", type=pathlib.Path, required=True)
    parser.add_argument("--drc", type=pathlib.Path, required=True)
    args = parser.parse_args(argv)

    figures = dict(FAILED)
    status = 0

    try:
        worst = worst_slacks({corner: path.read_text() for corner, path in args.timing})
        figures["setup_slack_ns"] = worst["setup"]
        figures["hold_slack_ns"] = worst["hold"]
    except (OSError, UnicodeDecodeError, ReportError) as error:
        print(f"flow_figures: timing: {error}", file=sys.stderr)
        status = 1

    try:
        figures["route_violations"] = route_violations(
            args.metrics.read_text(), args.drc.read_text())
    except (OSError, UnicodeDecodeError, ReportError) as error:
        print(f"flow_figures: route: {error}", file=sys.stderr)
        status = 1

    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    return status


if __name__ == "__main__":
    sys.exit(main())
