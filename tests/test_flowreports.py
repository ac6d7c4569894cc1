from pathlib import Path

import pytest

from segloc import flowreports

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


@pytest.mark.parametrize("name", ["corners_slow_first.rpt", "corners_fast_first.rpt"])
def test_worst_corner_in_either_order(name):
    corners = flowreports.corner_slacks(text(name))
    assert {corner.name for corner in corners} == {"slow", "fast"}
    setup, hold = flowreports.worst(corners)
    assert (setup.name, setup.setup) == ("slow", -0.042)
    assert (hold.name, hold.hold) == ("fast", 0.0887)


def test_known_corner_values():
    slow, fast = flowreports.corner_slacks(text("corners_slow_first.rpt"))
    assert (slow.name, slow.setup, slow.hold) == ("slow", -0.042, 0.3566)
    assert (fast.name, fast.setup, fast.hold) == ("fast", 1.8277, 0.0887)


@pytest.mark.parametrize("name", ["corners_truncated.rpt", "corners_no_hold.rpt", "corners_unconstrained.rpt"])
def test_bad_corner_report_raises(name):
    with pytest.raises(flowreports.FlowReportError):
        flowreports.corner_slacks(text(name))


def test_empty_corner_report_raises():
    with pytest.raises(flowreports.FlowReportError):
        flowreports.corner_slacks("\n")


def test_drc_count():
    assert flowreports.drc_violations(text("route_drc.rpt")) == 2
    assert flowreports.drc_violations("") == 0


def test_truncated_drc_report_raises():
    with pytest.raises(flowreports.FlowReportError):
        flowreports.drc_violations(text("route_drc_truncated.rpt"))
    with pytest.raises(flowreports.FlowReportError):
        flowreports.drc_violations("Error: cannot open the design\n")


def test_last_antenna_check_counts():
    assert flowreports.antenna_nets(text("route_log.txt")) == 2
    with pytest.raises(flowreports.FlowReportError):
        flowreports.antenna_nets("[INFO DRT-0199]   Number of violations = 0.\n")


def test_metrics():
    keys = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
    assert flowreports.metrics(text("route_metrics.json"), keys) == dict.fromkeys(keys, 2)
    with pytest.raises(flowreports.FlowReportError):
        flowreports.metrics(text("route_metrics.json"), ["finish__timing__setup__ws"])
    with pytest.raises(flowreports.FlowReportError):
        flowreports.metrics(text("route_metrics_truncated.json"), keys)


def test_missing_report_raises(tmp_path):
    with pytest.raises(flowreports.FlowReportError):
        flowreports.read(tmp_path / "6_finish_corners.rpt")
