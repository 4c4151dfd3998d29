from pathlib import Path

import pytest

from scripts import merge_extraction

CASE = Path(__file__).resolve().parent / "cases" / "merge_units.spice"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def capacitance(text):
    return sum(merge_extraction.value(line.split()[3]) for line in text.splitlines() if line.startswith("C"))


def test_units_merge_into_one_device_each():
    merged = merge_extraction.merge(CASE.read_text())
    by_nodes = {tuple(fields[1:5]): dict(f.split("=") for f in fields[6:]) for fields in devices(merged)}
    assert len(by_nodes) == 3

    three = by_nodes[("bot", "top", "bot", "vss")]
    assert three["ng"] == "3"
    assert merge_extraction.value(three["w"]) == pytest.approx(13.5e-6)
    assert merge_extraction.value(three["l"]) == pytest.approx(4.5e-6)
    assert merge_extraction.value(three["ad"]) == pytest.approx(4.59e-12)
    assert merge_extraction.value(three["as"]) == pytest.approx(4.59e-12)

    two = by_nodes[("sum", "out", "sum", "vss")]
    assert two["ng"] == "2"
    assert merge_extraction.value(two["w"]) == pytest.approx(9e-6)

    # the switch passes unchanged and the shorted dummy is gone
    assert ("sum", "clk", "bot", "vss") in by_nodes
    assert ("vss", "vss", "vss", "vss") not in by_nodes


def test_every_capacitance_is_kept():
    original = CASE.read_text()
    merged = merge_extraction.merge(original)
    assert capacitance(merged) == pytest.approx(capacitance(original))
    assert capacitance(merged) == pytest.approx(14.9e-15)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("X5 sum clk bot vss", "X5 sum clk vss"),
    lambda text: text.replace("C1 sum vss 1.2e-14", "C1 sum vss twelve"),
    lambda text: text.replace(".ends\n", ""),
    lambda text: text.replace("C0 top bot 2.5f", "Q0 top bot vss npn"),
])
def test_a_garbled_netlist_fails(garble, tmp_path):
    with pytest.raises(merge_extraction.NetlistError):
        merge_extraction.merge(garble(CASE.read_text()))
    source = tmp_path / "garbled.spice"
    source.write_text(garble(CASE.read_text()))
    assert merge_extraction.main([str(source), str(tmp_path / "merged.spice")]) == 1
