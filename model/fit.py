#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Loop model parameters fitted to the blocks on transistors at one corner."""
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

import ring  # noqa: E402
from blockrun import FAILURE, ngspice, spiceinit  # noqa: E402

FREF = 250e6
CHANNELS = (12, 14, 16, 18)
WINDOW = (0.33, 0.67)
# Three sigma of a window comparator's offset: its input pair is two 4-fin devices at 15 mV / sqrt(fins)
# each. Drift tracking lets vc rest this far beyond either edge, so the ring is fitted out to there.
EDGE_OFFSET = 3 * math.sqrt(2) * 15e-3 / math.sqrt(4)
# Half the span of the secant that gives the local slope at each judged edge
EDGE_STEP = 10e-3
# Interior points of the tuning curve, as shares of vdd; the slope peaks near the middle of the window
INTERIOR = (0.33, 0.4167, 0.5, 0.5833, 0.67)
ENDS = (-40.0, 125.0)
BITS = 7
ONE_BIT_CODES = (0,) + tuple(1 << bit for bit in range(BITS))
TOP = (1 << BITS) - 1
# the whole bank as well, for the bits' interaction
BIT_RUN_CODES = ONE_BIT_CODES + (TOP,)
FAILED = re.compile(FAILURE.pattern + r"|no such (variable|vector)|bad syntax", re.I | re.M)
# A DC path on every node, as ring.start gives the ring decks. With 1e12 the timing deck's operating
# point failed at ss -40 C 0.665 V, as the whole deck's had. The blocks deck reads the leakage on vc
# (about 0.17 nA), which 1e10 would move by 35 pA, so it keeps 1e12, and it solves at every corner and
# temperature of the fit.
DC_PATH = f".options rshunt={ring.RSHUNT:g}\n"
LEAKAGE_DC_PATH = ".options rshunt=1e12\n"

# ring runs
# The bank's floating nodes settle from the operating point with a time constant near 1 ns,
# so the first window waits 4 ns. A band or vc step settles within a few periods.
START = 4e-9
CODE_SETTLE = 1.5e-9
# The tuning curve's first windows wait longer, because its lowest level sets the local slope at the
# lower edge from 20 mV of vc (about 0.4 % of f). At ss -40 C the ring was still 0.10 % fast 4 ns
# after its start and 0.006 % after 10 ns, and 0.03 % off 2 ns after a band change and 0.003 % after 3.
CURVE_START = 10e-9
CURVE_CODE_SETTLE = 3e-9
VC_SETTLE = 1.2e-9
PERIODS = 3
SLACK = 1.3
# Code-0 period guesses: the bit run's windows are sized from the first and, when they hold
# too few periods, once more from the second; the last bounds its time step
CODE0_GUESSES = (230e-12, 380e-12)
FASTEST_CODE0 = 110e-12
CONFIRM_TRIES = 4
# The bias settles within 0.7 us of en and the ring's tail, through its bypass, within 1.5 us at every
# corner and both temperature ends. The 30 us runs we had gave the same times when cut at 5 us.
BIAS_RUN = 10e-6
BIAS_EN = 10e-9
BIAS_EDGE = 20e-12
# The bias core starts within 15 ns of en, and the ring's reference takes about 10 ns to charge the
# ring's diode and filter. The kit's models have no Newton limiting in ngspice, and a step across
# the edge or that start diverged to NaN on every node, from which no smaller step recovered. The
# enable source therefore carries a point every START_STEP from the start of its edge for
# START_SPAN, and each point is a breakpoint that holds the step there.
START_STEP = 2e-12
START_SPAN = 25e-9
# a start-up's final value is the mean of its last tenth, which must hold within 0.1 %
TAIL_SHARE = 0.1
FLAT = 1e-3


class FitError(Exception):
    pass


class ShortWindow(FitError):
    pass


# ---------------------------------------------------------------- measurement

def rising_crossings(t, v):
    """Times where v rises through zero, by linear interpolation between points."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise FitError("a waveform needs matching time and value vectors")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise FitError("the waveform holds a value that is not finite")
    index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def window_period(crossings, start, stop, periods=PERIODS):
    """Mean period of the whole periods between start and stop, at least `periods` of them."""
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if len(inside) < periods + 1:
        raise ShortWindow(f"{len(inside) - 1 if len(inside) else 0} whole periods between "
                          f"{start * 1e9:.3f} and {stop * 1e9:.3f} ns, {periods} needed")
    return (inside[-1] - inside[0]) / (len(inside) - 1)


def quarter_phase(crossings, quadrature, start, period):
    """Where outq crosses after out, as a share of the period: 0.75 in the ring's fundamental mode."""
    first = crossings[crossings >= start]
    if not len(first):
        raise FitError("no crossing of out after the window's start")
    later = quadrature[quadrature > first[0]]
    if not len(later):
        raise FitError("no crossing of outq after that of out")
    return (later[0] - first[0]) / period


def tuning_levels(vdd):
    """Control voltages of the fitted tuning curve, rising.

    The first and last pairs straddle the judged edges (the window's edges moved outward by three
    sigma of the comparators' offsets), so that their secants are the local slopes there.
    """
    low = WINDOW[0] * vdd - EDGE_OFFSET
    high = WINDOW[1] * vdd + EDGE_OFFSET
    return ((low - EDGE_STEP, low + EDGE_STEP) + tuple(share * vdd for share in INTERIOR)
            + (high - EDGE_STEP, high + EDGE_STEP))


