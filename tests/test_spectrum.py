import math

import numpy as np
import pytest

from fromb import spectrum
from fromb.spectrum import SpectrumError


def tone(count, periods, amplitude=0.5, harmonics=(), offset=0.3, phase=0.4):
    """A sine of periods cycles in count samples, with (order, dBc, phase) harmonics."""
    n = np.arange(count)
    signal = offset + amplitude * np.sin(2 * np.pi * periods * n / count + phase)
    for order, level, shift in harmonics:
        signal += amplitude * 10 ** (level / 20) * np.sin(2 * np.pi * order * periods * n / count + shift)
    return signal


# the filter's THD record: 160 samples, two 25 kHz periods at 2 MHz

def test_third_harmonic_at_minus_60_dbc():
    record = tone(160, 2, harmonics=[(3, -60.0, 1.1)])
    result = spectrum.distortion(record, 2, sample_rate=2e6, frequency=25e3)
    assert result.fundamental == pytest.approx(0.5, rel=1e-9)
    assert result.harmonic_dbc(3) == pytest.approx(-60.0, abs=0.5)
    assert result.harmonic_dbc(3) == pytest.approx(-60.0, abs=1e-6)
    assert result.thd_dbc == pytest.approx(-60.0, abs=0.5)
    assert result.bins[3] == 6 and sorted(result.bins) == list(range(2, 10))


def test_second_harmonic_case():
    record = tone(160, 2, harmonics=[(2, -48.0, -0.7)])
    result = spectrum.distortion(record, 2)
    assert result.harmonic_dbc(2) == pytest.approx(-48.0, abs=0.01)
    assert result.harmonics[3] < 1e-12
    assert result.thd_dbc == pytest.approx(-48.0, abs=0.01)


def test_thd_sums_harmonic_powers():
    levels = [(2, -66.0, 0.2), (3, -60.0, 1.0), (5, -70.0, 2.0), (9, -75.0, 0.1)]
    expected = 10 * math.log10(sum(10 ** (level / 10) for _, level, _ in levels))
    assert spectrum.thd_dbc(tone(160, 2, harmonics=levels), 2) == pytest.approx(expected, abs=0.01)


def test_unequal_harmonics_in_both_orders():
    low_first = tone(160, 2, harmonics=[(2, -70.0, 0.0), (3, -55.0, 0.0)])
    high_first = tone(160, 2, harmonics=[(2, -55.0, 0.0), (3, -70.0, 0.0)])
    expected = 10 * math.log10(10 ** -7.0 + 10 ** -5.5)
    for record in (low_first, high_first):
        assert spectrum.thd_dbc(record, 2) == pytest.approx(expected, abs=0.01)
    assert spectrum.distortion(low_first, 2).harmonic_dbc(3) == pytest.approx(-55.0, abs=0.01)
    assert spectrum.distortion(high_first, 2).harmonic_dbc(2) == pytest.approx(-55.0, abs=0.01)


# aliasing

def test_aliased_harmonic_is_folded_back():
    # 7th harmonic of bin 3 in 32 points sits at bin 21 and lands on bin 11
    record = tone(32, 3, harmonics=[(7, -60.0, 0.5)])
    folded = spectrum.distortion(record, 3, orders=7, above_nyquist="fold")
    assert folded.bins[7] == 11
    assert folded.harmonic_dbc(7) == pytest.approx(-60.0, abs=0.5)
    assert folded.thd_dbc == pytest.approx(-60.0, abs=0.5)

    skipped = spectrum.distortion(record, 3, orders=7)
    assert 7 not in skipped.bins and 6 not in skipped.bins
    assert skipped.thd_dbc < -200


def test_harmonic_aliasing_onto_the_fundamental_fails():
    with pytest.raises(SpectrumError, match="fundamental"):
        spectrum.distortion(tone(16, 2, harmonics=[(2, -60, 0)]), 2, orders=7, above_nyquist="fold")


