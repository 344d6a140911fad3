#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Detector-and-pump bench: static phase error over 20 fixed delvtrand seeds, from transistors."""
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

CELLS = ("pfd", "cp_int", "cp_lp", "opamp", "lpf", "bias")
INSTANCES = (("xbias", "bias"), ("xpfd", "pfd"), ("xcpint", "cp_int"), ("xcplp", "cp_lp"),
             ("xamp", "opamp"), ("xlpf", "lpf"))
PERIOD = 4e-9
ENABLE = 1e-9
FIRST = 2e-9
EDGE = 20e-12
# Bracket offsets (fb's edge after ref's). The charge is piecewise linear with its knee at zero, where the longer
# pulse changes from dn to up, so the zero is interpolated within one side.
SPAN = 60e-12
# Two cycles at the first offset after enable, then one cycle at each offset. The first cycle after enable is
# 0.02 fC off the settled value at tt, and a new offset settles within its first cycle (0.0003 fC).
WARMUP, HOLD = 2, 1
STEP = 1e-12
# Largest steps. At 10 and 20 ps the run stalled at ref at the end of a reset pulse, with trap and with gear.
MAX_STEPS = (5e-12, 2.5e-12)
# The charge wanders by up to 0.015 fC against the offset near zero, so the check asks 0.025 fC (5 ps at 5 uA).
TOLERANCE_FC = 0.025
CHECKS = 4
# The integration pump's slope of charge against offset is its current; outside this range the pump is off or
# the bench is miswired.
CURRENT_RANGE_UA = (1.0, 15.0)


# arithmetic

def values(log, names):
    """Named figures printed by ngspice (`name = number`); a missing or unparsed one fails.

    meas echoes a value with 7 digits and print with 10, so the last line of a name is taken."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
        if not matches:
            raise ValueError(f"no value of {name} in the log")
        try:
            found[name] = float(matches[-1])
        except ValueError:
            raise ValueError(f"{name} = {matches[-1]} is not a number") from None
        if not math.isfinite(found[name]):
            raise ValueError(f"{name} is {matches[-1]}")
    return found


def zero_crossing(points):
    """Offset (s) of zero net charge from (offset, charge) points, by linear interpolation.

    The charge must rise from the lowest offset to the highest: a longer up pulse puts more charge on vc.
    Near zero it wanders by about 0.01 fC, so it may cross more than once, and the tightest rising bracket
    is used. Without a bracket the zero is extrapolated from the two points nearest zero."""
    points = sorted(points)
    if len(points) < 2 or len({offset for offset, _ in points}) < len(points):
        raise ValueError("need two or more distinct offsets")
    if not all(math.isfinite(offset) and math.isfinite(charge) for offset, charge in points):
        raise ValueError("offset or charge is not finite")
    if points[-1][1] <= points[0][1]:
        raise ValueError("net charge does not rise with the offset (swapped sign or a dead pump)")
    brackets = [(t2 - t1, t1, q1, t2, q2) for (t1, q1), (t2, q2) in zip(points, points[1:]) if q1 <= 0 <= q2 and q2 > q1]
    if brackets:
        _, t1, q1, t2, q2 = min(brackets)
    else:
        (t1, q1), (t2, q2) = sorted(sorted(points, key=lambda point: abs(point[1]))[:2])
        if q2 <= q1:
            raise ValueError("the two points nearest zero do not rise with the offset")
    return t1 - q1 * (t2 - t1) / (q2 - q1)


def net_charge(reading_fc, vlp_step, c2):
    """Charge (C) from the pump and the leakage on vc: the source's reading less C2's share, since C2 sits
    between the held vc and vlp."""
    return reading_fc * 1e-15 - c2 * vlp_step


def worst(offsets):
    """Largest |offset| and its index."""
    offsets = list(offsets)
    if not offsets:
        raise ValueError("no samples")
    if not all(math.isfinite(offset) for offset in offsets):
        raise ValueError("a sample has no finite offset")
    index = max(range(len(offsets)), key=lambda k: abs(offsets[k]))
    return abs(offsets[index]), index


# deck

def clocks(vdd, offsets):
    """PWL text for ref and fb, one reference cycle per offset; fb's edge is offset later than ref's."""
    def wave(edges):
        points = [(0.0, 0.0)]
        for edge in edges:
            points += [(edge, 0.0), (edge + EDGE, vdd), (edge + PERIOD / 2, vdd), (edge + PERIOD / 2 + EDGE, 0.0)]
        return " ".join(f"{time_s:.6e} {level:g}" for time_s, level in points)
    ref = [FIRST + k * PERIOD for k in range(len(offsets))]
    fb = [edge + offset for edge, offset in zip(ref, offsets)]
    return wave(ref), wave(fb)


def window(cycle):
    """Measured cycle: from 1 ns before its reference edge to 3 ns after, clear of every clock edge."""
    start = FIRST + cycle * PERIOD - 1e-9
    return start, start + PERIOD


def deck(header_path, cells_path, names, vdd, offsets, measured, max_step=MAX_STEPS[0]):
    ref, fb = clocks(vdd, offsets)
    stop = window(len(offsets) - 1)[1] + 0.1e-9
    control = ["set num_threads=1", f"tran {STEP:g} {stop:.6e} 0 {max_step:g}"]
    for cycle in measured:
        start, end = window(cycle)
        control += [f"meas tran qa{cycle} find v(charge) at={start:.6e}",
                    f"meas tran qb{cycle} find v(charge) at={end:.6e}",
                    f"meas tran lpa{cycle} find v(vlp) at={start:.6e}",
                    f"meas tran lpb{cycle} find v(vlp) at={end:.6e}",
                    f"print qa{cycle} qb{cycle} lpa{cycle} lpb{cycle}"]
    return f"""* detector and pumps with mismatch