def tuning_slopes(voltages, frequencies):
    """Slope of every segment of the tuning curve, in Hz/V, checked rising and positive."""
    if len(voltages) != len(frequencies) or len(voltages) < 5:
        raise FitError(f"{len(voltages)} control voltages and {len(frequencies)} frequencies, five or more of each expected")
    if not all(math.isfinite(v) for v in voltages) or any(b <= a for a, b in zip(voltages, voltages[1:])):
        raise FitError(f"control voltages {voltages} are not rising")
    if not all(math.isfinite(f) and f > 0 for f in frequencies):
        raise FitError(f"frequencies {frequencies} are not all positive")
    slopes = [(f1 - f0) / (v1 - v0) for v0, v1, f0, f1 in zip(voltages, voltages[1:], frequencies, frequencies[1:])]
    if min(slopes) <= 0:
        raise FitError(f"the tuning curve falls or stalls: segment slopes {[round(s / 1e9, 4) for s in slopes]} GHz/V")
    return slopes


def edge_gains(voltages, frequencies):
    """Local slope at the lower and upper judged edge, and the largest over the smallest segment slope."""
    slopes = tuning_slopes(voltages, frequencies)
    return slopes[0], slopes[-1], max(slopes) / min(slopes)


def bit_weights(periods):
    """Code-0 period, the period added by each band bit, and the bits' interaction.

    The period is p0 + S + k S^2, where S is the sum of the set bits' own periods and k comes
    from the whole bank (code 127). Together the bits add more than the sum of their own
    periods, by 2 % of the period at code 127 when cold and 7 % when hot at tt.
    """
    missing = [code for code in BIT_RUN_CODES if code not in periods]
    if missing:
        raise FitError(f"no period for codes {missing}")
    zero = periods[0]
    weights = [periods[1 << bit] - zero for bit in range(BITS)]
    total = sum(weights)
    if not total > 0:
        raise FitError(f"the band bits add {total * 1e12:.3g} ps in all")
    return zero, weights, (periods[TOP] - zero - total) / total ** 2


def predicted_period(code, zero, weights, curvature=0.0):
    added = sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
    return zero + added + curvature * added ** 2


def calibrate(period_of, target):
    """The band search's pick: MSB first, keep a bit while the ring is still too fast.

    It ends at the code whose period is at least the target while the next faster code's is
    below it (count(c) <= target <= count(c - 1)). reached is False at either end of the bank.
    """
    code = 0
    if period_of(0) >= target:
        return 0, period_of(0) == target
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if period_of(trial) < target:
            code = trial
    if code == TOP:
        return code, False
    return code + 1, True


# ---------------------------------------------------------------- decks

def header_at(text, temp):
    """The corner's header with its own .temp replaced.

    The runs at the ends of the temperature range keep the corner's model include and
    parameters from $SIGNOFF_HEADER and set their own temperature here.
    """
    if not re.search(r"(?im)^\s*\.include\s", text):
        raise FitError("the header has no .include of the models")
    lines = [line for line in text.splitlines() if not re.match(r"(?i)^\s*\.temp\b", line)]
    return "\n".join(lines + [f".temp {temp:g}", ""])


