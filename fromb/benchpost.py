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
# the converter's sampling switch opens as p1 falls, and the output holds through p1
SAMPLING_LINE = "v(xdut.p1)"
SPREAD_WINDOW = 40e-9
SPREAD_STEP = 2e-9
# a tenth of the output ripple that the psr limit of 45 dB allows at 50 mV
DRIFT_LIMIT = 28e-6
# the step of benches/f3db.sp (at tstep, 100 mV differential, run to 42 us), read from
# STEP_SETTLE before it to STEP_AFTER clock periods past it; the model's step is the same
STEP_TIME = 15e-6
STEP_HEIGHT = 0.1
STEP_SETTLE = 5e-6
STEP_AFTER = 50


def read_output(path):
    plot = rawfile.read_plot(path, "tran")
    return plot["time"], plot["v(outp)"] - plot["v(outn)"], plot[SAMPLING_LINE]


def sampling_instants(time, line, start, count):
    """The instant in each clock period from start at which the converter samples the output."""
    return spectrum.falling_edges(time, line, start, CLOCK_PERIOD, count)


def output_samples(path, start, count, before=0.0):
    """The differential output before seconds ahead of each sampling instant."""
    time, differential, line = read_output(path)
    instants = sampling_instants(time, line, start, count) - before
    return spectrum.sample_at(time, differential, instants)


def step_samples(path, step_time=STEP_TIME, settle=STEP_SETTLE, after=STEP_AFTER):
    """The step record's samples from settle before the step to after periods past it, and the count before it."""
    before = int(round(settle / CLOCK_PERIOD))
    return output_samples(path, step_time - before * CLOCK_PERIOD, before + after), before


def f3db(folder, step_time=STEP_TIME, settle=STEP_SETTLE, step_height=STEP_HEIGHT):
    samples, before = step_samples(os.path.join(folder, "f3db.raw"), step_time, settle)

    # the period that starts with the step holds the first sample that sees it
    result = stepresponse.analyse(samples, before, step_height)
    return {"f3db_khz": result.f3db_hz / 1e3, "gain_db": result.gain_db}


def thd(folder, start=30e-6, periods=1, tone=25e3):
    """THD of a coherent record, and its spread over the last SPREAD_WINDOW before the sampling instant."""
    count = int(round(periods / tone / CLOCK_PERIOD))
    time, differential, line = read_output(os.path.join(folder, "thd.raw"))
    instants = sampling_instants(time, line, start, count + 1)

    readings = []
    for before in np.arange(0.0, SPREAD_WINDOW + SPREAD_STEP / 2, SPREAD_STEP):
        samples = spectrum.sample_at(time, differential, instants - before)
        readings.append(spectrum.distortion(samples[:-1], periods, wrap=samples[-1]))
    result = readings[0]
    spread = [reading.thd_dbc for reading in readings]
    return {"thd_dbc": result.thd_dbc,
            "fundamental_vpp": 2 * result.fundamental,
            "hd2_dbc": result.harmonic_dbc(2),
            "hd3_dbc": result.harmonic_dbc(3),
            "thd_spread_db": max(spread) - min(spread)}


def psr(folder, start=25e-6, periods=1, ripple=30e3, amplitude=0.05):
    """Output ripple by a least-squares sine at the ripple frequency, beside an offset and a drift."""
    count = int(math.ceil(periods / ripple / CLOCK_PERIOD - 1e-9)) + 1
    time, differential, line = read_output(os.path.join(folder, "psr.raw"))
    instants = sampling_instants(time, line, start, count)
    fit = spectrum.ripple_fit(instants, spectrum.sample_at(time, differential, instants), ripple)
    if abs(fit.drift) > DRIFT_LIMIT:
        raise ValueError(f"output drifts {fit.drift * 1e6:.1f} uV over the record, over {DRIFT_LIMIT * 1e6:.0f} uV, "
                         f"so it has not settled")
    if not fit.amplitude > 0:
        raise ValueError("no ripple at the output")
    return {"psr_db": 20 * math.log10(amplitude / fit.amplitude), "ripple_out_uv": fit.amplitude * 1e6,
            "drift_uv": abs(fit.drift) * 1e6, "fit_residual_uv": fit.residual * 1e6}


def codeswitch(folder, start=75e-6, tone=25e3, amplitude=0.5):
    """Gain at the tone from one coherent period of the output, against the source's amplitude."""
    count = int(round(1 / tone / CLOCK_PERIOD))
    samples = output_samples(os.path.join(folder, "codeswitch.raw"), start, count + 1)
    result = spectrum.distortion(samples[:-1], 1, wrap=samples[-1])
    return {"gain_25k_db": 20 * math.log10(result.fundamental / amplitude),
            "thd_code11_dbc": result.thd_dbc}


def offset(folder, start=8e-6, count=8):
    """Magnitude of the mean differential output over the last samples, in mV."""
    samples = output_samples(os.path.join(folder, "offset.raw"), start, count)
    drift = np.ptp(samples)
    return {"offset_mv": abs(samples.mean()) * 1e3, "offset_drift_mv": drift * 1e3}


def powerup(folder, ramp_end=1e-6, start=2e-6, stop=50e-6, common_band=10e-3, differential_band=2e-3,
            final_count=20):
    """Time from the ramp's end until the output common mode and differential output stay near final."""
    plot = rawfile.read_plot(os.path.join(folder, "powerup.raw"), "tran")
    time, line = plot["time"], plot[SAMPLING_LINE]
    count = int(round((stop - start) / CLOCK_PERIOD))
    instants = sampling_instants(time, line, start, count)
    return settling(instants, spectrum.sample_at(time, plot["v(outp)"], instants),
                    spectrum.sample_at(time, plot["v(outn)"], instants), ramp_end, common_band,
                    differential_band, final_count)


def settling(instants, positive, negative, ramp_end, common_band, differential_band, final_count):
    """Settling of sampled outputs into bands about their final values, the mean of the last final_count.

    The last final_count samples must lie within half of each band, or the outputs are
    still moving and the run is void.
    """
    common = 0.5 * (np.asarray(positive) + np.asarray(negative))
    differential = np.asarray(positive) - np.asarray(negative)
    if common.size < 2 * final_count:
        raise ValueError(f"{common.size} samples are too few to settle and hold {final_count}")
    outside = np.zeros(common.size, dtype=bool)
    for values, band, name in ((common, common_band, "common mode"),
                               (differential, differential_band, "differential output")):
        final = values[-final_count:].mean()
        if np.ptp(values[-final_count:]) > band / 2:
            raise ValueError(f"{name} still moves {np.ptp(values[-final_count:]) * 1e3:.2f} mV over the last "
                             f"{final_count} samples")
        outside |= np.abs(values - final) > band
    last = np.nonzero(outside)[0]
    settled = instants[last[-1] + 1] if last.size else instants[0]
    return {"powerup_us": max(settled - ramp_end, 0.0) * 1e6,
            "final_common_v": common[-final_count:].mean(),
            "final_differential_mv": abs(differential[-final_count:].mean()) * 1e3}


BENCHES = {"f3db": f3db, "thd": thd, "psr": psr, "offset": offset, "powerup": powerup}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--periods", type=int, help="tone or ripple periods in the record (thd and psr)")
    args = parser.parse_args(argv)

    options = {}
    if args.periods is not None:
        if args.bench not in ("thd", "psr"):
            parser.error("--periods is for thd and psr")
        options["periods"] = args.periods
    figures = BENCHES[args.bench](args.folder, **options)
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
