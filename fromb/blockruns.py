"""Block decks of the model's fit and the transistors' f3db deck, run through a header and a netlist."""

import os
import re
import subprocess

import numpy as np

from fromb import benchpost, modelfit, rawfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CV_CELL = "fromb_capunit"
CV_STEP = 0.01
CV_FREQUENCY = 100e3

ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|is not a valid|^undefined parameter|unable to open|"
                   r"could not find|unknown model|can't find|failed!", re.I | re.M)


class RunError(RuntimeError):
    pass


def inline_includes(text, root=ROOT):
    """The deck with each .include of a project file replaced by that file's text, recursively."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = words[1].strip("'\"")
            if not os.path.isabs(path):
                full = os.path.join(root, path)
                if not os.path.isfile(full):
                    raise RunError(f"{path} is not a project file")
                lines.append(f"* {path}")
                lines.append(inline_includes(open(full).read(), root))
                continue
        lines.append(line)
    return "\n".join(lines)


def compose(deck_path, header, netlist, root=ROOT):
    """A deck of the project with the header and netlist included after its title line."""
    text = open(os.path.join(root, deck_path)).read()
    title, _, body = text.partition("\n")
    includes = [f'.include "{os.path.abspath(path)}"' for path in (header, netlist)]
    return "\n".join([title] + includes + [inline_includes(body, root)]) + "\n"


def ngspice(folder, name, text, environment=None):
    """Run the deck name.sp in folder; its log text. Any error line, or a failed measure, fails the run."""
    folder = os.path.abspath(folder)
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    with open(log, "w") as handle:
        handle.write(done.stdout)
    problems = [match.group(0).strip() for match in ERROR.finditer(done.stdout)]
    if done.returncode != 0 or problems:
        raise RunError(f"ngspice failed on {name}.sp (exit {done.returncode}): "
                       f"{'; '.join(problems[:3]) or 'no message'}; see {log}")
    return done.stdout


def run_ota(folder, header, netlist, environment=None):
    text = ngspice(folder, "ota_fit", compose("benches/ota_fit.sp", header, netlist), environment)
    return modelfit.read_ota_log(text)


def cv_deck(header, netlist, bias, plate, low, high):
    """Unit capacitor swept from low to high with its plate at plate, and one more at bias for its bottom plate."""
    voltages = np.round(np.linspace(low, high, int(round((high - low) / CV_STEP)) + 1), 6)
    lines = [f"* {CV_CELL} C-V from {low:.3f} to {high:.3f} V with the plate at {plate:.3f} V, and its bottom plate",
             f'.include "{os.path.abspath(header)}"', f'.include "{os.path.abspath(netlist)}"']
    for index, voltage in enumerate(voltages):
        lines += [f"xcap{index} gate{index} plate{index} 0 {CV_CELL}",
                  f"vgate{index} gate{index} 0 dc {plate + voltage:.4f} ac 1",
                  f"vplate{index} plate{index} 0 dc {plate:.4f}"]

    # bottom plate driven, substrate current read
    lines += [f"xbottom gate_b plate_b substrate_b {CV_CELL}",
              f"vgate_b gate_b 0 dc {plate + bias:.4f}",
              f"vplate_b plate_b 0 dc {plate:.4f} ac 1",
              "vsubstrate_b substrate_b 0 dc 0"]
    lines.append(".control")
    names = [f"i(vplate{index})" for index in range(len(voltages))] + ["i(vsubstrate_b)"]
    for start in range(0, len(names), 20):
        lines.append("save " + " ".join(names[start:start + 20]))
    lines += [f"ac lin 1 {CV_FREQUENCY:g} {CV_FREQUENCY:g}", "write cv_model.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n", voltages


def run_cv(folder, header, netlist, vdd, environment=None):
    """C-V fit of the unit capacitor over the window that vdd gives, and its bottom-plate share."""
    bias, plate = modelfit.capacitor_bias(vdd)
    low, high = modelfit.capacitor_window(vdd)
    text, voltages = cv_deck(header, netlist, bias, plate, low, high)
    path = os.path.join(folder, "cv_model.raw")
    if os.path.exists(path):
        os.remove(path)
    ngspice(folder, "cv_model", text, environment)
    plot = rawfile.read_plot(path, "ac")
    if plot.points != 1:
        raise RunError(f"{path}: expected one AC point, found {plot.points}")
    omega = 2 * np.pi * CV_FREQUENCY
    curve = np.array([plot[f"i(vplate{index})"][0].imag / omega for index in range(len(voltages))])
    bottom = abs(plot["i(vsubstrate_b)"][0].imag) / omega
    return modelfit.capacitor(voltages, curve, bias, bottom, low, high)


def run_f3db(folder, header, netlist, environment=None):
    """The f3db bench on transistors, read as its own post step reads it."""
    path = os.path.join(folder, "f3db.raw")
    if os.path.exists(path):
        os.remove(path)
    ngspice(folder, "f3db", compose("benches/f3db.sp", header, netlist), environment)
    return benchpost.f3db(folder)


def fit(folder, header, netlist, vdd, environment=None):
    """Block runs and the parameters they give, with the figures to print."""
    ota = run_ota(folder, header, netlist, environment)
    profile = modelfit.gain_profile(ota.levels, ota.gains_db, ota.gain_db)
    common_law = modelfit.common_mode_law(ota.staircase_levels, ota.staircase_common)
    cv, bottom_share = run_cv(folder, header, netlist, vdd, environment)
    parameters = modelfit.parameters(ota, profile, cv, bottom_share, vdd, common_law)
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
        "cmfb_slope_v": common_law.slope,
        "cmfb_overdrive_v": common_law.overdrive,
        "cmfb_fit_rms_mv": common_law.rms_error * 1e3,
        "cm_shift_1vpp_mv": float(common_law.shift(0.25)) * 1e3,
        "cv_bias_v": cv.bias,
        "cv_c0_ff": cv.c0 * 1e15,
        "cv_threshold_v": cv.threshold,
        "cv_slope_v": cv.slope,
        "cv_linear_per_v": cv.linear,
        "cv_fit_rms_ppm": cv.rms_error * 1e6,
        "cv_low_v": cv.low,
        "cv_high_v": cv.high,
        "cv_a1": cv.a1,
        "cv_a2": cv.a2,
        "cv_bottom_share": bottom_share,
    }
    for name, beta in modelfit.feedback_factors(parameters).items():
        figures[name] = beta
        figures[name.replace("beta", "settle_error_ppm")] = modelfit.settling_error(beta, parameters) * 1e6
    return parameters, figures
