# ----------------------------------------------------------------------------
# test_flow.py : tests of the flow's figure reading
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import flow  # noqa: E402


def report(setup="1.7495", hold="0.2447"):
    lines = ["Startpoint: trip_meta", "             0.2447   slack (MET)", "check_setup begin", "check_setup end"]
    if setup is not None:
        lines.append(f"slack_setup = {setup}")
    if hold is not None:
        lines.append(f"slack_hold = {hold}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Corner slack
# ----------------------------------------------------------------------------

def test_worst_is_hold_when_hold_is_less():
    assert flow.corner_slack(report("1.7495", "0.2447")) == pytest.approx(0.2447)


def test_worst_is_setup_when_setup_is_less():
    assert flow.corner_slack(report("0.1200", "0.9000")) == pytest.approx(0.12)


def test_negative_slack_keeps_its_sign():
    assert flow.corner_slack(report("-0.0300", "0.5000")) == pytest.approx(-0.03)


def test_missing_hold_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slack(report(hold=None))


def test_missing_setup_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slack(report(setup=None))


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slack(report(setup="INF0.2"))


def test_unconstrained_slack_fails():
    # OpenSTA gives 1e30 where no path is timed
    with pytest.raises(flow.FlowError):
        flow.corner_slack(report(setup="100000000000000001988462483865600.0000"))


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slack("")


# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------

def test_violations_are_the_last_count():
    text = ('{"detailedroute__route__drc_errors__iter:0": 129, '
            '"detailedroute__route__drc_errors__iter:1": 22, "detailedroute__route__drc_errors": 3}')
    assert flow.route_violations(text) == 3


def test_clean_route_counts_zero():
    assert flow.route_violations('{"detailedroute__route__drc_errors": 0}') == 0


def test_missing_violation_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations('{"detailedroute__route__drc_errors__iter:0": 129}')


def test_garbled_metrics_fail():
    with pytest.raises(flow.FlowError):
        flow.route_violations('{"detailedroute__route__drc_errors": ')
