# SPDX-License-Identifier: Apache-2.0
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rnm import measure, params  # noqa: E402

CASES = ROOT / "tests" / "cases"
TYPICAL = ROOT / "rnm" / "params_typical.json"
# a hand-made set without the own-temperature table, on which the loader's own tests run
HAND = CASES / "rnm_params_hand.json"


def window(time, high, low):
    return f"W {time:.3f} {high:.3f} {low:.3f} 36 36 1 0 0 0.35000"


def events_log(*lines):
    return "\n".join(["E 100.000 release 1", *lines]) + "\n"


# lock time, drops, steps and peaks on a log with known answers

def test_known_log():
    events, windows, _ = measure.read(CASES / "rnm_model_known.log")
    assert measure.lock_time_us(events) == pytest.approx(6.766, abs=1e-9)
    start = measure.event_time(events, "measure")
    assert start == 12000.0
    assert measure.drops(events, start) == 1
    assert measure.steps(events, start) == 1
    # the window without pairs is skipped and the negative peak wins
    assert measure.peak_ps(windows, start) == pytest.approx(410.5)
    assert measure.peak_ps(windows, 12800.0) == pytest.approx(95.0)


def test_lock_time_counts_from_release_not_from_zero():
    events, _, _ = measure.parse(events_log("E 2100.000 locked 1"))
    assert measure.lock_time_us(events) == pytest.approx(2.0)


def test_lock_before_release_is_not_a_lock():
    text = "E 50.000 locked 1\nE 60.000 locked 0\nE 100.000 release 1\n"
    events, _, _ = measure.parse(text)
    with pytest.raises(measure.LogError):
        measure.lock_time_us(events)


@pytest.mark.parametrize("high, low, expected", [(250.0, -100.0, 250.0), (100.0, -250.0, 250.0),
                                                 (-30.0, -80.0, 80.0), (80.0, 30.0, 80.0)])
def test_peak_takes_either_sign(high, low, expected):
    _, windows, _ = measure.parse(events_log(window(200, high, low)))
    assert measure.peak_ps(windows, 0) == pytest.approx(expected)


@pytest.mark.parametrize("order", [(400.0, 90.0), (90.0, 400.0)])
def test_peak_is_worst_window_in_both_orders(order):
    lines = [window(200 + 256 * k, value, -value / 4) for k, value in enumerate(order)]
    _, windows, _ = measure.parse(events_log(*lines))
    assert measure.peak_ps(windows, 0) == pytest.approx(400.0)


def test_slip_flag_is_a_peak():
    _, windows, _ = measure.parse(events_log(window(200, 1e9, -5.0)))
    assert measure.peak_ps(windows, 0) == pytest.approx(1e9)


def test_no_pairs_fails():
    _, windows, _ = measure.parse(events_log(window(200, -1e18, 1e18)))
    with pytest.raises(measure.LogError):
        measure.peak_ps(windows, 0)


def cold_log(*lines, end=90100.0):
    return measure.parse(events_log(*lines, f"E {end:.3f} end 1"))[0]


def test_lasting_lock_known_answer():
    events = cold_log("E 7000.000 locked 1")
    assert measure.lasting_lock_us(events, 20.0) == pytest.approx(6.9)


@pytest.mark.parametrize("lines", [("E 7000.000 locked 1", "E 9000.000 locked 0", "E 28000.000 locked 1"),
                                   ("E 28000.000 locked 1",)])
def test_lasting_lock_is_the_last_rise(lines):
    assert measure.lasting_lock_us(cold_log(*lines), 20.0) == pytest.approx(27.9)


@pytest.mark.parametrize("lines", [
    ("E 7000.000 locked 1", "E 9000.000 locked 0"),
    ("E 6000.000 cal_err 1", "E 7000.000 locked 1"),
    ("E 80000.000 locked 1",),
    (),
])
def test_no_lasting_lock(lines):
    assert measure.lasting_lock_us(cold_log(*lines), 20.0) is None


def test_lasting_lock_needs_the_end():
    events, _, _ = measure.parse(events_log("E 7000.000 locked 1"))
    with pytest.raises(measure.LogError):
        measure.lasting_lock_us(events, 20.0)


