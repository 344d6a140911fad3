#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Reference phase step on the whole transistor loop in lock, against the linear loop model."""
import argparse
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import blockrun  # noqa: E402
import lockmeas  # noqa: E402
import ring  # noqa: E402
from model import loop as loopmodel  # noqa: E402
import lock  # noqa: E402  (after model: lock puts benches/ first on the path)

FREF = 250e6
PERIOD = 1 / FREF
TARGET = 4.0e9
M0, M1 = 0, 1  # N = 2 * (6 + m0 + 2 m1) = 16
DIVIDE = 16

PHASE_STEP = 100e-12  # every reference edge after the step comes this much later
PRE_CYCLES = 8
BASELINE_CYCLES = 4
WINDOW = 400e-9
# Ring and dividers run this long from the start state with the detector disabled. The first
# prerun's frequency after 8 ns was 7, -10 and 26 ppm from its value after 14 ns at tt, ss_hot
# and ff_cold, inside the 50 ppm that the preruns aim for.
T_SETTLE = 8e-9
ENABLE_LEAD = 1e-9
# the whole deck runs at the ring's step limit: 5 and 4.5 ps stalled the divide-by-2 at ff_cold
MAX_STEP = ring.step(1 / TARGET)
MODEL_DT = 10e-12

# ring runs at one code: the bank settles in about 4 ns, a vc step in about 1.2 ns
RING_START = 4e-9
RING_PERIODS = 8
KVCO_SWING = 0.025
KVCO_FIRST = 6e-9
KVCO_HOLD = 3.6e-9
KVCO_WINDOW = 2.4e-9

# The locked control voltage is found from whole-deck preruns with the detector disabled, so the
# ring starts at N x fref and the pre-step cycles show no pull-in.
FREQUENCY_TOLERANCE = 5e-5
PRERUNS = 4
SHIFT_CYCLES = 3
PRERUN_MEASURE = 8e-9
C2_SAMPLE = 0.2e-9


INPUTS = {"m0", "m1", "bias_en", "vco_en", "cp_en", "preset", "presetb", "out_en", "ref"} | {f"b{bit}" for bit in range(7)}
OUTPUTS = {"fb", "clk_out", "hi", "lo"}
RAILS = {"vdd": "vdd", "vss": "0"}


class AgreeError(ValueError):
    pass


# ---------------------------------------------------------------- comparison

def step_response(edges, errors, step_at, step, window=WINDOW, period=PERIOD, baseline_cycles=BASELINE_CYCLES):
    """Phase error at each reference edge from step_at on, less the mean locked error before it.

    Returns times from the first edge after the step, and the response in seconds.
    The first edge after the step must jump by more than half the step in its direction.
    """
    edges = np.asarray(edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if edges.shape != errors.shape or edges.ndim != 1:
        raise AgreeError("edges and errors must be vectors of one length")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(errors))):
        raise AgreeError("an edge time or phase error is not finite")
    if np.any(np.diff(edges) <= 0):
        raise AgreeError("reference edges are not in order")
    if not (math.isfinite(step) and step != 0):
        raise AgreeError(f"the phase step must be finite and not zero, got {step}")

    before = errors[edges < step_at - period / 2]
    if len(before) < baseline_cycles:
        raise AgreeError(f"{len(before)} locked edges before the step, need {baseline_cycles}")
    baseline = float(np.mean(before[-baseline_cycles:]))

    after = (edges >= step_at - period / 2) & (edges < step_at - period / 2 + window)
    times = edges[after]
    if len(times) == 0:
        raise AgreeError("no reference edge after the step")
    times = times - times[0]
    expected = int(round(window / period))
    if len(times) < expected:
        raise AgreeError(f"{len(times)} reference edges after the step, the window holds {expected}")
    response = errors[after] - baseline

    if not (np.sign(response[0]) == np.sign(step) and abs(response[0]) > abs(step) / 2):
        raise AgreeError(f"the phase error moved {response[0] * 1e12:.1f} ps at the step of "
                         f"{step * 1e12:.1f} ps: a swapped edge or sign")
    return times, response, {"baseline_ps": baseline * 1e12,
                             "locked_spread_ps": float(np.ptp(before[-baseline_cycles:])) * 1e12}


