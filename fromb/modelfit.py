"""Model parameters fitted from the OTA and unit-capacitor block runs."""

import dataclasses
import math
import re

import numpy as np

from fromb import design, model

# drop of the OTA's differential gain that marks its output limit, as swing_6db_v of the ota bench
SWING_DROP_DB = 6.0
# OTA bench capacitors, in units a side
BENCH_FEEDBACK_UNITS = 24
BENCH_INPUT_UNITS = 11
# the phase left for settling: half the 500 ns period less the non-overlap and the delayed edges
SETTLE_TIME = 235e-9
# the CMFB's common-mode law is fitted up to this level a side, past the 1 Vpp swing (0.25 V) and
# inside the output limit at every corner
CMFB_FIT_LEVEL = 0.35
# the capacitors' swing a side at the 2 Vpp row, about the bias of the capacitors between vcmo and vcmi
CV_SWING = 0.5
VCMO_SHARE = 2.0 / 3.0
VCMI_SHARE = 0.152
INPUT_COMMON = 2.2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FitError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class OtaRun:
    vocm: float
    gain_db: float
    gbw_hz: float
    beta: float
    levels: np.ndarray
    gains_db: np.ndarray
    staircase_levels: np.ndarray
    staircase_common: np.ndarray


@dataclasses.dataclass(frozen=True)
class GainProfile:
    gain_db: float
    swing: float
    droop_db: float
    rms_error_db: float


def read_ota_log(text):
    """Figures and the gain against output level a side from the log of benches/ota_fit.sp."""
    figures = {}
    for name in ("vocm_v", "dc_gain_db", "gbw_mhz", "beta_1mhz"):
        found = re.findall(rf"^{name} = ({NUMBER})\s*$", text, re.M)
        if len(found) != 1:
            raise FitError(f"OTA log holds {len(found)} values of {name}, not one")
        figures[name] = float(found[0])
    points = re.findall(rf"^differential ({NUMBER}) gain ({NUMBER})\s*$", text, re.M)
    if len(points) < 3:
        raise FitError(f"OTA log holds {len(points)} points of gain against output level, too few to fit")
    levels = np.array([float(level) for level, _ in points])
    gains = np.array([float(gain) for _, gain in points])
    stairs = re.findall(rf"^staircase ({NUMBER}) common ({NUMBER})\s*$", text, re.M)
    if len(stairs) < 4:
        raise FitError(f"OTA log holds {len(stairs)} points of the common-mode staircase, too few to fit")
    stair_levels = np.array([abs(float(difference)) / 2 for difference, _ in stairs])
    stair_common = np.array([float(common) for _, common in stairs])
    values = list(figures.values()) + list(levels) + list(gains) + list(stair_levels) + list(stair_common)
    if not all(math.isfinite(value) for value in values):
        raise FitError("OTA log holds a value that is not finite")
    if figures["gbw_mhz"] <= 0 or not 0 < figures["beta_1mhz"] < 1:
        raise FitError(f"OTA bandwidth {figures['gbw_mhz']} MHz or feedback factor {figures['beta_1mhz']} "
                       f"is out of range")
    return OtaRun(figures["vocm_v"], figures["dc_gain_db"], figures["gbw_mhz"] * 1e6, figures["beta_1mhz"],
                  levels, gains, stair_levels, stair_common)


