#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Reference chain bench: the ring's tail current over 20 delvtrand seeds, and the ring at |mean| + 3 sigma of it."""
import argparse
import math
import os
import re
import resource
import statistics
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import mismatch  # noqa: E402
import ring  # noqa: E402
import vco  # noqa: E402
import vcomeas  # noqa: E402
from blockrun import local_signoff, ngspice, signoff_folder  # noqa: E402
from pfdcp import values  # noqa: E402

CELLS = ("vco", "bias", "div2", "outbuf")
# The ends of the output range: code 0 at the window's upper edge is judged at the low current, code
# 127 at its lower edge at the high current. Each entry is (code, vc as a share of vdd, sign of the
# current change).
ENDS = {"fmax": (0, vco.LEVELS[vco.HIGH], -1), "fmin": (vco.CODES - 1, vco.LEVELS[vco.LOW], +1)}
SIGMAS = 3
REFERENCE = "vco_ref"
MIRROR = "Nmir"
SWITCH = "Nen"
TAIL = "tail"

# Ring runs, one code and one vc each, timed as the bank bench's: the bank's floating nodes settle
# with about 1.2 ns at ss_hot, so the window opens 8 ns after the start
START = 8.0e-9
PERIODS = 4
SLACK = 1.1
WAVE = vcomeas.WAVE_COLUMNS + ["tail"]

# Nmir's delvtrand is found on a grid over +-0.4 V in 20 mV steps, then on a grid of 1 mV steps
# inside the bracket, and the last step is interpolated
SHIFT_RANGE = (-0.4, 0.4)
GRIDS = (41, 21)
# the solved shift must give its target within this share of the nominal current
SOLVE_TOLERANCE_PCT = 0.2


# netlist

def device_name(line):
    return line.split()[0]


def node_words(line):
    """The words of a device line before its first parameter; the nodes, with the model or value last."""
    words = []
    for word in line.split()[1:]:
        if "=" in word or word.startswith("{"):
            break
        words.append(word.lower())
    return words


def reference_cell(cells):
    """The vco's reference part: its ring stages (X instances) and its enable switch removed, tail made a port.

    Fails unless the vco holds ring stages, exactly one Nen and one Nmir, and a tail node outside the stages.
    """
    if "vco" not in cells:
        raise ValueError("no vco subcircuit in the netlist")
    ports, body = cells["vco"]
    if TAIL in [port.lower() for port in ports.split()[2:]]:
        raise ValueError("tail is already a port of the vco")
    stages = [line for line in body if device_name(line)[0] in "Xx"]
    if not stages:
        raise ValueError("the vco holds no ring stage (X instance)")
    switches = [line for line in body if device_name(line).lower() == SWITCH.lower()]
    if len(switches) != 1:
        raise ValueError(f"the vco holds {len(switches)} devices named {SWITCH}, not one")
    kept = [line for line in body if line not in stages and line not in switches]
    find_device(kept, MIRROR)
    if not any(TAIL in node_words(line) for line in kept):
        raise ValueError("no device outside the ring stages touches the tail node")
    return f".subckt {REFERENCE} {' '.join(ports.split()[2:])} {TAIL}", kept


def find_device(body, name):
    """Index of the one line that places device `name`."""
    found = [index for index, line in enumerate(body) if device_name(line).lower() == name.lower()]
    if len(found) != 1:
        raise ValueError(f"{len(found)} devices named {name}, not one")
    return found[0]


def shift_path(instance, device):
    """The delvtrand of a device inside an instance, as alter names it (n.xref.nmir)."""
    return f"@{device[0]}.{instance}.{device}[delvtrand]".lower()


def subckt(name, cell):
    ports, body = cell
    return "\n".join([f".subckt {name} {' '.join(ports.split()[2:])}", *body, f".ends {name}"]) + "\n"


# DC decks

def instance(name, cell, copy, connect):
    """An instance line that connects ports by name; ports not in `connect` get nodes of their own."""
    ports = [port.lower() for port in cell[0].split()[2:]]
    return " ".join([name] + [connect.get(port, f"{port}_{name.lower()}") for port in ports] + [copy])


