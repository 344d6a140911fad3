#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""The logic through the stock OpenROAD flow for asap7, then its routed figures.

The flow's `make lvs` fails as installed, so the run stops at `make finish`.
"""
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
REPORT = ROOT / "flow" / "report.tcl"
CORES = 1
REPORT_KEYS = {"timing": ("setup_ps", "hold_ps", "late_ratio", "early_ratio"), "power": ("die_um2",)}
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$")


class FlowError(Exception):
    pass


# readers

def parse_report(text, task):
    """The flow_report lines of one report.tcl session; each key once, each a finite number."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("flow_report"):
            continue
        parts = line.split()
        if len(parts) != 3:
            raise FlowError(f"flow: unreadable report line {line!r}")
        try:
            value = float(parts[2])
        except ValueError:
            raise FlowError(f"flow: unreadable report line {line!r}")
        if not math.isfinite(value) or parts[1] in found:
            raise FlowError(f"flow: report line {line!r} is not finite or repeats")
        found[parts[1]] = value
    missing = [key for key in REPORT_KEYS[task] if key not in found]
    if missing:
        raise FlowError(f"flow: the {task} report has no {', '.join(missing)}")
    return found


def parse_power(text):
    """Total power (W) from report_power's table."""
    totals = [POWER_TOTAL.match(line.strip()) for line in text.splitlines() if line.strip().startswith("Total")]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise FlowError(f"flow: expected one Total line in report_power, found {len(totals)}")
    try:
        internal, switching, leakage, total = (float(value) for value in totals[0].groups())
    except ValueError:
        raise FlowError("flow: unreadable Total line in report_power")
    if not all(math.isfinite(value) and value >= 0 for value in (internal, switching, leakage, total)):
        raise FlowError("flow: negative or non-finite power")
    if abs(internal + switching + leakage - total) > 0.02 * total:
        raise FlowError("flow: report_power's parts do not add up to its total")
    return total


def read_metrics(path, keys):
    if not path.is_file():
        raise FlowError(f"flow: {path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError:
        raise FlowError(f"flow: {path} is not JSON")
    values = {}
    for key in keys:
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"flow: {path} has no number under {key}")
        values[key] = value
    return values


def figures(slow, fast, power_run, route, finish):
    """The bench's figures from both corners' timing, the power session and the flow's metrics."""
    derates = []
    for corner in (slow, fast):
        derates += [corner["late_ratio"] - 1, 1 - corner["early_ratio"]]
    return {
        "route_violations": int(route["detailedroute__route__drc_errors"]),
        "setup_slack_ns": min(slow["setup_ps"], fast["setup_ps"]) / 1000,
        "hold_slack_ns": min(slow["hold_ps"], fast["hold_ps"]) / 1000,
        "setup_slow_ns": slow["setup_ps"] / 1000, "setup_fast_ns": fast["setup_ps"] / 1000,
        "hold_slow_ns": slow["hold_ps"] / 1000, "hold_fast_ns": fast["hold_ps"] / 1000,
        # arrivals are single precision, so the ratio is good to a few parts in 1e7
        "derate_pct": round(100 * min(derates), 3),
        "area_um2": power_run["die_um2"],
        "cells": int(finish["finish__design__instance__count__stdcell"]),
        "power_uw": power_run["power_w"] * 1e6,
    }


# runs

def make(flow_home, work, *targets, capture=False):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"PROJECT_ROOT={ROOT}", f"NUM_CORES={CORES}", *targets]
    if capture:
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise FlowError(f"flow: make {' '.join(targets)} failed\n{result.stderr[-2000:]}")
        return result.stdout
    with open(work / "make.log", "a") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"flow: make {' '.join(targets)} failed, see {work / 'make.log'}")


def library_list(flow_home, work, name):
    for line in make(flow_home, work, f"print-{name}", capture=True).splitlines():
        if line.startswith(f"{name}: "):
            libraries = line.split(": ", 1)[1].split()
            if libraries and all(Path(library).is_file() for library in libraries):
                return libraries
    raise FlowError(f"flow: the flow gives no {name}")


def session(work, results, libraries, task, name):
    environment = dict(os.environ, FLOW_ODB=str(results / "6_final.odb"), FLOW_LIBS=" ".join(libraries),
                       FLOW_SDC=str(SDC), FLOW_SPEF=str(results / "6_final.spef"), FLOW_TASK=task)
    result = subprocess.run(["openroad", "-no_init", "-exit", str(REPORT)], capture_output=True, text=True,
                            env=environment, cwd=work)
    (work / f"report_{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error:" in result.stdout + result.stderr:
        raise FlowError(f"flow: the {task} session failed\n{(result.stdout + result.stderr)[-2000:]}")
    found = parse_report(result.stdout, task)
    if task == "power":
        found["power_w"] = parse_power(result.stdout)
    return found


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise SystemExit("flow: FLOW_HOME does not hold the OpenROAD flow scripts")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise SystemExit(f"flow: {tool} not found")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve() / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    try:
        make(flow_home, work, "finish")
        results = work / "results" / "asap7" / "pll_logic" / "base"
        logs = work / "logs" / "asap7" / "pll_logic" / "base"
        route = read_metrics(logs / "5_2_route.json", ["detailedroute__route__drc_errors"])
        finish = read_metrics(logs / "6_report.json", ["finish__design__instance__count__stdcell"])
        slow = session(work, results, library_list(flow_home, work, "SLOW_LIB_FILES"), "timing", "slow")
        fast = session(work, results, library_list(flow_home, work, "FAST_LIB_FILES"), "timing", "fast")
        power_run = session(work, results, library_list(flow_home, work, "TC_NLDM_LIB_FILES"), "power", "typical")
        values = figures(slow, fast, power_run, route, finish)
    except FlowError as error:
        raise SystemExit(str(error))
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    sys.exit(main())
