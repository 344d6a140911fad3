#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Points and wall time of a 20 ns slice of the whole lock deck at each corner."""
import argparse
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockrun  # noqa: E402
import lock  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")


def slice_run(name, span, code):
    folder = (ROOT / "build" / "runtime" / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    blockrun.spiceinit(folder)
    entry = blockrun.corner(name)
    (folder / "header.spice").write_text(blockrun.header(entry))
    (folder / "cells.spice").write_text("\n".join(path.read_text() for path in sorted((ROOT / "spice").glob("*.sp"))
                                                  if path.stem != "wires"))
    vdd = entry["vdd"]
    body = lock.whole_sources(vdd, code, 2e-9, 2e-9, 3e-9)
    text = "\n".join(["* whole deck slice", f".include {folder / 'header.spice'}", f".include {folder / 'cells.spice'}",
                      *body, ".options method=trap", ".control", "set num_threads=1",
                      f"tran 2p {span} 0 {lock.STEP:.4g}", ".endc", ".end", ""])
    started = time.time()
    log = blockrun.ngspice(folder, text, "slice", 60)
    wall = time.time() - started
    points = re.search(r"(?m)^\s*No\. of Data Rows\s*:\s*(\d+)", log)
    if not points:
        raise SystemExit(f"{name}: the log gives no point count")
    return name, int(points[1]), wall


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--span", type=float, default=20e-9)
    parser.add_argument("--code", type=int, default=40)
    args = parser.parse_args()
    with ProcessPoolExecutor(len(CORNERS)) as pool:
        results = list(pool.map(slice_run, CORNERS, [args.span] * 3, [args.code] * 3))
    print(f"{'corner':8} {'points':>8} {'wall_s':>8} {'us_per_point':>13} {'lock_1us_min':>13}")
    for name, points, wall in results:
        per_point = wall / points
        print(f"{name:8} {points:8d} {wall:8.1f} {per_point * 1e6:13.0f} {wall * 1e-6 / args.span / 60:13.1f}")


if __name__ == "__main__":
    main()
