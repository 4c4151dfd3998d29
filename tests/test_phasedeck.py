import pytest

from fromb import phasedeck

STATE = {"xdut.sum1n": 0.51, "xdut.sum1p": 0.49, "xdut.v1p": 2.45, "xdut.v1n": 1.95,
         "xdut.xota1.cmfb": 0.78, "xdut.sum2n": 0.52, "xdut.sum2p": 0.50, "outp": 2.30, "outn": 2.10,
         "xdut.xota2.cmfb": 0.74}


def parse(params):
    return {name: float(value) for name, value in (word.split("=") for word in params.split())}


def test_ties_hold_each_output_to_the_node_it_drives_back():
    ties = {ota: parse(params) for ota, params in phasedeck.ties(STATE).items()}
    # outp drives inn back through the feedback capacitor, so tiep = v(inn) - v(outp)
    assert ties["xota1"]["tiep"] == pytest.approx(0.49 - 2.45)
    assert ties["xota1"]["tien"] == pytest.approx(0.51 - 1.95)
    assert ties["xota1"]["tiecm"] == pytest.approx(0.78 - 2.20)
    assert ties["xota2"]["tiep"] == pytest.approx(0.50 - 2.30)
    assert ties["xota2"]["tien"] == pytest.approx(0.52 - 2.10)
    assert ties["xota2"]["tiecm"] == pytest.approx(0.74 - 2.20)


def test_tie_error_is_the_worst_node_in_both_orders():
    nodes = ["outp", "outn"]
    state = {"outp": 2.3, "outn": 2.1}
    for first, second in ((0.004, 0.009), (0.009, 0.004)):
        figures = {"outp__op": 2.3 + first, "outn__op": 2.1 - second}
        worst, where = phasedeck.tie_error(figures, state, nodes, "p1")
        assert worst == pytest.approx(max(first, second))
        assert where == ("outn" if second > first else "outp")


def test_tie_error_over_the_limit_voids_the_run():
    with pytest.raises(phasedeck.DeckError, match="differs"):
        phasedeck.tie_error({"outp__op": 2.32}, {"outp": 2.3}, ["outp"], "p2")


def test_missing_op_value_fails():
    with pytest.raises(phasedeck.DeckError, match="no value"):
        phasedeck.tie_error({}, {"outp": 2.3}, ["outp"], "p1")