def test_drops_only_after_the_mark():
    events, _, _ = measure.parse(events_log("E 200.000 locked 1", "E 300.000 locked 0",
                                         "E 400.000 locked 1", "E 900.000 locked 0"))
    assert measure.drops(events, 350.0) == 1
    assert measure.drops(events, 0.0) == 2


@pytest.mark.parametrize("name", ["rnm_model_garbled.log", "rnm_model_unordered.log",
                                  "does_not_exist.log"])
def test_bad_logs_fail(name):
    with pytest.raises(measure.LogError):
        measure.read(CASES / name)


@pytest.mark.parametrize("text", ["", "E 1.0 locked\n", "W 1 2 3\n", "X 1.0 locked 1\n",
                                  "E 1.0 locked one\n"])
def test_garbled_lines_fail(text):
    with pytest.raises(measure.LogError):
        measure.parse(text)


def test_step_response_known_answer():
    text = events_log("P 96.000 1.000", "P 100.000 0.500", "P 104.000 -200.000",
                      "P 108.000 -150.000", "E 100.000 lag 1")
    log = measure.parse(text)
    at = measure.event_time(log.events, "lag")
    assert measure.step_response(log.pairs, at, -200.0) == [(4.0, 1.0), (8.0, 0.75)]


def test_pairs_out_of_order_fail():
    with pytest.raises(measure.LogError):
        measure.parse(events_log("P 104.000 1.0", "P 100.000 2.0"))


def test_missing_event_fails():
    events, _, _ = measure.parse(events_log())
    with pytest.raises(measure.LogError):
        measure.event_time(events, "measure")


# how near vc comes to the tracking window's edges, and the ramp that is started one code off

LOW_EDGE, HIGH_EDGE = 0.231, 0.469


def vc_window(time, vc, band=36):
    return f"W {time:.3f} 5.000 -5.000 {band} {band} 1 0 0 {vc:.5f}"


def vc_windows(*rows):
    return measure.parse(events_log(*(vc_window(*row) for row in rows)))[1]


def test_edge_margins_known_answer():
    # the window before the mark (vc 0.1) is not part of the ramp
    windows = vc_windows((50, 0.1), (200, 0.30), (456, 0.25), (712, 0.40), (968, 0.35))
    margins = measure.edge_margins(windows, 100.0, LOW_EDGE, HIGH_EDGE)
    assert margins == {-1: pytest.approx(0.019), 1: pytest.approx(0.069)}


@pytest.mark.parametrize("order", [(0.25, 0.40), (0.40, 0.25)])
def test_edge_margins_take_the_extremes_in_both_orders(order):
    windows = vc_windows(*((200 + 256 * k, vc) for k, vc in enumerate((0.33, *order, 0.35))))
    margins = measure.edge_margins(windows, 0.0, LOW_EDGE, HIGH_EDGE)
    assert margins == {-1: pytest.approx(0.019), 1: pytest.approx(0.069)}


def test_edge_margins_past_an_edge_are_negative():
    windows = vc_windows((200, 0.22), (456, 0.48))
    margins = measure.edge_margins(windows, 0.0, LOW_EDGE, HIGH_EDGE)
    assert margins == {-1: pytest.approx(-0.011), 1: pytest.approx(-0.011)}


@pytest.mark.parametrize("low_band, high_band, sides", [(127, 40, {1}), (40, 0, {-1}), (0, 127, set()),
                                                        (1, 126, {-1, 1})])
def test_edge_margins_leave_out_the_bank_ends(low_band, high_band, sides):
    windows = vc_windows((200, 0.25, low_band), (456, 0.40, high_band))
    assert set(measure.edge_margins(windows, 0.0, LOW_EDGE, HIGH_EDGE)) == sides


@pytest.mark.parametrize("rows, after, edges", [
    (((200, 0.3),), 300.0, (LOW_EDGE, HIGH_EDGE)),
    ((), 0.0, (LOW_EDGE, HIGH_EDGE)),
    (((200, 0.3),), 0.0, (HIGH_EDGE, LOW_EDGE)),
    (((200, 0.3),), 0.0, (float("nan"), HIGH_EDGE)),
])
def test_edge_margins_without_a_ramp_or_a_window_fail(rows, after, edges):
    with pytest.raises(measure.LogError):
        measure.edge_margins(vc_windows(*rows), after, *edges)


