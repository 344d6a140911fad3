# SPDX-License-Identifier: Apache-2.0
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from model import fit  # noqa: E402
import ring  # noqa: E402  (model.fit puts benches/ on the path)


def near(expected, rel=1e-6):
    return pytest.approx(expected, rel=rel, abs=0)


def ring_wave(period, stop=3e-9, step=2.5e-12, delay=0.0):
    t = np.arange(0, stop, step)
    return t, np.sin(2 * math.pi * (t - delay) / period)


# periods and the ring's mode

def test_period_known_answer():
    t, v = ring_wave(250e-12)
    crossings = fit.rising_crossings(t, v)
    assert crossings[0] == near(250e-12, rel=1e-3)
    assert fit.window_period(crossings, 0.3e-9, 2.0e-9) == near(250e-12, rel=1e-4)


def test_falling_edges_are_not_counted():
    t, v = ring_wave(250e-12)
    rising = fit.rising_crossings(t, v)
    falling = fit.rising_crossings(t, -v)
    assert falling[0] == near(125e-12, rel=1e-3)
    assert np.all(np.abs(rising / 250e-12 - np.round(rising / 250e-12)) < 1e-3)


def test_short_window_raises():
    t, v = ring_wave(250e-12)
    with pytest.raises(fit.ShortWindow):
        fit.window_period(fit.rising_crossings(t, v), 0.3e-9, 0.9e-9)


def test_quarter_phase_tells_the_mode():
    t, out = ring_wave(250e-12)
    _, fundamental = ring_wave(250e-12, delay=0.75 * 250e-12)
    _, wrong = ring_wave(250e-12, delay=0.25 * 250e-12)
    crossings = fit.rising_crossings(t, out)
    assert fit.quarter_phase(crossings, fit.rising_crossings(t, fundamental), 0.3e-9, 250e-12) == near(0.75, 1e-3)
    assert fit.quarter_phase(crossings, fit.rising_crossings(t, wrong), 0.3e-9, 250e-12) == near(0.25, 1e-3)


def test_garbled_waveform_raises():
    with pytest.raises(fit.FitError):
        fit.rising_crossings([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0])
    with pytest.raises(fit.FitError):
        fit.rising_crossings([0.0, 1.0], [0.0])


def test_read_columns_refuses_a_garbled_table():
    with pytest.raises(fit.FitError):
        fit.read_columns(CASES / "fit_ac_garbled.txt", 3)
    with pytest.raises(fit.FitError):
        fit.read_columns(CASES / "no_such_table.txt", 2)


# oscillator gain

def test_tuning_levels_straddle_the_judged_edges():
    levels = fit.tuning_levels(0.7)
    assert len(levels) == 9
    assert all(high > low for low, high in zip(levels, levels[1:]))
    # 3 sigma of a 4-fin pair: 3 x sqrt(2) x 7.5 mV
    assert (levels[0] + levels[1]) / 2 == near(0.231 - 0.0318, rel=1e-3)
    assert (levels[-2] + levels[-1]) / 2 == near(0.469 + 0.0318, rel=1e-3)
    assert levels[1] - levels[0] == near(0.02)
    assert levels[4] == near(0.35)


def test_edge_gains_known_answer():
    voltages = (0.2, 0.22, 0.25, 0.3, 0.35, 0.4, 0.45, 0.48, 0.5)
    slopes = (0.6e9, 0.8e9, 1.0e9, 1.2e9, 1.2e9, 1.0e9, 0.7e9, 0.5e9)
    frequencies = [4.0e9]
    for low, high, slope in zip(voltages, voltages[1:], slopes):
        frequencies.append(frequencies[-1] + slope * (high - low))
    lower, upper, spread = fit.edge_gains(voltages, frequencies)
    assert lower == near(0.6e9)
    assert upper == near(0.5e9)
    assert spread == near(1.2 / 0.5)
    # the same curve reversed end for end swaps the edges
    mirrored = [2 * 0.35 - v for v in reversed(voltages)]
    back = [frequencies[0] + frequencies[-1] - f for f in reversed(frequencies)]
    lower, upper, _ = fit.edge_gains(mirrored, back)
    assert (lower, upper) == (near(0.5e9), near(0.6e9))