def compare(times, transistor, model_times, model_error):
    """Largest |transistor - model| at the transistor's edges, as a share of the transistor's peak."""
    times = np.asarray(times, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    model_times = np.asarray(model_times, dtype=float)
    model_error = np.asarray(model_error, dtype=float)
    if times.shape != transistor.shape or model_times.shape != model_error.shape:
        raise AgreeError("times and responses must match in length")
    if len(times) < 2 or len(model_times) < 2:
        raise AgreeError("a response needs at least two samples")
    arrays = (times, transistor, model_times, model_error)
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise AgreeError("a response holds a value that is not finite")
    if times[0] < model_times[0] or times[-1] > model_times[-1]:
        raise AgreeError(f"the model covers {model_times[0] * 1e9:.2f} to {model_times[-1] * 1e9:.2f} ns, "
                         f"the transistor edges {times[0] * 1e9:.2f} to {times[-1] * 1e9:.2f} ns")

    model = np.interp(times, model_times, model_error)
    peak = float(np.max(np.abs(transistor)))
    if peak <= 0:
        raise AgreeError("the transistor response is zero")
    difference = transistor - model
    worst = int(np.argmax(np.abs(difference)))

    # overshoot: the largest excursion against the step's direction
    sign = np.sign(transistor[0])
    return {
        "step_error_pct": 100 * abs(difference[worst]) / peak,
        "difference_ps": difference[worst] * 1e12,
        "worst_at_ns": times[worst] * 1e9,
        "transistor_peak_ps": peak * 1e12,
        "model_peak_ps": float(np.max(np.abs(model))) * 1e12,
        "transistor_overshoot_ps": max(0.0, float(np.max(-sign * transistor))) * 1e12,
        "model_overshoot_ps": max(0.0, float(np.max(-sign * model))) * 1e12,
        "edges_compared": len(times),
    }


def reference_errors(table, vdd, period=PERIOD):
    time_axis = lockmeas.column(table, "time")
    ref_edges = lockmeas.rising_edges(time_axis, lockmeas.column(table, "v(ref)"), vdd / 2)
    fb_edges = lockmeas.rising_edges(time_axis, lockmeas.column(table, "v(fb)"), vdd / 2)
    return lockmeas.phase_errors(ref_edges, fb_edges, period)


def less_hold(edges, errors, hold_edges, hold_errors, period=PERIOD):
    """Step run's phase errors less those of the run without the step, edge by edge.

    The runs start alike, so whatever the loop does without the step (the pull towards its static
    phase error) cancels, and what is left is the response to the step alone.
    """
    hold_edges = np.asarray(hold_edges, dtype=float)
    nearest = np.clip(np.searchsorted(hold_edges, edges), 1, len(hold_edges) - 1)
    nearest = np.where(np.abs(hold_edges[nearest - 1] - edges) < np.abs(hold_edges[nearest] - edges), nearest - 1, nearest)
    apart = np.abs(hold_edges[nearest] - edges)
    if np.any(apart > period / 4):
        k = int(np.argmax(apart > period / 4))
        raise AgreeError(f"reference edge at {edges[k] * 1e9:.3f} ns has no partner in the run without the step")
    return np.asarray(errors) - np.asarray(hold_errors)[nearest]


def measure(table, step_at, step, model_times, model_error, vdd, period=PERIOD, window=WINDOW, hold=None):
    """Figures of one transistor run's wrdata table against the model's response to the same step.

    With hold, the table of the same run without the step, the two runs' errors are subtracted
    before the locked error before the step is removed.
    """
    edges, errors = reference_errors(table, vdd, period)
    if hold is not None:
        errors = less_hold(edges, errors, *reference_errors(hold, vdd, period), period)
    times, response, locked = step_response(edges, errors, step_at, step, window, period)
    figures = compare(times, response, model_times, model_error)
    return figures | locked, (times, response, np.interp(times, model_times, model_error))


# ---------------------------------------------------------------- decks

def instance(path=ROOT / "spice" / "pll.sp"):
    """The top level's instance, wired by port name from its own .subckt line."""
    match = re.search(r"(?im)^\.subckt\s+pll\s+(.*)$", Path(path).read_text())
    if not match:
        raise SystemExit(f"{path}: no .subckt pll line")
    ports = match[1].split()
    unknown = [port for port in ports if port not in INPUTS | OUTPUTS | set(RAILS)]
    if unknown:
        raise SystemExit(f"{path}: the bench does not know how to drive port(s) {', '.join(unknown)}")
    missing = [port for port in ("ref", "fb", "cp_en", "presetb", "vdd", "vss") if port not in ports]
    if missing:
        raise SystemExit(f"{path}: port(s) {', '.join(missing)} missing")
    return ports, "xpll " + " ".join(RAILS.get(port, port) for port in ports) + " pll"


def bits(code):
    return [(code >> bit) & 1 for bit in range(7)]


def pwl_lines(name, node, points):
    """A PWL source written over continuation lines."""
    pairs = [f"{t:.6e} {v:.6g}" for t, v in points]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[start:start + 6]))
    lines.append("+ )")
    return lines


