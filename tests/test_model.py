from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from fromb import design, model
from fromb.model import ModelError

# linear capacitors, an OTA of near-infinite gain and bandwidth, and no summing-node load
IDEAL = model.Parameters(CV_A1=0.0, CV_A2=0.0, BOTTOM_SHARE=0.0, OTA_INPUT_CAP=0.0, OTA_GAIN_DB=200.0,
                         OTA_DROOP_DB=0.0, OTA_GBW=1e12)
# nonlinear capacitors and an output limit of 0.45 V a side; the OTA's own droop would
# partly cancel the capacitors' third harmonic, so it is left out
LIMITED = model.Parameters(CV_A1=0.05, CV_A2=-0.05, OTA_DROOP_DB=0.0, SWING_LOW=2.2 - 0.45,
                           SWING_HIGH=2.2 + 0.45)
SWITCH_EDGE = 200


@pytest.fixture(scope="module")
def executables(tmp_path_factory):
    """Both models, each compiled by its own Verilator process at the same time."""
    folders = {name: str(tmp_path_factory.mktemp(name)) for name in ("ideal", "limited")}
    with ThreadPoolExecutor(max_workers=2) as pool:
        builds = {name: pool.submit(model.build, parameters, folders[name])
                  for name, parameters in (("ideal", IDEAL), ("limited", LIMITED))}
        return {name: build.result() for name, build in builds.items()}


@pytest.fixture(scope="module")
def ideal(executables):
    return executables["ideal"]


@pytest.fixture(scope="module")
def limited(executables):
    return executables["limited"]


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
    assert "-GINTEGRATING1=39" in options
    assert len(options) == len(model.Parameters.__dataclass_fields__)
    with pytest.raises(ModelError):
        model.Parameters(OTA_GBW=float("nan")).overrides()
