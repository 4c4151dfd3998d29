"""Figures printed by the logic testbenches and the error lines of Verilator and Icarus."""

import math
import re


class SimulationLogError(ValueError):
    pass


_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# Verilator prints %Error and %Warning, Icarus ERROR, FATAL and sorry
_ERROR = re.compile(r"%Error|^\s*(ERROR|FATAL)\b|^\s*\S*:\d+:\s*(error|sorry):|\bsorry:", re.I)
_WARNING = re.compile(r"^%Warning")


def figures(text, finished, counts=(), values=()):
    """The figures named in counts (integers of 0 or more) and values (finite numbers) of a log that
    contains its bench's own finished line."""
    lines = text.splitlines()
    if finished not in (line.strip() for line in lines):
        raise SimulationLogError(f"the log has no line '{finished}', so the bench did not finish")

    printed = {}
    for line in lines:
        match = _FIGURE.match(line)
        if match is None:
            continue
        name, value = match.groups()
        if name in printed:
            raise SimulationLogError(f"{name} is printed twice")
        printed[name] = value

    found = {}
    for name in (*counts, *values):
        if name not in printed:
            raise SimulationLogError(f"the log prints no {name}")
        try:
            number = float(printed[name])
        except ValueError:
            raise SimulationLogError(f"{name} = {printed[name]} is not a number") from None
        if not math.isfinite(number):
            raise SimulationLogError(f"{name} = {printed[name]} is not finite")
        if name in counts:
            if number != int(number) or number < 0:
                raise SimulationLogError(f"{name} = {printed[name]} is not a count")
            number = int(number)
        found[name] = number
    return found


def error_lines(text):
    return [line.strip() for line in text.splitlines() if _ERROR.search(line)]


def warning_lines(text):
    return [line.strip() for line in text.splitlines() if _WARNING.match(line)]
