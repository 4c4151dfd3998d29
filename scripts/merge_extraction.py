"""Merge the unit capacitors of a Magic extraction into one kit device each.

Units that share gate, joined source and drain, bulk and size become one device with ng = n
and w = n times the unit width, so that a drawn array costs a filter run one PSP instance per
capacitor. Their diffusion areas and perimeters are summed as Magic gave them: Magic measures
one of a unit's two joined source and drain strips and hands the node's first-metal area and
perimeter to the other terminal of one unit on that node (Design notes, Drawn core).
"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

CAPACITOR_MODELS = {"sg13_hv_nmos", "sg13_lv_nmos"}
MOS_MODELS = CAPACITOR_MODELS | {"sg13_hv_pmos", "sg13_lv_pmos"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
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


def parse(text):
    """Return the subcircuit header, its MOS devices and its other elements in order."""
    header = None
    ended = False
    devices = []
    others = []
    for number, line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if header is not None:
                raise NetlistError(f"line {number}: a second .subckt")
            header = line
        elif keyword == ".ends":
            ended = True
        elif keyword == ".end":
            continue
        elif header is None or ended:
            raise NetlistError(f"line {number}: outside the subcircuit: {line}")
        elif keyword[0] == "x":
            positional = [field for field in fields[1:] if "=" not in field]
            params = OrderedDict()
            for field in fields[1 + len(positional):]:
                if "=" not in field:
                    raise NetlistError(f"line {number}: node after a parameter: {line}")
                name, text_value = field.split("=", 1)
                params[name.lower()] = text_value
            model = positional[-1] if positional else ""
            nodes = positional[:-1]
            if model in MOS_MODELS:
                if len(nodes) != 4:
                    raise NetlistError(f"line {number}: {model} needs four nodes: {line}")
                for name in ("w", "l"):
                    if name not in params:
                        raise NetlistError(f"line {number}: {model} without {name}: {line}")
                    value(params[name])
            devices.append({"name": fields[0], "nodes": nodes, "model": model, "params": params,
                            "line": line})
        elif keyword[0] in "cr":
            if len(fields) != 4:
                raise NetlistError(f"line {number}: {fields[0]} needs two nodes and a value: {line}")
            value(fields[3])
            others.append(line)
        else:
            raise NetlistError(f"line {number}: unknown element: {line}")
    if header is None or not ended:
        raise NetlistError("no complete .subckt ... .ends")
    return header, devices, others


def is_unit(device):
    drain, _, source, _ = device["nodes"]
    return device["model"] in CAPACITOR_MODELS and drain == source


def is_shorted(device):
    return len(set(device["nodes"])) == 1


def si(number, unit):
    scale, suffix = {"m": (1e6, "u"), "m2": (1e12, "p")}[unit]
    return f"{number * scale:.6g}{suffix}"


def merge(text):
    header, devices, others = parse(text)
    groups = OrderedDict()
    kept = []
    dropped = 0
    for device in devices:
        if device["model"] in MOS_MODELS and is_shorted(device):
            dropped += 1
            continue
        if is_unit(device) and int(float(device["params"].get("ng", "1"))) == 1:
            key = (tuple(device["nodes"]), device["model"], value(device["params"]["w"]),
                   value(device["params"]["l"]))
            groups.setdefault(key, []).append(device)
        else:
            kept.append(device["line"])

    merged = []
    for (nodes, model, width, length), units in list(groups.items()):
        count = len(units)
        if count == 1:
            kept.append(units[0]["line"])
            del groups[(nodes, model, width, length)]
            continue
        name = "Xmerged_" + "_".join(nodes[:2])
        params = OrderedDict()
        for area in ("ad", "pd", "as", "ps"):
            total = sum(value(unit["params"].get(area, "0")) for unit in units)
            params[area] = si(total, "m2" if area in ("ad", "as") else "m")
        params["w"] = si(count * width, "m")
        params["l"] = si(length, "m")
        params["ng"] = str(count)
        for extra, text_value in units[0]["params"].items():
            if extra not in params and extra not in ("m", "nf"):
                params[extra] = text_value
        fields = [name, *nodes, model] + [f"{key}={text_value}" for key, text_value in params.items()]
        merged.append(" ".join(fields))

    summary = (f"* merged {sum(len(units) for units in groups.values())} units into {len(groups)} devices, "
               f"dropped {dropped} shorted dummies, kept {len(kept)} devices and {len(others)} elements")
    body = [header, summary, *merged, *kept, *others, ".ends"]
    return "\n".join(body) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    args = parser.parse_args(argv)
    try:
        text = merge(args.extracted.read_text())
    except (OSError, NetlistError) as error:
        print(f"merge_extraction: {args.extracted}: {error}", file=sys.stderr)
        return 1
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text(text)
    print(text.splitlines()[1][2:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
