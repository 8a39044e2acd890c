import pytest

from lysynth import flow
from lysynth.spice import ROOT, SimulationError

CASES = ROOT / "tests" / "cases"


def text(name):
    return (CASES / name).read_text()


def test_slack_worst_corner_and_sign():
    setup, hold = flow.worst_slacks(text("flow_slack.txt"))
    assert setup == pytest.approx(-1.2345)
    assert hold == pytest.approx(0.0410)


def test_slack_worst_corner_other_order():
    setup, hold = flow.worst_slacks(text("flow_slack_swapped.txt"))
    assert setup == pytest.approx(2.5)
    assert hold == pytest.approx(0.052)


def test_slack_corner_order_in_report():
    lines = text("flow_slack.txt").splitlines()
    assert flow.worst_slacks("\n".join(reversed(lines))) == flow.worst_slacks("\n".join(lines))


@pytest.mark.parametrize("case", ["flow_slack_missing.txt", "flow_slack_garbled.txt"])
def test_slack_bad_report_fails(case):
    with pytest.raises(SimulationError):
        flow.worst_slacks(text(case))


def test_slack_given_twice_fails():
    with pytest.raises(SimulationError):
        flow.worst_slacks(text("flow_slack.txt") + "slack fast hold 0.5\n")


def test_power_total_in_mw():
    assert flow.total_power_mw(text("flow_power.txt")) == pytest.approx(2.50002)


@pytest.mark.parametrize("case", ["flow_power_garbled.txt", "flow_power_truncated.txt"])
def test_power_bad_report_fails(case):
    with pytest.raises(SimulationError):
        flow.total_power_mw(text(case))


def test_power_empty_fails():
    with pytest.raises(SimulationError):
        flow.total_power_mw("")


def test_route_violations_last_pass():
    assert flow.route_violations(text("flow_route.log")) == 2


def test_route_violations_without_antenna_check_fails():
    with pytest.raises(SimulationError):
        flow.route_violations(text("flow_route_no_antenna.log"))


def test_route_violations_empty_fails():
    with pytest.raises(SimulationError):
        flow.route_violations("")