@pytest.mark.parametrize("voltages,frequencies", [
    ((0.2, 0.35, 0.3, 0.4, 0.5), (3.8e9, 3.9e9, 4.0e9, 4.1e9, 4.2e9)),
    ((0.2, 0.25, 0.3, 0.4, 0.5), (3.8e9, float("nan"), 4.0e9, 4.1e9, 4.2e9)),
    ((0.2, 0.25, 0.3, 0.4, 0.5), (3.8e9, 0.0, 4.0e9, 4.1e9, 4.2e9)),
    ((0.2, 0.25, 0.3, 0.4, 0.5), (3.8e9, 3.9e9, 3.85e9, 4.1e9, 4.2e9)),
    ((0.2, 0.25, 0.3, 0.4), (3.8e9, 3.9e9, 4.0e9, 4.1e9)),
    ((0.2, 0.25, 0.3, 0.4, 0.5), (3.8e9, 3.9e9, 4.0e9, 4.1e9)),
])
def test_edge_gains_garbled(voltages, frequencies):
    with pytest.raises(fit.FitError):
        fit.edge_gains(voltages, frequencies)


# band bits and the calibration's pick

def linear_bank(code):
    return 150e-12 + 2e-12 * code


def curved_bank(code):
    added = 2e-12 * code
    return 150e-12 + added - 4e8 * added ** 2


def test_bit_weights_known_answer():
    periods = {code: linear_bank(code) for code in fit.BIT_RUN_CODES}
    zero, weights, curvature = fit.bit_weights(periods)
    assert zero == near(150e-12)
    assert weights == [near(2e-12 * (1 << bit)) for bit in range(7)]
    assert curvature == pytest.approx(0, abs=1e-3)
    assert fit.predicted_period(77, zero, weights, curvature) == near(linear_bank(77))


def test_bit_interaction_known_answer():
    periods = {code: curved_bank(code) for code in fit.BIT_RUN_CODES}
    zero, weights, curvature = fit.bit_weights(periods)
    # each bit alone carries its own share of the curvature, so the fit is close, not exact
    assert curvature < 0
    assert fit.predicted_period(127, zero, weights, curvature) == near(curved_bank(127))
    assert fit.predicted_period(96, zero, weights, curvature) == near(curved_bank(96), rel=0.01)
    assert abs(fit.predicted_period(96, zero, weights) - curved_bank(96)) > 0.02 * curved_bank(96)


@pytest.mark.parametrize("missing", [16, 127])
def test_bit_weights_need_every_code(missing):
    periods = {code: linear_bank(code) for code in fit.BIT_RUN_CODES if code != missing}
    with pytest.raises(fit.FitError):
        fit.bit_weights(periods)


def test_next_code_interpolates_between_measured_codes():
    measured = {58: linear_bank(58) + 3e-12, 51: linear_bank(51) + 3e-12}
    # measured periods run 3 ps long, so the target of 250 ps is reached at code 48.5
    assert fit.next_code(measured, 250e-12, linear_bank) == 49
    assert fit.next_code({58: linear_bank(58) + 3e-12}, 250e-12, linear_bank) == 49


@pytest.mark.parametrize("target,expected", [
    (250e-12, (50, True)), (251e-12, (51, True)), (249.9e-12, (50, True)),
    (100e-12, (0, False)), (500e-12, (127, False)),
])
def test_calibrate_brackets_the_target(target, expected):
    assert fit.calibrate(linear_bank, target) == expected


def test_calibrate_follows_the_bank_not_the_code():
    # bits 5 and 6 on each other's weights: the search keeps b6 first and ends elsewhere
    def swapped(code):
        b5, b6 = code >> 5 & 1, code >> 6 & 1
        return linear_bank((code & 31) | (b6 << 5) | (b5 << 6))
    code, reached = fit.calibrate(swapped, 250e-12)
    assert reached and code != 50
    assert swapped(code) >= 250e-12


