#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Window comparators over 20 fixed delvtrand seeds, and the window's margin over the ring's band step."""
import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import mismatch  # noqa: E402
import ring  # noqa: E402
from blockrun import local_signoff, ngspice, signoff_folder  # noqa: E402

UPPER, LOWER = 0.67, 0.33
# Architecture, tracking window: the window must hold the largest band step at 0.6 of the ring's gain.
# Both are measured on the ring in this bench at the corner, the step taken at 4 GHz.
GAIN_FACTOR = 0.6
TARGET_HZ = 4.0e9
# The largest relative step is at the smallest code of one carry type (2^k - 1 to 2^k), because the
# step is nearly the same for every code of a type and the period rises with the code. The oscillator
# bench found it at code 7 or 15 at every corner.
CARRY_CODES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64)
BAND_RUNS = 3

SPAN_V = 0.048         # search range about each nominal threshold, 4 sigma of the input pair's offset
ROUNDS = 7             # bisections: 96 mV / 2^7 = 0.75 mV
MAX_STEP = 2.5e-12     # as the block testbench: larger steps stalled a few ps after a clock edge

# Round timing, from each sampling edge. The clock is high for 0.25 ns, where the block testbench
# gives 60 to 95 ps from edge to flag, and the set-reset latch holds the flag until it is read.
# Rounds are 1.5 ns apart to keep the transient short. Each edge then finds the latches' tail nodes
# and the ladder taps where the last cycle left them, much as the 250 MHz reference does (tails 66
# and 102 mV off their DC values at tt and ff_cold, against 54 and 92 mV at 250 MHz), so a threshold
# can sit one resolution step away from one read after a fresh operating point.
EDGE = 0.2e-9
PERIOD = 1.5e-9
HIGH = 0.25e-9
READ = 1.0e-9

# After the read each vc is pulled onto its new probe through 10 Ohm for 200 ps, because the
# 1 kOhm and 2 pF source alone would take 8 ns to settle to 0.1 mV.
LOAD_AT = 1.05e-9
LOAD_WIDTH = 0.2e-9
LOAD_OHMS = 10


# arithmetic

def decide(level, vdd):
    """A flag's logic value; a level between 30 and 70 % of vdd is undecided and fails."""
    if not math.isfinite(level):
        raise ValueError(f"flag level {level}")
    if level > 0.7 * vdd:
        return True
    if level < 0.3 * vdd:
        return False
    raise ValueError(f"flag at {level:.3f} V is neither high nor low")


def narrow(bounds, probe, above):
    """New (low, high) bounds of a threshold after a probe at which vc was found above it or not."""
    low, high = bounds
    if not low < probe < high:
        raise ValueError(f"probe {probe} outside its bounds {bounds}")
    return (low, probe) if above else (probe, high)


def settled(bounds, limits):
    """Midpoint of the final bounds; a threshold that stays at an end of its range is outside the search."""
    low, high = bounds
    if math.isclose(low, limits[0]) or math.isclose(high, limits[1]):
        raise ValueError(f"threshold outside the search range {limits}")
    return (low + high) / 2


def worst_offset(values, nominal):
    """Largest |value - nominal| and its index."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError("no samples, or one is not finite")
    index = max(range(len(values)), key=lambda k: abs(values[k] - nominal))
    return abs(values[index] - nominal), index


def margin(uppers, lowers, step):
    """Narrowest window over the samples less the band step (V)."""
    if len(uppers) != len(lowers) or not uppers:
        raise ValueError("need one upper and one lower threshold a sample")
    widths = [upper - lower for upper, lower in zip(uppers, lowers)]
    if not all(math.isfinite(width) for width in widths):
        raise ValueError("a window width is not finite")
    return min(widths) - step


def levels(log, names):
    """Flag levels printed by ngspice; missing or garbled ones fail."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
        if not matches:
            raise ValueError(f"no value of {name} in the log")
        try:
            found[name] = float(matches[-1])
        except ValueError:
            raise ValueError(f"{name} = {matches[-1]} is not a number") from None
    return found


def largest_step(table, voltages):
    """Largest relative step between measured codes c and c + 1 over the given vc values: (percent, code, vc).

    The step is in percent of the slower band, as the oscillator bench gives it.
    """
    steps = []
    for code in sorted(table):
        if code + 1 not in table:
            continue
        for vc in voltages:
            slow, fast = table[code + 1].get(vc), table[code].get(vc)
            if slow is None or fast is None:
                raise ValueError(f"band {code} or {code + 1} not measured at {vc} V")
            if not (math.isfinite(slow) and math.isfinite(fast)) or slow <= 0 or fast <= 0:
                raise ValueError(f"band {code} or {code + 1} at {vc} V is not a frequency")
            steps.append((100 * abs(fast / slow - 1), code, vc))
    if not steps:
        raise ValueError("no pair of adjacent codes measured")
    return max(steps)


