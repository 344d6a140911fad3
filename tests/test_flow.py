# SPDX-License-Identifier: Apache-2.0
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def timing(name):
    return flow.parse_report((CASES / name).read_text(), "timing")


def power_run():
    text = (CASES / "power.txt").read_text()
    found = flow.parse_report(text, "power")
    found["power_w"] = flow.parse_power(text)
    return found


def figures(first, second):
    route = flow.read_metrics(CASES / "route.json", ["detailedroute__route__drc_errors"])
    finish = {"finish__design__instance__count__stdcell": 1833}
    return flow.figures(timing(first), timing(second), power_run(), route, finish)


def test_report_reads_known_values():
    slow = timing("timing_slow.txt")
    assert slow["setup_ps"] == pytest.approx(407.6726)
    assert slow["hold_ps"] == pytest.approx(50.6401)


def test_worst_slack_over_both_corners_in_either_order():
    for first, second in (("timing_slow.txt", "timing_fast.txt"), ("timing_fast.txt", "timing_slow.txt")):
        values = figures(first, second)
        assert values["setup_slack_ns"] == pytest.approx(0.4076726)
        assert values["hold_slack_ns"] == pytest.approx(-0.01225)


def test_derate_is_the_smaller_of_late_and_early():
    values = figures("timing_slow.txt", "timing_fast.txt")
    assert values["derate_pct"] == pytest.approx(5.0, abs=1e-3)
    wide = timing("timing_slow.txt") | {"late_ratio": 1.10, "early_ratio": 0.97}
    narrow = timing("timing_fast.txt")
    route = {"detailedroute__route__drc_errors": 3}
    finish = {"finish__design__instance__count__stdcell": 10}
    assert flow.figures(wide, narrow, power_run(), route, finish)["derate_pct"] == pytest.approx(3.0)
    assert flow.figures(narrow, wide, power_run(), route, finish)["derate_pct"] == pytest.approx(3.0)
    assert flow.figures(narrow, wide, power_run(), route, finish)["route_violations"] == 3


def test_power_and_area():
    values = figures("timing_slow.txt", "timing_fast.txt")
    assert values["power_uw"] == pytest.approx(132.0)
    assert values["area_um2"] == pytest.approx(677.4047)
    assert values["route_violations"] == 0 and values["cells"] == 1833


@pytest.mark.parametrize("name", ["timing_no_hold.txt", "timing_garbled.txt", "timing_repeated.txt"])
def test_bad_timing_reports_fail(name):
    with pytest.raises(flow.FlowError):
        timing(name)


@pytest.mark.parametrize("name", ["power_no_total.txt", "power_unbalanced.txt"])
def test_bad_power_reports_fail(name):
    with pytest.raises(flow.FlowError):
        flow.parse_power((CASES / name).read_text())


@pytest.mark.parametrize("name", ["route_no_total.json", "route_garbled.json", "absent.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(flow.FlowError):
        flow.read_metrics(CASES / name, ["detailedroute__route__drc_errors"])
