import math

import numpy as np
import pytest
from scipy import signal

from fromb import benchpost, design, spectrum, stepresponse
from tests.test_rawfile import binary_plot

PERIOD = benchpost.CLOCK_PERIOD
# p1 rises at 5 ns and falls through its middle at 255 ns of each period
SAMPLE_INSTANT = 255e-9 - benchpost.HOLD_LEAD
GRID = np.array([1, 4, 6, 99, 101, 249, 251, 253, 257, 258, 262, 498]) * 1e-9
P1 = np.array([0, 0, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0]) * 3.3
SUPPLY = 3.3
NAMES = ["time", "v(outp)", "v(outn)", "v(xdut.p1)", "v(vdd)", "v(xdut.vcmo)", "v(xdut.vcms)"]


def held_output(path, time_end, differential, common=SUPPLY * 2 / 3, moved=0.2, kick=0.0, reference=None,
                buffer_error=0.0):
    """A transient whose differential output holds differential(t_sample) only through the end of p1.

    Early in p1 the output still settles (it reads minus the held value), from 2 ns before p1 falls
    through its middle the converter's switch kicks it by kick, and in p2 it moves by moved, so that
    a reading taken at the edge or in the wrong phase gives another figure. common and reference
    (the vcmo node, common by default) may be functions of time, and vcms is the reference plus
    buffer_error.
    """
    starts = np.arange(0.0, time_end, PERIOD)
    time = (starts[:, None] + GRID[None, :]).ravel()
    line = np.tile(P1, starts.size)
    held = differential(np.floor(time / PERIOD) * PERIOD + SAMPLE_INSTANT)
    within = time - np.floor(time / PERIOD) * PERIOD
    value = np.where(within < 100e-9, -held, np.where(within < 252e-9, held,
                                                      np.where(within < 260e-9, held + kick, held + moved)))
    level = np.broadcast_to(common(time) if callable(common) else common, time.shape)
    vcmo = level if reference is None else np.broadcast_to(reference(time) if callable(reference) else reference,
                                                           time.shape)
    table = np.column_stack((time, level + value / 2, level - value / 2, line, np.full_like(time, SUPPLY), vcmo,
                             vcmo + buffer_error))
    path.write_bytes(binary_plot("Transient Analysis", table, NAMES))


def test_offset_is_a_magnitude(tmp_path):
    for level in (-0.012, 0.012):
        held_output(tmp_path / "offset.raw", 21e-6, lambda t: np.full_like(t, level))
        figures = benchpost.offset(str(tmp_path))
        assert figures["offset_mv"] == pytest.approx(12.0, abs=1e-6)


def test_offset_uses_the_last_samples(tmp_path):
    held_output(tmp_path / "offset.raw", 12.5e-6, lambda t: np.where(t < 7.5e-6, 0.5, -0.003))
    assert benchpost.offset(str(tmp_path))["offset_mv"] == pytest.approx(3.0, abs=1e-6)