def step_volts(step_pct, gain_hz_per_v, factor=GAIN_FACTOR, at_hz=TARGET_HZ):
    """vc change that takes up a band step of step_pct at at_hz, with the ring's gain derated by factor."""
    for value, name in ((step_pct, "band step"), (gain_hz_per_v, "gain")):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} {value} must be a positive number")
    return step_pct / 100 * at_hz / (factor * gain_hz_per_v)


def band_guess(table, vc_lo, vc_hi, target_ghz):
    """Code expected nearest the target, from the mean of the window's ends, by interpolating the period in code."""
    codes = sorted(table)
    if len(codes) < 2:
        raise ValueError("need two measured codes to place the band")
    periods = []
    for code in codes:
        frequencies = [table[code].get(vc) for vc in (vc_lo, vc_hi)]
        if any(value is None or not math.isfinite(value) or value <= 0 for value in frequencies):
            raise ValueError(f"band {code} has no frequency at the window's ends")
        periods.append(2 / sum(frequencies))
    target = 1 / target_ghz
    if not periods[0] <= target <= periods[-1]:
        raise ValueError(f"{target_ghz} GHz lies outside the measured codes")
    for (code_a, period_a), (code_b, period_b) in zip(zip(codes, periods), zip(codes[1:], periods[1:])):
        if period_a <= target <= period_b:
            if period_b == period_a:
                return code_a
            return round(code_a + (code_b - code_a) * (target - period_a) / (period_b - period_a))
    raise ValueError("the measured periods do not rise with the code")


def ring_figures(folder, vdd):
    """Gain at the band nearest 4 GHz over the window, and the largest band step, from the ring on transistors."""
    import vco
    import vcomeas
    lo, mid, hi = (round(level * vdd, 6) for level in vco.LEVELS)

    # both ends of the bank, then the carries at both ends of the window
    probe = vco.schedule([(0, vco.HIGH), (0, vco.LOW), (vco.CODES - 1, vco.LOW), (vco.CODES - 1, vco.HIGH)],
                         lambda code, level: vco.GUESS[code])
    ends, _ = vco.simulate(folder, "ring_probe", vdd, probe, min(vco.GUESS.values()))
    periods = {level: tuple(1e-9 / ends[code][round(vco.LEVELS[level] * vdd, 6)] for code in (0, vco.CODES - 1))
               for level in (vco.LOW, vco.HIGH)}
    periods[vco.MID] = periods[vco.LOW]

    def estimate(code, level):
        fast, slow = periods[level]
        return fast + (slow - fast) * code / (vco.CODES - 1)

    order = [(code, vco.LOW) for code in CARRY_CODES] + [(code, vco.HIGH) for code in reversed(CARRY_CODES)]
    carries, _ = vco.simulate(folder, "ring_carries", vdd, vco.schedule(order, estimate),
                              min(periods[vco.HIGH][0], periods[vco.LOW][0]))
    table = {code: dict(values) for code, values in carries.items()}
    table[vco.CODES - 1] = {vc: ends[vco.CODES - 1][vc] for vc in (lo, hi)}

    # the band nearest 4 GHz and two neighbours each side, again if it lands on an end of the five
    guess = band_guess(table, lo, hi, vco.TARGET_GHZ)
    for run in range(BAND_RUNS):
        segments = vco.schedule(vco.band_order(guess), estimate)
        band_table, _ = vco.simulate(folder, f"ring_band{run}", vdd, segments, estimate(max(0, guess - 2), vco.HIGH))
        codes = sorted(band_table)
        at_mid = [band_table[code][mid] for code in codes]
        if min(at_mid) > vco.TARGET_GHZ:
            guess = min(codes[-1] + 2, vco.CODES - 1)
            continue
        if max(at_mid) < vco.TARGET_GHZ:
            guess = max(codes[0] - 2, 0)
            continue
        band = vcomeas.nearest(band_table, codes, mid, vco.TARGET_GHZ)
        if band not in (codes[0], codes[-1]) or band in (0, vco.CODES - 1):
            break
        guess = band
    else:
        raise ValueError(f"the band nearest {vco.TARGET_GHZ} GHz moved on through {BAND_RUNS} runs")
    _, gain, _ = vcomeas.kvco({band: band_table[band]}, lo, mid, hi, vco.TARGET_GHZ)
    # each step from two codes of the same run, so that no run's own settling error enters it
    step, step_code, step_vc = max(largest_step(carries, (lo, hi)), largest_step(band_table, (lo, hi)))
    return {"band_4g": band, "f_band_4g_ghz": band_table[band][mid], "gain_ghz_per_v": gain,
            "step_max_pct": step, "step_max_code": step_code, "step_max_vc": step_vc}