def log_values(log, names):
    """FIT name value lines from a log, every name present and finite."""
    found = {}
    for match in re.finditer(r"(?m)^FIT (\w+) (\S+)\s*$", log):
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise FitError(f"{match[1]} = {match[2]!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"no value of {', '.join(missing)} in the log")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise FitError(f"{', '.join(bad)} not finite")
    return {name: found[name] for name in names}


def read_columns(path, columns):
    """wrdata output as columns, checking its width."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: {error}") from None
    if data.shape[1] != columns or len(data) < 2:
        raise FitError(f"{path}: {data.shape[1]} columns and {len(data)} rows, {columns} columns expected")
    return data


def pwl(points):
    return "pwl(" + " ".join(f"{value:.6g}" for value in points) + ")"


def ring_deck(vdd, title, header, netlist, schedule, step, name):
    """The shared ring deck with its band code and vc stepped through a schedule of (start, code, vc)."""
    stop = schedule[-1][0]
    vc_points = [0.0, schedule[0][2]]
    for (_, _, before), (begin, _, vc) in zip(schedule[:-2], schedule[1:-1]):
        vc_points += [begin, before, begin + ring.BIT_EDGE, vc]
    vc_points += [stop, schedule[-2][2]]
    changes = [(begin, code) for begin, code, _ in schedule[:-1]]
    text = ring.circuit(vdd, title, vc=pwl(vc_points), header=header, netlist=netlist, changes=changes)
    control = [".control", f"tran 0.5p {stop:.6g} 0 {step:.4g}", "let vd = v(out) - v(outb)",
               "let vq = v(outq) - v(outqb)", f"wrdata {name}.txt vd vq", ".endc", ".end", ""]
    return text + "\n".join(control)


def run_deck(context, text, name, minutes=10):
    """One ngspice run in the fit's folder, with its CPU and wall time kept for the profile."""
    before, wall = os.times(), time.time()
    try:
        log = ngspice(context["folder"], text, name, minutes=minutes, failure=FAILED)
    except SystemExit as failure:
        raise FitError(str(failure)) from None
    after = os.times()
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    context.setdefault("runs", []).append({"name": name, "cpu_s": round(cpu, 2), "wall_s": round(time.time() - wall, 2),
                                           "points": table_rows(context["folder"] / f"{name}.txt")})
    return log


def table_rows(path):
    """Rows of a wrdata table, one for each accepted time point, or None for a deck that writes none."""
    try:
        with open(path) as handle:
            return sum(1 for line in handle if line.strip())
    except OSError:
        return None


def ring_windows(folder, name, windows):
    """Period in each (start of measurement, end) window, with the ring's mode checked in each."""
    data = read_columns(folder / f"{name}.txt", 4)
    crossings = rising_crossings(data[:, 0], data[:, 1])
    quadrature = rising_crossings(data[:, 2], data[:, 3])
    periods = []
    for start, stop in windows:
        period = window_period(crossings, start, stop)
        quarter = quarter_phase(crossings, quadrature, start, period)
        if not 0.65 < quarter < 0.85:
            raise FitError(f"{name}: outq at {quarter:.3f} of a period after out, not 0.75")
        periods.append(period)
    return periods


def bit_run(context, temp):
    """Codes with at most one bit set, and code 127, at vc = vdd/2 in one continuous run."""
    for attempt, code0 in enumerate(CODE0_GUESSES):
        try:
            return bit_schedule_run(context, temp, code0, attempt + 1)
        except ShortWindow:
            if attempt == len(CODE0_GUESSES) - 1:
                raise


def bit_schedule_run(context, temp, code0, attempt):
    vdd = context["vdd"]
    schedule, windows, time_now = [], [], 0.0
    for index, code in enumerate(BIT_RUN_CODES):
        guess = code0 * (1 + 2.4 * code / 127)
        settle = START if index == 0 else max(0.4e-9, 2 * guess)
        length = settle + (PERIODS + SLACK) * guess
        schedule.append((time_now, code, vdd / 2))
        windows.append((time_now + settle, time_now + length))
        time_now += length
    schedule.append((time_now, 0, vdd / 2))
    name = f"bits_{temp:g}_{attempt}"
    step = ring.step(FASTEST_CODE0)
    run_deck(context, ring_deck(vdd, f"ring band bits at {temp:g} C", context["headers"][temp], context["netlist"],
                                schedule, step, name), name)
    periods = dict(zip(BIT_RUN_CODES, ring_windows(context["folder"], name, windows)))
    if periods[0] < FASTEST_CODE0:
        raise FitError(f"code 0 runs at {periods[0] * 1e12:.1f} ps, under the {FASTEST_CODE0 * 1e12:.0f} ps "
                       "that the bit run's step is sized for")
    return periods


def levels_run(context, temp, picks, tag, levels):
    """f at each of `levels` at each channel's code, in one continuous run; {channel: [f]}."""
    vdd = context["vdd"]
    schedule, windows, time_now = [], [], 0.0
    for index, (channel, code) in enumerate(picks.items()):
        guess = 1.3 / (channel * FREF)
        for level_index, vc in enumerate(levels):
            if level_index == 0 and len(levels) == 1:
                settle = START if index == 0 else CODE_SETTLE
            elif level_index == 0:
                settle = CURVE_START if index == 0 else CURVE_CODE_SETTLE
            else:
                settle = VC_SETTLE
            length = settle + (PERIODS + SLACK) * guess
            schedule.append((time_now, code, vc))
            windows.append((time_now + settle, time_now + length))
            time_now += length
    schedule.append((time_now, 0, vdd / 2))
    # the fastest window: the top level of the fastest channel, 1.4 times its channel frequency at most
    fastest = min(1 / (channel * FREF) for channel in picks) / 1.4
    name = f"{tag}_{temp:g}"
    run_deck(context, ring_deck(vdd, f"ring channel bands at {temp:g} C", context["headers"][temp],
                                context["netlist"], schedule, ring.step(fastest), name), name)
    periods = ring_windows(context["folder"], name, windows)
    count = len(levels)
    return {channel: [1 / period for period in periods[count * index:count * index + count]]
            for index, channel in enumerate(picks)}


def band_confirmed(target, code, measured, lsb):
    """A band is confirmed when it runs at or below the channel's frequency at vc = vdd/2 and
    either its faster neighbour was measured at or above it, or it sits within two
    least-significant steps of it."""
    f = measured[code]
    if f > target:
        return False
    if code - 1 in measured:
        return measured[code - 1] >= target
    return f >= target * (1 - 2 * lsb)


def next_code(measured, target, model):
    """The next code to try for a channel from the periods measured so far.

    With two or more codes measured, the period is interpolated (or extrapolated) in code
    between the two measured codes nearest the target. With one, the model is shifted to
    pass through it.
    """
    codes = sorted(measured, key=lambda code: abs(measured[code] - target))[:2]
    if len(codes) == 2 and measured[codes[0]] != measured[codes[1]]:
        first, second = sorted(codes)
        slope = (measured[second] - measured[first]) / (second - first)
        if slope > 0:
            estimate = first + (target - measured[first]) / slope
            return min(max(math.ceil(estimate - 1e-6), 0), TOP)
    code = codes[0]
    offset = measured[code] - model(code)
    return calibrate(lambda trial: model(trial) + offset, target)[0]


def fit_ring(context, temp):
    """Bit weights from the bit run, each channel's band predicted and confirmed at vdd/2, then
    the confirmed bands' tuning curves over the judged span."""
    vdd = context["vdd"]
    periods = bit_run(context, temp)
    zero, weights, curvature = bit_weights(periods)

    def model(code):
        return predicted_period(code, zero, weights, curvature)

    picks = {channel: calibrate(model, 1 / (channel * FREF)) for channel in CHANNELS}
    measured = {channel: {} for channel in CHANNELS}
    channels = {}
    for attempt in range(CONFIRM_TRIES):
        pending = [channel for channel in CHANNELS if channel not in channels]
        if not pending:
            break
        middle = levels_run(context, temp, {channel: picks[channel][0] for channel in pending}, f"confirm_try{attempt + 1}",
                            (vdd / 2,))
        for channel in pending:
            code, in_bank = picks[channel]
            f = middle[channel][0]
            target = channel * FREF
            measured[channel][code] = 1 / f
            frequencies = {known: 1 / period for known, period in measured[channel].items()}
            if in_bank:
                done = band_confirmed(target, code, frequencies, weights[0] * f)
            else:
                # beyond the bank by the prediction, so the end band must be beyond the channel
                done = f > target if code == TOP else f < target
            if done or attempt == CONFIRM_TRIES - 1:
                channels[channel] = {
                    "code": code, "reached": bool(in_bank and done), "confirmed": bool(done), "tries": attempt + 1,
                    "tried": {str(known): 1e-9 / period for known, period in sorted(measured[channel].items())},
                }
                continue
            new = next_code(measured[channel], 1 / target, model)
            new = max(new, code + 1) if f > target else min(new, code - 1)
            new = min(max(new, 0), TOP)
            picks[channel] = (new, not ((new == TOP and model(TOP) < 1 / target) or (new == 0 and model(0) > 1 / target)))
    unconfirmed = [channel for channel, value in channels.items() if not value["confirmed"]]
    if unconfirmed:
        raise FitError(f"at {temp:g} C the band of channels {unconfirmed} was not confirmed in {CONFIRM_TRIES} runs")

    levels = tuning_levels(vdd)
    curves = levels_run(context, temp, {channel: channels[channel]["code"] for channel in CHANNELS}, "levels", levels)
    middle = levels.index(vdd / 2)
    for channel in CHANNELS:
        f = curves[channel]
        lower, upper, spread = edge_gains(levels, f)
        low, high = levels.index(WINDOW[0] * vdd), levels.index(WINDOW[1] * vdd)
        channels[channel].update({
            "levels_v": list(levels), "f_ghz": [value / 1e9 for value in f], "f_mid_ghz": f[middle] / 1e9,
            "slopes_ghz_per_v": [slope / 1e9 for slope in tuning_slopes(levels, f)],
            "kvco_edge_ghz_per_v": [lower / 1e9, upper / 1e9], "slope_spread": spread,
            "kvco_window_ghz_per_v": (f[high] - f[low]) / (levels[high] - levels[low]) / 1e9,
        })
    return periods, zero, weights, curvature, channels


def blocks_deck(context, temp):
    """Pumps, op-amp, filter, bias current and the parasitic capacitance on vc, as op and AC."""
    vdd = context["vdd"]
    half = f"{vdd / 2:.6g}"
    high = f"{vdd:.6g}"
    text = f"""blocks at {temp:g} C: pumps at vc = vref, op-amp loop, filter, parasitics
.include {context['headers'][temp]}
.include {context['netlist']}
{LEAKAGE_DC_PATH}Vdd vdd 0 {high}
Vbe be 0 {high}

* three bias blocks, each output into its own block
Xb1 be i1int i1lp i1amp i1vco vref1 vdd 0 bias
Xb2 be i2int i2lp i2amp i2vco vref2 vdd 0 bias
Xb3 be i3int i3lp i3amp i3vco vref3 vdd 0 bias
Cw_vref1 vref1 0 {{1f*wscale}}
Cw_vref2 vref2 0 {{1f*wscale}}
Cw_vref3 vref3 0 {{1f*wscale}}

* pump switches, static, through 1 kOhm
Von son 0 {high}
Voff soff 0 0
Rup_on son upon 1k
Rup_off soff upoff 1k
Rupb_on soff upbon 1k
Rupb_off son upboff 1k

* both pumps up, outputs held at vref
Xintup upon upbon upoff upboff son hintup i1int vdd 0 cp_int
Xlpup upon upbon upoff upboff son hlpup i1lp vdd 0 cp_lp
Vintup hintup 0 {half}
Vlpup hlpup 0 {half}

* both pumps down
Xintdn upoff upboff upon upbon son hintdn i2int vdd 0 cp_int
Xlpdn upoff upboff upon upbon son hlpdn i2lp vdd 0 cp_lp
Vintdn hintdn 0 {half}
Vlpdn hlpdn 0 {half}

* both pumps off; the integration pump on a vc node with the ring's input, the filter and its wire
Xintoff upoff upboff upoff upboff son vcp i3int vdd 0 cp_int
Xlpoff upoff upboff upoff upboff son hlpoff i3lp vdd 0 cp_lp
Vlpoff hlpoff 0 {half}
Vvcp vcp 0 dc {half} ac 1
Xvcop vcp i2vco 0 0 0 0 0 0 0 ven p_out p_outb p_outq p_outqb vdd 0 vco
Xlpfp vgp vlpp vcp soff son vdd 0 lpf
Vlpp vlpp 0 {half}
Cw_vcp vcp 0 {{1f*wscale}}
Ven ven 0 {high}

* op-amp loop gain, broken at the gate of inn inside the real filter feedback
Xampa vref3 inna vlpa i3amp vdd 0 opamp
Vinj inna vga dc 0 ac 1
Xlpfa vga vlpa vca soff son vdd 0 lpf
Cpumpa vga 0 {{1f*wscale}}
Rdca vca vlpa 1g

* R1 and C1: a current into the virtual ground
Xampf vref1 vgf vlpf i1amp vdd 0 opamp
Xlpff vgf vlpf vcf soff son vdd 0 lpf
Iacf 0 vgf dc 0 ac 1
Rdcf vcf vlpf 1g

* C2: a current into vc
Xampg vref2 vgg vlpg i2amp vdd 0 opamp
Xlpfg vgg vlpg vcg soff son vdd 0 lpf
Iacg 0 vcg dc 0 ac 1
Rdcg vcg vlpg 1g

* the ring's filtered bias, from an AC current into its reference
Xvcot vct i1vco 0 0 0 0 0 0 0 ven t_out t_outb t_outq t_outqb vdd 0 vco
Vvct vct 0 {half}
Iact 0 i1vco dc 0 ac 1

* the bias current into a diode like the ring's
Vmeas i3vco i3d 0
Nd3 i3d i3d 0 0 nmos_lvt l=40n nfin=2

.control
set num_threads=1
op
let fit_int_up = i(vintup)
echo FIT int_up $&fit_int_up
let fit_int_dn = i(vintdn)
echo FIT int_dn $&fit_int_dn
let fit_lp_up = i(vlpup)
echo FIT lp_up $&fit_lp_up
let fit_lp_dn = i(vlpdn)
echo FIT lp_dn $&fit_lp_dn
let fit_leak = i(vvcp)
echo FIT leak $&fit_leak
let fit_ibias = i(vmeas)
echo FIT ibias $&fit_ibias
let fit_vref = v(vref3)
echo FIT vref $&fit_vref
ac dec 20 1k 10g
let a = -v(vlpa)/v(inna)
let yf = 1/(v(vgf) - v(vlpf))
let yg = 1/(v(vcg) - v(vlpg))
let yp = -i(vvcp)
let ht = v(xvcot.nbias)/v(i1vco)
let ar = real(a)
let ai = imag(a)
let yfr = real(yf)
let yfi = imag(yf)
let ygi = imag(yg)
let ypi = imag(yp)
let htm = abs(ht)
wrdata ac_{temp:g}.txt ar ai yfr yfi ygi ypi htm
.endc
.end
"""
    return text


def fit_blocks(context, temp):
    name = f"blocks_{temp:g}"
    log = run_deck(context, blocks_deck(context, temp), name, minutes=5)
    op = log_values(log, ["int_up", "int_dn", "lp_up", "lp_dn", "leak", "ibias", "vref"])
    # i(V) is the current into the source's positive node: the up pump sources into vc,
    # the lowpass pump sinks on up
    currents = {"int_up": op["int_up"], "int_dn": -op["int_dn"], "lp_up": -op["lp_up"], "lp_dn": op["lp_dn"]}
    wrong = [key for key, value in currents.items() if not value > 0]
    if wrong:
        raise FitError(f"at {temp:g} C pump currents {', '.join(wrong)} have the wrong sign or are zero: {currents}")
    if not op["ibias"] > 0.5e-6:
        raise FitError(f"at {temp:g} C the bias gives {op['ibias'] * 1e6:.3g} uA: it did not start")

    data = read_columns(context["folder"] / f"ac_{temp:g}.txt", 14)
    f = data[:, 0]
    column = {label: data[:, 1 + 2 * index] for index, label in
              enumerate(("ar", "ai", "yfr", "yfi", "ygi", "ypi", "htm"))}
    gain = np.hypot(column["ar"], column["ai"])
    result = {"currents": currents, "leak": op["leak"], "ibias": op["ibias"], "vref": op["vref"]}
    result["opamp_gain_db"] = 20 * math.log10(gain[0])
    result["opamp_ugf_hz"] = falling_through(f, gain, 1.0)
    result.update(filter_values(f, column))
    result["tail_tau_s"] = 1 / (2 * math.pi * falling_through(f, column["htm"], column["htm"][0] / math.sqrt(2)))
    return result


def falling_through(f, magnitude, level):
    """First frequency where a magnitude falls through a level, interpolated in log-log."""
    above = magnitude > level
    if not above[0] or above[-1]:
        raise FitError(f"no fall through {level:.4g} between {f[0]:.3g} and {f[-1]:.3g} Hz")
    k = int(np.argmin(above))
    x0, x1 = math.log(f[k - 1]), math.log(f[k])
    y0, y1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    return math.exp(x0 + (math.log(level) - y0) * (x1 - x0) / (y1 - y0))


def value_at(f, values, frequency):
    return float(np.interp(math.log(frequency), np.log(f), values))


def filter_values(f, column):
    """R1 and C1 from the admittance across the feedback, C2 and the parasitic from those at vc."""
    omega = 2 * math.pi * 10e6
    r1 = 1 / value_at(f, column["yfr"], 10e6)
    c1 = value_at(f, column["yfi"], 10e6) / omega
    c2 = value_at(f, column["ygi"], 1e6) / (2 * math.pi * 1e6)
    total = value_at(f, column["ypi"], 1e6) / (2 * math.pi * 1e6)
    values = {"r1": r1, "c1": c1, "c2": c2, "cp": total - c2}
    if not (r1 > 0 and c1 >= 0 and c2 > 0 and values["cp"] >= 0):
        raise FitError(f"filter values out of range: {values}")
    return values


def timing_deck(context):
    """Detector reset pulse with aligned edges, and the dividers' delay at N = 16 from a 4 GHz clock."""
    vdd = context["vdd"]
    high = f"{vdd:.6g}"
    edges = " ".join(f"{t:.6g} 0 {t + 15e-12:.6g} {high} {t + 1e-9:.6g} {high} {t + 1.015e-9:.6g} 0"
                     for t in (2e-9, 4e-9, 6e-9))
    return f"""detector reset pulse and divider delay
.include {context['headers'][context['temp']]}
.include {context['netlist']}
.options method=trap
{DC_PATH}Vdd vdd 0 {high}
Vbe be 0 {high}
Xbias be iint ilp iamp ivco vref vdd 0 bias
Nd_amp iamp iamp 0 0 nmos_lvt l=40n nfin=2
Nd_vco ivco ivco 0 0 nmos_lvt l=40n nfin=2

* ref and fb with aligned edges through 1 kOhm and the top level's 5 fF
Vrefs refs 0 pwl(0 0 {edges})
Vfbs fbs 0 pwl(0 0 {edges})
Rref refs ref 1k
Rfb fbs fb 1k
Cref ref 0 {{5f*wscale}}
Cfb fb 0 {{5f*wscale}}
* en starts low, since the detector's floating nodes have no operating point otherwise
Vens ens 0 pwl(0 0 1n 0 1.015n {high})
Ren ens en 1k
Cw_en en 0 {{1f*wscale}}
Xpfd ref fb en up upb dn dnb vdd 0 pfd
Xint up upb dn dnb en vc iint vdd 0 cp_int
Xlp up upb dn dnb en vg ilp vdd 0 cp_lp
Vvc vc 0 {vdd / 2:.6g}
Vvg vg 0 {vdd / 2:.6g}
Cw_up up 0 {{1f*wscale}}
Cw_upb upb 0 {{1f*wscale}}
Cw_dn dn 0 {{1f*wscale}}
Cw_dnb dnb 0 {{1f*wscale}}

* dividers at N = 16 from a 4 GHz clock through a kit inverter
Vck cks 0 pulse(0 {high} 0.1n 20p 20p 105p 250p)
Nckp ck cks vdd vdd pmos_lvt l=20n nfin=3
Nckn ck cks 0 0 nmos_lvt l=20n nfin=3
Cw_ck ck 0 {{1f*wscale}}
Xdiv2 ck ck2 ck2b vdd 0 div2
Xdiv69 ck2 m0 m1 dfb vdd 0 div69
Vm0 m0s 0 0
Vm1 m1s 0 {high}
Rm0 m0s m0 1k
Rm1 m1s m1 1k
Cw_ck2 ck2 0 {{1f*wscale}}
Cw_ck2b ck2b 0 {{1f*wscale}}
Cw_dfb dfb 0 {{5f*wscale}}
* divider start states
{ring.states(vdd, blocks=("xdiv2", "xdiv69"))}
.control
set num_threads=1
tran 1p 9.5n 0 2p
let half = {vdd / 2:.6g}
let vup = v(up) - half
let vdn = v(dn) - half
let vck = v(ck) - half
let vck2 = v(ck2) - half
let vb = v(xdiv69.b) - half
let vfb = v(dfb) - half
wrdata timing.txt vup vdn vck vck2 vb vfb
.endc
.end
"""


def falling_crossings(t, v):
    return rising_crossings(t, -np.asarray(v, dtype=float))


def reset_pulse(t, up, dn, after):
    """Width of the pulse where up and dn are both high, for the first aligned edge after a time."""
    rises = [rising_crossings(t, up), rising_crossings(t, dn)]
    falls = [falling_crossings(t, up), falling_crossings(t, dn)]
    starts, ends = [], []
    for rise, fall in zip(rises, falls):
        rise = rise[rise > after]
        if not len(rise):
            raise FitError(f"no detector output edge after {after * 1e9:.2f} ns")
        fall = fall[fall > rise[0]]
        if not len(fall):
            raise FitError("a detector output does not fall after it rises")
        starts.append(rise[0])
        ends.append(fall[0])
    width = min(ends) - max(starts)
    if not width > 0:
        raise FitError(f"up and dn do not overlap after {after * 1e9:.2f} ns")
    return width


def chain_delay(t, stages, after):
    """Delay from the clock edge that starts a feedback edge to that edge, stage by stage.

    stages lists the waveforms from the feedback output back to the clock. Each stage is
    triggered by the last rising edge of the one before it, because every stage's delay is
    shorter than its input's period.
    """
    edges = [rising_crossings(t, wave) for wave in stages]
    output = edges[0][edges[0] > after]
    if not len(output):
        raise FitError(f"no feedback edge after {after * 1e9:.2f} ns")
    moment = output[0]
    for earlier in edges[1:]:
        before = earlier[earlier < moment]
        if not len(before):
            raise FitError("a divider stage has no input edge before its output edge")
        moment = before[-1]
    return output[0] - moment


def fit_timing(context):
    run_deck(context, timing_deck(context), "timing", minutes=5)
    data = read_columns(context["folder"] / "timing.txt", 12)
    t = data[:, 0]
    up, dn, ck, ck2, b, fb = (data[:, 2 * index + 1] for index in range(6))
    pulses = [reset_pulse(t, up, dn, edge - 0.1e-9) for edge in (4e-9, 6e-9)]
    if abs(pulses[0] - pulses[1]) > 0.2 * max(pulses):
        raise FitError(f"reset pulses {pulses} differ between cycles")
    return {"pfd_reset": sum(pulses) / 2, "div_delay": chain_delay(t, [fb, b, ck2, ck], 4.5e-9)}


def enable_source(high):
    """en low until BIAS_EN, a BIAS_EDGE ramp, then high, with a point every START_STEP through START_SPAN."""
    points = ["0 0"]
    for index in range(round(START_SPAN / START_STEP) + 1):
        moment = index * START_STEP
        points.append(f"{BIAS_EN + moment:.6g} {high * min(1.0, moment / BIAS_EDGE):.6g}")
    lines = [" ".join(points[start:start + 8]) for start in range(0, len(points), 8)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def bias_deck(context, temp):
    """The bias from en, each output into a load like its own block's, and the ring's tail gate.

    The ring stays disabled, so its tail gate charges through its filter as it does while the
    sequencer waits for the bias. A copy of the tail mirror on that gate gives the tail current.
    Gear integration is used because the trapezoidal rule rang from point to point on the bias
    core at the 20 ns steps of this run and never settled.
    """
    vdd = context["vdd"]
    high = f"{vdd:.6g}"
    return f"""bias and ring tail start-up at {temp:g} C
.include {context['headers'][temp]}
.include {context['netlist']}
.options method=gear
{DC_PATH}Vdd vdd 0 {high}
Vens ens 0 {enable_source(vdd)}
Ren ens en 1k
Cw_en en 0 {{1f*wscale}}
Xbias en iint ilp iamp ivco vref vdd 0 bias
Cw_vref vref 0 {{1f*wscale}}

* pump and op-amp references into diodes
Vmint iint dint 0
Nd_int dint dint 0 0 nmos_lvt l=40n nfin=2
Vmlp ilp dlp 0
Nd_lp dlp dlp 0 0 nmos_lvt l=40n nfin=2
Vmamp iamp damp 0
Nd_amp damp damp 0 0 nmos_lvt l=40n nfin=2

* the ring, disabled, on its reference
Vmvco ivco dvco 0
Xvco vcr dvco 0 0 0 0 0 0 0 ven r_out r_outb r_outq r_outqb vdd 0 vco
Vvcr vcr 0 {vdd / 2:.6g}
Ven ven 0 0
Ntail dtail xvco.nbias 0 0 nmos_lvt l=300n nfin=12
Vtail vdd dtail 0

.control
set num_threads=1
tran 1n {BIAS_RUN:.6g} 0 2n
let iint = i(vmint)
let ilp = i(vmlp)
let iamp = i(vmamp)
let ivco = i(vmvco)
let vr = v(vref)
let itail = i(vtail)
wrdata bias_{temp:g}.txt iint ilp iamp ivco vr itail
.endc
.end
"""


def settle_time(t, values, start, final, share=0.01):
    """Time from start after which values stay within share of final, or None if they never do."""
    outside = np.nonzero(np.abs(np.asarray(values) - final) > share * abs(final))[0]
    if not len(outside):
        return 0.0
    if outside[-1] == len(values) - 1:
        return None
    return max(0.0, t[outside[-1] + 1] - start)


def final_value(t, values, tail=TAIL_SHARE, flat=FLAT):
    """Mean over the last part of a run, or None when it still moves there by more than flat."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    last = values[t >= t[-1] - tail * (t[-1] - t[0])]
    mean = float(np.mean(last))
    if not (math.isfinite(mean) and mean != 0):
        raise FitError(f"final value {mean!r} of a start-up run")
    if np.max(np.abs(last - mean)) > flat * abs(mean):
        return None
    return mean


def start_times(t, columns, start):
    """Settling from start of the bias outputs together, and of the ring's tail current.

    Each is the time after which every trace stays within 1 % of its own final value, or None
    when a trace still moves at the end of the run.
    """
    times = []
    for group in columns:
        worst = 0.0
        for values in group:
            final = final_value(t, values)
            settled = None if final is None else settle_time(t, values, start, final)
            if settled is None:
                worst = None
                break
            worst = max(worst, settled)
        times.append(worst)
    return times


def fit_bias(context, temp):
    """Bias outputs and the ring's tail current from en: time to 1 % of each one's final value."""
    name = f"bias_{temp:g}"
    run_deck(context, bias_deck(context, temp), name, minutes=5)
    data = read_columns(context["folder"] / f"{name}.txt", 12)
    t = data[:, 0]
    iint, ilp, iamp, ivco, vref, itail = (data[:, 2 * index + 1] for index in range(6))
    if not all(np.mean(trace[-10:]) > 0.5e-6 for trace in (iint, ilp, iamp, ivco, itail)):
        raise FitError(f"at {temp:g} C a bias output or the ring's tail carries no current at the end of the run")
    bias, tail = start_times(t, [(iint, ilp, iamp, ivco, vref), (itail,)], BIAS_EN)
    return bias, tail, half_time(t, itail, BIAS_EN)


def half_time(t, values, start):
    """Time from start at which a rising trace first reaches half of its final value."""
    final = final_value(t, values)
    if final is None:
        return None
    crossings = rising_crossings(t, np.asarray(values, dtype=float) - 0.5 * final)
    crossings = crossings[crossings > start]
    if not len(crossings):
        raise FitError("the ring's tail current never reaches half of its final value")
    return float(crossings[0] - start)


# ---------------------------------------------------------------- the fit

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise FitError(f"{', '.join(missing)} not set: run this through signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise FitError(f"{name} {os.environ[name]} is not a file")
    return {"corner": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]), "netlist": os.environ["SIGNOFF_NETLIST"],
            "header_text": Path(os.environ["SIGNOFF_HEADER"]).read_text(),
            "folder": Path(os.environ["SIGNOFF_DIR"]).resolve()}


def settle_us(seconds):
    return None if seconds is None else seconds * 1e6


def ends_pair(table, key):
    return [table[temp][key] for temp in ENDS]


def fit(context):
    folder = context["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    temps = sorted(set(ENDS) | {context["temp"]})
    context["headers"] = {}
    for temp in temps:
        path = folder / f"header_{temp:g}.sp"
        path.write_text(header_at(context["header_text"], temp))
        context["headers"][temp] = str(path)

    table = {}
    for temp in temps:
        blocks = fit_blocks(context, temp)
        periods, zero, weights, curvature, channels = fit_ring(context, temp)
        reference = channels[16]
        whole = reference["kvco_window_ghz_per_v"]
        table[temp] = {
            "ring_period0_ps": zero * 1e12,
            "ring_bit_ps": [weight * 1e12 for weight in weights],
            "ring_period127_ps": periods[TOP] * 1e12,
            "ring_bit_curve_per_ps": curvature * 1e-12,
            "ring_kv_rel": whole / reference["f_mid_ghz"],
            "ring_tune_rel": [value / reference["f_mid_ghz"] for value in reference["f_ghz"]],
            "slope_spread": max(band["slope_spread"] for band in channels.values()),
            "icp_int_ua": (blocks["currents"]["int_up"] + blocks["currents"]["int_dn"]) / 2 * 1e6,
            "icp_lp_ua": (blocks["currents"]["lp_up"] + blocks["currents"]["lp_dn"]) / 2 * 1e6,
            "icp_int_up_ua": blocks["currents"]["int_up"] * 1e6,
            "icp_int_dn_ua": blocks["currents"]["int_dn"] * 1e6,
            "icp_lp_up_ua": blocks["currents"]["lp_up"] * 1e6,
            "icp_lp_dn_ua": blocks["currents"]["lp_dn"] * 1e6,
            "leak_vc_na": blocks["leak"] * 1e9,
            "ibias_ua": blocks["ibias"] * 1e6,
            "opamp_gain_db": blocks["opamp_gain_db"],
            "opamp_ugf_mhz": blocks["opamp_ugf_hz"] / 1e6,
            "tail_tau_ns": blocks["tail_tau_s"] * 1e9,
            "vref": blocks["vref"],
            "filter": {key: blocks[key] for key in ("r1", "c1", "c2", "cp")},
            **dict(zip(("bias_settle_us", "ring_start_us", "ring_start_half_us"),
                       map(settle_us, fit_bias(context, temp)))),
            "channels": {str(channel): value for channel, value in channels.items()},
        }

    own = table[context["temp"]]
    timing = fit_timing(context)
    params = {
        "corner": context["corner"], "vdd": context["vdd"], "vref": own["vref"], "temp_c": context["temp"],
        "temps_c": list(ENDS),
        "ring_period0_ps": ends_pair(table, "ring_period0_ps"),
        "ring_bit_ps": ends_pair(table, "ring_bit_ps"),
        "ring_period127_ps": ends_pair(table, "ring_period127_ps"),
        "ring_bit_curve_per_ps": ends_pair(table, "ring_bit_curve_per_ps"),
        "ring_kv_rel": ends_pair(table, "ring_kv_rel"),
        "ring_tune_v": list(tuning_levels(context["vdd"])),
        "ring_tune_rel": ends_pair(table, "ring_tune_rel"),
        "slope_spread": max(table[temp]["slope_spread"] for temp in temps),
        # a start that has not settled by the end of its run is given as the run's length, and flagged
        "ring_start_us": BIAS_RUN * 1e6 if own["ring_start_us"] is None else own["ring_start_us"],
        "ring_start_half_us": BIAS_RUN * 1e6 if own["ring_start_half_us"] is None else own["ring_start_half_us"],
        "ring_started": own["ring_start_us"] is not None,
        "icp_int_ua": ends_pair(table, "icp_int_ua"),
        "icp_lp_ua": ends_pair(table, "icp_lp_ua"),
        "leak_vc_na": own["leak_vc_na"],
        "r1_ohm": own["filter"]["r1"], "c1_f": own["filter"]["c1"], "c2_f": own["filter"]["c2"],
        "cp_f": own["filter"]["cp"],
        "opamp_gain_db": ends_pair(table, "opamp_gain_db"),
        "opamp_ugf_mhz": ends_pair(table, "opamp_ugf_mhz"),
        "pfd_reset_ps": timing["pfd_reset"] * 1e12,
        "div_delay_ps": timing["div_delay"] * 1e12,
        "win_lo_v": WINDOW[0] * context["vdd"], "win_hi_v": WINDOW[1] * context["vdd"],
        "bias_settle_us": BIAS_RUN * 1e6 if own["bias_settle_us"] is None else own["bias_settle_us"],
        "bias_settled": own["bias_settle_us"] is not None,
        "ibias_ua": ends_pair(table, "ibias_ua"),
        "leak_vc_na_ends": ends_pair(table, "leak_vc_na"),
        "channels": {number: dict(band, kvco_hz_per_v=band["kvco_window_ghz_per_v"] * 1e9)
                     for number, band in own["channels"].items()},
        "channels_at": {f"{temp:g}": table[temp]["channels"] for temp in temps},
        "at_temp": {f"{temp:g}": {key: value for key, value in table[temp].items() if key != "channels"}
                    for temp in temps},
        "runs": context.get("runs", []),
    }
    return params


def main():
    began = time.process_time()
    wall = time.time()
    try:
        context = environment()
        params = fit(context)
    except FitError as error:
        raise SystemExit(f"fit: {error}")
    children = os.times()
    params["fit_cpu_s"] = time.process_time() - began + children.children_user + children.children_system
    params["fit_wall_s"] = time.time() - wall
    path = context["folder"] / "fit.json"
    path.write_text(json.dumps(params, indent=1) + "\n")
    print(f"fit_cpu_s = {params['fit_cpu_s']:.4g}")
    return path


if __name__ == "__main__":
    main()
