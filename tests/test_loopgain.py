import numpy as np
import pytest

from fromb import loopgain


def one_pole_loop(frequency, gain=1000.0, pole=1e4, second=20e6):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * pole)) * (1 + s / (2 * np.pi * second)))


def test_middlebrook_gives_the_loop_gain_of_an_analytic_break():
    frequency = np.logspace(2, 9, 400)
    gain = one_pole_loop(frequency)
    source = 1e3 / (1 + 2j * np.pi * frequency * 1e-12 * 1e3)
    load = 1 / (2j * np.pi * frequency * 2e-12)
    tv = gain + source / load
    ti = (1 + gain) * load / source
    expected = gain * load / (load + source)
    assert loopgain.middlebrook(tv, ti) == pytest.approx(expected, rel=1e-9)


def test_either_injection_alone_is_wrong_where_the_break_is_loaded():
    frequency = np.array([1e7])
    gain = one_pole_loop(frequency)
    source, load = 1e4, 1 / (2j * np.pi * 1e7 * 1e-12)
    tv = gain + source / load
    ti = (1 + gain) * load / source
    expected = gain * load / (load + source)
    assert abs(tv[0] - expected[0]) > 0.1 * abs(expected[0])
    assert abs(ti[0] - expected[0]) > 0.1 * abs(expected[0])


def test_differential_current_counts_both_sides():
    # the loop returns T/(1+T) of what is injected; +1 and -1 inject 2 into the difference
    loop = np.array([3.0 + 0j])
    returned = 2 * loop / (1 + loop)
    assert loopgain.current_ratio(returned, 2) == pytest.approx(loop)
    assert loopgain.current_ratio(returned, 1) != pytest.approx(loop)


def test_common_mode_probe_is_refused():
    side = np.array([1.0 + 0.2j, 0.5 - 0.1j])
    assert loopgain.differential(side, -side) == pytest.approx(2 * side)
    with pytest.raises(loopgain.LoopGainError, match="common mode"):
        loopgain.differential(side, side)


def test_margin_of_a_two_pole_loop():
    frequency = np.logspace(2, 9, 2000)
    margin = loopgain.margin(frequency, one_pole_loop(frequency))
    # |T| = 1 near 10 MHz, where the 20 MHz pole adds 26.6 degrees of lag
    crossover = margin.crossover_hz
    assert 8e6 < crossover < 1e7
    expected = 180 - 90 - np.degrees(np.arctan(crossover / 20e6))
    assert margin.phase_margin_deg == pytest.approx(expected, abs=0.2)
    assert margin.low_frequency_db == pytest.approx(20 * np.log10(abs(one_pole_loop(1e3))), abs=0.01)


def test_loop_with_an_inverted_sign_is_refused():
    frequency = np.logspace(2, 9, 2000)
    with pytest.raises(loopgain.LoopGainError, match="not negative feedback"):
        loopgain.margin(frequency, -one_pole_loop(frequency))


def test_loop_that_never_crosses_fails():
    frequency = np.logspace(2, 5, 50)
    with pytest.raises(loopgain.LoopGainError, match="never falls"):
        loopgain.margin(frequency, one_pole_loop(frequency, pole=1e9))
