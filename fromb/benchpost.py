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
# The output holds through the end of p1, and the converter's switch kicks it as p1 falls, so
# each sample is read HOLD_LEAD before p1 falls through its middle, some 3 ns before the edge
# starts at the slowest corner. The spread figures repeat a reading up to SPREAD_WINDOW earlier.
SAMPLING_LINE = "v(xdut.p1)"
HOLD_LEAD = 5e-9
SPREAD_WINDOW = 40e-9
SPREAD_STEP = 2e-9
# a tenth of the output ripple that the psr limit of 45 dB allows at 50 mV
DRIFT_LIMIT = 28e-6
# the step of benches/f3db.sp (at tstep, 100 mV differential, run to 33 us), read from
# STEP_SETTLE before it to STEP_AFTER clock periods past it; the model's step is the same
STEP_TIME = 6e-6
STEP_HEIGHT = 0.1
STEP_SETTLE = 5e-6
STEP_AFTER = 50
# records of benches/thd.sp and benches/psr.sp, read from these instants on
THD_START = 25e-6
PSR_START = 15e-6
# power-up record of benches/powerup.sp, and the time after the ramp to which its outputs must be
# shown to stay settled, the limit of the power-up row
POWERUP_STOP = 81e-6
POWERUP_HORIZON = 100e-6
# the filtered vcmo node, and vcms, its buffered copy that both cores and both OTAs' common-mode
# feedback switch against
REFERENCE_LINE = "v(xdut.vcmo)"
BUFFERED_LINE = "v(xdut.vcms)"


def read_output(path):
    plot = rawfile.read_plot(path, "tran")
    return plot["time"], plot["v(outp)"] - plot["v(outn)"], plot[SAMPLING_LINE]


def sampling_instants(time, line, start, count):
    """The instant in each clock period from start at which the held output is read."""
    return spectrum.falling_edges(time, line, start, CLOCK_PERIOD, count) - HOLD_LEAD


def readings(time, values, instants, reading):
    """reading(samples) at the sampling instants, then every SPREAD_STEP up to SPREAD_WINDOW before them."""
    return [reading(spectrum.sample_at(time, values, instants - before))
            for before in np.arange(0.0, SPREAD_WINDOW + SPREAD_STEP / 2, SPREAD_STEP)]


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


def common_mode(plot, instants):
    """Output common mode at the sampling instants against two thirds of vdd and against the vcmo node,
    and vcms against vcmo."""
    common = 0.5 * (spectrum.sample_at(plot["time"], plot["v(outp)"], instants)
                    + spectrum.sample_at(plot["time"], plot["v(outn)"], instants))
    supply = spectrum.sample_at(plot["time"], plot["v(vdd)"], instants)
    reference = spectrum.sample_at(plot["time"], plot[REFERENCE_LINE], instants)
    buffered = spectrum.sample_at(plot["time"], plot[BUFFERED_LINE], instants)
    return {"cm_dc_mv": abs(common.mean() - 2 / 3 * supply.mean()) * 1e3,
            "cm_track_mv": np.abs(common - reference).max() * 1e3,
            "cm_drift_mv": np.ptp(common - reference) * 1e3,
            "vcms_error_mv": np.abs(buffered - reference).max() * 1e3}


def thd(folder, start=THD_START, periods=1, tone=25e3):
    """THD of a coherent record, its spread over the SPREAD_WINDOW before the sampling instant, and the
    output common mode."""
    count = int(round(periods / tone / CLOCK_PERIOD))
    plot = rawfile.read_plot(os.path.join(folder, "thd.raw"), "tran")
    time, line = plot["time"], plot[SAMPLING_LINE]
    instants = sampling_instants(time, line, start, count + 1)

    results = readings(time, plot["v(outp)"] - plot["v(outn)"], instants,
                       lambda samples: spectrum.distortion(samples[:-1], periods, wrap=samples[-1]))
    result = results[0]
    spread = [reading.thd_dbc for reading in results]
    return {"thd_dbc": result.thd_dbc,
            "fundamental_vpp": 2 * result.fundamental,
            "hd2_dbc": result.harmonic_dbc(2),
            "hd3_dbc": result.harmonic_dbc(3),
            "thd_spread_db": max(spread) - min(spread),
            **common_mode(plot, instants)}