.include {header_path}
.include {cells_path}
* With Sparse the operating point failed at 6 of 60 seeds at ff_cold, singular at the internal nodes of
* the pumps' tanks and dummies. KLU solved all of them.
.options method=trap rshunt=1e12 klu

Vdd vdd 0 {vdd}

* ref and fb through real source impedances
Vref_clk ref_s 0 pwl({ref})
Rref_clk ref_s ref 1k
Vfb_clk fb_s 0 pwl({fb})
Rfb_clk fb_s fb 1k

* controls through 1 kOhm; en starts low so the detector's dynamic nodes have an operating point
Ven en_s 0 pwl(0 0 {ENABLE:.3e} 0 {ENABLE + EDGE:.3e} {vdd})
Ren en_s en 1k
Vpreset preset_s 0 0
Rpreset preset_s preset 1k
Vpresetb presetb_s 0 {vdd}
Rpresetb presetb_s presetb 1k
Vbias_en bias_en_s 0 {vdd}
Rbias_en bias_en_s bias_en 1k

xbias bias_en iint ilp iamp ivco vref vdd 0 {names['xbias']}
Nivco ivco ivco 0 0 nmos_lvt l=20n nfin=4
xpfd ref fb en up upb dn dnb vdd 0 {names['xpfd']}
xcpint up upb dn dnb en vc iint vdd 0 {names['xcpint']}
xcplp up upb dn dnb en vg ilp vdd 0 {names['xcplp']}
xamp vref vg vlp iamp vdd 0 {names['xamp']}
xlpf vg vlp vc preset presetb vdd 0 {names['xlpf']}

* vc held at mid-supply; its source reads the integration pump, the leakage on vc and C2's current
Vvc vc 0 {vdd / 2}
Cvco vc 0 40f

* The source's current is integrated in the circuit, 1 V for 1 fC. A meas integ of the saved points misses up to
* 0.1 fC a cycle, because the solver takes first-order steps after every clock breakpoint.
Fcharge 0 charge Vvc 1
Ccharge charge 0 1f
.ic v(charge)=0

Cw_ref ref 0 {{5f*wscale}}
Cw_fb fb 0 {{5f*wscale}}
Cw_up up 0 {{1f*wscale}}
Cw_upb upb 0 {{1f*wscale}}
Cw_dn dn 0 {{1f*wscale}}
Cw_dnb dnb 0 {{1f*wscale}}
Cw_vg vg 0 {{1f*wscale}}
Cw_vlp vlp 0 {{1f*wscale}}
Cw_vref vref 0 {{1f*wscale}}
Cw_iint iint 0 {{1f*wscale}}
Cw_ilp ilp 0 {{1f*wscale}}
Cw_iamp iamp 0 {{1f*wscale}}
Cw_ivco ivco 0 {{1f*wscale}}

