"""Tests of the flow report parsing."""

import pathlib

import pytest

from cosal import flow_reports
from cosal.flow_reports import ReportError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_drc_counts_each_violation():
    assert flow_reports.drc_violations(case("flow_drc_three.rpt")) == 3


def test_drc_clean_report_is_empty():
    assert flow_reports.drc_violations("") == 0


@pytest.mark.parametrize("name", ["flow_drc_garbled.rpt", "flow_drc_truncated.rpt"])
def test_drc_broken_report_raises(name):
    with pytest.raises(ReportError):
        flow_reports.drc_violations(case(name))


def test_route_log_takes_the_last_iteration():
    assert flow_reports.route_log_violations(case("flow_route.log")) == 2


def test_route_log_of_an_unfinished_route_raises():
    with pytest.raises(ReportError):
        flow_reports.route_log_violations(case("flow_route_unfinished.log"))


def test_antenna_takes_the_last_check():
    assert flow_reports.antenna_violations(case("flow_route.log")) == 1


def test_antenna_missing_check_raises():
    with pytest.raises(ReportError):
        flow_reports.antenna_violations(case("flow_route_unfinished.log"))


def test_slacks_keep_their_sign():
    slacks = flow_reports.worst_slacks(case("flow_sta_slow.log"))
    assert slacks == {"setup": pytest.approx(-0.1234), "hold": pytest.approx(0.2840)}


@pytest.mark.parametrize("name", ["flow_sta_no_hold.log", "flow_sta_garbled.log"])
def test_slacks_missing_or_garbled_raise(name):
    with pytest.raises(ReportError):
        flow_reports.worst_slacks(case(name))


def test_slack_reported_twice_raises():
    with pytest.raises(ReportError):
        flow_reports.worst_slacks(case("flow_sta_slow.log") + "worst slack max 0.1000\n")


@pytest.mark.parametrize("figures, expected", [
    ({"ss_100C_1v60": -0.20, "ff_n40C_1v95": 0.10}, ("ss_100C_1v60", -0.20)),
    ({"ss_100C_1v60": 0.30, "ff_n40C_1v95": -0.05}, ("ff_n40C_1v95", -0.05)),
    ({"ff_n40C_1v95": 0.10, "ss_100C_1v60": -0.20}, ("ss_100C_1v60", -0.20)),
    ({"ff_n40C_1v95": -0.05, "ss_100C_1v60": 0.30}, ("ff_n40C_1v95", -0.05)),
])
def test_worst_picks_the_least_in_either_order(figures, expected):
    assert flow_reports.worst(figures) == expected


def test_worst_of_nothing_raises():
    with pytest.raises(ReportError):
        flow_reports.worst({})


def test_power_total_in_milliwatts():
    assert flow_reports.total_power_mw(case("flow_power.log")) == pytest.approx(1.234567)


@pytest.mark.parametrize("name", ["flow_power_no_total.log", "flow_power_unbalanced.log"])
def test_power_missing_or_unbalanced_raises(name):
    with pytest.raises(ReportError):
        flow_reports.total_power_mw(case(name))


def test_tool_errors_are_found():
    text = "Warning: no clock\nError: flow_sta.tcl, 3 cannot open 'x.spef'.\nworst slack max 0.1\n"
    assert flow_reports.tool_errors(text) == ["Error: flow_sta.tcl, 3 cannot open 'x.spef'."]
