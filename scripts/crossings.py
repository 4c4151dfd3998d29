#!/usr/bin/env python3
"""Each block's shortest bench at the crossings that the specification's ranges allow.

Run once outside CI as ``make crossings``. It writes a configuration under
build/crossings with the sign-off's benches and rows but the crossings as its
corners, runs them with ``signoff sim``, and writes the results section of
doc/crossings.rst from signoff's values.csv.
"""

import argparse
import csv
from pathlib import Path
import re
import subprocess
import sys

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ["clkgen", "ota", "startup", "ref", "cv", "f3db"]
CROSSINGS = [
    ("cold_slow", "ss", 3.0, -40, "wcs", 1.08, "slow and cold"),
    ("fast_hot_low", "ff", 3.0, 105, "bcs", 1.08, "fast and hot at low supply"),
    ("ss_passives_bcs", "ss", 3.0, -40, "bcs", 1.08, "slow transistors, fast passives"),
    ("ff_passives_wcs", "ff", 3.6, -40, "wcs", 1.32, "fast transistors, slow passives"),
    ("ss_high_vdd_low_dig", "ss", 3.6, -40, "wcs", 1.08, "vdd_dig at 1.08 V with vdd at 3.6 V"),
]
MARK = ".. results: written by scripts/crossings.py, do not edit"


def corner_table():
    lines = []
    for name, process, vdd, temp, passives, vdd_dig, _ in CROSSINGS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}",
                  f'res = "{passives}"', f'cap = "{passives}"', f'hbt = "{passives}"',
                  f"params = {{vdd_dig = {vdd_dig}}}", ""]
    return "\n".join(lines)


def configuration():
    """The sign-off's configuration with the crossings in place of its corners."""
    limits = (ROOT / "signoff/fromb.limits.toml").read_text()
    limits = re.sub(r"^\[\[corner\]\]\n(?:(?!\[)[^\n]*\n)*", "", limits, flags=re.M)
    # every row is judged at every crossing
    limits = re.sub(r"^(corners|reason) = .*\n", "", limits, flags=re.M)
    project = (ROOT / "signoff/fromb.toml").read_text()
    project = re.sub(r'^include = .*\n', "", project, flags=re.M)
    return limits + "\n" + corner_table() + "\n" + project


def results(values):
    rows = list(csv.DictReader(values.open()))
    if not rows:
        raise SystemExit(f"{values} holds no figure")
    lines = [MARK, "", ".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Crossing", "     - Value",
             "     - Unit"]
    for row in sorted(rows, key=lambda row: (row["row"], row["where"])):
        lines += [f"   * - ``{row['row']}``", f"     - {row['where']}", f"     - {row['value']}",
                  f"     - {row['unit']}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", type=int, default=4, help="cores")
    arguments = parser.parse_args()

    folder = ROOT / "build/crossings"
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "crossings.toml"
    config.write_text(configuration())
    out = ROOT / "build/signoff/crossings"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *BENCHES, "--corner",
               ",".join(crossing[0] for crossing in CROSSINGS), "-j", str(arguments.j), "--out",
               str(out.relative_to(ROOT))]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT)

    document = ROOT / "doc/crossings.rst"
    text = document.read_text()
    if MARK not in text:
        raise SystemExit(f"{document} has no results mark")
    document.write_text(text[:text.index(MARK)] + results(out / "spec/values.csv"))
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