def test_band_confirmed():
    target = 4.0e9
    assert fit.band_confirmed(target, 40, {40: 3.99e9}, 0.01)
    assert not fit.band_confirmed(target, 40, {40: 4.01e9}, 0.01)
    assert not fit.band_confirmed(target, 40, {40: 3.8e9}, 0.01)
    assert fit.band_confirmed(target, 40, {40: 3.8e9, 39: 4.05e9}, 0.01)
    assert not fit.band_confirmed(target, 40, {40: 3.8e9, 39: 3.9e9}, 0.01)


# decks and logs

def test_header_at_replaces_the_temperature():
    text = fit.header_at((CASES / "fit_header.sp").read_text(), -40)
    temps = [line for line in text.splitlines() if line.startswith(".temp")]
    assert temps == [".temp -40"]
    assert "7nm_TT.pm" in text and ".param cscale=1.0" in text


def test_header_without_models_raises():
    with pytest.raises(fit.FitError):
        fit.header_at((CASES / "fit_header_nomodels.sp").read_text(), 125)


def test_log_values():
    log = "noise\nFIT int_up 3.79E-06\nFIT leak -3.9e-11\n"
    assert fit.log_values(log, ["int_up", "leak"]) == {"int_up": 3.79e-6, "leak": -3.9e-11}


@pytest.mark.parametrize("log,names", [
    ((CASES / "fit_log_garbled.txt").read_text(), ["int_up", "lp_up"]),
    ("FIT int_up 1e-6\n", ["int_up", "int_dn"]),
    ("FIT int_up nan\n", ["int_up"]),
])
def test_log_values_garbled(log, names):
    with pytest.raises(fit.FitError):
        fit.log_values(log, names)


# filter, op-amp and bias

def test_filter_values_known_answer():
    f = np.logspace(3, 10, 141)
    omega = 2 * math.pi * f
    r1, c1, c2, cp = 3.3e3, 1.2e-12, 2.0e-12, 0.05e-12
    column = {"yfr": np.full_like(f, 1 / r1), "yfi": omega * c1, "ygi": omega * c2, "ypi": omega * (c2 + cp)}
    values = fit.filter_values(f, column)
    assert values["r1"] == near(r1)
    assert values["c1"] == near(c1, 1e-6)
    assert values["c2"] == near(c2, 1e-6)
    assert values["cp"] == near(cp, 1e-4)


def test_filter_values_refuse_a_negative_capacitor():
    f = np.logspace(3, 10, 141)
    omega = 2 * math.pi * f
    column = {"yfr": np.full_like(f, 1 / 3.3e3), "yfi": omega * 1.2e-12, "ygi": omega * 2e-12, "ypi": omega * 1e-12}
    with pytest.raises(fit.FitError):
        fit.filter_values(f, column)


def test_falling_through_known_answer():
    f = np.logspace(3, 10, 141)
    gain = 100 / np.sqrt(1 + (f / 3e6) ** 2)
    assert fit.falling_through(f, gain, 1.0) == near(3e8, rel=2e-3)
    with pytest.raises(fit.FitError):
        fit.falling_through(f, gain, 1000.0)


def test_settle_time_known_answer():
    t = np.linspace(0, 10e-6, 20001)
    start, tau = 1e-6, 0.5e-6
    values = np.where(t < start, 0.0, 5.0 * (1 + np.exp(-(t - start) / tau)))
    assert fit.settle_time(t, values, start, 5.0) == near(tau * math.log(100), rel=2e-3)
    assert fit.settle_time(t, values, start, 4.0) is None



def start_trace(t, start, tau, final, overshoot=0.0):
    """A first-order start from start with time constant tau, optionally from above."""
    level = np.where(t < start, 0.0, 1 - (1 - overshoot) * np.exp(-np.maximum(t - start, 0) / tau))
    return final * level


def test_start_times_known_answer_either_order():
    t = np.linspace(0, 30e-6, 30001)
    fast = start_trace(t, 10e-9, 0.1e-6, 5e-6)
    slow = start_trace(t, 10e-9, 1.0e-6, 5e-6)
    for group in ((fast, slow), (slow, fast)):
        bias, tail = fit.start_times(t, [group, (fast,)], 10e-9)
        assert bias == near(1.0e-6 * math.log(100), rel=2e-3)
        assert tail == near(0.1e-6 * math.log(100), rel=2e-2)


