"""Build and drive the real-number model of the filter in Verilator."""

import dataclasses
import math
import os
import shutil
import subprocess

import numpy as np

from fromb import benchpost, spectrum, stepresponse

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "model", "fromb_model.sv")
TESTBENCH = os.path.join(ROOT, "model", "fromb_model_tb.cpp")
CLOCK_PERIOD = benchpost.CLOCK_PERIOD
# the f3db bench's step and record
STEP_TIME = benchpost.STEP_TIME
STEP_HEIGHT = benchpost.STEP_HEIGHT
STEP_BEFORE = int(round(benchpost.STEP_SETTLE / CLOCK_PERIOD))
STEP_AFTER = benchpost.STEP_AFTER
TONE = 25e3
TONE_START = 100e-6
TONE_PERIODS = 4


class ModelError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Parameters of fromb_model, named as in the SystemVerilog."""
    VDD: float = 3.3
    INPUT_COMMON: float = 2.2
    VCMO_SHARE: float = 2.0 / 3.0
    VCMI_SHARE: float = 0.152
    UNIT_CAP: float = 86.2e-15
    CV_BIAS: float = 1.70
    CV_THRESHOLD: float = 0.608
    CV_SLOPE: float = 0.0524
    CV_LINEAR: float = 0.0037
    BOTTOM_SHARE: float = 0.23
    OTA_GAIN_DB: float = 77.0
    OTA_DROOP_DB: float = 21.0
    OTA_GBW: float = 18.0e6
    CMFB_SLOPE: float = 0.040
    CMFB_OVERDRIVE: float = 0.734
    OTA_INPUT_CAP: float = 0.6e-12
    SWING_LOW: float = 1.67
    SWING_HIGH: float = 2.73
    SETTLE_TIME: float = 235.0e-9
    INTEGRATING1: int = 39
    INPUT1: int = 7
    FEEDBACK1: int = 7
    INTEGRATING2: int = 16
    INPUT2: int = 7
    FEEDBACK2: int = 7
    BANK1: int = 31
    BANK2: int = 15

    def overrides(self):
        """Verilator -G options, every value written out so that a default can't hide a fit."""
        options = []
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.type is int:
                options.append(f"-G{field.name}={int(value)}")
            else:
                if not math.isfinite(value):
                    raise ModelError(f"parameter {field.name} is {value}")
                options.append(f"-G{field.name}={value:.12e}")
        return options


def build(parameters, folder, verilator="verilator"):
    """Compile the model and its testbench into folder; the path of the executable."""
    tool = shutil.which(verilator)
    if tool is None:
        raise ModelError(f"{verilator} is not on the PATH")
    command = [tool, "--cc", "--exe", "--build", "-j", "1", "--top-module", "fromb_model",
               "-Wno-fatal", "-Wno-lint", "-Wno-style", "--Mdir", os.path.join(folder, "obj_dir"),
               "-CFLAGS", "-O1", "-o", "fromb_model_tb"] + parameters.overrides() + [SOURCE, TESTBENCH]
    log = os.path.join(folder, "verilator.log")
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    executable = os.path.join(folder, "obj_dir", "fromb_model_tb")
    if done.returncode != 0 or not os.path.isfile(executable):
        raise ModelError(f"verilator failed (exit {done.returncode}); see {log}")
    return executable


def run(executable, **stimulus):
    """Samples (time, voutp, voutn) of one run, each taken as clk falls."""
    arguments = [executable] + [f"{key}={value}" for key, value in stimulus.items()]
    done = subprocess.run(arguments, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if done.returncode != 0:
        said = " ".join((done.stderr.strip() + " " + done.stdout.strip()[-400:]).split())
        raise ModelError(f"model run failed (exit {done.returncode}): {said[:600]}")
    return parse_samples(done.stdout, int(stimulus.get("count", 70)))


def parse_samples(text, count):
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if len(words) != 3:
            raise ModelError(f"model output line {number} is not 'time voutp voutn': {line[:80]!r}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ModelError(f"model output line {number} holds no numbers: {line[:80]!r}") from None
    if len(rows) != count:
        raise ModelError(f"model printed {len(rows)} samples, not {count}")
    samples = np.array(rows)
    if not np.all(np.isfinite(samples)):
        raise ModelError("model output holds nan or inf")
    return samples


def step_samples(executable, code=0):
    """Differential output of the f3db bench's step, one sample a clk period."""
    first = STEP_TIME - STEP_BEFORE * CLOCK_PERIOD + CLOCK_PERIOD / 2
    samples = run(executable, wave="step", amplitude=STEP_HEIGHT, step_time=STEP_TIME, first=first,
                  count=STEP_BEFORE + STEP_AFTER * (code + 1), code=code)
    return samples[:, 1] - samples[:, 2]


def step_f3db(executable, code=0, record=None):
    """-3 dB frequency and gain of the model from the f3db bench's step and sampling.

    With record, the step's samples are also written there, one a line.
    """
    samples = step_samples(executable, code)
    if record is not None:
        np.savetxt(record, samples)
    result = stepresponse.analyse(samples, STEP_BEFORE, STEP_HEIGHT)
    return result.f3db_hz, result.gain_db


def tone(executable, amplitude, frequency=TONE, periods=TONE_PERIODS, start=TONE_START, code=0):
    """Distortion of a coherent record of the differential output for an input of amplitude Vpp."""
    count = int(round(periods / frequency / CLOCK_PERIOD))
    samples = run(executable, wave="tone", amplitude=amplitude, frequency=frequency,
                  first=start + CLOCK_PERIOD / 2, count=count + 1, code=code)
    differential = samples[:, 1] - samples[:, 2]
    return spectrum.distortion(differential[:-1], periods, wrap=differential[-1])


def tone_gain(executable, frequency=TONE, probe_vpp=0.2, code=0):
    """Gain of the differential output at frequency, from a small probe tone."""
    probe = tone(executable, probe_vpp, frequency, code=code)
    gain = 2 * probe.fundamental / probe_vpp
    if not gain > 0:
        raise ModelError("the probe tone gave no output")
    return gain


def tone_at_output(executable, output_vpp, frequency=TONE, gain=None, code=0):
    """Distortion with the input set so that a linear filter would give output_vpp, and that input in Vpp."""
    if gain is None:
        gain = tone_gain(executable, frequency, code=code)
    result = tone(executable, output_vpp / gain, frequency, code=code)
    return result, output_vpp / gain