def reference_points(vdd, edges, period=PERIOD, edge=20e-12):
    """PWL corners of a clock whose rising edges cross vdd/2 at the given times, high for half a period."""
    points = [(0.0, 0.0)]
    for t in edges:
        fall = t + period / 2
        points += [(t - edge / 2, 0.0), (t + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    return points


def sources(vdd, code, enable_at, vc_lock, ref_edges=None, held=None):
    """Every control through 1 kOhm and the reference through 200 Ohm with 20 ps edges, as the lock bench drives them."""
    ports, line = instance()
    levels = dict(m0=M0, m1=M1, bias_en=1, vco_en=1, presetb=1, preset=0, out_en=1,
                  **{f"b{bit}": value for bit, value in enumerate(bits(code))})
    lines = [f"Vdd vdd 0 {vdd}"]
    for name in ports:
        if name in levels:
            lines += [f"V{name} {name}_s 0 {vdd * levels[name]}", f"R{name} {name}_s {name} 1k"]
    enable = "0" if enable_at is None else f"pwl(0 0 {enable_at:.6e} 0 {enable_at + 20e-12:.6e} {vdd})"
    lines += [f"Vcp_en cp_en_s 0 {enable}", "Rcp_en cp_en_s cp_en 1k"]
    if ref_edges is None:
        lines.append("Vref ref_s 0 0")
    else:
        lines += pwl_lines("Vref", "ref_s", reference_points(vdd, ref_edges))
    lines += ["Rref ref_s ref 200", line, "Cload clk_out 0 30f"]

    # Start in lock: preset released from the start and C2 charged to the locked vc, so the operating
    # point holds vc there. The ring, dividers and comparators start as every whole deck does.
    lines.append(f".ic v(xpll.vc)={vc_lock:.6f}")
    if held:
        lines.append(".ic " + " ".join(f"v(xpll.{node})={value:.6f}" for node, value in held.items()))
    blocks = ("xdiv2", "xdiv69", "xvcwin") if "hi" in ports else ("xdiv2", "xdiv69")
    lines.append(ring.start(vdd, "xpll.", blocks))
    return lines


def deck(header, netlist, body, control, title="PLL phase-step bench"):
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}", f".include {ROOT}/spice/pll.sp",
                      lock.OP_OPTIONS, *body, ".control", "set num_threads=1", *control,
                      ".endc", ".end", ""])


def points_of(log):
    found = re.search(r"(?m)^\s*No\. of Data Rows\s*:\s*(\d+)", log)
    if not found:
        raise SystemExit("the log gives no point count")
    return int(found[1])


# ---------------------------------------------------------------- fit at this corner

def ring_frequency(folder, header, netlist, vdd, code, vc_points, windows, name):
    """Ring alone on its bias and loads: mean frequency in each window, vc following vc_points."""
    vc = "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in vc_points) + ")"
    text = ring.circuit(vdd, f"* ring at code {code}", code=code, vc=vc, header=header, netlist=netlist)
    stop = windows[-1][1] + 0.1e-9
    text += "\n".join([".control", "set num_threads=1", f"tran 0.5p {stop:.6e} 0 {ring.step(1 / TARGET):.4g}",
                       "let vd = v(out) - v(outb)", "set wr_singlescale", "set wr_vecnames",
                       f"wrdata {name}.txt vd", ".endc", ".end", ""])
    blockrun.ngspice(folder, text, name, 10)
    table = lockmeas.read_table(folder / f"{name}.txt")
    crossings = lockmeas.rising_edges(lockmeas.column(table, "time"), lockmeas.column(table, "vd"), 0.0)
    frequencies = []
    for start, stop in windows:
        inside = crossings[(crossings >= start) & (crossings <= stop)]
        if len(inside) < RING_PERIODS + 1:
            raise SystemExit(f"{name}: {len(inside) - 1 if len(inside) else 0} ring periods between "
                             f"{start * 1e9:.2f} and {stop * 1e9:.2f} ns")
        frequencies.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return frequencies


