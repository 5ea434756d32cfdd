#!/usr/bin/env python3
# ============================================================================
# figures.py : violations and slacks of the routed block
# ============================================================================
"""Usage: figures.py DRC_REPORT ROUTE_LOG SLOW_REPORT FAST_REPORT

DRC_REPORT and ROUTE_LOG are detailed routing's 5_route_drc.rpt and
5_2_route.log; SLOW_REPORT and FAST_REPORT are flow/final.tcl's printouts at
one corner each. Prints "name = number" lines. A missing file, a line that
can't be read, or two sources that disagree exit non-zero: a check that can't
run is never a pass.
"""
import math
import re
import sys
from pathlib import Path

# ---- Detailed routing ----------------------------------------------------------
DRC_ENTRY = re.compile(r"^violation type: \S")
DRC_DETAIL = re.compile(r"^\s+(srcs:.*|bbox = \(.*\) - \(.*\) on Layer \S+)$")
DRC_TOTAL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")

# ---- One corner ------------------------------------------------------------------
# Worst max-path slack covers setup and recovery, worst min-path slack hold
# and removal.
CORNER = re.compile(r"^corner (\S+)$")
UNITS = re.compile(r"^\s*time (\S+)$")
SETUP = re.compile(r"^worst slack max (\S+)$")
HOLD = re.compile(r"^worst slack min (\S+)$")
UNROUTED = re.compile(r"^unrouted nets (\S+)$")
ANTENNA = re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.$")
ERROR = re.compile(r"^\[ERROR|^Error")


class FigureError(RuntimeError):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise FigureError(f"{path}: {err.strerror}") from err


def drc_violations(report, log):
    """Entries of the DRC report, which must match the router's last count."""
    entries = 0
    for line in report.splitlines():
        if DRC_ENTRY.match(line):
            entries += 1
        elif line.strip() and not DRC_DETAIL.match(line):
            raise FigureError(f"DRC report: unread line '{line.strip()}'")
    totals = DRC_TOTAL.findall(log)
    if not totals:
        raise FigureError("route log: no final violation count (DRT-0199)")
    if int(totals[-1]) != entries:
        raise FigureError(f"DRC report lists {entries} violations, "
                          f"the router counted {totals[-1]}")
    return entries


def one(pattern, text, what):
    found = [m.group(1) for m in map(pattern.match, text.splitlines()) if m]
    if len(found) != 1:
        raise FigureError(f"{what}: {len(found)} lines found, one expected")
    return found[0]


def number(value, what):
    try:
        result = float(value)
    except ValueError:
        raise FigureError(f"{what}: '{value}' is no number") from None
    if not math.isfinite(result):
        raise FigureError(f"{what}: {value} (no path was timed)")
    return result


def count(value, what):
    if not value.isdigit():
        raise FigureError(f"{what}: '{value}' is no count")
    return int(value)


def corner_figures(text, corner):
    """Slacks in ns and routing checks from final.tcl's printout at one corner."""
    errors = [line for line in text.splitlines() if ERROR.match(line)]
    if errors:
        raise FigureError(f"{corner}: {errors[0]}")
    lines = [line for line in text.splitlines() if line.strip()]
    head = CORNER.match(lines[0]) if lines else None
    if not head or head.group(1) != corner:
        raise FigureError(f"{corner}: the report is not of corner {corner}")
    unit = one(UNITS, text, f"{corner} time unit")
    if unit != "1ns":
        raise FigureError(f"{corner}: time unit {unit}, 1ns expected")
    return {
        "setup": number(one(SETUP, text, f"{corner} setup slack"), f"{corner} setup slack"),
        "hold": number(one(HOLD, text, f"{corner} hold slack"), f"{corner} hold slack"),
        "unrouted": count(one(UNROUTED, text, f"{corner} unrouted nets"),
                          f"{corner} unrouted nets"),
        "antenna": count(one(ANTENNA, text, f"{corner} antenna check"),
                         f"{corner} antenna check"),
    }


def figures(drc_report, route_log, slow_report, fast_report):
    drc = drc_violations(read(drc_report), read(route_log))
    slow = corner_figures(read(slow_report), "slow")
    fast = corner_figures(read(fast_report), "fast")
    # Both sessions check the same layout; the worse count stands.
    antenna = max(slow["antenna"], fast["antenna"])
    unrouted = max(slow["unrouted"], fast["unrouted"])
    return {
        "drc_violations": drc,
        "antenna_violations": antenna,
        "unrouted_nets": unrouted,
        "violations": drc + antenna + unrouted,
        "setup_slack_slow_ns": slow["setup"],
        "setup_slack_fast_ns": fast["setup"],
        "hold_slack_slow_ns": slow["hold"],
        "hold_slack_fast_ns": fast["hold"],
    }


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        result = figures(*argv)
    except FigureError as err:
        print(f"figures.py: {err}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
