"""Reports read by the flow script of the search logic"""

import importlib.util
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_script", TESTS.parent / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def text(name):
    return (CASES / name).read_text()


def test_last_router_count_is_taken():
    assert flow.route_violations(text("route_clean.log")) == 0
    assert flow.route_violations(text("route_three_left.log")) == 3


def test_router_log_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0267] cpu time = 00:00:10\n")


def test_drc_report_entries_are_counted():
    assert flow.drc_report_violations(text("route_drc_two.rpt")) == 2
    assert flow.drc_report_violations("") == 0


def test_setup_and_hold_slack_are_told_apart():
    report = text("sta_fast.log")
    assert flow.worst_slack(report, "max") == pytest.approx(74.6952)
    assert flow.worst_slack(report, "min") == pytest.approx(0.0922)


def test_negative_hold_slack_keeps_its_sign():
    assert flow.worst_slack(text("sta_hold_miss.log"), "min") == pytest.approx(-0.0310)


def test_unconstrained_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text("sta_unconstrained.log"), "max")


def test_missing_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack("tns max 0.0000\n", "min")


def test_time_unit_must_be_ns():
    assert flow.time_unit(text("sta_fast.log")) == "1ns"
    with pytest.raises(flow.FlowError):
        flow.time_unit(text("sta_in_ps.log"))
    with pytest.raises(flow.FlowError):
        flow.time_unit("worst slack max 1.0\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read(tmp_path / "5_2_route.log")
