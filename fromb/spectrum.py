"""Coherent FFT, harmonic distortion and output sampling of clocked waveforms."""

from dataclasses import dataclass
import math

import numpy as np


class SpectrumError(ValueError):
    pass


@dataclass
class Distortion:
    fundamental: float
    harmonics: dict
    bins: dict
    thd_dbc: float
    leakage_dbc: float

    def harmonic_dbc(self, order):
        return 20 * math.log10(self.harmonics[order] / self.fundamental)


def _record(samples, periods, sample_rate=None, frequency=None):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 4:
        raise SpectrumError("samples must be a 1-D record of 4 or more points")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("samples hold nan or inf")
    if int(periods) != periods or periods < 1:
        raise SpectrumError(f"periods must be a positive whole number, not {periods}")
    periods = int(periods)
    if 2 * periods >= samples.size:
        raise SpectrumError(f"{periods} periods in {samples.size} samples put the tone at or above Nyquist")
    if (sample_rate is None) != (frequency is None):
        raise SpectrumError("give both sample_rate and frequency, or neither")
    if sample_rate is not None:
        span = samples.size * frequency / sample_rate
        if abs(span - periods) > 1e-6 * periods:
            raise SpectrumError(f"{samples.size} samples at {sample_rate:g} Hz hold {span:.6f} periods of "
                                f"{frequency:g} Hz, not {periods}")
    return samples, periods


def amplitudes(samples):
    """One-sided peak amplitude of every bin from DC to Nyquist."""
    count = len(samples)
    spectrum = np.abs(np.fft.rfft(samples)) / count
    spectrum[1:] *= 2
    if count % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def alias_bin(index, count):
    """The bin in 0..count/2 where a component at bin index of a count-point record lands."""
    folded = index % count
    return min(folded, count - folded)


def distortion(samples, periods, orders=9, sample_rate=None, frequency=None, above_nyquist="skip",
               leakage_limit_dbc=-80.0):
    """Fundamental, harmonics 2..orders and THD of a coherent record of periods tone periods.

    Harmonics above Nyquist are skipped, or with above_nyquist="fold" read at their alias bin.
    The bins beside the fundamental must stay leakage_limit_dbc below it, or the record is
    taken as not coherent.
    """
    samples, periods = _record(samples, periods, sample_rate, frequency)
    if above_nyquist not in ("skip", "fold"):
        raise SpectrumError(f"above_nyquist is 'skip' or 'fold', not {above_nyquist!r}")
    if orders < 2:
        raise SpectrumError("orders must be 2 or more")
    count = samples.size
    spectrum = amplitudes(samples)
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise SpectrumError("no tone at the fundamental bin")

    # harmonic bins
    bins = {}
    for order in range(2, orders + 1):
        index = order * periods
        if 2 * index > count and above_nyquist == "skip":
            continue
        target = alias_bin(index, count)
        if target in (0, periods):
            raise SpectrumError(f"harmonic {order} aliases onto {'DC' if target == 0 else 'the fundamental'}")
        bins[order] = target
    if not bins:
        raise SpectrumError("no harmonic lies below Nyquist")

    # coherence check beside the fundamental
    neighbours = [index for index in (periods - 1, periods + 1)
                  if 0 < index <= count // 2 and index not in bins.values()]
    if not neighbours:
        raise SpectrumError("no free bin beside the fundamental, so coherence can't be checked")
    leakage = 20 * math.log10(max(max(spectrum[neighbours]), 1e-300) / fundamental)
    if leakage > leakage_limit_dbc:
        raise SpectrumError(f"record is not coherent: bins beside the fundamental at {leakage:.1f} dBc "
                            f"(limit {leakage_limit_dbc:.1f})")

    # a bin shared by two harmonics counts once
    harmonics = {order: spectrum[index] for order, index in bins.items()}
    power = sum(spectrum[index] ** 2 for index in set(bins.values()))
    thd = 10 * math.log10(max(power, 1e-300) / fundamental ** 2)
    return Distortion(fundamental, harmonics, bins, thd, leakage)


def thd_dbc(samples, periods, **options):
    return distortion(samples, periods, **options).thd_dbc


def bin_amplitude(samples, periods, sample_rate=None, frequency=None):
    """Peak amplitude of the tone at bin periods of a coherent record (no leakage check)."""
    samples, periods = _record(samples, periods, sample_rate, frequency)
    return amplitudes(samples)[periods]


def sample_each_period(time, values, start, period, count, offset=0.0):
    """values at start + offset + k period, k = 0..count-1, interpolated linearly on the time axis."""
    time = np.real(np.asarray(time)).astype(float)
    values = np.asarray(values)
    if np.iscomplexobj(values):
        raise SpectrumError("values are complex; sample a transient")
    values = values.astype(float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise SpectrumError("time and values must be 1-D and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SpectrumError("time or values hold nan or inf")
    if np.any(np.diff(time) < 0):
        raise SpectrumError("time axis runs backwards")
    if period <= 0 or count < 1 or int(count) != count:
        raise SpectrumError("period must be positive and count a positive whole number")

    instants = start + offset + period * np.arange(int(count))
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise SpectrumError(f"sampling instants {instants[0]:.4g} to {instants[-1]:.4g} s fall outside the "
                            f"waveform's {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(instants, time, values)
