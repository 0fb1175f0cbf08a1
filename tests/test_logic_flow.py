import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import logic_flow as flow  # noqa: E402

CASES = os.path.join(HERE, "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ROUTE VIOLATIONS

def test_route_known_answer():
    count = flow.route_violations(read_case("logic_flow_route.json"),
                                  read_case("logic_flow_route_drc.rpt"))
    assert count == 2


def test_route_clean_report_is_empty():
    assert flow.route_violations('{"detailedroute__route__drc_errors": 0}', "") == 0


@pytest.mark.parametrize("metrics, report", [
    ('{"detailedroute__route__drc_errors": 0}', "violation type: Short\n\tsrcs: net:a net:b\n"),
    ('{"detailedroute__route__drc_errors": 3}', ""),
    ('{"detailedroute__route__drc_errors__iter:0": 0}', ""),
    ('{"detailedroute__route__drc_errors": "0"}', ""),
    ('{"detailedroute__route__drc_errors": 0.0}', ""),
    ('{"detailedroute__route__drc_errors": -1}', ""),
    ('{"detailedroute__route__drc_errors": 0', ""),
    ("", ""),
    ('{"detailedroute__route__drc_errors": 1}', "Short at Metal2\n"),
])
def test_route_refuses_bad_input(metrics, report):
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics, report)


# SLACK

def test_slack_known_answer():
    slow = flow.sta_figures(read_case("logic_flow_sta_slow.log"), "slow")
    fast = flow.sta_figures(read_case("logic_flow_sta_fast.log"), "fast")
    assert slow == {"setup": 11.31, "hold": 0.2584}
    assert fast == {"setup": 11.5971, "hold": -0.0213}


def test_slack_line_order_does_not_matter():
    annotated = "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\ncorner slow\n"
    first = flow.sta_figures(annotated + "worst slack max 2.5\nworst slack min 0.3\n", "slow")
    second = flow.sta_figures(annotated + "worst slack min 0.3\nworst slack max 2.5\n", "slow")
    assert first == second == {"setup": 2.5, "hold": 0.3}


def test_slack_refuses_the_other_corner():
    with pytest.raises(flow.FlowError):
        flow.sta_figures(read_case("logic_flow_sta_slow.log"), "fast")


@pytest.mark.parametrize("old, new", [
    ("worst slack min 0.2584\n", ""),
    ("worst slack max 11.3100\n", ""),
    ("worst slack min 0.2584\n", "worst slack min 0.2584\nworst slack min 0.1\n"),
    ("worst slack max 11.3100", "worst slack max INF"),
    ("worst slack max 11.3100", "worst slack max 1e+30"),
    ("worst slack min 0.2584", "worst slack min 0.2584 ns"),
    ("worst slack min 0.2584", "worst slack min"),
    ("corner slow\n", ""),
    ("corner slow\n", "corner slow\ncorner fast\n"),
    ("Found 0 unannotated drivers.", "Found 3 unannotated drivers."),
    ("Found 0 partially unannotated drivers.\n", ""),
])
def test_slack_refuses_bad_logs(old, new):
    text = read_case("logic_flow_sta_slow.log")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.sta_figures(text.replace(old, new), "slow")


# PRINTED FIGURES

def test_figure_lines_keep_corners_apart():
    slacks = {"slow": {"setup": 11.31, "hold": 0.2584},
              "fast": {"setup": 11.5971, "hold": -0.0213}}
    assert flow.figure_lines(0, slacks) == [
        "route_violations = 0",
        "setup_slack_slow_ns = 11.3100",
        "hold_slack_slow_ns = 0.2584",
        "setup_slack_fast_ns = 11.5971",
        "hold_slack_fast_ns = -0.0213",
    ]