def test_edge_margins_with_a_garbled_vc_fail():
    windows = measure.parse(events_log("W 200.000 5.000 -5.000 36 36 1 0 0 nan"))[1]
    with pytest.raises(measure.LogError):
        measure.edge_margins(windows, 0.0, LOW_EDGE, HIGH_EDGE)


def test_nearest_edge_known_answer():
    margins = {12: {-1: 0.020, 1: 0.106}, 14: {-1: -0.001, 1: 0.105}, 16: {-1: 0.011, 1: 0.124}}
    assert measure.nearest_edge(margins) == (14, -1, pytest.approx(-0.001))


@pytest.mark.parametrize("cases", [(12, 18), (18, 12)])
def test_nearest_edge_in_both_orders(cases):
    sides = {12: {-1: 0.050, 1: 0.090}, 18: {-1: 0.120, 1: 0.030}}
    margins = {case: sides[case] for case in cases}
    assert measure.nearest_edge(margins) == (18, 1, pytest.approx(0.030))


def test_nearest_edge_skips_a_side_left_out():
    margins = {12: {1: 0.090}, 14: {-1: 0.070}}
    assert measure.nearest_edge(margins) == (14, -1, pytest.approx(0.070))


@pytest.mark.parametrize("margins", [{}, {12: {}, 14: {}}])
def test_nearest_edge_without_a_side_fails(margins):
    with pytest.raises(measure.LogError):
        measure.nearest_edge(margins)


# parameter file

def test_typical_parameters_load():
    loaded = params.load(TYPICAL)
    args = params.plusargs(loaded)
    assert "+corner=tt" in args
    assert any(arg.startswith("+ring_bit_ps_hot_6=") for arg in args)
    # every value is passed once: 15 scalars, the leakage's two ends, 7 pairs with their value
    # at the corner's own temperature, 3 x 7 bits, the two ends' temperatures, and the tuning
    # curve's 9 control voltages with its 3 x 9 relative frequencies
    assert len(args) == 1 + 2 + 15 + 2 + 3 * 7 + 21 + 9 + 27
    assert loaded["c2_f"] == pytest.approx(2.0e-12, rel=0.05)


def test_typical_parameters_name_their_generator():
    data = json.loads(TYPICAL.read_text())
    assert data["generated_by"].startswith("rnm/typical.py from ")
    assert "model --corner tt" in data["generated_by"]
    assert data["corner"] == "tt"


# the generator of the typical set

FIT_CASE = CASES / "rnm_fit_tt.json"


def fit_case(tmp_path, changes=None, drop=None):
    data = json.loads(FIT_CASE.read_text())
    data.update(changes or {})
    if drop:
        del data[drop]
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    return path


def test_typical_from_a_fit_known_answer(tmp_path):
    from rnm import typical

    out = tmp_path / "params.json"
    typical.write(FIT_CASE, out)
    data = json.loads(out.read_text())
    assert data["generated_by"].startswith("rnm/typical.py from tests/cases/rnm_fit_tt.json")
    loaded = params.load(out)
    assert loaded["corner"] == "tt"
    assert loaded["ring_start_us"] == pytest.approx(1.0388)
    assert loaded["ring_start_half_us"] == pytest.approx(0.510611)
    # the own-temperature table comes along, so the ring runs at its fitted 25 C period
    assert loaded["own"]["ring_period0_ps"] == pytest.approx(163.091, abs=1e-3)
    assert loaded["ring_period0_ps"] == pytest.approx([161.651, 164.736], abs=1e-3)


