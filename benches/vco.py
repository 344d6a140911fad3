#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Oscillator bench: f(code, vc) over the whole bank at one corner, from transistors."""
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
import vcomeas  # noqa: E402
from blockrun import FAILURE, local_signoff, ngspice, signoff_folder  # noqa: E402

sys.path.insert(0, str(ROOT))
from model import fit  # noqa: E402

CODES = 128
LEVELS = (0.33, 0.5, 0.67)
LOW, MID, HIGH = range(3)
PERIODS = 2
TARGET_GHZ = 4.0
# clk_out's duty is read at the bands nearest both ends of the output range
DUTY_GHZ = (3.0, 4.5)

# Schedule of one continuous run. The first window waits 8 ns, because the bank's floating nodes
# settle from the op point with a time constant near 1.2 ns at ss_hot. After a code change the
# frequency settles with a time constant near 0.6 ns, and 0.3 ns and a period leave under 0.08 %.
START = 8.0e-9
SETTLE = 0.3e-9
SETTLE_PERIODS = 1.0
LEVEL_SETTLE = 1.0e-9
VC_EDGE = 20e-12
# The slope run's first window waits longer than the sweep's: its secants span 20 mV, about 0.4 % of
# f, and the ring was still 0.1 % fast 4 ns after its start at ss -40 C and 0.006 % after 10 ns
SLOPE_START = 10e-9
# Room in each window over the estimated period, which is a straight line in code between the probed ends
SLACK = 1.1
# Generous guesses for the probe run, which measures the two ends of the bank
GUESS = {0: 0.3e-9, CODES - 1: 0.8e-9}
FAILED = re.compile(FAILURE.pattern + r"|no such (variable|vector)|out of interval|bad syntax", re.I | re.M)


def environment(args):
    """Signoff's variables, or a header and netlist of our own for a run outside signoff."""
    if args.corner:
        local_signoff(args.corner, args.out or f"build/vco/{args.corner}", ("vco", "bias", "div2", "outbuf"),
                      args.vdd, args.temp)
    return signoff_folder("vco bench"), float(os.environ["SIGNOFF_VDD"])


def schedule(order, estimate):
    """Segments (code, level, change, measure, end) of one run through `order`, a list of (code, level)."""
    segments, now, previous = [], 0.0, None
    for code, level in order:
        period = estimate(code, level)
        if previous is None:
            settle = START
        elif previous[1] != level:
            settle = LEVEL_SETTLE + SETTLE_PERIODS * period
        else:
            settle = SETTLE + SETTLE_PERIODS * period
        length = settle + (PERIODS + 0.5) * SLACK * period
        segments.append((code, level, now, now + settle, now + length))
        now += length
        previous = (code, level)
    return segments


def sweep_order():
    """Every code at the low end of the window, then back down the bank at the high end."""
    return [(code, LOW) for code in range(CODES)] + [(code, HIGH) for code in reversed(range(CODES))]


def band_order(code):
    """The band estimated nearest the target and two neighbours each side, at the three control voltages.

    The estimate is from the mean of the window's ends, which at ff_cold was a code off the band
    nearest the target at the middle.
    """
    codes = [one for one in range(code - 2, code + 3) if 0 <= one < CODES]
    return [(one, level) for level in (LOW, MID, HIGH) for one in (codes if level != MID else codes[::-1])]


def deck(vdd, title, segments, step):
    changes = [(change, code) for code, _, change, _, _ in segments]
    points = [(0.0, LEVELS[segments[0][1]])]
    for (_, level, change, _, _), (_, before, _, _, _) in zip(segments[1:], segments):
        if level != before:
            points += [(change, LEVELS[before]), (change + VC_EDGE, LEVELS[level])]
    stop = segments[-1][4]
    points.append((stop + 1e-9, points[-1][1]))
    vc = "pwl(" + " ".join(f"{moment:.6g} {level * vdd:.6g}" for moment, level in points) + ")"
    text = ring.circuit(vdd, title, vc=vc, changes=changes)
    return text + f"""
.control
save v(out) v(outb) v(outq) v(outqb) v(clk) vdd#branch
tran 0.5p {stop:.6g} 0 {step:.4g}
let vd = v(out) - v(outb)
let vq = v(outq) - v(outqb)
set wr_singlescale
set wr_vecnames
wrdata {title.split()[-1]}.txt vd vq i(vdd) v(clk)
.endc
.end
"""


