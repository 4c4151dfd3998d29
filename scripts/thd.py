#!/usr/bin/env python3
"""THD bench: the thd deck on transistors, and beside it the model fitted at the same corner and output level.

Run by signoff as the command bench thd, at the corner and amp that signoff gives.
"""

import math
import os
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from fromb import benchpost, blockruns, model, modelfit, phasedeck, rawfile, spectrum  # noqa: E402

ROOT = blockruns.ROOT
DECK = "benches/thd.sp"
MEASURES = ("v1p_max", "v1p_min", "outp_max", "outp_min")
AMPLITUDE = re.compile(rf"^\.param amp=({modelfit.NUMBER})[ \t]*$", re.M)
TONE = 25e3


class BenchError(RuntimeError):
    pass


def deck_text(header, netlist, amp=None):
    """The thd deck through the header and netlist, with its amp set when given, and the amp it runs at."""
    text = blockruns.compose(DECK, header, netlist, root=ROOT)
    found = AMPLITUDE.findall(text)
    if len(found) != 1:
        raise BenchError(f"{DECK} sets amp {len(found)} times, not once")
    if amp is None:
        return text, float(found[0])
    if not amp > 0:
        raise BenchError(f"amp {amp} is not a positive level")
    return AMPLITUDE.sub(f".param amp={amp:.9g}", text), amp


def deck_measures(log):
    """The extremes of V1 and of the output that the deck measures, each printed exactly once."""
    figures = {}
    for name in MEASURES:
        found = re.findall(rf"^{name}\s*=\s*({modelfit.NUMBER})(?:\s|$)", log, re.M)
        if len(found) != 1:
            raise BenchError(f"the deck's log holds {len(found)} values of {name}, not one")
        figures[name] = float(found[0])
    return figures


def common_mode_ripple(folder, start=benchpost.THD_START, tone=TONE):
    """Peak output common mode at twice the tone, over the coherent record that thd_dbc reads."""
    count = int(round(1 / tone / benchpost.CLOCK_PERIOD))
    plot = rawfile.read_plot(os.path.join(folder, "thd.raw"), "tran")
    instants = benchpost.sampling_instants(plot["time"], plot[benchpost.SAMPLING_LINE], start, count)
    common = 0.5 * (spectrum.sample_at(plot["time"], plot["v(outp)"], instants)
                    + spectrum.sample_at(plot["time"], plot["v(outn)"], instants))
    return float(spectrum.amplitudes(common)[2])


def law_ripple(law, output_vpp, points=64):
    """Peak common mode at twice the tone that the fitted law gives for a sine of output_vpp."""
    level = output_vpp / 4 * np.cos(2 * np.pi * np.arange(points) / points)
    return float(spectrum.amplitudes(law.shift(level))[2])


def run_transistors(folder, text):
    """The deck on transistors, read as its post step read it; any error in its log fails the run."""
    path = os.path.join(folder, "thd.raw")
    if os.path.exists(path):
        os.remove(path)
    log = blockruns.ngspice(folder, "thd", text)
    figures = deck_measures(log)
    figures.update(benchpost.thd(folder))
    figures["cm_ripple_mv"] = common_mode_ripple(folder) * 1e3
    return figures


def fit_model(folder, header, netlist, vdd, build):
    """Block runs at the corner, their fit, and the model built from it."""
    parameters, figures = blockruns.fit(folder, header, netlist, vdd)
    return model.build(parameters, build), figures


def comparison(transistors, distortion, input_vpp):
    """Model figures beside the transistors' at the same output level, and the magnitude of the gap."""
    figures = {"model_thd_dbc": distortion.thd_dbc,
               "model_hd3_dbc": distortion.harmonic_dbc(3),
               "model_output_vpp": 2 * distortion.fundamental,
               "model_input_vpp": input_vpp}
    for name, value in list(figures.items()) + [("thd_dbc", transistors["thd_dbc"])]:
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    figures["thd_model_gap_db"] = abs(distortion.thd_dbc - transistors["thd_dbc"])
    return figures


def main():
    header, netlist, folder = phasedeck.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    told = os.environ.get("SIGNOFF_AMP")
    text, amp = deck_text(header, netlist, float(told) if told else None)

    # the deck is the long run and needs nothing of the fit, so it runs in a second ngspice process
    # beside the block runs and the model build
    with tempfile.TemporaryDirectory(prefix="fromb_thd_") as build:
        with ThreadPoolExecutor(max_workers=1) as pool:
            transistor_run = pool.submit(run_transistors, folder, text)
            executable, fit = fit_model(folder, header, netlist, vdd, build)
            transistors = transistor_run.result()
        distortion, input_vpp = model.tone_at_output(executable, transistors["fundamental_vpp"])
    figures = dict(transistors)
    figures.update(comparison(transistors, distortion, input_vpp))
    law = modelfit.CommonModeLaw(fit["cmfb_slope_v"], fit["cmfb_overdrive_v"], 0.0, 0)
    figures["model_cm_ripple_mv"] = law_ripple(law, figures["model_output_vpp"]) * 1e3
    for name in ("cmfb_slope_v", "cmfb_overdrive_v", "cmfb_fit_rms_mv", "cv_threshold_v", "cv_slope_v",
                 "cv_fit_rms_ppm", "ota_gain_db", "ota_swing_v", "vocm_v"):
        figures[f"fit_{name}"] = fit[name]
    if abs(amp - 1.0) < 1e-9:
        figures["model_thd_1vpp_dbc"] = figures.pop("model_thd_dbc")

    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    model_thd = figures.get("model_thd_1vpp_dbc", figures.get("model_thd_dbc"))
    print(f"THD {figures['thd_dbc']:.1f} dBc (HD2 {figures['hd2_dbc']:.1f}, HD3 {figures['hd3_dbc']:.1f}) at "
          f"{figures['fundamental_vpp']:.3f} Vpp differential out, read from the held sample; "
          f"{figures['thd_spread_db']:.2f} dB spread over the 40 ns before it; model {model_thd:.1f} dBc")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, phasedeck.DeckError, blockruns.RunError, modelfit.FitError, model.ModelError,
            rawfile.RawFileError, spectrum.SpectrumError, OSError, KeyError, ValueError) as error:
        print(f"thd: {error}", file=sys.stderr)
        sys.exit(1)