@pytest.mark.parametrize("changes, drop, message", [
    ({"corner": "ss_hot"}, None, "not at tt"),
    ({"ring_started": False}, None, "ring_started"),
    ({"bias_settled": False}, None, "bias_settled"),
    (None, "ring_started", "ring_started"),
    (None, "ring_start_us", "ring_start_us"),
    (None, "at_temp", "at_temp"),
    ({"at_temp": {"-40": {}}}, None, "own temperature"),
    ({"c2_f": "2p"}, None, "c2_f"),
])
def test_typical_refuses_a_bad_fit(tmp_path, changes, drop, message):
    from rnm import typical

    out = tmp_path / "params.json"
    out.write_text("old")
    with pytest.raises(params.ParamError, match=message):
        typical.write(fit_case(tmp_path, changes, drop), out)
    # the old file stays as it was
    assert out.read_text() == "old"
    assert not (tmp_path / "params.json.new").exists()


@pytest.mark.parametrize("text", ["", "{corner: tt", "[1, 2]"])
def test_typical_refuses_a_garbled_fit(tmp_path, text):
    from rnm import typical

    path = tmp_path / "fit.json"
    path.write_text(text)
    with pytest.raises(params.ParamError):
        typical.write(path, tmp_path / "params.json")


def test_typical_refuses_a_missing_fit(tmp_path):
    from rnm import typical

    assert typical.main(["typical.py", str(tmp_path / "none.json"), str(tmp_path / "out.json")]) == 1
    assert not (tmp_path / "out.json").exists()


def write(tmp_path, changes=None, drop=None):
    data = json.loads(HAND.read_text())
    data.update(changes or {})
    if drop:
        del data[drop]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("drop", ["c2_f", "ring_bit_ps", "corner", "temps_c"])
def test_missing_key_fails(tmp_path, drop):
    with pytest.raises(params.ParamError, match=drop):
        params.load(write(tmp_path, drop=drop))


@pytest.mark.parametrize("changes", [{"r1_ohm": "3.3k"}, {"icp_int_ua": [5.0]},
                                     {"ring_bit_ps": [[1.0] * 7, [1.0] * 6]},
                                     {"opamp_gain_db": [40.0, None]}, {"temps_c": [125, -40]},
                                     {"vdd": True}])
def test_garbled_values_fail(tmp_path, changes):
    with pytest.raises(params.ParamError):
        params.load(write(tmp_path, changes))


def test_nan_fails(tmp_path):
    path = tmp_path / "params.json"
    text = HAND.read_text()
    assert '"leak_vc_na": -0.5' in text
    path.write_text(text.replace('"leak_vc_na": -0.5', '"leak_vc_na": NaN'))
    with pytest.raises(params.ParamError):
        params.load(path)


def test_not_json_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text("{corner: typical")
    with pytest.raises(params.ParamError):
        params.load(path)


def fitted(tmp_path, **changes):
    data = json.loads(HAND.read_text())
    own = {key: data[key][1] for key in params.PAIRS}
    own.update(icp_int_ua=7.65, ring_period0_ps=150.0,
               ring_bit_ps=[bit + 0.5 for bit in data["ring_bit_ps"][1]], ring_tune_rel=data["ring_tune_rel"][1])
    data["at_temp"] = {"25": own}
    data["leak_vc_na_ends"] = [-0.1, 12.0]
    data.update(changes)
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    return path


def test_own_temperature_values_come_from_the_fit(tmp_path):
    loaded = params.load(fitted(tmp_path))
    assert loaded["own"]["icp_int_ua"] == pytest.approx(7.65)
    assert loaded["own"]["ring_bit_ps"][6] == pytest.approx(139.256 + 0.5)
    assert loaded["leak_vc_na_ends"] == [-0.1, 12.0]
    args = dict(arg[1:].split("=", 1) for arg in params.plusargs(loaded))
    assert float(args["icp_int_ua_own"]) == pytest.approx(7.65)
    assert float(args["ring_bit_ps_own_6"]) == pytest.approx(139.756)
    assert float(args["leak_vc_na_hot"]) == pytest.approx(12.0)


def test_own_temperature_values_on_the_line_without_a_fit():
    loaded = params.load(HAND)
    share = 65 / 165
    assert loaded["own"]["icp_int_ua"] == pytest.approx(3.8 + share * (6.65 - 3.8))
    assert loaded["own"]["ring_period0_ps"] == pytest.approx(172.691 + share * (139.259 - 172.691))
    assert loaded["leak_vc_na_ends"] == [-0.5, -0.5]


