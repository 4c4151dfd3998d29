import math

import numpy as np
import pytest

from fromb import blockruns, model, modelfit
from fromb.modelfit import FitError

LEVELS = np.round(np.arange(0.025, 0.7001, 0.025), 6)
STAIRS = np.round(np.arange(0.0, 0.5001, 0.05), 6)


def staircase(slope=0.03, overdrive=0.6, vocm=2.2035):
    law = modelfit.CommonModeLaw(slope, overdrive, 0.0, 0)
    return [(-2 * level, vocm + float(law.shift(level))) for level in STAIRS]


def ota_log(points, stairs=None, **figures):
    values = {"vocm_v": 2.2035, "dc_gain_db": 77.2312, "gbw_mhz": 18.6987, "beta_1mhz": 0.476857}
    values.update(figures)
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"{name} = {value}" for name, value in values.items() if value is not None]
    lines += [f"differential {level:g} gain {gain:g}" for level, gain in points]
    lines += [f"staircase {difference} common {common}" for difference, common in
              (staircase() if stairs is None else stairs)]
    return "\n".join(lines) + "\n"


def test_quadratic_droop_gives_its_limit_and_droop():
    gains = 77.0 - 20.0 * LEVELS ** 2
    profile = modelfit.gain_profile(LEVELS, gains, 77.0)
    assert profile.droop_db == pytest.approx(20.0, rel=1e-9)
    assert profile.swing == pytest.approx(math.sqrt(6.0 / 20.0), abs=2e-4)
    assert profile.rms_error_db == pytest.approx(0.0, abs=1e-9)


def test_cliff_sets_the_limit():
    gains = np.where(LEVELS <= 0.4, 70.0 - 10.0 * LEVELS ** 2, 20.0)
    profile = modelfit.gain_profile(LEVELS, gains, 70.0)
    # crossing between 0.4 (68.4 dB) and 0.425 (20 dB) of the 64 dB floor
    assert profile.swing == pytest.approx(0.4 + 0.025 * 4.4 / 48.4, rel=1e-9)
    assert profile.droop_db == pytest.approx(10.0, rel=1e-9)


def test_gain_above_the_common_mode_gain_is_no_droop():
    gains = np.where(LEVELS < 0.6, 75.0 + 30.0 * LEVELS ** 2, 60.0)
    profile = modelfit.gain_profile(LEVELS, gains, 75.0)
    assert profile.droop_db == 0.0
    assert profile.swing == pytest.approx(0.6, abs=0.025)


def test_gain_that_never_falls_or_falls_at_once_fails():
    with pytest.raises(FitError, match="never falls"):
        modelfit.gain_profile(LEVELS, np.full(LEVELS.size, 77.0), 77.0)
    with pytest.raises(FitError, match="first level"):
        modelfit.gain_profile(LEVELS, np.full(LEVELS.size, 60.0), 77.0)
    with pytest.raises(FitError, match="rising"):
        modelfit.gain_profile(LEVELS[::-1], 77.0 - 20.0 * LEVELS[::-1] ** 2, 77.0)


def test_ota_log_is_read():
    points = [(level, 77.2312 - 21 * level ** 2) for level in LEVELS]
    run = modelfit.read_ota_log(ota_log(points))
    assert run.gbw_hz == pytest.approx(18.6987e6)
    assert run.beta == pytest.approx(0.476857)
    assert run.vocm == pytest.approx(2.2035)
    assert run.levels.size == LEVELS.size
    assert run.gains_db[3] == pytest.approx(77.2312 - 21 * 0.1 ** 2, abs=1e-5)
    assert run.staircase_levels == pytest.approx(STAIRS, abs=1e-6)
    assert run.staircase_common[0] == pytest.approx(2.2035)


def test_common_mode_law_comes_back():
    stairs = staircase(slope=0.03, overdrive=0.6)
    law = modelfit.common_mode_law([abs(d) / 2 for d, _ in stairs], [c for _, c in stairs])
    assert law.slope == pytest.approx(0.03, rel=1e-3)
    assert law.overdrive == pytest.approx(0.6, rel=1e-3)
    assert law.rms_error < 1e-8
    # the law falls as the level squared at first: (slope / 2) (L / overdrive)^2
    assert float(law.shift(0.01)) == pytest.approx(-0.015 * (0.01 / 0.6) ** 2, rel=1e-3)