def simulate(folder, name, vdd, segments, periods_min):
    """Run one schedule and measure every window; {code: {vc: GHz}} and {code: {vc: mA}}."""
    step = ring.step(periods_min)
    ngspice(folder, deck(vdd, f"vco {name}", segments, step), name, minutes=30, failure=FAILED)
    wave = vcomeas.read_wave(folder / f"{name}.txt", vcomeas.CLOCK_COLUMNS)
    return measure(wave, segments, vdd)


def measure(wave, segments, vdd):
    frequency, supply = {}, {}
    for code, level, _, start, stop in segments:
        vc = round(LEVELS[level] * vdd, 6)
        try:
            ghz, current, _ = vcomeas.window(wave, start, stop, PERIODS)
        except ValueError as error:
            raise SystemExit(f"vco bench: code {code} at {LEVELS[level]} vdd: {error}")
        if vc in frequency.get(code, {}):
            raise SystemExit(f"vco bench: code {code} at {LEVELS[level]} vdd measured twice")
        frequency.setdefault(code, {})[vc] = ghz
        supply.setdefault(code, {})[vc] = -current * 1e3
    return frequency, supply


def clock_duty(wave, segments, frequency, vdd):
    """clk's duty and shortest pulse at the codes nearest each of DUTY_GHZ, at both ends of the window.

    Reads the sweep's own windows. Returns rows of (code, vc, duty %, shortest pulse s) and the
    extremes over them.
    """
    windows = {(code, level): (start, stop) for code, level, _, start, stop in segments}
    rows = []
    for level in (LOW, HIGH):
        vc = round(LEVELS[level] * vdd, 6)
        for target in DUTY_GHZ:
            code = min(frequency, key=lambda one: (abs(frequency[one][vc] - target), one))
            start, stop = windows[(code, level)]
            try:
                rows.append((code, vc, *vcomeas.pulses(wave["time"], wave["v(clk)"], vdd / 2, start, stop)))
            except ValueError as error:
                raise SystemExit(f"vco bench: clk at code {code}, {LEVELS[level]} vdd: {error}")
    duty_min, duty_max, shortest = vcomeas.pulse_extremes([row[2:] for row in rows])
    return rows, {"duty_min_pct": duty_min, "duty_max_pct": duty_max, "pulse_min_ps": shortest * 1e12}


def run(folder, vdd):
    # Probe both ends of the bank at both ends of the window, then size every window from a
    # straight line in period between them.
    probe = schedule([(0, HIGH), (0, LOW), (CODES - 1, LOW), (CODES - 1, HIGH)], lambda code, level: GUESS[code])
    ends, _ = simulate(folder, "probe", vdd, probe, min(GUESS.values()))
    periods = {}
    for level in (LOW, MID, HIGH):
        # the middle level lies between the ends
        pick = LOW if level == MID else level
        fast, slow = (1e-9 / ends[code][round(LEVELS[pick] * vdd, 6)] for code in (0, CODES - 1))
        periods[level] = (fast, slow)

    def estimate(code, level):
        fast, slow = periods[level]
        return fast + (slow - fast) * code / (CODES - 1)

    segments = schedule(sweep_order(), estimate)
    frequency, supply = simulate(folder, "sweep", vdd, segments, min(periods[HIGH][0], periods[LOW][0]))
    clock = clock_duty(vcomeas.read_wave(folder / "sweep.txt", vcomeas.CLOCK_COLUMNS), segments, frequency, vdd)

    # The band nearest the target, estimated from the window's ends, and its neighbours at all three levels
    lo, hi = (round(LEVELS[level] * vdd, 6) for level in (LOW, HIGH))
    guess = min(frequency, key=lambda code: (abs((frequency[code][lo] + frequency[code][hi]) / 2 - TARGET_GHZ), code))
    segments = schedule(band_order(guess), estimate)
    band_frequency, band_supply = simulate(folder, "band", vdd, segments, estimate(max(0, guess - 2), HIGH))
    return frequency, supply, band_frequency, band_supply, clock


