"""Branch ratios and unit counts of the biquad.

The filter is the low-Q Fleischer-Laker loop of two bottom-plate integrators
that all sample in p1 and transfer in p2:

    (z - 1) V1   = a1 z^(1/2) Vin - a2 Vout
    (z - 1 + d) Vout = b V1

so that

    H(z) = a1 b z^(1/2) / (z^2 + (d - 2) z + 1 - d + a2 b).

Run as ``python3 -m fromb.design`` to print the design.
"""

import argparse
import dataclasses
import sys

import numpy as np
from scipy import optimize

FS = 2e6
FC = 100e3
UNIT_PF = 0.089
MIN_SAMPLING_UNITS = 7
TOLERANCE = 0.005
CODE_TOLERANCE = 0.01
Q_TOLERANCE = 0.01
GRID = np.linspace(1.0, FS / 2 - 1.0, 20001)


def bilinear_butterworth(f_analog, fs=FS):
    """Denominator [1, c1, c0] of a bilinear second-order Butterworth prewarped at f_analog."""
    omega = 2 * fs * np.tan(np.pi * f_analog / fs)
    k = 2 * fs
    a0 = k * k + np.sqrt(2) * omega * k + omega * omega
    a1 = 2 * omega * omega - 2 * k * k
    a2 = k * k - np.sqrt(2) * omega * k + omega * omega
    return np.array([1.0, a1 / a0, a2 / a0])


@dataclasses.dataclass(frozen=True)
class Ratios:
    a1: float
    a2: float
    b: float
    d: float

    def denominator(self):
        return np.array([1.0, self.d - 2.0, 1.0 - self.d + self.a2 * self.b])

    def response(self, f, fs=FS):
        """Vout/Vin and V1/Vin at the frequencies f."""
        z = np.exp(2j * np.pi * np.asarray(f) / fs)
        den = np.polyval(self.denominator(), z)
        vout = self.a1 * self.b * np.sqrt(z) / den
        v1 = vout * (z - 1 + self.d) / self.b
        return vout, v1

    def source_transfers(self):
        """Transfer to Vout of a sequence sampled into each integrator, and of the output's own noise.

        A charge (in volts on the integrating capacitor) sampled into integrator 1 reaches
        the output through b / D, one sampled into integrator 2 through (z - 1) / D, and
        noise on the output itself, which the feedback and damping branches sample and
        cancel, through (z - 1)^2 / D.
        """
        def transfer(numerator):
            return lambda z: numerator(z) / np.polyval(self.denominator(), z)

        return {
            "int1": transfer(lambda z: self.b * np.ones_like(z)),
            "int2": transfer(lambda z: z - 1),
            "output": transfer(lambda z: (z - 1) ** 2),
        }


