import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from fromb import design

XSCHEM = Path(__file__).resolve().parents[1] / "xschem"


def test_bilinear_denominator():
    # z^2 - 1.5610 z + 0.6413 for 100 kHz at 2 MHz
    _, c1, c0 = design.bilinear_butterworth(100e3)
    assert c1 == pytest.approx(-1.5610, abs=5e-4)
    assert c0 == pytest.approx(0.6413, abs=5e-4)


def test_response_matches_a_direct_filter():
    ratios = design.Ratios(a1=0.18, a2=0.18, b=0.44, d=0.43)
    frequency = np.array([1e3, 50e3, 100e3, 300e3])
    vout, _ = ratios.response(frequency)
    _, expected = signal.freqz([ratios.a1 * ratios.b], ratios.denominator(), worN=frequency, fs=design.FS)
    assert np.allclose(np.abs(vout), np.abs(expected), rtol=1e-9)


def test_corrected_ratios_meet_the_cutoff():
    f_analog, ideal = design.corrected_ratios()
    f3db, gain = design.f3db(ideal)
    assert f3db == pytest.approx(100e3, rel=1e-5)
    assert gain == pytest.approx(0.0, abs=1e-9)

    # the constant numerator alone would put -3 dB near 102.5 kHz
    uncorrected = design.ratios_for(100e3)
    assert design.f3db(uncorrected)[0] == pytest.approx(102.5e3, rel=5e-3)
    assert f_analog < 100e3


def test_scaling_equalises_the_peaks():
    _, ideal = design.corrected_ratios()
    vout, v1 = ideal.response(design.GRID)
    assert np.max(np.abs(v1)) == pytest.approx(np.max(np.abs(vout)), rel=1e-6)


def test_rounded_units_meet_the_tolerance():
    _, ideal = design.corrected_ratios()
    units, f3db = design.round_to_units(ideal)
    assert abs(f3db / 100e3 - 1) <= design.TOLERANCE
    assert min(units.input1, units.coupling2, units.damping2) >= design.MIN_SAMPLING_UNITS


def test_a_halved_branch_misses_the_tolerance():
    units = design.Units(39, 7, 7, 16, 7, 7)
    halved = design.Units(39, 7, 7, 16, 7, 3)
    assert abs(design.f3db(units.ratios())[0] / 100e3 - 1) <= design.TOLERANCE
    assert abs(design.f3db(halved.ratios())[0] / 100e3 - 1) > design.TOLERANCE


def test_source_transfers_give_the_filter_and_its_nulls():
    ratios = design.Units(39, 7, 7, 16, 7, 7).ratios()
    transfers = ratios.source_transfers()
    z = np.exp(2j * np.pi * np.array([1e3, 80e3]) / design.FS)
    vout, _ = ratios.response(np.array([1e3, 80e3]))

    # an input sampled by a1 is a charge a1 Vin into integrator 1
    assert np.allclose(np.abs(ratios.a1 * transfers["int1"](z)), np.abs(vout))
    # a charge into integrator 1 reaches the output at 1 / a2 at DC
    assert abs(transfers["int1"](1.0 + 0j)) == pytest.approx(1 / ratios.a2, rel=1e-12)
    # integrator 1's loop nulls at DC what enters integrator 2 or sits on the output
    assert abs(transfers["int2"](1.0 + 0j)) == pytest.approx(0.0, abs=1e-12)
    assert abs(transfers["output"](1.0 + 0j)) == pytest.approx(0.0, abs=1e-12)
    assert abs(transfers["output"](-1.0 + 0j)) > 1


def fingers(cell, device):
    text = (XSCHEM / f"{cell}.sch").read_text()
    match = re.search(r"\{name=" + device + r"\n[^}]*?ng=(\d+)", text)
    assert match, f"{device} not found in {cell}"
    return int(match.group(1))


def test_schematics_carry_the_design_units():
    _, ideal = design.corrected_ratios()
    units, _ = design.round_to_units(ideal)
    for side in "pn":
        assert fingers("fromb_int1_core", f"MCF{side}") == units.integrating1
        assert fingers("fromb_int1_core", f"MSin{side}") == units.input1
        assert fingers("fromb_int1_core", f"MSfb{side}") == units.feedback1
        assert fingers("fromb_int2_core", f"MCF{side}") == units.integrating2
        assert fingers("fromb_int2_core", f"MSin{side}") == units.coupling2
        assert fingers("fromb_int2_core", f"MSfb{side}") == units.damping2


def test_banks_hold_every_code_and_q():
    units = design.Units(39, 7, 7, 16, 7, 7)
    banks = design.choose_banks(units)
    assert banks == design.Banks(31, 15)
    rows = design.code_errors(units, banks)
    q0 = rows[0][3]
    for code, f, error, q in rows:
        assert f == pytest.approx(100e3 / (code + 1), rel=design.CODE_TOLERANCE)
        assert q == pytest.approx(q0, rel=design.Q_TOLERANCE)


def test_equal_steps_lose_the_cutoff_and_q():
    # both integrating capacitors stepped by their own size: 44 kHz and Q 0.65 at code 11
    units = design.Units(39, 7, 7, 16, 7, 7)
    code, f, error, q = design.code_errors(units, design.Banks(39, 16))[3]
    assert f == pytest.approx(21.0e3, rel=0.01)
    assert q < 0.66


def test_quality_of_a_known_pair():
    # poles at r exp(+-j theta) map to s = (ln r +- j theta) fs
    r, theta = 0.8, 0.3
    d = 2.0 - 2 * r * np.cos(theta)
    # a2 sets the constant term 1 - d + a2 b to r^2
    ratios = design.Ratios(a1=0.1, a2=r * r - 1 + d, b=1.0, d=d)
    expected = np.hypot(np.log(r), theta) / (-2 * np.log(r))
    assert design.quality(ratios) == pytest.approx(expected, rel=1e-9)

