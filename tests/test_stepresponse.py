import math

import numpy as np
import pytest
from scipy import signal

from fromb import stepresponse
from fromb.stepresponse import StepResponseError

FS = 2e6


def record(b, a, height=0.1, before=20, after=400, baseline=0.3):
    """Output sampled once a clock period around a step of height at sample before."""
    drive = np.concatenate((np.zeros(before), np.full(after, height)))
    return baseline + signal.lfilter(b, a, drive)


def freqz_f3db(b, a):
    """Half-power frequency from scipy's freqz on a fine grid, interpolated linearly."""
    frequency, response = signal.freqz(b, a, worN=2 ** 20, fs=FS)
    power = np.abs(response) ** 2
    target = power[0] / 2
    index = np.nonzero(power < target)[0][0]
    return np.interp(target, [power[index], power[index - 1]], [frequency[index], frequency[index - 1]])


def test_butterworth_gives_its_corner_and_gain():
    b, a = signal.butter(2, 100e3, fs=FS)
    b = 0.9 * b
    result = stepresponse.analyse(record(b, a), step_index=20, step_height=0.1, sample_rate=FS)
    assert result.gain_db == pytest.approx(20 * math.log10(0.9), abs=1e-6)
    assert result.f3db_hz == pytest.approx(freqz_f3db(b, a), abs=1.0)
    assert result.f3db_hz == pytest.approx(100e3, rel=1e-6)


def test_second_order_with_other_corner_and_gain():
    # a biquad with the filter's denominator and an LDI-like numerator
    a = [1, -1.5610, 0.6413]
    b = np.array([0, 0.0803, 0]) * 2
    result = stepresponse.analyse(record(b, a, height=-0.05), step_index=20, step_height=-0.05, sample_rate=FS)
    dc = np.sum(b) / np.sum(a)
    assert result.gain_db == pytest.approx(20 * math.log10(dc), abs=1e-6)
    assert result.f3db_hz == pytest.approx(freqz_f3db(b, a), abs=1.0)


def test_peaking_response_gives_the_crossing_after_its_peak():
    # Q of about 2: the gain rises above its DC value before it falls
    radius, angle = 0.97, 2 * math.pi * 60e3 / FS
    a = [1, -2 * radius * math.cos(angle), radius ** 2]
    b = [sum(a)]
    frequency, response = signal.freqz(b, a, worN=4096, fs=FS)
    assert np.abs(response).max() > 1.5
    result = stepresponse.analyse(record(b, a, after=1500), 20, 0.1, FS)
    assert result.gain_db == pytest.approx(0, abs=1e-6)
    assert result.f3db_hz == pytest.approx(freqz_f3db(b, a), abs=1.0)
    assert result.f3db_hz > frequency[np.argmax(np.abs(response))]


def test_factor_of_two_in_gain_reads_six_db():
    b, a = signal.butter(2, 100e3, fs=FS)
    one = stepresponse.analyse(record(b, a), 20, 0.1, FS)
    two = stepresponse.analyse(record(2 * b, a), 20, 0.1, FS)
    assert two.gain_db - one.gain_db == pytest.approx(20 * math.log10(2), abs=1e-6)
    assert two.f3db_hz == pytest.approx(one.f3db_hz, rel=1e-9)
    half = stepresponse.analyse(record(b, a), 20, 0.2, FS)
    assert half.gain_db == pytest.approx(-20 * math.log10(2), abs=1e-6)


def test_corner_scales_with_the_sample_rate():
    b, a = signal.butter(2, 50e3, fs=FS)
    assert stepresponse.analyse(record(b, a), 20, 0.1, FS).f3db_hz == pytest.approx(50e3, rel=1e-6)
    assert stepresponse.analyse(record(b, a), 20, 0.1, 2 * FS).f3db_hz == pytest.approx(100e3, rel=1e-6)


def test_two_tap_average_has_its_corner_at_fs_over_4():
    result = stepresponse.analyse(record([0.5, 0.5], [1]), 20, 0.1, FS)
    assert result.gain_db == pytest.approx(0, abs=1e-9)
    assert result.f3db_hz == pytest.approx(FS / 4, rel=1e-9)


def test_first_order_against_its_closed_form():
    pole = 0.7
    result = stepresponse.analyse(record([1 - pole], [1, -pole]), 20, 0.1, FS)
    cosine = (1 + pole ** 2 - 2 * (1 - pole) ** 2) / (2 * pole)
    assert result.f3db_hz == pytest.approx(math.acos(cosine) / (2 * math.pi) * FS, rel=1e-8)


def test_response_against_the_step_fails():
    b, a = signal.butter(2, 100e3, fs=FS)
    with pytest.raises(StepResponseError, match="against the step"):
        stepresponse.analyse(record(-b, a), 20, 0.1, FS)
    with pytest.raises(StepResponseError, match="against the step"):
        stepresponse.analyse(record(b, a, height=0.1), 20, -0.1, FS)
    assert stepresponse.analyse(record(b, a, height=-0.1), 20, -0.1, FS).gain_db == pytest.approx(0, abs=1e-6)


def test_step_index_too_late_fails():
    b, a = signal.butter(2, 100e3, fs=FS)
    with pytest.raises(StepResponseError, match="not at rest"):
        stepresponse.analyse(record(b, a), 23, 0.1, FS)


def test_unsettled_response_fails():
    b, a = signal.butter(2, 5e3, fs=FS)
    with pytest.raises(StepResponseError, match="not settled"):
        stepresponse.analyse(record(b, a, after=200), 20, 0.1, FS)


def test_no_crossing_below_nyquist_fails():
    with pytest.raises(StepResponseError, match="never falls"):
        stepresponse.analyse(record([1.0], [1]), 20, 0.1, FS)
    with pytest.raises(StepResponseError, match="never falls"):
        stepresponse.analyse(record([0.9, 0.1], [1]), 20, 0.1, FS)


@pytest.mark.parametrize("samples, index, height", [
    (np.full(100, 0.3), 20, 0.1),
    (np.concatenate((np.zeros(20), np.ones(80))), 0, 1.0),
    (np.concatenate((np.zeros(20), np.ones(80))), 20, 0.0),
    (np.concatenate((np.zeros(20), np.ones(10))), 20, 1.0),
    (np.concatenate((np.zeros(20), np.ones(79), [math.nan])), 20, 1.0),
    (np.zeros((2, 50)), 20, 1.0),
])
def test_missing_or_garbled_input_fails(samples, index, height):
    with pytest.raises(StepResponseError):
        stepresponse.analyse(samples, index, height, FS)
