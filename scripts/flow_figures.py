#!/usr/bin/env python3
"""Violations, limit checks and slack of nf_ctrl's run through the stock flow, from its reports."""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")

# OpenSTA gives about 1e30 when no path is constrained
NO_PATH = 1e20

# report_check_types' sections and the counts that sta.tcl prints after them
LIMITS = {"max_capacitance": "max capacitance", "max_slew": "max slew", "max_fanout": "max fanout"}
LIMIT_ROW = re.compile(r"^\S+\s+[-0-9.]+\s+[-0-9.]+\s+[-0-9.]+ \((MET|VIOLATED)\)$")

DRC_LINE = re.compile(r"^(violation type: .+|\s+srcs: .*|\s+bbox = .+)$")


class FlowError(Exception):
    pass


def drc_violations(report, log):
    """Violations in the detailed router's DRC report, checked against its log."""
    listed = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if not DRC_LINE.match(line):
            raise FlowError(f"unread line in the DRC report: {line.strip()}")
        if line.startswith("violation type:"):
            listed += 1
    totals = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not totals:
        raise FlowError("the detailed routing log gives no violation count")
    if int(totals[-1]) != listed:
        raise FlowError(f"the DRC report lists {listed} violations, the routing log {totals[-1]}")
    return listed


def antenna_violations(report, log):
    """Nets in check_antennas' report after detailed routing, checked against its log."""
    nets = re.findall(r"^Net: (\S+)", report, re.M)
    if report.strip() and not nets:
        raise FlowError("the antenna report holds text but no net")
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not found:
        raise FlowError("the detailed routing log gives no antenna count")
    if int(found[-1]) != len(nets):
        raise FlowError(f"the antenna report lists {len(nets)} nets, the routing log {found[-1]}")
    return len(nets)


def one_number(pattern, text, what):
    values = re.findall(pattern, text, re.M)
    if len(values) != 1:
        raise FlowError(f"{what}: expected one value, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"{what}: '{values[0]}' is not a number") from None
    if not math.isfinite(value) or abs(value) >= NO_PATH:
        raise FlowError(f"{what}: {values[0]}, so no path was timed")
    return value


def sta_slacks(text, corner):
    """Setup and hold slack in ns from one corner's OpenSTA report."""
    problems = [line.strip() for line in text.splitlines() if re.match(r"\s*(Warning|Error)\b", line)]
    if problems:
        raise FlowError(f"OpenSTA at {corner}: {problems[0]}")
    for kind in ("unannotated", "partially unannotated"):
        if not re.search(rf"^Found 0 {kind} drivers\.$", text, re.M):
            raise FlowError(f"OpenSTA at {corner}: parasitics are missing ({kind} drivers)")
    corners = re.findall(r"^corner (\S+)$", text, re.M)
    if corners != [corner]:
        raise FlowError(f"OpenSTA report for {corner} names corners {corners}")
    setup = one_number(r"^setup_slack_ns (\S+)$", text, f"setup slack at {corner}")
    hold = one_number(r"^hold_slack_ns (\S+)$", text, f"hold slack at {corner}")
    return setup, hold


def limit_violations(text, corner):
    """Max-capacitance, max-slew and max-fanout violations at one corner, checked against the
    worst pin that report_check_types gives for each."""
    lines = text.splitlines()
    result = {}
    for check, title in LIMITS.items():
        found = re.findall(rf"^{check}_violations (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"{check} violations at {corner}: expected one count, found {len(found)}")
        if not found[0].isdigit():
            raise FlowError(f"{check} violations at {corner}: '{found[0]}' is not a count")
        count = int(found[0])

        starts = [index for index, line in enumerate(lines) if line.strip() == title]
        if len(starts) != 1:
            raise FlowError(f"OpenSTA at {corner}: expected one '{title}' section, found {len(starts)}")
        body = lines[starts[0] + 1:]
        while body and not body[0].strip():
            body.pop(0)
        if len(body) < 3 or not body[0].startswith("Pin") or not re.fullmatch(r"-+", body[1]):
            raise FlowError(f"OpenSTA at {corner}: the '{title}' section has no table")
        states = []
        for line in body[2:]:
            if not line.strip():
                break
            row = LIMIT_ROW.match(line)
            if not row:
                raise FlowError(f"OpenSTA at {corner}: unread line in '{title}': {line.strip()}")
            states.append(row.group(1))
        if not states:
            raise FlowError(f"OpenSTA at {corner}: the '{title}' section lists no pin")
        if ("VIOLATED" in states) != (count > 0):
            raise FlowError(f"OpenSTA at {corner}: {count} {check} violations, but the worst pin is "
                            f"{'violated' if 'VIOLATED' in states else 'met'}")
        result[check] = count
    return result


def worst_slack(text, corner):
    """The worse of setup and hold slack at one corner."""
    return min(sta_slacks(text, corner))


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def figures(work):
    work = Path(work)
    reports = work / "orfs/reports/ihp-sg13g2/nf_ctrl/base"
    route_log = read(work / "orfs/logs/ihp-sg13g2/nf_ctrl/base/5_2_route.log")
    result = {
        "drc": drc_violations(read(reports / "5_route_drc.rpt"), route_log),
        "antenna": antenna_violations(read(reports / "drt_antennas.log"), route_log),
    }
    for corner in CORNERS:
        text = read(work / f"sta_{corner}.rpt")
        result[corner] = sta_slacks(text, corner)
        result[f"slack_{corner}_ns"] = worst_slack(text, corner)
        result[f"limits_{corner}"] = limit_violations(text, corner)
    result["limit_violations"] = sum(sum(result[f"limits_{corner}"].values()) for corner in CORNERS)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("work", help="the folder that scripts/flow_ctrl.sh ran in")
    args = parser.parse_args()

    try:
        result = figures(args.work)
    except FlowError as error:
        sys.exit(f"flow: {error}")

    print(f"routing DRC violations {result['drc']}, antenna violations {result['antenna']}")
    for corner in CORNERS:
        setup, hold = result[corner]
        print(f"{corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
        limits = result[f"limits_{corner}"]
        print(f"{corner}: max capacitance {limits['max_capacitance']}, max slew {limits['max_slew']}, "
              f"max fanout {limits['max_fanout']} violations")
    print(f"violations = {result['drc'] + result['antenna']}")
    print(f"limit_violations = {result['limit_violations']}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {result[f'slack_{corner}_ns']:.4f}")


if __name__ == "__main__":
    main()