def test_common_mode_law_of_a_rising_common_mode_has_a_negative_slope():
    stairs = staircase(slope=-0.02, overdrive=0.8)
    law = modelfit.common_mode_law([abs(d) / 2 for d, _ in stairs], [c for _, c in stairs])
    assert law.slope == pytest.approx(-0.02, rel=1e-3)


def test_common_mode_law_reads_only_levels_up_to_its_limit():
    stairs = staircase(slope=0.03, overdrive=0.6)
    common = [c for _, c in stairs]
    common[-1] -= 0.1
    law = modelfit.common_mode_law(STAIRS, common)
    assert law.slope == pytest.approx(0.03, rel=1e-3)


@pytest.mark.parametrize("levels, common", [(STAIRS[1:], [2.2] * 10), (STAIRS[::-1], [2.2] * 11),
                                            (STAIRS, [2.2] * 10 + [float("nan")]), (STAIRS[:3], [2.2] * 3)])
def test_garbled_staircase_fails(levels, common):
    with pytest.raises(FitError):
        modelfit.common_mode_law(levels, common)


def test_ota_log_without_its_staircase_fails():
    points = [(level, 77.0 - 21 * level ** 2) for level in LEVELS]
    with pytest.raises(FitError, match="staircase"):
        modelfit.read_ota_log(ota_log(points, stairs=[]))
    with pytest.raises(FitError):
        modelfit.read_ota_log(ota_log(points, stairs=[(0.0, 2.2), (-0.1, "nan"), (-0.2, 2.2), (-0.3, 2.2)]))


@pytest.mark.parametrize("change", [{"gbw_mhz": None}, {"dc_gain_db": "nan"}, {"beta_1mhz": 1.3},
                                    {"gbw_mhz": -4}])
def test_garbled_ota_log_fails(change):
    points = [(level, 77.0 - 21 * level ** 2) for level in LEVELS]
    with pytest.raises(FitError):
        modelfit.read_ota_log(ota_log(points, **change))


def test_truncated_ota_log_fails():
    points = [(level, 77.0 - 21 * level ** 2) for level in LEVELS]
    text = ota_log(points)
    with pytest.raises(FitError):
        modelfit.read_ota_log(text[:text.index("differential 0.075")])
    doubled = text + "gbw_mhz = 18.0\n"
    with pytest.raises(FitError, match="not one"):
        modelfit.read_ota_log(doubled)


def test_ota_input_capacitance_comes_back():
    unit, share, extra = 86e-15, 0.26, 0.54e-12
    beta = 24 * unit / ((24 + 11) * unit * (1 + share) + extra)
    assert modelfit.ota_input_capacitance(beta, unit, share) == pytest.approx(extra, rel=1e-9)
    with pytest.raises(FitError):
        modelfit.ota_input_capacitance(0.9, unit, share)
    with pytest.raises(FitError):
        modelfit.ota_input_capacitance(0.0, unit, share)


def test_feedback_factors_of_the_design_counts():
    bare = model.Parameters(BOTTOM_SHARE=0.0, OTA_INPUT_CAP=0.0)
    factors = modelfit.feedback_factors(bare)
    assert factors["beta_int1_p2"] == pytest.approx(39 / 53)
    assert factors["beta_int2_p2"] == pytest.approx(16 / 30)
    assert factors["beta_int1_p1"] == pytest.approx(1.0)
    loaded = model.Parameters(BOTTOM_SHARE=0.25, OTA_INPUT_CAP=10 * 89e-15, UNIT_CAP=89e-15)
    assert modelfit.feedback_factors(loaded)["beta_int2_p2"] == pytest.approx(16 / (30 * 1.25 + 10))


def test_settling_error_is_one_pole():
    parameters = model.Parameters(OTA_GBW=10e6, SETTLE_TIME=200e-9)
    assert modelfit.settling_error(0.5, parameters) == pytest.approx(math.exp(-2 * math.pi * 1.0))


def inversion_curve(voltage, full=91e-15, threshold=0.6, slope=0.052, linear=0.004, bias=1.7):
    return full * (1 - slope / (voltage - threshold) + linear * (voltage - bias))