# deck

def latch_states(vdd, tags):
    """.ic lines that start every copy's set-reset latches with both flags low, 2 % inside the rails."""
    nodes = ring.LEGAL["xvcwin"].items()
    return "".join(" ".join([".ic"] + [f"v(x{tag}.{node})={share * vdd:.4f}" for node, share in nodes]) + "\n"
                   for tag in tags)


def read_times(rounds=ROUNDS):
    """Times at which the deck reads the flags, one a round."""
    return [EDGE + round_ * PERIOD + READ for round_ in range(rounds)]


def deck(header_path, cells_path, names, vdd, limits):
    """Each sample twice, one copy bisecting the upper threshold and one the lower, in one transient.

    The transient stops at each read, the control block narrows every copy's bounds from its flag
    and alters its vc source to the new midpoint, and the run resumes, so the operating point is
    solved once. The printed read times, probes and levels let the bisection be replayed.
    """
    tags = [f"{side}{seed}" for seed in names for side in "hl"]
    lines = ["* window comparators with mismatch", f".include {header_path}", f".include {cells_path}",
             ".options method=trap rshunt=1e12", "", f"Vdd vdd 0 {vdd}",
             f"Vck cks 0 pulse(0 {vdd} {EDGE:.3e} 20p 20p {HIGH - 20e-12:.3e} {PERIOD:.3e})",
             f"Vload load 0 pulse(0 1 {EDGE + LOAD_AT:.3e} 20p 20p {LOAD_WIDTH:.3e} {PERIOD:.3e})"]
    control = ["set num_threads=1"]
    for seed, copy in names.items():
        for side in "hl":
            tag = f"{side}{seed}"
            low, high = limits[side]
            lines += [f"Rck{tag} cks ck{tag} 1k", f"Cck{tag} ck{tag} 0 1f",
                      f"Vvc{tag} vcs{tag} 0 {(low + high) / 2:.6f}", f"Rvc{tag} vcs{tag} vc{tag} 1k",
                      f"Cvc{tag} vc{tag} 0 2p",
                      f"Bvc{tag} vcs{tag} vc{tag} i=v(load)*(v(vcs{tag})-v(vc{tag}))/{LOAD_OHMS}",
                      f"X{tag} ck{tag} vc{tag} hi{tag} lo{tag} vdd 0 {copy}",
                      f"Chi{tag} hi{tag} 0 1.5f", f"Clo{tag} lo{tag} 0 1.5f"]
            control += [f"let low_{tag} = {low:.6f}", f"let high_{tag} = {high:.6f}",
                        f"let probe_{tag} = {(low + high) / 2:.6f}"]

    # At the first stop ngspice can print an earlier convergence note ("Too many iterations without
    # convergence") and the run goes on. A run that did fail prints "Timestep too small", and its
    # later reads keep its last time point, which bisect() refuses.
    times = read_times()
    for round_, read in enumerate(times):
        if round_ < ROUNDS - 1:
            control.append(f"stop when time > {read:.4e}")
        control.append(f"tran 1p {times[-1]:.4e} 0 {MAX_STEP:g}" if round_ == 0 else "resume")
        control += ["delete all", f"let at{round_} = time[length(time)-1]"]
        printed = [f"at{round_}"]
        for tag in tags:
            flag = "hi" if tag[0] == "h" else "lo"
            control += [f"let probe{round_}_{tag} = probe_{tag}",
                        f"let level{round_}_{tag} = v({flag}{tag})[length(time)-1]"]
            printed += [f"probe{round_}_{tag}", f"level{round_}_{tag}"]
        control.append("print " + " ".join(printed))
        if round_ == ROUNDS - 1:
            break
        for tag in tags:
            # hi set: vc above the upper threshold; lo set: vc below the lower one
            above, below = (f"high_{tag}", f"low_{tag}") if tag[0] == "h" else (f"low_{tag}", f"high_{tag}")
            control += [f"if level{round_}_{tag} > {vdd / 2:.6f}", f"let {above} = probe_{tag}", "else",
                        f"let {below} = probe_{tag}", "end",
                        f"let probe_{tag} = (low_{tag} + high_{tag})/2", f"alter @vvc{tag}[dc] = $&probe_{tag}"]
    return "\n".join(lines + [latch_states(vdd, tags), ".control", *control, ".endc", ".end", ""])