def test_start_times_from_above():
    t = np.linspace(0, 30e-6, 30001)
    high = start_trace(t, 10e-9, 0.5e-6, 5e-6, overshoot=2.0)
    assert fit.start_times(t, [(high,)], 10e-9)[0] == near(0.5e-6 * math.log(100), rel=2e-3)


def test_start_still_moving_is_not_settled():
    t = np.linspace(0, 30e-6, 30001)
    creeping = start_trace(t, 10e-9, 20e-6, 5e-6)
    settled = start_trace(t, 10e-9, 0.1e-6, 5e-6)
    assert fit.final_value(t, creeping) is None
    assert fit.start_times(t, [(settled, creeping), (settled,)], 10e-9)[0] is None


def test_start_with_no_current_raises():
    t = np.linspace(0, 30e-6, 301)
    with pytest.raises(fit.FitError):
        fit.final_value(t, np.zeros_like(t))


def test_half_time_known_answer():
    t = np.linspace(0, 30e-6, 30001)
    tail = start_trace(t, 10e-9, 2e-6, 5e-6)
    assert fit.half_time(t, tail, 10e-9) == near(2e-6 * math.log(2), rel=2e-3)
    with pytest.raises(fit.FitError):
        fit.half_time(t, np.full_like(t, 5e-6), 10e-9)


def test_bias_deck_integrates_with_gear_and_watches_the_tail():
    context = {"vdd": 0.7, "headers": {25.0: "header.sp"}, "netlist": "cells.sp"}
    deck = fit.bias_deck(context, 25.0)
    assert ".options method=gear" in deck
    assert "xvco.nbias" in deck
    assert "Ven ven 0 0" in deck
    assert "wrdata bias_25.txt iint ilp iamp ivco vr itail" in deck



def deck_context():
    return {"vdd": 0.7, "temp": 25.0, "headers": {25.0: "header.sp"}, "netlist": "cells.sp"}


def test_every_deck_has_one_dc_path():
    context = deck_context()
    for deck in (fit.bias_deck(context, 25.0), fit.timing_deck(context)):
        assert deck.count(f".options rshunt={ring.RSHUNT:g}") == 1 and deck.count("rshunt") == 1
    # the leakage on vc is read here, so a weaker shunt
    blocks = fit.blocks_deck(context, 25.0)
    assert blocks.count(".options rshunt=1e12") == 1 and blocks.count("rshunt") == 1
    ring_deck = fit.ring_deck(0.7, "ring", "header.sp", "cells.sp", [(0.0, 0, 0.35), (1e-9, 0, 0.35)], 2.5e-12, "r")
    assert ring.start(0.7) in ring_deck
    assert ring_deck.count("rshunt") == 1


def test_ring_deck_starts_from_the_kick_alone():
    deck = fit.ring_deck(0.7, "ring", "header.sp", "cells.sp", [(0.0, 0, 0.35), (1e-9, 5, 0.3), (2e-9, 0, 0.35)],
                         2.5e-12, "r")
    assert "Ikick outb out pwl(" in deck
    assert [line for line in deck.splitlines() if line.startswith(".ic ")] == [
        ".ic v(xdiv2.state)=0.0140 v(xdiv2.a)=0.6860 v(xdiv2.b)=0.6860 v(ck2)=0.0140 v(ck2b)=0.6860"]


def test_timing_deck_starts_the_dividers_inside_the_rails():
    states = [line for line in fit.timing_deck(deck_context()).splitlines() if line.startswith(".ic ")]
    assert states == [".ic v(xdiv2.state)=0.0140 v(xdiv2.a)=0.6860 v(xdiv2.b)=0.6860 v(ck2)=0.0140 v(ck2b)=0.6860",
                      ".ic v(xdiv69.a)=0.0140 v(xdiv69.bb)=0.6860 v(xdiv69.b)=0.0140 v(xdiv69.c)=0.0140 "
                      "v(xdiv69.db)=0.6860 v(xdiv69.d)=0.0140"]


