"""Plot the filter's main curves from the raw files of a signoff run.

Writes doc/response.png (magnitude from the f3db step against the design) and
doc/spectrum.png (the thd record's spectrum), both at one corner.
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

from fromb import benchpost, design, spectrum, stepresponse  # noqa: E402


def response(run, corner, path):
    folder = os.path.join(run, "f3db", corner)
    samples, before = benchpost.step_samples(os.path.join(folder, "f3db.raw"))
    result = stepresponse.analyse(samples, before, 0.1)
    frequency = np.logspace(3, np.log10(design.FS / 2), 400)
    measured = 20 * np.log10(np.abs(stepresponse.dtft(result.impulse, frequency, design.FS)))
    _, ideal = design.corrected_ratios()
    units, _ = design.round_to_units(ideal)
    expected = 20 * np.log10(np.abs(units.ratios().response(frequency)[0]))

    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axes.semilogx(frequency / 1e3, measured, color="C0", linewidth=2, label=f"transistors, {corner}")
    axes.semilogx(frequency / 1e3, expected, color="k", linewidth=0.8, linestyle="--",
                  label="design, rounded units")
    axes.axhline(-3, color="0.8", linewidth=0.8)
    axes.axvline(result.f3db_hz / 1e3, color="C0", linewidth=0.8, linestyle=":")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(-60, 5)
    axes.set_title(f"f3db {result.f3db_hz / 1e3:.2f} kHz, gain {result.gain_db:.3f} dB", fontsize=10)
    axes.grid(True, which="both", color="0.92")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def spectrum_plot(run, corner, path):
    folder = os.path.join(run, "thd", corner)
    record = benchpost.output_samples(os.path.join(folder, "thd.raw"), benchpost.THD_START, 81)
    samples = record[:-1]
    result = spectrum.distortion(samples, 1, wrap=record[-1])
    amplitude = spectrum.amplitudes(samples)
    level = 20 * np.log10(np.maximum(amplitude, 1e-12) / result.fundamental)
    frequency = np.arange(amplitude.size) * design.FS / samples.size

    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axes.stem(frequency / 1e3, level, bottom=-160, markerfmt=" ", basefmt=" ")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_ylim(-160, 10)
    axes.set_title(f"25 kHz, {2 * result.fundamental:.2f} Vpp differential, {corner}: "
                   f"THD {result.thd_dbc:.1f} dBc", fontsize=10)
    axes.grid(True, color="0.92")
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default=os.path.join(ROOT, "build/signoff/fromb/spec"))
    parser.add_argument("--corner", default="typ")
    args = parser.parse_args(argv)
    response(args.run, args.corner, os.path.join(ROOT, "doc", "response.png"))
    spectrum_plot(args.run, args.corner, os.path.join(ROOT, "doc", "spectrum.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