def bisect(log, tags, limits, vdd, times=None):
    """Each copy's threshold, replayed from the probes and flag levels that the deck printed.

    A round read away from its time (a run that stopped early), a probe that differs from the
    replay's own, or a flag that is neither high nor low fails.
    """
    times = read_times() if times is None else times
    bounds = {tag: limits[tag[0]] for tag in tags}
    for round_, read in enumerate(times):
        found = levels(log, [f"at{round_}"] + [f"{kind}{round_}_{tag}" for tag in tags for kind in ("probe", "level")])
        if not read - 1e-15 <= found[f"at{round_}"] <= read + 2 * MAX_STEP:
            raise ValueError(f"round {round_} read at {found[f'at{round_}']:.4e} s, not at {read:.4e} s")
        for tag in tags:
            probe = sum(bounds[tag]) / 2
            if not math.isclose(found[f"probe{round_}_{tag}"], probe, abs_tol=1e-6):
                raise ValueError(f"round {round_} probed {tag} at {found[f'probe{round_}_{tag}']} "
                                 f"where the bisection gives {probe:.6f}")
            flag = decide(found[f"level{round_}_{tag}"], vdd)
            # hi set: vc above the upper threshold; lo set: vc below the lower one
            bounds[tag] = narrow(bounds[tag], probe, flag if tag[0] == "h" else not flag)
    return {tag: settled(bounds[tag], limits[tag[0]]) for tag in tags}


def environment(args):
    if args.corner:
        local_signoff(args.corner, args.out or f"build/vcwin_mismatch/{args.corner}",
                      ("vcwin", "vco", "bias", "div2", "outbuf"), args.vdd, args.temp)
    return signoff_folder("vcwin mismatch bench")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run outside signoff at this corner of the locked table")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--out")
    parser.add_argument("--seeds", type=int, default=len(mismatch.SEEDS), help="first N seeds, while designing")
    args = parser.parse_args()
    folder = environment(args)
    started, cpu = time.time(), time.process_time()
    vdd, header_path = float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_HEADER"]
    seeds = mismatch.SEEDS[:args.seeds]
    try:
        ring = ring_figures(folder, vdd)
        step = step_volts(ring["step_max_pct"], ring["gain_ghz_per_v"] * 1e9)
        gain = mismatch.check(folder, header_path, ngspice)
        cells = mismatch.read_cells(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        text, names = [], {}
        for seed in seeds:
            copy, copies, _ = mismatch.draw(cells, [(f"s{seed}", "vcwin")], seed)
            text.append(copy)
            names[seed] = copies[f"s{seed}"]
        cells_path = folder / "cells_vcwin.sp"
        cells_path.write_text("".join(text))

        limits = {"h": (UPPER * vdd - SPAN_V, UPPER * vdd + SPAN_V), "l": (LOWER * vdd - SPAN_V, LOWER * vdd + SPAN_V)}
        # One deck a seed. At ss -40 C 0.665 V the operating point of all 20 seeds in one deck failed
        # through gmin and source stepping, and so did a deck of 5, while every seed solved on its own.
        # The small decks also cost less in all, since their operating points take well under a second.
        thresholds = {}
        for seed in seeds:
            log = ngspice(folder, deck(header_path, cells_path, {seed: names[seed]}, vdd, limits), f"rounds{seed}",
                          minutes=15)
            thresholds.update(bisect(log, [f"h{seed}", f"l{seed}"], limits, vdd))
        uppers = [thresholds[f"h{seed}"] for seed in seeds]
        lowers = [thresholds[f"l{seed}"] for seed in seeds]
        upper_offset, upper_index = worst_offset(uppers, UPPER * vdd)
        lower_offset, lower_index = worst_offset(lowers, LOWER * vdd)
        left = margin(uppers, lowers, step)
    except ValueError as error:
        raise SystemExit(f"vcwin mismatch bench: {error}")
    for seed, upper, lower in zip(seeds, uppers, lowers):
        print(f"seed {seed}: upper {upper * 1e3:.1f} mV, lower {lower * 1e3:.1f} mV", file=sys.stderr)
    children = os.times()
    figures = {"margin_mv": left * 1e3, "window_min_mv": (left + step) * 1e3, "band_step_mv": step * 1e3,
               "ring_gain_ghz_per_v": ring["gain_ghz_per_v"], "ring_band_4g": ring["band_4g"],
               "ring_f_band_4g_ghz": ring["f_band_4g_ghz"], "band_step_max_pct": ring["step_max_pct"],
               "band_step_max_code": ring["step_max_code"],
               "upper_offset_max_mv": upper_offset * 1e3, "upper_worst_seed": seeds[upper_index],
               "lower_offset_max_mv": lower_offset * 1e3, "lower_worst_seed": seeds[lower_index],
               "resolution_mv": 2 * SPAN_V / 2 ** ROUNDS * 1e3, "samples": len(seeds), "delvtrand_30mv_gain": gain,
               "cpu_min": (children.children_user + children.children_system + time.process_time() - cpu) / 60,
               "wall_min": (time.time() - started) / 60}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