def test_run_profile_counts_the_table_rows(tmp_path):
    (tmp_path / "run.txt").write_text("0 1\n1 2\n\n2 3\n")
    assert fit.table_rows(tmp_path / "run.txt") == 3
    assert fit.table_rows(tmp_path / "missing.txt") is None


def enable_points(text):
    body = text[text.index("Vens ens 0 pwl(") + len("Vens ens 0 pwl("):]
    body = body[:body.index(")")].replace("\n+", " ")
    values = np.array([float(word) for word in body.split()])
    return values[0::2], values[1::2]


def test_bias_deck_enable_rises_once_and_holds_the_step_through_the_start():
    context = {"vdd": 0.7, "headers": {25.0: "header.sp"}, "netlist": "cells.sp"}
    t, v = enable_points(fit.bias_deck(context, 25.0))
    assert np.all(np.diff(t) > 0) and np.all(np.diff(v) >= 0)
    assert t[v == 0].max() == near(10e-9) and t[v == 0.7].min() == near(10.02e-9)
    assert np.interp(10.01e-9, t, v) == near(0.35, rel=1e-3)
    steps = np.diff(t[t >= 10e-9])
    assert steps.max() == near(2e-12, rel=1e-3) and steps.min() == near(2e-12, rel=1e-3)
    assert t.max() - 10e-9 == near(fit.START_SPAN, rel=1e-3) and fit.START_SPAN >= 20e-9


# detector and dividers

def pulse(t, rise, fall):
    return np.where((t >= rise) & (t < fall), 0.35, -0.35)


def test_reset_pulse_known_answer_either_order():
    t = np.arange(0, 8e-9, 1e-12)
    up = pulse(t, 4.000e-9, 4.110e-9)
    dn = pulse(t, 4.030e-9, 4.115e-9)
    assert fit.reset_pulse(t, up, dn, 3.9e-9) == near(80e-12, rel=0.03)
    assert fit.reset_pulse(t, dn, up, 3.9e-9) == near(80e-12, rel=0.03)


def test_reset_pulse_without_overlap_raises():
    t = np.arange(0, 8e-9, 1e-12)
    with pytest.raises(fit.FitError):
        fit.reset_pulse(t, pulse(t, 4e-9, 4.1e-9), pulse(t, 4.2e-9, 4.3e-9), 3.9e-9)


def test_chain_delay_known_answer():
    t = np.arange(0, 10e-9, 1e-12)
    ck = np.sin(2 * math.pi * t / 250e-12 - 1e-9)
    ck_edges = fit.rising_crossings(t, ck)
    # ck2 rises 40 ps after every other ck edge, b 30 ps after every other ck2 edge,
    # fb 60 ps after the eighth b edge
    ck2 = np.full_like(t, -0.3)
    for edge in ck_edges[::2]:
        ck2[(t >= edge + 40e-12) & (t < edge + 290e-12)] = 0.3
    ck2_edges = fit.rising_crossings(t, ck2)
    b = np.full_like(t, -0.3)
    for edge in ck2_edges[::2]:
        b[(t >= edge + 30e-12) & (t < edge + 530e-12)] = 0.3
    b_edges = fit.rising_crossings(t, b)
    fb = np.full_like(t, -0.3)
    fb[(t >= b_edges[7] + 60e-12) & (t < b_edges[7] + 2e-9)] = 0.3
    assert fit.chain_delay(t, [fb, b, ck2, ck], 1e-9) == near(130e-12, rel=0.03)


# the model bench's figures from the parts that join it

def bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_takes_a_finite_figure():
    assert bench().figure({"jitter_ps": 2.5}, "jitter_ps", "noise") == 2.5


@pytest.mark.parametrize("results", [{}, {"jitter_ps": float("nan")}, {"jitter_ps": True}, {"jitter_ps": "2.5"},
                                     None])
def test_bench_refuses_a_missing_or_garbled_figure(results):
    with pytest.raises(SystemExit):
        bench().figure(results, "jitter_ps", "noise")