def test_f3db_of_the_design_response(tmp_path):
    ratios = design.Units(39, 7, 7, 16, 7, 7).ratios()
    numerator = [ratios.a1 * ratios.b]
    denominator = ratios.denominator()
    count = 200
    response = signal.lfilter(numerator, denominator, np.ones(count))
    step_index = int(round(benchpost.STEP_TIME / PERIOD))

    # the first sample after the step carries one period of delay
    def output(t):
        index = np.round((t - SAMPLE_INSTANT) / PERIOD).astype(int) - step_index
        return 0.1 * np.where(index >= 1, response[np.clip(index - 1, 0, count - 1)], 0.0)

    held_output(tmp_path / "f3db.raw", 33e-6, output)
    figures = benchpost.f3db(str(tmp_path))
    expected, gain = design.f3db(ratios)
    assert figures["f3db_khz"] == pytest.approx(expected / 1e3, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(gain, abs=1e-3)


def test_f3db_with_the_wrong_sign_fails(tmp_path):
    held_output(tmp_path / "f3db.raw", 33e-6, lambda t: np.where(t > benchpost.STEP_TIME, -0.1, 0.0))
    with pytest.raises(stepresponse.StepResponseError):
        benchpost.f3db(str(tmp_path))


@pytest.mark.parametrize("level_dbc", [-55.0, -75.0])
def test_thd_reads_a_planted_third(tmp_path, level_dbc):
    amplitude = 0.5
    third = amplitude * 10 ** (level_dbc / 20)

    def output(t):
        phase = 2 * math.pi * 25e3 * (t - 40e-6)
        return amplitude * np.sin(phase) + third * np.sin(3 * phase)

    held_output(tmp_path / "thd.raw", 81e-6, output)
    figures = benchpost.thd(str(tmp_path))
    assert figures["thd_dbc"] == pytest.approx(level_dbc, abs=0.5)
    assert figures["fundamental_vpp"] == pytest.approx(1.0, rel=1e-3)
    assert figures["thd_spread_db"] == pytest.approx(0.0, abs=1e-6)


def test_thd_reads_the_held_sample_not_the_edge(tmp_path):
    amplitude = 0.5
    third = amplitude * 10 ** (-80 / 20)

    def output(t):
        phase = 2 * math.pi * 25e3 * (t - 40e-6)
        return amplitude * np.sin(phase) + third * np.sin(3 * phase)

    # the kick at the edge is a signal-dependent cube, as a switch's injection would give
    held_output(tmp_path / "thd.raw", 81e-6, output)
    clean = benchpost.thd(str(tmp_path))
    kicked = []
    for kick in (0.0, 0.02):
        held_output(tmp_path / "thd.raw", 81e-6, output, kick=kick)
        kicked.append(benchpost.thd(str(tmp_path))["thd_dbc"])
    assert clean["thd_dbc"] == pytest.approx(-80.0, abs=0.5)
    assert kicked[0] == pytest.approx(clean["thd_dbc"], abs=1e-9)
    assert kicked[1] == pytest.approx(clean["thd_dbc"], abs=1e-9)


def test_output_common_mode_against_the_supply_and_the_reference(tmp_path):
    sine = lambda t: 0.5 * np.sin(2 * math.pi * 25e3 * t)
    held_output(tmp_path / "thd.raw", 81e-6, sine, common=SUPPLY * 2 / 3 + 0.012,
                reference=lambda t: SUPPLY * 2 / 3 + 0.004 * np.sin(2 * math.pi * 25e3 * t))
    figures = benchpost.thd(str(tmp_path))
    assert figures["cm_dc_mv"] == pytest.approx(12.0, abs=1e-6)
    assert figures["cm_track_mv"] == pytest.approx(16.0, abs=0.01)
    assert figures["cm_drift_mv"] == pytest.approx(8.0, abs=0.01)

    # below the reference and the supply in the other order
    assert figures["vcms_error_mv"] == pytest.approx(0.0, abs=1e-9)
    held_output(tmp_path / "thd.raw", 81e-6, sine, common=SUPPLY * 2 / 3 - 0.007,
                reference=lambda t: SUPPLY * 2 / 3 + 0.002, buffer_error=-0.003)
    figures = benchpost.thd(str(tmp_path))
    assert figures["cm_dc_mv"] == pytest.approx(7.0, abs=1e-6)
    assert figures["cm_track_mv"] == pytest.approx(9.0, abs=1e-6)
    assert figures["vcms_error_mv"] == pytest.approx(3.0, abs=1e-6)


def test_psr_scales_with_the_output_ripple(tmp_path):
    readings = []
    for ripple in (10e-6, 20e-6):
        held_output(tmp_path / "psr.raw", 65e-6, lambda t: ripple * np.sin(2 * math.pi * 30e3 * t))
        readings.append(benchpost.psr(str(tmp_path))["psr_db"])
    assert readings[0] == pytest.approx(20 * math.log10(0.05 / 10e-6), abs=0.01)
    assert readings[0] - readings[1] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        benchpost.psr(str(tmp_path))


def test_short_record_fails(tmp_path):
    held_output(tmp_path / "thd.raw", 60e-6, lambda t: np.sin(2 * math.pi * 25e3 * t))
    with pytest.raises(spectrum.SpectrumError):
        benchpost.thd(str(tmp_path))


def test_offset_is_read_in_p1_not_p2(tmp_path):
    held_output(tmp_path / "offset.raw", 21e-6, lambda t: np.full_like(t, 0.004), moved=0.05)
    assert benchpost.offset(str(tmp_path))["offset_mv"] == pytest.approx(4.0, abs=1e-6)


def test_thd_spread_sees_an_output_still_moving(tmp_path):
    amplitude = 0.5

    def output(t):
        return amplitude * np.sin(2 * math.pi * 25e3 * (t - 40e-6))

    held_output(tmp_path / "thd.raw", 81e-6, output)
    settled = benchpost.thd(str(tmp_path))
    # a sampling window that reaches back into the settling part of p1
    grid = GRID.copy()
    try:
        GRID[3:5] = [219e-9, 221e-9]
        held_output(tmp_path / "thd.raw", 81e-6, output)
        unsettled = benchpost.thd(str(tmp_path))
    finally:
        GRID[:] = grid
    assert settled["thd_spread_db"] == pytest.approx(0.0, abs=1e-6)
    assert unsettled["thd_spread_db"] > 10


def test_psr_is_the_ripple_beside_an_offset_and_a_slow_drift(tmp_path):
    ripple = 20e-6

    def output(t):
        return 3e-3 + 10e-6 * (t - 30e-6) / 34e-6 + ripple * np.sin(2 * math.pi * 30e3 * t + 0.4)

    held_output(tmp_path / "psr.raw", 65e-6, output)
    figures = benchpost.psr(str(tmp_path))
    assert figures["ripple_out_uv"] == pytest.approx(20.0, rel=1e-3)
    assert figures["drift_uv"] == pytest.approx(10.0 * 33.5 / 34, rel=1e-3)
    assert figures["psr_spread_db"] == pytest.approx(0.0, abs=1e-6)


def test_psr_reads_the_held_sample_and_its_spread_sees_an_output_still_moving(tmp_path):
    ripple = lambda t: 20e-6 * np.sin(2 * math.pi * 30e3 * t)
    held_output(tmp_path / "psr.raw", 65e-6, ripple, kick=0.05)
    held = benchpost.psr(str(tmp_path))
    assert held["ripple_out_uv"] == pytest.approx(20.0, rel=1e-3)
    assert held["psr_spread_db"] == pytest.approx(0.0, abs=1e-6)

    # a sampling window that reaches back into the settling part of p1
    grid = GRID.copy()
    try:
        GRID[3:5] = [219e-9, 221e-9]
        held_output(tmp_path / "psr.raw", 65e-6, ripple)
        unsettled = benchpost.psr(str(tmp_path))
    finally:
        GRID[:] = grid
    assert unsettled["psr_spread_db"] > 0.5


def test_psr_refuses_an_output_still_settling(tmp_path):
    held_output(tmp_path / "psr.raw", 65e-6,
                lambda t: 20e-6 * np.sin(2 * math.pi * 30e3 * t) + 1e-3 * np.exp(-(t - 30e-6) / 10e-6))
    with pytest.raises(ValueError, match="drifts"):
        benchpost.psr(str(tmp_path))


def test_stopped_clock_fails(tmp_path):
    held_output(tmp_path / "offset.raw", 21e-6, lambda t: np.full_like(t, 0.004))
    plot_path = tmp_path / "offset.raw"
    starts = np.arange(0.0, 21e-6, PERIOD)
    time = (starts[:, None] + GRID[None, :]).ravel()
    line = np.where(time > 10e-6, 3.3, np.tile(P1, starts.size))
    table = np.column_stack((time, np.full_like(time, 2.202), np.full_like(time, 2.198), line))
    plot_path.write_bytes(binary_plot("Transient Analysis", table, ["time", "v(outp)", "v(outn)", "v(xdut.p1)"]))
    with pytest.raises(spectrum.SpectrumError, match="crossings"):
        benchpost.offset(str(tmp_path))


def test_settling_is_the_last_exit_from_either_band():
    instants = 2e-6 + PERIOD * np.arange(236)
    common = 2.2 + 0.3 * np.exp(-(instants - 1e-6) / 8e-6)
    differential = 0.05 * np.exp(-(instants - 1e-6) / 12e-6)
    figures = benchpost.settling(instants, common + differential / 2, common - differential / 2,
                                 1e-6, 10e-3, 2e-3, 20, 200e-6)
    # the differential output leaves its 2 mV band last, at 12 us ln(25) after the ramp
    expected = 12e-6 * math.log(0.05 / 2e-3)
    assert figures["powerup_us"] * 1e-6 == pytest.approx(expected, abs=PERIOD)
    assert figures["final_common_v"] == pytest.approx(2.2, abs=1e-4)

    # and in the other order, the common mode last
    common = 2.2 + 0.3 * np.exp(-(instants - 1e-6) / 15e-6)
    differential = 0.05 * np.exp(-(instants - 1e-6) / 5e-6)
    figures = benchpost.settling(instants, common + differential / 2, common - differential / 2,
                                 1e-6, 10e-3, 2e-3, 20, 200e-6)
    assert figures["powerup_us"] * 1e-6 == pytest.approx(15e-6 * math.log(0.3 / 10e-3), abs=PERIOD)


def test_settling_refuses_outputs_still_moving():
    instants = 2e-6 + PERIOD * np.arange(236)
    common = 2.2 + 0.3 * np.exp(-(instants - 1e-6) / 60e-6)
    with pytest.raises(ValueError, match="still moves"):
        benchpost.settling(instants, common, common, 1e-6, 10e-3, 2e-3, 20, 200e-6)


@pytest.mark.parametrize("name", ["common", "differential"])
def test_a_slow_tail_voids_the_power_up_figure(name):
    # 50 mV decaying so slowly that it leaves its 10 mV band only 130 us after the ramp, while
    # the last 10 us of a 50 us record move less than half of that band
    instants = 2e-6 + PERIOD * np.arange(96)
    constant = 130e-6 / math.log(5)
    tail = 0.05 * np.exp(-(instants - 1e-6) / constant)
    common = 2.2 + (tail if name == "common" else np.zeros_like(tail))
    differential = tail / 5 if name == "differential" else np.zeros_like(tail)
    assert np.ptp(common[-20:]) < 5e-3 and np.ptp(differential[-20:]) < 1e-3
    with pytest.raises(ValueError, match="drifts"):
        benchpost.settling(instants, common + differential / 2, common - differential / 2,
                           1e-6, 10e-3, 2e-3, 20, 100e-6)


def test_settling_refuses_a_record_past_its_horizon():
    instants = 2e-6 + PERIOD * np.arange(236)
    common = np.full_like(instants, 2.2)
    with pytest.raises(ValueError, match="horizon"):
        benchpost.settling(instants, common, common, 1e-6, 10e-3, 2e-3, 20, 50e-6)


@pytest.mark.parametrize("gain_db", [-3.0, -6.02])
def test_codeswitch_gain_against_the_source(tmp_path, gain_db):
    amplitude = 0.5 * 10 ** (gain_db / 20)
    held_output(tmp_path / "codeswitch.raw", 116e-6,
                lambda t: amplitude * np.sin(2 * math.pi * 25e3 * t + 0.4))
    figures = benchpost.codeswitch(str(tmp_path), start=75e-6, tone=25e3, amplitude=0.5)
    assert figures["gain_25k_db"] == pytest.approx(gain_db, abs=0.01)


def test_codeswitch_record_too_short_fails(tmp_path):
    held_output(tmp_path / "codeswitch.raw", 100e-6, lambda t: 0.35 * np.sin(2 * math.pi * 25e3 * t))
    with pytest.raises(Exception):
        benchpost.codeswitch(str(tmp_path), start=75e-6)