def pick_band(folder, header, netlist, vdd):
    """Binary search for the code nearest the target at vc = vdd/2, as the band search would."""
    memo = {}
    window = (RING_START, RING_START + 6e-9)

    def frequency(code):
        if code not in memo:
            memo[code] = ring_frequency(folder, header, netlist, vdd, code, [(0, vdd / 2)], [window], f"band_{code}")[0]
        return memo[code]

    low, high = 0, 127
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) >= TARGET:
            low = middle
        else:
            high = middle
    code = min((low, high), key=lambda one: abs(frequency(one) - TARGET))
    return code, frequency(code)


def ring_gain(folder, header, netlist, vdd, code, center, name="kvco"):
    """Frequency at vc = center and the gain over center +- 25 mV, from one continuous ring run."""
    levels = (center - KVCO_SWING, center, center + KVCO_SWING)
    points, windows, start = [], [], 0.0
    for index, level in enumerate(levels):
        hold = KVCO_HOLD if index else KVCO_FIRST
        points += [(start, level), (start + hold, level)]
        windows.append((start + hold - KVCO_WINDOW, start + hold))
        start += hold + 20e-12
    points.append((start + 1e-9, levels[-1]))
    low, middle, high = ring_frequency(folder, header, netlist, vdd, code, points, windows, name)
    return middle, (high - low) / (2 * KVCO_SWING)


def local_gain(folder, header, netlist, vdd, code):
    """The ring's gain where this run will lock: first about vdd/2, then about the vc that puts the
    ring at the target, whose local slope can differ from the middle's by a third near the window's
    edges. Returns that vc and the gain there."""
    f_middle, kvco = ring_gain(folder, header, netlist, vdd, code, vdd / 2)
    if kvco <= 0:
        raise SystemExit(f"ring gain {kvco:.3g} Hz/V at code {code} is not positive")
    vc_start = vdd / 2 + (TARGET - f_middle) / kvco
    if abs(vc_start - vdd / 2) <= KVCO_SWING:
        return vc_start, kvco
    f_local, kvco = ring_gain(folder, header, netlist, vdd, code, vc_start, "kvco_local")
    if kvco <= 0:
        raise SystemExit(f"ring gain {kvco:.3g} Hz/V at code {code} and {vc_start:.3f} V is not positive")
    return vc_start + (TARGET - f_local) / kvco, kvco


