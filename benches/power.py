#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Supply power of each block in lock: the lock bench's short transistor run with a supply a block.

python3 benches/power.py --run LOCK_RUN_FOLDER --out FOLDER
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockrun  # noqa: E402
import lockmeas  # noqa: E402

LEAD_EDGE = 8
SUPPLY = re.compile(r"^Vdd vdd 0 ([0-9.]+)$", re.M)


class PowerError(Exception):
    pass


def split_supplies(text):
    """The top level with each instance's vdd behind its own 0 V source, and the instances' names."""
    lines, names, inside = [], [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "pll"]:
            inside = True
        elif inside and words and words[0] == ".ends":
            lines += [f"V{name}_supply vdd vdd_{name} 0" for name in names]
            inside = False
        elif inside and words and words[0].lower().startswith("x"):
            if words[1:-1].count("vdd") != 1:
                raise PowerError(f"power: {words[0]} has no single vdd pin")
            name = words[0].lower()
            line = " ".join([words[0]] + [f"vdd_{name}" if word == "vdd" else word for word in words[1:-1]]
                            + [words[-1]])
            names.append(name)
        lines.append(line)
    if not names:
        raise PowerError("power: no instance in the pll subcircuit")
    return "\n".join(lines) + "\n", names


def block_powers(table, vdd, names, lead_edge=LEAD_EDGE):
    """Mean power (W) of each block between the second reference edge and the lead edge."""
    time = lockmeas.column(table, "time")
    edges = lockmeas.rising_edges(time, lockmeas.column(table, "v(ref)"), vdd / 2)
    if len(edges) <= lead_edge:
        raise PowerError(f"power: {len(edges)} reference edges, need {lead_edge + 1}")
    start, stop = edges[1], edges[lead_edge]
    powers = {name: vdd * lockmeas.window_mean(time, lockmeas.column(table, f"i(v.xpll.v{name}_supply)"),
                                               start, stop) for name in names}
    total = -vdd * lockmeas.window_mean(time, lockmeas.column(table, "i(vdd)"), start, stop)
    if not np.isfinite(total) or total <= 0:
        raise PowerError("power: the supply delivers no power")
    return powers, total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, required=True, help="a lock bench run folder with short.sp")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        deck = (args.run / "short.sp").read_text()
        top, names = split_supplies((args.run / "pll.sp").read_text())
    except (OSError, PowerError) as error:
        print(error if isinstance(error, PowerError) else f"power: {error}", file=sys.stderr)
        return 1
    supply = SUPPLY.search(deck)
    if supply is None:
        print("power: the short run has no Vdd line", file=sys.stderr)
        return 1
    vdd = float(supply[1])
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "pll_split.sp").write_text(top)
    currents = " ".join(f"i(v.xpll.v{name}_supply)" for name in names)
    deck = deck.replace(str(args.run / "pll.sp"), str(args.out / "pll_split.sp"))
    deck = re.sub(r"^save (.*)$", lambda match: f"save {match[1]} {currents}", deck, count=1, flags=re.M)
    deck = re.sub(r"^wrdata short.txt (.*)$", lambda match: f"wrdata power.txt {match[1]} {currents}", deck,
                  count=1, flags=re.M)
    if "pll_split.sp" not in deck or "power.txt" not in deck:
        print("power: the short run's deck has no pll.sp include or wrdata line to change", file=sys.stderr)
        return 1
    blockrun.ngspice(args.out, deck, "power", 30)
    try:
        powers, total = block_powers(lockmeas.read_table(args.out / "power.txt"), vdd, names)
    except (PowerError, lockmeas.MeasurementError) as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in powers.items():
        print(f"{name[1:]}_uw = {value * 1e6:.4g}")
    print(f"sum_uw = {sum(powers.values()) * 1e6:.4g}")
    print(f"supply_uw = {total * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
