import math

import numpy as np
import pytest

from fromb import cvfit
from fromb.cvfit import CvError

VOLTAGE = np.linspace(0.0, 2.5, 251)


def quadratic(c0, a1, a2, bias, voltage=VOLTAGE):
    return c0 * (1 + a1 * (voltage - bias) + a2 * (voltage - bias) ** 2)


def inversion(voltage, vt, temperature, cox=90e-15):
    """(11) of the reference: Cox (1 - 2 phi_t / (V - VT + 2 phi_t)), in strong inversion only."""
    phi = cvfit.thermal_voltage(temperature)
    return cox * (1 - 2 * phi / (voltage - vt + 2 * phi))


def test_thermal_voltage():
    assert cvfit.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)
    assert cvfit.thermal_voltage(-40.0) == pytest.approx(0.020091, rel=1e-4)
    assert cvfit.thermal_voltage(105.0) == pytest.approx(0.032586, rel=1e-4)
    with pytest.raises(CvError):
        cvfit.thermal_voltage(-300.0)


@pytest.mark.parametrize("a1", [0.05, -0.05, 0.012, -0.2])
def test_known_coefficients_come_back_with_their_sign(a1):
    result = cvfit.fit(VOLTAGE, quadratic(89e-15, a1, -0.02, 1.7), 1.7)
    assert result.c0 == pytest.approx(89e-15, rel=1e-9)
    assert result.a1 == pytest.approx(a1, rel=1e-9)
    assert math.copysign(1, result.a1) == math.copysign(1, a1)
    assert result.a2 == pytest.approx(-0.02, rel=1e-6)
    assert result.points == 61


@pytest.mark.parametrize("bias", [1.54, 1.64, 1.74])
def test_fit_is_about_the_bias(bias):
    curve = quadratic(80e-15, 0.03, 0.01, 1.7)
    result = cvfit.fit(VOLTAGE, curve, bias)
    slope = 0.03 + 2 * 0.01 * (bias - 1.7)
    value = 80e-15 * (1 + 0.03 * (bias - 1.7) + 0.01 * (bias - 1.7) ** 2)
    assert result.c0 == pytest.approx(value, rel=1e-9)
    assert result.a1 == pytest.approx(80e-15 * slope / value, rel=1e-9)


def test_unsorted_data_give_the_same_fit():
    curve = quadratic(89e-15, 0.04, -0.01, 1.7)
    order = np.random.default_rng(3).permutation(VOLTAGE.size)
    forward = cvfit.fit(VOLTAGE, curve, 1.7)
    shuffled = cvfit.fit(VOLTAGE[order], curve[order], 1.7)
    backward = cvfit.fit(VOLTAGE[::-1], curve[::-1], 1.7)
    for other in (shuffled, backward):
        assert other.a1 == pytest.approx(forward.a1, rel=1e-12)
        assert other.a2 == pytest.approx(forward.a2, rel=1e-9)


def test_gate_high_in_strong_inversion_gives_a_positive_a1():
    vt, temperature, bias = 0.9, 27.0, 1.7
    voltage = np.linspace(1.3, 2.1, 801)
    result = cvfit.fit(voltage, inversion(voltage, vt, temperature), bias, half_window=0.02)
    phi = cvfit.thermal_voltage(temperature)
    overdrive = bias - vt
    exact = 2 * phi / (overdrive * (overdrive + 2 * phi))
    assert result.a1 > 0
    assert result.a1 == pytest.approx(exact, rel=2e-3)
    assert result.a1 == pytest.approx(cvfit.predicted_a1(bias, vt, temperature), rel=0.1)
    assert result.a2 < 0
    assert result.a2 == pytest.approx(cvfit.predicted_a2(bias, vt, temperature), rel=0.15)


def test_gate_low_gives_a_negative_a1():
    # the same device seen from its source and drain: V is reversed, so the slope is too
    vt, temperature = 0.9, 27.0
    voltage = np.linspace(-2.1, -1.3, 801)
    result = cvfit.fit(voltage, inversion(-voltage, vt, temperature), -1.7, half_window=0.02)
    assert result.a1 < 0
    assert result.a1 == pytest.approx(-cvfit.predicted_a1(1.7, vt, temperature), rel=0.1)


def test_window_must_be_covered():
    curve = quadratic(89e-15, 0.05, 0.0, 1.7)
    with pytest.raises(CvError, match="do not cover"):
        cvfit.fit(VOLTAGE, curve, 2.3)
    with pytest.raises(CvError, match="only"):
        cvfit.fit(VOLTAGE[::20], curve[::20], 1.7, half_window=0.1)


@pytest.mark.parametrize("voltage, capacitance", [
    (VOLTAGE, np.where(VOLTAGE > 1.7, math.nan, 89e-15)),
    (VOLTAGE, np.where(VOLTAGE > 1.9, 0.0, 89e-15)),
    (VOLTAGE, np.full(VOLTAGE.size - 1, 89e-15)),
    (np.full(VOLTAGE.size, 1.7), np.full(VOLTAGE.size, 89e-15)),
    ([], []),
    (None, None),
])
def test_missing_or_garbled_curve_fails(voltage, capacitance):
    with pytest.raises((CvError, TypeError)):
        cvfit.fit(voltage, capacitance, 1.7)


