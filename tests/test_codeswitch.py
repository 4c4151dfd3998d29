import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import codeswitch  # noqa: E402


def test_fixture_drives_the_bank_lines_from_the_logic():
    text = codeswitch.fixture()
    assert codeswitch.DRIVEN in text
    assert codeswitch.CODE00 not in text
    assert f".include {codeswitch.ROOT}/spice/fromb_biquad.spice" in text


def test_fixture_without_the_code00_line_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "filter.spice").write_text("* no filter here\n")
    monkeypatch.setattr(codeswitch, "ROOT", str(tmp_path))
    with pytest.raises(codeswitch.BenchError):
        codeswitch.fixture()


def test_deck_maps_the_vectors_most_significant_bit_first():
    deck = codeswitch.deck("header.spice", "cells.spice", "/lib/fromb_ctrl_cosim.so")
    assert "[dsel1 dsel0 dload drst dclk] [dready dpark1 dpark0 djoin1 djoin0]" in deck
    assert 'simulation="/lib/fromb_ctrl_cosim.so"' in deck
    assert "set xtrtol=7" in deck
