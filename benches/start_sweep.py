#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Start states of the whole transistor deck at every corner and crossing: operating point and a short transient."""
import argparse
import contextlib
import io
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockrun  # noqa: E402
import lock  # noqa: E402
import lockmeas  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "doc" / "start_sweep_table.rst"
OUT = ROOT / "build" / "start_sweep"

# name, run folder, corner of the locked table, and the supply and temperature that replace its own
CONDITIONS = (
    ("tt", "tt", "tt", None, None),
    ("ss_hot", "ss_hot", "ss_hot", None, None),
    ("ff_cold", "ff_cold", "ff_cold", None, None),
    ("ss -40 C 0.665 V", "ss_cold", "ss_hot", 0.665, -40),
    ("ff 125 C 0.665 V", "ff_hot_low", "ff_cold", 0.665, 125),
)
# A state is 820 points and 6 to 25 s of CPU, so the 421 states come to about 75 CPU minutes.
CODES = (0, 10, 20, 31, 42, 53, 64, 74, 85, 100, 113, 127)
SHARES = (0.30, 0.33, 0.415, 0.5, 0.585, 0.67, 0.70)
# the state whose operating point failed with the ring held at 0.55 and 0.45 vdd (vc in volts)
RECORDED = (("ff_cold", 64, 0.365),)

SPAN = 2e-9
MEASURE = 1e-9
MIN_CROSSINGS = 3
# The bank spans 1.46 to 8.47 GHz over the corners at the window's ends (oscillator bench), and vc
# reaches a little past the window here, so the accepted range is wider on both sides.
LOWEST = 1.0e9
HIGHEST = 10.0e9
MINUTES = 20
ERROR_LINES = 4

STARTED = "started"
OP_FAILED = "op failed"
TRANSIENT_FAILED = "transient failed"
NO_OSCILLATION = "did not oscillate"
NO_RESULT = "no result"
RESULTS = (STARTED, OP_FAILED, TRANSIENT_FAILED, NO_OSCILLATION, NO_RESULT)

SOLUTION = re.compile(r"^Initial Transient Solution[ \t]*\n-+[ \t]*\n[ \t]*\n(.*?)(?:\n[ \t]*\n|\Z)", re.M | re.S)
ROWS = re.compile(r"(?m)^\s*No\. of Data Rows\s*:\s*(\d+)")
OP_TRIED = re.compile(r"Transient solution failed|Transient op failed|initial timepoint|stepping failed", re.I)
NODE_LINE = re.compile(r"^\S+(\s+\S+){1,2}$")
# fault lines of a log, the most telling first
TROUBLE = (re.compile(r"Timestep too small|trouble with node", re.I),
           re.compile(r"op failed|stepping failed|solution failed|could not be simulated", re.I),
           re.compile(r"singular matrix|aborted", re.I),
           re.compile(r"^\s*Error|error:|\bnan\b", re.I))


class SweepError(ValueError):
    pass


# ---- judging one run ------------------------------------------------------------------------

def error_lines(log, count=ERROR_LINES):
    """The first lines of the log that name a fault, the most telling kind first, without repeats."""
    lines = [line.strip() for line in log.splitlines()]
    lines = [line for line in lines if line and not line.startswith("Circuit:")
             and not (NODE_LINE.match(line) and "failed" not in line.lower())]
    chosen = []
    for pattern in TROUBLE:
        for line in lines:
            if pattern.search(line) and line not in chosen:
                chosen.append(line)
    return chosen[:count]