def slope_run(folder, vdd, code, temp, period):
    """f at the fit's tuning levels at one band and temperature, in one continuous run; GHz, rising vc."""
    levels = fit.tuning_levels(vdd)
    header = folder / f"header_{temp:g}.sp"
    header.write_text(fit.header_at(Path(os.environ["SIGNOFF_HEADER"]).read_text(), temp))
    windows, points, now = [], [], 0.0
    for index, vc in enumerate(levels):
        settle = SLOPE_START if index == 0 else LEVEL_SETTLE + SETTLE_PERIODS * period
        points += [(now, vc), (now + settle + (PERIODS + 0.5) * SLACK * period, vc)]
        windows.append((now + settle, now + settle + (PERIODS + 0.5) * SLACK * period))
        now = windows[-1][1] + VC_EDGE
    source = "pwl(" + " ".join(f"{moment:.6g} {vc:.6g}" for moment, vc in points) + ")"
    name = f"slope_{temp:g}"
    text = ring.circuit(vdd, f"vco {name}", code=code, vc=source, header=str(header)) + f"""
.control
save v(out) v(outb) v(outq) v(outqb) vdd#branch
tran 0.5p {windows[-1][1] + 0.1e-9:.6g} 0 {ring.step(period / SLACK):.4g}
let vd = v(out) - v(outb)
let vq = v(outq) - v(outqb)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt vd vq i(vdd)
.endc
.end
"""
    ngspice(folder, text, name, minutes=30, failure=FAILED)
    wave = vcomeas.read_wave(folder / f"{name}.txt")
    frequencies = []
    for vc, (start, stop) in zip(levels, windows):
        try:
            frequencies.append(vcomeas.window(wave, start, stop, PERIODS)[0])
        except ValueError as error:
            raise SystemExit(f"vco bench: slope run at {temp:g} C, {vc:.3f} V: {error}")
    return levels, frequencies


def slope_figures(folder, vdd, code, f_ghz):
    """The ring's slope over the judged span at both temperature ends of the corner, at one band."""
    result = {}
    for temp, end in zip(fit.ENDS, ("cold", "hot")):
        levels, frequencies = slope_run(folder, vdd, code, temp, 1e-9 / f_ghz)
        try:
            slopes = fit.tuning_slopes(levels, [f * 1e9 for f in frequencies])
        except fit.FitError as error:
            raise SystemExit(f"vco bench: slope run at {temp:g} C: {error}")
        result |= {f"slope_spread_{end}": max(slopes) / min(slopes), f"slope_min_{end}_ghz_per_v": min(slopes) / 1e9,
                   f"slope_max_{end}_ghz_per_v": max(slopes) / 1e9}
        with open(folder / f"vco_slope_{end}.csv", "w") as handle:
            handle.write("vc_v,freq_ghz\n")
            handle.writelines(f"{vc:.6f},{f:.6f}\n" for vc, f in zip(levels, frequencies))
    result["slope_spread"] = max(result["slope_spread_cold"], result["slope_spread_hot"])
    return result


