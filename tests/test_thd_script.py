import math
import os
import sys

import numpy as np
import pytest

from fromb import modelfit, rawfile, spectrum
from tests.test_benchpost import held_output

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import thd  # noqa: E402

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
v1p_max             =  2.456600e+00 from=  3.000000e-05 to=  7.000000e-05
v1p_min             =  1.940400e+00 from=  3.000000e-05 to=  7.000000e-05
outp_max            =  2.460200e+00 from=  3.000000e-05 to=  7.000000e-05
outp_min            =  1.940600e+00 from=  3.000000e-05 to=  7.000000e-05
"""


def test_deck_measures_are_read():
    figures = thd.deck_measures(LOG)
    assert figures == {"v1p_max": 2.4566, "v1p_min": 1.9404, "outp_max": 2.4602, "outp_min": 1.9406}


@pytest.mark.parametrize("log", [LOG.replace("outp_min", "outq_min"), LOG.replace("1.940600e+00", "nothing"),
                                 LOG + "v1p_max = 2.5\n", ""])
def test_missing_garbled_or_doubled_measure_fails(log):
    with pytest.raises(thd.BenchError):
        thd.deck_measures(log)


def test_deck_runs_at_its_own_amp_or_the_one_given():
    text, amp = thd.deck_text("/abs/header.spice", "/abs/cells.spice")
    assert amp == 1.0
    assert ".param amp=1.0" in text.splitlines()
    text, amp = thd.deck_text("/abs/header.spice", "/abs/cells.spice", 0.5)
    assert amp == 0.5
    assert ".param amp=0.5" in text.splitlines()
    assert ".param amp=1.0" not in text.splitlines()
    assert text.splitlines()[1:3] == ['.include "/abs/header.spice"', '.include "/abs/cells.spice"']
    with pytest.raises(thd.BenchError):
        thd.deck_text("h", "n", 0.0)


def test_deck_without_one_amp_fails(tmp_path, monkeypatch):
    (tmp_path / "deck.sp").write_text("title\n.param amp=1.0\n.param amp=2.0\n.end\n")
    monkeypatch.setattr(thd, "DECK", "deck.sp")
    monkeypatch.setattr(thd, "ROOT", str(tmp_path))
    with pytest.raises(thd.BenchError, match="2 times"):
        thd.deck_text("h", "n")


def distortion(thd_dbc):
    """A fundamental of 0.5 V peak with a third harmonic at thd_dbc."""
    third = 0.5 * 10 ** (thd_dbc / 20)
    phase = 2 * np.pi * np.arange(80) / 80
    return spectrum.distortion(0.5 * np.sin(phase) + third * np.sin(3 * phase), 1, wrap=0.0)


@pytest.mark.parametrize("model_dbc, transistor_dbc", [(-85.0, -80.0), (-80.0, -85.0)])
def test_gap_is_a_magnitude_in_either_order(model_dbc, transistor_dbc):
    figures = thd.comparison({"thd_dbc": transistor_dbc}, distortion(model_dbc), 1.0)
    assert figures["thd_model_gap_db"] == pytest.approx(5.0, abs=0.01)
    assert figures["model_thd_dbc"] == pytest.approx(model_dbc, abs=0.01)
    assert figures["model_output_vpp"] == pytest.approx(1.0, rel=1e-9)


def test_gap_with_no_transistor_figure_fails():
    with pytest.raises(thd.BenchError):
        thd.comparison({"thd_dbc": float("nan")}, distortion(-80.0), 1.0)
    with pytest.raises(KeyError):
        thd.comparison({}, distortion(-80.0), 1.0)


def test_common_mode_ripple_reads_twice_the_tone(tmp_path):
    def output(t):
        return 0.5 * np.sin(2 * math.pi * 25e3 * (t - 40e-6))

    def common(t):
        return 2.2 - 1.5e-3 + 1.5e-3 * np.cos(2 * 2 * math.pi * 25e3 * (t - 40e-6))

    held_output(tmp_path / "thd.raw", 81e-6, output, common=common)
    assert thd.common_mode_ripple(str(tmp_path)) == pytest.approx(1.5e-3, rel=1e-3)


def test_common_mode_ripple_without_a_record_fails(tmp_path):
    with pytest.raises(OSError):
        thd.common_mode_ripple(str(tmp_path))
    (tmp_path / "thd.raw").write_bytes(b"Title: cut\n")
    with pytest.raises(rawfile.RawFileError):
        thd.common_mode_ripple(str(tmp_path))


def test_law_ripple_of_a_small_sine():
    # (slope / 2) ln(1 - L^2 / x^2) with L = A cos: its second harmonic is (slope / 2) A^2 / (2 x^2)
    law = modelfit.CommonModeLaw(0.04, 0.6, 0.0, 0)
    assert thd.law_ripple(law, 0.04) == pytest.approx(0.02 * 0.01 ** 2 / (2 * 0.36), rel=1e-3)
