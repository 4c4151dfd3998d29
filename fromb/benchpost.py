"""Figures of the transient benches, from the raw file that each deck writes.

Run as ``python3 -m fromb.benchpost BENCH`` after the deck, in the project's root, with
SIGNOFF_DIR naming the run folder (the current folder when it is unset).
"""

import argparse
import math
import os
import sys

import numpy as np

from fromb import rawfile, spectrum, stepresponse

CLOCK_PERIOD = 500e-9
# the output holds in p1, which ends with the falling clk edge at 250 ns
SAMPLE_OFFSET = 248e-9


def output_samples(path, start, count):
    plot = rawfile.read_plot(path, "tran")
    time = plot["time"]
    differential = plot["v(outp)"] - plot["v(outn)"]
    return spectrum.sample_each_period(time, differential, start, CLOCK_PERIOD, count, SAMPLE_OFFSET)


def f3db(folder, step_time=15e-6, settle=5e-6, step_height=0.1):
    before = int(round(settle / CLOCK_PERIOD))
    first = step_time - before * CLOCK_PERIOD
    after = 60
    samples = output_samples(os.path.join(folder, "f3db.raw"), first, before + after)

    # the sample at step_time + 248 ns is the first that sees the step
    result = stepresponse.analyse(samples, before, step_height)
    return {"f3db_khz": result.f3db_hz / 1e3, "gain_db": result.gain_db}


def thd(folder, start=40e-6, periods=2, tone=25e3):
    count = int(round(periods / tone / CLOCK_PERIOD))
    samples = output_samples(os.path.join(folder, "thd.raw"), start, count)
    result = spectrum.distortion(samples, periods)
    return {"thd_dbc": result.thd_dbc,
            "fundamental_vpp": 2 * result.fundamental,
            "hd2_dbc": result.harmonic_dbc(2),
            "hd3_dbc": result.harmonic_dbc(3)}


def psr(folder, start=30e-6, periods=3, ripple=30e3, amplitude=0.05):
    count = int(round(periods / ripple / CLOCK_PERIOD))
    samples = output_samples(os.path.join(folder, "psr.raw"), start, count)
    output = spectrum.bin_amplitude(samples, periods)
    if not output > 0:
        raise ValueError("no ripple at the output bin")
    return {"psr_db": 20 * math.log10(amplitude / output), "ripple_out_uv": output * 1e6}


def offset(folder, start=12.5e-6, count=16):
    """Magnitude of the mean differential output over the last samples, in mV."""
    samples = output_samples(os.path.join(folder, "offset.raw"), start, count)
    drift = np.ptp(samples)
    return {"offset_mv": abs(samples.mean()) * 1e3, "offset_drift_mv": drift * 1e3}


BENCHES = {"f3db": f3db, "thd": thd, "psr": psr, "offset": offset}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    figures = BENCHES[args.bench](args.folder)
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