def test_harmonic_at_nyquist_keeps_its_amplitude():
    count, periods = 16, 2
    n = np.arange(count)
    record = np.sin(2 * np.pi * periods * n / count) + 1e-3 * np.cos(np.pi * n)
    result = spectrum.distortion(record, periods, orders=4)
    assert result.bins[4] == 8
    assert result.harmonic_dbc(4) == pytest.approx(-60.0, abs=1e-6)


# coherence

def test_non_coherent_record_fails():
    n = np.arange(160)
    record = 0.5 * np.sin(2 * np.pi * 2.01 * n / 160)
    with pytest.raises(SpectrumError, match="not coherent"):
        spectrum.distortion(record, 2)


def test_leakage_on_either_side_fails():
    for side in (1, 3):
        n = np.arange(160)
        record = tone(160, 2) + 0.5e-3 * np.cos(2 * np.pi * side * n / 160)
        with pytest.raises(SpectrumError, match="not coherent"):
            spectrum.distortion(record, 2)
        assert spectrum.distortion(record, 2, leakage_limit_dbc=-40).thd_dbc < -200


def test_length_that_is_not_the_stated_periods_fails():
    record = tone(161, 2)
    with pytest.raises(SpectrumError, match="periods"):
        spectrum.distortion(record, 2, sample_rate=2e6, frequency=25e3)
    with pytest.raises(SpectrumError):
        spectrum.distortion(tone(160, 2), 2.5)
    with pytest.raises(SpectrumError):
        spectrum.distortion(tone(160, 2), 2, sample_rate=2e6)


@pytest.mark.parametrize("record", [[], [1.0, 2.0], np.zeros((4, 40)), [1.0] * 80 + [math.nan] * 80, None])
def test_missing_or_garbled_record_fails(record):
    with pytest.raises((SpectrumError, TypeError)):
        spectrum.distortion(record, 2)


def test_silent_record_fails():
    with pytest.raises(SpectrumError, match="no tone"):
        spectrum.distortion(np.zeros(160), 2)


# the psr record: 200 samples, three 30 kHz ripple periods

def test_ripple_bin_amplitude():
    n = np.arange(200)
    ripple = 1e-3 * np.sin(2 * np.pi * 3 * n / 200 + 0.3)
    record = 2.2 + ripple + 1e-4 * np.sin(2 * np.pi * 17 * n / 200)
    assert spectrum.bin_amplitude(record, 3, sample_rate=2e6, frequency=30e3) == pytest.approx(1e-3, rel=1e-9)
    assert spectrum.bin_amplitude(2 * record, 3) == pytest.approx(2e-3, rel=1e-9)
    with pytest.raises(SpectrumError):
        spectrum.bin_amplitude(record, 3, sample_rate=2e6, frequency=25e3)


# output sampling

def test_sample_each_period_picks_the_stated_instant():
    period = 500e-9
    edges = np.arange(0, 20) * period
    # a staircase that holds k during period k, with 1 ns edges, on an uneven time axis
    time = np.sort(np.concatenate((edges, edges + 1e-9, np.random.default_rng(1).uniform(0, 20 * period, 500))))
    values = np.interp(time, np.ravel(np.column_stack((edges, edges + 1e-9))),
                       np.ravel(np.column_stack((np.arange(20) - 1, np.arange(20)))))
    late = spectrum.sample_each_period(time, values, start=4 * period, period=period, count=8, offset=0.9 * period)
    assert np.allclose(late, np.arange(4, 12), atol=1e-9)

    # a sample just before the edge reads the previous period
    early = spectrum.sample_each_period(time, values, start=4 * period, period=period, count=8, offset=-0.1 * period)
    assert np.allclose(early, np.arange(3, 11), atol=1e-9)


def test_sample_each_period_interpolates():
    time = np.linspace(0, 1e-5, 11)
    values = 3 * time / 1e-5
    picked = spectrum.sample_each_period(time, values, start=0.25e-6, period=1e-6, count=9)
    assert np.allclose(picked, 3 * (0.25e-6 + 1e-6 * np.arange(9)) / 1e-5, rtol=1e-12)