@pytest.mark.parametrize("changes", [{"temp_c": 0.0}, {"temp_c": 130.0},
                                     {"at_temp": {"25": {"icp_int_ua": 5.0}}},
                                     {"at_temp": "none"},
                                     {"ring_start_half_us": 1.0, "ring_start_us": 0.9},
                                     {"ring_start_half_us": 0.0},
                                     {"leak_vc_na_ends": [1.0]}])
def test_garbled_fit_values_fail(tmp_path, changes):
    with pytest.raises(params.ParamError):
        params.load(fitted(tmp_path, **changes))


def test_start_share_and_temperature_in_the_models(tmp_path):
    import subprocess

    sources = [ROOT / "rnm" / "rnm_pkg.sv", CASES / "rnm_start_temp.sv"]
    subprocess.run(["verilator", "--binary", "--timing", "--build-jobs", "1", "-Wno-fatal",
                    "-Wno-lint", "-Wno-style", "--top-module", "rnm_start_temp",
                    "-Mdir", str(tmp_path / "obj_dir"), "-o", "start", *map(str, sources)],
                   check=True, capture_output=True)
    path = fitted(tmp_path, ring_start_half_us=3.66, ring_start_us=10.82)
    run = subprocess.run([str(tmp_path / "obj_dir" / "start"), *params.plusargs(params.load(path))],
                         capture_output=True, text=True, check=True)
    printed = dict(line.split() for line in run.stdout.splitlines() if len(line.split()) == 2)
    assert float(printed["share_half"]) == pytest.approx(0.5, abs=1e-4)
    assert float(printed["share_full"]) == pytest.approx(0.99, abs=1e-4)
    assert float(printed["share_before"]) == 0.0
    # Nothing runs before bias_en, and after it the slow start loses tau (ln k + Euler's gamma)
    # of running time, 4.02 us with the tau = 1.691 us and k = 6.03 of the two fitted times.
    lost = 100 * 10.82e-6 - float(printed["integral"])
    assert lost == pytest.approx(4.017e-6, rel=0.01)
    # through the corner's own 25 C value: 30 at 25 C, halfway to the ends' 10 and 40
    assert float(printed["own"]) == pytest.approx(30.0)
    assert float(printed["cold_side"]) == pytest.approx(20.0)
    assert float(printed["hot_side"]) == pytest.approx(35.0)
    assert float(printed["beyond"]) == pytest.approx(40.0)
    # code 5 is bits 0 and 2 at 25 C
    period = 150.0 + (2.1759 + 0.5) + (8.7035 + 0.5)
    assert float(printed["period_own"]) == pytest.approx(period, abs=0.05)


def test_plusargs_round_trip():
    loaded = params.load(HAND)
    args = dict(arg[1:].split("=", 1) for arg in params.plusargs(loaded))
    assert float(args["ring_period0_ps_cold"]) == loaded["ring_period0_ps"][0]
    assert float(args["ring_period0_ps_hot"]) == loaded["ring_period0_ps"][1]
    assert float(args["ring_bit_ps_cold_3"]) == loaded["ring_bit_ps"][0][3]
    assert math.isclose(float(args["temp_hot"]), 125.0)


# case lines of the logic bench

sys.path.insert(0, str(ROOT / "benches"))
import logic as logic_bench  # noqa: E402


def test_case_pass_and_fail_lines():
    assert logic_bench.parse_case("dead_fb", 0, "CASE dead_fb PASS\n") == (True, "", None)
    passed, reason, flag = logic_bench.parse_case(
        "calfail", 0, "calfail_flagged = 1\nCASE calfail FAIL 2 searches\n")
    assert (passed, reason, flag) == (False, "2 searches", 1)


@pytest.mark.parametrize("code, output", [
    (1, "[0] %Fatal: rnm_pkg.sv:26: rnm: parameter c2_f missing\n"),
    (0, "nothing\n"),
    (0, "CASE dead_ref PASS\n"),
    (0, "CASE dead_fb PASS\nCASE dead_fb PASS\n"),
    (1, "CASE dead_fb PASS\n"),
])
def test_case_without_a_clean_pass_fails(code, output):
    passed, reason, _ = logic_bench.parse_case("dead_fb", code, output)
    assert not passed
    assert reason.startswith("simulation stopped")


