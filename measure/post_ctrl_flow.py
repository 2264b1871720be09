"""Route violations, worst slack and power of the controller after the ORFS flow."""

import json
import re
import sys
from pathlib import Path

from measure import datafile
from measure.datafile import DataError

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
FLOW_PATH = Path("ihp-sg13g2") / "agc_ctrl" / "base"

DRC_ERRORS = "detailedroute__route__drc_errors"
ANTENNA_NETS = "detailedroute__antenna__violating__nets"
POWER_HEADING = re.compile(r"\s*finish report_power\s*$")
POWER_CORNER = re.compile(r"\s*Corner:\s*(\S+)\s*$")
POWER_TOTAL = re.compile(r"\s*Total(\s+\S+){4}")


def route_violations(path):
    """Detailed router's DRC count plus nets that break the antenna rule, from the route stage's metrics."""
    lines = datafile.read_lines(path)
    try:
        metrics = json.loads("\n".join(lines))
    except json.JSONDecodeError as error:
        raise DataError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise DataError(f"{path}: not a table of metrics")
    total = 0
    for key in (DRC_ERRORS, ANTENNA_NETS):
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise DataError(f"{path}: {key} is {value!r}, not a count")
        total += value
    return total


def worst_slacks(path):
    """Worst setup and hold slack over both corners, from lines 'CORNER CHECK SLACK ENDPOINT'."""
    slacks = {}
    for number, line in enumerate(datafile.read_lines(path), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise DataError(f"{path}, line {number}: not 'corner check slack endpoint': {line!r}")
        value = datafile.parse_number(fields[2])
        if value is None:
            raise DataError(f"{path}, line {number}: slack {fields[2]!r} is not a number")
        key = (fields[0], fields[1])
        if key in slacks:
            raise DataError(f"{path}, line {number}: {fields[1]} at {fields[0]} is given twice")
        slacks[key] = value
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise DataError(f"{path}: no {', '.join(missing)}")
    return tuple(min(slacks[corner, check] for corner in CORNERS) for check in CHECKS)


def corner_power(path):
    """Total power in watts at each corner, from the report_power part of the final report."""
    lines = datafile.read_lines(path)
    starts = [index for index, line in enumerate(lines) if POWER_HEADING.match(line)]
    if len(starts) != 1:
        raise DataError(f"{path}: {len(starts)} report_power headings, where one was expected")
    power = {}
    corner = None
    for line in lines[starts[0] + 1:]:
        if line.startswith("====="):
            break
        match = POWER_CORNER.match(line)
        if match:
            corner = match[1]
            if corner in power:
                raise DataError(f"{path}: corner {corner} is reported twice")
            power[corner] = None
        elif POWER_TOTAL.match(line) and corner is not None:
            value = datafile.parse_number(line.split()[4])
            if value is None or value <= 0 or power[corner] is not None:
                raise DataError(f"{path}: total power of corner {corner} cannot be read from {line.strip()!r}")
            power[corner] = value
    missing = [corner for corner in CORNERS if power.get(corner) is None]
    if missing:
        raise DataError(f"{path}: no total power at {', '.join(missing)}")
    return {corner: power[corner] for corner in CORNERS}


def measure(folder):
    flow = folder / "orfs"
    yield "route_violations", route_violations(flow / "logs" / FLOW_PATH / "5_2_route.json")
    setup, hold = worst_slacks(folder / "slack.txt")
    yield "setup_slack_ns", setup
    yield "hold_slack_ns", hold
    yield "power_uw", max(corner_power(flow / "reports" / FLOW_PATH / "6_finish.rpt").values()) * 1e6


if __name__ == "__main__":
    datafile.report(measure, sys.argv)
