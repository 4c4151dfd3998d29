#!/usr/bin/env python3
"""Model bench: fit the real-number model from block runs, then compare its -3 dB frequency with the transistors'.

Run by signoff as the command bench model, at the corner that signoff gives.
"""

import math
import os
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from fromb import (blockruns, cvfit, model, modelfit, phasedeck, rawfile, spectrum,  # noqa: E402
                   stepresponse)

THD_OUTPUT_VPP = 2.0


def fit(folder, header, netlist, vdd, environment=None):
    """Block runs and the parameters they give, with the figures to print."""
    ota = blockruns.ota(folder, header, netlist, environment)
    profile = modelfit.gain_profile(ota.levels, ota.gains_db, ota.gain_db)
    cv, bottom_share = blockruns.cv(folder, header, netlist, vdd, environment)
    parameters = modelfit.parameters(ota, profile, cv, bottom_share, vdd)
    figures = {
        "ota_gain_db": profile.gain_db,
        "ota_droop_db_per_v2": profile.droop_db,
        "ota_droop_rms_db": profile.rms_error_db,
        "ota_gbw_mhz": ota.gbw_hz / 1e6,
        "ota_beta_bench": ota.beta,
        "ota_input_pf": parameters.OTA_INPUT_CAP * 1e12,
        "ota_swing_v": profile.swing,
        "swing_low_v": parameters.SWING_LOW,
        "swing_high_v": parameters.SWING_HIGH,
        "vocm_v": ota.vocm,
        "cv_bias_v": cv.bias,
        "cv_c0_ff": cv.c0 * 1e15,
        "cv_a1": cv.a1,
        "cv_a2": cv.a2,
        "cv_bottom_share": bottom_share,
    }
    for name, beta in modelfit.feedback_factors(parameters).items():
        figures[name] = beta
        figures[name.replace("beta", "settle_error_ppm")] = modelfit.settling_error(beta, parameters) * 1e6
    return parameters, figures


def main():
    header, netlist, folder = phasedeck.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    parameters, figures = fit(folder, header, netlist, vdd)

    with tempfile.TemporaryDirectory(prefix="fromb_model_") as build:
        executable = model.build(parameters, build)
        model_f3db, model_gain = model.step_f3db(executable)
        distortion, input_vpp = model.tone_at_output(executable, THD_OUTPUT_VPP)
    figures["model_f3db_khz"] = model_f3db / 1e3
    figures["model_gain_db"] = model_gain
    print(f"thd_2vpp at this corner's own {vdd:g} V supply")
    figures["thd_2vpp_dbc"] = distortion.thd_dbc
    figures["hd3_2vpp_dbc"] = distortion.harmonic_dbc(3)
    figures["thd_2vpp_output_vpp"] = 2 * distortion.fundamental
    figures["thd_2vpp_input_vpp"] = input_vpp

    transistors = blockruns.f3db(folder, header, netlist)
    figures["transistor_f3db_khz"] = transistors["f3db_khz"]
    figures["transistor_gain_db"] = transistors["gain_db"]
    figures["f3db_error_pct"] = abs(model_f3db / 1e3 - transistors["f3db_khz"]) / transistors["f3db_khz"] * 100

    for name, value in figures.items():
        if not math.isfinite(value):
            raise modelfit.FitError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (phasedeck.DeckError, blockruns.RunError, modelfit.FitError, model.ModelError, cvfit.CvError,
            rawfile.RawFileError, spectrum.SpectrumError, stepresponse.StepResponseError, OSError,
            KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
