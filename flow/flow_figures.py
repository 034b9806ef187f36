#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_figures.py    flow figures from the slack and routing reports
# ------------------------------------------------------------------------------
"""Prints slack_ns and violations for the flow bench. Every value comes from
one line that must be present and readable, so that a report which is
missing or cut short is an error and never a figure."""

import argparse
import math
import re
import sys

CORNERS = ("slow", "fast")
NUMBER = r"[-+]?\d+(?:\.\d+)?"

CORNER_LINE = re.compile(r"^corner\s+(\S+)\s*$", re.M)
SLACK_LINE = re.compile(rf"^(setup|hold)\s+({NUMBER})\s*$", re.M)
ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
DRT_COUNT = re.compile(rf"\[INFO DRT-0199\]\s+Number of violations = ({NUMBER})\.")
ANTENNA_NETS = re.compile(rf"\[INFO ANT-0002\] Found ({NUMBER}) net violations\.")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)

# worst_slack gives 1e30 where no path is timed
LARGEST_SLACK_NS = 1000.0


class BadReport(Exception):
    pass


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def corner_slack(text):
    """Corner name and its setup and hold slack, in ns, from one report that
    slack.tcl wrote."""
    corners = CORNER_LINE.findall(text)
    if len(corners) != 1:
        raise BadReport(f"expected one corner line, found {len(corners)}")
    slack = {}
    for kind, value in SLACK_LINE.findall(text):
        if kind in slack:
            raise BadReport(f"two {kind} lines")
        number = float(value)
        if not math.isfinite(number) or abs(number) >= LARGEST_SLACK_NS:
            raise BadReport(f"{kind} slack {value} means no path was timed")
        slack[kind] = number
    for kind in ("setup", "hold"):
        if kind not in slack:
            raise BadReport(f"no {kind} slack for corner {corners[0]}")
    return corners[0], slack["setup"], slack["hold"]


def worst_slack(texts):
    """Least setup or hold slack over the slow and the fast corner."""
    found = {}
    for text in texts:
        corner, setup, hold = corner_slack(text)
        if corner in found:
            raise BadReport(f"corner {corner} given twice")
        found[corner] = min(setup, hold)
    if sorted(found) != sorted(CORNERS):
        raise BadReport(f"corners {sorted(found)}, expected {list(CORNERS)}")
    return min(found.values())


# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------

def last_count(pattern, text, what):
    counts = pattern.findall(text)
    if not counts:
        raise BadReport(f"no {what} count in the route log")
    value = float(counts[-1])
    if value < 0 or value != int(value):
        raise BadReport(f"{what} count {counts[-1]} is not a count")
    return int(value)


def violations(route_log, drc_report):
    """The detailed router's last violation count plus the antenna check's
    last count of violating nets. The DRC report must list as many."""
    if not ROUTE_DONE.search(route_log):
        raise BadReport("detailed routing did not complete")
    routing = last_count(DRT_COUNT, route_log, "routing violation")
    antenna = last_count(ANTENNA_NETS, route_log, "antenna violation")
    listed = len(DRC_ENTRY.findall(drc_report))
    if listed != routing:
        raise BadReport(f"the DRC report lists {listed} violations, the log {routing}")
    return routing + antenna


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def read(path):
    try:
        with open(path) as file:
            return file.read()
    except OSError as error:
        raise BadReport(f"cannot read {path}: {error.strerror}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slack", nargs="+", required=True, metavar="REPORT")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    options = parser.parse_args(argv)
    try:
        slack = worst_slack([read(path) for path in options.slack])
        count = violations(read(options.route_log), read(options.drc_report))
    except BadReport as error:
        print(f"flow_figures.py: {error}", file=sys.stderr)
        return 1
    print(f"slack_ns = {slack:.4f}")
    print(f"violations = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