def f3db(ratios, fs=FS):
    """-3 dB frequency and DC gain in dB of the sampled-data response."""
    magnitude = np.abs(ratios.response(GRID, fs)[0])
    dc = abs(ratios.response(0.0, fs)[0])
    below = np.nonzero(magnitude < dc / np.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("no -3 dB point below fs/2")
    i = below[0]
    level = 20 * np.log10(magnitude[i - 1:i + 1] / dc)
    f = np.interp(-3.0103, level[::-1], GRID[i - 1:i + 1][::-1])
    return f, 20 * np.log10(dc)


def ratios_for(f_analog, fs=FS):
    """Ratios whose poles are the bilinear Butterworth at f_analog, scaled for range."""
    _, c1, c0 = bilinear_butterworth(f_analog, fs)
    d = c1 + 2.0
    loop = c0 - 1.0 + d
    trial = Ratios(a1=loop, a2=loop, b=1.0, d=d)
    vout, v1 = trial.response(GRID, fs)
    b = np.max(np.abs(v1)) / np.max(np.abs(vout))
    return Ratios(a1=loop / b, a2=loop / b, b=b, d=d)


def corrected_ratios(fc=FC, fs=FS):
    """Move the poles so that the realised numerator puts -3 dB exactly at fc."""
    def error(f_analog):
        return f3db(ratios_for(f_analog, fs), fs)[0] - fc

    f_analog = optimize.brentq(error, 0.8 * fc, 1.2 * fc, xtol=1e-3)
    return f_analog, ratios_for(f_analog, fs)


@dataclasses.dataclass(frozen=True)
class Units:
    integrating1: int
    input1: int
    feedback1: int
    integrating2: int
    coupling2: int
    damping2: int

    def ratios(self):
        return Ratios(a1=self.input1 / self.integrating1, a2=self.feedback1 / self.integrating1,
                      b=self.coupling2 / self.integrating2, d=self.damping2 / self.integrating2)

    def total(self):
        return sum(dataclasses.astuple(self))

    def at_code(self, code, banks):
        """Units with the banks of the cutoff code joined to the integrating capacitors."""
        return dataclasses.replace(self, integrating1=self.integrating1 + code * banks.bank1,
                                   integrating2=self.integrating2 + code * banks.bank2)


@dataclasses.dataclass(frozen=True)
class Banks:
    """Smaller bank of each integrator; the larger bank is twice it, so code n joins n of them."""
    bank1: int
    bank2: int


def quality(ratios, fs=FS):
    """Q of the pole pair, mapped to s by the impulse-invariant z = exp(sT)."""
    pole = np.log(np.roots(ratios.denominator())[0].astype(complex)) * fs
    return abs(pole) / (-2 * pole.real)


def code_errors(units, banks, fc=FC, fs=FS):
    """Relative -3 dB error against fc / (code + 1) and Q of every code."""
    rows = []
    for code in range(4):
        ratios = units.at_code(code, banks).ratios()
        f, _ = f3db(ratios, fs)
        rows.append((code, f, f / (fc / (code + 1)) - 1.0, quality(ratios, fs)))
    return rows


def choose_banks(units, fc=FC, fs=FS):
    """Bank sizes that put codes 01 to 11 at fc/2, fc/3 and fc/4 with Q of code 00.

    Each integrator gets its own bank weight. Stepping both integrating capacitors by the
    same factor would move the cutoff to 44, 29 and 21 kHz and Q to 0.65, because the
    damping branch is large against a clock period; different weights in the two
    integrators hold both with the damping branch unswitched.
    """
    q0 = quality(units.ratios(), fs)
    best = None
    for bank1 in range(units.integrating1 // 2, units.integrating1 + 1):
        for bank2 in range(units.integrating2 // 2, units.integrating2 + 1):
            banks = Banks(bank1, bank2)
            rows = code_errors(units, banks, fc, fs)[1:]
            key = max(max(abs(r[2]) / CODE_TOLERANCE, abs(r[3] / q0 - 1) / Q_TOLERANCE) for r in rows)
            if best is None or key < best[0]:
                best = (key, banks)
    if best[0] > 1:
        raise ValueError("no bank sizes meet the code tolerances")
    return best[1]


def round_to_units(ideal, fc=FC, fs=FS, max_integrating=48):
    """Smallest array, by total units, whose rounded ratios keep -3 dB within tolerance."""
    best = None
    for n1 in range(MIN_SAMPLING_UNITS, max_integrating + 1):
        for n2 in range(MIN_SAMPLING_UNITS, max_integrating + 1):
            sampling = round(ideal.a1 * n1)
            units = Units(n1, sampling, sampling, n2, round(ideal.b * n2), round(ideal.d * n2))
            if min(units.input1, units.coupling2, units.damping2) < MIN_SAMPLING_UNITS:
                continue
            f, _ = f3db(units.ratios(), fs)
            error = abs(f / fc - 1.0)
            if error > TOLERANCE:
                continue
            key = (units.total(), error)
            if best is None or key < best[0]:
                best = (key, units, f)
    if best is None:
        raise ValueError("no unit counts meet the tolerance")
    return best[1], best[2]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)

    bilinear = bilinear_butterworth(FC)
    f_analog, ideal = corrected_ratios()
    f_ideal, gain_ideal = f3db(ideal)
    units, f_units = round_to_units(ideal)
    rounded = units.ratios()
    _, gain_units = f3db(rounded)
    vout, v1 = rounded.response(GRID)
    poles = np.roots(rounded.denominator())

    print(f"bilinear denominator at {FC / 1e3:.1f} kHz: z^2 {bilinear[1]:+.4f} z {bilinear[2]:+.4f}")
    print(f"numerator-corrected prewarp: {f_analog / 1e3:.3f} kHz")
    print(f"ideal ratios: a1 = a2 = {ideal.a1:.5f}, b = {ideal.b:.5f}, d = {ideal.d:.5f}")
    print(f"ideal f3db = {f_ideal / 1e3:.3f} kHz, gain = {gain_ideal:.4f} dB")
    print(f"integrator 1 scale b = {ideal.b:.4f} (peak V1 equals peak Vout)")
    print(f"units ({UNIT_PF} pF each): integrating1 {units.integrating1}, input1 {units.input1}, "
          f"feedback1 {units.feedback1}, integrating2 {units.integrating2}, "
          f"coupling2 {units.coupling2}, damping2 {units.damping2}, total {units.total()} a side")
    print(f"rounded ratios: a1 = a2 = {rounded.a1:.5f}, b = {rounded.b:.5f}, d = {rounded.d:.5f}")
    print(f"pole radius {abs(poles[0]):.4f}, peak V1/Vout {np.max(np.abs(v1)) / np.max(np.abs(vout)):.3f}")
    banks = choose_banks(units)
    print(f"banks: integrator 1 {banks.bank1} and {2 * banks.bank1} units, "
          f"integrator 2 {banks.bank2} and {2 * banks.bank2} units a side")
    for code, f, error, q in code_errors(units, banks):
        print(f"code {code:02b}: f3db {f / 1e3:.2f} kHz ({error * 100:+.2f}% from {FC / (code + 1) / 1e3:.2f}), Q {q:.3f}")
    print(f"f3db_khz = {f_units / 1e3:.3f}")
    print(f"gain_db = {gain_units:.4f}")
    print(f"f3db_error_pct = {abs(f_units / FC - 1) * 100:.3f}")
    if abs(f_units / FC - 1) > TOLERANCE:
        print("rounded ratios miss the -3 dB tolerance", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
