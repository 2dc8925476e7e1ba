"""Tests of flow/flow_figures.py, the routed SAR's violations and worst slack."""
import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "flow"))

import flow_figures as figures  # noqa: E402


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


def test_clean_run():
    result, slack = figures.figures(case("flow_route_clean.json"), case("flow_report_clean.txt"))
    assert result["violations"] == 0
    assert result["slack_ns"] == pytest.approx(0.0778)
    assert slack[("setup", "slow")] == pytest.approx(6.4378)
    assert slack[("hold", "fast")] == pytest.approx(0.0778)


def test_violations_add_route_and_antenna():
    # 3 left by the router, 2 antenna nets
    result, _ = figures.figures(case("flow_route_violations.json"),
                                case("flow_report_negative_first.txt"))
    assert result["violations"] == 5


def test_route_count_is_the_last_iteration_not_the_first():
    assert figures.route_violations(case("flow_route_violations.json")) == 3
    assert figures.route_violations(case("flow_route_clean.json")) == 0


@pytest.mark.parametrize("name, worst", [
    ("flow_report_negative_first.txt", -0.2150),
    ("flow_report_negative_last.txt", -0.0431),
    ("flow_report_clean.txt", 0.0778),
])
def test_worst_slack_is_the_lowest_wherever_it_stands(name, worst):
    result, _ = figures.figures(case("flow_route_clean.json"), case(name))
    assert result["slack_ns"] == pytest.approx(worst)


@pytest.mark.parametrize("name", [
    "flow_report_missing_corner.txt",
    "flow_report_no_path.txt",
    "flow_report_garbled.txt",
    "flow_report_no_antenna.txt",
])
def test_bad_report_fails(name):
    with pytest.raises(figures.FlowReportError):
        figures.report_figures(case(name))


@pytest.mark.parametrize("name", ["flow_route_no_count.json", "flow_route_garbled.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(figures.FlowReportError):
        figures.route_violations(case(name))


def test_slack_given_twice_fails():
    text = case("flow_report_clean.txt") + "kaudet_slack hold fast 0.5000\n"
    with pytest.raises(figures.FlowReportError):
        figures.report_figures(text)


def test_command_prints_figures(capsys):
    status = figures.main(["flow_figures.py", os.path.join(HERE, "cases", "flow_route_violations.json"),
                           os.path.join(HERE, "cases", "flow_report_negative_last.txt")])
    out = capsys.readouterr().out.splitlines()
    assert status == 0
    assert "violations = 3" in out
    assert "slack_ns = -0.0431" in out


def test_command_fails_on_missing_file(capsys):
    status = figures.main(["flow_figures.py", os.path.join(HERE, "cases", "flow_route_clean.json"),
                           os.path.join(HERE, "cases", "no_such_report.txt")])
    out = capsys.readouterr().out
    assert status != 0
    assert "slack_ns" not in out and "violations" not in out


def test_command_fails_on_garbled_report(capsys):
    status = figures.main(["flow_figures.py", os.path.join(HERE, "cases", "flow_route_clean.json"),
                           os.path.join(HERE, "cases", "flow_report_garbled.txt")])
    assert status != 0
    assert "slack_ns" not in capsys.readouterr().out