def block_values(folder, header, netlist, vdd, vc_lock, cscale):
    """Pump currents at the locked vc, the op-amp's gain and unity-gain frequency, and the parasitic on vc."""
    half, high = f"{vdd / 2:.6g}", f"{vdd:.6g}"
    text = f"""* pumps, op-amp and vc load
.include {header}
.include {netlist}
.options method=trap
Vdd vdd 0 {high}
Vbe be 0 {high}
Von son 0 {high}
Voff soff 0 0
Rupon son upon 1k
Rupoff soff upoff 1k
Rupbon soff upbon 1k
Rupboff son upboff 1k

* bias blocks, unused outputs into diodes
Xb1 be i1int i1lp i1amp i1vco vref1 vdd 0 bias
Xb2 be i2int i2lp i2amp i2vco vref2 vdd 0 bias
Xb3 be i3int i3lp i3amp i3vco vref3 vdd 0 bias
N1vco i1vco i1vco 0 0 nmos_lvt l=40n nfin=2
N1amp i1amp i1amp 0 0 nmos_lvt l=40n nfin=2
N2vco i2vco i2vco 0 0 nmos_lvt l=40n nfin=2
N2amp i2amp i2amp 0 0 nmos_lvt l=40n nfin=2
N3lp i3lp i3lp 0 0 nmos_lvt l=40n nfin=2

* pumps up and down, integration output at the locked vc, lowpass output at vref
Xintup upon upbon upoff upboff son hintup i1int vdd 0 cp_int
Xlpup upon upbon upoff upboff son hlpup i1lp vdd 0 cp_lp
Xintdn upoff upboff upon upbon son hintdn i2int vdd 0 cp_int
Xlpdn upoff upboff upon upbon son hlpdn i2lp vdd 0 cp_lp
Vintup hintup 0 {vc_lock:.6g}
Vintdn hintdn 0 {vc_lock:.6g}
Vlpup hlpup 0 {half}
Vlpdn hlpdn 0 {half}

* vc node: pump off, the ring's input, C2 to an AC-grounded vlp, the wire
Xintoff upoff upboff upoff upboff son vcp i3int vdd 0 cp_int
Vvcp vcp 0 dc {vc_lock:.6g} ac 1
Xring vcp i3vco 0 0 0 0 0 0 0 son r_out r_outb r_outq r_outqb vdd 0 vco
Xlpfp vgp vlpp vcp soff son vdd 0 lpf
Vlpp vlpp 0 {half}
Vvgp vgp 0 {half}
Cw_vcp vcp 0 {{1f*wscale}}

* op-amp loop gain, broken at the inverting input inside the filter's feedback
Xamp vref3 inna vlpa i3amp vdd 0 opamp
Vinj inna vga dc 0 ac 1
Xlpfa vga vlpa vca soff son vdd 0 lpf
Cpump vga 0 {{1f*wscale}}
Rdc vca vlpa 1g

.control
set num_threads=1
op
let int_up = i(vintup)
let int_dn = i(vintdn)
let lp_up = i(vlpup)
let lp_dn = i(vlpdn)
echo AGREE int_up $&int_up
echo AGREE int_dn $&int_dn
echo AGREE lp_up $&lp_up
echo AGREE lp_dn $&lp_dn
ac dec 20 1k 10g
let gain = mag(v(vlpa)/v(inna))
let cvc = imag(-i(vvcp))/(2*pi*real(frequency))
let fr = real(frequency)
set wr_singlescale
set wr_vecnames
wrdata blocks.txt fr gain cvc
.endc
.end
"""
    log = blockrun.ngspice(folder, text, "blocks", 5)
    values = {}
    for name in ("int_up", "int_dn", "lp_up", "lp_dn"):
        found = re.search(rf"(?m)^AGREE {name} (\S+)", log)
        if not found:
            raise SystemExit(f"blocks: no value of {name}")
        values[name] = abs(float(found[1]))
        if not (math.isfinite(values[name]) and values[name] > 0):
            raise SystemExit(f"blocks: pump current {name} is {values[name]}")
    table = lockmeas.read_table(folder / "blocks.txt")
    f = lockmeas.column(table, "fr")
    gain = lockmeas.column(table, "gain")
    cvc = lockmeas.column(table, "cvc")
    if not gain[0] > 1:
        raise SystemExit(f"blocks: op-amp loop gain {gain[0]:.3g} at {f[0]:.3g} Hz")
    below = np.nonzero(gain < 1)[0]
    if not len(below):
        raise SystemExit("blocks: the op-amp's loop gain never falls through 1")
    k = below[0]
    unity = 10 ** np.interp(0.0, [math.log10(gain[k]), math.log10(gain[k - 1])], [math.log10(f[k]), math.log10(f[k - 1])])
    at = np.argmin(np.abs(f - 10e6))
    return {"icp_int": (values["int_up"] + values["int_dn"]) / 2, "icp_lp": (values["lp_up"] + values["lp_dn"]) / 2,
            "icp_int_up": values["int_up"], "icp_int_dn": values["int_dn"],
            "a0": float(gain[0]), "f_unity": float(unity), "c_vc": float(cvc[at])}


def netlist_filter(rscale, cscale, path=ROOT / "spice" / "lpf.sp"):
    """R1, C1 and C2 as written in the filter's netlist, with the corner's scales."""
    text = Path(path).read_text()
    values = {}
    for name, scale, unit in (("R1", rscale, "k"), ("C1", cscale, "p"), ("C2", cscale, "p")):
        found = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+\{{([\d.]+){unit}\*[rc]scale\}}", text)
        if not found:
            raise SystemExit(f"{path}: no {name} of the form {{value{unit}*scale}}")
        values[name.lower()] = float(found[1]) * {"k": 1e3, "p": 1e-12}[unit] * scale
    return values


# ---------------------------------------------------------------- whole deck

