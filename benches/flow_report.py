#!/usr/bin/env python3
import math
import re
import sys
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")
DERATES = ("early 0.95", "late 1.05")


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def last_count(text, marker, pattern, what):
    count = None
    for line in text.splitlines():
        if marker in line:
            match = re.fullmatch(pattern, line.strip())
            if not match:
                raise ReportError(f"{what} line unparsed: {line.strip()}")
            count = int(match.group(1))
    if count is None:
        raise ReportError(f"no {what} count")
    return count


def route_violations(text):
    route = last_count(text, "DRT-0199", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "detailed route violation")
    nets = last_count(text, "ANT-0002", r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna net violation")
    pins = last_count(text, "ANT-0001", r"\[INFO ANT-0001\] Found (\d+) pin violations\.", "antenna pin violation")
    return route, nets + pins


def electrical_violations(text):
    total = 0
    for check in ("slew", "fanout", "cap"):
        marker = f"max {check} violation count"
        total += last_count(text, marker, rf"{marker} (\d+)", f"max {check} violation")
    return total


def drc_violations(text):
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"DRC database unreadable: {error}")
    if root.tag != "report-database" or root.find("top-cell") is None:
        raise ReportError("not a KLayout report database")
    items = root.find("items")
    if items is None:
        raise ReportError("DRC database has no items section")
    return len(items.findall("item"))


def worst_slacks(text):
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 3 or parts[0] not in ("setup", "hold") or parts[1] not in CORNERS:
            raise ReportError(f"slack report line {number} unparsed: {line.strip()}")
        try:
            value = float(parts[2])
        except ValueError:
            raise ReportError(f"slack report line {number}: not a number")
        if not math.isfinite(value) or abs(value) > 1e3:
            raise ReportError(f"slack report line {number}: no path timed ({parts[2]})")
        key = (parts[0], parts[1])
        if key in found:
            raise ReportError(f"slack report: {parts[0]} at {parts[1]} given twice")
        found[key] = value
    missing = [f"{check} {corner}" for check in ("setup", "hold") for corner in CORNERS if (check, corner) not in found]
    if missing:
        raise ReportError(f"slack report lacks {', '.join(missing)}")
    setup = min(found[("setup", corner)] for corner in CORNERS)
    hold = min(found[("hold", corner)] for corner in CORNERS)
    return setup, hold


def check_derate(text):
    for derate in DERATES:
        if not re.search(rf"^set_timing_derate -{derate.split()[0]} {derate.split()[1]}0*\s*$", text, re.MULTILINE):
            raise ReportError(f"final constraints lack the {derate} derate")


def figures(route_log, finish_report, slack_report, drc_database, final_sdc):
    route, antenna = route_violations(read(route_log))
    electrical = electrical_violations(read(finish_report))
    drc = drc_violations(read(drc_database))
    check_derate(read(final_sdc))
    setup, hold = worst_slacks(read(slack_report))
    return {
        "violations": route + antenna + electrical + drc,
        "route_violations": route,
        "antenna_violations": antenna,
        "electrical_violations": electrical,
        "drc_violations": drc,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }


def main(argv):
    if len(argv) != 6:
        print("usage: flow_report.py ROUTE_LOG FINISH_REPORT SLACK_REPORT DRC_DATABASE FINAL_SDC", file=sys.stderr)
        return 2
    try:
        result = figures(*argv[1:])
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
