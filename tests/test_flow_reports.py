# ============================================================================
# test_flow_reports.py: tests of the decimator flow report readers
# ============================================================================

import pytest

from conftest import CASES
from flow.decimator_flow import FlowError, design_size, route_violations, slack_figures


def test_route_count_read():
    assert route_violations(CASES / "flow_route.json") == 3


@pytest.mark.parametrize("name", ["flow_route_no_count.json", "flow_route_garbled.json", "no_such_file.json"])
def test_bad_route_reports_fail(name):
    with pytest.raises(FlowError):
        route_violations(CASES / name)


def test_slack_read():
    slack = slack_figures((CASES / "flow_slack.log").read_text())
    assert slack == {"setup_slack_ns": 17.4973, "hold_slack_ns": -0.0312}


@pytest.mark.parametrize("name", ["flow_slack_no_hold.log", "flow_slack_garbled.log",
                                  "flow_slack_untimed.log", "flow_slack_twice.log"])
def test_bad_slack_reports_fail(name):
    with pytest.raises(FlowError):
        slack_figures((CASES / name).read_text())


def test_empty_session_fails():
    with pytest.raises(FlowError, match="no figure"):
        slack_figures("")


def test_design_size_read():
    assert design_size(CASES / "flow_report.json") == {"cells": 295, "area_um2": 2463.6}


def test_design_size_needs_the_count():
    with pytest.raises(FlowError):
        design_size(CASES / "flow_route.json")