def classify(log):
    """Result of one ngspice log of a transient: (result, error lines, data rows).

    The operating point solved when the log prints the initial transient solution with every node
    finite. A log that is empty or not ngspice's, or one where the analysis never began (a deck
    error), raises SweepError, since nothing can be judged from it.
    """
    if not log.strip() or not re.search(r"(?m)^Circuit:", log):
        raise SweepError("the log is empty or not an ngspice log")
    rows = ROWS.findall(log)
    points = int(rows[-1]) if rows else 0
    solution = SOLUTION.search(log)
    if solution is None and not OP_TRIED.search(log):
        raise SweepError("the transient never started: " + "; ".join(error_lines(log)[:2] or ["no error named"]))
    if solution is None or "initial timepoint" in log:
        return OP_FAILED, error_lines(log) or ["no initial transient solution"], points
    values = []
    for line in solution[1].splitlines():
        fields = line.split()
        if fields == ["Node", "Voltage"] or set(line.strip()) <= set("- "):
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            values.append(float(fields[1]))
        except ValueError:
            raise SweepError(f"unreadable line in the initial solution: {line.strip()!r}") from None
    if not values:
        raise SweepError("the initial transient solution lists no node")
    if not np.all(np.isfinite(values)):
        return OP_FAILED, ["the initial transient solution holds NaN or infinite nodes"], points
    if blockrun.FAILURE.search(log) or not rows:
        return TRANSIENT_FAILED, error_lines(log) or ["no data rows"], points
    return STARTED, [], points


def crossings(time, signal):
    """Times where signal crosses zero either way, interpolated between samples."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    change = np.nonzero(np.signbit(signal[:-1]) != np.signbit(signal[1:]))[0]
    fraction = signal[change] / (signal[change] - signal[change + 1])
    return time[change] + fraction * (time[change + 1] - time[change])


def ring_frequency(time, signal, start, stop, min_crossings=MIN_CROSSINGS):
    """Frequency of out - outb from its zero crossings inside [start, stop], or None with fewer than min_crossings.

    Two crossings make a period, so the frequency is (n - 1) / (2 (last - first)).
    """
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise SweepError("time and signal must be vectors of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise SweepError("the wave holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise SweepError("the wave's time is not in order")
    if time[0] > start or time[-1] < stop:
        raise SweepError(f"the wave covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                         f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    inside = crossings(time, signal)
    inside = inside[(inside >= start) & (inside <= stop)]
    if len(inside) < min_crossings:
        return None, len(inside)
    return (len(inside) - 1) / (2 * (inside[-1] - inside[0])), len(inside)


def judge(log, wave, stop=SPAN, measure=MEASURE, lowest=LOWEST, highest=HIGHEST):
    """Result, ring frequency, error lines and data rows of one run from its log and wrdata table."""
    result, errors, points = classify(log)
    if result != STARTED:
        return result, None, errors, points
    try:
        table = lockmeas.read_table(wave)
        time = lockmeas.column(table, "time")
        signal = lockmeas.column(table, "ring")
    except (OSError, lockmeas.MeasurementError) as problem:
        return TRANSIENT_FAILED, None, [f"wave: {problem}"], points
    if time[-1] < stop * (1 - 1e-6):
        return TRANSIENT_FAILED, None, [f"the transient ends at {time[-1] * 1e9:.4g} ns, not {stop * 1e9:.4g} ns"], points
    frequency, count = ring_frequency(time, signal, stop - measure, stop)
    if frequency is None:
        return NO_OSCILLATION, None, [f"{count} zero crossings of out - outb in the last {measure * 1e9:g} ns"], points
    if not lowest <= frequency <= highest:
        return NO_OSCILLATION, frequency, [f"the ring runs at {frequency / 1e9:.3f} GHz, outside "
                                           f"{lowest / 1e9:g} to {highest / 1e9:g} GHz"], points
    return STARTED, frequency, [], points


# ---- decks and runs -------------------------------------------------------------------------

def states(conditions=CONDITIONS, codes=CODES, shares=SHARES, recorded=RECORDED):
    """Every (condition, code, vc) of the sweep, in a fixed order."""
    tasks = []
    for name, folder, corner_name, vdd, temp in conditions:
        supply = blockrun.corner(corner_name, vdd, temp)["vdd"]
        tasks += [(name, code, round(share * supply, 6)) for code in codes for share in shares]
        tasks += [(name, code, vc) for where, code, vc in recorded if where == name]
    return tasks


def prepare(out, conditions=CONDITIONS):
    """Header and cell netlist of each condition, written once; returns name -> (folder, header, netlist, vdd, cscale)."""
    prepared = {}
    for name, folder_name, corner_name, vdd, temp in conditions:
        entry = blockrun.corner(corner_name, vdd, temp)
        folder = (Path(out) / folder_name).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(blockrun.header(entry))
        cells = [path.read_text() for path in sorted((ROOT / "spice").glob("*.sp")) if path.stem not in ("pll", "wires")]
        (folder / "cells.spice").write_text("\n".join(cells))
        prepared[name] = (folder, folder / "header.spice", folder / "cells.spice", entry["vdd"], entry["params"]["cscale"])
    return prepared


def deck(run, code, vc):
    """The lock bench's whole deck with the detector disabled and the preset off, vc on C2, vlp and vg at vref."""
    vref = run.vdd / 2
    body = lock.whole_sources(run.vdd, code, None, None, None, cp_en=False)
    body.append(lock.start_line({"vlp": vref, "vg": vref}, vc))
    control = ["save v(xpll.out) v(xpll.outb)", f"tran 2p {SPAN:.6g} 0 {lock.STEP:.4g}",
               "let ring = v(xpll.out) - v(xpll.outb)", *lock.record(["ring"], "start.txt")]
    return lock.whole_deck(run, body, control, f"start sweep, code {code}, vc {vc:.4g} V")