def gain_profile(levels, gains_db, gain_db, drop_db=SWING_DROP_DB):
    """Output limit a side, where the gain is drop_db below gain_db, and the droop in dB/V^2 inside it.

    The limit is the first crossing, interpolated linearly; the droop is the least-squares
    k of gain_db - k level^2 over the points inside the limit. A point above gain_db counts
    as no drop, because at slow one half's output conductance can cross zero and peak the
    differential gain, which the model does not take as extra gain.
    """
    levels = np.asarray(levels, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    if levels.ndim != 1 or levels.shape != gains_db.shape or levels.size < 2:
        raise FitError("levels and gains must be 1-D and of equal length, 2 points or more")
    if np.any(levels <= 0) or np.any(np.diff(levels) <= 0):
        raise FitError("levels must be positive and rising")
    floor = gain_db - drop_db
    below = np.nonzero(gains_db < floor)[0]
    if below.size == 0:
        raise FitError(f"gain never falls {drop_db:g} dB below {gain_db:.2f} dB up to {levels[-1]:.3f} V")
    index = int(below[0])
    if index == 0:
        raise FitError(f"gain is {drop_db:g} dB down at the first level, {levels[0]:.3f} V")
    x1, x2 = levels[index - 1], levels[index]
    g1, g2 = gains_db[index - 1], gains_db[index]
    swing = float(x1 + (g1 - floor) * (x2 - x1) / (g1 - g2))

    inside = levels[:index]
    drop = np.maximum(gain_db - gains_db[:index], 0.0)
    droop = float(np.sum(drop * inside ** 2) / np.sum(inside ** 4))
    residual = drop - droop * inside ** 2
    return GainProfile(float(gain_db), swing, droop, float(np.sqrt(np.mean(residual ** 2))))


@dataclasses.dataclass(frozen=True)
class CommonModeLaw:
    """Output common mode against level a side: shift(L) = slope / 2 ln(1 - (L / overdrive)^2)."""
    slope: float
    overdrive: float
    rms_error: float
    points: int

    def shift(self, level):
        return self.slope / 2 * np.log(1 - (np.asarray(level, dtype=float) / self.overdrive) ** 2)


def golden_minimum(function, low, high, steps=60):
    """Abscissa of the least value of a function with one minimum between low and high."""
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(steps):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if function(first) < function(second):
            high = second
        else:
            low = first
    return 0.5 * (low + high)


def common_mode_law(levels, common, fit_level=CMFB_FIT_LEVEL):
    """Fit of the CMFB's common-mode law to a staircase whose first point is at zero level.

    Only levels up to fit_level enter. For a given overdrive the shift is linear in the slope, so
    the overdrive alone is searched, from just above the highest level fitted to 5 V.
    """
    levels = np.asarray(levels, dtype=float)
    common = np.asarray(common, dtype=float)
    if levels.ndim != 1 or levels.shape != common.shape or levels.size < 2:
        raise FitError("staircase levels and common modes must be 1-D and of equal length")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(common))):
        raise FitError("staircase holds nan or inf")
    if abs(levels[0]) > 1e-3:
        raise FitError(f"staircase starts at {levels[0]:.4f} V a side, not at zero")
    if np.any(np.diff(levels) <= 0):
        raise FitError("staircase levels must rise")
    inside = (levels > 0) & (levels <= fit_level)
    if np.count_nonzero(inside) < 3:
        raise FitError(f"only {np.count_nonzero(inside)} staircase levels lie up to {fit_level:g} V a side")
    level, shift = levels[inside], common[inside] - common[0]

    def solve(overdrive):
        shape = 0.5 * np.log(1 - (level / overdrive) ** 2)
        slope = float(shape @ shift / (shape @ shape))
        return slope, float(np.sqrt(np.mean((slope * shape - shift) ** 2)))

    overdrive = golden_minimum(lambda value: solve(value)[1], 1.02 * level.max(), 5.0)
    slope, error = solve(overdrive)
    return CommonModeLaw(slope, float(overdrive), error, int(level.size))


def ota_input_capacitance(beta, unit_cap, bottom_share, feedback_units=BENCH_FEEDBACK_UNITS,
                          input_units=BENCH_INPUT_UNITS):
    """Capacitance at an OTA input that the bench's feedback factor leaves beside its own capacitors."""
    if not 0 < beta < 1:
        raise FitError(f"feedback factor {beta} is out of range")
    gates = (feedback_units + input_units) * unit_cap
    total = feedback_units * unit_cap / beta
    remainder = total - gates * (1 + bottom_share)
    if remainder < -0.05 * total:
        raise FitError(f"feedback factor {beta:.4f} is above what the bench's capacitors alone allow")
    return max(remainder, 0.0)


def capacitor_bias(vdd):
    """Bias of a capacitor between vcmo and vcmi, and the plate level vcmi, at the supply vdd."""
    return (VCMO_SHARE - VCMI_SHARE) * vdd, VCMI_SHARE * vdd


def capacitor_window(vdd, swing=CV_SWING):
    """Lowest and highest voltage across a capacitor at the supply vdd.

    The input branch samples the 2.2 V input common mode, while every other capacitor's gate sits at
    vcmo, so the window reaches the swing beyond both biases.
    """
    bias, _ = capacitor_bias(vdd)
    shift = INPUT_COMMON - VCMO_SHARE * vdd
    return bias - swing + min(shift, 0.0), bias + swing + max(shift, 0.0)


@dataclasses.dataclass(frozen=True)
class InversionFit:
    """C(V) = full (1 - slope / (V - threshold) + linear (V - bias)), and its value c0 at bias."""
    full: float
    threshold: float
    slope: float
    linear: float
    bias: float
    low: float
    high: float
    points: int
    rms_error: float

    def capacitance(self, voltage):
        voltage = np.asarray(voltage, dtype=float)
        return self.full * (1 - self.slope / (voltage - self.threshold) + self.linear * (voltage - self.bias))

    @property
    def c0(self):
        return float(self.capacitance(self.bias))

    @property
    def a1(self):
        """First-order coefficient of C about the bias, over c0."""
        overdrive = self.bias - self.threshold
        return self.full * (self.slope / overdrive ** 2 + self.linear) / self.c0

    @property
    def a2(self):
        overdrive = self.bias - self.threshold
        return -self.full * self.slope / overdrive ** 3 / self.c0