def test_listed_misses_come_from_the_pending_rows():
    listed = logic_bench.listed_misses(ROOT / "tests" / "cases" / "logic_pending.txt")
    assert listed == {"ramp_kv06": "one band step over the ramp against the case's floor of two"}


@pytest.mark.parametrize("name", ["logic_pending_unknown.txt", "logic_pending_no_reason.txt", "missing.txt"])
def test_a_bad_or_missing_list_stops_the_bench(name):
    with pytest.raises(SystemExit):
        logic_bench.listed_misses(ROOT / "tests" / "cases" / name)


def test_every_channel_and_eighth_is_a_case():
    names = logic_bench.case_names()
    assert len(names) == len(set(names)) == 52
    assert {f"offset_n{n}_{k}" for n in (12, 14, 16, 18) for k in range(8)} <= set(names)
    assert {f"slow_tail_n{n}" for n in (12, 14, 16, 18)} <= set(names)
    assert {"calfail", "override_far"} <= set(names)


# the closed loop of the real-number models against the linear loop model

def test_phase_step_matches_linear_model(tmp_path):
    import numpy as np

    from model import loop
    from rnm import run

    lag = 200.0
    response = run.phase_step(HAND, tmp_path, lag, 16)
    time_ns = np.array([row[0] for row in response])
    error = np.array([row[1] for row in response]) / -lag

    # the typical parameters at 25 C, and the ring's gain at the vc where it locked
    values = params.load(HAND)
    share = (25 + 40) / 165

    def at(pair):
        return pair[0] + share * (pair[1] - pair[0])

    vc = measure.read(tmp_path / "phase_n16" / "model.log").windows[0][-1]
    levels = values["ring_tune_v"]
    g = [at(pair) for pair in zip(*values["ring_tune_rel"])]
    k = max([0] + [i for i in range(len(levels) - 1) if vc > levels[i]])
    slope = (g[k + 1] - g[k]) / (levels[k + 1] - levels[k])
    kvco = 4e9 * slope / (g[k] + slope * (vc - levels[k]))
    linear = loop.Loop(r1=values["r1_ohm"], c1=values["c1_f"], c2=values["c2_f"],
                       b=at(values["icp_lp_ua"]) / at(values["icp_int_ua"]),
                       i_cp=at(values["icp_int_ua"]) * 1e-6, kvco=kvco, n=16,
                       a0=10 ** (at(values["opamp_gain_db"]) / 20),
                       f_unity=at(values["opamp_ugf_mhz"]) * 1e6, cp=values["cp_f"], delay=0.5e-9)
    t, expected = loop.phase_error_step(linear, 1.0, t_stop=3e-6, dt=10e-12)

    assert error[0] == pytest.approx(1.0, abs=0.01)
    assert np.max(np.abs(error - np.interp(time_ns * 1e-9, t, expected))) < 0.08
    # the undershoot, which a wrong B, R1 or pump sign would move far more than this
    assert error.min() == pytest.approx(expected.min(), abs=0.01)


def test_pump_check_stops_a_run_with_cp_en_low(tmp_path):
    import subprocess

    sources = [ROOT / "rnm" / "rnm_pkg.sv", ROOT / "rnm" / "rnm_pump.sv",
               CASES / "rnm_pump_misuse.sv"]
    subprocess.run(["verilator", "--binary", "--timing", "--build-jobs", "1", "-Wno-fatal",
                    "-Wno-lint", "-Wno-style", "--top-module", "rnm_pump_misuse",
                    "-Mdir", str(tmp_path / "obj_dir"), "-o", "misuse", *map(str, sources)],
                   check=True, capture_output=True)
    args = params.plusargs(params.load(HAND))
    run = subprocess.run([str(tmp_path / "obj_dir" / "misuse"), *args], capture_output=True,
                         text=True)
    assert run.returncode != 0
    assert "switched on while cp_en is low" in run.stdout + run.stderr
    assert "finished" not in run.stdout
