"""Report reading of the OpenROAD flow script."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

DRC_REPORT = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 20.16, 31.5 ) - ( 20.4, 31.92 ) on Layer Metal2
violation type: Metal1.a
\tsrcs: _0413_
\tbbox = ( 8.1, 4.2 ) - ( 8.3, 4.4 ) on Layer Metal1
"""
ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
"""
SLACK_LOG = """worst slack max 300.1313
worst slack min -0.0420
"""


# route violations
def test_violations_are_counted():
    assert flow.count_route_violations(DRC_REPORT) == 2
    assert flow.count_route_violations("") == 0


def test_garbled_route_report_fails():
    with pytest.raises(flow.FlowError, match="unexpected line"):
        flow.count_route_violations(DRC_REPORT + "Segmentation fault\n")


def test_last_route_iteration_counts():
    assert flow.final_route_violations(ROUTE_LOG) == 2
    assert flow.final_route_violations(ROUTE_LOG.replace("= 2.", "= 9.")) == 9


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.final_route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n")


# slack
def test_setup_and_hold_are_told_apart():
    assert flow.worst_slacks(SLACK_LOG) == {"setup": 300.1313, "hold": -0.042}
    swapped = "worst slack min 300.1313\nworst slack max -0.0420\n"
    assert flow.worst_slacks(swapped) == {"setup": -0.042, "hold": 300.1313}


def test_missing_slack_fails():
    with pytest.raises(flow.FlowError, match="0 worst hold"):
        flow.worst_slacks("worst slack max 300.1313\n")


def test_repeated_slack_fails():
    with pytest.raises(flow.FlowError, match="2 worst setup"):
        flow.worst_slacks(SLACK_LOG + "worst slack max 1.0\n")


@pytest.mark.parametrize("value", ["INF", "1e+30", "-1e+30", "nan", "n/a"])
def test_untimed_or_garbled_slack_fails(value):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(SLACK_LOG.replace("-0.0420", value))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read(str(tmp_path / "5_route_drc.rpt"))
