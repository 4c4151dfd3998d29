#!/usr/bin/env python3
"""Time of each bench run of a signoff run, from its run folders.

Each run is one single-threaded simulator process, so with no more runs than cores its
wall time from the deck's writing to the last file it wrote stands for its CPU time.
"""

import argparse
from collections import defaultdict
from pathlib import Path
import re
import sys

FILTER = re.compile(r"^x\S*\s.*\sfromb_biquad(_probe)?(\s|$)", re.I | re.M)
TRAN = re.compile(r"^\s*\.?tran\s+(\S+)\s+(\S+)", re.I | re.M)
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def run_times(spec):
    """{bench: [(seconds of each run, simulated seconds of the filter)]} for every run folder under spec/BENCH/."""
    times = defaultdict(list)
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            files = [path for path in run.rglob("*") if path.is_file()]
            if not files:
                raise SystemExit(f"{run} holds no file")
            stamps = [path.stat().st_mtime for path in files]
            times[bench.name].append((max(stamps) - min(stamps), filter_time(run)))
    if not times:
        raise SystemExit(f"{spec} holds no bench run")
    return times


def seconds(text):
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)([munp]?)s?", text.strip().lower())
    if not match:
        raise SystemExit(f"transient stop {text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def filter_time(run):
    """Simulated seconds of the whole filter in a run folder: the stop of every transient in a deck that
    instantiates the filter."""
    total = 0.0
    for deck in sorted(run.glob("*.sp")):
        text = deck.read_text(errors="replace")
        if FILTER.search(text):
            total += sum(seconds(stop) for _, stop in TRAN.findall(text))
    return total


BEGIN = ".. bench times: written by scripts/bench_times.py --rst, do not edit"
END = ".. end of bench times"


def table(specs):
    """[(bench, runs, least s, most s, sum min, filter us)] over the spec folders."""
    rows = []
    for spec in specs:
        for bench, runs in run_times(spec).items():
            wall = [run[0] for run in runs]
            rows.append((spec.parent.name + "/" + bench, len(runs), min(wall), max(wall), sum(wall) / 60,
                         sum(run[1] for run in runs) * 1e6))
    return rows


def rst(rows):
    lines = [BEGIN, "", ".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Runs", "     - Least, s",
             "     - Most, s", "     - Sum, min", "     - Filter, us"]
    for bench, count, least, most, minutes, filter_us in rows:
        lines += [f"   * - ``{bench}``", f"     - {count}", f"     - {least:.0f}", f"     - {most:.0f}",
                  f"     - {minutes:.1f}", f"     - {filter_us:.1f}"]
    lines += ["   * - all", "     - " + str(sum(row[1] for row in rows)), "     -", "     -",
              f"     - {sum(row[4] for row in rows):.1f}", f"     - {sum(row[5] for row in rows):.1f}", "", END]
    return "\n".join(lines)


def write_rst(path, rows):
    text = path.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"{path} has no bench-times markers")
    head, rest = text.split(BEGIN, 1)
    path.write_text(head + rst(rows) + rest.split(END, 1)[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", nargs="+", type=Path, help="spec folders of signoff runs")
    parser.add_argument("--rst", type=Path, help="also write the table between the markers of this document")
    args = parser.parse_args(argv)

    rows = table(args.spec)
    print(f"{'bench':24} {'runs':>5} {'least s':>9} {'most s':>9} {'sum min':>9} {'filter us':>10}")
    for bench, count, least, most, minutes, filter_us in rows:
        print(f"{bench:24} {count:5d} {least:9.0f} {most:9.0f} {minutes:9.1f} {filter_us:10.1f}")
    print(f"bench runs in all: {sum(row[4] for row in rows):.1f} min, "
          f"{sum(row[5] for row in rows):.1f} us of the whole filter")
    if args.rst:
        write_rst(args.rst, rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
