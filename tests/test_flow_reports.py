import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import flow_reports  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return flow_reports.read(os.path.join(CASES, name))


# detailed router's report
def test_two_route_violations_are_counted():
    assert flow_reports.route_violations(case("route_drc_two.rpt")) == 2


def test_an_empty_route_report_is_clean():
    assert flow_reports.route_violations("") == 0


def test_an_unknown_line_in_the_route_report_fails():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.route_violations(case("route_drc_two.rpt") + "routing aborted\n")


def test_a_missing_report_fails():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.read(os.path.join(CASES, "no_such_report.rpt"))


# KLayout DRC count
@pytest.mark.parametrize("text, count", [("0\n", 0), ("17\n", 17)])
def test_drc_count_is_read(text, count):
    assert flow_reports.drc_count(text) == count


@pytest.mark.parametrize("text", ["", "DRC not supported on this platform\n", "3 4\n", "-1\n"])
def test_an_unreadable_drc_count_fails(text):
    with pytest.raises(flow_reports.ReportError):
        flow_reports.drc_count(text)


# OpenSTA's printed slacks
def test_slacks_are_read():
    text = case("sta_corner.log")
    assert flow_reports.worst_slack(text, "setup") == pytest.approx(797.2797)
    assert flow_reports.worst_slack(text, "hold") == pytest.approx(0.0989)


def test_a_negative_slack_keeps_its_sign():
    assert flow_reports.worst_slack("worst_hold = -0.0420\n", "hold") == pytest.approx(-0.042)


@pytest.mark.parametrize("text", ["", "worst_hold = 0.1\nworst_hold = 0.2\n", "worst_hold = INF\n",
                                  "worst_hold = 1e30\n", "worst_hold = nan\n"])
def test_a_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slack(text, "hold")


@pytest.mark.parametrize("corners", [{"slow": 0.30, "fast": 0.12}, {"fast": 0.12, "slow": 0.30}])
def test_the_worst_corner_is_the_lowest_in_either_order(corners):
    assert flow_reports.worst_of(corners) == (pytest.approx(0.12), "fast")


@pytest.mark.parametrize("corners", [{"slow": -0.05, "fast": 0.12}, {"fast": 0.12, "slow": -0.05}])
def test_a_negative_slack_is_the_worst(corners):
    assert flow_reports.worst_of(corners) == (pytest.approx(-0.05), "slow")


def test_no_corner_fails():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_of({})
