#!/usr/bin/env python3
"""C-V sweep of the unit gate capacitor fromb_capunit and the fit of its voltage coefficients.

Run by signoff as the command bench cv, or directly as scripts/cv.py --corner slow.
"""

import argparse
import os
from pathlib import Path
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from fromb import cvfit, direct, rawfile  # noqa: E402

CELL = "fromb_capunit"
PLATE = 0.5
SWEEP = np.round(np.arange(0.0, 2.5 + 1e-9, 0.01), 6)
TEMPERATURES = {"cold": -40.0, "hot": 105.0}
BIASES = (1.54, 1.64, 1.70, 1.74)
HALF_WINDOW = 0.3
AMPLITUDE = 0.25
FREQUENCY = 100e3

ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|is not a valid|^undefined parameter|unable to open|"
                   r"could not find|unknown model|can't find", re.I)


class BenchError(RuntimeError):
    pass


def deck(header, netlist):
    lines = [f"* {CELL} C-V sweep, gate against joined source and drain at {PLATE} V, bulk at 0",
             f'.include "{header}"', f'.include "{netlist}"']

    # one capacitor per bias point, each with its own sources so that the AC currents stay apart
    for index, voltage in enumerate(SWEEP):
        lines += [f"xcap{index} gate{index} plate{index} 0 {CELL}",
                  f"vgate{index} gate{index} 0 dc {PLATE + voltage:.4f} ac 1",
                  f"vplate{index} plate{index} 0 dc {PLATE}"]

    lines.append(".control")
    for start in range(0, len(SWEEP), 20):
        lines.append("save " + " ".join(f"i(vplate{index})" for index in range(start, min(start + 20, len(SWEEP)))))
    for name, temperature in TEMPERATURES.items():
        lines += [f"option temp={temperature}", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"write {name}.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, text, environment):
    for name in TEMPERATURES:
        (folder / f"{name}.raw").unlink(missing_ok=True)
    (folder / "cv.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "cv.sp"], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "cv.log").write_text(done.stdout)
    problems = [line.strip() for line in done.stdout.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or problems:
        raise BenchError(f"ngspice failed (exit {done.returncode}): {'; '.join(problems[:3]) or 'no message'}; "
                         f"see {folder / 'cv.log'}")

    # each analysis must have run at its own temperature
    seen = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", done.stdout)]
    if seen != list(TEMPERATURES.values()):
        raise BenchError(f"analyses ran at {seen} C, not {list(TEMPERATURES.values())} C")


def capacitance(path):
    plot = rawfile.read_plot(path, "ac")
    frequency = plot["frequency"].real
    if plot.points != 1 or abs(frequency[0] - FREQUENCY) > 1e-6 * FREQUENCY:
        raise BenchError(f"{path}: expected one point at {FREQUENCY:g} Hz")
    omega = 2 * np.pi * FREQUENCY
    return np.array([plot[f"i(vplate{index})"][0].imag / omega for index in range(len(SWEEP))])


def label(bias):
    return f"{bias:.2f}".replace(".", "p")


def figures(curve, temperature, suffix):
    # threshold from the same curve, so at the fit's own body bias and temperature
    vt = cvfit.threshold(SWEEP, curve)
    found = {f"cv_vt_{suffix}": vt}
    for bias in BIASES:
        result = cvfit.fit(SWEEP, curve, bias, HALF_WINDOW)
        name = f"{label(bias)}_{suffix}"
        found[f"cv_c0_ff_{name}"] = result.c0 * 1e15
        found[f"cv_a1_{name}"] = result.a1
        found[f"cv_pred_a1_{name}"] = cvfit.predicted_a1(bias, vt, temperature)
        found[f"cv_a2_{name}"] = result.a2
        found[f"cv_pred_a2_{name}"] = cvfit.predicted_a2(bias, vt, temperature)
        found[f"cv_hd2_fit_dbc_{name}"] = cvfit.dbc(cvfit.fitted_hd2(result, AMPLITUDE))
        found[f"cv_hd2_pred_dbc_{name}"] = cvfit.dbc(cvfit.predicted_hd2(AMPLITUDE, bias, vt, temperature))
        found[f"cv_hd3_fit_dbc_{name}"] = cvfit.dbc(cvfit.fitted_hd3(result, AMPLITUDE))
        found[f"cv_hd3_pred_dbc_{name}"] = cvfit.dbc(cvfit.predicted_hd3(AMPLITUDE, bias, vt, temperature))
    return found


def main():
    parser = argparse.ArgumentParser(description=f"C-V fit of {CELL}")
    parser.add_argument("--corner", default=os.environ.get("CORNER", "typ"))
    arguments = parser.parse_args()

    if os.environ.get("SIGNOFF_HEADER"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        environment = dict(os.environ)
    else:
        folder = ROOT / "build/cv" / arguments.corner
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist, environment = direct.setup(ROOT, arguments.corner, folder, [CELL])
    if shutil.which("ngspice", path=environment.get("PATH")) is None:
        raise BenchError("ngspice is not on the PATH")

    simulate(folder, deck(header, netlist), environment)
    found = {}
    for suffix, temperature in TEMPERATURES.items():
        found.update(figures(capacitance(folder / f"{suffix}.raw"), temperature, suffix))
    # fitted first-order coefficient against (13b), sign included
    ratios = [found[f"cv_a1_{label(bias)}_{suffix}"] / found[f"cv_pred_a1_{label(bias)}_{suffix}"]
              for bias in BIASES for suffix in TEMPERATURES]
    found["cv_a1_ratio_min"] = min(ratios)
    found["cv_a1_ratio_max"] = max(ratios)
    for name, value in found.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not finite")
    print(table(found, arguments.corner))
    # the figures that the sign-off's rows read, as name = value
    for name in ("cv_a1_ratio_min", "cv_a1_ratio_max"):
        print(f"{name} = {found[name]:.6g}")


def table(found, corner):
    """One row for each bias and temperature: the overdrive, the first-order coefficient fitted beside
    2 phi_t / (VR - VT)^2, and HD2 and HD3 fitted beside predicted for the AMPLITUDE tone."""
    lines = [f"C-V of {CELL} at {corner}: gate against source and drain at {PLATE} V, fit over +-{HALF_WINDOW} V "
             f"about each bias VR, harmonics for a {AMPLITUDE} V peak tone",
             f"{'temp C':>7} {'VR V':>6} {'VR-VT V':>8} {'C0 fF':>7} {'a1 fit /V':>10} {'2phi_t/(VR-VT)^2':>17} "
             f"{'HD2 fit dBc':>12} {'HD2 pred':>9} {'HD3 fit dBc':>12} {'HD3 pred':>9}"]
    for suffix, temperature in TEMPERATURES.items():
        vt = found[f"cv_vt_{suffix}"]
        for bias in BIASES:
            name = f"{label(bias)}_{suffix}"
            lines.append(f"{temperature:7.0f} {bias:6.2f} {bias - vt:8.3f} {found[f'cv_c0_ff_{name}']:7.2f} "
                         f"{found[f'cv_a1_{name}']:10.4f} {found[f'cv_pred_a1_{name}']:17.4f} "
                         f"{found[f'cv_hd2_fit_dbc_{name}']:12.1f} {found[f'cv_hd2_pred_dbc_{name}']:9.1f} "
                         f"{found[f'cv_hd3_fit_dbc_{name}']:12.1f} {found[f'cv_hd3_pred_dbc_{name}']:9.1f}")
    lines.append(f"fitted a1 over 2 phi_t/(VR-VT)^2, sign included: {found['cv_a1_ratio_min']:.3f} to "
                 f"{found['cv_a1_ratio_max']:.3f}")
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, direct.SetupError, rawfile.RawFileError, cvfit.CvError, OSError, KeyError) as error:
        print(f"cv failed: {error}", file=sys.stderr)
        sys.exit(1)
