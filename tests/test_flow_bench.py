import pathlib
import shutil

import pytest

from bench import flow

CASES = pathlib.Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# corner report

def test_known_report():
    worst = flow.corner_slacks(case("flow_corners.rpt"))
    assert worst["slow", "max"] == pytest.approx(0.48710)
    assert worst["slow", "min"] == pytest.approx(0.04844)
    assert worst["fast", "max"] == pytest.approx(0.85327)
    assert worst["fast", "min"] == pytest.approx(0.02091)


def test_report_in_nanoseconds():
    worst = flow.corner_slacks(case("flow_corners_ns.rpt"))
    assert worst["slow", "max"] == pytest.approx(487.10)


def flow_folder(work, corners="flow_corners.rpt", checks="flow_checks_clean.rpt"):
    reports = work / "reports" / flow.DESIGN
    logs = work / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / corners, reports / "6_corners.rpt")
    shutil.copy(CASES / "flow_route_drc_empty.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_route_clean.json", logs / "5_2_route.json")
    shutil.copy(CASES / checks, reports / "6_checks.rpt")
    return work


def test_worst_corner_in_both_orders(tmp_path):
    for name, setup, hold in (("flow_corners.rpt", 0.48710, 0.02091), ("flow_corners_swapped.rpt", -0.11225, 0.00600)):
        result = flow.figures(flow_folder(tmp_path / name, corners=name))
        assert result["setup_slack_ns"] == pytest.approx(setup)
        assert result["hold_slack_ns"] == pytest.approx(hold)
        assert result["route_violations"] == 0


@pytest.mark.parametrize("name", [
    "flow_corners_no_fast_hold.rpt",
    "flow_corners_garbled.rpt",
    "flow_corners_no_unit.rpt",
    "flow_corners_wrong_mark.rpt",
    "empty.dat",
])
def test_bad_corner_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(case(name))


# route violations

def test_route_violations_counted():
    assert flow.route_violations(case("flow_route_drc.rpt"), case("flow_route_two.json")) == 2
    assert flow.route_violations(case("flow_route_drc_empty.rpt"), case("flow_route_clean.json")) == 0


@pytest.mark.parametrize("drc, metrics", [
    ("flow_route_drc.rpt", "flow_route_clean.json"),
    ("flow_route_drc_empty.rpt", "flow_route_two.json"),
    ("flow_route_drc_empty.rpt", "flow_route_no_count.json"),
    ("flow_route_drc_garbled.rpt", "flow_route_two.json"),
    ("flow_route_drc_empty.rpt", "flow_corners.rpt"),
])
def test_bad_route_reports_fail(drc, metrics):
    with pytest.raises(flow.FlowError):
        flow.route_violations(case(drc), case(metrics))


# setup checks

def test_setup_checks_counted():
    assert flow.setup_checks(case("flow_checks_clean.rpt")) == {}
    assert flow.setup_checks(case("flow_checks_unclocked.rpt")) == {
        "unclocked register/latch pins": 21, "unconstrained endpoints": 30}


@pytest.mark.parametrize("name", [
    "flow_checks_truncated.rpt",
    "flow_checks_short_list.rpt",
    "flow_checks_garbled.rpt",
    "empty.dat",
])
def test_bad_setup_check_reports_fail(name):
    with pytest.raises(flow.FlowError):
        flow.setup_checks(case(name))


def test_unclocked_counter_fails_the_bench(tmp_path):
    with pytest.raises(flow.FlowError, match="21 unclocked register/latch pins, 30 unconstrained endpoints"):
        flow.figures(flow_folder(tmp_path, checks="flow_checks_unclocked.rpt"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.figures(tmp_path)
