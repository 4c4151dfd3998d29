import math

import numpy as np
import pytest
from scipy import signal

from fromb import benchpost, design, spectrum, stepresponse
from tests.test_rawfile import binary_plot

PERIOD = benchpost.CLOCK_PERIOD


def held_output(path, time_end, differential, common=2.2):
    """A transient whose differential output takes differential(t_sample) through each p1."""
    starts = np.arange(0.0, time_end, PERIOD)
    time = np.sort(np.concatenate((starts + 1e-9, starts + 240e-9, starts + 252e-9, starts + 499e-9)))
    held = differential(np.floor(time / PERIOD) * PERIOD + benchpost.SAMPLE_OFFSET)
    table = np.column_stack((time, common + held / 2, common - held / 2))
    path.write_bytes(binary_plot("Transient Analysis", table, ["time", "v(outp)", "v(outn)"]))


def test_offset_is_a_magnitude(tmp_path):
    for level in (-0.012, 0.012):
        held_output(tmp_path / "offset.raw", 21e-6, lambda t: np.full_like(t, level))
        figures = benchpost.offset(str(tmp_path))
        assert figures["offset_mv"] == pytest.approx(12.0, abs=1e-6)


def test_offset_uses_the_last_samples(tmp_path):
    held_output(tmp_path / "offset.raw", 21e-6, lambda t: np.where(t < 12e-6, 0.5, -0.003))
    assert benchpost.offset(str(tmp_path))["offset_mv"] == pytest.approx(3.0, abs=1e-6)


def test_f3db_of_the_design_response(tmp_path):
    ratios = design.Units(39, 7, 7, 16, 7, 7).ratios()
    numerator = [ratios.a1 * ratios.b]
    denominator = ratios.denominator()
    count = 200
    response = signal.lfilter(numerator, denominator, np.ones(count))
    step_index = int(round(15e-6 / PERIOD))

    # the first sample after the step carries one period of delay
    def output(t):
        index = np.round((t - benchpost.SAMPLE_OFFSET) / PERIOD).astype(int) - step_index
        return 0.1 * np.where(index >= 1, response[np.clip(index - 1, 0, count - 1)], 0.0)

    held_output(tmp_path / "f3db.raw", 47e-6, output)
    figures = benchpost.f3db(str(tmp_path))
    expected, gain = design.f3db(ratios)
    assert figures["f3db_khz"] == pytest.approx(expected / 1e3, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(gain, abs=1e-3)


def test_f3db_with_the_wrong_sign_fails(tmp_path):
    held_output(tmp_path / "f3db.raw", 47e-6, lambda t: np.where(t > 15e-6, -0.1, 0.0))
    with pytest.raises(stepresponse.StepResponseError):
        benchpost.f3db(str(tmp_path))


@pytest.mark.parametrize("level_dbc", [-55.0, -75.0])
def test_thd_reads_a_planted_third(tmp_path, level_dbc):
    amplitude = 0.5
    third = amplitude * 10 ** (level_dbc / 20)

    def output(t):
        phase = 2 * math.pi * 25e3 * (t - 40e-6)
        return amplitude * np.sin(phase) + third * np.sin(3 * phase)

    held_output(tmp_path / "thd.raw", 121e-6, output)
    figures = benchpost.thd(str(tmp_path))
    assert figures["thd_dbc"] == pytest.approx(level_dbc, abs=0.5)
    assert figures["fundamental_vpp"] == pytest.approx(1.0, rel=1e-3)


def test_psr_scales_with_the_output_ripple(tmp_path):
    readings = []
    for ripple in (10e-6, 20e-6):
        held_output(tmp_path / "psr.raw", 131e-6, lambda t: ripple * np.sin(2 * math.pi * 30e3 * t))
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
