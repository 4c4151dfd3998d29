"""Every daily make target builds what it reads, as on a fresh clone.

`make -n -B TARGET` prints every recipe on the target's dependency chain as if nothing were
built yet, so a target that reads a file which no prerequisite writes fails here before a
newcomer meets it.
"""

from pathlib import Path
import re
import shutil
import subprocess

import pytest

from scripts import cv, sweep

ROOT = Path(__file__).resolve().parents[1]
CELLS = sorted(path.stem for path in (ROOT / "xschem").glob("*.sch"))
MERGED = "build/extracted/fromb_int1_core_merged.spice"

# whole-filter targets: every netlist, the drawn core's merged extraction, the Python packages
FILTER_TARGETS = ["f3db", "thd", "psr", "noise", "test", "signoff", "crossings", "offset-mc"]
# block targets: the netlists of the cells that their scripts simulate
BLOCK_TARGETS = {"cv": [cv.CELL], "sweep": sweep.CELLS}


def dry_run(target):
    if shutil.which("make") is None:
        pytest.fail("make is not on the PATH")
    done = subprocess.run(["make", "-n", "-B", target], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, f"make -n -B {target} failed: {done.stderr.strip()}"
    return done.stdout


def netlisted(text):
    return set(re.findall(r"-N (\S+)\.spice xschem/", text))


def test_cells_found():
    assert "fromb_ota" in CELLS and "fromb_capunit" in CELLS


@pytest.mark.parametrize("target", FILTER_TARGETS)
def test_filter_target_builds_all(target):
    text = dry_run(target)
    assert "pip install" in text, f"{target} does not install the Python packages"
    missing = set(CELLS) - netlisted(text)
    assert not missing, f"{target} does not netlist {sorted(missing)}"
    assert MERGED in text, f"{target} does not write {MERGED}"


@pytest.mark.parametrize("target", sorted(BLOCK_TARGETS))
def test_block_target_builds_its_cells(target):
    text = dry_run(target)
    assert "pip install" in text, f"{target} does not install the Python packages"
    missing = set(BLOCK_TARGETS[target]) - netlisted(text)
    assert not missing, f"{target} does not netlist {sorted(missing)}"


def test_missing_prerequisite_is_caught(tmp_path):
    # a copy of the Makefile with extract dropped from f3db must fail the same check
    text = (ROOT / "Makefile").read_text()
    broken = text.replace("f3db: deps netlists extract", "f3db: deps netlists", 1)
    assert broken != text
    copy = tmp_path / "Makefile"
    copy.write_text(broken)
    done = subprocess.run(["make", "-n", "-B", "-f", str(copy), "f3db"], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0
    assert MERGED not in done.stdout
