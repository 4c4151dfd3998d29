"""Low-frequency gain and -3 dB frequency from a clocked step response."""

from dataclasses import dataclass
import math

import numpy as np
from scipy.optimize import brentq


class StepResponseError(ValueError):
    pass


HALF_POWER_DB = 10 * math.log10(2)


@dataclass
class StepResult:
    gain: float
    gain_db: float
    f3db_hz: float
    baseline: float
    final: float
    impulse: np.ndarray


def impulse_response(samples, step_index, step_height, settle_fraction=1e-3, settle_count=10):
    """Impulse response per unit input, from samples taken once a clock period around a step.

    samples[step_index] is the first sample that can respond to the step, so every sample
    before it is taken as the rest level.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise StepResponseError("samples must be 1-D")
    if not np.all(np.isfinite(samples)):
        raise StepResponseError("samples hold nan or inf")
    if not math.isfinite(step_height) or step_height == 0:
        raise StepResponseError(f"step height {step_height} is not usable")
    if int(step_index) != step_index or step_index < 1:
        raise StepResponseError("step_index must leave one or more samples before the step")
    step_index = int(step_index)
    if samples.size - step_index < max(2 * settle_count, 8):
        raise StepResponseError(f"{samples.size - step_index} samples after the step are too few")

    before = samples[:step_index]
    after = samples[step_index:]
    baseline = before.mean()
    final = after[-settle_count:].mean()
    swing = abs(final - baseline)
    if swing == 0:
        raise StepResponseError("the output never moved")

    # rest before the step and settling after it
    if np.ptp(before) > settle_fraction * swing:
        raise StepResponseError(f"output was not at rest before the step (moved {np.ptp(before):.3g} against a "
                                f"swing of {swing:.3g}); check step_index")
    tail = np.ptp(after[-settle_count:])
    if tail > settle_fraction * swing:
        raise StepResponseError(f"output has not settled: last {settle_count} samples move {tail:.3g}, over "
                                f"{settle_fraction:g} of the {swing:.3g} swing")

    step = (after - baseline) / step_height
    return np.diff(np.concatenate(([0.0], step))), baseline, final


def dtft(impulse, frequency, sample_rate):
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    phase = np.exp(-2j * np.pi * np.outer(frequency / sample_rate, np.arange(len(impulse))))
    return phase @ impulse


def analyse(samples, step_index, step_height, sample_rate=2e6, settle_fraction=1e-3, settle_count=10,
            grid_points=4001, drop_db=HALF_POWER_DB):
    """Gain (final value over step height) and the first frequency where the gain is drop_db lower.

    A response that settles against the step (negative gain) raises, because a swapped
    polarity must not read as a good gain.
    """
    impulse, baseline, final = impulse_response(samples, step_index, step_height, settle_fraction, settle_count)
    gain = impulse.sum()
    if gain <= 0:
        raise StepResponseError(f"output settled against the step (gain {gain:.4g}); check the step sign "
                                f"or the output polarity")

    # first crossing on a grid, then refined on the DTFT itself
    target = gain * 10 ** (-drop_db / 20)
    grid = np.linspace(0, sample_rate / 2, grid_points)
    magnitude = np.abs(dtft(impulse, grid, sample_rate))
    below = np.nonzero(magnitude < target)[0]
    if below.size == 0:
        raise StepResponseError(f"gain never falls {drop_db:.2f} dB below its DC value up to fs/2")
    upper = below[0]
    if upper == 0:
        raise StepResponseError("gain is below its own DC value at DC")

    def excess(frequency):
        return abs(dtft(impulse, frequency, sample_rate)[0]) - target

    # a grid point can sit on the crossing itself
    lower = grid[upper - 1]
    if excess(lower) <= 0:
        f3db = lower
    else:
        f3db = brentq(excess, lower, grid[upper], xtol=1e-9 * sample_rate, rtol=1e-12)
    return StepResult(gain, 20 * math.log10(gain), f3db, baseline, final, impulse)
