"""Output noise estimate of the clocked filter from .noise runs.

ngspice has no periodic noise analysis, so every figure here is an estimate: the
hold-phase .noise density integrated in band, plus the noise that each switched
branch samples onto its capacitor, white after sampling and shaped by that branch's
transfer to the output.
"""

from dataclasses import dataclass, field
import math

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class NoiseError(ValueError):
    pass


@dataclass
class Branch:
    name: str
    variances: list
    transfer: object


@dataclass
class NoiseEstimate:
    terms_uvrms: dict
    total_uvrms: float
    band_hz: tuple
    label: str = "estimate from .noise (hold phase in band plus sampled branch terms)"
    variances: dict = field(default_factory=dict)

    def figures(self, prefix="noise"):
        """{name: uVrms} for printing, the total under prefix_uvrms."""
        found = {f"{prefix}_{name}_uvrms": value for name, value in self.terms_uvrms.items()}
        found[f"{prefix}_uvrms"] = self.total_uvrms
        return found


def ktc_variance(capacitance, temperature_c):
    """kT/C in V^2."""
    if not capacitance > 0 or not temperature_c > -KELVIN:
        raise NoiseError(f"kT/C needs a positive capacitance and temperature, not {capacitance}, {temperature_c}")
    return BOLTZMANN * (temperature_c + KELVIN) / capacitance


def _density(frequency, density, unit):
    frequency = np.real(np.asarray(frequency)).astype(float)
    density = np.asarray(density)
    if np.iscomplexobj(density):
        if np.any(np.imag(density) != 0):
            raise NoiseError("noise density is complex")
        density = np.real(density)
    density = density.astype(float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError("frequency and density must be 1-D and of equal length, 2 points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("frequency or density holds nan or inf")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequencies must be positive and rising")
    if np.any(density < 0):
        raise NoiseError(f"negative noise density at {frequency[np.argmax(density < 0)]:.4g} Hz")
    if unit == "V/rtHz":
        return frequency, density ** 2
    if unit == "V2/Hz":
        return frequency, density
    raise NoiseError(f"unit is 'V/rtHz' or 'V2/Hz', not {unit!r}")


def _power_law_integral(f1, f2, s1, s2):
    """Integral of segments that follow a power law between their end points (exact for white and 1/f^n)."""
    result = np.empty_like(f1)
    both = (s1 > 0) & (s2 > 0)
    flat = ~both
    result[flat] = 0.5 * (s1[flat] + s2[flat]) * (f2[flat] - f1[flat])
    slope = np.log(s2[both] / s1[both]) / np.log(f2[both] / f1[both])
    near = np.abs(slope + 1) < 1e-6
    a, b, c, d, n = f1[both], f2[both], s1[both], s2[both], slope
    value = np.where(near, c * a * np.log(b / a),
                     (d * b - c * a) / np.where(near, 1.0, n + 1))
    result[both] = value
    return result


def integrate_density(frequency, density, unit="V/rtHz", f_low=None, f_high=None):
    """Integral in V^2 of a noise density over [f_low, f_high] (default: the whole sweep)."""
    frequency, power = _density(frequency, density, unit)
    f_low = frequency[0] if f_low is None else f_low
    f_high = frequency[-1] if f_high is None else f_high
    if not f_low < f_high:
        raise NoiseError(f"empty band {f_low:g} to {f_high:g} Hz")
    if f_low < frequency[0] * (1 - 1e-9) or f_high > frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"band {f_low:g} to {f_high:g} Hz is not covered by the sweep "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")

    # clip to the band, with log-log interpolation at its ends
    edges = np.clip([f_low, f_high], frequency[0], frequency[-1])
    inside = (frequency > edges[0]) & (frequency < edges[1])
    grid = np.concatenate(([edges[0]], frequency[inside], [edges[1]]))
    values = np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(power, 1e-300)))
    values = np.exp(values)
    values[values < 1e-290] = 0.0
    return float(np.sum(_power_law_integral(grid[:-1], grid[1:], values[:-1], values[1:])))


def sampled_variance(frequency, density, unit="V/rtHz", tail_limit=0.01):
    """Variance in V^2 held on a branch capacitor: the .noise density integrated over its whole sweep.

    The sweep must reach well past the network's bandwidth. A 1/f^2 tail beyond the last
    point, estimated as S(f_max) f_max, over tail_limit of the total raises.
    """
    frequency, power = _density(frequency, density, unit)
    total = integrate_density(frequency, power, "V2/Hz")
    if total <= 0:
        raise NoiseError("sampled noise density integrates to zero")
    tail = power[-1] * frequency[-1]
    if tail > tail_limit * total:
        raise NoiseError(f"density has not rolled off at {frequency[-1]:.3g} Hz (tail {tail / total:.1%} of "
                         f"the total); extend the .noise sweep")
    return total


def sampled_term(variance, transfer, sample_rate=2e6, f_low=10.0, f_high=100e3, points=20001):
    """Output variance in V^2 from noise of variance V^2 sampled at sample_rate.

    After sampling the noise is white with a one-sided density variance / (fs/2); it reaches
    the output through transfer(z), evaluated on the unit circle over [f_low, f_high].
    """
    if not math.isfinite(variance) or variance < 0:
        raise NoiseError(f"sampled variance {variance} is not usable")
    if not 0 < f_low < f_high <= sample_rate / 2:
        raise NoiseError(f"band {f_low:g} to {f_high:g} Hz must lie within 0 to fs/2")
    if not callable(transfer):
        raise NoiseError("transfer must be a callable of z")

    frequency = np.linspace(f_low, f_high, points)
    z = np.exp(2j * np.pi * frequency / sample_rate)
    try:
        gain = np.asarray(transfer(z), dtype=complex)
        if gain.shape != z.shape:
            raise ValueError
    except (TypeError, ValueError):
        gain = np.array([complex(transfer(point)) for point in z])
    if not np.all(np.isfinite(gain)):
        raise NoiseError("transfer is not finite on the band")

    shaped = variance / (sample_rate / 2) * np.abs(gain) ** 2
    step = frequency[1] - frequency[0]
    return float(step * (shaped.sum() - 0.5 * (shaped[0] + shaped[-1])))


def estimate(hold_frequency, hold_density, branches, unit="V/rtHz", sample_rate=2e6, f_low=10.0, f_high=100e3):
    """Total output noise in uVrms, with each term, all estimates.

    branches is a list of Branch: a name, the variances sampled onto that branch in each
    phase (V^2, summed) and its transfer(z) to the differential output.
    """
    variances = {"hold": integrate_density(hold_frequency, hold_density, unit, f_low, f_high)}
    for branch in branches:
        if not isinstance(branch, Branch):
            raise NoiseError("branches must be Branch entries")
        if branch.name in variances:
            raise NoiseError(f"branch name {branch.name!r} is used twice")
        phases = list(branch.variances)
        if not phases:
            raise NoiseError(f"branch {branch.name} has no sampled variance")
        for value in phases:
            if value is None or not math.isfinite(value) or value < 0:
                raise NoiseError(f"branch {branch.name}: sampled variance {value} is not usable")
        variances[branch.name] = sampled_term(sum(phases), branch.transfer, sample_rate, f_low, f_high)

    terms = {name: math.sqrt(value) * 1e6 for name, value in variances.items()}
    total = math.sqrt(sum(variances.values())) * 1e6
    return NoiseEstimate(terms, total, (f_low, f_high), variances=variances)