def plot(path, frequency, band_frequency, vdd):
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
    for code in band_frequency:
        voltages = sorted(band_frequency[code])
        axes.plot(voltages, [band_frequency[code][vc] for vc in voltages], marker="o", markersize=2.5,
                  linewidth=0.8, color="tab:red")
    axes.axhspan(3.0, 4.5, color="0.9", zorder=0)
    axes.set_xlabel("vc (V)")
    axes.set_ylabel("f (GHz)")
    axes.set_title(f"vco bands, every 8th code and the 4 GHz band, {os.environ.get('SIGNOFF_CORNER', '')}",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def plot_slope(path, folder, vdd):
    """The band nearest 4 GHz over the judged span at both temperature ends, and its local slope."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.4), sharex=True, dpi=90)
    for end, color in (("cold", "tab:blue"), ("hot", "tab:red")):
        rows = [line.split(",") for line in (folder / f"vco_slope_{end}.csv").read_text().splitlines()[1:]]
        voltages, frequencies = [float(row[0]) for row in rows], [float(row[1]) for row in rows]
        slopes = fit.tuning_slopes(voltages, [f * 1e9 for f in frequencies])
        label = "-40 C" if end == "cold" else "125 C"
        top.plot(voltages, frequencies, marker="o", markersize=3, linewidth=0.8, color=color, label=label)
        middles = [(low + high) / 2 for low, high in zip(voltages, voltages[1:])]
        bottom.step(middles, [slope / 1e9 for slope in slopes], where="mid", color=color, linewidth=0.8)
        bottom.plot(middles, [slope / 1e9 for slope in slopes], "o", markersize=3, color=color)
    for axes in (top, bottom):
        for edge in fit.WINDOW:
            axes.axvline(edge * vdd, color="0.6", linewidth=0.6, linestyle="--")
    top.set_ylabel("f (GHz)")
    top.legend(fontsize=7)
    top.set_title(f"band nearest 4 GHz over the judged span, {os.environ.get('SIGNOFF_CORNER', '')}", fontsize=9)
    bottom.set_ylabel("local slope (GHz/V)")
    bottom.set_xlabel("vc (V)")
    bottom.set_ylim(bottom=0)
    figure.tight_layout()
    figure.savefig(path)


def figures(frequency, supply, band_frequency, band_supply, vdd):
    """The rows' figures and the project's own, from the sweep's table and the band run."""
    lo, mid, hi = (round(level * vdd, 6) for level in LEVELS)
    vcomeas.require_complete(frequency, CODES, (lo, hi))
    fmin, fmax = vcomeas.coverage(frequency, lo, hi)
    overlap, overlap_code = vcomeas.overlap_min(frequency, lo, hi)
    step, step_code = max(vcomeas.step_max(frequency, vc) for vc in (lo, hi))

    codes = sorted(band_frequency)
    missing = [(code, vc) for code in codes for vc in (lo, mid, hi) if vc not in band_frequency[code]]
    if missing:
        raise SystemExit(f"vco bench: band run lacks {missing}")
    try:
        band = vcomeas.nearest(band_frequency, codes, mid, TARGET_GHZ)
    except ValueError as error:
        raise SystemExit(f"vco bench: {error}")
    _, slope, ratio = vcomeas.kvco({band: band_frequency[band]}, lo, mid, hi, TARGET_GHZ)
    lower, upper = vcomeas.kvco_spread(band_frequency, band, lo, mid, hi)
    # The band run repeats the sweep's two ends from a fresh start, which checks the sweep's settling
    agreement = max(100 * abs(band_frequency[code][vc] / frequency[code][vc] - 1) for code in codes for vc in (lo, hi))
    return {"fmin_ghz": fmin, "fmax_ghz": fmax, "overlap_min_pct": overlap, "overlap_min_code": overlap_code,
            "step_max_pct": step, "step_max_code": step_code, "kvco_ghz_per_v": slope, "kvco_ratio": ratio,
            "kvco_lower_half": lower, "kvco_upper_half": upper, "band_4g": band,
            "f_band_4g_ghz": band_frequency[band][mid], "power_mw": band_supply[band][mid] * vdd,
            "sweep_agreement_pct": agreement}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run outside signoff at this corner of the locked table")
    parser.add_argument("--out", help="run folder outside signoff")
    parser.add_argument("--vdd", type=float, help="supply other than the corner's, outside signoff")
    parser.add_argument("--temp", type=float, help="temperature other than the corner's, outside signoff")
    parser.add_argument("--plot", help="write the tuning curves to this PNG")
    args = parser.parse_args()

    began = time.time()
    folder, vdd = environment(args)
    frequency, supply, band_frequency, band_supply, (clock_rows, clock) = run(folder, vdd)
    vcomeas.write_table(folder / "vco_tuning.csv", frequency, supply)
    vcomeas.write_table(folder / "vco_band.csv", band_frequency, band_supply)
    table, currents = vcomeas.read_table(folder / "vco_tuning.csv")
    band_table, band_currents = vcomeas.read_table(folder / "vco_band.csv")
    result = figures(table, currents, band_table, band_currents, vdd)
    result.update(clock)
    with open(folder / "vco_clock.csv", "w") as handle:
        handle.write("code,vc_v,duty_pct,pulse_min_ps\n")
        handle.writelines(f"{code},{vc:.6f},{duty:.4f},{pulse * 1e12:.3f}\n" for code, vc, duty, pulse in clock_rows)
    if result["sweep_agreement_pct"] > 0.5:
        raise SystemExit(f"vco bench: the sweep and the band run differ by {result['sweep_agreement_pct']:.3f} %")

    result |= slope_figures(folder, vdd, result["band_4g"], result["f_band_4g_ghz"])
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    result.update(wall_s=time.time() - began, cpu_s=children.ru_utime + children.ru_stime)
    if not all(math.isfinite(value) for value in result.values()):
        raise SystemExit(f"vco bench: a figure is not finite: {result}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if args.plot:
        plot(args.plot, table, band_table, vdd)
        plot_slope(Path(args.plot).with_name(Path(args.plot).stem + "_slope.png"), folder, vdd)


if __name__ == "__main__":
    main()
