#!/usr/bin/env python3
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
EDGE = 0.2e-9          # the one sampling edge
SAMPLE_AT = 1.0e-9     # flags read 0.8 ns after it; the block testbench gives 60 to 95 ps from edge to flag
MAX_STEP = 2.5e-12     # as the block testbench: larger steps stalled a few ps after a clock edge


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

def deck(header_path, cells_path, names, vdd, probes):
    """Each sample twice, one copy probing the upper threshold and one the lower, one sampling edge."""
    lines = [f"* window comparators with mismatch", f".include {header_path}", f".include {cells_path}",
             ".options method=trap", "", f"Vdd vdd 0 {vdd}",
             f"Vck cks 0 pulse(0 {vdd} {EDGE:.3e} 20p 20p 1.98n 4n)"]
    control, ic = [], []
    for seed, copy in names.items():
        for side in ("h", "l"):
            tag = f"{side}{seed}"
            lines += [f"Rck{tag} cks ck{tag} 1k", f"Cck{tag} ck{tag} 0 1f",
                      f"Vvc{tag} vcs{tag} 0 {probes[tag]:.6f}", f"Rvc{tag} vcs{tag} vc{tag} 1k", f"Cvc{tag} vc{tag} 0 2p",
                      f"X{tag} ck{tag} vc{tag} hi{tag} lo{tag} vdd 0 {copy}",
                      f"Chi{tag} hi{tag} 0 1.5f", f"Clo{tag} lo{tag} 0 1.5f"]
            # set-reset latches start with both flags low, off their metastable point
            ic.append(f".ic v(x{tag}.hq)={vdd} v(x{tag}.hqb)=0 v(x{tag}.lq)=0 v(x{tag}.lqb)={vdd}")
        control += [f"meas tran hi_{seed} find v(hih{seed}) at={SAMPLE_AT:.3e}",
                    f"meas tran lo_{seed} find v(lol{seed}) at={SAMPLE_AT:.3e}",
                    f"print hi_{seed} lo_{seed}"]
    return "\n".join(lines + ic + [".control", "set num_threads=1", f"tran 1p {SAMPLE_AT + 0.05e-9:.3e} 0 {MAX_STEP:g}",
                                   *control, ".endc", ".end", ""])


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
        bounds = {f"{side}{seed}": limits[side] for seed in seeds for side in "hl"}
        for round_ in range(ROUNDS):
            probes = {tag: sum(bound) / 2 for tag, bound in bounds.items()}
            log = ngspice(folder, deck(header_path, cells_path, names, vdd, probes), f"round{round_}", minutes=15)
            found = levels(log, [f"{flag}_{seed}" for seed in seeds for flag in ("hi", "lo")])
            for seed in seeds:
                # hi set: vc above the upper threshold; lo set: vc below the lower one
                bounds[f"h{seed}"] = narrow(bounds[f"h{seed}"], probes[f"h{seed}"], decide(found[f"hi_{seed}"], vdd))
                bounds[f"l{seed}"] = narrow(bounds[f"l{seed}"], probes[f"l{seed}"], not decide(found[f"lo_{seed}"], vdd))
        uppers = [settled(bounds[f"h{seed}"], limits["h"]) for seed in seeds]
        lowers = [settled(bounds[f"l{seed}"], limits["l"]) for seed in seeds]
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
