from pathlib import Path
import re
import subprocess

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/fromb_ctrl_cosim.cir"

# reset, then code 01 written at 5 us: the flag is first sampled on the edge at 5.5 us, loaded on the
# sixth edge at 8 us, park 0 opens at 8.5 us, join 0 closes at 9 us, ready rises 256 periods after the load
EXPECTED = {
    "4u": ("00", "11", "0"),
    "8.25u": ("00", "11", "0"),
    "8.75u": ("00", "10", "0"),
    "9.25u": ("01", "10", "0"),
    "135.75u": ("01", "10", "0"),
    "136.25u": ("01", "10", "1"),
}


def level(text):
    value = float(text)
    assert value < 0.1 or value > 1.1, f"{value} V is no logic level"
    return "1" if value > 0.6 else "0"


def test_bank_lines_through_d_cosim():
    subprocess.run(["make", "-s", "cosim"], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    done = subprocess.run(["ngspice", "-b", str(DECK)], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    seen = {}
    for at, join1, join0, park1, park0, ready in re.findall(
            r"^at (\S+): join (\S+) (\S+) park (\S+) (\S+) ready (\S+)$", done.stdout, re.M):
        seen[at] = (level(join1) + level(join0), level(park1) + level(park0), level(ready))
    assert seen == EXPECTED
