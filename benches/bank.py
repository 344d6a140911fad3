#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Bank-order bench: the period step of each band bit at vc = Vref, and the oscillator's coverage at the crossings."""
import argparse
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ring  # noqa: E402
import vco  # noqa: E402
import vcomeas  # noqa: E402
from blockrun import ngspice  # noqa: E402

BITS = 7
CODES = [0] + [1 << bit for bit in range(BITS)]
PERIODS = 8
START = 8.0e-9
SETTLE = 2.0e-9
# Room for a bank whose bits are out of order: a swapped pair of the top bits moves a code by up to a third
WINDOW = 1.6
# Coverage at the crossings that the ranges allow: the slowest band's low end where the ring runs
# fastest (ff, 125 C) and the fastest band's high end where it runs slowest (ss, -40 C), at both supplies
CROSSINGS = {
    "ff_cold": [("fmin_ff_hot", 125, vdd, vco.CODES - 1, vco.LEVELS[vco.LOW]) for vdd in (0.665, 0.735)],
    "ss_hot": [("fmax_ss_cold", -40, vdd, 0, vco.LEVELS[vco.HIGH]) for vdd in (0.665, 0.735)],
}
CROSS_START = 6.0e-9
CROSS_PERIODS = 4
CROSS_WINDOW = 2.5e-9


def bank(folder, vdd):
    """Periods of code 0 and each single bit, in one run with the ring kept running."""
    # Generous estimates: code 0 at 5 GHz and 3 % a unit, about twice the bank's real unit
    estimate = {code: (1 + 0.03 * code) / 5e9 for code in CODES}
    segments, now = [], 0.0
    for index, code in enumerate(CODES):
        settle = START if index == 0 else SETTLE
        length = settle + (PERIODS + 0.5) * WINDOW * estimate[code]
        segments.append((code, vco.MID, now, now + settle, now + length))
        now += length
    step = ring.step(min(estimate.values()))
    ngspice(folder, vco.deck(vdd, "vco bank", segments, step), "bank", minutes=10, failure=vco.FAILED)
    wave = vcomeas.read_wave(folder / "bank.txt", vcomeas.CLOCK_COLUMNS)
    periods = {}
    for code, _, _, start, stop in segments:
        try:
            ghz, _, _ = vcomeas.window(wave, start, stop, PERIODS)
        except ValueError as error:
            raise SystemExit(f"bank bench: code {code}: {error}")
        periods[code] = 1e3 / ghz
    return periods


def crossing_header(path, temp, vdd):
    """The corner's header with our own temperature and supply.

    The crossing runs need a temperature and supply that no corner of the table has, so the deck keeps
    the corner's model include and passive scales from $SIGNOFF_HEADER and replaces .temp and vdd.
    """
    lines, replaced = [], set()
    for line in Path(os.environ["SIGNOFF_HEADER"]).read_text().splitlines():
        if re.match(r"\s*\.temp\b", line, re.I):
            lines.append(f".temp {temp}")
            replaced.add("temp")
        elif re.match(r"\s*\.param\s+vdd\s*=", line, re.I):
            lines.append(f".param vdd={vdd}")
            replaced.add("vdd")
        else:
            lines.append(line)
    if not any(re.match(r"\s*\.(include|lib)\b", line, re.I) for line in lines):
        raise SystemExit("bank bench: no model include in $SIGNOFF_HEADER")
    if "temp" not in replaced:
        lines.append(f".temp {temp}")
    if "vdd" not in replaced:
        lines.append(f".param vdd={vdd}")
    Path(path).write_text("\n".join(lines) + "\n")


def crossing(folder, name, temp, vdd, code, level):
    """Frequency of one code at one control voltage, at our own temperature and supply."""
    tag = f"{name}_{round(vdd * 1000)}mv"
    header = folder / f"{tag}_header.sp"
    crossing_header(header, temp, vdd)
    stop = CROSS_START + CROSS_WINDOW
    text = ring.circuit(vdd, f"vco {tag}", code=code, vc=f"{level * vdd:.6g}", header=str(header))
    text += f"""
.control
save v(out) v(outb) v(outq) v(outqb) vdd#branch
tran 0.5p {stop:.6g} 0 {ring.MAX_STEP:.4g}
let vd = v(out) - v(outb)
let vq = v(outq) - v(outqb)
set wr_singlescale
set wr_vecnames
wrdata {tag}.txt vd vq i(vdd)
.endc
.end
"""
    ngspice(folder, text, tag, minutes=10, failure=vco.FAILED)
    wave = vcomeas.read_wave(folder / f"{tag}.txt")
    try:
        ghz, _, _ = vcomeas.window(wave, CROSS_START, stop, CROSS_PERIODS)
    except ValueError as error:
        raise SystemExit(f"bank bench: {tag}: {error}")
    return f"{tag}_ghz", ghz


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run outside signoff at this corner of the locked table")
    parser.add_argument("--out", help="run folder outside signoff")
    args = parser.parse_args()
    args.vdd = args.temp = None
    if args.corner and not args.out:
        args.out = f"build/vco/bank_{args.corner}"

    began = time.time()
    folder, vdd = vco.environment(args)
    periods = bank(folder, vdd)
    try:
        steps, unit, errors = vcomeas.bit_steps(periods, BITS)
    except ValueError as error:
        raise SystemExit(f"bank bench: {error}")
    worst, bit = vcomeas.order_error(errors)
    result = {"period_code0_ps": periods[0], "unit_step_ps": unit}
    result.update({f"step_b{index}_ps": value for index, value in enumerate(steps)})
    result.update({f"error_b{index}_pct": value for index, value in enumerate(errors)})
    result.update(order_error_pct=worst, order_error_bit=bit)

    for name, temp, supply, code, level in CROSSINGS.get(os.environ.get("SIGNOFF_CORNER", ""), []):
        key, value = crossing(folder, name, temp, supply, code, level)
        result[key] = value

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    result.update(wall_s=time.time() - began, cpu_s=children.ru_utime + children.ru_stime)
    if not all(math.isfinite(value) for value in result.values()):
        raise SystemExit(f"bank bench: a figure is not finite: {result}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
