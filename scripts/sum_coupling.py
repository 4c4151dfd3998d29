"""Wiring capacitance from each summing node of the drawn first-integrator core to its signal nets.

Run after the transfer deck as ``python3 -m scripts.sum_coupling``, in the project's root, with
SIGNOFF_DIR naming the run folder. It reads the core from cells.spice there, the netlist that the
deck simulated, and prints each coupling and the worst of them in fF.
"""

import argparse
import os
import sys
from collections import defaultdict
from pathlib import Path

from scripts.merge_extraction import NetlistError, logical_lines, value

CELL = "fromb_int1_core"
SIGNAL_NETS = ("outp", "outn", "ginp", "ginn", "gfbp", "gfbn", "inp", "inn", "fbp", "fbn")

# each summing node and the gate of its own integrating capacitor; that pair is printed but left
# out of the worst, since it is the units' own gate-to-plate fringe and scales with the capacitor
SUMMING_NODES = {"sump": "outp", "sumn": "outn"}


def core_lines(text, cell=CELL):
    """The logical lines of the cell's .subckt, without its .subckt and .ends lines."""
    body = None
    for number, line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if body is None:
            if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
                body = [(number, line)]
            continue
        if keyword == ".ends":
            return body
        body.append((number, line.split(" $")[0].strip()))
    raise NetlistError(f"no complete .subckt {cell}" if body is None else f".subckt {cell} has no .ends")


def capacitances(text, cell=CELL):
    """Capacitance between each pair of nets of the cell, and every net that the cell names."""
    lines = core_lines(text, cell)
    nets = set(lines[0][1].split()[2:])
    pairs = defaultdict(float)
    for number, line in lines[1:]:
        fields = line.split()
        if fields[0][0] in "xXmMrRdD":
            nets.update(field for field in fields[1:] if "=" not in field)
            continue
        if fields[0][0] not in "cC":
            raise NetlistError(f"line {number}: unknown element: {line}")
        if len(fields) != 4:
            raise NetlistError(f"line {number}: {fields[0]} needs two nodes and a value: {line}")
        first, second = fields[1:3]
        nets.update((first, second))
        pairs[frozenset((first, second))] += value(fields[3])
    if not pairs:
        raise NetlistError(f".subckt {cell} holds no capacitance")
    return pairs, nets


def couplings(text, cell=CELL):
    """Figures in fF: each summing node to each signal net and to the other node, and the worst."""
    pairs, nets = capacitances(text, cell)
    missing = sorted(set(SIGNAL_NETS) - nets | set(SUMMING_NODES) - nets)
    if missing:
        raise NetlistError(f".subckt {cell} has no net {', '.join(missing)}")

    figures = {}
    worst = None
    for node, own_gate in SUMMING_NODES.items():
        others = [net for net in (*SIGNAL_NETS, *SUMMING_NODES) if net != node]
        for net in others:
            femtofarads = pairs.get(frozenset((node, net)), 0.0) * 1e15
            figures[f"{node}_{net}_ff"] = femtofarads
            if net != own_gate and (worst is None or femtofarads > worst[0]):
                worst = (femtofarads, node, net)
    figures["sum_coupling_ff"] = worst[0]
    return figures, worst[1:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "cells.spice")
    args = parser.parse_args(argv)
    try:
        figures, (node, net) = couplings(args.netlist.read_text())
    except (OSError, NetlistError) as error:
        print(f"sum_coupling: {args.netlist}: {error}", file=sys.stderr)
        return 1
    for name, femtofarads in figures.items():
        print(f"{name} = {femtofarads:.4g}")
    print(f"worst coupling into a summing node: {node} to {net}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
