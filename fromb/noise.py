"""Output noise estimate of the clocked filter from .noise runs.

ngspice has no periodic noise analysis, so every figure here is an estimate. Each
source is a voltage that the filter samples once a period in some phase: the
ratio-weighted sum of an integrator's branch voltages, or the output itself. Its
.noise density in that phase's frozen network is kept as it is below fs/2, what lies
above fs/2 is folded white into the band, and the sampled sequence reaches the output
through its own transfer, so that noise shared by two branches adds in amplitude.
"""

from dataclasses import dataclass, field
import math

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class NoiseError(ValueError):
    pass


@dataclass
class Source:
    name: str
    phases: list
    transfer: object


@dataclass
class NoiseEstimate:
    terms_uvrms: dict
    total_uvrms: float
    band_hz: tuple
    label: str = "estimate from .noise (sampled sources in band with what lies above fs/2 folded)"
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


def sampled_density(frequency, density, grid, sample_rate=2e6, band_top=None, unit="V/rtHz"):
    """Density in V^2/Hz on grid (within 0..fs/2) of a voltage sampled at sample_rate.

    The density below fs/2 is kept as it is, and the variance between fs/2 and band_top
    (the sweep's end by default) is folded white into 0..fs/2.
    """
    frequency, power = _density(frequency, density, unit)
    grid = np.asarray(grid, dtype=float)
    nyquist = sample_rate / 2
    band_top = frequency[-1] if band_top is None else band_top
    if grid.ndim != 1 or grid.size < 2 or grid[0] < frequency[0] or grid[-1] > nyquist:
        raise NoiseError(f"grid must lie within the sweep from {frequency[0]:g} Hz and below fs/2")
    if not nyquist < band_top <= frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"the sweep must reach past fs/2 to {band_top:g} Hz, not stop at {frequency[-1]:g} Hz")
    in_band = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(power, 1e-300))))
    folded = integrate_density(frequency, power, "V2/Hz", nyquist, band_top) / nyquist
    return in_band + folded


def source_variance(source, sample_rate=2e6, f_low=10.0, f_high=100e3, band_top=None, points=20001,
                    unit="V/rtHz"):
    """Output variance in V^2 over [f_low, f_high] of one source, summed over the phases it is sampled in."""
    if not isinstance(source, Source):
        raise NoiseError("sources must be Source entries")
    if not 0 < f_low < f_high <= sample_rate / 2:
        raise NoiseError(f"band {f_low:g} to {f_high:g} Hz must lie within 0 to fs/2")
    if not callable(source.transfer):
        raise NoiseError(f"source {source.name}: transfer must be a callable of z")
    if not source.phases:
        raise NoiseError(f"source {source.name} is sampled in no phase")

    grid = np.linspace(f_low, f_high, points)
    z = np.exp(2j * np.pi * grid / sample_rate)
    try:
        gain = np.asarray(source.transfer(z), dtype=complex)
        if gain.shape != z.shape:
            raise ValueError
    except (TypeError, ValueError):
        gain = np.array([complex(source.transfer(point)) for point in z])
    if not np.all(np.isfinite(gain)):
        raise NoiseError(f"source {source.name}: transfer is not finite on the band")

    density = np.zeros_like(grid)
    for entry in source.phases:
        try:
            frequency, values = entry
        except (TypeError, ValueError):
            raise NoiseError(f"source {source.name}: each phase is a (frequency, density) pair") from None
        density += sampled_density(frequency, values, grid, sample_rate, band_top, unit)
    shaped = np.abs(gain) ** 2 * density
    step = grid[1] - grid[0]
    return float(step * (shaped.sum() - 0.5 * (shaped[0] + shaped[-1])))


def estimate(sources, sample_rate=2e6, f_low=10.0, f_high=100e3, band_top=None, unit="V/rtHz"):
    """Total output noise in uVrms, with each source's term, all estimates."""
    variances = {}
    for source in sources:
        if not isinstance(source, Source):
            raise NoiseError("sources must be Source entries")
        if source.name in variances:
            raise NoiseError(f"source name {source.name!r} is used twice")
        variances[source.name] = source_variance(source, sample_rate, f_low, f_high, band_top, unit=unit)
    if not variances:
        raise NoiseError("no noise source")

    terms = {name: math.sqrt(value) * 1e6 for name, value in variances.items()}
    total = math.sqrt(sum(variances.values())) * 1e6
    return NoiseEstimate(terms, total, (f_low, f_high), variances=variances)


def probe_expression(terms):
    """A behavioural-source expression for the weighted sum of differential voltages.

    terms is a list of (weight, plus, minus) with node names; the noise of one probe
    keeps every correlation between its terms.
    """
    if not terms:
        raise NoiseError("a probe needs one term or more")
    parts = []
    for weight, plus, minus in terms:
        if not math.isfinite(weight) or weight == 0:
            raise NoiseError(f"probe weight {weight} is not usable")
        parts.append(f"({weight:.9g})*(v({plus})-v({minus}))")
    return " + ".join(parts)


def check_floor(frequency, density, band_top, sweep_top, spread):
    """Refuse a sweep that stops short of sweep_top, or whose density above band_top is no flat floor.

    Above band_top the terminal density of a gate capacitor is its own series-resistance
    noise, which the stored charge does not see, so the band may stop there only if what
    lies beyond is such a floor (it falls by at most spread times).
    """
    frequency = np.real(np.asarray(frequency)).astype(float)
    density = np.real(np.asarray(density)).astype(float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError("frequency and density must be 1-D and of equal length")
    if frequency[-1] < sweep_top * 0.99:
        raise NoiseError(f"the sweep stops at {frequency[-1]:g} Hz, short of {sweep_top:g} Hz")
    floor = density[frequency >= band_top]
    if floor.size < 2:
        raise NoiseError(f"fewer than two points above {band_top:g} Hz")
    if not np.all(floor > 0):
        raise NoiseError(f"density above {band_top:g} Hz is not positive")
    if floor.max() > spread * floor.min():
        raise NoiseError(f"the density above {band_top:g} Hz falls by {floor.max() / floor.min():.2f} times, "
                         f"so it is no floor")
