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
               leakage_limit_dbc=-80.0, wrap=None):
    """Fundamental, harmonics 2..orders and THD of a coherent record of periods tone periods.

    Harmonics above Nyquist are skipped, or with above_nyquist="fold" read at their alias bin.
    The bins beside the fundamental must stay leakage_limit_dbc below it, or the record is
    taken as not coherent. Where no bin beside it is free (a one-period record), wrap, the
    sample one record after the first, must repeat the first within leakage_limit_dbc.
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
    if neighbours:
        leakage = 20 * math.log10(max(max(spectrum[neighbours]), 1e-300) / fundamental)
    elif wrap is not None and math.isfinite(wrap):
        leakage = 20 * math.log10(max(abs(wrap - samples[0]), 1e-300) / fundamental)
    else:
        raise SpectrumError("no free bin beside the fundamental and no wrap sample, so coherence can't be checked")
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
    if period <= 0 or count < 1 or int(count) != count:
        raise SpectrumError("period must be positive and count a positive whole number")
    return sample_at(time, values, start + offset + period * np.arange(int(count)))


def sample_at(time, values, instants):
    """values at each of instants, interpolated linearly on the time axis."""
    time = np.real(np.asarray(time)).astype(float)
    values = np.asarray(values)
    if np.iscomplexobj(values):
        raise SpectrumError("values are complex; sample a transient")
    values = values.astype(float)
    instants = np.asarray(instants, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise SpectrumError("time and values must be 1-D and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SpectrumError("time or values hold nan or inf")
    if np.any(np.diff(time) < 0):
        raise SpectrumError("time axis runs backwards")
    if instants.ndim != 1 or instants.size < 1 or not np.all(np.isfinite(instants)):
        raise SpectrumError("instants must be a 1-D list of finite times")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise SpectrumError(f"sampling instants {instants.min():.4g} to {instants.max():.4g} s fall outside the "
                            f"waveform's {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(instants, time, values)

@dataclass
class Ripple:
    amplitude: float
    phase: float
    offset: float
    drift: float
    residual: float


def ripple_fit(time, samples, frequency):
    """Least-squares sine at a known frequency beside an offset and a linear drift.

    drift is the fitted line's change over the record, and residual the rms of what the
    fit leaves. The record must span one period of frequency or more.
    """
    time = np.asarray(time, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if time.ndim != 1 or time.shape != samples.shape or time.size < 8:
        raise SpectrumError("time and samples must be 1-D records of equal length, 8 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(samples))):
        raise SpectrumError("time or samples hold nan or inf")
    if not frequency > 0:
        raise SpectrumError(f"frequency must be positive, not {frequency}")
    span = time[-1] - time[0]
    if span * frequency < 1 - 1e-9:
        raise SpectrumError(f"record of {span:.4g} s is shorter than one period of {frequency:g} Hz")

    middle = 0.5 * (time[0] + time[-1])
    phase = 2 * np.pi * frequency * time
    basis = np.column_stack((np.ones_like(time), (time - middle) / span, np.sin(phase), np.cos(phase)))
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    offset, drift, in_phase, quadrature = coefficients
    residual = float(np.sqrt(np.mean((samples - basis @ coefficients) ** 2)))
    return Ripple(float(math.hypot(in_phase, quadrature)), float(math.atan2(quadrature, in_phase)),
                  float(offset), float(drift), residual)


def falling_edges(time, line, start, period, count, level=None):
    """The first falling crossing of level by line in each window [start + k period, start + (k + 1) period).

    level defaults to the middle of the line's swing over the windows. Each window must hold
    exactly one crossing, so a stopped or doubled clock fails.
    """
    time = np.real(np.asarray(time)).astype(float)
    line = np.real(np.asarray(line)).astype(float)
    if time.ndim != 1 or time.shape != line.shape or time.size < 2:
        raise SpectrumError("time and line must be 1-D and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(line))):
        raise SpectrumError("time or line hold nan or inf")
    if period <= 0 or count < 1 or int(count) != count:
        raise SpectrumError("period must be positive and count a positive whole number")
    end = start + period * int(count)
    if start < time[0] or end > time[-1]:
        raise SpectrumError(f"windows {start:.4g} to {end:.4g} s fall outside the waveform's "
                            f"{time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time >= start) & (time <= end)
    if level is None:
        level = 0.5 * (line[inside].min() + line[inside].max())

    # crossings by linear interpolation
    above = line >= level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (line[index] - level) / (line[index] - line[index + 1])
    crossings = time[index] + fraction * (time[index + 1] - time[index])

    window = np.floor((crossings - start) / period).astype(int)
    edges = np.empty(int(count))
    for k in range(int(count)):
        found = crossings[window == k]
        if found.size != 1:
            raise SpectrumError(f"window {k} from {start + k * period:.6g} s holds {found.size} falling "
                                f"crossings of {level:.3g} V, not one")
        edges[k] = found[0]
    return edges
