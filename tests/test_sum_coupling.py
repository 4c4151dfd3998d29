from pathlib import Path

import pytest

from scripts import sum_coupling
from scripts.merge_extraction import NetlistError

CASE = Path(__file__).resolve().parent / "cases" / "int1_coupling.spice"


def test_known_couplings():
    figures, worst = sum_coupling.couplings(CASE.read_text())
    assert figures["sump_outn_ff"] == pytest.approx(0.65)
    assert figures["sump_ginn_ff"] == pytest.approx(1.2)
    assert figures["sump_sumn_ff"] == pytest.approx(0.9)
    assert figures["sumn_sump_ff"] == pytest.approx(0.9)
    assert figures["sumn_outp_ff"] == pytest.approx(0.3)
    assert figures["sump_inp_ff"] == 0.0
    # each node's own integrating capacitor is printed but is not the worst
    assert figures["sump_outp_ff"] == pytest.approx(21.0)
    assert figures["sum_coupling_ff"] == pytest.approx(1.2)
    assert worst == ("sump", "ginn")


@pytest.mark.parametrize("swap", [False, True])
def test_the_worst_is_found_on_either_node(swap):
    text = CASE.read_text().replace("C4 ginn sump 1.2f", "C4 ginn sump 0.1f")
    text = text.replace("C5 sumn outp 0.3f", "C5 outp sumn 1.7f" if swap else "C5 sumn outp 1.7f")
    figures, worst = sum_coupling.couplings(text)
    assert figures["sum_coupling_ff"] == pytest.approx(1.7)
    assert worst == ("sumn", "outp")

    text = text.replace("sump", "node_a").replace("sumn", "sump").replace("node_a", "sumn")
    text = text.replace("outp", "gate_a").replace("outn", "outp").replace("gate_a", "outn")
    figures, worst = sum_coupling.couplings(text)
    assert figures["sum_coupling_ff"] == pytest.approx(1.7)
    assert worst == ("sump", "outn")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("C4 ginn sump 1.2f", "C4 ginn sump one"),
    lambda text: text.replace("C2 sump outn 0.4f", "C2 sump outn"),
    lambda text: text.replace(".ends\n", ""),
    lambda text: text.replace("fromb_int1_core", "fromb_int2_core"),
    lambda text: text.replace("fbp", "fb_p"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("C")),
    lambda text: text.replace("C8 ginp binp 3.9f", "Q8 ginp binp vss npn"),
])
def test_a_garbled_netlist_fails(garble, tmp_path):
    with pytest.raises(NetlistError):
        sum_coupling.couplings(garble(CASE.read_text()))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(garble(CASE.read_text()))
    assert sum_coupling.main(["--netlist", str(netlist)]) == 1


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert sum_coupling.main(["--netlist", str(tmp_path / "cells.spice")]) == 1
    assert "cells.spice" in capsys.readouterr().err


def test_figures_are_printed(tmp_path, capsys):
    assert sum_coupling.main(["--netlist", str(CASE)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "sum_coupling_ff = 1.2" in lines
    assert "sump_outn_ff = 0.65" in lines
