#!/usr/bin/env python3
"""Model bench: fit the real-number model from block runs, then compare its -3 dB frequency with the transistors'.

Run by signoff as the command bench model, at the corner that signoff gives.
"""

import math
import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from fromb import (blockruns, cvfit, model, modelfit, phasedeck, rawfile, spectrum,  # noqa: E402
                   stepresponse)

THD_OUTPUT_VPP = 2.0


def main():
    header, netlist, folder = phasedeck.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    # the transistors' step response is the longest run and needs nothing of the fit, so it runs
    # beside the block runs and the model (one more ngspice process, still one thread)
    with ThreadPoolExecutor(max_workers=1) as pool:
        transistor_run = pool.submit(blockruns.run_f3db, folder, header, netlist)
        figures = model_figures(folder, header, netlist, vdd)
        transistors = transistor_run.result()
    figures["transistor_f3db_khz"] = transistors["f3db_khz"]
    figures["transistor_gain_db"] = transistors["gain_db"]
    figures["f3db_error_pct"] = abs(figures["model_f3db_khz"] - transistors["f3db_khz"]) / transistors["f3db_khz"] * 100

    for name, value in figures.items():
        if not math.isfinite(value):
            raise modelfit.FitError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


def model_figures(folder, header, netlist, vdd):
    """The block runs, their fit and the model built from it, with the model's figures."""
    parameters, figures = blockruns.fit(folder, header, netlist, vdd)

    with tempfile.TemporaryDirectory(prefix="fromb_model_") as build:
        executable = model.build(parameters, build)
        steps = {code: os.path.join(folder, f"model_step_code{code:02b}.txt") for code in range(4)}
        model_f3db, model_gain = model.step_f3db(executable, record=steps[0])
        codes = {code: model.step_f3db(executable, code=code, record=steps[code])[0] for code in (1, 2, 3)}
        distortion, input_vpp = model.tone_at_output(executable, THD_OUTPUT_VPP)
    figures["model_f3db_khz"] = model_f3db / 1e3
    figures["model_gain_db"] = model_gain
    for code, f3db in codes.items():
        figures[f"model_f3db_code{code:02b}_khz"] = f3db / 1e3
    print(f"thd_2vpp at this corner's own {vdd:g} V supply")
    figures["thd_2vpp_dbc"] = distortion.thd_dbc
    figures["hd3_2vpp_dbc"] = distortion.harmonic_dbc(3)
    figures["thd_2vpp_output_vpp"] = 2 * distortion.fundamental
    figures["thd_2vpp_input_vpp"] = input_vpp
    return figures


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (phasedeck.DeckError, blockruns.RunError, modelfit.FitError, model.ModelError, cvfit.CvError,
            rawfile.RawFileError, spectrum.SpectrumError, stepresponse.StepResponseError, OSError,
            KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
