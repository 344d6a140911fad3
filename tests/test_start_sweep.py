# SPDX-License-Identifier: Apache-2.0
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import lockmeas  # noqa: E402
import start_sweep  # noqa: E402


def wave(name):
    table = lockmeas.read_table(CASES / name)
    return table["time"], table["ring"]


def log(name):
    return (CASES / name).read_text()


# ring frequency

def test_square_frequency():
    frequency, count = start_sweep.ring_frequency(*wave("start_sweep_square.txt"), 1e-9, 2e-9)
    assert frequency == pytest.approx(2.5e9, rel=1e-6)
    assert count == 5


def test_growing_sine_frequency():
    frequency, count = start_sweep.ring_frequency(*wave("start_sweep_sine.txt"), 1e-9, 2e-9)
    assert frequency == pytest.approx(1.6e9, rel=1e-4)
    assert count == 3


def test_sign_of_the_wave_does_not_matter():
    time, signal = wave("start_sweep_square.txt")
    assert start_sweep.ring_frequency(time, -signal, 1e-9, 2e-9)[0] == pytest.approx(2.5e9, rel=1e-6)


def test_latched_ring_has_no_frequency():
    assert start_sweep.ring_frequency(*wave("start_sweep_latched.txt"), 1e-9, 2e-9) == (None, 0)


def test_too_few_crossings():
    frequency, count = start_sweep.ring_frequency(*wave("start_sweep_sine.txt"), 1e-9, 2e-9, min_crossings=4)
    assert frequency is None and count == 3


def test_window_beyond_the_wave_fails():
    with pytest.raises(start_sweep.SweepError, match="covers"):
        start_sweep.ring_frequency(*wave("start_sweep_square.txt"), 1e-9, 2.5e-9)


def test_nan_in_the_wave_fails():
    time, signal = wave("start_sweep_square.txt")
    signal = signal.copy()
    signal[500] = np.nan
    with pytest.raises(start_sweep.SweepError, match="NaN"):
        start_sweep.ring_frequency(time, signal, 1e-9, 2e-9)


# logs

def test_started_log():
    result, errors, points = start_sweep.classify(log("start_sweep_started.log"))
    assert (result, errors, points) == ("started", [], 820)


def test_op_failed_log():
    result, errors, points = start_sweep.classify(log("start_sweep_op_failed.log"))
    assert result == "op failed"
    assert points == 0
    assert any("initial timepoint" in line for line in errors)
    assert not any(line.startswith("bias_en ") for line in errors)


def test_nan_in_the_initial_solution_is_an_op_failure():
    text = log("start_sweep_started.log")
    line = next(line for line in text.splitlines() if line.startswith("xpll.vc "))
    result, errors, _ = start_sweep.classify(text.replace(line, "xpll.vc                                   nan", 1))
    assert result == "op failed"
    assert "NaN" in errors[0]


def test_timestep_too_small_log():
    result, errors, points = start_sweep.classify(log("start_sweep_timestep.log"))
    assert result == "transient failed"
    assert errors[0].startswith("doAnalyses: TRAN:  Timestep too small; time = 5.01e-10")
    assert points == 262


def test_deck_error_is_not_an_op_failure():
    with pytest.raises(start_sweep.SweepError, match="never started.*syntax error"):
        start_sweep.classify(log("start_sweep_deck_error.log"))


@pytest.mark.parametrize("name", ["start_sweep_empty.log", "start_sweep_garbled.log", "start_sweep_garbled_solution.log"])
def test_unreadable_log_fails(name):
    with pytest.raises(start_sweep.SweepError):
        start_sweep.classify(log(name))


# one run from log and wave

def test_judge_started():
    result, frequency, errors, points = start_sweep.judge(log("start_sweep_started.log"), CASES / "start_sweep_square.txt")
    assert (result, errors, points) == ("started", [], 820)
    assert frequency == pytest.approx(2.5e9, rel=1e-6)


