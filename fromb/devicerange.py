"""Kit MOS devices of a netlist that lie outside the range in which the kit's models are valid.

Run as ``python3 -m fromb.devicerange NETLIST ...``: it prints each such device and exits 1.
"""

import argparse
import re
import sys
from pathlib import Path

# valid ranges stated in the kit's model parameter files: length, and width a finger
MODEL_RANGES = {
    "sg13_hv_nmos": {"l": (0.45e-6, 10e-6), "w": (0.30e-6, 10e-6)},
    "sg13_hv_pmos": {"l": (0.40e-6, 10e-6), "w": (0.30e-6, 10e-6)},
    "sg13_lv_nmos": {"l": (0.13e-6, 10e-6), "w": (0.15e-6, 10e-6)},
    "sg13_lv_pmos": {"l": (0.13e-6, 10e-6), "w": (0.15e-6, 10e-6)},
}
SUFFIXES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
# rounding in the netlisters' printed sizes
TOLERANCE = 1e-12


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    """(line number, text) of each element or dot line, with continuations joined and comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def kit_devices(text):
    """(line number, instance, model, width a finger, length) of every kit MOS instance."""
    devices = []
    for number, line in logical_lines(text):
        fields = line.split()
        if fields[0][0].lower() != "x":
            continue
        positional = [field for field in fields[1:] if "=" not in field]
        model = positional[-1] if positional else ""
        if model not in MODEL_RANGES:
            continue
        params = dict(field.lower().split("=", 1) for field in fields[1 + len(positional):])
        for name in ("w", "l"):
            if name not in params:
                raise NetlistError(f"line {number}: {model} without {name}: {line}")
        fingers = value(params.get("ng", "1"))
        if fingers < 1 or fingers != int(fingers):
            raise NetlistError(f"line {number}: ng={params.get('ng')} is not a finger count: {line}")
        devices.append((number, fields[0], model, value(params["w"]) / fingers, value(params["l"])))
    return devices


def outside(text):
    """A line for each kit MOS device whose length or width a finger lies outside its model's range."""
    found = []
    for number, name, model, width, length in kit_devices(text):
        for size, quantity in (("l", length), ("w", width)):
            low, high = MODEL_RANGES[model][size]
            if not low - TOLERANCE <= quantity <= high + TOLERANCE:
                label = "length" if size == "l" else "width a finger"
                found.append(f"line {number}: {name} ({model}) {label} {quantity * 1e6:.4g} um, "
                             f"outside {low * 1e6:.4g} to {high * 1e6:.4g} um")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlists", nargs="+", type=Path)
    args = parser.parse_args(argv)
    status = 0
    for path in args.netlists:
        try:
            found = outside(path.read_text())
        except (OSError, NetlistError) as error:
            print(f"{path}: {error}", file=sys.stderr)
            return 1
        for line in found:
            print(f"{path}: {line}")
        status |= bool(found)
    return status


if __name__ == "__main__":
    sys.exit(main())
