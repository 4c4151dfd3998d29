from concurrent.futures import ThreadPoolExecutor
import dataclasses
import math

import numpy as np
import pytest

from fromb import design, model
from fromb.model import ModelError

# linear capacitors, an OTA of near-infinite gain and bandwidth, no summing-node load and a fixed
# output common mode
IDEAL = model.Parameters(CV_SLOPE=0.0, CV_LINEAR=0.0, BOTTOM_SHARE=0.0, OTA_INPUT_CAP=0.0, OTA_GAIN_DB=200.0,
                         OTA_DROOP_DB=0.0, OTA_GBW=1e12, CMFB_SLOPE=0.0)
# nonlinear capacitors and an output limit of 0.45 V a side; the OTA's own droop and the common
# mode's shift would add to the capacitors' third harmonic, so they are left out
LIMITED = model.Parameters(CV_SLOPE=0.05, CV_THRESHOLD=0.6, CV_LINEAR=0.0, OTA_DROOP_DB=0.0, CMFB_SLOPE=0.0,
                           SWING_LOW=2.2 - 0.45, SWING_HIGH=2.2 + 0.45)
# linear capacitors with the common mode moved by the CMFB law
SHIFTED = dataclasses.replace(IDEAL, CMFB_SLOPE=0.04, CMFB_OVERDRIVE=0.5)
# the same with nonlinear capacitors, whose first-order coefficient mixes the shift into the signal
MIXED = dataclasses.replace(LIMITED, CMFB_SLOPE=0.04, CMFB_OVERDRIVE=0.5)
SWITCH_EDGE = 200


@pytest.fixture(scope="module")
def executables(tmp_path_factory):
    """Every model, each compiled by its own Verilator process, two at a time."""
    variants = {"ideal": IDEAL, "limited": LIMITED, "shifted": SHIFTED, "mixed": MIXED}
    folders = {name: str(tmp_path_factory.mktemp(name)) for name in variants}
    with ThreadPoolExecutor(max_workers=2) as pool:
        builds = {name: pool.submit(model.build, parameters, folders[name]) for name, parameters in variants.items()}
        return {name: build.result() for name, build in builds.items()}


@pytest.fixture(scope="module")
def ideal(executables):
    return executables["ideal"]


@pytest.fixture(scope="module")
def limited(executables):
    return executables["limited"]


@pytest.fixture(scope="module")
def shifted(executables):
    return executables["shifted"]


@pytest.fixture(scope="module")
def mixed(executables):
    return executables["mixed"]


def design_units():
    _, ratios = design.corrected_ratios()
    units, _ = design.round_to_units(ratios)
    return units, design.choose_banks(units)


@pytest.mark.parametrize("code", [0, 1, 2, 3])
def test_ideal_model_gives_the_design_cutoff(ideal, code):
    units, banks = design_units()
    expected, _ = design.f3db(units.at_code(code, banks).ratios())
    f3db, gain_db = model.step_f3db(ideal, code=code)
    assert f3db == pytest.approx(expected, rel=1e-4)
    assert gain_db == pytest.approx(0.0, abs=1e-3)


def switched(executable, code, entry):
    # bank lines change 1 ns before the falling edge of sample SWITCH_EDGE
    first = 10.25e-6
    samples = model.run(executable, wave="step", amplitude=0.1, step_time=15e-6, first=first, count=400,
                        code=code, switch=f"{first + SWITCH_EDGE * 500e-9 - 1e-9:.9e}:{entry}")
    return samples[:, 1] - samples[:, 2]


def test_joining_bank_scales_the_held_output(ideal):
    output = switched(ideal, 0, "1:2")
    assert output[SWITCH_EDGE] == pytest.approx(0.1, rel=1e-6)
    assert output[SWITCH_EDGE + 1] / output[SWITCH_EDGE] == pytest.approx(16 / 31, rel=1e-6)
    assert output[-1] == pytest.approx(0.1, rel=1e-4)


def test_leaving_bank_keeps_a_settled_output(ideal):
    output = switched(ideal, 1, "0:3")
    assert output[SWITCH_EDGE] == pytest.approx(0.1, rel=1e-6)
    assert np.ptp(output[SWITCH_EDGE:]) < 1e-9


def test_bank_joined_and_parked_is_flagged(ideal):
    with pytest.raises(ModelError, match="joined and parked"):
        switched(ideal, 0, "1:1")


def test_differential_path_cancels_even_order(limited):
    result, _ = model.tone_at_output(limited, 0.5)
    assert 20 * np.log10(max(result.harmonics[2], 1e-300) / result.fundamental) < -120


def test_third_order_grows_with_the_square_of_amplitude(limited):
    gain = model.tone_gain(limited)
    small, _ = model.tone_at_output(limited, 0.4, gain=gain)
    large, _ = model.tone_at_output(limited, 0.8, gain=gain)
    assert large.harmonic_dbc(3) - small.harmonic_dbc(3) == pytest.approx(20 * np.log10(4), abs=0.1)
    assert large.harmonic_dbc(3) < -60


def test_output_limit_clips(limited):
    inside, _ = model.tone_at_output(limited, 1.6)
    beyond, _ = model.tone_at_output(limited, 2.0)
    assert inside.thd_dbc < -60
    assert beyond.thd_dbc > -40
    assert 2 * beyond.fundamental < 2.0


def test_common_mode_follows_the_cmfb_law(shifted):
    samples = model.run(shifted, wave="tone", amplitude=1.6, first=100.25e-6, count=80)
    level = (samples[:, 1] - samples[:, 2]) / 2
    common = (samples[:, 1] + samples[:, 2]) / 2
    expected = SHIFTED.VCMO_SHARE * SHIFTED.VDD + 0.02 * np.log(1 - (level / 0.5) ** 2)
    assert np.max(np.abs(level)) > 0.35
    assert common == pytest.approx(expected, abs=1e-9)


def test_common_mode_shift_alone_leaves_no_distortion(shifted):
    result, _ = model.tone_at_output(shifted, 1.0)
    assert result.thd_dbc < -120


def test_common_mode_shift_mixes_through_the_capacitors(limited, mixed):
    alone, _ = model.tone_at_output(limited, 1.0)
    both, _ = model.tone_at_output(mixed, 1.0)
    assert abs(both.harmonic_dbc(3) - alone.harmonic_dbc(3)) > 1.0


def test_bad_stimulus_fails(ideal):
    with pytest.raises(ModelError, match="wave"):
        model.run(ideal, wave="square", count=4)
    with pytest.raises(ModelError, match="unknown key"):
        model.run(ideal, cutoff=3, count=4)


@pytest.mark.parametrize("text", ["1e-6 2.2 2.2\n2e-6 2.2\n", "1e-6 2.2 2.2\n2e-6 2.2 nan\n",
                                  "1e-6 2.2 2.2\n", "1e-6 2.2 2.2\n2e-6 two 2.2\n"])
def test_garbled_model_output_fails(text):
    with pytest.raises(ModelError):
        model.parse_samples(text, 2)


def test_parameters_are_all_passed():
    options = IDEAL.overrides()
    assert "-GOTA_GAIN_DB=2.000000000000e+02" in options
    assert "-GCMFB_SLOPE=0.000000000000e+00" in options
    assert "-GINTEGRATING1=39" in options
    assert len(options) == len(model.Parameters.__dataclass_fields__)
    with pytest.raises(ModelError):
        model.Parameters(OTA_GBW=float("nan")).overrides()
