#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Lock bench at N = 16: the specification's two-run form, or with --whole the whole loop on transistors."""
import argparse
import json
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
# agree imports this module too, so its names are read inside functions only
import agree  # noqa: E402
import blockrun  # noqa: E402
import lockmeas  # noqa: E402
import ring  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import loop as loopmodel  # noqa: E402
FREF = 250e6
PERIOD = 1 / FREF
TARGET = 4.0e9
DIVIDE = 16
M0, M1 = 0, 1  # N = 2 * (6 + m0 + 2 m1) = 16

# the whole deck runs at the ring's step limit; 5 and 4.5 ps stalled the divide-by-2 at ff_cold
STEP = ring.step(1 / TARGET)

# band probe and fit, one continuous ring run each
PROBE_CODES = (0, 42, 85, 127)
FIT_LEVELS = (0.33, 0.415, 0.5, 0.585, 0.67)
START = 3e-9  # the bank's floating nodes settle from the op point
SETTLE = 1e-9
WINDOW = 3e-9
VC_EDGE = 20e-12

# settling run (behavioural ring and dividers)
# The zero sits near 0.8 MHz, so the last of the pull-in decays over about 55 cycles at ss_hot, where
# 200 cycles left 6 ps of drift between the last two windows.
SETTLE_CYCLES = 320
SETTLE_FIRST = 4e-9
LEAD = 600e-12  # the first reference edge leads the feedback by this much
ENABLE_LEAD = 1e-9  # detector enable and preset release, ahead of the first reference edge
SETTLE_STEP = 5e-12  # the detector's dynamic nodes stalled at 10 ps
EDGE_GAIN = 50  # tanh gain of the feedback edge generator, about 28 ps 10 to 90 %

# short transistor run, started in lock
SHORT_CYCLES = 10
SHORT_SETTLE = 8e-9  # the ring's period settles over its first 4 ns
LEAD_EDGE = 8  # the reference steps ahead by SMALL_LEAD from this edge on
SMALL_LEAD = 50e-12
TRIMS = 2
TRIM_TOLERANCE = 1e-4  # 0.4 ps a cycle
SPUR_AT = 100e-12  # the model's spur at the static phase error row's limit

# whole transistor run
WHOLE_SETTLE = 14e-9

# KLU: with the pumps' MOS tanks and dummies, Sparse lost the whole deck's operating point at one
# start state of the start sweep (ss -40 C 0.665 V), as it had the pfdcp deck's and the settling
# deck's at ff_cold
OP_OPTIONS = ".options method=trap klu"
# blocks of the whole deck that need a start state (ring.start)
WHOLE_BLOCKS = ("xdiv2", "xdiv69", "xvcwin")


class Run:
    """Run folder, corner files and point counts of one bench invocation."""

    def __init__(self, folder, header, netlist, vdd, cscale, rscale=None):
        self.folder, self.header, self.netlist, self.vdd = folder, header, netlist, vdd
        self.cscale, self.rscale = cscale, rscale
        # the top level is copied so that a run sees one version of it from start to end
        self.pll = folder / "pll.sp"
        self.pll.write_text((ROOT / "spice" / "pll.sp").read_text())
        self.points = {}

    def simulate(self, text, name, minutes):
        log = blockrun.ngspice(self.folder, text, name, minutes)
        rows = re.findall(r"(?m)^\s*No\. of Data Rows\s*:\s*(\d+)", log)
        if not rows:
            raise SystemExit(f"lock bench: {name} gives no point count")
        self.points[name] = int(rows[-1])
        return log


def setup(args):
    if args.corner:
        folder = Path(args.out or f"build/lock/{'whole' if args.whole else 'two_run'}_{args.corner}").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        entry = blockrun.corner(args.corner)
        (folder / "header.spice").write_text(blockrun.header(entry))
        cells = [path.read_text() for path in sorted((ROOT / "spice").glob("*.sp")) if path.stem not in ("pll", "wires")]
        (folder / "cells.spice").write_text("\n".join(cells))
        blockrun.spiceinit(folder)
        os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                          SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(entry["vdd"]), SIGNOFF_CORNER=args.corner,
                          SIGNOFF_RSCALE=str(entry["params"]["rscale"]), SIGNOFF_CSCALE=str(entry["params"]["cscale"]),
                          SPICE_USERINIT_DIR=str(folder))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_RSCALE", "SIGNOFF_CSCALE"):
        if not os.environ.get(name):
            raise SystemExit(f"{name} is not set: run this bench through signoff (make lock) or with --corner")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return Run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
               float(os.environ["SIGNOFF_CSCALE"]), float(os.environ["SIGNOFF_RSCALE"]))