def test_sample_each_period_rejects_bad_input():
    time = np.linspace(0, 1e-5, 11)
    values = time.copy()
    with pytest.raises(SpectrumError, match="outside"):
        spectrum.sample_each_period(time, values, start=0, period=1e-6, count=12)
    with pytest.raises(SpectrumError, match="backwards"):
        spectrum.sample_each_period(time[::-1], values, start=0, period=1e-6, count=3)
    with pytest.raises(SpectrumError):
        spectrum.sample_each_period(time, values[:-1], start=0, period=1e-6, count=3)
    with pytest.raises(SpectrumError):
        spectrum.sample_each_period(time, np.where(time > 5e-6, math.nan, values), start=0, period=1e-6, count=3)
    with pytest.raises(SpectrumError, match="complex"):
        spectrum.sample_each_period(time, values + 1j, start=0, period=1e-6, count=3)


def test_ripple_fit_finds_a_known_ripple_beside_an_offset_and_a_drift():
    time = 30e-6 + 0.5e-6 * np.arange(68)
    samples = 0.01 - 40e-6 * (time - time[0]) / (time[-1] - time[0]) + 25e-6 * np.cos(2 * np.pi * 30e3 * time - 1.0)
    fit = spectrum.ripple_fit(time, samples, 30e3)
    assert fit.amplitude == pytest.approx(25e-6, rel=1e-6)
    assert fit.drift == pytest.approx(-40e-6, rel=1e-6)
    assert fit.offset == pytest.approx(0.01 - 20e-6, rel=1e-6)
    assert fit.residual < 1e-12


def test_ripple_fit_at_the_wrong_frequency_reads_less():
    time = 0.5e-6 * np.arange(68)
    samples = 25e-6 * np.sin(2 * np.pi * 30e3 * time)
    assert spectrum.ripple_fit(time, samples, 60e3).amplitude < 0.5 * 25e-6


def test_ripple_fit_needs_a_whole_period():
    time = 0.5e-6 * np.arange(60)
    with pytest.raises(spectrum.SpectrumError, match="shorter"):
        spectrum.ripple_fit(time, np.sin(2 * np.pi * 30e3 * time), 30e3)


def test_one_period_record_needs_its_wrap_sample():
    phase = 2 * np.pi * np.arange(81) / 80
    samples = 0.5 * np.sin(phase) + 0.0005 * np.sin(3 * phase)
    with pytest.raises(spectrum.SpectrumError, match="wrap"):
        spectrum.distortion(samples[:-1], 1)
    assert spectrum.thd_dbc(samples[:-1], 1, wrap=samples[-1]) == pytest.approx(-60.0, abs=0.01)


def test_one_period_record_that_drifts_is_refused():
    phase = 2 * np.pi * np.arange(81) / 80
    samples = 0.5 * np.sin(phase) + 1e-3 * np.exp(-np.arange(81) / 20)
    with pytest.raises(spectrum.SpectrumError, match="not coherent"):
        spectrum.distortion(samples[:-1], 1, wrap=samples[-1])


def test_falling_edges_in_each_window():
    time = np.array([0, 100, 102, 400, 500, 600, 602, 900, 1000]) * 1e-9
    line = np.array([1, 1, 0, 0, 1, 1, 0, 0, 1]) * 3.0
    edges = spectrum.falling_edges(time, line, 0.0, 500e-9, 2)
    assert edges == pytest.approx([101e-9, 601e-9], abs=1e-15)


def test_falling_edges_refuse_a_missing_edge():
    time = np.array([0, 100, 102, 400, 500, 600, 602, 900, 1000]) * 1e-9
    line = np.array([1, 1, 0, 0, 0, 0, 0, 0, 1]) * 3.0
    with pytest.raises(spectrum.SpectrumError, match="window 1"):
        spectrum.falling_edges(time, line, 0.0, 500e-9, 2)