def run_state(task):
    """One state in its own run folder: one ngspice, judged from its log and wave."""
    name, code, vc, folder, header, netlist, vdd, cscale = task
    folder = Path(folder) / f"code{code:03d}_vc{vc:.4f}"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("start.log", "start.txt"):
        (folder / stale).unlink(missing_ok=True)
    blockrun.spiceinit(folder)
    run = lock.Run(folder, str(header), str(netlist), vdd, cscale)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    began = time.time()
    fault = None
    try:
        with contextlib.redirect_stderr(io.StringIO()):
            blockrun.ngspice(folder, deck(run, code, vc), "start", MINUTES)
    except SystemExit as problem:
        fault = str(problem)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    log_path = folder / "start.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    try:
        result, frequency, errors, points = judge(log, folder / "start.txt")
    except SweepError as problem:
        result, frequency, errors, points = NO_RESULT, None, [str(problem)] + ([fault] if fault else []), 0
    if fault and result == STARTED:
        result, errors = TRANSIENT_FAILED, [fault]
    return {"condition": name, "code": code, "vc": vc, "vdd": vdd, "result": result, "frequency": frequency,
            "cpu": cpu, "wall": time.time() - began, "points": points, "errors": errors,
            "folder": str(folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder)}


# ---- table ----------------------------------------------------------------------------------

def cell(text):
    return f"     - {text}" if text != "" else "     -"


