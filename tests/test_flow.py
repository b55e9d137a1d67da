import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/flow"
sys.path.insert(0, str(ROOT / "flow"))
import run_flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def figures(report, route_log):
    slack, antenna = run_flow.read_figures(case(report))
    return run_flow.summary(slack, antenna, run_flow.read_route_violations(case(route_log)))


def test_worst_setup_at_slow_and_hold_at_fast():
    result = figures("figures_slow_setup.rpt", "route_clean.log")
    assert result == {"violations": 0, "setup_slack_ns": 0.64, "hold_slack_ns": 0.12}


def test_worst_setup_at_fast_and_hold_at_slow():
    result = figures("figures_fast_setup.rpt", "route_clean.log")
    assert result["setup_slack_ns"] == 0.42
    assert result["hold_slack_ns"] == 0.08


def test_corners_read_apart():
    slack, antenna = run_flow.read_figures(case("figures_fast_setup.rpt"))
    assert slack == {("fast", "setup"): 0.42, ("fast", "hold"): 0.33,
                     ("slow", "setup"): 1.18, ("slow", "hold"): 0.08}
    assert antenna == 2


def test_negative_slack_keeps_its_sign():
    result = figures("figures_negative.rpt", "route_clean.log")
    assert result["setup_slack_ns"] == -0.25
    assert result["hold_slack_ns"] == -0.07


def test_violations_add_the_last_routing_count_and_antennas():
    assert run_flow.read_route_violations(case("route_three_left.log")) == 3
    assert run_flow.read_route_violations(case("route_clean.log")) == 0
    assert figures("figures_fast_setup.rpt", "route_three_left.log")["violations"] == 5


@pytest.mark.parametrize("report", ["figures_missing_corner.rpt", "figures_garbled.rpt",
                                    "figures_unconstrained.rpt", "figures_no_antenna.rpt"])
def test_bad_figures_report_fails(report):
    with pytest.raises(run_flow.ReportError):
        run_flow.read_figures(case(report))


def test_repeated_or_unknown_corner_fails():
    text = case("figures_slow_setup.rpt")
    with pytest.raises(run_flow.ReportError):
        run_flow.read_figures(text + "slow setup 0.9000\n")
    with pytest.raises(run_flow.ReportError):
        run_flow.read_figures(text + "typical setup 0.5000\n")
    with pytest.raises(run_flow.ReportError):
        run_flow.read_figures("")


@pytest.mark.parametrize("log", ["route_garbled.log", "route_unfinished.log"])
def test_bad_routing_log_fails(log):
    with pytest.raises(run_flow.ReportError):
        run_flow.read_route_violations(case(log))