def psr(folder, start=PSR_START, periods=1, ripple=30e3, amplitude=0.05):
    """Output ripple by a least-squares sine at the ripple frequency, beside an offset and a drift, its
    spread over the SPREAD_WINDOW before the sampling instant, and the output common mode."""
    count = int(math.ceil(periods / ripple / CLOCK_PERIOD - 1e-9)) + 1
    plot = rawfile.read_plot(os.path.join(folder, "psr.raw"), "tran")
    time, line = plot["time"], plot[SAMPLING_LINE]
    instants = sampling_instants(time, line, start, count)

    fits = readings(time, plot["v(outp)"] - plot["v(outn)"], instants,
                    lambda samples: spectrum.ripple_fit(instants, samples, ripple))
    fit = fits[0]
    if abs(fit.drift) > DRIFT_LIMIT:
        raise ValueError(f"output drifts {fit.drift * 1e6:.1f} uV over the record, over {DRIFT_LIMIT * 1e6:.0f} uV, "
                         f"so it has not settled")
    if not all(reading.amplitude > 0 for reading in fits):
        raise ValueError("no ripple at the output")
    spread = [20 * math.log10(reading.amplitude) for reading in fits]
    return {"psr_db": 20 * math.log10(amplitude / fit.amplitude), "ripple_out_uv": fit.amplitude * 1e6,
            "drift_uv": abs(fit.drift) * 1e6, "fit_residual_uv": fit.residual * 1e6,
            "psr_spread_db": max(spread) - min(spread), **common_mode(plot, instants)}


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


def powerup(folder, ramp_end=1e-6, start=2e-6, stop=POWERUP_STOP, common_band=10e-3, differential_band=2e-3,
            final_count=20, horizon=POWERUP_HORIZON):
    """Time from the ramp's end until the output common mode and differential output stay near final."""
    plot = rawfile.read_plot(os.path.join(folder, "powerup.raw"), "tran")
    time, line = plot["time"], plot[SAMPLING_LINE]
    count = int(round((stop - start) / CLOCK_PERIOD))
    instants = sampling_instants(time, line, start, count)
    return settling(instants, spectrum.sample_at(time, plot["v(outp)"], instants),
                    spectrum.sample_at(time, plot["v(outn)"], instants), ramp_end, common_band,
                    differential_band, final_count, horizon)


def settling(instants, positive, negative, ramp_end, common_band, differential_band, final_count, horizon):
    """Settling of sampled outputs into bands about their final values, the mean of the last final_count.

    The last final_count samples must lie within half of each band, and their straight-line drift,
    carried on to horizon after the ramp's end, must stay within half of each band too. Otherwise
    the outputs are still moving and the run is void, because a slow tail would read as settled
    against a final value that it has not reached.
    """
    common = 0.5 * (np.asarray(positive) + np.asarray(negative))
    differential = np.asarray(positive) - np.asarray(negative)
    if common.size < 2 * final_count:
        raise ValueError(f"{common.size} samples are too few to settle and hold {final_count}")
    ahead = ramp_end + horizon - instants[-1]
    if ahead < 0:
        raise ValueError(f"the record runs past the horizon of {horizon * 1e6:.1f} us after the ramp")
    outside = np.zeros(common.size, dtype=bool)
    for values, band, name in ((common, common_band, "common mode"),
                               (differential, differential_band, "differential output")):
        tail = values[-final_count:]
        final = tail.mean()
        if np.ptp(tail) > band / 2:
            raise ValueError(f"{name} still moves {np.ptp(tail) * 1e3:.2f} mV over the last {final_count} samples")
        slope = np.polyfit(instants[-final_count:] - instants[-1], tail, 1)[0]
        if abs(slope) * ahead > band / 2:
            raise ValueError(f"{name} drifts {slope * 1e-3:.3g} mV/us at the end of the record, "
                             f"{abs(slope) * ahead * 1e3:.2f} mV more by {horizon * 1e6:.0f} us after the ramp")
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
