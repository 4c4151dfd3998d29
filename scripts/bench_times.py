#!/usr/bin/env python3
"""Time of each bench run of a signoff run, from its run folders.

Each run is one single-threaded simulator process, so with no more runs than cores its
wall time from the deck's writing to the last file it wrote stands for its CPU time.
"""

import argparse
from collections import defaultdict
from pathlib import Path
import sys


def run_times(spec):
    """{bench: [seconds of each run]} for every run folder under spec/BENCH/."""
    times = defaultdict(list)
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            files = [path for path in run.rglob("*") if path.is_file()]
            if not files:
                raise SystemExit(f"{run} holds no file")
            stamps = [path.stat().st_mtime for path in files]
            times[bench.name].append(max(stamps) - min(stamps))
    if not times:
        raise SystemExit(f"{spec} holds no bench run")
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", nargs="+", type=Path, help="spec folders of signoff runs")
    args = parser.parse_args(argv)

    total = 0.0
    print(f"{'bench':24} {'runs':>5} {'least s':>9} {'most s':>9} {'sum min':>9}")
    for spec in args.spec:
        for bench, seconds in run_times(spec).items():
            total += sum(seconds)
            print(f"{spec.parent.name + '/' + bench:24} {len(seconds):5d} {min(seconds):9.0f} {max(seconds):9.0f} "
                  f"{sum(seconds) / 60:9.1f}")
    print(f"bench runs in all: {total / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