def pair(end, cells):
    """The bias block feeding one reference part, whose tail is held by its own source at the end's voltage.

    The pump and op-amp references go into 2-fin diodes, as in the ring deck.
    """
    for cell, needed in (("bias", ("en", "ivco", "iint", "ilp", "iamp", "vdd", "vss")),
                         (REFERENCE, ("vc", "ibias", "en", "vdd", "vss", TAIL))):
        ports = [port.lower() for port in cells[cell][0].split()[2:]]
        missing = [port for port in needed if port not in ports]
        if missing:
            raise ValueError(f"{cell} has no port {', '.join(missing)}")
    bias = {"en": "vdd", "ivco": f"ibias_{end}", "vdd": "vdd", "vss": "0",
            **{port: f"{port}_{end}" for port in ("iint", "ilp", "iamp")}}
    reference = {"vc": f"vc_{end}", "ibias": f"ibias_{end}", "en": "vdd", "vdd": "vdd", "vss": "0",
                 TAIL: f"tail_{end}"}
    lines = [instance(f"Xbias_{end}", cells["bias"], "bias_plain", bias),
             instance(f"Xref_{end}", cells[REFERENCE], f"{REFERENCE}_plain", reference),
             f"Vvc_{end} vc_{end} 0 {{vc_{end}}}", f"Vtail_{end} tail_{end} 0 {{tail_{end}}}"]
    lines += [f"N{port}_{end} {port}_{end} {port}_{end} 0 0 nmos_lvt l=40n nfin=2" for port in ("iint", "ilp", "iamp")]
    return lines


def dc_deck(header, cells, vdd, holds, steps):
    """Operating points of one pair an end, each step after its alters; the held tails' currents as i_LABEL_END.

    `holds` maps each end to (vc, tail voltage), and `steps` lists (label, [(path, volts)]). An alter
    stays until it is altered again.
    """
    lines = ["* reference chain at held tail voltages", f".include {header}", subckt("bias_plain", cells["bias"]),
             subckt(f"{REFERENCE}_plain", cells[REFERENCE]), f".options rshunt={ring.RSHUNT:g}", "",
             f"Vdd vdd 0 {vdd:.6g}"]
    for end, (vc, tail) in holds.items():
        lines += [f".param vc_{end}={vc:.6g} tail_{end}={tail:.6g}", *pair(end, cells)]
    control = ["set num_threads=1"]
    for label, alters in steps:
        control += [f"alter {path} = {volts:.6e}" for path, volts in alters]
        control += ["op", *[f"let i_{label}_{end} = -i(vtail_{end})" for end in holds],
                    "print " + " ".join(f"i_{label}_{end}" for end in holds)]
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""])


def currents(log, labels, ends, positive=True):
    """Held tail currents (A) as {label: {end: amps}}.

    A missing or garbled value fails, as does a log with another number of operating points, since a
    failed one leaves the last one's vectors in place. With `positive`, a current the tail does not sink fails.
    """
    points = len(re.findall(r"(?m)^\s*No\. of Data Rows\s*:\s*1\s*$", log))
    if points != len(labels):
        raise ValueError(f"{points} operating points in the log, {len(labels)} expected")
    found = values(log, [f"i_{label}_{end}" for label in labels for end in ends])
    result = {label: {end: found[f"i_{label}_{end}"] for end in ends} for label in labels}
    if positive:
        bad = {label: row for label, row in result.items() if min(row.values()) <= 0}
        if bad:
            raise ValueError(f"tail currents not sunk by the tail: {bad}")
    return result


# statistics and the solve

def spread(nominal, samples):
    """Mean, sample sigma and the worst sample of the currents, each in % of nominal, and the worst's index."""
    samples = list(samples)
    if not (math.isfinite(nominal) and nominal > 0):
        raise ValueError(f"nominal current {nominal}")
    if len(samples) < 2 or not all(math.isfinite(value) and value > 0 for value in samples):
        raise ValueError("need two or more positive finite currents")
    relative = [100 * (value / nominal - 1) for value in samples]
    index = max(range(len(relative)), key=lambda k: abs(relative[k]))
    return {"mean_pct": statistics.fmean(relative), "sigma_pct": statistics.stdev(relative),
            "worst_pct": relative[index]}, index


def target(end, nominal, mean_pct, sigma_pct, sigmas=SIGMAS):
    """Current at which an end is judged: I_nom (1 -+ (|mean| + 3 sigma)), lower for fmax, higher for fmin."""
    sign = ENDS[end][2]
    share = 1 + sign * (abs(mean_pct) + sigmas * sigma_pct) / 100
    if share <= 0:
        raise ValueError(f"{end}: |mean| + {sigmas} sigma is {abs(mean_pct) + sigmas * sigma_pct:.1f} % of the "
                         f"nominal current, which leaves no current")
    return nominal * share


