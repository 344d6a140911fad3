#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Development lock run: behavioural stand-ins for every block not named with --transistors."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE.parent))
import blockrun  # noqa: E402

BLOCKS = ["pfd", "cp_int", "cp_lp", "opamp", "lpf", "bias", "vco", "div2", "div69", "outbuf", "vcwin"]
# the lock bench fits the ring and dividers on transistors before it runs the loop
FITTED = {"pfd", "bias", "vco", "div2", "div69"}


def subcircuits(text):
    return {match[1]: match[0] for match in re.finditer(r"(?ims)^\.subckt\s+(\w+)\b.*?^\.ends\b[^\n]*", text)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--transistors", default="", help="blocks taken from spice/, comma-separated, or all")
    parser.add_argument("--out", default=None)
    parser.add_argument("--cycles", type=int, default=200)
    args = parser.parse_args()
    chosen = BLOCKS if args.transistors == "all" else [name for name in args.transistors.split(",") if name]
    if unknown := set(chosen) - set(BLOCKS):
        raise SystemExit(f"unknown blocks {sorted(unknown)}")
    if missing := FITTED - set(chosen):
        raise SystemExit(f"the lock bench's fit needs {sorted(missing)} on transistors")

    folder = Path(args.out or f"build/dev/{args.corner}_{'_'.join(chosen) or 'behavioural'}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    blockrun.spiceinit(folder)
    entry = blockrun.corner(args.corner)
    (folder / "header.spice").write_text(blockrun.header(entry))
    standins = subcircuits((HERE / "standins.sp").read_text())
    parts = []
    for name in BLOCKS:
        if name in chosen:
            parts.append((ROOT / "spice" / f"{name}.sp").read_text())
        else:
            parts.append(standins[name])
    (folder / "cells.spice").write_text("* mixed netlist\n" + "\n".join(parts) + "\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                       SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(entry["vdd"]), SIGNOFF_CORNER=args.corner,
                       SIGNOFF_CSCALE=str(entry["params"]["cscale"]),
                       SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run([sys.executable, str(HERE.parent / "lock.py"), "--whole", "--cycles", str(args.cycles)],
                          env=environment)
    sys.exit(done.returncode)


if __name__ == "__main__":
    main()
