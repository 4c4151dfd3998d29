import math

import numpy as np
import pytest
from scipy import signal

from fromb import noise
from fromb.noise import Branch, NoiseError

FS = 2e6
B, A = signal.butter(2, 100e3, fs=FS)


def butterworth(z):
    return np.polyval(B[::-1], 1 / z) / np.polyval(A[::-1], 1 / z)


def test_ktc_of_one_picofarad():
    # 1.380649e-23 * 300.15 / 1e-12
    assert noise.ktc_variance(1e-12, 27.0) == pytest.approx(4.1440e-9, rel=1e-4)
    assert noise.ktc_variance(2e-12, 27.0) == pytest.approx(noise.ktc_variance(1e-12, 27.0) / 2, rel=1e-12)
    assert noise.ktc_variance(1e-12, 105.0) > noise.ktc_variance(1e-12, -40.0)
    for capacitance, temperature in ((0.0, 27.0), (-1e-12, 27.0), (1e-12, -300.0), (math.nan, 27.0)):
        with pytest.raises(NoiseError):
            noise.ktc_variance(capacitance, temperature)


def test_white_density_integrates_to_its_band():
    frequency = np.logspace(0, 7, 141)
    density = np.full_like(frequency, 10e-9)
    expected = (10e-9) ** 2 * (100e3 - 10)
    assert noise.integrate_density(frequency, density, "V/rtHz", 10, 100e3) == pytest.approx(expected, rel=1e-9)
    assert noise.integrate_density(frequency, density ** 2, "V2/Hz", 10, 100e3) == pytest.approx(expected, rel=1e-9)
    assert noise.integrate_density(frequency, 2 * density, "V/rtHz", 10, 100e3) == pytest.approx(4 * expected, rel=1e-9)


def test_flicker_density_integrates_exactly():
    frequency = np.logspace(0, 6, 25)
    density = 1e-12 / frequency
    expected = 1e-12 * math.log(100e3 / 10)
    assert noise.integrate_density(frequency, density, "V2/Hz", 10, 100e3) == pytest.approx(expected, rel=1e-9)


def test_band_outside_the_sweep_fails():
    frequency = np.logspace(2, 6, 41)
    with pytest.raises(NoiseError, match="not covered"):
        noise.integrate_density(frequency, np.ones_like(frequency), "V2/Hz", 10, 100e3)
    with pytest.raises(NoiseError, match="empty band"):
        noise.integrate_density(frequency, np.ones_like(frequency), "V2/Hz", 1e5, 1e3)


@pytest.mark.parametrize("frequency, density, unit", [
    (np.logspace(1, 6, 11), -np.ones(11), "V/rtHz"),
    (np.logspace(1, 6, 11), np.where(np.arange(11) == 4, -1e-18, 1e-16), "V2/Hz"),
    (np.logspace(1, 6, 11), np.where(np.arange(11) == 4, math.nan, 1e-8), "V/rtHz"),
    (np.logspace(1, 6, 11), np.ones(10), "V/rtHz"),
    (np.logspace(6, 1, 11), np.ones(11), "V/rtHz"),
    (np.logspace(1, 6, 11), np.ones(11), "dBV"),
    (None, None, "V/rtHz"),
    ([], [], "V/rtHz"),
])
def test_missing_negative_or_garbled_density_fails(frequency, density, unit):
    with pytest.raises((NoiseError, TypeError)):
        noise.integrate_density(frequency, density, unit, 10, 1e5)


def test_sampled_variance_of_an_rc_network_is_ktc():
    resistance, capacitance, temperature = 2e3, 1e-12, 27.0
    corner = 1 / (2 * math.pi * resistance * capacitance)
    frequency = np.logspace(0, math.log10(1000 * corner), 401)
    kelvin = temperature + 273.15
    density = 4 * 1.380649e-23 * kelvin * resistance / (1 + (frequency / corner) ** 2)
    variance = noise.sampled_variance(frequency, density, "V2/Hz")
    assert variance == pytest.approx(noise.ktc_variance(capacitance, temperature), rel=2e-3)

    short = frequency <= 10 * corner
    with pytest.raises(NoiseError, match="rolled off"):
        noise.sampled_variance(frequency[short], density[short], "V2/Hz")


