"""Model parameters fitted from the OTA and unit-capacitor block runs."""

import dataclasses
import math
import re

import numpy as np

from fromb import cvfit, design, model

# drop of the OTA's differential gain that marks its output limit, as swing_6db_v of the ota bench
SWING_DROP_DB = 6.0
# OTA bench capacitors, in units a side
BENCH_FEEDBACK_UNITS = 24
BENCH_INPUT_UNITS = 11
# the phase left for settling: half the 500 ns period less the non-overlap and the delayed edges
SETTLE_TIME = 235e-9
CV_HALF_WINDOW = 0.3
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
    values = list(figures.values()) + list(levels) + list(gains)
    if not all(math.isfinite(value) for value in values):
        raise FitError("OTA log holds a value that is not finite")
    if figures["gbw_mhz"] <= 0 or not 0 < figures["beta_1mhz"] < 1:
        raise FitError(f"OTA bandwidth {figures['gbw_mhz']} MHz or feedback factor {figures['beta_1mhz']} "
                       f"is out of range")
    return OtaRun(figures["vocm_v"], figures["dc_gain_db"], figures["gbw_mhz"] * 1e6, figures["beta_1mhz"],
                  levels, gains)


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


def capacitor(voltage, capacitance, bias, bottom, half_window=CV_HALF_WINDOW):
    """The C-V fit about bias (cvfit.fit) and the bottom-plate share of C0."""
    result = cvfit.fit(voltage, capacitance, bias, half_window)
    if not bottom > 0:
        raise FitError(f"bottom-plate capacitance {bottom} is not positive")
    return result, bottom / result.c0


def parameters(ota, profile, cv, bottom_share, vdd):
    """model.Parameters from the fits, with the design's unit counts and banks."""
    _, ideal = design.corrected_ratios()
    units, _ = design.round_to_units(ideal)
    banks = design.choose_banks(units)
    input_cap = ota_input_capacitance(ota.beta, cv.c0, bottom_share)
    return model.Parameters(
        VDD=vdd, INPUT_COMMON=INPUT_COMMON, VCMO_SHARE=VCMO_SHARE, VCMI_SHARE=VCMI_SHARE,
        UNIT_CAP=cv.c0, CV_BIAS=cv.bias, CV_A1=cv.a1, CV_A2=cv.a2, BOTTOM_SHARE=bottom_share,
        OTA_GAIN_DB=profile.gain_db, OTA_DROOP_DB=profile.droop_db, OTA_GBW=ota.gbw_hz,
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
