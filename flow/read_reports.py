#!/usr/bin/env python3
# ============================================================================
# read_reports.py    slack and violations from the flow's reports
# ============================================================================
"""Print the routed decoder's worst slack and its violation count.

    python3 flow/read_reports.py WORK_HOME
"""

import re
import sys
from pathlib import Path

STAGE = "sky130hd/comtap_tmdec/base"
CORNERS = ("slow", "fast")
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


# ============================================================================
# Timing
# ============================================================================

def section(report, title):
    """Text under one ruled title of the flow's metrics report."""
    pattern = rf"^=+\n{re.escape(title)}\n-+\n(.*?)(?=^=+\n|\Z)"
    match = re.search(pattern, report, re.M | re.S)
    if not match:
        raise ReportError(f"no section '{title}'")
    return match.group(1)


def worst_slack(text):
    """Least slack of the paths in a report_checks section, with its corner."""
    paths = re.split(r"^Startpoint:", text, flags=re.M)[1:]
    if not paths:
        raise ReportError("no timing path in the section")
    worst = None
    for path in paths:
        corner = re.search(r"^Corner: (\S+)\s*$", path, re.M)
        slack = re.search(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)", path, re.M)
        if not corner or not slack:
            raise ReportError("a path has no corner or no slack")
        if corner.group(1) not in CORNERS:
            raise ReportError(f"path at corner {corner.group(1)}, not slow or fast")
        value = float(slack.group(1))
        # A violation below the report's last digit prints as zero, so it is
        # refused rather than read as met.
        if slack.group(2) == "VIOLATED" and value >= 0:
            raise ReportError(f"slack {slack.group(1)} is marked violated")
        if slack.group(2) == "MET" and value < 0:
            raise ReportError(f"slack {slack.group(1)} is marked met")
        if worst is None or value < worst[0]:
            worst = (value, corner.group(1))
    return worst


def derated(sdc):
    missing = [line for line in DERATES if line not in sdc]
    if missing:
        raise ReportError(f"the final constraints lack {missing[0]}")


# ============================================================================
# Routing
# ============================================================================

def route_violations(log, drc_report):
    """Detailed-route DRC count, from the log and the marker report alike."""
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise ReportError("the route log gives no violation count")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if int(counts[-1]) != listed:
        raise ReportError(f"the route log counts {counts[-1]} violations, "
                          f"its report lists {listed}")
    return listed


def antenna_violations(log):
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not nets:
        raise ReportError("the route log gives no antenna check")
    return int(nets[-1])


# ============================================================================
# Run folder
# ============================================================================

def read(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text(errors="replace")


def figures(work):
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    results = work / "results" / STAGE

    finish = read(reports / "6_finish.rpt")
    setup = worst_slack(section(finish, "finish report_checks -path_delay max"))
    hold = worst_slack(section(finish, "finish report_checks -path_delay min"))
    derated(read(results / "6_final.sdc"))

    route_log = read(logs / "5_2_route.log")
    drc = route_violations(route_log, read(reports / "5_route_drc.rpt"))
    antennas = antenna_violations(route_log)
    return setup, hold, drc + antennas


def main(argv):
    if len(argv) != 2:
        print("usage: read_reports.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        setup, hold, violations = figures(Path(argv[1]))
    except ReportError as error:
        print(f"read_reports: {error}", file=sys.stderr)
        return 1
    print(f"worst setup at {setup[1]}, worst hold at {hold[1]}")
    print(f"setup_slack_ns = {setup[0]:.2f}")
    print(f"hold_slack_ns = {hold[0]:.2f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
