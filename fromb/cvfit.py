"""Voltage coefficients of a MOS gate capacitor and the distortion they predict.

The predictions follow "Harmonic Distortion Caused by Capacitors Implemented with MOSFET
Gates", Section III, (13b), and Section IV, (15a) and (15b), for strong inversion.

V is the gate voltage above the joined source and drain. For an n-channel gate held in
strong inversion the inversion charge grows with V, so C rises with V and a1 is positive.
Expanding (11) about VR gives a1 = +2 phi_t/(VR - VT)^2, the magnitude of (13b), and
a2 = -2 phi_t/|VR - VT|^3. The paper's series (9) prints the quadratic term with a plus
sign, which (7) and (11) do not support; only its magnitude enters (15b).
"""

from dataclasses import dataclass
import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


class CvError(ValueError):
    pass


@dataclass
class CvFit:
    c0: float
    a1: float
    a2: float
    bias: float
    half_window: float
    points: int
    rms_error: float


def thermal_voltage(temperature_c):
    if not temperature_c > -KELVIN:
        raise CvError(f"temperature {temperature_c} C is below absolute zero")
    return BOLTZMANN * (temperature_c + KELVIN) / CHARGE


def _curve(voltage, capacitance):
    voltage = np.asarray(voltage, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if voltage.ndim != 1 or voltage.shape != capacitance.shape or voltage.size < 5:
        raise CvError("voltage and capacitance must be 1-D and of equal length, 5 points or more")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(capacitance))):
        raise CvError("C-V data hold nan or inf")
    if np.any(capacitance <= 0):
        raise CvError("C-V data hold a capacitance of zero or less")
    order = np.argsort(voltage)
    voltage, capacitance = voltage[order], capacitance[order]
    if np.any(np.diff(voltage) <= 0):
        raise CvError("C-V data repeat a voltage")
    return voltage, capacitance


def fit(voltage, capacitance, bias, half_window=0.3):
    """Least-squares C = C0 (1 + a1 (V - VR) + a2 (V - VR)^2) over VR +- half_window.

    The data must cover the whole window, because a window cut on one side skews a1.
    """
    voltage, capacitance = _curve(voltage, capacitance)
    if not half_window > 0:
        raise CvError("half_window must be positive")
    tolerance = 1e-9 * max(1.0, half_window)
    if voltage[0] > bias - half_window + tolerance or voltage[-1] < bias + half_window - tolerance:
        raise CvError(f"data {voltage[0]:.3f} to {voltage[-1]:.3f} V do not cover {bias:.3f} +- {half_window:.3f} V")
    inside = np.abs(voltage - bias) <= half_window + tolerance
    if np.count_nonzero(inside) < 5:
        raise CvError(f"only {np.count_nonzero(inside)} points within {bias:.3f} +- {half_window:.3f} V")

    offset = voltage[inside] - bias
    design = np.column_stack((np.ones_like(offset), offset, offset ** 2))
    (c0, b1, b2), *_ = np.linalg.lstsq(design, capacitance[inside], rcond=None)
    if c0 <= 0:
        raise CvError("fitted C0 is not positive")
    error = capacitance[inside] - design @ np.array([c0, b1, b2])
    return CvFit(c0, b1 / c0, b2 / c0, bias, half_window, int(np.count_nonzero(inside)),
                 float(np.sqrt(np.mean(error ** 2))))


def threshold(voltage, capacitance):
    """Voltage where the inversion capacitance reaches half its plateau.

    The inversion part is C less its minimum below the plateau. The plateau is the largest C,
    so a curve that droops again at high V (gate depletion) keeps its peak as the plateau.
    """
    voltage, capacitance = _curve(voltage, capacitance)
    peak = int(np.argmax(capacitance))
    if peak == 0:
        raise CvError("capacitance never rises, so no inversion is seen")
    low = float(np.min(capacitance[:peak + 1]))
    half = low + 0.5 * (capacitance[peak] - low)

    # walk down from the plateau to the first point under half
    below = np.nonzero(capacitance[:peak + 1] < half)[0]
    if below.size == 0:
        raise CvError("no point below half the plateau")
    index = int(below[-1])
    v1, v2 = voltage[index], voltage[index + 1]
    c1, c2 = capacitance[index], capacitance[index + 1]
    return float(v1 + (half - c1) * (v2 - v1) / (c2 - c1))


def _overdrive(bias, vt, temperature_c):
    phi = thermal_voltage(temperature_c)
    overdrive = bias - vt
    if overdrive < 5 * phi:
        raise CvError(f"VR - VT = {overdrive:.3f} V is not strong inversion at {temperature_c} C")
    return phi, overdrive


def predicted_a1(bias, vt, temperature_c):
    """(13b): 2 phi_t / (VR - VT)^2, positive for a gate on the high side."""
    phi, overdrive = _overdrive(bias, vt, temperature_c)
    return 2 * phi / overdrive ** 2


def predicted_a2(bias, vt, temperature_c):
    """Quadratic term of (11) expanded about VR: -2 phi_t / |VR - VT|^3."""
    phi, overdrive = _overdrive(bias, vt, temperature_c)
    return -2 * phi / abs(overdrive) ** 3


def predicted_hd2(amplitude, bias, vt, temperature_c):
    """(15a): phi_t Vp / (2 (VR - VT)^2), as an amplitude ratio."""
    phi, overdrive = _overdrive(bias, vt, temperature_c)
    return phi * amplitude / (2 * overdrive ** 2)


def predicted_hd3(amplitude, bias, vt, temperature_c):
    """(15b): phi_t Vp^2 / (6 |VR - VT|^3), as an amplitude ratio."""
    phi, overdrive = _overdrive(bias, vt, temperature_c)
    return phi * amplitude ** 2 / (6 * abs(overdrive) ** 3)


def fitted_hd2(result, amplitude):
    """Second harmonic of the voltage across the fitted capacitor driven by a sine of charge."""
    return abs(result.a1) * amplitude / 4


def fitted_hd3(result, amplitude):
    """Third harmonic likewise, including the a1^2 term that (15b) drops."""
    return abs(result.a1 ** 2 / 2 - result.a2 / 3) * amplitude ** 2 / 4


def dbc(ratio):
    if not ratio > 0:
        raise CvError(f"ratio {ratio} has no dB value")
    return 20 * math.log10(ratio)
