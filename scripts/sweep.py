#!/usr/bin/env python3
"""THD of the real-number model over output amplitude and supply at one corner (make sweep)."""

import argparse
import csv
import os
from pathlib import Path
import sys
import tempfile

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from fromb import blockruns, cvfit, direct, model, modelfit, rawfile, spectrum  # noqa: E402

CELLS = ["fromb_capunit", "fromb_ota", "fromb_bias"]
SUPPLIES = np.round(np.arange(3.0, 3.6 + 1e-9, 0.1), 3)
AMPLITUDES = np.array([0.1, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0, 2.1, 2.2, 2.3, 2.4, 2.5])
FIGURES = ["ota_gain_db", "ota_gbw_mhz", "ota_swing_v", "swing_low_v", "swing_high_v", "cv_bias_v", "cv_threshold_v",
           "cv_slope_v", "cv_linear_per_v", "cv_a1", "cv_a2", "cv_bottom_share", "ota_input_pf", "cmfb_slope_v",
           "cmfb_overdrive_v"]


def harmonic_dbc(result, order):
    return 20 * np.log10(max(result.harmonics[order] / result.fundamental, 1e-15))


def label(vdd):
    return f"vdd_{vdd:.1f}".replace(".", "p")


def sweep_supply(corner, vdd, folder):
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist, environment = direct.setup(ROOT, corner, folder, CELLS, vdd=vdd)
    parameters, figures = blockruns.fit(folder, header, netlist, vdd, environment)
    rows = []
    with tempfile.TemporaryDirectory(prefix="fromb_sweep_") as build:
        executable = model.build(parameters, build)
        gain = model.tone_gain(executable)
        for amplitude in AMPLITUDES:
            result, input_vpp = model.tone_at_output(executable, amplitude, gain=gain)
            rows.append({"vdd_v": vdd, "target_vpp": amplitude, "input_vpp": input_vpp,
                         "output_vpp": 2 * result.fundamental, "thd_dbc": result.thd_dbc,
                         "hd2_dbc": harmonic_dbc(result, 2), "hd3_dbc": harmonic_dbc(result, 3),
                         "hd5_dbc": harmonic_dbc(result, 5)})
    return rows, {name: figures[name] for name in FIGURES}


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" for key, value in row.items()})


def plot(path, rows, corner):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    for vdd in sorted({row["vdd_v"] for row in rows}):
        points = [row for row in rows if row["vdd_v"] == vdd]
        axes.plot([row["target_vpp"] for row in points], [max(row["thd_dbc"], -140) for row in points],
                  marker="o", markersize=3, label=f"{vdd:.1f} V")
    axes.axhline(-55, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("differential output, Vpp")
    axes.set_ylabel("THD at 25 kHz, dBc")
    axes.set_title(f"Model THD against amplitude, {corner} corner, fit at each supply")
    axes.grid(True, linewidth=0.3)
    axes.legend(title="vdd", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("CORNER", "typ"))
    parser.add_argument("--out", default=None, help="folder for the table and plot (build/sweep/CORNER)")
    arguments = parser.parse_args()
    out = Path(arguments.out) if arguments.out else ROOT / "build/sweep" / arguments.corner
    out.mkdir(parents=True, exist_ok=True)

    rows, fits = [], []
    # block runs at each supply with the corner's process and temperature
    for vdd in SUPPLIES:
        supply_rows, figures = sweep_supply(arguments.corner, float(vdd), out / label(vdd))
        rows += supply_rows
        fits.append({"vdd_v": float(vdd), **figures})
        at_2vpp = next(row for row in supply_rows if row["target_vpp"] == 2.0)
        print(f"vdd {vdd:.1f} V: swing {figures['ota_swing_v']:.3f} V a side, "
              f"THD at 2 Vpp {at_2vpp['thd_dbc']:.1f} dBc", flush=True)

    write_csv(out / "thd.csv", rows)
    write_csv(out / "fit.csv", fits)
    plot(out / "thd.png", rows, arguments.corner)
    print(f"wrote {out / 'thd.csv'}, {out / 'fit.csv'} and {out / 'thd.png'}")
    print("the model leaves out the switches' resistance and charge injection, slewing, the OTA's "
          "transconductance nonlinearity and the common-mode loop's settling within a phase; its THD at 1 Vpp "
          "lies some 3.7 dB below the transistors' at fast (row thd_model_gap, 3 dB, open)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (direct.SetupError, blockruns.RunError, modelfit.FitError, model.ModelError, cvfit.CvError,
            rawfile.RawFileError, spectrum.SpectrumError, OSError, KeyError, ValueError) as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