def inversion_fit(voltage, capacitance, bias, low, high):
    """Least-squares fit of the strong-inversion law over low to high.

    For a given threshold the law is linear in its other three terms, so the threshold alone is
    searched. The data must cover the window, and the threshold must lie below it.
    """
    voltage = np.asarray(voltage, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if voltage.ndim != 1 or voltage.shape != capacitance.shape:
        raise FitError("C-V data must be 1-D and of equal length")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(capacitance))):
        raise FitError("C-V data hold nan or inf")
    if not low < bias < high:
        raise FitError(f"bias {bias:.3f} V lies outside the window {low:.3f} to {high:.3f} V")
    tolerance = 1e-6
    if voltage.min() > low + tolerance or voltage.max() < high - tolerance:
        raise FitError(f"data {voltage.min():.3f} to {voltage.max():.3f} V do not cover {low:.3f} to {high:.3f} V")
    inside = (voltage >= low - tolerance) & (voltage <= high + tolerance)
    v, c = voltage[inside], capacitance[inside]
    if v.size < 8 or np.any(c <= 0):
        raise FitError(f"{v.size} points in the window, or a capacitance of zero or less")

    def solve(threshold):
        design_matrix = np.column_stack((np.ones_like(v), 1 / (v - threshold), v - bias))
        terms, *_ = np.linalg.lstsq(design_matrix, c, rcond=None)
        return terms, float(np.sqrt(np.mean((design_matrix @ terms - c) ** 2)))

    # coarse scan, then golden-section refinement about the best point
    candidates = np.arange(low - 1.5, low - 0.02, 0.01)
    best = int(np.argmin([solve(threshold)[1] for threshold in candidates]))
    threshold = golden_minimum(lambda value: solve(value)[1], candidates[max(best - 1, 0)],
                               candidates[min(best + 1, candidates.size - 1)])
    (full, inverse, slope_term), error = solve(threshold)
    if not full > 0 or not -inverse / full > 0:
        raise FitError(f"C-V over {low:.3f} to {high:.3f} V does not follow the strong-inversion law")
    return InversionFit(float(full), float(threshold), float(-inverse / full), float(slope_term / full), bias,
                        low, high, int(v.size), error / float(full))


def capacitor(voltage, capacitance, bias, bottom, low, high):
    """The strong-inversion fit over low to high and the bottom-plate share of its value at bias."""
    result = inversion_fit(voltage, capacitance, bias, low, high)
    if not bottom > 0:
        raise FitError(f"bottom-plate capacitance {bottom} is not positive")
    return result, bottom / result.c0


def parameters(ota, profile, cv, bottom_share, vdd, common_law):
    """model.Parameters from the fits, with the design's unit counts and banks."""
    _, ideal = design.corrected_ratios()
    units, _ = design.round_to_units(ideal)
    banks = design.choose_banks(units)
    input_cap = ota_input_capacitance(ota.beta, cv.c0, bottom_share)
    return model.Parameters(
        VDD=vdd, INPUT_COMMON=INPUT_COMMON, VCMO_SHARE=VCMO_SHARE, VCMI_SHARE=VCMI_SHARE,
        UNIT_CAP=cv.c0, CV_BIAS=cv.bias, CV_THRESHOLD=cv.threshold, CV_SLOPE=cv.slope, CV_LINEAR=cv.linear,
        BOTTOM_SHARE=bottom_share,
        OTA_GAIN_DB=profile.gain_db, OTA_DROOP_DB=profile.droop_db, OTA_GBW=ota.gbw_hz,
        CMFB_SLOPE=common_law.slope, CMFB_OVERDRIVE=common_law.overdrive,
        OTA_INPUT_CAP=input_cap, SWING_LOW=ota.vocm - profile.swing, SWING_HIGH=ota.vocm + profile.swing,
        SETTLE_TIME=SETTLE_TIME, INTEGRATING1=units.integrating1, INPUT1=units.input1,
        FEEDBACK1=units.feedback1, INTEGRATING2=units.integrating2, INPUT2=units.coupling2,
        FEEDBACK2=units.damping2, BANK1=banks.bank1, BANK2=banks.bank2)


def feedback_factor(integrating, branches, parameters):
    """Feedback factor of an integrator with branches units on its summing node, as the model takes it."""
    unit = parameters.UNIT_CAP
    fixed = (integrating + branches) * parameters.BOTTOM_SHARE * unit + parameters.OTA_INPUT_CAP
    return integrating * unit / ((integrating + branches) * unit + fixed)


def feedback_factors(parameters):
    p = parameters
    return {"beta_int1_p2": feedback_factor(p.INTEGRATING1, p.INPUT1 + p.FEEDBACK1, p),
            "beta_int1_p1": feedback_factor(p.INTEGRATING1, 0, p),
            "beta_int2_p2": feedback_factor(p.INTEGRATING2, p.INPUT2 + p.FEEDBACK2, p),
            "beta_int2_p1": feedback_factor(p.INTEGRATING2, 0, p)}


def settling_error(beta, parameters):
    return math.exp(-parameters.SETTLE_TIME * 2 * math.pi * parameters.OTA_GBW * beta)