def simulate(folder, name, minutes, text_at, vc_ic):
    """Run the deck that text_at(vc) writes."""
    return blockrun.ngspice(folder, text_at(vc_ic), name, minutes)


def prerun(folder, header, netlist, vdd, code, vc_ic, name, ref_edges=None, enable_at=None, stop=None, held=None):
    """Whole deck from the locked start state, the detector disabled unless enable_at falls inside the run."""
    stop = stop or T_SETTLE + PRERUN_MEASURE
    control = ["save v(xpll.out) v(xpll.outb) v(fb) v(ref) v(xpll.vc) v(xpll.vlp) v(xpll.vg)",
               f"tran 2p {stop:.6e} 0 {MAX_STEP:.4g}", "let vd = v(xpll.out) - v(xpll.outb)",
               "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt vd v(fb) v(ref) v(xpll.vc) v(xpll.vlp) v(xpll.vg)"]

    def text_at(vc):
        return deck(header, netlist, sources(vdd, code, enable_at, vc, ref_edges, held), control)

    log = simulate(folder, name, 20, text_at, vc_ic)
    return lockmeas.read_table(folder / f"{name}.txt"), points_of(log)


def ring_and_feedback(table, vdd, stop):
    """Ring frequency over the run's last 8 ns, and the feedback edges."""
    t = lockmeas.column(table, "time")
    crossings = lockmeas.rising_edges(t, lockmeas.column(table, "vd"), 0.0)
    inside = crossings[crossings >= stop - PRERUN_MEASURE]
    if len(inside) < 10:
        raise SystemExit(f"{len(inside)} ring edges in the prerun's last {PRERUN_MEASURE * 1e9:g} ns")
    frequency = (len(inside) - 1) / (inside[-1] - inside[0])
    return frequency, lockmeas.rising_edges(t, lockmeas.column(table, "v(fb)"), vdd / 2)


def first_edge(fb):
    """Index of the first feedback edge after the settling time."""
    later = np.nonzero(np.asarray(fb) > T_SETTLE)[0]
    if not len(later):
        raise SystemExit("the prerun has no feedback edge after the settling time")
    return int(later[0])


def lock_point(folder, header, netlist, vdd, code, vc_start, kvco, params):
    """Start state of the step run: vc on C2, the static phase error, and the feedback edges of the deck started there.

    The ring's vc for N x fref is found by Newton steps on the whole deck with the detector
    disabled. In lock the loop rests at the static phase error, where the integration pump adds no
    net charge, and there the lowpass pump's mean current moves vlp (about -2.5 mV at ss_hot). Started
    at zero phase error the deck would pull in slowly towards that rest through the step's window,
    so the short enabled run also gives the rest from C2's charge a cycle, the reference starts that
    far from the feedback edges, and C2 starts without vlp's move.
    """
    stop = T_SETTLE + PRERUN_MEASURE
    vc_lock, history = vc_start, []
    for attempt in range(PRERUNS):
        table, points = prerun(folder, header, netlist, vdd, code, vc_lock, f"prerun{attempt}")
        frequency, fb = ring_and_feedback(table, vdd, stop)
        history.append((vc_lock, fb))
        if abs(frequency / TARGET - 1) <= FREQUENCY_TOLERANCE:
            break
        vc_lock += (TARGET - frequency) / kvco
    else:
        raise SystemExit(f"the whole deck's ring is {(frequency / TARGET - 1) * 1e6:.0f} ppm off "
                         f"{TARGET / 1e9:g} GHz after {PRERUNS} preruns")

    # vlp and vg start where the operating point put them with the detector disabled
    t = lockmeas.column(table, "time")
    held = {node: lockmeas.window_mean(t, lockmeas.column(table, f"v(xpll.{node})"), stop - 1e-9, stop)
            for node in ("vlp", "vg")}

    index = first_edge(fb)
    first = fb[index]
    enable = first - ENABLE_LEAD
    table, _ = prerun(folder, header, netlist, vdd, code, vc_lock, "enabled",
                      [first + k * PERIOD for k in range(SHIFT_CYCLES + 2)], enable,
                      first + (SHIFT_CYCLES + 1.5) * PERIOD, held)
    rest = lockmeas.static_start(*(lockmeas.column(table, name) for name in ("time", "v(ref)", "v(fb)", "v(xpll.vc)",
                                                                             "v(xpll.vlp)")),
                                 vdd, first, enable, SHIFT_CYCLES, params, PERIOD, C2_SAMPLE)

    # The feedback edge moves by 2 to 4 ps a mV of start vc. Interpolated between the last two
    # preruns it fell within 0.3 ps of the step run's own edge at every corner. A deck that starts
    # within tolerance at once has only one prerun, so it runs again at vc_ic.
    vc_ic = vc_lock - rest["resting_shift"]
    if len(history) >= 2:
        start = lockmeas.edge_at(vc_ic, history[-2:], index, PERIOD)
    else:
        table, _ = prerun(folder, header, netlist, vdd, code, vc_ic, "shifted", held=held)
        fb = ring_and_feedback(table, vdd, stop)[1]
        start = fb[first_edge(fb)]
        history.append((vc_ic, fb))
    return rest | {"vc_ic": vc_ic, "vc_lock": vc_lock, "frequency": frequency, "first": start,
                   "edge_shift": start - first, "preruns": len(history), "held": held}