def test_capacitor_fit_and_bottom_share():
    voltage = np.round(np.arange(1.1, 2.3001, 0.01), 6)
    curve = inversion_curve(voltage)
    result, share = modelfit.capacitor(voltage, curve, 1.7, 0.26 * 86e-15, 1.2, 2.2)
    assert result.threshold == pytest.approx(0.6, abs=1e-6)
    assert result.slope == pytest.approx(0.052, rel=1e-5)
    assert result.linear == pytest.approx(0.004, rel=1e-5)
    assert result.c0 == pytest.approx(91e-15 * (1 - 0.052 / 1.1), rel=1e-9)
    # first and second-order coefficients about the bias, as (13b) and the expansion of (11) give them
    assert result.a1 == pytest.approx((0.052 / 1.1 ** 2 + 0.004) / (1 - 0.052 / 1.1), rel=1e-5)
    assert result.a2 == pytest.approx(-0.052 / 1.1 ** 3 / (1 - 0.052 / 1.1), rel=1e-5)
    assert share == pytest.approx(0.26 * 86e-15 / result.c0, rel=1e-9)
    with pytest.raises(FitError):
        modelfit.capacitor(voltage, curve, 1.7, 0.0, 1.2, 2.2)


def test_capacitor_fit_reads_only_its_window():
    voltage = np.round(np.arange(0.8, 2.3001, 0.01), 6)
    curve = np.where(voltage < 1.2, 1e-15, inversion_curve(voltage))
    result, _ = modelfit.capacitor(voltage, curve, 1.7, 20e-15, 1.2, 2.2)
    assert result.slope == pytest.approx(0.052, rel=1e-5)
    assert result.points == 101


@pytest.mark.parametrize("low, high", [(1.0, 2.2), (1.2, 2.4), (1.8, 2.2)])
def test_capacitor_fit_outside_its_data_fails(low, high):
    voltage = np.round(np.arange(1.1, 2.3001, 0.01), 6)
    with pytest.raises(FitError):
        modelfit.capacitor(voltage, inversion_curve(voltage), 1.7, 20e-15, low, high)


def test_capacitor_fit_of_a_falling_curve_fails():
    voltage = np.round(np.arange(1.1, 2.3001, 0.01), 6)
    with pytest.raises(FitError):
        modelfit.capacitor(voltage, 2 * 91e-15 - inversion_curve(voltage), 1.7, 20e-15, 1.2, 2.2)


def test_capacitor_bias_follows_the_supply():
    assert modelfit.capacitor_bias(3.3) == pytest.approx(((2 / 3 - 0.152) * 3.3, 0.152 * 3.3))
    assert modelfit.capacitor_bias(3.0)[0] == pytest.approx(1.544)


def test_capacitor_window_reaches_the_swing_beyond_both_biases():
    # at 3.0 V the input branch sits 0.2 V above the others, at 3.6 V 0.2 V below
    assert modelfit.capacitor_window(3.3) == pytest.approx((1.6984 - 0.5, 1.6984 + 0.5))
    assert modelfit.capacitor_window(3.0) == pytest.approx((1.544 - 0.5, 1.544 + 0.7))
    assert modelfit.capacitor_window(3.6) == pytest.approx((1.8528 - 0.7, 1.8528 + 0.5))


def test_includes_are_inlined(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "inner.spice").write_text("r1 a b 1k\n.include benches/leaf.spice\n")
    (tmp_path / "benches" / "leaf.spice").write_text("c1 b 0 1p\n")
    (tmp_path / "deck.sp").write_text("title line\n.include benches/inner.spice\n.end\n")
    text = blockruns.compose("deck.sp", "/abs/header.spice", "/abs/cells.spice", root=str(tmp_path))
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1:3] == ['.include "/abs/header.spice"', '.include "/abs/cells.spice"']
    assert "r1 a b 1k" in lines and "c1 b 0 1p" in lines
    assert not any(line.startswith(".include benches") for line in lines)


def test_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include benches/gone.spice\n")
    with pytest.raises(blockruns.RunError):
        blockruns.compose("deck.sp", "h", "n", root=str(tmp_path))


def test_run_errors_are_caught():
    assert blockruns.ERROR.search("Error: no such vector as mag(beta).")
    assert blockruns.ERROR.search(" meas ac beta_1mhz find beta_mag at=1e6 failed!")
    assert not blockruns.ERROR.search("gbw_mhz = 18.6987")
