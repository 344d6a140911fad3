#!/usr/bin/env python3
"""Oscillator bench: f(code, vc) over the whole bank at one corner, from transistors."""
import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import vcomeas  # noqa: E402
from blockrun import FAILURE, corner, header, ngspice, spiceinit  # noqa: E402

CODES = 128
LEVELS = (0.33, 0.5, 0.67)
PERIODS = 4
START = 3.0e-9
SETTLE = 0.3e-9
STEPS_PER_PERIOD = 50
# Room in each window over the period estimate, which is a straight line between codes 0 and 127. A
# bank whose bits are out of binary order can run up to a third slower than the line at some codes.
SLACK = 1.8
# Steps above about 5 ps at tt, and 4 ps at ff_cold, stalled the run at ibias ("Timestep too small") with the real bias
MAX_STEP = 2.5e-12
LOADS = {"out": "1f", "outq": "1f", "ck2": "1f"}
FAILED = re.compile(FAILURE.pattern + r"|no such (variable|vector)|out of interval|bad syntax", re.I | re.M)


def environment(args):
    """Signoff's variables, or a header and netlist of our own for a run outside signoff."""
    if args.corner:
        folder = Path(args.out or f"build/vco/{args.corner}").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        entry = corner(args.corner)
        (folder / "header.sp").write_text(header(entry))
        (folder / "netlist.sp").write_text("".join((ROOT / "spice" / f"{name}.sp").read_text() for name in ("vco", "bias", "div2", "outbuf")))
        spiceinit(folder)
        os.environ.update(SIGNOFF_HEADER=str(folder / "header.sp"), SIGNOFF_NETLIST=str(folder / "netlist.sp"),
                          SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=args.corner, SIGNOFF_VDD=str(entry["vdd"]),
                          SPICE_USERINIT_DIR=str(folder))
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"vco bench: {', '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        spiceinit(folder)
        os.environ["SPICE_USERINIT_DIR"] = str(folder)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise SystemExit(f"vco bench: {name} {os.environ[name]} is not a file")
    return folder, float(os.environ["SIGNOFF_VDD"])


def circuit(vdd, title):
    bits = "".join(f"Vb{bit} b{bit} 0 0\n" for bit in range(7))
    loads = "".join(f"Cload_{node} {node} 0 {value}\n" for node, value in LOADS.items())
    return f"""{title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}

Xvco vc ibias b0 b1 b2 b3 b4 b5 b6 en out outb outq outqb vdd 0 vco
Vdd vdd 0 {vdd}

* the ring's reference from the bias block, the other references into diodes
Xbias en iint ilp iamp ibias vref vdd 0 bias
Nint iint iint 0 0 nmos_lvt l=40n nfin=2
Nlp ilp ilp 0 0 nmos_lvt l=40n nfin=2
Namp iamp iamp 0 0 nmos_lvt l=40n nfin=2
Cw_ibias ibias 0 {{1f*wscale}}
Cw_iint iint 0 {{1f*wscale}}
Cw_ilp ilp 0 {{1f*wscale}}
Cw_iamp iamp 0 {{1f*wscale}}
Cw_vref vref 0 {{1f*wscale}}

* the ring's loads: divide-by-2 and output buffer
Xdiv2 out ck2 ck2b vdd 0 div2
Xbuf outq en clk vdd 0 outbuf
Cclk clk 0 30f
Ven en 0 {vdd}
Vvc vc 0 pwl(0 {LEVELS[0] * vdd} 1 {LEVELS[0] * vdd})
{bits}{loads}
* small differential start; the op point alone is the ring's metastable state
.ic v(out)={0.55 * vdd:.4f} v(outb)={0.45 * vdd:.4f}

.options method=trap
"""


def plan(period):
    """Windows for one code from an estimate of its period: vc steps, measure starts, ends.

    The first window waits 3 ns. The bank's floating nodes settle from the op
    point with a time constant near 1.4 ns at ss_hot, and a 1 ns wait read the
    lowest control voltage 0.5 % fast there.
    """
    windows, start = [], 0.0
    for index in range(len(LEVELS)):
        settle = (START if index == 0 else SETTLE) + period
        length = settle + (PERIODS + 1.5) * SLACK * period
        windows.append((start, start + settle, start + length))
        start += length
    return windows


