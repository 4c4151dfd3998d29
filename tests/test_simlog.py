import pytest

from fromb import simlog
from fromb.simlog import SimulationLogError

VERILATOR_LOG = """\
[306000000] %Error: fromb_model.sv:26: Assertion failed in fromb_ctrl_tb.model: bank joined and parked at once
writes = 39
failures_ready = 2
tone_gain_db_code0 = -3.010300
failures = 7
bench finished
- ../../tb/fromb_ctrl_tb.sv:491: Verilog $finish
"""

ICARUS_LOG = """\
ERROR: model/fromb_model.sv:157: fromb_model: bank 0 joined and parked at once, integrators shorted to the ladder
       Time: 306000000  Scope: fromb_ctrl_tb.model
unknowns = 3
reset test finished
"""


def test_counts_and_values():
    found = simlog.figures(VERILATOR_LOG, "bench finished", ("failures", "failures_ready", "writes"),
                           ("tone_gain_db_code0",))
    assert found == {"failures": 7, "failures_ready": 2, "writes": 39, "tone_gain_db_code0": pytest.approx(-3.0103)}
    assert isinstance(found["failures"], int)


def test_error_lines_of_both_simulators():
    assert len(simlog.error_lines(VERILATOR_LOG)) == 1
    assert len(simlog.error_lines(ICARUS_LOG)) == 1
    assert simlog.error_lines("fc.sv:3: error: Unable to bind wire `code'\n") != []
    assert simlog.error_lines("fc.sv:3: sorry: constant selects are not supported\n") != []
    assert simlog.error_lines("failures = 0\nbench_errors = 0\nbench finished\n") == []


def test_warning_lines():
    log = "%Warning-WIDTHEXPAND: rtl/fromb_ctrl.sv:9:5: Operator ADD expects 8 bits\n- V e r i l a t i o n\n"
    assert len(simlog.warning_lines(log)) == 1


def test_unfinished_log_fails():
    truncated = VERILATOR_LOG.split("bench finished")[0]
    with pytest.raises(SimulationLogError, match="did not finish"):
        simlog.figures(truncated, "bench finished", ("failures",))


def test_missing_figure_fails():
    with pytest.raises(SimulationLogError, match="no unknowns"):
        simlog.figures(VERILATOR_LOG, "bench finished", ("unknowns",))


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 2.5", "failures = nan"])
def test_garbled_count_fails(line):
    with pytest.raises(SimulationLogError):
        simlog.figures(f"{line}\nbench finished\n", "bench finished", ("failures",))


def test_figure_printed_twice_fails():
    with pytest.raises(SimulationLogError, match="twice"):
        simlog.figures("failures = 0\nfailures = 3\nbench finished\n", "bench finished", ("failures",))


def test_empty_log_fails():
    with pytest.raises(SimulationLogError):
        simlog.figures("", "reset test finished", ("unknowns",))
