"""Tests of the flow figures."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def slack_report(name):
    with open(case(name)) as handle:
        return handle.read()


def run_main(capsys, drc, metrics, slack):
    status = figures.main([
        "--drc-report", case(drc),
        "--route-metrics", case(metrics),
        "--slack-report", case(slack),
    ])
    return status, capsys.readouterr().out


def test_counts_three_violations():
    count = figures.route_violations(case("flow_route_drc_three.rpt"),
                                     case("flow_route_metrics_three.json"))
    assert count == 3


def test_clean_route_gives_zero():
    count = figures.route_violations(case("flow_route_drc_clean.rpt"),
                                     case("flow_route_metrics_clean.json"))
    assert count == 0


def test_metric_must_match_the_report():
    with pytest.raises(figures.FlowReportError, match="lists 3"):
        figures.route_violations(case("flow_route_drc_three.rpt"),
                                 case("flow_route_metrics_clean.json"))


@pytest.mark.parametrize("drc, metrics", [
    ("flow_route_drc_missing.rpt", "flow_route_metrics_clean.json"),
    ("flow_route_drc_clean.rpt", "flow_route_metrics_missing.json"),
    ("flow_route_drc_garbled.rpt", "flow_route_metrics_three.json"),
    ("flow_route_drc_clean.rpt", "flow_route_metrics_garbled.json"),
    ("flow_route_drc_clean.rpt", "flow_route_metrics_no_count.json"),
])
def test_bad_route_report_fails(drc, metrics):
    with pytest.raises(figures.FlowReportError):
        figures.route_violations(case(drc), case(metrics))


def test_reads_each_corner():
    slacks = figures.corner_slacks(slack_report("flow_corner_slack.rpt"))
    assert slacks == {
        ("slow", "setup"): 36.656,
        ("slow", "hold"): 0.910,
        ("fast", "setup"): 38.847,
        ("fast", "hold"): 0.095,
    }


def test_worst_corner_slow_setup_fast_hold():
    slacks = figures.corner_slacks(slack_report("flow_corner_slack.rpt"))
    assert figures.worst_slacks(slacks, ["slow", "fast"]) == {"setup": 36.656, "hold": 0.095}


def test_worst_corner_fast_setup_slow_hold():
    slacks = figures.corner_slacks(slack_report("flow_corner_slack_fast_first.rpt"))
    assert figures.worst_slacks(slacks, ["slow", "fast"]) == {"setup": 12.5, "hold": -0.042}


@pytest.mark.parametrize("corners", [["slow", "fast"], ["fast", "slow"]])
def test_worst_does_not_follow_the_order(corners):
    slacks = {("slow", "setup"): 3.0, ("fast", "setup"): 1.0,
              ("slow", "hold"): -0.2, ("fast", "hold"): 0.4}
    assert figures.worst_slacks(slacks, corners) == {"setup": 1.0, "hold": -0.2}


@pytest.mark.parametrize("name", [
    "flow_corner_slack_no_paths.rpt",
    "flow_corner_slack_garbled.rpt",
])
def test_bad_slack_report_fails(name):
    with pytest.raises(figures.FlowReportError):
        figures.corner_slacks(slack_report(name))


def test_missing_corner_fails():
    slacks = figures.corner_slacks(slack_report("flow_corner_slack_no_fast.rpt"))
    with pytest.raises(figures.FlowReportError, match="fast"):
        figures.worst_slacks(slacks, ["slow", "fast"])


def test_prints_three_figures(capsys):
    status, out = run_main(capsys, "flow_route_drc_clean.rpt",
                           "flow_route_metrics_clean.json", "flow_corner_slack.rpt")
    assert status == 0
    assert out.splitlines() == [
        "route_violations = 0",
        "setup_slack_ns = 36.656",
        "hold_slack_ns = 0.095",
    ]


@pytest.mark.parametrize("drc, metrics, slack", [
    ("flow_route_drc_clean.rpt", "flow_route_metrics_clean.json", "flow_corner_slack_missing.rpt"),
    ("flow_route_drc_clean.rpt", "flow_route_metrics_clean.json", "flow_corner_slack_no_fast.rpt"),
    ("flow_route_drc_garbled.rpt", "flow_route_metrics_three.json", "flow_corner_slack.rpt"),
])
def test_failure_prints_no_figure(capsys, drc, metrics, slack):
    status, out = run_main(capsys, drc, metrics, slack)
    assert status == 1
    assert out == ""