def control(vdd, codes, periods):
    lines = [".control"]
    for code in codes:
        period = periods[code]
        windows = plan(period)
        pwl = [0.0, LEVELS[0] * vdd]
        for index, (begin, _, _) in enumerate(windows[1:], start=1):
            pwl += [begin, LEVELS[index - 1] * vdd, begin + 20e-12, LEVELS[index] * vdd]
        pwl += [windows[-1][2] + 1e-9, LEVELS[-1] * vdd]
        lines.append(f"* code {code}")
        lines += [f"alter Vb{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(7)]
        lines.append("alter @Vvc[pwl] = [ " + " ".join(f"{value:.6g}" for value in pwl) + " ]")
        lines.append(f"tran {0.5e-12:.3g} {windows[-1][2]:.6g} 0 {min(0.9 * period / STEPS_PER_PERIOD, MAX_STEP):.4g}")
        lines.append("let vd = v(out) - v(outb)")
        lines.append("let vq = v(outq) - v(outqb)")
        names = []
        for index, (_, measure, end) in enumerate(windows):
            lines.append(f"meas tran ta{index} when vd=0 rise=1 td={measure:.6g}")
            lines.append(f"meas tran tb{index} when vd=0 rise={PERIODS + 1} td={measure:.6g}")
            lines.append(f"meas tran is{index} avg i(Vdd) from=$&ta{index} to=$&tb{index}")
            names += [f"ta{index}", f"tb{index}", f"is{index}"]
        lines.append("meas tran tq when vq=0 rise=1 td=$&ta1")
        lines.append(f"echo ROW {code} " + " ".join(f"$&{name}" for name in names + ["tq"]))
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, name, text):
    return ngspice(folder, text, name, minutes=30, failure=FAILED)


def rows(log, vdd, periods):
    """Frequency and supply current per code and level from the ROW lines, with every window checked."""
    frequency, supply = {}, {}
    for match in re.finditer(r"^ROW (\d+) (.*)$", log, re.M):
        code = int(match.group(1))
        values = [float(value) for value in match.group(2).split()]
        if len(values) != 3 * len(LEVELS) + 1:
            raise SystemExit(f"vco bench: code {code} row has {len(values)} values")
        windows = plan(periods[code])
        for index, level in enumerate(LEVELS):
            start, stop, current = values[3 * index:3 * index + 3]
            if not windows[index][1] <= start < stop <= windows[index][2]:
                raise SystemExit(f"vco bench: code {code} at {level} vdd measured outside its window")
            vc = round(level * vdd, 6)
            frequency.setdefault(code, {})[vc] = vcomeas.frequency_ghz(start, stop, PERIODS)
            supply.setdefault(code, {})[vc] = -current * 1e3
        # Check the mode: in the fundamental outq leads out by a quarter period,
        # in the third-harmonic mode it lags by a quarter.
        quarter = (values[-1] - values[3]) / ((values[4] - values[3]) / PERIODS)
        if not 0.65 < quarter < 0.85:
            raise SystemExit(f"vco bench: code {code} outq at {quarter:.3f} of a period after out, not 0.75")
    return frequency, supply


