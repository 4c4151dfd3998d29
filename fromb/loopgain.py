"""Loop gain from voltage and current injection at one break, and its margins."""

from dataclasses import dataclass
import math

import numpy as np


class LoopGainError(ValueError):
    pass


@dataclass
class Margin:
    crossover_hz: float
    phase_margin_deg: float
    low_frequency_db: float


def differential(positive, negative, limit=1.0):
    """positive - negative of a probe driven in antiphase; common mode over limit times it raises.

    A drawn half is not the exact mirror of the other, so some common mode comes with the
    difference where the loop gain is high; a probe driven in phase gives mostly common mode.
    """
    positive = np.asarray(positive, dtype=complex)
    negative = np.asarray(negative, dtype=complex)
    if positive.shape != negative.shape:
        raise LoopGainError("the two sides of a differential probe differ in length")
    difference = positive - negative
    common = 0.5 * (positive + negative)
    if np.any(np.abs(common) > limit * np.abs(difference)):
        raise LoopGainError("the probe drives common mode, so it does not break a differential loop")
    return difference


def voltage_ratio(forward, back):
    """Tv, the returned voltage over the injected one at the break."""
    forward = np.asarray(forward, dtype=complex)
    if np.any(forward == 0):
        raise LoopGainError("no forward voltage at the break")
    return -np.asarray(back, dtype=complex) / forward


def current_ratio(returned, injected):
    """Ti from the current that returns through the break's voltage source, per injected current.

    A differential injection of +1 and -1 on the two sides injects 2 into the difference.
    """
    returned = np.asarray(returned, dtype=complex)
    if not injected > 0:
        raise LoopGainError(f"injected current must be positive, not {injected}")
    if np.any(returned == injected):
        raise LoopGainError("all the injected current returns, so the break is shorted")
    return returned / (injected - returned)


def middlebrook(tv, ti):
    """Loop gain from the voltage and current ratios (Middlebrook's combination)."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape:
        raise LoopGainError("voltage and current ratios differ in length")
    return (tv * ti - 1) / (tv + ti + 2)


def margin(frequency, loop, low_frequency=1e3):
    """First 0 dB crossing of a falling loop gain, the phase margin there and the gain at low_frequency."""
    frequency = np.real(np.asarray(frequency)).astype(float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or frequency.size < 3:
        raise LoopGainError("frequency and loop gain must be 1-D and of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise LoopGainError("frequency or loop gain hold nan or inf")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopGainError("frequencies must be positive and rising")
    if not frequency[0] <= low_frequency <= frequency[-1]:
        raise LoopGainError(f"{low_frequency:g} Hz is outside the sweep")

    magnitude = 20 * np.log10(np.maximum(np.abs(loop), 1e-300))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 0:
        raise LoopGainError(f"loop gain starts at {magnitude[0]:.1f} dB, so it has no crossover")
    falling = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if falling.size == 0:
        raise LoopGainError("loop gain never falls through 0 dB")
    index = falling[0]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    log_f = np.log(frequency[index]) + share * (np.log(frequency[index + 1]) - np.log(frequency[index]))
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])

    # the phase of a negative-feedback loop gain starts near 0 (or a multiple of 360)
    start = phase[0] - 360 * round(phase[0] / 360)
    if abs(start) > 90:
        raise LoopGainError(f"loop gain starts at {start:.0f} degrees, so the loop is not negative feedback")
    crossing_phase -= phase[0] - start
    low = np.interp(math.log(low_frequency), np.log(frequency), magnitude)
    return Margin(float(math.exp(log_f)), float(180 + crossing_phase), float(low))