def bracket(grid, found, goal):
    """Index k with goal between found[k] and found[k + 1]; found must be strictly monotonic in the grid."""
    if len(grid) != len(found) or len(grid) < 2:
        raise ValueError("need one current for each of two or more shifts")
    if not all(math.isfinite(value) for value in found):
        raise ValueError("a current is not finite")
    steps = [later - earlier for earlier, later in zip(found, found[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise ValueError("the current is not monotonic in the shift")
    for index, (one, two) in enumerate(zip(found, found[1:])):
        if min(one, two) <= goal <= max(one, two):
            return index
    raise ValueError(f"{goal:.6g} A lies outside {min(found):.6g} to {max(found):.6g} A over the shifts "
                     f"{grid[0]:g} to {grid[-1]:g} V")


def solve(evaluate, goals, span=SHIFT_RANGE, grids=GRIDS):
    """Shift of each end at which `evaluate` gives its goal current.

    evaluate maps {end: [shift]} to {end: [current]} and is called once a grid, every end together.
    Each grid spans the last one's bracket, and the last bracket is interpolated linearly.
    """
    spans = {end: span for end in goals}
    for points in grids:
        shifts = {end: [low + (high - low) * k / (points - 1) for k in range(points)]
                  for end, (low, high) in spans.items()}
        found = evaluate(shifts)
        brackets = {}
        for end, goal in goals.items():
            index = bracket(shifts[end], found[end], goal)
            brackets[end] = (shifts[end][index], shifts[end][index + 1], found[end][index], found[end][index + 1])
        spans = {end: (low, high) for end, (low, high, _, _) in brackets.items()}
    return {end: low + (goals[end] - at_low) / (at_high - at_low) * (high - low)
            for end, (low, high, at_low, at_high) in brackets.items()}


# ring runs

def ring_deck(vdd, name, code, vc, stop, header, netlist, shift=None):
    """The ring at one code and vc; with `shift`, Nmir's delvtrand is altered before the run and read back."""
    text = ring.circuit(vdd, f"refchain {name}", code=code, vc=f"{vc:.6g}", header=header, netlist=netlist)
    path = shift_path("xvco", MIRROR)
    alter = "" if shift is None else f"alter {path} = {shift:.6e}\n"
    return text + f"""
.control
set num_threads=1
{alter}save v(out) v(outb) v(outq) v(outqb) vdd#branch v(xvco.tail)
tran 0.5p {stop:.6g} 0 {ring.MAX_STEP:.4g}
let nmir_shift = {path}
print nmir_shift
let vd = v(out) - v(outb)
let vq = v(outq) - v(outqb)
let tail = v(xvco.tail)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt vd vq i(vdd) tail
.endc
.end
"""


def ring_figures(wave, start, stop, periods, vdd):
    """Frequency (GHz) over `periods` whole periods in the window, and the tail's mean over as many periods."""
    ghz, _, _ = vcomeas.window(wave, start, stop, periods)
    tail = vcomeas.average(wave["time"], wave["tail"], start, start + periods / (ghz * 1e9))
    if not 0 < tail < vdd:
        raise ValueError(f"mean tail voltage {tail:.4g} V outside the supply")
    return ghz, tail


def ring_run(folder, name, vdd, end, period, netlist, shift=None):
    """One code at one vc from a fresh start; GHz, mean tail voltage and the run's time points."""
    code, level, _ = ENDS[end]
    stop = START + (PERIODS + 1.5) * SLACK * period
    log = ngspice(folder, ring_deck(vdd, name, code, level * vdd, stop, os.environ["SIGNOFF_HEADER"], netlist, shift),
                  name, minutes=10, failure=vco.FAILED)
    applied = values(log, ["nmir_shift"])["nmir_shift"]
    if not math.isclose(applied, shift or 0.0, rel_tol=1e-6, abs_tol=1e-9):
        raise ValueError(f"{name}: Nmir ran with delvtrand {applied:.6g} V, not {shift or 0.0:.6g} V")
    rows = re.search(r"(?m)^\s*No\. of Data Rows\s*:\s*(\d+)", log)
    if not rows:
        raise ValueError(f"{name}: the log gives no data rows")
    ghz, tail = ring_figures(vcomeas.read_wave(folder / f"{name}.txt", WAVE), START, stop, PERIODS, vdd)
    return ghz, tail, int(rows[1])


def period_guess(period, share):
    """A window's period for the ring at `share` of its nominal current: no shorter, and longer as 1/share."""
    return period * max(1.0, 1.0 / share)


# the bench

def seed_steps(cells, seeds):
    """The seeds deck's steps: nominal first, then every seed's own draw on every device, the same at both ends."""
    steps = [("nom", [])]
    for seed in seeds:
        _, _, drawn = mismatch.draw(cells, [("bias", "bias"), ("ref", REFERENCE)], seed)
        steps.append((f"s{seed}", [(shift_path(f"x{block}_{end}", device), volts)
                                   for end in ENDS for block, device, _, volts in drawn]))
    return steps


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run outside signoff at this corner of the locked table")
    parser.add_argument("--out", help="run folder outside signoff")
    parser.add_argument("--seeds", type=int, default=len(mismatch.SEEDS), help="first N seeds, while designing")
    args = parser.parse_args()
    if args.corner:
        local_signoff(args.corner, args.out or f"build/refchain/{args.corner}", CELLS)
    folder = signoff_folder("refchain bench")
    began = time.time()
    vdd, header, netlist = float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    seeds = mismatch.SEEDS[:args.seeds]
    result, points, runs = {}, 0, []
    try:
        cells = mismatch.read_cells(Path(netlist).read_text())
        if "bias" not in cells:
            raise ValueError("no bias subcircuit in the netlist")
        cells[REFERENCE] = reference_cell(cells)
        find_device(cells["vco"][1], MIRROR)
        gain = mismatch.check(folder, header, ngspice)

        # nominal ring at both ends
        nominal = {}
        for end in ENDS:
            ghz, tail, rows = ring_run(folder, f"{end}_nominal", vdd, end, vco.GUESS[ENDS[end][0]], netlist)
            nominal[end] = (ghz, tail)
            points += rows
        holds = {end: (ENDS[end][1] * vdd, nominal[end][1]) for end in ENDS}

        # held tail currents over the seeds
        steps = seed_steps(cells, seeds)
        log = ngspice(folder, dc_deck(header, cells, vdd, holds, steps), "seeds", minutes=10)
        runs.append("seeds")
        found = currents(log, [label for label, _ in steps], ENDS)
        goals = {}
        for end in ENDS:
            reference = found["nom"][end]
            samples = [found[f"s{seed}"][end] for seed in seeds]
            figures, index = spread(reference, samples)
            goals[end] = target(end, reference, figures["mean_pct"], figures["sigma_pct"])
            result |= {f"{end}_tail_nominal_ua": reference * 1e6, f"{end}_tail_v": nominal[end][1],
                       **{f"{end}_tail_{key}": value for key, value in figures.items()},
                       f"{end}_tail_worst_seed": seeds[index],
                       f"{end}_tail_target_pct": 100 * (goals[end] / reference - 1)}
            for seed, value in zip(seeds, samples):
                print(f"{end} seed {seed}: {100 * (value / reference - 1):+.2f} %", file=sys.stderr)

        # Nmir's delvtrand that moves each nominal held tail to its goal
        def evaluate(shifts):
            count = len(next(iter(shifts.values())))
            grid = [(f"g{k}", [(shift_path(f"xref_{end}", MIRROR), shifts[end][k]) for end in shifts])
                    for k in range(count)]
            name = f"solve{len(runs)}"
            log = ngspice(folder, dc_deck(header, cells, vdd, holds, grid), name, minutes=10)
            runs.append(name)
            got = currents(log, [label for label, _ in grid], ENDS, positive=False)
            return {end: [got[f"g{k}"][end] for k in range(count)] for end in shifts}

        shifts = solve(evaluate, goals)
        reached = evaluate({end: [volts] for end, volts in shifts.items()})
        for end in ENDS:
            reference = found["nom"][end]
            if abs(reached[end][0] - goals[end]) > SOLVE_TOLERANCE_PCT / 100 * reference:
                raise ValueError(f"{end}: Nmir at {shifts[end] * 1e3:.3f} mV gives {reached[end][0]:.6g} A, "
                                 f"not {goals[end]:.6g} A")
            result |= {f"{end}_nmir_delvtrand_mv": shifts[end] * 1e3,
                       f"{end}_tail_3sigma_pct": 100 * (reached[end][0] / reference - 1)}

        # the ring with that shift on Nmir
        for end in ENDS:
            share = goals[end] / found["nom"][end]
            period = period_guess(1e-9 / nominal[end][0], share)
            ghz, tail, rows = ring_run(folder, f"{end}_3sigma", vdd, end, period, netlist, shifts[end])
            points += rows
            result |= {f"{end}_nominal_ghz": nominal[end][0], f"{end}_3sigma_ghz": ghz,
                       f"{end}_freq_shift_pct": 100 * (ghz / nominal[end][0] - 1), f"{end}_3sigma_tail_v": tail}
    except ValueError as error:
        raise SystemExit(f"refchain bench: {error}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    result.update(samples=len(seeds), delvtrand_30mv_gain=gain, ring_points=points, dc_runs=len(runs),
                  wall_s=time.time() - began, cpu_s=children.ru_utime + children.ru_stime)
    if not all(math.isfinite(value) for value in result.values()):
        raise SystemExit(f"refchain bench: a figure is not finite: {result}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