def test_judge_latched():
    result, frequency, errors, _ = start_sweep.judge(log("start_sweep_started.log"), CASES / "start_sweep_latched.txt")
    assert (result, frequency) == ("did not oscillate", None)
    assert errors == ["0 zero crossings of out - outb in the last 1 ns"]


def test_judge_range_on_both_sides():
    text = log("start_sweep_started.log")
    high = start_sweep.judge(text, CASES / "start_sweep_square.txt", highest=2e9)
    low = start_sweep.judge(text, CASES / "start_sweep_sine.txt", lowest=2e9)
    assert high[0] == low[0] == "did not oscillate"
    assert high[1] == pytest.approx(2.5e9, rel=1e-6) and "outside" in high[2][0]
    assert low[1] == pytest.approx(1.6e9, rel=1e-4) and "outside" in low[2][0]


def test_judge_short_wave(tmp_path):
    lines = (CASES / "start_sweep_square.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:482]) + "\n")
    result, frequency, errors, _ = start_sweep.judge(log("start_sweep_started.log"), tmp_path / "short.txt")
    assert (result, frequency) == ("transient failed", None)
    assert "ends at 1.2 ns" in errors[0]


def test_judge_missing_wave(tmp_path):
    result, _, errors, _ = start_sweep.judge(log("start_sweep_started.log"), tmp_path / "none.txt")
    assert result == "transient failed" and errors[0].startswith("wave:")


def test_judge_op_failure_skips_the_wave(tmp_path):
    result, frequency, errors, _ = start_sweep.judge(log("start_sweep_op_failed.log"), tmp_path / "none.txt")
    assert (result, frequency) == ("op failed", None) and errors


# sweep and table

def test_states_cover_every_condition_and_the_recorded_state():
    tasks = start_sweep.states()
    per_state = len(start_sweep.CODES) * len(start_sweep.SHARES)
    assert len(tasks) == len(start_sweep.CONDITIONS) * per_state + 1
    assert ("ff_cold", 64, 0.365) in tasks
    assert ("ss -40 C 0.665 V", 127, round(0.3 * 0.665, 6)) in tasks
    assert ("ff_cold", 0, round(0.7 * 0.735, 6)) in tasks
    assert len(set(tasks)) == len(tasks)


def test_deck_is_the_lock_benchs_start(tmp_path):
    run = start_sweep.lock.Run(tmp_path, "header.spice", "cells.spice", 0.7, 1.0)
    text = start_sweep.deck(run, 64, 0.35)
    assert "Ikick xpll.outb xpll.out" in text
    assert f".options rshunt={start_sweep.lock.ring.RSHUNT:g}" in text
    assert ".ic v(xpll.vc)=0.35 v(xpll.vlp)=0.35 v(xpll.vg)=0.35" in text
    assert "Vcp_en cp_en_s 0 0" in text and "Vpreset preset_s 0 0" in text
    assert "Vb6 b6_s 0 0.7" in text and "Vb5 b5_s 0 0.0" in text
    assert text.count("\ntran ") == 1


def test_table_lists_every_failure():
    rows = [
        {"condition": "tt", "code": 0, "vc": 0.35, "vdd": 0.7, "result": "started", "frequency": 6.1e9, "cpu": 7.0,
         "points": 820, "errors": [], "folder": "build/start_sweep/tt/code000_vc0.3500"},
        {"condition": "ss_hot", "code": 127, "vc": 0.1995, "vdd": 0.665, "result": "op failed", "frequency": None,
         "cpu": 9.0, "points": 0, "errors": ['doAnalyses: TRAN:  Timestep too small; initial timepoint'],
         "folder": "build/start_sweep/ss_hot/code127_vc0.1995"},
    ]
    text = start_sweep.table_text(rows, "abc1234", 3, 60.0)
    assert text.startswith("Generated by benches/start_sweep.py (make start-sweep")
    assert "2 start states, 1 started, 1 failed." in text
    assert "- ss_hot, code 127, vc = 0.1995 V: op failed" in text
    assert "``doAnalyses: TRAN:  Timestep too small; initial timepoint``" in text
    assert "     - 6.100" in text