def step_run(folder, header, netlist, vdd, code, vc_ic, first, step, held, name="step", offset=0.0):
    """Lock run: the first reference edge offset from a predicted feedback edge, then the phase step.

    offset is the static phase error (t_fb - t_ref) the run starts at.
    """
    count = PRE_CYCLES + int(round(WINDOW / PERIOD)) + 2
    ref_edges = [first - offset + k * PERIOD + (step if k >= PRE_CYCLES else 0.0) for k in range(count)]
    step_at = ref_edges[PRE_CYCLES]
    # half a period past the window's last reference edge, which leaves its feedback edge inside
    stop = step_at + WINDOW - PERIOD / 2
    control = ["save v(ref) v(fb) v(xpll.vc)", f"tran 2p {stop:.6e} 0 {MAX_STEP:.4g}",
               "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt v(ref) v(fb) v(xpll.vc)"]

    def text_at(vc):
        return deck(header, netlist, sources(vdd, code, first - ENABLE_LEAD, vc, ref_edges, held), control)

    log = simulate(folder, name, 60, text_at, vc_ic)
    return step_at, points_of(log)


def model_loop(params):
    """The linear loop with the corner's fitted pumps, op-amp, filter, vc load and ring gain."""
    return loopmodel.Loop(r1=params["r1"], c1=params["c1"], c2=params["c2"], b=params["icp_lp"] / params["icp_int"],
                          i_cp=params["icp_int"], kvco=params["kvco"], n=DIVIDE, a0=params["a0"],
                          f_unity=params["f_unity"], cp=params["cp"])


def model_response(params, step, window=WINDOW):
    loop = model_loop(params)
    times, error = loopmodel.phase_error_step(loop, step=step, t_stop=window + 2 * PERIOD, dt=MODEL_DT)
    return loop, times, error


def cpu_seconds():
    used = os.times()
    return used.user + used.system + used.children_user + used.children_system


def environment():
    folder = blockrun.signoff_folder("agree bench", ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                                     "SIGNOFF_RSCALE", "SIGNOFF_CSCALE"))
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder, float(os.environ["SIGNOFF_VDD"]),
            float(os.environ["SIGNOFF_RSCALE"]), float(os.environ["SIGNOFF_CSCALE"]))


