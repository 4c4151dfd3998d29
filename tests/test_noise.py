import math

import numpy as np
import pytest
from scipy import signal

from fromb import noise
from fromb.noise import NoiseError, Source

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


def rc_density(frequency, resistance, capacitance, temperature):
    corner = 1 / (2 * math.pi * resistance * capacitance)
    kelvin = temperature + 273.15
    return np.sqrt(4 * 1.380649e-23 * kelvin * resistance / (1 + (frequency / corner) ** 2))


SWEEP = np.logspace(1, 11, 401)


def flat(z):
    return np.ones_like(z)


def test_white_sampled_noise_spreads_over_the_band():
    # kT/C of an RC network, sampled: its variance lies white over 0 to fs/2
    density = rc_density(SWEEP, 2e3, 1e-12, 27.0)
    variance = noise.source_variance(Source("rc", [(SWEEP, density)], flat), FS, 10, 100e3)
    expected = noise.ktc_variance(1e-12, 27.0) * (100e3 - 10) / (FS / 2)
    assert variance == pytest.approx(expected, rel=5e-3)


def test_sampled_noise_follows_the_transfer():
    density = rc_density(SWEEP, 2e3, 1e-12, 27.0)
    plain = noise.source_variance(Source("rc", [(SWEEP, density)], butterworth), FS, 10, 100e3)
    frequency, response = signal.freqz(B, A, worN=np.linspace(10, 100e3, 200001), fs=FS)
    expected = noise.ktc_variance(1e-12, 27.0) / (FS / 2) * np.trapezoid(np.abs(response) ** 2, frequency)
    assert plain == pytest.approx(expected, rel=5e-3)
    doubled = noise.source_variance(Source("rc", [(SWEEP, density)], lambda z: 2 * butterworth(z)), FS, 10, 100e3)
    assert doubled == pytest.approx(4 * plain, rel=1e-12)


def test_flicker_keeps_its_shape_in_band():
    # K / f in V^2/Hz: in band it integrates to K ln(f_high / f_low), and only the part above fs/2 folds
    constant = 1e-12
    density = np.sqrt(constant / SWEEP)
    variance = noise.source_variance(Source("flicker", [(SWEEP, density)], flat), FS, 10, 100e3)
    folded = constant * math.log(SWEEP[-1] / (FS / 2)) / (FS / 2) * (100e3 - 10)
    expected = constant * math.log(100e3 / 10) + folded
    assert variance == pytest.approx(expected, rel=2e-3)
    # spread white instead, it would read over four times lower
    white = constant * math.log(SWEEP[-1] / SWEEP[0]) / (FS / 2) * (100e3 - 10)
    assert variance > 4 * white


def test_noise_shared_by_two_branches_adds_in_amplitude():
    shared = np.full_like(SWEEP, 20e-9)
    one = noise.source_variance(Source("one", [(SWEEP, shared)], flat), FS, 10, 100e3)
    # a probe of the sum carries twice the shared density; two separate phases add in power
    summed = noise.source_variance(Source("summed", [(SWEEP, 2 * shared)], flat), FS, 10, 100e3)
    phases = noise.source_variance(Source("phases", [(SWEEP, shared), (SWEEP, shared)], flat), FS, 10, 100e3)
    assert summed == pytest.approx(4 * one, rel=1e-9)
    assert phases == pytest.approx(2 * one, rel=1e-9)


def test_doubling_a_capacitor_lowers_its_term_by_3_db():
    small = rc_density(SWEEP, 2e3, 0.6e-12, 105.0)
    large = rc_density(SWEEP, 2e3, 1.2e-12, 105.0)
    other = rc_density(SWEEP, 2e3, 0.6e-12, 105.0)

    def sources(input_density):
        return [Source("input", [(SWEEP, input_density), (SWEEP, input_density)], butterworth),
                Source("feedback", [(SWEEP, other)], lambda z: 0.5 * butterworth(z))]

    before = noise.estimate(sources(small))
    after = noise.estimate(sources(large))
    drop = 20 * math.log10(before.terms_uvrms["input"] / after.terms_uvrms["input"])
    assert drop == pytest.approx(10 * math.log10(2), abs=0.1)
    assert after.terms_uvrms["feedback"] == pytest.approx(before.terms_uvrms["feedback"], rel=1e-12)


def test_estimate_adds_sources_in_power_and_labels_them():
    white = np.full_like(SWEEP, 10e-9)
    result = noise.estimate([Source("one", [(SWEEP, white)], flat), Source("two", [(SWEEP, 2 * white)], flat)])
    one = result.terms_uvrms["one"]
    assert result.terms_uvrms["two"] == pytest.approx(2 * one, rel=1e-9)
    assert result.total_uvrms == pytest.approx(math.sqrt(5) * one, rel=1e-9)
    assert "estimate" in result.label
    assert result.figures()["noise_uvrms"] == result.total_uvrms
    assert result.figures()["noise_two_uvrms"] == result.terms_uvrms["two"]


@pytest.mark.parametrize("sources", [
    [],
    [Source("one", [], flat)],
    [Source("one", [None], flat)],
    [Source("one", [(SWEEP, -np.ones_like(SWEEP))], flat)],
    [Source("one", [(SWEEP, np.full_like(SWEEP, math.nan))], flat)],
    [Source("one", [(SWEEP, np.ones_like(SWEEP))], None)],
    [Source("one", [(SWEEP, np.ones_like(SWEEP))], lambda z: np.inf * z)],
    [Source("one", [(SWEEP[:200], np.ones(200))], flat)],
    [Source("one", [(SWEEP, np.ones_like(SWEEP))], flat), Source("one", [(SWEEP, np.ones_like(SWEEP))], flat)],
    [("one", [(SWEEP, np.ones_like(SWEEP))], flat)],
])
def test_missing_or_bad_source_fails(sources):
    with pytest.raises(NoiseError):
        noise.estimate(sources)


def test_band_beyond_nyquist_fails():
    with pytest.raises(NoiseError):
        noise.source_variance(Source("one", [(SWEEP, np.ones_like(SWEEP))], flat), FS, 10, 1.5e6)


def test_probe_expression_weights_each_pair():
    text = noise.probe_expression([(0.5, "a", "b"), (-0.25, "c", "d")])
    assert text == "(0.5)*(v(a)-v(b)) + (-0.25)*(v(c)-v(d))"
    for terms in ([], [(0.0, "a", "b")], [(math.nan, "a", "b")]):
        with pytest.raises(NoiseError):
            noise.probe_expression(terms)


def test_floor_check():
    frequency = np.logspace(1, 11, 201)
    floor = np.where(frequency < 1e9, 1e-8 / (1 + frequency / 1e8), 1e-9)
    noise.check_floor(frequency, floor, 1e9, 1e11, 2.5)
    falling = 1e-8 / (1 + frequency / 1e8)
    with pytest.raises(NoiseError, match="no floor"):
        noise.check_floor(frequency, falling, 1e9, 1e11, 2.5)
    with pytest.raises(NoiseError, match="short"):
        noise.check_floor(frequency[:150], floor[:150], 1e9, 1e11, 2.5)