def table_text(rows, commit, jobs, wall, conditions=CONDITIONS):
    names = [condition[0] for condition in conditions]
    failed = [row for row in rows if row["result"] != STARTED]
    cpu = sum(row["cpu"] for row in rows)
    lines = [f"Generated by benches/start_sweep.py (make start-sweep, doc/start_sweep.rst) at commit {commit}; do not edit.", ""]
    lines += [f"{len(rows)} start states, {len(rows) - len(failed)} started, {len(failed)} failed. "
              f"{jobs} workers, {wall / 60:.1f} minutes of wall time, {cpu / 60:.1f} minutes of ngspice CPU.", ""]

    lines += [".. list-table::", "   :header-rows: 1", ""]
    lines += ["   * - Condition"] + [cell(result) for result in RESULTS] + [cell("CPU (s)")]
    for name in names:
        mine = [row for row in rows if row["condition"] == name]
        if not mine:
            continue
        counts = [sum(row["result"] == result for row in mine) for result in RESULTS]
        lines += [f"   * - {name}"] + [cell(str(count)) for count in counts] + [cell(f"{sum(row['cpu'] for row in mine):.0f}")]
    lines.append("")

    lines += ["Failures", "--------", ""]
    if not failed:
        lines += ["None.", ""]
    for row in failed:
        lines.append(f"- {row['condition']}, code {row['code']}, vc = {row['vc']:.4g} V: {row['result']} ({row['folder']})")
        lines += [""] + ["  ``" + error.replace("`", "'") + "``" for error in row["errors"]] + [""]

    lines += ["Every state", "-----------", ""]
    lines += [".. list-table::", "   :header-rows: 1", ""]
    lines += ["   * - Condition", cell("Code"), cell("vc (V)"), cell("vc / vdd"), cell("Result"), cell("Ring (GHz)"),
              cell("Points"), cell("CPU (s)")]
    order = {name: index for index, name in enumerate(names)}
    for row in sorted(rows, key=lambda row: (order.get(row["condition"], len(order)), row["code"], row["vc"])):
        frequency = "" if row["frequency"] is None else f"{row['frequency'] / 1e9:.3f}"
        lines += [f"   * - {row['condition']}", cell(str(row["code"])), cell(f"{row['vc']:.4g}"),
                  cell(f"{row['vc'] / row['vdd']:.3f}"), cell(row["result"]), cell(frequency),
                  cell(str(row["points"])), cell(f"{row['cpu']:.1f}")]
    return "\n".join(lines) + "\n"


def commit_name():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "spice", "benches"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return "unknown"
    name = done.stdout.strip() or "unknown"
    return name + (" with local changes" if dirty.stdout.strip() else "")


# ---- sweep ----------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", 2)), help="worker processes, one ngspice each")
    parser.add_argument("--out", default=str(OUT), help="folder of the runs")
    parser.add_argument("--table", default=str(TABLE), help="the generated table")
    parser.add_argument("--condition", action="append", help="only this condition (repeatable)")
    parser.add_argument("--code", type=int, action="append", help="only this band code (repeatable)")
    parser.add_argument("--share", type=float, action="append", help="only this vc as a share of vdd (repeatable)")
    args = parser.parse_args()
    if args.jobs < 1:
        raise SystemExit("--jobs must be at least 1")

    conditions = [entry for entry in CONDITIONS if not args.condition or entry[0] in args.condition]
    unknown = set(args.condition or ()) - {entry[0] for entry in CONDITIONS}
    if unknown:
        raise SystemExit(f"unknown condition(s) {', '.join(sorted(unknown))}; the sweep has {', '.join(e[0] for e in CONDITIONS)}")
    codes = tuple(args.code or CODES)
    shares = tuple(args.share or SHARES)
    recorded = RECORDED if not (args.code or args.share) else ()
    prepared = prepare(args.out, conditions)
    tasks = [(name, code, vc, *prepared[name]) for name, code, vc in states(conditions, codes, shares, recorded)]

    commit = commit_name()
    began = time.time()
    rows = []
    with ProcessPoolExecutor(args.jobs) as pool:
        for row in pool.map(run_state, tasks):
            rows.append(row)
            frequency = "" if row["frequency"] is None else f" {row['frequency'] / 1e9:.3f} GHz"
            print(f"{row['condition']:18} code {row['code']:3d} vc {row['vc']:.4f} V: {row['result']}{frequency}, "
                  f"{row['cpu']:.1f} s CPU", flush=True)
            for error in row["errors"]:
                print(f"    {error}", flush=True)
    wall = time.time() - began

    text = table_text(rows, commit, args.jobs, wall, conditions)
    Path(args.table).write_text(text)
    failed = [row for row in rows if row["result"] != STARTED]
    print(f"{len(rows)} states, {len(failed)} failed, {wall / 60:.1f} min wall, "
          f"{sum(row['cpu'] for row in rows) / 60:.1f} min CPU; table in {args.table}")
    if failed:
        raise SystemExit(f"start sweep: {len(failed)} of {len(rows)} states failed")


if __name__ == "__main__":
    main()
