#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Reset test of the logic in Icarus: output bits that are X or Z after reset."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "reset" / "reset_tb.sv"
RESULT = re.compile(r"^result unknown_outputs=(\d+) outputs_checked=(\d+)$")
UNKNOWN = re.compile(r"^unknown (\w+(\[\d+\])?)$")


def parse(text):
    """Return (unknown, checked, names) from the bench's output, or raise ValueError."""
    results, names = [], []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("result"):
            match = RESULT.match(line)
            if not match:
                raise ValueError(f"unreadable result line: {line!r}")
            results.append((int(match[1]), int(match[2])))
        elif line.startswith("unknown"):
            match = UNKNOWN.match(line)
            if not match:
                raise ValueError(f"unreadable unknown line: {line!r}")
            names.append(match[1])
    if len(results) != 1:
        raise ValueError(f"expected one result line, found {len(results)}")
    unknown, checked = results[0]
    if checked == 0 or unknown > checked:
        raise ValueError(f"impossible result: {unknown} unknown of {checked}")
    if unknown != len(names):
        raise ValueError(f"result says {unknown} unknown bits, the bench named {len(names)}")
    return unknown, checked, names


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise SystemExit(f"reset: {name} not found")
    return path


def run(sources, folder):
    """Compile the bench with the given sources, simulate it and return its parsed result."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    compiled = subprocess.run([iverilog, "-g2012", "-o", str(image), "-s", "reset_tb", str(BENCH)]
                              + [str(source) for source in sources],
                              capture_output=True, text=True, timeout=300)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise SystemExit(f"reset: iverilog failed\n{compiled.stderr}")
    simulated = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=300, cwd=folder)
    (folder / "vvp.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise SystemExit(f"reset: vvp failed\n{simulated.stderr}")
    try:
        return parse(simulated.stdout)
    except ValueError as error:
        raise SystemExit(f"reset: {error}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sources", nargs="*", type=Path, help="design sources (default: rtl/*.sv)")
    arguments = parser.parse_args()
    sources = arguments.sources or sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise SystemExit("reset: no design sources")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    unknown, checked, names = run(sources, folder)
    for name in names:
        print(f"unknown after reset: {name}", file=sys.stderr)
    print(f"unknown_outputs = {unknown}")
    print(f"outputs_checked = {checked}")


if __name__ == "__main__":
    sys.exit(main())
