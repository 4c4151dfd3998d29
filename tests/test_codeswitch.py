import os
import re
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


def test_every_stimulus_edge_lies_3_ns_after_a_clk_edge():
    deck = codeswitch.deck("header.spice", "cells.spice", "/lib/fromb_ctrl_cosim.so")
    sources = re.findall(r"^v(?:rst|load|sel) \S+ 0 pwl\(([^)]*)\)", deck, re.M)
    assert len(sources) == 3
    edges = 0
    for points in sources:
        values = points.split()
        times = [float(value) for value in values[0::2]]
        levels = values[1::2]
        # each edge runs from the point before a level change; clk edges lie every 250 ns
        for k in range(1, len(times)):
            if levels[k] != levels[k - 1]:
                offset = (times[k - 1] * 1e9) % 250
                assert offset == pytest.approx(3, abs=1e-6)
                edges += 1
    assert edges == 5


def test_deck_reads_the_shifted_lines_and_saves_ready():
    deck = codeswitch.deck("header.spice", "cells.spice", "/lib/fromb_ctrl_cosim.so")
    save = next(line for line in deck.splitlines() if line.startswith("save "))
    for node in ["ready"] + codeswitch.SHIFTED:
        assert f"v({node})" in save
    assert "v(bank_park1)" not in deck.split(".control")[1]
    assert "meas tran ready_max max v(ready) from=3.003e-06" in deck


def instants(park, parkb, join, joinb):
    return {f"{line}{k}{suffix}_ns": value for k in (0, 1)
            for line, suffix, value in (("park", "", park), ("park", "b", parkb), ("join", "", join),
                                        ("join", "b", joinb))}


def test_gap_runs_from_the_later_park_line_to_the_earlier_join_line():
    gaps = codeswitch.bank_gaps(instants(5510, 5512, 6011, 6008))
    assert gaps == {0: pytest.approx(496), 1: pytest.approx(496)}


def test_gap_is_negative_when_a_join_closes_first():
    gaps = codeswitch.bank_gaps(instants(5510, 5512, 5505, 5508))
    assert gaps[0] < 0 and gaps[1] < 0


def test_a_line_that_never_switched_fails():
    figures = instants(5510, 5512, 6011, 6008)
    figures["join1b_ns"] = -1
    with pytest.raises(codeswitch.BenchError):
        codeswitch.bank_gaps(figures)


def test_ready_high_after_the_write_fails():
    codeswitch.check_ready({"ready_max_v": 0.01, "logic_half_v": 0.6})
    with pytest.raises(codeswitch.BenchError):
        codeswitch.check_ready({"ready_max_v": 1.2, "logic_half_v": 0.6})
    with pytest.raises(codeswitch.BenchError):
        codeswitch.check_ready({"ready_max_v": -1, "logic_half_v": 0.6})
    with pytest.raises(codeswitch.BenchError):
        codeswitch.check_ready({"logic_half_v": 0.6})