.control
{chr(10).join(control)}
.endc
.end
"""


def capacitance(cells, cell, name, cscale):
    """Value of a capacitor written {VALUE*cscale} in a cell, at this corner."""
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    for line in cells[cell][1]:
        words = line.split()
        if words[0].lower() == name.lower():
            match = re.fullmatch(r"\{([0-9.]+)([fpn])\*cscale\}", words[3])
            if not match:
                raise ValueError(f"{cell}.{name} is not written as {{VALUE*cscale}}: {line}")
            return float(match[1]) * units[match[2]] * cscale
    raise ValueError(f"{cell} has no {name}")


class Sample:
    """One seed: its own cell copies and the runs that find its zero-charge offset."""

    def __init__(self, folder, header_path, cells, seed, vdd, c2):
        self.folder, self.header, self.vdd, self.c2, self.seed = folder, header_path, vdd, c2, seed
        text, self.names, self.drawn = mismatch.draw(cells, INSTANCES, seed)
        self.cells = folder / f"cells_{seed}.sp"
        self.cells.write_text(text)
        self.runs = 0
        self.points = 0
        self.stalls = 0

    def charges(self, offsets, tag):
        """Net charge (C) on vc in one settled cycle at each offset."""
        sequence = [offsets[0]] * WARMUP + [offset for offset in offsets for _ in range(HOLD)]
        measured = [WARMUP + HOLD * (k + 1) - 1 for k in range(len(offsets))]
        for max_step in MAX_STEPS:
            try:
                log = ngspice(self.folder, deck(self.header, self.cells, self.names, self.vdd, sequence, measured, max_step),
                              f"seed{self.seed}_{tag}", minutes=10)
                break
            except SystemExit as failure:
                if "Timestep too small" not in str(failure) or max_step == MAX_STEPS[-1]:
                    raise
                self.stalls += 1
        self.runs += 1
        rows = re.search(r"(?m)^\s*No\. of Data Rows\s*:\s*(\d+)", log)
        self.points += int(rows[1]) if rows else 0
        names = [f"{kind}{cycle}" for cycle in measured for kind in ("qa", "qb", "lpa", "lpb")]
        found = values(log, names)
        return [net_charge(found[f"qb{cycle}"] - found[f"qa{cycle}"], found[f"lpb{cycle}"] - found[f"lpa{cycle}"], self.c2)
                for cycle in measured]

    def offset(self):
        """Zero-charge offset (s), its residual charge (C) and the pump current (A) from the bracket's slope."""
        points = list(zip((-SPAN, 0.0, SPAN), self.charges((-SPAN, 0.0, SPAN), "bracket")))
        current = (points[2][1] - points[0][1]) / (2 * SPAN)
        if not CURRENT_RANGE_UA[0] <= current * 1e6 <= CURRENT_RANGE_UA[1]:
            raise ValueError(f"seed {self.seed}: charge slope {current * 1e6:.3g} uA is outside {CURRENT_RANGE_UA} uA")
        for check in range(CHECKS):
            guess = zero_crossing(points)
            residual = self.charges((guess,), f"check{check}")[0]
            if abs(residual) <= TOLERANCE_FC * 1e-15:
                return guess, residual, current
            points.append((guess, residual))
        raise ValueError(f"seed {self.seed}: no offset within {TOLERANCE_FC} fC after {CHECKS} checks "
                         f"(last {guess * 1e12:.2f} ps, {residual * 1e15:.4f} fC)")


def environment(args):
    """Signoff's variables, or a header and netlist of our own for a run outside signoff."""
    if args.corner:
        local_signoff(args.corner, args.out or f"build/pfdcp/{args.corner}", CELLS)
    return signoff_folder("pfdcp bench", ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                           "SIGNOFF_CSCALE"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run outside signoff at this corner of the locked table")
    parser.add_argument("--out")
    parser.add_argument("--seeds", type=int, default=len(mismatch.SEEDS), help="first N seeds, while designing")
    args = parser.parse_args()
    folder = environment(args)
    started, cpu = time.time(), time.process_time()
    vdd, cscale = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_CSCALE"])
    header_path = os.environ["SIGNOFF_HEADER"]
    try:
        gain = mismatch.check(folder, header_path, ngspice)
        cells = mismatch.read_cells(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        missing = [cell for cell in CELLS if cell not in cells]
        if missing:
            raise ValueError(f"cells missing from the netlist: {', '.join(missing)}")
        c2 = capacitance(cells, "lpf", "C2", cscale)
        offsets, currents, runs, points, stalls = [], [], 0, 0, 0
        for seed in mismatch.SEEDS[:args.seeds]:
            sample = Sample(folder, header_path, cells, seed, vdd, c2)
            offset, residual, current = sample.offset()
            offsets.append(offset)
            currents.append(current)
            runs, points, stalls = runs + sample.runs, points + sample.points, stalls + sample.stalls
            print(f"seed {seed}: {offset * 1e12:+.2f} ps, {residual * 1e15:+.4f} fC left, "
                  f"slope {current * 1e6:.3f} uA, {sample.runs} runs", file=sys.stderr)
        spe, index = worst(offsets)
    except ValueError as error:
        raise SystemExit(f"pfdcp bench: {error}")
    children = os.times()
    figures = {"spe_ps": spe * 1e12, "worst_seed": mismatch.SEEDS[index], "samples": len(offsets),
               "offset_mean_ps": sum(offsets) / len(offsets) * 1e12,
               "pump_ua_min": min(currents) * 1e6, "pump_ua_max": max(currents) * 1e6,
               "delvtrand_30mv_gain": gain, "runs": runs, "stalled_runs": stalls, "points": points,
               "cpu_min": (children.children_user + children.children_system + time.process_time() - cpu) / 60,
               "wall_min": (time.time() - started) / 60}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