def table(path):
    return lockmeas.read_table(path)


def record(names, file):
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {file} {' '.join(names)}"]


# ---- ring and dividers on transistors ---------------------------------------------------------

def schedule(count):
    """(change, start, stop) of `count` windows in one continuous run."""
    windows, now = [], 0.0
    for index in range(count):
        settle = START if index == 0 else SETTLE
        windows.append((now, now + settle, now + settle + WINDOW))
        now += settle + WINDOW
    return windows


def ring_deck(run, title, **options):
    return ring.circuit(run.vdd, title, header=run.header, netlist=run.netlist, **options)


def pick_band(run):
    """Frequency at vc = vdd/2 over a few codes in one run, then the code whose period is nearest the target's."""
    windows = schedule(len(PROBE_CODES))
    changes = [(change, code) for (change, _, _), code in zip(windows, PROBE_CODES)]
    text = ring_deck(run, "* lock band probe", changes=changes)
    stop = windows[-1][2]
    control = ["save v(out) v(outb)", f"tran 1p {stop:.6g} 0 {STEP:.4g}", "let vd = v(out) - v(outb)", *record(["vd"], "probe.txt")]
    run.simulate(text + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n", "probe", 20)
    wave = table(run.folder / "probe.txt")
    moments, vd = lockmeas.column(wave, "time"), lockmeas.column(wave, "vd")
    periods = [1 / lockmeas.window_frequency(moments, vd, start, stop) for _, start, stop in windows]
    if np.any(np.diff(periods) <= 0):
        raise SystemExit(f"lock bench: probe periods do not rise with the code: {periods}")
    if not periods[0] <= 1 / TARGET <= periods[-1]:
        raise SystemExit(f"lock bench: {TARGET / 1e9} GHz lies outside the bank ({1e-9 / periods[-1]:.3f} to {1e-9 / periods[0]:.3f} GHz)")
    # the period is close to a straight line in the code, since the bank adds capacitance
    code = int(round(float(np.interp(1 / TARGET, periods, PROBE_CODES))))
    slope = float(np.interp(code, PROBE_CODES[1:], np.diff(periods) / np.diff(PROBE_CODES)))
    return code, slope


def band_fit(run):
    """Probe, then fit at the picked code; a fit that misses the target by a band or more moves the code and runs again."""
    code, slope = pick_band(run)
    tried = {}
    for _ in range(3):
        tried[code] = fit_ring(run, code)
        miss = 1 / TARGET - 1 / frequency_at(tried[code], run.vdd / 2)
        step = int(round(miss / slope))
        if step == 0 or code + step in tried or not 0 <= code + step <= 127:
            break
        code += step
    code = min(tried, key=lambda one: abs(frequency_at(tried[one], run.vdd / 2) - TARGET))
    fit = tried[code]
    if not fit["frequency"][0] < TARGET < fit["frequency"][-1]:
        raise SystemExit(f"lock bench: {TARGET / 1e9} GHz lies outside the window at code {code} "
                         f"({fit['frequency'][0] / 1e9:.3f} to {fit['frequency'][-1] / 1e9:.3f} GHz)")
    return code, fit, len(tried)


def fit_ring(run, code):
    """Frequency against vc over the window at one code, with div2 and div69 and the detector's input as loads."""
    vdd = run.vdd
    windows = schedule(len(FIT_LEVELS))
    points = [(0.0, FIT_LEVELS[0] * vdd)]
    for (change, _, _), before, level in zip(windows[1:], FIT_LEVELS, FIT_LEVELS[1:]):
        points += [(change, before * vdd), (change + VC_EDGE, level * vdd)]
    stop = windows[-1][2]
    vc = "pwl(" + " ".join(f"{moment:.6g} {value:.6g}" for moment, value in points) + ")"
    text = ring_deck(run, "* lock ring and divider fit", code=code, vc=vc)
    text += f"""
* the dividers, loaded by the detector's feedback input as in the loop
Xdiv69 ck2 m0 m1 fb vdd 0 div69
Vm0 m0_s 0 {vdd * M0}
Rm0 m0_s m0 1k
Vm1 m1_s 0 {vdd * M1}
Rm1 m1_s m1 1k
Cw_m0 m0 0 {{1f*wscale}}
Cw_m1 m1 0 {{1f*wscale}}
Cw_fb fb 0 {{5f*wscale}}
Xpfd pfd_ref fb pfd_en up upb dn dnb vdd 0 pfd
Vpfd_ref pfd_ref 0 0
Vpfd_en pfd_en 0 0
{ring.states(vdd, blocks=("xdiv69",))}"""
    control = ["save v(out) v(outb) v(fb) v(xvco.tail) v(vref)", f"tran 1p {stop:.6g} 0 {STEP:.4g}",
               "let vd = v(out) - v(outb)", *record(["vd", "v(fb)", "v(xvco.tail)", "v(vref)"], f"fit{code}.txt")]
    run.simulate(text + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n", f"fit{code}", 20)
    wave = table(run.folder / f"fit{code}.txt")
    moments, vd = lockmeas.column(wave, "time"), lockmeas.column(wave, "vd")
    levels = [level * vdd for level in FIT_LEVELS]
    frequency = [lockmeas.window_frequency(moments, vd, start, stop) for _, start, stop in windows]
    if np.any(np.diff(frequency) <= 0):
        raise SystemExit(f"lock bench: the ring's frequency does not rise with vc at code {code}: {frequency}")

    # divider delay over the windows, modulo a ring period
    out_edges = lockmeas.rising_edges(moments, vd, 0.0)
    fb_edges = lockmeas.rising_edges(moments, lockmeas.column(wave, "v(fb)"), vdd / 2)
    fb_edges = fb_edges[fb_edges > windows[0][1]]
    counted = np.diff(np.searchsorted(out_edges, fb_edges))
    if len(counted) < 3 or np.any(counted != DIVIDE):
        raise SystemExit(f"lock bench: the transistor dividers count {sorted(set(counted.tolist()))} ring cycles, not {DIVIDE}")
    delay = lockmeas.divider_delay(out_edges, fb_edges, 1 / frequency[len(levels) // 2])

    middle = windows[len(levels) // 2]
    tail = lockmeas.window_mean(moments, lockmeas.column(wave, "v(xvco.tail)"), middle[1], middle[2])
    vref = lockmeas.window_mean(moments, lockmeas.column(wave, "v(vref)"), middle[1], middle[2])
    return {"levels": levels, "frequency": frequency, "delay": delay, "tail": tail, "vref": vref}


def frequency_at(fit, vc):
    return float(np.interp(vc, fit["levels"], fit["frequency"]))


def gain_at(fit, vc):
    """Slope of the fitted curve at vc, from the segment that holds it."""
    levels, frequency = fit["levels"], fit["frequency"]
    index = int(np.clip(np.searchsorted(levels, vc) - 1, 0, len(levels) - 2))
    return (frequency[index + 1] - frequency[index]) / (levels[index + 1] - levels[index])


# ---- settling run: behavioural ring and dividers ------------------------------------------

def ring_table(fit, vdd):
    """pwl points of f/N against vc, the window's ends carried on to the rails by the end slopes."""
    levels, frequency = list(fit["levels"]), list(fit["frequency"])
    low_slope = (frequency[1] - frequency[0]) / (levels[1] - levels[0])
    high_slope = (frequency[-1] - frequency[-2]) / (levels[-1] - levels[-2])
    points = [(-0.1, frequency[0] + low_slope * (-0.1 - levels[0]))] + list(zip(levels, frequency))
    points.append((vdd + 0.1, frequency[-1] + high_slope * (vdd + 0.1 - levels[-1])))
    return ", ".join(f"{vc:.6g}, {max(hz, 1e8) / DIVIDE:.8g}" for vc, hz in points)


def control_sources(vdd, enable_at, preset_until, ref_first, cp_en=True):
    """Enables, preset and reference through real source impedances; the reference has 20 ps edges."""
    lines = [f"Vdd vdd 0 {vdd}", f"Vbias_en bias_en_s 0 {vdd}", "Rbias_en bias_en_s bias_en 1k"]
    if cp_en:
        lines.append(f"Vcp_en cp_en_s 0 pwl(0 0 {enable_at:.12g} 0 {enable_at + 20e-12:.12g} {vdd})")
    else:
        lines.append("Vcp_en cp_en_s 0 0")
    lines.append("Rcp_en cp_en_s cp_en 1k")
    if preset_until is None:
        lines += ["Vpreset preset_s 0 0", f"Vpresetb presetb_s 0 {vdd}"]
    else:
        lines += [f"Vpreset preset_s 0 pwl(0 {vdd} {preset_until:.12g} {vdd} {preset_until + 20e-12:.12g} 0)",
                  f"Vpresetb presetb_s 0 pwl(0 0 {preset_until:.12g} 0 {preset_until + 20e-12:.12g} {vdd})"]
    lines += ["Rpreset preset_s preset 1k", "Rpresetb presetb_s presetb 1k"]
    if ref_first is None:
        lines.append("Vref ref_s 0 0")
    elif isinstance(ref_first, (list, tuple)):
        points = []
        for edge in ref_first:
            points += [(edge - 10e-12, 0), (edge + 10e-12, vdd), (edge + PERIOD / 2 - 10e-12, vdd), (edge + PERIOD / 2 + 10e-12, 0)]
        lines.append("Vref ref_s 0 pwl(" + " ".join(f"{moment:.12g} {level}" for moment, level in points) + ")")
    else:
        lines.append(f"Vref ref_s 0 pulse(0 {vdd} {ref_first - 10e-12:.12g} 20p 20p {PERIOD / 2 - 20e-12:.12g} {PERIOD:.12g})")
    lines.append("Rref ref_s ref 200")
    return lines


def settling_deck(run, fit):
    vdd = run.vdd
    ref_first = SETTLE_FIRST
    enable = ref_first - ENABLE_LEAD
    stop = ref_first + SETTLE_CYCLES * PERIOD + PERIOD / 2
    # phase at the start, in reference cycles, so that the feedback edge lags the first reference edge by LEAD
    free = frequency_at(fit, fit["vref"]) / DIVIDE
    delay = fit["delay"] * TARGET / DIVIDE
    start_phase = 1 + delay - (ref_first + LEAD) * free
    wires = ["iint", "ilp", "iamp", "ivco", "vref", "up", "upb", "dn", "dnb", "vc", "vg", "vlp", "bias_en", "cp_en",
             "preset", "presetb"]
    body = control_sources(vdd, enable, enable, ref_first) + [
        "xbias bias_en iint ilp iamp ivco vref vdd 0 bias",
        "xpfd ref fb cp_en up upb dn dnb vdd 0 pfd",
        "xcpint up upb dn dnb cp_en vc iint vdd 0 cp_int",
        "xcplp up upb dn dnb cp_en vg ilp vdd 0 cp_lp",
        "xamp vref vg vlp iamp vdd 0 opamp",
        "xlpf vg vlp vc preset presetb vdd 0 lpf",
        "* the ring's transistor loads on ivco and vc, its tail held at the fitted voltage",
        "Ndio ivco ivco 0 0 nmos_lvt l=300n nfin=1000",
        "Nvc tail vc vcs 0 nmos_lvt l=40n nfin=300",
        "Rdeg vcs 0 {180*rscale}",
        f"Vtail tail 0 {fit['tail']:.6g}",
        *[f"Cw_{node} {node} 0 {{1f*wscale}}" for node in wires],
        "Cw_ref ref 0 {5f*wscale}", "Cw_fb fb 0 {5f*wscale}",
        "* behavioural ring and dividers: phase in reference cycles, and a feedback edge at each whole cycle",
        f"Bring 0 phase I = 1n*pwl(v(vc), {ring_table(fit, vdd)})",
        "Cphase phase 0 1n",
        "Rphase phase 0 1e15",
        f"Bfb fb_s 0 V = {vdd / 2}*(1 + tanh({EDGE_GAIN}*sin(6.283185307*(v(phase) - {delay:.6g}))))",
        "Rfb fb_s fb 300",
        f".ic v(phase)={start_phase:.9g}",
    ]
    control = ["save v(ref) v(fb) v(vc) v(vlp) v(vg) i(vdd)", f"tran 5p {stop:.6g} 0 {SETTLE_STEP:.4g}",
               *record(["v(ref)", "v(fb)", "v(vc)", "v(vlp)", "v(vg)", "i(vdd)"], "settle.txt")]
    return "\n".join(["* lock settling run, behavioural ring and dividers", f".include {run.header}",
                      f".include {run.netlist}", *body, f"{OP_OPTIONS} rshunt=1e12", ".control", "set num_threads=1",
                      *control, ".endc", ".end", ""])


def settle(run, fit):
    """Figures of the settling run, its spur over the last 40 cycles at the fitted gain there, and its end state."""
    run.simulate(settling_deck(run, fit), "settle", 40)
    wave = table(run.folder / "settle.txt")

    # the end state, sampled half a nanosecond before the last reference edge, when the pumps are quiet
    moments = lockmeas.column(wave, "time")
    ref_edges = lockmeas.rising_edges(moments, lockmeas.column(wave, "v(ref)"), run.vdd / 2)
    quiet = ref_edges[-1] - 0.5e-9
    state = {name: float(np.interp(quiet, moments, lockmeas.column(wave, f"v({name})"))) for name in ("vc", "vlp", "vg")}

    figures = lockmeas.measure(wave, vdd=run.vdd, period=PERIOD, kvco=gain_at(run_fit_guard(fit), state["vc"]),
                               ref="v(ref)", fb="v(fb)", vc="v(vc)", supply="i(vdd)")
    figures["static_error"] = lockmeas.settled_error(wave, run.vdd, PERIOD)
    return figures, state


def run_fit_guard(fit):
    if len(fit["levels"]) != len(fit["frequency"]) or len(fit["levels"]) < 2:
        raise SystemExit("lock bench: the ring fit has too few points")
    return fit


# ---- transistor decks -----------------------------------------------------------------------

def whole_sources(vdd, code, enable_at, preset_until, ref_first, cp_en=True):
    lines = control_sources(vdd, enable_at, preset_until, ref_first, cp_en)
    levels = dict(m0=M0, m1=M1, **{f"b{bit}": value for bit, value in enumerate(ring.bits(code))}, vco_en=1, out_en=1)
    for name, value in levels.items():
        lines += [f"V{name} {name}_s 0 {vdd * value}", f"R{name} {name}_s {name} 1k"]
    lines += ["xpll ref m0 m1 b0 b1 b2 b3 b4 b5 b6 bias_en vco_en cp_en preset presetb out_en fb clk_out hi lo vdd 0 pll",
              "Cload clk_out 0 30f"]
    lines.append(ring.start(vdd, "xpll.", WHOLE_BLOCKS))
    return lines


def whole_deck(run, body, control, title):
    return "\n".join([f"* {title}", f".include {run.header}", f".include {run.netlist}", f".include {run.pll}",
                      *body, OP_OPTIONS, ".control", "set num_threads=1", *control, ".endc", ".end", ""])


def first_fb_edge(run, name, after):
    moments_table = table(run.folder / f"{name}.txt")
    edges = lockmeas.rising_edges(lockmeas.column(moments_table, "time"), lockmeas.column(moments_table, "v(fb)"), run.vdd / 2)
    edges = edges[edges > after]
    if not len(edges):
        raise SystemExit(f"lock bench: the feedback clock has no edge after {after * 1e9:g} ns in {name}")
    return edges[0]


def start_line(state, vc):
    return f".ic v(xpll.vc)={vc:.7g} v(xpll.vlp)={state['vlp']:.6g} v(xpll.vg)={state['vg']:.6g}"


def short_prerun(run, code, state, name):
    """The whole deck with the detector disabled from the given state: its feedback edges, and the
    ring's frequency from SHORT_SETTLE to the end."""
    stop = SHORT_SETTLE + PERIOD + 1e-9
    control = ["save v(fb) v(xpll.out) v(xpll.outb)", f"tran 2p {stop:.6g} 0 {STEP:.4g}",
               "let ring = v(xpll.out) - v(xpll.outb)", *record(["v(fb)", "ring"], f"{name}.txt")]

    def text_at(vc):
        body = whole_sources(run.vdd, code, None, None, None, cp_en=False) + [start_line(state, vc)]
        return whole_deck(run, body, control, "lock short run, prerun with the detector disabled")

    run.simulate(text_at(state["vc"]), name, 20)
    wave = table(run.folder / f"{name}.txt")
    moments = lockmeas.column(wave, "time")
    frequency = lockmeas.window_frequency(moments, lockmeas.column(wave, "ring"), SHORT_SETTLE, stop)
    return lockmeas.rising_edges(moments, lockmeas.column(wave, "v(fb)"), run.vdd / 2), frequency


def settled_edge(edges):
    """Index of the first feedback edge after SHORT_SETTLE."""
    later = np.nonzero(edges > SHORT_SETTLE)[0]
    if not len(later):
        raise SystemExit(f"lock bench: the feedback clock has no edge after {SHORT_SETTLE * 1e9:g} ns in a prerun")
    return int(later[0])


def loop_blocks(run, vc):
    """Pumps, op-amp and the load on vc at the settled vc, and the filter as written, as the agree bench fits them."""
    if run.rscale is None:
        raise SystemExit("lock bench: the corner's rscale is not known")
    blocks = agree.block_values(run.folder, run.header, run.netlist, run.vdd, vc, run.cscale)
    params = agree.netlist_filter(run.rscale, run.cscale) | blocks
    params["cp"] = blocks["c_vc"] - params["c2"]
    if params["cp"] < 0:
        raise SystemExit(f"lock bench: the capacitance on vc, {blocks['c_vc'] * 1e15:.1f} fF, is below C2")
    return params


def static_start(run, code, state, first, params):
    """The whole deck from the trimmed state with the reference on the predicted feedback edges for a
    few cycles: the static phase error and vlp's move at rest, found as the agree bench finds them."""
    enable = first - ENABLE_LEAD
    edges = [first + k * PERIOD for k in range(agree.SHIFT_CYCLES + 2)]
    stop = first + (agree.SHIFT_CYCLES + 1.5) * PERIOD
    names = ["v(ref)", "v(fb)", "v(xpll.vc)", "v(xpll.vlp)"]
    control = ["save " + " ".join(names), f"tran 2p {stop:.6g} 0 {STEP:.4g}", *record(names, "short_rest.txt")]
    body = whole_sources(run.vdd, code, enable, None, edges) + [start_line(state, state["vc"])]
    run.simulate(whole_deck(run, body, control, "lock short run, static phase error"), "short_rest", 20)
    wave = table(run.folder / "short_rest.txt")
    return lockmeas.static_start(*(lockmeas.column(wave, name) for name in ["time", *names]), run.vdd, first, enable,
                                 agree.SHIFT_CYCLES, params, PERIOD)


def short_run(run, code, state, kvco, params):
    """Ten reference cycles of the whole deck, started in lock at its own static phase error, with a
    small reference step near the end."""
    vdd = run.vdd
    edges, frequency = short_prerun(run, code, state, "short_prerun")
    untrimmed, preruns = frequency, [(state["vc"], edges)]

    # The whole deck's ring runs up to 0.5 % off the fitted ring at the settling run's vc (ff_cold),
    # which drifts the short run by tens of ps, so vc is trimmed from the prerun's frequency, and the
    # prerun at the trimmed vc predicts the feedback edges. When the ring is still more than 100 ppm
    # off, a second trim takes the gain from the first (at ff_cold the fitted gain left it 525 ppm fast).
    settled, gain, previous = state, kvco, state["vc"]
    for trim in range(TRIMS):
        state = dict(state, vc=previous + (TARGET - frequency) / gain)
        edges, trimmed = short_prerun(run, code, state, f"short_trim{trim}")
        preruns.append((state["vc"], edges))
        if abs(trimmed / TARGET - 1) <= TRIM_TOLERANCE:
            break
        gain = (trimmed - frequency) / (state["vc"] - previous)
        if not (np.isfinite(gain) and gain > 0):
            raise SystemExit(f"lock bench: the whole deck's ring gain from the trim is {gain:.3g} Hz/V")
        previous, frequency = state["vc"], trimmed

    # Started at zero phase error the run would read the ripple of a loop pulled off its rest, so a
    # few enabled cycles find the static phase error first. C2 then starts lower by vlp's move at
    # rest, and the first reference edge leads the feedback edge predicted there by that error.
    index = settled_edge(edges)
    rest = static_start(run, code, state, edges[index], params)
    trimmed_vc = state["vc"]
    state = dict(state, vc=trimmed_vc - rest["resting_shift"])
    fb_first = lockmeas.edge_at(state["vc"], preruns[-2:], index, PERIOD)
    ref_first = fb_first - rest["static_error"]

    # a small step ahead at LEAD_EDGE
    edges = [ref_first + k * PERIOD - (SMALL_LEAD if k >= LEAD_EDGE else 0) for k in range(SHORT_CYCLES + 1)]
    enable = min(ref_first, fb_first) - ENABLE_LEAD
    stop = edges[-1] + 0.5e-9
    names = ["v(ref)", "v(fb)", "v(xpll.vc)", "ring", "c2", "i(vdd)"]
    control = ["save v(ref) v(fb) v(xpll.vc) v(xpll.vlp) v(xpll.out) v(xpll.outb) i(vdd)",
               f"tran 2p {stop:.6g} 0 {STEP:.4g}", "let ring = v(xpll.out) - v(xpll.outb)",
               "let c2 = v(xpll.vc) - v(xpll.vlp)", *record(names, "short.txt")]

    def text_at(vc):
        body = whole_sources(vdd, code, enable, None, edges) + [start_line(state, vc)]
        return whole_deck(run, body, control, "lock short run, whole deck in lock")

    run.simulate(text_at(state["vc"]), "short", 30)
    wave = table(run.folder / "short.txt")
    figures = lockmeas.short_run(wave, vdd, PERIOD, kvco, SHORT_CYCLES, LEAD_EDGE, ref="v(ref)", fb="v(fb)",
                                 vc="v(xpll.vc)", c2_voltage="c2", ring="ring", supply="i(vdd)")
    figures["lead_charge_fc"] = figures.pop("lead_charge_v") * params["c2"] * 1e15
    figures["rest_charge_fc"] = figures.pop("rest_charge_v") * params["c2"] * 1e15
    figures["prerun_ghz"] = untrimmed / 1e9
    figures["trimmed_ghz"] = trimmed / 1e9
    figures["trim_mv"] = (trimmed_vc - settled["vc"]) * 1e3
    figures["trims"] = trim + 1
    return figures | {"rest": rest}


def whole_run(run, code, cycles):
    """The whole loop on transistors from vc preset to Vref: a prerun with the detector disabled, then the lock run."""
    vdd = run.vdd
    body = whole_sources(vdd, code, 1, 1, None)
    control = ["save v(fb)", f"tran 2p {WHOLE_SETTLE + 10e-9:.6g} 0 {STEP:.4g}", *record(["v(fb)"], "prerun.txt")]
    run.simulate(whole_deck(run, body, control, "lock whole run, prerun"), "prerun", 30)
    ref_first = first_fb_edge(run, "prerun", WHOLE_SETTLE) - LEAD
    enable = ref_first - ENABLE_LEAD
    stop = ref_first + cycles * PERIOD + PERIOD / 2

    # The detector is enabled between a feedback edge and the first reference edge
    body = whole_sources(vdd, code, enable, enable, ref_first)
    control = ["save v(ref) v(fb) v(xpll.vc) v(xpll.vlp) v(xpll.vref) i(vdd)", f"tran 2p {stop:.6g} 0 {STEP:.4g}",
               *record(["v(ref)", "v(fb)", "v(xpll.vc)", "v(xpll.vref)", "i(vdd)"], "lock.txt")]
    run.simulate(whole_deck(run, body, control, "lock whole run"), "lock", 150)
    return table(run.folder / "lock.txt")


# ---- bench ----------------------------------------------------------------------------------

def note(text):
    print(f"note: {text}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--whole", action="store_true", help="the whole loop on transistors for 200 cycles")
    parser.add_argument("--corner", help="run outside signoff at this corner of the locked table")
    parser.add_argument("--out", help="run folder outside signoff")
    parser.add_argument("--cycles", type=int, default=200, help="reference cycles of the whole run")
    args = parser.parse_args()
    run = setup(args)
    began = time.time()
    try:
        bench(run, args, began)
    except lockmeas.MeasurementError as problem:
        raise SystemExit(f"lock bench: {problem}")


def bench(run, args, began):

    code, fit, fits = band_fit(run)
    fitted = time.time()
    vdd = run.vdd
    figures = {"band_code": code, "band_ghz": frequency_at(fit, vdd / 2) / 1e9,
               "kvco_ghz_per_v": gain_at(fit, vdd / 2) / 1e9, "div_delay_ps": fit["delay"] * 1e12, "fit_runs": fits}
    note(f"band_code, band_ghz, kvco_ghz_per_v and div_delay_ps from the fit runs (transistors: ring, bias, div2, "
         f"div69 and the detector's input; ring at vc = vdd/2 over codes {', '.join(map(str, PROBE_CODES))}, then "
         f"code {code} at vc = {', '.join(f'{level:g}' for level in FIT_LEVELS)} of vdd)")

    if args.whole:
        kvco = gain_at(fit, fit["vref"])
        wave = whole_run(run, code, args.cycles)
        figures |= lockmeas.measure(wave, vdd=vdd, period=PERIOD, kvco=kvco, ref="v(ref)", fb="v(fb)", vc="v(xpll.vc)",
                                    supply="i(vdd)")
        note("final_error_ps, start_error_ps, drift_ps, power_mw and spur_dbc from the whole transistor run "
             f"({args.cycles} reference cycles, every block on transistors)")
        figures |= {"points": run.points["lock"], "step_ps": STEP * 1e12, "transistor_wall_s": time.time() - fitted}
    else:
        settle_figures, state = settle(run, fit)
        settled = time.time()
        kvco = gain_at(fit, state["vc"])
        params = loop_blocks(run, state["vc"]) | {"kvco": kvco}
        short = short_run(run, code, state, kvco, params)
        rest = short["rest"]
        done = time.time()
        model = agree.model_loop(params)
        (run.folder / "loop.json").write_text(json.dumps(params, indent=1) + "\n")

        figures |= {name: settle_figures[name] for name in ("final_error_ps", "start_error_ps", "drift_ps")}
        figures["settle_static_error_ps"] = settle_figures["static_error"] * 1e12
        note("final_error_ps, start_error_ps, drift_ps and settle_static_error_ps (the mean phase error over the last "
             "40 cycles) from the settling run (behavioural ring and dividers fitted above; pfd, both pumps, op-amp, "
             f"filter and bias on transistors; {SETTLE_CYCLES} reference cycles)")

        figures |= {"spur_dbc": max(settle_figures["spur_dbc"], short["spur_dbc"]),
                    "spur_settling_dbc": settle_figures["spur_dbc"], "spur_transistor_dbc": short["spur_dbc"],
                    "spur_start_error_ps": rest["static_error"] * 1e12,
                    "model_spur_limit_dbc": loopmodel.reference_spur_dbc(model, SPUR_AT, FREF),
                    "model_spur_start_dbc": loopmodel.reference_spur_dbc(model, rest["static_error"], FREF)}
        note("spur_dbc is the worse of spur_settling_dbc (vc's component at 250 MHz over the settling run's last 40 "
             "cycles) and spur_transistor_dbc (the same over the short transistor run's whole cycles 1 to "
             f"{LEAD_EDGE - 1}), each times the fitted gain at the settled vc (kvco_settled_ghz_per_v)")
        note("the short run starts at its own static phase error, spur_start_error_ps (fb lagging positive), found "
             f"from {agree.SHIFT_CYCLES} enabled cycles of the whole deck (transistors) started on the predicted feedback "
             "edges: rest_error_ps is their mean phase error and rest_charge_fc the charge C2 gained a cycle, and "
             "rest_shift_mv how far C2 starts below the trimmed vc for vlp's move at rest")
        note(f"model_spur_limit_dbc and model_spur_start_dbc are model/loop.py's spur at {SPUR_AT * 1e12:g} ps and at "
             "spur_start_error_ps, for the loop with the pumps, op-amp and vc load fitted at the settled vc "
             "(icp_int_ua, icp_lp_ua, opamp_gain_db, opamp_ugf_mhz, cp_ff), the filter as written and the fitted gain")

        figures |= {name: short[name] for name in ("power_mw",)}
        figures |= {"fb_edges": short["fb_edges"], "ring_per_fb_min": short["ring_per_fb_min"],
                    "ring_per_fb_max": short["ring_per_fb_max"], "lead_ps": short["lead_ps"],
                    "lead_charge_fc": short["lead_charge_fc"], "short_lock_error_ps": short["lock_error_ps"],
                    "short_mean_error_ps": short["mean_error_ps"], "short_rest_charge_fc": short["rest_charge_fc"],
                    "rest_error_ps": rest["enabled_error"] * 1e12, "rest_charge_fc": rest["enabled_charge"] * 1e15,
                    "rest_vlp_shift_mv": rest["vlp_shift"] * 1e3, "rest_shift_mv": rest["resting_shift"] * 1e3,
                    "prerun_ghz": short["prerun_ghz"], "trimmed_ghz": short["trimmed_ghz"], "trim_mv": short["trim_mv"],
                    "trims": short["trims"],
                    "settle_vc": state["vc"], "kvco_settled_ghz_per_v": kvco / 1e9,
                    "icp_int_ua": params["icp_int"] * 1e6, "icp_lp_ua": params["icp_lp"] * 1e6,
                    "opamp_gain_db": 20 * math.log10(params["a0"]), "opamp_ugf_mhz": params["f_unity"] / 1e6,
                    "cp_ff": params["cp"] * 1e15, "settle_power_mw": settle_figures["power_mw"]}
        note(f"power_mw, fb_edges, ring_per_fb_min/max, short_lock_error_ps, short_mean_error_ps, "
             f"short_rest_charge_fc, lead_ps and lead_charge_fc from the short transistor run ({SHORT_CYCLES} reference "
             "cycles of spice/pll.sp, every block on transistors, started in lock from the settling run's vlp and vg "
             f"and the trimmed vc less rest_shift_mv); power over cycles 1 to {LEAD_EDGE} in lock, and the mean error "
             f"and C2's charge a cycle over cycles 1 to {LEAD_EDGE - 1}")
        note("prerun_ghz is the whole deck's ring at the settling run's vc with the detector disabled (transistors); "
             "vc is then moved by trim_mv towards 4 GHz at the fitted gain, where the ring runs at trimmed_ghz")
        note(f"the reference steps {SMALL_LEAD * 1e12:g} ps ahead at edge {LEAD_EDGE}; lead_ps is the phase error there "
             "against the cycles before, and lead_charge_fc the charge the integration pump adds to C2 over that "
             "cycle against the cycles before; both must be positive")
        note("settle_power_mw is the settling run's supply power without ring and dividers, for comparison only")
        figures |= {"settle_points": run.points["settle"],
                    "transistor_points": sum(count for name, count in run.points.items() if name.startswith("short")),
                    "settle_wall_s": settled - fitted, "transistor_wall_s": done - settled}
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures |= {"fit_points": sum(count for name, count in run.points.items() if name == "probe" or name.startswith("fit")),
                "fit_wall_s": fitted - began,
                "wall_s": time.time() - began, "cpu_s": children.ru_utime + children.ru_stime}
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SystemExit(f"lock bench: {name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
