#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Run a block testbench deck at one corner of the locked table, outside signoff."""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pll.limits.toml"
FAILURE = re.compile(r"simulation\(s\) aborted|Timestep too small|^\s*Error|^Error|error:|Unable to open|Undefined parameter|"
                     r"Too (few|many) parameters|is not a valid|no such vector|measure.*failed", re.I | re.M)


def corner(name, vdd=None, temp=None):
    table = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in table:
        raise SystemExit(f"unknown corner {name}; the table has {', '.join(table)}")
    entry = dict(table[name])
    if vdd is not None:
        entry["vdd"] = vdd
    if temp is not None:
        entry["temp"] = temp
    return entry


def header(entry, wscale=1.0):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm",
             f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    lines.append(f".param wscale={wscale}")
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")


def deck_text(deck, entry, wscale):
    body = Path(deck).read_text().split("\n")
    # wires.sp holds the default wire scale, which the header sets here
    blocks = [path for path in sorted((ROOT / "spice").glob("*.sp")) if path.name != "wires.sp"]
    parts = [body[0], header(entry, wscale)] + [path.read_text() for path in blocks] + body[1:]
    return "\n".join(parts)


def ngspice(folder, text, name="deck", minutes=30, failure=FAILURE):
    """Run one deck in its folder with the folder's start-up file; return the log, or fail on any ngspice fault."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ)
    if not (folder / ".spiceinit").exists() and "SPICE_USERINIT_DIR" not in environment:
        spiceinit(folder)
    if (folder / ".spiceinit").exists():
        environment["SPICE_USERINIT_DIR"] = str(folder)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, env=environment)
    except subprocess.TimeoutExpired:
        raise SystemExit(f"{folder}/{name}.sp: ngspice ran past {minutes} minutes")
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = failure.search(log)
    if done.returncode or bad:
        sys.stderr.write(log[-3000:])
        raise SystemExit(f"{folder}/{name}.sp: ngspice failed ({bad.group(0) if bad else f'exit {done.returncode}'})")
    return log


def run(deck, name, out, vdd=None, temp=None, wscale=1.0, minutes=30):
    entry = corner(name, vdd, temp)
    folder = Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    return ngspice(folder, deck_text(deck, entry, wscale), "deck", minutes)


def local_signoff(corner_name, folder, cells, vdd=None, temp=None):
    """Write a header and netlist of our own and set signoff's variables, for a bench run outside signoff."""
    entry = corner(corner_name, vdd, temp)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(header(entry))
    (folder / "netlist.sp").write_text("".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in cells))
    params = entry.get("params", {})
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.sp"), SIGNOFF_NETLIST=str(folder / "netlist.sp"),
                      SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner_name, SIGNOFF_VDD=str(entry["vdd"]),
                      SIGNOFF_TEMP=str(entry["temp"]), SIGNOFF_RSCALE=str(params.get("rscale", 1.0)),
                      SIGNOFF_CSCALE=str(params.get("cscale", 1.0)))
    return folder


def signoff_folder(bench, names=("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")):
    """The run folder named by signoff's variables, with its start-up file.

    A missing variable, header or netlist stops the bench, so that it can never pass without a run.
    """
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{bench}: {', '.join(missing)} not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise SystemExit(f"{bench}: {name} {os.environ[name]} is not a file")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return folder


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("corner")
    parser.add_argument("--out", default=None)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--wscale", type=float, default=1.0)
    parser.add_argument("--minutes", type=float, default=30, help="time limit of the ngspice run")
    args = parser.parse_args()
    out = args.out or f"build/blocks/{Path(args.deck).stem}/{args.corner}"
    print(run(args.deck, args.corner, out, args.vdd, args.temp, args.wscale, args.minutes))


if __name__ == "__main__":
    main()