def test_sampled_term_with_a_flat_transfer():
    variance = 1e-9
    term = noise.sampled_term(variance, lambda z: np.ones_like(z), FS, 10, 100e3)
    assert term == pytest.approx(variance * (100e3 - 10) / (FS / 2), rel=1e-9)
    scalar = noise.sampled_term(variance, lambda z: 1.0, FS, 10, 100e3)
    assert scalar == pytest.approx(term, rel=1e-9)


def test_sampled_term_follows_the_transfer():
    variance = 1e-9
    term = noise.sampled_term(variance, butterworth, FS, 10, 100e3)
    frequency, response = signal.freqz(B, A, worN=np.linspace(10, 100e3, 200001), fs=FS)
    expected = variance / (FS / 2) * np.trapezoid(np.abs(response) ** 2, frequency)
    assert term == pytest.approx(expected, rel=1e-6)
    assert noise.sampled_term(variance, lambda z: 2 * butterworth(z), FS, 10, 100e3) == pytest.approx(4 * term, rel=1e-12)


def test_doubling_a_capacitor_lowers_its_term_by_3_db():
    small = noise.ktc_variance(0.6e-12, 105.0)
    large = noise.ktc_variance(1.2e-12, 105.0)
    hold = (np.logspace(0, 6, 61), np.full(61, 50e-9))
    before = noise.estimate(*hold, [Branch("input", [small, small], butterworth),
                                     Branch("feedback", [small], lambda z: 0.5 * butterworth(z))])
    after = noise.estimate(*hold, [Branch("input", [large, large], butterworth),
                                    Branch("feedback", [small], lambda z: 0.5 * butterworth(z))])
    drop = 20 * math.log10(before.terms_uvrms["input"] / after.terms_uvrms["input"])
    assert drop == pytest.approx(10 * math.log10(2), abs=0.1)
    assert after.terms_uvrms["feedback"] == pytest.approx(before.terms_uvrms["feedback"], rel=1e-12)
    assert after.terms_uvrms["hold"] == pytest.approx(before.terms_uvrms["hold"], rel=1e-12)


def test_estimate_adds_terms_in_power_and_labels_them():
    frequency = np.logspace(0, 6, 61)
    result = noise.estimate(frequency, np.full(61, 100e-9),
                            [Branch("one", [1e-9], lambda z: 1.0), Branch("two", [4e-9], lambda z: 1.0)])
    hold = 100e-9 * math.sqrt(100e3 - 10) * 1e6
    one = math.sqrt(1e-9 * (100e3 - 10) / 1e6) * 1e6
    assert result.terms_uvrms["hold"] == pytest.approx(hold, rel=1e-9)
    assert result.terms_uvrms["one"] == pytest.approx(one, rel=1e-9)
    assert result.terms_uvrms["two"] == pytest.approx(2 * one, rel=1e-9)
    assert result.total_uvrms == pytest.approx(math.sqrt(hold ** 2 + 5 * one ** 2), rel=1e-9)
    assert "estimate" in result.label
    assert result.figures()["noise_uvrms"] == result.total_uvrms
    assert result.figures()["noise_two_uvrms"] == result.terms_uvrms["two"]


@pytest.mark.parametrize("branches", [
    [Branch("one", [], lambda z: 1.0)],
    [Branch("one", [None], lambda z: 1.0)],
    [Branch("one", [-1e-9], lambda z: 1.0)],
    [Branch("one", [math.nan], lambda z: 1.0)],
    [Branch("one", [1e-9], None)],
    [Branch("one", [1e-9], lambda z: np.inf * z)],
    [Branch("one", [1e-9], lambda z: 1.0), Branch("one", [1e-9], lambda z: 1.0)],
    [Branch("hold", [1e-9], lambda z: 1.0)],
    [("one", [1e-9], lambda z: 1.0)],
])
def test_missing_or_bad_branch_fails(branches):
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(NoiseError):
        noise.estimate(frequency, np.full(61, 1e-8), branches)


def test_band_beyond_nyquist_fails():
    with pytest.raises(NoiseError):
        noise.sampled_term(1e-9, lambda z: 1.0, FS, 10, 1.5e6)