# threshold from the curve

def logistic(voltage, middle, low=10e-15, high=90e-15, width=0.05):
    return low + (high - low) / (1 + np.exp(-(voltage - middle) / width))


def test_threshold_is_the_half_plateau_point():
    assert cvfit.threshold(VOLTAGE, logistic(VOLTAGE, 0.85)) == pytest.approx(0.85, abs=1e-3)
    assert cvfit.threshold(VOLTAGE[::-1], logistic(VOLTAGE, 0.85)[::-1]) == pytest.approx(0.85, abs=1e-3)
    assert cvfit.threshold(VOLTAGE, logistic(VOLTAGE, 1.2)) == pytest.approx(1.2, abs=1e-3)


def test_threshold_uses_the_peak_when_the_curve_droops():
    # rising then drooping to below the peak: the peak is the plateau in either case
    droop = logistic(VOLTAGE, 0.85) - 20e-15 * np.clip(VOLTAGE - 1.5, 0, None)
    rise = logistic(VOLTAGE, 0.85) + 20e-15 * np.clip(VOLTAGE - 1.5, 0, None)
    assert cvfit.threshold(VOLTAGE, droop) == pytest.approx(0.85, abs=2e-3)
    peak = rise.max()
    half_point = np.interp((peak + 10e-15) / 2, rise[VOLTAGE < 1.5], VOLTAGE[VOLTAGE < 1.5])
    assert cvfit.threshold(VOLTAGE, rise) == pytest.approx(half_point, abs=2e-3)
    assert cvfit.threshold(VOLTAGE, rise) > cvfit.threshold(VOLTAGE, droop)


def test_threshold_uses_the_minimum_below_the_plateau():
    # a dip below the starting value must set the floor, wherever it lies
    dipped = logistic(VOLTAGE, 0.85) - 6e-15 * np.exp(-((VOLTAGE - 0.4) / 0.1) ** 2)
    floor = dipped[VOLTAGE < 1.0].min()
    expected = np.interp(floor + 0.5 * (dipped.max() - floor), dipped[(VOLTAGE > 0.6) & (VOLTAGE < 1.2)],
                         VOLTAGE[(VOLTAGE > 0.6) & (VOLTAGE < 1.2)])
    assert cvfit.threshold(VOLTAGE, dipped) == pytest.approx(expected, abs=2e-3)


def test_threshold_needs_a_rise():
    with pytest.raises(CvError, match="never rises"):
        cvfit.threshold(VOLTAGE, logistic(VOLTAGE, 0.85)[::-1])


# the reference's predictions

def test_predictions_match_hand_figures():
    # phi_t 0.025865 V at 27 C, VR - VT = 0.8 V, Vp = 0.25 V
    assert cvfit.predicted_a1(1.7, 0.9, 27.0) == pytest.approx(2 * 0.025865 / 0.64, rel=1e-4)
    assert cvfit.predicted_hd2(0.25, 1.7, 0.9, 27.0) == pytest.approx(0.0050518, rel=1e-4)
    assert cvfit.predicted_hd3(0.25, 1.7, 0.9, 27.0) == pytest.approx(5.2622e-4, rel=1e-4)
    assert cvfit.dbc(cvfit.predicted_hd2(0.25, 1.7, 0.9, 27.0)) == pytest.approx(-45.93, abs=0.01)
    assert cvfit.dbc(cvfit.predicted_hd3(0.25, 1.7, 0.9, 27.0)) == pytest.approx(-65.58, abs=0.01)
    assert cvfit.predicted_hd3(0.5, 1.7, 0.9, 27.0) == pytest.approx(4 * cvfit.predicted_hd3(0.25, 1.7, 0.9, 27.0))


def test_predictions_need_strong_inversion():
    for vt in (1.7, 1.9, 1.65):
        with pytest.raises(CvError, match="strong inversion"):
            cvfit.predicted_a1(1.7, vt, 27.0)
    with pytest.raises(CvError):
        cvfit.dbc(0.0)


@pytest.mark.parametrize("a1, a2", [(0.08, -0.1), (-0.08, -0.1), (0.02, 0.1)])
def test_fitted_harmonics_match_a_charge_driven_capacitor(a1, a2):
    # solve Q(V) = C0 (V + a1 V^2/2 + a2 V^3/3) for a sine of charge, then take its spectrum
    amplitude, count = 0.25, 64
    charge = amplitude * np.cos(2 * np.pi * np.arange(count) / count)
    voltage = charge.copy()
    for _ in range(50):
        error = voltage + a1 * voltage ** 2 / 2 + a2 * voltage ** 3 / 3 - charge
        voltage -= error / (1 + a1 * voltage + a2 * voltage ** 2)
    lines = np.abs(np.fft.rfft(voltage))
    result = cvfit.CvFit(89e-15, a1, a2, 1.7, 0.3, 61, 0.0)
    assert cvfit.dbc(cvfit.fitted_hd2(result, amplitude)) == pytest.approx(20 * np.log10(lines[2] / lines[1]), abs=0.1)
    assert cvfit.dbc(cvfit.fitted_hd3(result, amplitude)) == pytest.approx(20 * np.log10(lines[3] / lines[1]), abs=0.3)