def run(folder, vdd, jobs):
    # Estimate the period at both ends of the bank, then size every code's windows
    # and step from a straight line between them.
    probe = {0: 1 / 12e9, CODES - 1: 1 / 1.2e9}
    with ThreadPoolExecutor(jobs) as pool:
        found = list(pool.map(lambda code: simulate(folder, f"probe{code}", circuit(vdd, f"vco probe {code}")
                                                    + probe_control(vdd, code)), probe))
    ends = {}
    for code, log in zip(probe, found):
        match = re.search(r"^PROBE (\S+) (\S+)", log, re.M)
        ends[code] = (float(match.group(2)) - float(match.group(1))) / PERIODS
    periods = {code: 0.9 * (ends[0] + (ends[CODES - 1] - ends[0]) * code / (CODES - 1)) for code in range(CODES)}

    groups = [list(range(CODES))[part::jobs] for part in range(jobs)]
    with ThreadPoolExecutor(jobs) as pool:
        logs = list(pool.map(lambda part: simulate(folder, f"bank{part}", circuit(vdd, f"vco bank part {part}")
                                                   + control(vdd, groups[part], periods)), range(jobs)))
    frequency, supply = {}, {}
    for log in logs:
        part_frequency, part_supply = rows(log, vdd, periods)
        for code in part_frequency:
            if code in frequency:
                raise SystemExit(f"vco bench: code {code} reported twice")
        frequency.update(part_frequency)
        supply.update(part_supply)
    return frequency, supply


def probe_control(vdd, code):
    lines = [".control"]
    lines += [f"alter Vb{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(7)]
    lines.append(f"alter @Vvc[pwl] = [ 0 {0.5 * vdd:.6g} 1 {0.5 * vdd:.6g} ]")
    lines.append("tran 0.5p 7n 0 2p")
    lines.append("let vd = v(out) - v(outb)")
    lines.append("meas tran ta when vd=0 rise=1 td=2n")
    lines.append(f"meas tran tb when vd=0 rise={PERIODS + 1} td=2n")
    lines.append("echo PROBE $&ta $&tb")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def plot(path, frequency, vdd):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=90)
    for code in list(range(0, CODES, 8)) + [CODES - 1]:
        voltages = sorted(frequency[code])
        axes.plot(voltages, [frequency[code][vc] for vc in voltages], marker=".", linewidth=0.8,
                  color=plt.cm.viridis(code / (CODES - 1)))
        if code in (0, CODES - 1):
            axes.annotate(f"code {code}", (voltages[0], frequency[code][voltages[0]]), fontsize=7,
                          textcoords="offset points", xytext=(2, 4))
    axes.axhspan(3.0, 4.5, color="0.9", zorder=0)
    axes.set_xlabel("vc (V)")
    axes.set_ylabel("f (GHz)")
    axes.set_title(f"vco bands, every 8th code, {os.environ.get('SIGNOFF_CORNER', '')}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run outside signoff at this corner of the locked table")
    parser.add_argument("--out", help="run folder outside signoff")
    parser.add_argument("--plot", help="write the tuning curves to this PNG")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args()

    began = time.time()
    folder, vdd = environment(args)
    frequency, supply = run(folder, vdd, args.jobs)
    vcomeas.write_table(folder / "vco_tuning.csv", frequency, supply)
    table, currents = vcomeas.read_table(folder / "vco_tuning.csv")
    lo, mid, hi = (level * vdd for level in LEVELS)
    vcomeas.require_complete(table, CODES, (lo, mid, hi))

    fmin, fmax = vcomeas.coverage(table, lo, hi)
    overlap, overlap_code = vcomeas.overlap_min(table, lo, hi)
    step, step_code = vcomeas.step_max(table, mid)
    band, slope, ratio = vcomeas.kvco(table, lo, mid, hi)
    lower, upper = vcomeas.kvco_spread(table, band, lo, mid, hi)
    power = currents[band][round(mid, 6)] * vdd
    figures = {"fmin_ghz": fmin, "fmax_ghz": fmax, "overlap_min_pct": overlap, "overlap_min_code": overlap_code,
               "step_max_pct": step, "step_max_code": step_code, "kvco_ghz_per_v": slope, "kvco_ratio": ratio,
               "kvco_lower_half": lower, "kvco_upper_half": upper,
               "band_4g": band, "f_band_4g_ghz": table[band][round(mid, 6)], "power_mw": power,
               "wall_s": time.time() - began}
    if not all(math.isfinite(value) for value in figures.values()):
        raise SystemExit(f"vco bench: a figure is not finite: {figures}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.plot:
        plot(args.plot, table, vdd)


if __name__ == "__main__":
    main()
