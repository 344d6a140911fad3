# SPDX-License-Identifier: Apache-2.0
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import agree  # noqa: E402
import lockmeas  # noqa: E402
import ring  # noqa: E402

CASES = ROOT / "tests" / "cases"
STEP = 100e-12
STEP_AT = 42.1e-9  # first delayed reference edge of agree_step.txt
VDD = 0.7


def shape(t):
    """Response written into agree_step.txt, less its 15 ps and 6 ps bumps and its 3 ps locked offset."""
    return -STEP * np.exp(-t / 60e-9) * np.cos(2 * np.pi * t / 200e-9)


def model_curve():
    times = np.arange(0, 410e-9, 0.5e-9)
    return times, shape(times)


# comparison arithmetic

def test_known_difference():
    times = np.arange(100) * 4e-9
    model = shape(times)
    transistor = model.copy()
    transistor[30] += 12e-12
    figures = agree.compare(times, transistor, *model_curve())
    assert figures["step_error_pct"] == pytest.approx(12.0, abs=1e-3)
    assert figures["difference_ps"] == pytest.approx(12.0, abs=1e-3)
    assert figures["worst_at_ns"] == pytest.approx(120.0)
    assert figures["transistor_peak_ps"] == pytest.approx(100.0)


def test_worst_in_both_orders():
    times = np.arange(100) * 4e-9
    model = shape(times)
    for first, second in ((5e-12, -14e-12), (-14e-12, 5e-12)):
        transistor = model.copy()
        transistor[10] += first
        transistor[70] += second
        figures = agree.compare(times, transistor, *model_curve())
        assert figures["step_error_pct"] == pytest.approx(14.0, abs=1e-3)
        assert figures["worst_at_ns"] == pytest.approx(40.0 if first < 0 else 280.0)


def test_peak_is_the_transistors_in_both_orders():
    times = np.arange(100) * 4e-9
    model = shape(times)
    half = agree.compare(times, 0.5 * model, times, model)
    double = agree.compare(times, 2 * model, times, model)
    assert half["step_error_pct"] == pytest.approx(100.0)
    assert double["step_error_pct"] == pytest.approx(50.0)
    assert half["model_peak_ps"] == pytest.approx(100.0)
    assert double["transistor_peak_ps"] == pytest.approx(200.0)


def test_model_of_the_wrong_sign_is_caught():
    times = np.arange(100) * 4e-9
    model = shape(times)
    figures = agree.compare(times, model, times, -model)
    assert figures["step_error_pct"] == pytest.approx(200.0)


def test_overshoot_against_the_step():
    times = np.arange(100) * 4e-9
    figures = agree.compare(times, shape(times), *model_curve())
    # the step is negative, so the overshoot is the largest positive value (the cosine below zero)
    assert figures["transistor_overshoot_ps"] == pytest.approx(np.max(shape(times)) * 1e12, rel=1e-9)
    assert 20 < figures["transistor_overshoot_ps"] < 23


def test_model_shorter_than_the_window_fails():
    times = np.arange(100) * 4e-9
    with pytest.raises(agree.AgreeError, match="covers"):
        agree.compare(times, shape(times), times[:50], shape(times[:50]))


def test_zero_or_nan_response_fails():
    times = np.arange(100) * 4e-9
    with pytest.raises(agree.AgreeError, match="zero"):
        agree.compare(times, np.zeros(100), *model_curve())
    broken = shape(times)
    broken[5] = np.nan
    with pytest.raises(agree.AgreeError, match="finite"):
        agree.compare(times, broken, *model_curve())


# step response from edges

def edges_and_errors(offset=3e-12, step=STEP, count=8 + 100):
    edges = 10e-9 + np.arange(count) * 4e-9
    edges[8:] += step
    errors = np.full(count, offset)
    errors[8:] += shape((np.arange(count - 8)) * 4e-9) * step / STEP
    return edges, errors


def test_baseline_removed():
    edges, errors = edges_and_errors()
    times, response, locked = agree.step_response(edges, errors, edges[8], -STEP)
    assert locked["baseline_ps"] == pytest.approx(3.0)
    assert response[0] == pytest.approx(-STEP)
    assert len(times) == 100 and times[0] == 0 and times[-1] == pytest.approx(396e-9)


def test_step_of_the_wrong_sign_fails():
    edges, errors = edges_and_errors()
    with pytest.raises(agree.AgreeError, match="sign"):
        agree.step_response(edges, errors, edges[8], +STEP)
    edges, errors = edges_and_errors(step=-STEP)
    with pytest.raises(agree.AgreeError, match="sign"):
        agree.step_response(edges, errors, edges[8], -STEP)


