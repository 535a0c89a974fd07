"""Figures of the code register's OpenROAD run: routing DRC and antenna violations, and slack per corner.

    python3 -m jamb_biquad.flow ROUTE_LOG STA_REPORT
"""

import math
import re
import sys
from pathlib import Path

from . import MeasurementError

CORNERS = ("slow", "fast")
CHECKS = {"max": "setup", "min": "hold"}

DRC_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ANTENNA_LINES = {"nets": ("ANT-0002", re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")),
                 "pins": ("ANT-0001", re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$"))}
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."

SECTION_LINE = re.compile(r"section (\S+) (\S+)$")
GROUP_LINE = re.compile(r"(\S+)\s+(\S+)$")


def _last(lines, tag, pattern, after=-1):
    """Index and count of the last line that carries the tag; the line must match the pattern."""
    found = None
    for index, line in enumerate(lines):
        if tag in line:
            match = pattern.search(line)
            if not match:
                raise MeasurementError(f"unparsed line '{line.strip()}'")
            found = index, int(match.group(1))
    if found is None:
        raise MeasurementError(f"no {tag} line")
    if found[0] < after:
        raise MeasurementError(f"the last {tag} line comes before the end of detailed routing")
    return found


def route_violations(text):
    """Routing DRC count and antenna violations (nets, pins) after the last detailed routing pass."""
    lines = text.splitlines()
    if not any(line.strip() == ROUTE_DONE for line in lines):
        raise MeasurementError("detailed routing did not complete")
    drc_at, drc = _last(lines, "DRT-0199", DRC_LINE)
    antenna = {}
    for name, (tag, pattern) in ANTENNA_LINES.items():
        antenna[name] = _last(lines, tag, pattern, after=drc_at)[1]
    if (antenna["nets"] == 0) != (antenna["pins"] == 0):
        raise MeasurementError(f"antenna lines disagree: {antenna['nets']} nets against {antenna['pins']} pins")
    return drc, antenna["nets"], antenna["pins"]


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise MeasurementError(f"unparsed slack in '{line}'")
    return value


def worst_slacks(text):
    """Worst slack over the path groups of each (corner, max or min) section of report_checks -format slack_only."""
    sections, current = {}, None
    for raw in text.splitlines():
        line = raw.strip()
        if not line:
            continue
        section = SECTION_LINE.fullmatch(line)
        if section:
            current = section.group(1), section.group(2)
            if current[0] not in CORNERS or current[1] not in CHECKS:
                raise MeasurementError(f"unknown section '{line}'")
            if current in sections:
                raise MeasurementError(f"section '{line}' appears twice")
            sections[current] = []
            continue
        if current is None:
            raise MeasurementError(f"'{line}' stands before the first section")
        if re.fullmatch(r"Group\s+Slack", line) or re.fullmatch(r"-+", line):
            continue
        group = GROUP_LINE.fullmatch(line)
        if not group:
            raise MeasurementError(f"unparsed line '{line}'")
        sections[current].append(_number(group.group(2), line))

    worst = {}
    for corner in CORNERS:
        for delay in CHECKS:
            slacks = sections.get((corner, delay))
            if slacks is None:
                raise MeasurementError(f"no section for {corner} {delay}")
            if not slacks:
                raise MeasurementError(f"the {corner} {delay} section has no path group")
            worst[corner, delay] = min(slacks)
    return worst


def figures(route_log, sta_report):
    paths = [Path(route_log), Path(sta_report)]
    for path in paths:
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
    route_text, sta_text = (path.read_text(errors="replace") for path in paths)

    drc, antenna_nets, antenna_pins = route_violations(route_text)
    result = {"drc_violations": drc, "antenna_nets": antenna_nets, "antenna_pins": antenna_pins,
              "violations": drc + antenna_nets}
    worst = worst_slacks(sta_text)
    for corner in CORNERS:
        for delay, check in CHECKS.items():
            result[f"{corner}_{check}_slack_ns"] = worst[corner, delay]
        result[f"{corner}_slack_ns"] = min(worst[corner, "max"], worst[corner, "min"])
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m jamb_biquad.flow ROUTE_LOG STA_REPORT", file=sys.stderr)
        return 2
    try:
        result = figures(*argv)
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
