import pytest

from fromb import flowreport
from fromb.flowreport import FlowReportError

ROUTER_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 62.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
"""

SESSION = """\
[INFO RCX-0443] 100 nets finished
fromb corner slow
fromb setup_slack_ns 9.3699
fromb hold_slack_ns -0.0420
fromb endpoints 51
fromb electrical 2
fromb unrouted_nets 1
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 5 pin violations.
fromb done
"""


def test_last_router_pass_counts():
    assert flowreport.drt_violations(ROUTER_LOG) == 3


def test_router_log_without_count_fails():
    with pytest.raises(FlowReportError):
        flowreport.drt_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_drc_report_entries():
    report = "violation type: Short\n\tsrcs: net1 net2\n  violation type: Metal2.MinStp\n\tsrcs: net3\n"
    assert flowreport.drc_report_entries(report) == 2
    assert flowreport.drc_report_entries("") == 0


def test_session_figures():
    found = flowreport.timing(SESSION)
    assert found == {"corner": "slow", "setup_slack_ns": pytest.approx(9.3699), "hold_slack_ns": pytest.approx(-0.042),
                     "endpoints": 51, "electrical": 2, "unrouted_nets": 1, "antenna_nets": 3, "antenna_pins": 5}


def test_worst_of_corners_in_both_orders():
    slow = {"setup_slack_ns": 9.37, "hold_slack_ns": 0.35}
    fast = {"setup_slack_ns": 9.75, "hold_slack_ns": -0.12}
    for corners in ([slow, fast], [fast, slow]):
        assert flowreport.worst(corners, "setup_slack_ns") == 9.37
        assert flowreport.worst(corners, "hold_slack_ns") == -0.12
    with pytest.raises(FlowReportError):
        flowreport.worst([], "setup_slack_ns")


def test_unfinished_session_fails():
    with pytest.raises(FlowReportError, match="did not finish"):
        flowreport.timing(SESSION.replace("fromb done\n", ""))


@pytest.mark.parametrize("old, new", [("9.3699", "1e+30"), ("9.3699", "INF"), ("fromb endpoints 51", "fromb endpoints 0"),
                                      ("fromb electrical 2", "fromb electrical 2.5"),
                                      ("[INFO ANT-0001] Found 5 pin violations.\n", ""),
                                      ("fromb hold_slack_ns -0.0420\n", "")])
def test_garbled_session_fails(old, new):
    with pytest.raises(FlowReportError):
        flowreport.timing(SESSION.replace(old, new))


def test_figure_printed_twice_fails():
    with pytest.raises(FlowReportError, match="twice"):
        flowreport.timing(SESSION.replace("fromb done", "fromb setup_slack_ns 1.0\nfromb done"))
