#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Long runs of the real-number model with the control logic: cold start, ramp and band step."""

import os
import subprocess
import sys
import time
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rnm import build, measure, params  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CHANNELS = (12, 14, 16, 18)
# most codes the stepping ramp starts off the search's choice
OFFSET_CODES = 4
PHASE_CHANNEL = 16
# the cold run's length after release, and how long its lock must last
COLD_US = 80.0
HOLD_US = 20.0


class RunError(RuntimeError):
    pass


def simulate(binary, args, folder, name, extra):
    """One run in its own folder; returns the parsed log."""
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    try:
        run = subprocess.run([str(binary), *args, *extra], cwd=where, capture_output=True,
                             text=True, timeout=1800)
    except subprocess.TimeoutExpired as error:
        raise RunError(f"{name}: timed out") from error
    (where / "run.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        lines = [line for line in (run.stdout + run.stderr).splitlines() if "%Error" in line
                 or "%Fatal" in line]
        raise RunError(f"{name}: simulation failed: {lines[0] if lines else run.returncode}")
    log = measure.read(where / "model.log")
    measure.event_time(log.events, "end")
    return log


def run(params_path, folder):
    """Every long run at one parameter set; raises on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = params.load(params_path)
    args = params.plusargs(values)
    binary = build.verilate(folder, "tb_model", [ROOT / "rnm" / "tb_model.sv"])
    figures, seconds = {}, {}

    def timed(name, extra):
        before = os.times()
        result = simulate(binary, args, folder, name, extra)
        after = os.times()
        seconds[name] = after.children_user + after.children_system \
            - before.children_user - before.children_system
        return result

    # A channel without a lasting lock is given the run's length, which misses the row.
    cold = []
    for n in CHANNELS:
        events, _, _ = timed(f"cold_n{n}", ["+run=cold", f"+n={n}", f"+cold_us={COLD_US!r}"])
        lock = measure.lasting_lock_us(events, HOLD_US)
        if lock is None:
            print(f"rnm run: N = {n} has no lock lasting {HOLD_US:g} us within {COLD_US:g} us "
                  "of release", file=sys.stderr)
            lock = COLD_US
        cold.append(lock)
    figures["cold_start_us"] = max(cold)

    # The ramp at every channel, then once more at the channel whose vc came nearest an edge of
    # the tracking window, started off toward that edge so that tracking must step. A code's step
    # moves vc by 30 to 45 mV, and over the ramp the ring drifts by about one code, so one code off
    # may still leave vc inside the window: the start moves one more code at a time, up to
    # OFFSET_CODES, until tracking steps in the ramp. Every run counts towards the rows.
    def ramp(name, n, offset=0):
        extra = ["+run=ramp", f"+n={n}"] + ([f"+band_offset={offset}"] if offset else [])
        events, windows, _ = timed(name, extra)
        start = measure.event_time(events, "measure")
        return {"drops": measure.drops(events, start), "peak_ps": measure.peak_ps(windows, start),
                "steps": measure.steps(events, start), "windows": windows, "start": start,
                "rewrites": sum(1 for _, event, _ in events if event == "rewrite")}

    ramps = {f"n{n}": ramp(f"ramp_n{n}", n) for n in CHANNELS}
    margins = {n: measure.edge_margins(ramps[f"n{n}"]["windows"], ramps[f"n{n}"]["start"],
                                       values["win_lo_v"], values["win_hi_v"]) for n in CHANNELS}
    n_offset, side, _ = measure.nearest_edge(margins)
    for codes in range(1, OFFSET_CODES + 1):
        offset = side * codes
        ramps["offset"] = ramp(f"ramp_n{n_offset}_offset{codes}", n_offset, offset)
        if ramps["offset"]["steps"]:
            break
        ramps[f"offset{codes}"] = ramps.pop("offset")
    else:
        ramps["offset"] = ramps.pop(f"offset{OFFSET_CODES}")
    stepping = ["offset"]

    figures["ramp_drops"] = max(case["drops"] for case in ramps.values())
    figures["ramp_peak_ps"] = max(case["peak_ps"] for case in ramps.values())
    figures["ramp_steps"] = min(ramps[name]["steps"] for name in stepping)
    for name, case in ramps.items():
        figures[f"ramp_steps_{name}"] = case["steps"]
        figures[f"ramp_peak_ps_{name}"] = case["peak_ps"]
    figures["ramp_offset_n"] = n_offset
    figures["ramp_offset"] = offset
    rewrites = sum(case["rewrites"] for case in ramps.values())

    step = []
    for n in CHANNELS:
        events, windows, _ = timed(f"step_n{n}", ["+run=step", f"+n={n}"])
        step.append(measure.peak_ps(windows, measure.event_time(events, "step", 1)))
        rewrites += sum(1 for _, name, _ in events if name == "rewrite")
    figures["rewrites"] = rewrites
    figures["step_peak_ps"] = max(step)
    figures["ramp_cpu_s"] = sum(value for name, value in seconds.items() if name.startswith("ramp"))
    figures["cpu_s"] = sum(seconds.values())
    return figures


def phase_step(params_path, folder, lag_ps=200.0, n=PHASE_CHANNEL):
    """Phase error (ps) against time (ns) after the reference is delayed by lag_ps in lock."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    args = params.plusargs(params.load(params_path))
    binary = build.verilate(folder, "tb_model", [ROOT / "rnm" / "tb_model.sv"])
    log = simulate(binary, args, folder, f"phase_n{n}", ["+run=phase", f"+n={n}",
                                                         f"+lag_ps={lag_ps!r}"])
    return measure.step_response(log.pairs, measure.event_time(log.events, "lag"), 1.0)


def main(argv):
    params_path = argv[1] if len(argv) > 1 else ROOT / "rnm" / "params_typical.json"
    folder = argv[2] if len(argv) > 2 else ROOT / "build" / "rnm" / "model"
    started = time.time()
    try:
        figures = run(params_path, folder)
    except (RunError, measure.LogError, params.ParamError, build.BuildError) as error:
        print(f"rnm run: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