def slice_only(header, netlist, folder, vdd, code, span):
    """Points and CPU of a slice of the whole deck, started as the step run starts."""
    began = cpu_seconds()
    body = sources(vdd, code, 2e-9, vdd / 2, [3e-9 + k * PERIOD for k in range(int(span / PERIOD) + 1)])
    control = [f"tran 2p {span:.6e} 0 {MAX_STEP:.4g}"]
    log = blockrun.ngspice(folder, deck(header, netlist, body, control), "slice", 30)
    used, points = cpu_seconds() - began, points_of(log)
    full = T_SETTLE + PRE_CYCLES * PERIOD + WINDOW
    print(f"slice_ns = {span * 1e9:g}\nslice_points = {points}\nslice_cpu_s = {used:.4g}\n"
          f"cpu_ms_per_point = {used / points * 1e3:.4g}\nstep_run_estimate_min = {used / span * full / 60:.4g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slice", type=float, help="only time a slice of this many ns of the whole deck")
    parser.add_argument("--code", type=int, default=39, help="band code of the slice")
    parser.add_argument("--step-ps", type=float, default=PHASE_STEP * 1e12, help="reference phase step")
    parser.add_argument("--hold", action="store_true",
                        help="subtract a second run from the same start without the step")
    parser.add_argument("--zero-start", action="store_true",
                        help="start at zero phase error instead of the static phase error")
    args = parser.parse_args()
    header, netlist, folder, vdd, rscale, cscale = environment()
    if args.slice:
        slice_only(header, netlist, folder, vdd, args.code, args.slice * 1e-9)
        return
    started, began = time.time(), cpu_seconds()

    # fit: band, ring gain, pumps, op-amp, filter
    code, band_frequency = pick_band(folder, header, netlist, vdd)
    vc_start, kvco = local_gain(folder, header, netlist, vdd, code)
    blocks = block_values(folder, header, netlist, vdd, vc_start, cscale)
    params = netlist_filter(rscale, cscale) | blocks | {"kvco": kvco}
    params["cp"] = blocks["c_vc"] - params["c2"]
    if params["cp"] < 0:
        raise SystemExit(f"the capacitance on vc, {blocks['c_vc'] * 1e15:.1f} fF, is below C2")
    fit_cpu = cpu_seconds() - began

    # whole deck: locked vc, then the step
    start = lock_point(folder, header, netlist, vdd, code, vc_start, kvco, params)
    offset = 0.0 if args.zero_start else start["static_error"]
    if args.zero_start:
        start["vc_ic"] += start["resting_shift"] - start["vlp_shift"]
    step = -args.step_ps * 1e-12  # later reference edges: fb now leads, a negative error
    step_at, points = step_run(folder, header, netlist, vdd, code, start["vc_ic"], start["first"],
                               args.step_ps * 1e-12, start["held"], offset=offset)

    hold = None
    if args.hold:
        _, hold_points = step_run(folder, header, netlist, vdd, code, start["vc_ic"], start["first"], 0.0,
                                  start["held"], "hold", offset)
        hold = lockmeas.read_table(folder / "hold.txt")
        points += hold_points

    loop, model_times, model_error = model_response(params, step)
    table = lockmeas.read_table(folder / "step.txt")
    figures, (times, transistor, model) = measure(table, step_at, step, model_times, model_error, vdd, hold=hold)
    np.savetxt(folder / "response.txt", np.column_stack([times * 1e9, transistor * 1e12, model * 1e12]),
               header="t_ns transistor_ps model_ps", fmt="%.6g")
    (folder / "params.json").write_text(json.dumps(params | {"code": code, "vc_ic": start["vc_ic"]}, indent=1) + "\n")

    figures |= {
        "band_code": code, "band_ghz": band_frequency / 1e9, "kvco_ghz_per_v": kvco / 1e9,
        "icp_int_ua": params["icp_int"] * 1e6, "icp_lp_ua": params["icp_lp"] * 1e6,
        "pump_ratio": params["icp_lp"] / params["icp_int"], "opamp_gain_db": 20 * math.log10(params["a0"]),
        "opamp_ugf_mhz": params["f_unity"] / 1e6, "cp_ff": params["cp"] * 1e15,
        "r1_kohm": params["r1"] / 1e3, "c1_pf": params["c1"] * 1e12, "c2_pf": params["c2"] * 1e12,
        "model_bandwidth_mhz": loopmodel.unity_gain_frequency(loop) / 1e6,
        "model_phase_margin_deg": loopmodel.phase_margin(loop),
        "vc_lock_v": start["vc_lock"], "vlp_shift_mv": start["vlp_shift"] * 1e3,
        "lock_frequency_ppm": (start["frequency"] / TARGET - 1) * 1e6,
        "start_edge_shift_ps": start["edge_shift"] * 1e12, "preruns": start["preruns"],
        "static_error_ps": start["static_error"] * 1e12, "enabled_error_ps": start["enabled_error"] * 1e12,
        "enabled_charge_fc": start["enabled_charge"] * 1e15, "start_offset_ps": offset * 1e12,
        "resting_shift_mv": start["resting_shift"] * 1e3,
        "step_ps": args.step_ps, "hold_run": int(args.hold), "points": points, "fit_cpu_s": fit_cpu,
        "cpu_s": cpu_seconds() - began, "wall_s": time.time() - started,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (AgreeError, lockmeas.MeasurementError, ValueError) as problem:
        raise SystemExit(f"agree: {problem}")
