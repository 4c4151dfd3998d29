"""Figures of the stock flow's detailed router log and of the project's timing session (flow/timing.tcl)."""

import math
import re


class FlowReportError(ValueError):
    pass


_DRT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
_DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)
_LINE = re.compile(r"^fromb (\w+)(?: (\S+))?\s*$", re.M)
_ANTENNA = re.compile(r"\[INFO ANT-000([12])\] Found (\d+) (net|pin) violations\.")

# OpenSTA gives a path-less check a slack of about 1e30
_NO_PATH = 1e6

TIMING_NUMBERS = ("setup_slack_ns", "hold_slack_ns")
TIMING_COUNTS = ("endpoints", "electrical", "unrouted_nets")


def drt_violations(text):
    """Violations left after the last pass of the detailed router."""
    found = _DRT.findall(text)
    if not found:
        raise FlowReportError("the router log gives no number of violations")
    return int(found[-1])


def drc_report_entries(text):
    return len(_DRC_ENTRY.findall(text))


def timing(text):
    """Slacks, counts and antenna violations of one corner's timing session."""
    printed = {}
    for name, value in _LINE.findall(text):
        if name in printed:
            raise FlowReportError(f"{name} is printed twice")
        printed[name] = value
    if "done" not in printed:
        raise FlowReportError("the timing session did not finish")
    if "corner" not in printed:
        raise FlowReportError("the timing session names no corner")

    found = {"corner": printed["corner"]}
    for name in TIMING_NUMBERS + TIMING_COUNTS:
        if name not in printed:
            raise FlowReportError(f"the timing session prints no {name}")
        try:
            value = float(printed[name])
        except ValueError:
            raise FlowReportError(f"{name} {printed[name]} is not a number") from None
        if not math.isfinite(value) or abs(value) >= _NO_PATH:
            raise FlowReportError(f"{name} {printed[name]} is no slack of a timed path")
        if name in TIMING_COUNTS:
            if value != int(value) or value < 0:
                raise FlowReportError(f"{name} {printed[name]} is not a count")
            value = int(value)
        found[name] = value
    if found["endpoints"] == 0:
        raise FlowReportError("nothing was timed")

    antenna = {kind: int(count) for _, count, kind in _ANTENNA.findall(text)}
    if set(antenna) != {"net", "pin"}:
        raise FlowReportError("the antenna check printed no net and pin counts")
    found["antenna_nets"] = antenna["net"]
    found["antenna_pins"] = antenna["pin"]
    return found


def worst(corners, name):
    if not corners:
        raise FlowReportError("no corner was timed")
    return min(corner[name] for corner in corners)
