"""Plots of the datasheet from the run folders of one whole signoff run and of make offset-mc.

Writes doc/response_codes.png (transistors at code 00 and the model at every code, each
corner), doc/cv_fit.png (the unit capacitor's C-V curve at both temperature ends with the
fit at 1.7 V) and doc/offset_histogram.png (the 100-sample offset run).
"""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from fromb import benchpost, cvfit, design, model, stepresponse  # noqa: E402
import cv  # noqa: E402
import offset_mc  # noqa: E402

CORNERS = ("typ", "slow", "slow_hot", "fast")
CODES = ("00", "01", "10", "11")
STYLES = {"00": "-", "01": "--", "10": "-.", "11": ":"}


def magnitude_db(samples, before, frequency):
    result = stepresponse.analyse(samples, before, model.STEP_HEIGHT)
    return 20 * np.log10(np.abs(stepresponse.dtft(result.impulse, frequency, design.FS))), result


def response(run, path):
    frequency = np.logspace(np.log10(3e3), np.log10(design.FS / 2), 400)
    figure, axes = plt.subplots(figsize=(6.0, 3.8), dpi=100)
    for index, corner in enumerate(CORNERS):
        color = f"C{index}"
        samples, before = benchpost.step_samples(os.path.join(run, "f3db", corner, "f3db.raw"))
        level, _ = magnitude_db(samples, before, frequency)
        axes.semilogx(frequency / 1e3, level, color=color, linewidth=2.2, alpha=0.6,
                      label=f"{corner}, transistors, 00")
        for code in CODES:
            samples = np.loadtxt(os.path.join(run, "model", corner, f"model_step_code{code}.txt"))
            level, _ = magnitude_db(samples, model.STEP_BEFORE, frequency)
            axes.semilogx(frequency / 1e3, level, color=color, linewidth=0.9, linestyle=STYLES[code],
                          label=f"{corner}, model, {code}" if index == 0 else None)
    axes.axhline(-3, color="0.75", linewidth=0.8)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(-50, 5)
    axes.set_title("codes 00 to 11 (model, thin) and code 00 (transistors, wide)", fontsize=9)
    axes.grid(True, which="both", color="0.92")
    axes.legend(fontsize=6.5, ncol=2)
    figure.tight_layout()
    figure.savefig(path)


def cv_curves(run, corner, path, bias=1.7):
    folder = os.path.join(run, "cv", corner)
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for index, (name, temperature) in enumerate(cv.TEMPERATURES.items()):
        curve = cv.capacitance(os.path.join(folder, f"{name}.raw"))
        result = cvfit.fit(cv.SWEEP, curve, bias, cv.HALF_WINDOW)
        window = cv.SWEEP[np.abs(cv.SWEEP - bias) <= cv.HALF_WINDOW + 1e-9]
        offset = window - bias
        fitted = result.c0 * (1 + result.a1 * offset + result.a2 * offset ** 2)
        axes.plot(cv.SWEEP, curve * 1e15, color=f"C{index}", linewidth=1.2, label=f"{temperature:g} C")
        axes.plot(window, fitted * 1e15, color="k", linewidth=0.9, linestyle="--",
                  label=f"fit at {bias} V" if index == 0 else None)
    axes.axvline(bias, color="0.8", linewidth=0.8)
    axes.set_xlabel("gate to source and drain (V)")
    axes.set_ylabel("capacitance (fF)")
    axes.set_title(f"fromb_capunit, 4.5 x 4.5 um, {corner}", fontsize=10)
    axes.grid(True, color="0.92")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def offset_histogram(out, path, corner="typ"):
    folders = offset_mc.sample_folders(out, corner)
    values, stopped = [], []
    for index in sorted(folders):
        try:
            values.append(offset_mc.signed_offset_mv(folders[index]))
        except ValueError:
            stopped.append(index)
    values = np.array(values)
    if values.size < 2:
        raise SystemExit(f"{out}: fewer than two offset samples with a figure")
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axes.hist(values, bins=np.arange(-16, 16.5, 1.0), color="C0", edgecolor="white")
    for limit in (-15, 15):
        axes.axvline(limit, color="C3", linewidth=1)
    axes.set_xlabel("differential output offset (mV)")
    axes.set_ylabel("samples")
    missing = f", {len(stopped)} stopped ({', '.join(map(str, stopped))})" if stopped else ""
    axes.set_title(f"{values.size} of {len(folders)} samples at {corner}{missing}: mean {values.mean():.2f} mV, "
                   f"sigma {values.std(ddof=1):.2f} mV", fontsize=8)
    axes.grid(True, color="0.92")
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default=os.path.join(ROOT, "build/signoff/fromb/spec"))
    parser.add_argument("--offset", default=os.path.join(ROOT, "build/signoff/offset-mc"))
    parser.add_argument("--cv-corner", default="slow")
    args = parser.parse_args(argv)
    response(args.run, os.path.join(ROOT, "doc", "response_codes.png"))
    cv_curves(args.run, args.cv_corner, os.path.join(ROOT, "doc", "cv_fit.png"))
    offset_histogram(args.offset, os.path.join(ROOT, "doc", "offset_histogram.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
