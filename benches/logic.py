#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Logic bench: pll_logic in closed loop with the real-number models at the typical parameters."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rnm import build, params  # noqa: E402

PARAMS = ROOT / "rnm" / "params_typical.json"
PENDING = ROOT / "signoff" / "pending"
LISTED_ROW = re.compile(r"^logic_case_(\S+)\s+(\S.*)$")
CHANNELS = (12, 14, 16, 18)
CASE_LINE = re.compile(r"^CASE (\S+) (PASS|FAIL)(?: (.*))?$")


def case_names():
    names = [f"cold_n{n}" for n in CHANNELS]
    names += [f"offset_n{n}_{k}" for n in CHANNELS for k in range(8)]
    names += [f"slow_tail_n{n}" for n in CHANNELS]
    names += ["beyond_end", "msel_write", "dead_fb", "dead_ref", "relock", "band_step",
              "aligned_jitter", "ramp_kv06", "ramp_kv06_drift", "calfail", "clk_gate", "override_far"]
    return names


def parse_case(name, returncode, output):
    """(passed, reason, calfail flag or None) of one case's output."""
    found = [CASE_LINE.match(line) for line in output.splitlines()]
    found = [match for match in found if match]
    flags = re.findall(r"^calfail_flagged = ([01])$", output, re.M)
    flag = int(flags[-1]) if flags else None
    if returncode != 0 or len(found) != 1 or found[0].group(1) != name:
        errors = [line for line in output.splitlines() if "%Error" in line or "%Fatal" in line]
        why = errors[0] if errors else f"exit {returncode}, no CASE line"
        return False, f"simulation stopped: {why}", flag
    passed = found[0].group(2) == "PASS"
    return passed, found[0].group(3) or "", flag


def listed_misses(path=PENDING, names=None):
    """Cases that signoff/pending lists as known misses, by rows `logic_case_NAME  reason`.

    They still run and are reported, but are not counted as failures. A row that names no case of
    the bench, or a missing list, stops the bench.
    """
    names = case_names() if names is None else names
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SystemExit(f"logic bench: {error}")
    listed = {}
    for line in lines:
        if not line.startswith("logic_case"):
            continue
        found = LISTED_ROW.match(line)
        if not found or found.group(1) not in names:
            raise SystemExit(f"logic bench: {path}: no case of the bench in row {line!r}")
        listed[found.group(1)] = found.group(2).strip()
    return listed


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "rnm" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    start = time.process_time()
    children = os.times()
    args = params.plusargs(params.load(PARAMS))
    listed = listed_misses()
    binary = build.verilate(folder, "tb_logic", [ROOT / "tb" / "logic" / "tb_logic.sv"])

    failures, cases, calfail = [], 0, None
    for name in case_names():
        run = subprocess.run([str(binary), *args, f"+case={name}"], cwd=folder,
                             capture_output=True, text=True, timeout=600)
        (folder / f"{name}.log").write_text(run.stdout + run.stderr)
        if (folder / "events.log").exists():
            (folder / "events.log").replace(folder / f"{name}.events.log")
        passed, reason, flag = parse_case(name, run.returncode, run.stdout + run.stderr)
        cases += 1
        if name == "calfail":
            calfail = flag
        if not passed:
            failures.append((name, reason))

    if calfail is None:
        print("logic bench: the calfail case printed no flag", file=sys.stderr)
        return 1
    for name, reason in failures:
        print(f"{'listed miss' if name in listed else 'failed case'} {name}: {reason}")
    for name in sorted(set(listed) - {name for name, _ in failures}):
        print(f"logic bench: listed case {name} passed, so its row in signoff/pending can go", file=sys.stderr)
    counted = [name for name, _ in failures if name not in listed]
    cpu = time.process_time() - start + sum(os.times()[2:4]) - sum(children[2:4])
    print(f"failures = {len(counted)}")
    print(f"listed_misses = {len(failures) - len(counted)}")
    print(f"cases = {cases}")
    print(f"calfail_flagged = {calfail}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
