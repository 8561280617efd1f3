from pathlib import Path

import pytest

from leyrelock import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_slack_of_a_known_report():
    found = flow.slack(case("sta_slow.rpt"))
    assert found["corner"] == "slow"
    assert found["setup_ns"] == pytest.approx(0.93218, abs=1e-6)
    assert found["hold_ns"] == pytest.approx(0.06147, abs=1e-6)


def test_slack_follows_the_time_unit():
    text = case("sta_slow.rpt").replace(" time 1ps", " time 1ns").replace("max 932.18", "max 0.93218")
    text = text.replace("min 61.47", "min -0.06147")
    found = flow.slack(text)
    assert found["setup_ns"] == pytest.approx(0.93218, abs=1e-9)
    assert found["hold_ns"] == pytest.approx(-0.06147, abs=1e-9)


@pytest.mark.parametrize("order", [("sta_slow.rpt", "sta_fast.rpt"), ("sta_fast.rpt", "sta_slow.rpt")])
def test_worst_of_two_corners_in_either_order(order):
    found = flow.worst([flow.slack(case(name)) for name in order])
    assert found["setup_ns"] == pytest.approx(0.93218, abs=1e-6)
    assert found["setup_corner"] == "slow"
    assert found["hold_ns"] == pytest.approx(0.01786, abs=1e-6)
    assert found["hold_corner"] == "fast"


def test_negative_slack_is_the_worst():
    slow = dict(corner="slow", setup_ns=-0.2, hold_ns=0.05)
    fast = dict(corner="fast", setup_ns=0.4, hold_ns=-0.01)
    for pair in ([slow, fast], [fast, slow]):
        found = flow.worst(pair)
        assert (found["setup_ns"], found["hold_ns"]) == (-0.2, -0.01)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("worst slack min 61.47\n", ""),
    lambda t: t.replace("worst slack max 932.18", "worst slack max 93x.18"),
    lambda t: t.replace("worst slack max 932.18", "worst slack max INF"),
    lambda t: t.replace(" time 1ps", " time 1ms"),
    lambda t: t.replace("end of report\n", ""),
    lambda t: t.replace("corner slow\n", ""),
    lambda t: t + "worst slack max 10.0\nend of report\n",
    lambda t: "",
])
def test_garbled_timing_report_raises(edit):
    with pytest.raises(flow.FlowError):
        flow.slack(edit(case("sta_slow.rpt")))


def test_drc_markers_and_antennas():
    assert flow.drc_markers("", case("route_clean.log")) == 0
    assert flow.drc_markers(case("drc_three.rpt"), case("route_dirty.log")) == 3
    assert flow.antenna_nets(case("route_clean.log")) == 0
    assert flow.antenna_nets(case("route_dirty.log")) == 2


def test_drc_report_that_disagrees_or_is_garbled_raises():
    with pytest.raises(flow.FlowError):
        flow.drc_markers("", case("route_dirty.log"))
    with pytest.raises(flow.FlowError):
        flow.drc_markers("route failed\n", case("route_clean.log"))
    with pytest.raises(flow.FlowError):
        flow.drc_markers("", "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow.FlowError):
        flow.antenna_nets("")


def test_cells_and_area():
    table = flow.cell_usage(case("final_report.log"))
    assert table["Total"] == (3882, pytest.approx(424.39))
    assert table["Fill cell"][0] == 2098
    assert table["Sequential cell"][0] == 198
    assert flow.design_area(case("final_report.log")) == (203.0, 48.0)
    with pytest.raises(flow.FlowError):
        flow.cell_usage("Design area 203 um^2 48% utilization.\n")
    with pytest.raises(flow.FlowError):
        flow.design_area("")


def test_missing_report_raises(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "7_sta_slow.rpt")


def test_stage_lines():
    assert flow.stage("Running detail_route.tcl, stage 5_2_route") == "5_2_route"
    assert flow.stage("[INFO DRT-0198] Complete detail routing.") is None
