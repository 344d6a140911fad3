#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Model bench: the fit on transistors at one corner, then the loop model, the jitter estimate and the real-number model run."""
import importlib.util
import json
import math
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit, loop  # noqa: E402

NOISE = ROOT / "model" / "noise.py"
RNM = ROOT / "rnm" / "run.py"
RNM_FIGURES = ("cold_start_us", "ramp_drops", "ramp_peak_ps", "step_peak_ps", "ramp_steps", "rewrites",
               *(f"ramp_{what}_{case}" for case in ("n12", "n14", "n16", "n18", "offset")
                 for what in ("steps", "peak_ps")),
               "ramp_offset_n", "ramp_offset", "ramp_cpu_s")
# what rnm_loop.sv marks a window with when one clock has run 4096 edges ahead of the other
LOST_PAIRING_PS = 1e9


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def figure(results, name, source):
    value = results.get(name) if isinstance(results, dict) else None
    if not (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)):
        raise SystemExit(f"model bench: {source} gave no finite {name} ({value!r})")
    return float(value)


def main():
    began = time.time()
    try:
        context = fit.environment()
        params = fit.fit(context)
    except fit.FitError as error:
        raise SystemExit(f"model bench: fit: {error}")
    folder = context["folder"]
    fit_wall = time.time() - began
    children = os.times()
    params["fit_cpu_s"] = children.children_user + children.children_system
    params_path = folder / "fit.json"
    params_path.write_text(json.dumps(params, indent=1) + "\n")

    judged = loop.evaluate(params)
    (folder / "loop.json").write_text(json.dumps(judged, indent=1) + "\n")
    unreached = sum(not band["reached"] for temp in params["channels_at"].values() for band in temp.values())
    figures = {name: judged[name] for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "loop_gain_min",
                                                "loop_gain_max")}
    figures["channels_unreached"] = unreached
    figures["slope_spread"] = params["slope_spread"]
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "loop_gain_min", "loop_gain_max"):
        sys.stderr.write(f"{name}: {judged[name]:.4g} at {judged[name + '_at']}\n")

    if NOISE.is_file():
        figures["jitter_ps"] = figure(load(NOISE, "noise").estimate(params, folder), "jitter_ps", "model/noise.py")
    else:
        sys.stderr.write("model bench: model/noise.py is not there yet, so no jitter_ps\n")
    figures["bias_settle_us"] = params["bias_settle_us"]
    figures["ring_start_us"] = params["ring_start_us"]
    for flag, what in (("bias_settled", "the bias outputs"), ("ring_started", "the ring's tail current")):
        if not params[flag]:
            sys.stderr.write(f"model bench: {what} did not settle within the start-up run\n")
    if RNM.is_file():
        results = load(RNM, "rnm_run").run(params_path, folder)
        for name in RNM_FIGURES:
            figures[name] = figure(results, name, "rnm/run.py")
        for name in ("ramp_peak_ps", "step_peak_ps"):
            if figures[name] >= LOST_PAIRING_PS:
                sys.stderr.write(f"model bench: {name} is the mark of lost edge pairing: the loop slipped "
                                 "out of lock\n")
    else:
        sys.stderr.write("model bench: rnm/run.py is not there yet, so no cold start, ramp or band-step figures\n")

    figures["fit_cpu_s"] = params["fit_cpu_s"]
    figures["fit_wall_s"] = fit_wall
    figures["wall_s"] = time.time() - began
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
