#!/usr/bin/env python3
"""Violations and worst slack of the sequencer's flow, from the flow's own reports."""
import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
REPORTS = Path("reports/ihp-sg13g2/sequencer/base")
LOGS = Path("logs/ihp-sg13g2/sequencer/base")
ANTENNA_KEY = "detailedroute__antenna__violating__nets"
SLACK_LINE = re.compile(r"^(\w+) (setup|hold) (-?\d+(?:\.\d+)?) ns$")
UNCONSTRAINED_NS = 1e6


class FlowReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from error


# ROUTER
def router_violations(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    count = sum(line.startswith("violation type:") for line in lines)
    if lines and count == 0:
        raise FlowReportError("router DRC report has lines but no violation entries")
    return count


# ANTENNA
def antenna_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"route metrics are not JSON: {error}") from error
    value = metrics.get(ANTENNA_KEY) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowReportError(f"route metrics have no count {ANTENNA_KEY}")
    return value


# KLAYOUT DRC
def drc_violations(text):
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowReportError(f"DRC report is not a report database: {error}") from error
    if root.tag != "report-database":
        raise FlowReportError(f"DRC report has root {root.tag}, not report-database")
    categories = root.find("categories")
    if categories is None or len(categories) == 0:
        raise FlowReportError("DRC report lists no rule categories")
    items = root.find("items")
    if items is None:
        raise FlowReportError("DRC report has no items section")
    return len(items.findall("item"))


# SLACK
def corner_slacks(text):
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise FlowReportError(f"unreadable slack line: {line.strip()}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if abs(value) >= UNCONSTRAINED_NS:
            raise FlowReportError(f"{corner} {check} has no constrained path")
        if (corner, check) in slacks:
            raise FlowReportError(f"{corner} {check} given twice")
        slacks[corner, check] = value
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise FlowReportError(f"no {check} slack at the {corner} corner")
    return slacks


def worst(slacks, check):
    return min(value for (corner, kind), value in slacks.items() if kind == check)


def measure(work):
    reports = Path(work) / REPORTS
    router = router_violations(read(reports / "5_route_drc.rpt"))
    antenna = antenna_violations(read(Path(work) / LOGS / "5_2_route.json"))
    drc = drc_violations(read(reports / "6_drc.lyrdb"))
    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    return {
        "router": router,
        "antenna": antenna,
        "drc": drc,
        "slacks": slacks,
        "violations": router + antenna + drc,
        "setup_slack_ns": worst(slacks, "setup"),
        "hold_slack_ns": worst(slacks, "hold"),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: flow_measure.py FLOW_WORK_DIR", file=sys.stderr)
        return 2
    try:
        result = measure(argv[1])
    except FlowReportError as error:
        print(f"flow_measure: {error}", file=sys.stderr)
        return 1
    print(f"router violations {result['router']}, antenna nets {result['antenna']}, "
          f"KLayout DRC violations {result['drc']}")
    for (corner, check), value in sorted(result["slacks"].items()):
        print(f"{corner} {check} slack {value:.4f} ns")
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