def test_short_record_fails():
    edges, errors = edges_and_errors(count=8 + 60)
    with pytest.raises(agree.AgreeError, match="window holds"):
        agree.step_response(edges, errors, edges[8], -STEP)
    edges, errors = edges_and_errors()
    with pytest.raises(agree.AgreeError, match="before the step"):
        agree.step_response(edges[6:], errors[6:], edges[8], -STEP)


# the whole measurement from a table

def test_table_known_answer():
    table = lockmeas.read_table(CASES / "agree_step.txt")
    figures, (times, transistor, model) = agree.measure(table, STEP_AT, -STEP, *model_curve(), VDD)
    assert figures["step_error_pct"] == pytest.approx(15.0, abs=1e-3)
    assert figures["worst_at_ns"] == pytest.approx(80.0, abs=1e-3)
    assert figures["baseline_ps"] == pytest.approx(3.0, abs=1e-4)
    assert figures["transistor_peak_ps"] == pytest.approx(100.0, abs=1e-4)
    assert figures["edges_compared"] == 100
    assert transistor[60] - model[60] == pytest.approx(6e-12, abs=1e-16)


def test_table_against_a_model_of_the_other_sign():
    table = lockmeas.read_table(CASES / "agree_step.txt")
    times, model = model_curve()
    figures, _ = agree.measure(table, STEP_AT, -STEP, times, -model, VDD)
    assert figures["step_error_pct"] > 150


def test_garbled_table_fails():
    with pytest.raises(lockmeas.MeasurementError, match="not a number"):
        lockmeas.read_table(CASES / "agree_garbled.txt")


def test_table_without_feedback_fails():
    table = lockmeas.read_table(CASES / "agree_no_fb.txt")
    with pytest.raises(lockmeas.MeasurementError, match="v\\(fb\\)"):
        agree.measure(table, STEP_AT, -STEP, *model_curve(), VDD)


def test_missing_table_fails():
    with pytest.raises(OSError):
        lockmeas.read_table(CASES / "agree_absent.txt")


# deck pieces

def test_reference_edges_cross_at_their_times():
    edges = [3e-9, 7e-9, 11.1e-9]
    points = agree.reference_points(VDD, edges)
    t = np.array([p[0] for p in points])
    v = np.array([p[1] for p in points])
    grid = np.linspace(0, 14e-9, 140001)
    crossings = lockmeas.rising_edges(grid, np.interp(grid, t, v), VDD / 2)
    assert crossings == pytest.approx(edges, abs=1e-15)
    assert np.all(np.diff(t) > 0)


def test_instance_follows_the_port_line(tmp_path):
    top = tmp_path / "pll.sp"
    top.write_text(".subckt pll ref m0 m1 b0 b1 b2 b3 b4 b5 b6 bias_en vco_en cp_en preset presetb out_en "
                   "fb clk_out hi lo vdd vss\n.ends pll\n")
    ports, line = agree.instance(top)
    assert line.endswith("presetb out_en fb clk_out hi lo vdd 0 pll")
    top.write_text(".subckt pll ref fb cp_en presetb trim vdd vss\n.ends pll\n")
    with pytest.raises(SystemExit, match="trim"):
        agree.instance(top)


def test_filter_values_follow_the_scales():
    values = agree.netlist_filter(1.2, 0.85)
    assert values["r1"] == pytest.approx(3.3e3 * 1.2)
    assert values["c1"] == pytest.approx(1.2e-12 * 0.85)
    assert values["c2"] == pytest.approx(2.0e-12 * 0.85)


def test_run_without_the_step_is_subtracted():
    edges, errors = edges_and_errors(offset=0.0)
    drift = -0.02 * np.arange(len(edges)) ** 2 * 1e-12
    hold_edges = edges.copy()
    hold_edges[8:] -= STEP
    subtracted = agree.less_hold(edges, errors + drift, hold_edges, drift)
    times, response, _ = agree.step_response(edges, subtracted, edges[8], -STEP)
    assert response == pytest.approx(shape(times), abs=1e-18)
    without = agree.step_response(edges, errors + drift, edges[8], -STEP)[1]
    assert np.max(np.abs(without - shape(times))) > 50e-12


def test_run_without_the_step_must_have_every_edge():
    edges, errors = edges_and_errors()
    with pytest.raises(agree.AgreeError, match="no partner"):
        agree.less_hold(edges, errors, edges[:50], errors[:50])


# feedback edge of the step run's start

def feedback(first):
    return first + np.arange(6) * 4e-9


def test_first_edge_after_the_settling_time():
    index = agree.first_edge(feedback(2.45e-9))
    assert feedback(2.45e-9)[index] > agree.T_SETTLE
    assert feedback(2.45e-9)[index - 1] <= agree.T_SETTLE
    with pytest.raises(SystemExit, match="no feedback edge"):
        agree.first_edge(feedback(-20e-9)[:3])
