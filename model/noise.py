#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Jitter estimate from simulated sensitivities and device noise (doc/noise.rst).

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the figure here is an estimate. The ring's phase noise follows
"A general theory of phase noise in electrical oscillators" (Hajimiri and Lee,
section on cyclostationary noise sources): the impulse sensitivity function
(ISF) comes from small charge kicks in one transient, and the noise current at
the kicked node from .noise of one stage held at points along the cycle. Every
other source is a .noise run on a short deck with the real bias, shaped by its
transfer function through the linear loop of model/loop.py.
"""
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
sys.path.insert(0, str(ROOT))

from model import loop as loopmodel  # noqa: E402
from model.fit import DC_PATH  # noqa: E402

# after the model package, because benches/ holds a model.py of its own
sys.path.append(str(ROOT / "benches"))

F_REF = 250e6
F_LOW = 10e3
F_HIGH = 100e6

# ring kicks
# 15 kicks put the ISF's cycle mean within 0.3 % of the 30 we had (every other kick of a 30-kick run at tt
# and ss_hot), at half the run.
KICKS = 15
KICK_CHARGE = 2e-15  # about 1 % of the node's charge swing: 1 and 2 fC gave the same ISF at tt
KICK_FLAT = 1e-12
KICK_RAMP = 0.5e-12
# Kick k lands (4 + 1/KICKS) k periods after the first, so the kicks step once
# through the cycle. The period comes from a short probe run of the same deck.
KICK_SPACING = 4 + 1 / KICKS
GUARD = 1.5  # periods after a kick whose edges still carry the amplitude transient
SETTLE = 5e-9  # the bank's floating nodes settle with a time constant up to 1.4 ns
PROBE = SETTLE + 1e-9
STEPS_PER_PERIOD = 200
BIAS_POINTS = 8
RING_NODES = 8  # four pseudo-differential stages, every node alike

# A fit.json from model/fit.py carries at_temp and channels_at, and its loops come
# from loop.fitted_loop. A plain parameter set (tests/cases/noise_params.json)
# gives the loop values directly.
COMMON = ("vdd", "vref", "pfd_reset_ps", "channels")
PLAIN = ("r1_ohm", "c1_f", "c2_f", "cp_f", "icp_int_ua", "opamp_gain_db", "opamp_ugf_mhz", "ring_kv_rel")
TEMP_COLD, TEMP_HOT = -40.0, 125.0
B = 30.0
LOOP_DELAY = 0.5e-9

# noise component vectors that ngspice writes beside each device's total
COMPONENT = re.compile(r"_(1overf|corl|id|igb|igbd|igbs|igd|igs|rd|rg|rs|thermal)$")
# The ring's tail is every device placed in the vco subcircuit itself, outside its stages, so a
# device added to the tail's path joins the sum. The main ones must be in the run.
TAIL_DEVICES = ("xvco.ndio", "xvco.rflt", "xvco.nmir", "xvco.nvc", "xvco.rdeg", "xvco.npvc", "xvco.rpdeg",
                "xvco.nen")

SOURCES = ("ring devices", "ring tail", "bias into ring", "cp_int", "cp_lp", "bias into pumps",
           "op-amp", "R1", "bias into op-amp", "dividers and detector", "receiver and buffer")


# parameters

def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"noise: {name} must be a finite number, got {value!r}")
    return float(value)


def _number(params, key):
    if key not in params:
        raise ValueError(f"noise: parameters missing: {key}")
    return _finite(params[key], key)


def at_temp(value, temp, name):
    """A fitted figure at temp: a number, or [cold, hot] interpolated over -40 to 125 C."""
    if isinstance(value, (list, tuple)):
        if len(value) != 2:
            raise ValueError(f"noise: {name} must be a number or [cold, hot]")
        cold, hot = (_finite(item, name) for item in value)
        return cold + (hot - cold) * (temp - TEMP_COLD) / (TEMP_HOT - TEMP_COLD)
    return _finite(value, name)


def fitted(params):
    return "at_temp" in params or "channels_at" in params


def check(params):
    """The parameters this estimate needs, checked; returns the channels as {N: band code}."""
    if not isinstance(params, dict):
        raise ValueError("noise: parameters must be a dict")
    required = COMMON if fitted(params) else COMMON + PLAIN
    missing = [key for key in required if key not in params]
    if missing:
        raise ValueError(f"noise: parameters missing: {', '.join(missing)}")
    for key in ("vdd", "vref", "pfd_reset_ps"):
        if _number(params, key) <= 0:
            raise ValueError(f"noise: {key} must be positive")
    if not fitted(params):
        for key in PLAIN:
            for value in (params[key] if isinstance(params[key], (list, tuple)) else [params[key]]):
                if _finite(value, key) < 0 or (value == 0 and key != "cp_f"):
                    raise ValueError(f"noise: {key} must be positive")
    channels = params["channels"]
    if not isinstance(channels, dict) or not channels:
        raise ValueError("noise: channels must map N to its band code and gain")
    codes = {}
    for key, entry in channels.items():
        n = int(key)
        if n not in (12, 14, 16, 18):
            raise ValueError(f"noise: channel N = {key} is not one of 12, 14, 16, 18")
        if not isinstance(entry, dict) or "code" not in entry:
            raise ValueError(f"noise: channel {key} has no band code")
        code = entry["code"]
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 127:
            raise ValueError(f"noise: channel {key} band code {code!r}")
        codes[n] = code
    return codes


def channel_loops(params, temp):
    """{N: [Loop, ...]}: both judged edges of the tracking window from a fit, one loop from plain parameters."""
    if fitted(params):
        key = f"{temp:g}"
        return {n: [loopmodel.fitted_loop(params, key, n, edge) for edge in loopmodel.EDGES]
                for n in sorted(check(params))}
    loops = {}
    for n in sorted(check(params)):
        entry = params["channels"][str(n)] if str(n) in params["channels"] else params["channels"][n]
        if "kvco_hz_per_v" in entry:
            kvco = _number(entry, "kvco_hz_per_v")
        elif "kvco_ghz_per_v" in entry:
            kvco = _number(entry, "kvco_ghz_per_v") * 1e9
        else:
            kvco = at_temp(params["ring_kv_rel"], temp, "ring_kv_rel") * n * F_REF
        loops[n] = [loopmodel.Loop(r1=_number(params, "r1_ohm"), c1=_number(params, "c1_f"),
                                   c2=_number(params, "c2_f"), cp=_number(params, "cp_f"), b=B,
                                   i_cp=at_temp(params["icp_int_ua"], temp, "icp_int_ua") * 1e-6, kvco=kvco,
                                   n=float(n), a0=10 ** (at_temp(params["opamp_gain_db"], temp, "opamp_gain_db") / 20),
                                   f_unity=at_temp(params["opamp_ugf_mhz"], temp, "opamp_ugf_mhz") * 1e6,
                                   delay=LOOP_DELAY)]
    return loops


# loop shaping

def highpass(loop, f):
    """|1 / (1 + L)|^2: what the loop leaves of the free-running oscillator's phase noise."""
    return np.abs(1 / (1 + loopmodel.open_loop(loop, f))) ** 2


def lowpass(loop, f):
    """|N L / (1 + L)|^2: output phase per input-referred phase."""
    gain = loopmodel.open_loop(loop, f)
    return np.abs(loop.n * gain / (1 + gain)) ** 2


def _s(f):
    return 2j * np.pi * np.asarray(f, dtype=float)


def integration_impedance(loop, f):
    """vc per current into vc: C2 on the op-amp's low-impedance output, with Cp."""
    return 1 / (_s(f) * (loop.c2 + loop.cp))


def lowpass_impedance(loop, f):
    """vc per current into the op-amp's virtual ground (the lowpass pump, or a source across R1)."""
    s = _s(f)
    feedback = loop.r1 / (1 + s * loop.r1 * loop.c1)
    return feedback * loop.opamp_dc / (1 + s / loop.opamp_pole) * loop.divider


def input_phase_per_volt(loop, f):
    """|input-referred phase per volt of noise on vc|^2: the pump's phase detector sees vc / (Kpd Z)."""
    return np.abs(1 / (loop.kpd * loopmodel.filter_impedance(loop, f))) ** 2


# integration

def integrate(f, density):
    """Integral of a positive density over f, exact for a power law between each pair of points."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.shape != density.shape or f.ndim != 1 or len(f) < 2:
        raise ValueError("noise: integrate needs two matching vectors")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(density))):
        raise ValueError("noise: NaN or infinity in a spectrum")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("noise: frequencies must rise from above zero")
    if np.any(density < 0):
        raise ValueError("noise: negative density")
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], density[:-1], density[1:]):
        if s1 == 0 or s2 == 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def rms_jitter(f, ssb, f0):
    """rms jitter in seconds from the single-sideband phase noise L(f) in 1/Hz at carrier f0."""
    return math.sqrt(2 * integrate(f, ssb)) / (2 * math.pi * f0)


# impulse sensitivity

def rising_edges(t, v):
    """Times where v rises through zero, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def isf_from_kicks(edges, reference, kicks, charge, guard=GUARD):
    """Phase and sensitivity (rad/C) of every kick, from the kicked and the reference edge trains.

    Both runs have the same breakpoints, so the time step's own phase errors and
    any slow drift of the ring cancel in the difference of their edges. That
    difference is fitted as one step for each kick. A kick that advances the
    edges (a negative step) advances the phase, so its sensitivity is
    -2 pi step / (T q). Edges less than guard periods after a kick are left out,
    because the ring's amplitude is still settling there.
    Returns the phases in [0, 2 pi) and the sensitivities, sorted by phase, the
    period and the rms residual of the fit (s).
    """
    edges = np.asarray(edges, dtype=float)
    reference = np.asarray(reference, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if len(kicks) < 3 or not math.isfinite(charge) or charge == 0:
        raise ValueError("noise: need three or more kicks of a nonzero charge")
    for train in (edges, reference, kicks):
        if len(train) < 3 or not np.all(np.isfinite(train)) or np.any(np.diff(train) <= 0):
            raise ValueError("noise: edge and kick times must be finite and rising")
    count = min(len(edges), len(reference))
    edges, reference = edges[:count], reference[:count]
    periods = np.diff(reference)
    period = float(np.median(periods))
    if np.any(np.abs(periods / period - 1) > 0.2):
        raise ValueError("noise: the reference ring's period is not steady")
    if not reference[0] < kicks[0] - 3 * period or not reference[-1] > kicks[-1] + 2 * period:
        raise ValueError("noise: the edge trains do not cover the kicks")
    shift = edges - reference
    if np.any(np.abs(shift) > period / 4):
        raise ValueError("noise: the kicked ring lost its edges against the reference")

    keep = np.ones(count, dtype=bool)
    for kick in kicks:
        keep &= ~((reference > kick - 0.1 * period) & (reference < kick + guard * period))
    design = np.column_stack([np.ones(count)] + [(reference > kick).astype(float) for kick in kicks])
    for first, second in zip(kicks, list(kicks[1:]) + [math.inf]):
        if not np.any(keep & (reference > first) & (reference < second)):
            raise ValueError(f"noise: no clean edge after the kick at {first:.4g} s")
    solution, *_ = np.linalg.lstsq(design[keep], shift[keep], rcond=None)
    residual = float(np.sqrt(np.mean((shift[keep] - design[keep] @ solution) ** 2)))
    steps = solution[1:]

    # phase of each kick against the reference edge before it
    last = np.searchsorted(reference, kicks, side="right") - 1
    phases = 2 * math.pi * (kicks - reference[last]) / (reference[last + 1] - reference[last])
    sensitivity = -2 * math.pi * steps / (period * charge)
    order = np.argsort(phases)
    return phases[order], sensitivity[order], period, residual


def cycle_mean(phases, values):
    """Mean over one cycle of samples at irregular phases, by the trapezoid rule with wrap-around."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(phases) < 3 or np.any(np.diff(phases) < 0) or phases[0] < 0 or phases[-1] >= 2 * math.pi:
        raise ValueError("noise: cycle samples must be sorted within one cycle")
    closed_phase = np.append(phases, phases[0] + 2 * math.pi)
    closed_value = np.append(values, values[0])
    return float(np.sum(0.5 * (closed_value[1:] + closed_value[:-1]) * np.diff(closed_phase)) / (2 * math.pi))


def periodic_interp(phases, grid_phases, grid_values):
    grid_phases = np.asarray(grid_phases, dtype=float)
    return np.interp(phases, grid_phases, grid_values, period=2 * math.pi)


def ring_phase_noise(f, phases, sensitivity, point_phases, white, flicker, nodes=RING_NODES):
    """Free-running phase noise S_phi(f) (rad^2/Hz, one-sided) of the ring's own devices.

    Hajimiri and Lee, with the noise cyclostationary: each node contributes
    (mean(g^2 S_white) + mean(g sqrt(K))^2 / f) / (2 pi f)^2, where g is the
    sensitivity in rad/C, S_white the white noise current (A^2/Hz) and K / f the
    flicker current at each point of the cycle. g = Gamma / q_max, so this is
    their Gamma_rms and Gamma_dc form without needing q_max.
    """
    white_at = periodic_interp(phases, point_phases, white)
    flicker_at = periodic_interp(phases, point_phases, flicker)
    white_part = cycle_mean(phases, sensitivity ** 2 * white_at)
    flicker_part = cycle_mean(phases, sensitivity * np.sqrt(flicker_at)) ** 2
    f = np.asarray(f, dtype=float)
    return nodes * (white_part + flicker_part / f) / (2 * math.pi * f) ** 2


def output_phase(f, loop, densities, ring_free):
    """One-sided output phase noise S_phi(f) of every source through its path in the loop.

    The ring's own noise and anything that moves vc or the ring's tail are
    free-running phase noise, high-passed by 1 / (1 + L). The pumps, op-amp, R1
    and the bias into them are referred to the phase detector's input and
    low-passed by N L / (1 + L). densities holds the ring tail and bias as volts on
    vc, the pumps as amps into their outputs and the filter path as volts on vc
    (all squared per Hz), and ring_free the ring's own S_phi.
    """
    high, low = highpass(loop, f), lowpass(loop, f)
    free_per_volt = (loop.kvco / f) ** 2
    per_volt = input_phase_per_volt(loop, f) * low
    into_vc = np.abs(integration_impedance(loop, f)) ** 2 * per_volt
    into_vg = np.abs(lowpass_impedance(loop, f)) ** 2 * per_volt
    return {
        "ring devices": ring_free * high,
        "ring tail": densities["ring tail"] * free_per_volt * high,
        "bias into ring": densities["bias into ring"] * free_per_volt * high,
        "cp_int": densities["cp_int"] * into_vc,
        "cp_lp": densities["cp_lp"] * into_vg,
        "bias into pumps": densities["bias into cp_int"] * into_vc + densities["bias into cp_lp"] * into_vg,
        "op-amp": densities["op-amp"] * per_volt,
        "R1": densities["R1"] * per_volt,
        "bias into op-amp": densities["bias into op-amp"] * per_volt,
    }


def worst_channel(jitter):
    """The channel with the most jitter; every value must be a finite number."""
    if not jitter:
        raise ValueError("noise: no channels")
    for n, value in jitter.items():
        _finite(value, f"jitter of channel {n}")
    return max(jitter, key=lambda n: jitter[n])


# ngspice output

def read_table(path):
    """A wrdata table with vector names: (names, columns). Any gap, text or NaN fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"noise: {path} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"noise: {path} holds no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"noise: {path} line {number} has {len(fields)} fields for {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"noise: {path} line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"noise: {path} holds NaN or infinity")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, data[:, index])
    return names, columns


def noise_table(path):
    """Frequency, total output density and each device's density (V/sqrt(Hz)) from a .noise run.

    The devices' densities must add up in power to the total, which catches a
    device missed in the split.
    """
    names, columns = read_table(path)
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in columns:
            raise ValueError(f"noise: {path} has no {name}")
    frequency = columns["frequency"]
    present = set(names)
    devices = {}
    for name in names:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        if COMPONENT.search(name) and COMPONENT.sub("", name) in present:
            continue
        devices[name[len("onoise_"):]] = columns[name]
    flicker = {device: columns.get(f"onoise_{device}_1overf", np.zeros_like(frequency)) for device in devices}
    total = columns["onoise_spectrum"]
    if not devices:
        raise ValueError(f"noise: {path} has no device's noise")
    summed = np.sqrt(sum(value ** 2 for value in devices.values()))
    if not np.allclose(summed, total, rtol=0.02, atol=0):
        raise ValueError(f"noise: {path}: the devices do not add up to the total")
    gain = np.divide(total, columns["inoise_spectrum"], out=np.zeros_like(total),
                     where=columns["inoise_spectrum"] > 0)
    return dict(frequency=frequency, total=total, gain=gain, devices=devices, flicker=flicker)


def in_ring_tail(device):
    """True for a device placed in the vco subcircuit itself (n.xvco.nmir), not in one of its stages."""
    parts = device.split(".")
    return len(parts) == 3 and parts[1] == "xvco"


def group_power(table, pick, name):
    """Power density (units^2/Hz) of the devices that pick selects; a group with no device fails."""
    chosen = [value ** 2 for device, value in table["devices"].items() if pick(device)]
    if not chosen:
        raise ValueError(f"noise: no device of {name} in the .noise run")
    return sum(chosen)


def group_parts(table, pick, name):
    """Total and flicker power density of the devices that pick selects, for a run that sums the
    outputs of several copies that share no device."""
    flicker = sum(value ** 2 for device, value in table["flicker"].items() if pick(device))
    return group_power(table, pick, name), flicker


def on_grid(f, source_f, density):
    """A density moved onto f by log-log interpolation; f must lie inside the run's range."""
    source_f = np.asarray(source_f, dtype=float)
    if f[0] < source_f[0] * (1 - 1e-9) or f[-1] > source_f[-1] * (1 + 1e-9):
        raise ValueError("noise: the integration range lies outside the .noise sweep")
    floor = 1e-300
    return np.exp(np.interp(np.log(f), np.log(source_f), np.log(np.maximum(density, floor))))


# decks

def _environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ValueError(f"noise: {', '.join(missing)} not set")
    for name in names[:2]:
        if not Path(os.environ[name]).is_file():
            raise ValueError(f"noise: {name} {os.environ[name]} is not a file")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_TEMP"])


def kick_times(period):
    return [SETTLE + KICK_SPACING * index * period for index in range(KICKS)]


def kick_source(times, charge):
    peak = charge / (KICK_FLAT + KICK_RAMP)
    points = ["0 0"]
    for moment in times:
        start = moment - KICK_FLAT / 2 - KICK_RAMP
        points += [f"{start:.6e} 0", f"{start + KICK_RAMP:.6e} {peak:.6e}",
                   f"{start + KICK_RAMP + KICK_FLAT:.6e} {peak:.6e}", f"{start + 2 * KICK_RAMP + KICK_FLAT:.6e} 0"]
    return "* charge kicks into out\nIisf 0 out pwl(" + " ".join(points) + ")\n"


WAVES = ("v(outq)", "v(outqb)", "v(out)", "v(outb)", "v(xvco.p3)", "v(xvco.n3)", "v(xvco.vsr)")


def isf_deck(vdd, vref, code, period, header, netlist, charge, stop=None, name="isf"):
    """The ring deck with its charge kicks. The reference run has kicks of zero charge at the same times."""
    import ring
    times = kick_times(period)
    stop = stop or times[-1] + 4 * period
    step = min(period / STEPS_PER_PERIOD, ring.MAX_STEP)
    text = ring.circuit(vdd, "ring impulse sensitivity from charge kicks", code=code, vc=f"{vref:.6g}",
                        header=header, netlist=netlist)
    text += kick_source(times, charge)
    text += f"""
.control
tran {step / 4:.4g} {stop:.6g} 0 {step:.4g}
set wr_vecnames
set wr_singlescale
wrdata {name}_waves.txt {' '.join(WAVES)}
.endc
.end
"""
    return text, times


def edge_train(path):
    names, waves = read_table(path)
    missing = [name for name in WAVES if name not in waves]
    if missing:
        raise ValueError(f"noise: {path} has no {', '.join(missing)}")
    t = waves[names[0]]
    return t, waves, rising_edges(t, waves["v(outq)"] - waves["v(outqb)"])


def bias_points(t, waves, edges, period):
    """Node voltages of the kicked stage at BIAS_POINTS phases of the last cycle before the first kick."""
    start = edges[-1]
    phases = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    points = []
    for phase in phases:
        moment = start + phase / (2 * math.pi) * period
        points.append({name: float(np.interp(moment, t, waves[name])) for name in WAVES})
    return phases, points


def without_divider(text):
    """The ring deck without div2 and its start state.

    With its clock held still, div2's dynamic nodes left this deck's operating point singular (on
    Np2's internal drain). Over 18 vc values at ff_cold, at one and two times the wire load, it failed
    at 2 to 5 of them with rshunt, without it, with a nodeset on en or on every node of the running
    ring, and at none without div2. The held outputs keep div2 away from the ring's tail and stages.
    """
    lines = text.splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(("Xdiv2 ", ".ic v(xdiv2."))]
    if len(lines) - len(kept) != 2:
        raise ValueError("noise: the ring deck does not hold div2 and its start state once each")
    return "".join(kept)


def ring_noise_deck(vdd, vref, code, points, hold, header, netlist, f_stop):
    """The ring deck with its outputs held (tail and bias noise), and one stage per bias point.

    The stage copies are held at every port, so they share nothing but ideal sources. One .noise run
    reads them all, on the sum of their currents, and each stage is picked out by its devices' names.
    """
    import ring
    text = without_divider(ring.circuit(vdd, "ring tail and stage noise", code=code, vc=f"{vref:.6g}", header=header,
                                        netlist=netlist))
    text += "\n* outputs held at one point of the cycle; the tail current is read at out\n"
    for node in ("out", "outb", "outq", "outqb"):
        text += f"Vhold_{node} {node} 0 dc {hold[f'v({node})']:.6g}\n"
    text += "Htail mtail 0 Vhold_out 1\n"
    text += "\n* stage 4 at each point of the cycle, noise currents at outp summed into the last mstage\n"
    previous = "0"
    for index, point in enumerate(points):
        text += (f"Vip{index} ip{index} 0 dc {point['v(xvco.p3)']:.6g} ac 1\n"
                 f"Vin{index} in{index} 0 dc {point['v(xvco.n3)']:.6g}\n"
                 f"Vop{index} op{index} 0 dc {point['v(out)']:.6g}\n"
                 f"Von{index} on{index} 0 dc {point['v(outb)']:.6g}\n"
                 f"Vsr{index} sr{index} 0 dc {point['v(xvco.vsr)']:.6g}\n"
                 f"Xstage{index} ip{index} in{index} op{index} on{index} b0 b1 b2 b3 b4 b5 b6 sr{index} vdd 0 "
                 "vco_stage\n"
                 f"Hstage{index} mstage{index} {previous} Vop{index} 1\n")
        previous = f"mstage{index}"
    control = [".options sparse", ".control", "op", "echo OP ibias $&v(ibias) vsr $&v(xvco.vsr)",
               "alter Vvc ac=1", "noise v(mtail) Vvc dec 10 1k 1g 1", "setplot noise1",
               "set wr_vecnames", "set wr_singlescale", "wrdata noise_tail.txt all", "destroy all",
               f"noise v({previous}) Vip0 dec 10 1k {f_stop:.4g} 1", "setplot noise1", "wrdata noise_stages.txt all",
               ".endc", ".end", ""]
    return text + "\n" + "\n".join(control)


def stage_noise(path, f_ring, count):
    """White density (A^2/Hz) and flicker coefficient (A^2) of the stage at each bias point."""
    stages = noise_table(path)
    f_stage = stages["frequency"]
    band = (f_stage >= f_ring / 4) & (f_stage <= f_ring)
    low = f_stage <= 1e5
    if not band.any() or not low.any():
        raise ValueError("noise: the stage sweep misses the white or the flicker band")
    white, flicker = [], []
    for index in range(count):
        power, flicker_power = group_parts(stages, lambda device, index=index: f".xstage{index}." in device,
                                           f"stage {index}")
        white.append(float(np.median((power - flicker_power)[band])))
        flicker.append(float(np.median((flicker_power * f_stage)[low])))
        if not white[-1] > 0:
            raise ValueError(f"noise: no white noise at bias point {index} of the stage")
    return white, flicker


def block_noise_deck(vdd, vref, header, netlist):
    """The integration pump, the lowpass pump and the op-amp with the filter, each on its own bias block."""
    wires = "".join(f"Cw_{node}{suffix} {node}{suffix} 0 {{1f*wscale}}\n"
                    for suffix in ("_a", "_b", "_c") for node in ("iint", "ilp", "iamp", "ivco", "vref"))
    return f"""pump, op-amp and filter noise with the real bias
.include {header}
.include {netlist}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0

* integration pump, both switches on, output held at vref
Xbias_a en iint_a ilp_a iamp_a ivco_a vref_a vdd 0 bias
Nlp_a ilp_a ilp_a 0 0 nmos_lvt l=40n nfin=2
Namp_a iamp_a iamp_a 0 0 nmos_lvt l=40n nfin=2
Nvco_a ivco_a ivco_a 0 0 nmos_lvt l=40n nfin=2
Xcpint_a hi lo hi lo hi outint iint_a vdd 0 cp_int
Vout_a outint 0 dc {vref:.6g} ac 1
Hint mint 0 Vout_a 1

* lowpass pump, both switches on, output held at vref
Xbias_b en iint_b ilp_b iamp_b ivco_b vref_b vdd 0 bias
Nint_b iint_b iint_b 0 0 nmos_lvt l=40n nfin=2
Namp_b iamp_b iamp_b 0 0 nmos_lvt l=40n nfin=2
Nvco_b ivco_b ivco_b 0 0 nmos_lvt l=40n nfin=2
Xcplp_b hi lo hi lo hi outlp ilp_b vdd 0 cp_lp
Vout_b outlp 0 dc {vref:.6g} ac 1
Hlp mlp 0 Vout_b 1

* op-amp with R1, C1 and C2; vc returns to ground through a noiseless 1 TOhm
Xbias_c en iint_c ilp_c iamp_c ivco_c vref_c vdd 0 bias
Nint_c iint_c iint_c 0 0 nmos_lvt l=40n nfin=2
Nlp_c ilp_c ilp_c 0 0 nmos_lvt l=40n nfin=2
Nvco_c ivco_c ivco_c 0 0 nmos_lvt l=40n nfin=2
Xamp_c vref_c vg vlp iamp_c vdd 0 opamp
Xlpf_c vg vlp vc lo hi vdd 0 lpf
Gleak vc 0 vc 0 1e-12
Cw_vg vg 0 {{1f*wscale}}
Cw_vlp vlp 0 {{1f*wscale}}
Cw_vc vc 0 {{1f*wscale}}
{wires}{DC_PATH}
.options sparse
.control
op
echo OP vref $&v(vref_c) vlp $&v(vlp)
noise v(mint) Vout_a dec 10 1k 1g 1
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise_cp_int.txt all
destroy all
noise v(mlp) Vout_b dec 10 1k 1g 1
setplot noise1
wrdata noise_cp_lp.txt all
destroy all
alter Vdd ac=1
noise v(vc) Vdd dec 10 1k 1g 1
setplot noise1
wrdata noise_filter.txt all
.endc
.end
"""


RUNS = []


def run_deck(folder, text, name, failure):
    """One ngspice run of the estimate, its CPU time kept in RUNS for noise.json."""
    import blockrun
    before = os.times()
    log = blockrun.ngspice(folder, text, name, minutes=10, failure=failure)
    after = os.times()
    RUNS.append({"name": name, "cpu_s": round(after.children_user + after.children_system - before.children_user
                                              - before.children_system, 2)})
    return log


def _operating_value(log, label):
    match = re.search(rf"^OP .*\b{label} (\S+)", log, re.M)
    if not match:
        raise ValueError(f"noise: operating point {label} not printed")
    return float(match.group(1))


# divider and detector timing

# Switching nodes along the feedback edge, in order, with the direction of each crossing (+1 rising).
# A fb rising edge starts at a rising ring edge: div2's q rises, div69's b and then its counter's c
# switch, and the detector's dn follows. The reference edge's own path through the detector ends
# at up. div2's AC-coupled input cin carries almost no conduction current, so its noise (about
# kT/C on 20 fF) is left out.
FEEDBACK_CHAIN = (("xdiv2", "ckn", -1), ("xdiv2", "ckr", 1), ("xdiv2", "b", -1), ("xdiv2", "state", 1),
                  ("xdiv2", "qb", -1), ("xdiv2", "q", 1), ("xdiv69", "bb", -1), ("xdiv69", "b", 1),
                  ("xdiv69", "c", -1), ("xdiv69", "out", 1), ("xpfd", "dnset", -1), ("xpfd", "dnpass", -1),
                  ("xpfd", "dn", 1))
REFERENCE_CHAIN = (("xpfd", "upset", -1), ("xpfd", "uppass", -1), ("xpfd", "up", 1))
# A clk_out rising edge follows a rising outq edge through the output buffer's receiver, its gate and
# its taper. The buffer is outside the loop, so these edges add to the output's timing directly. Its
# AC-coupled input cin is left out, as div2's is.
OUTPUT_CHAIN = (("xbuf", "rn", -1), ("xbuf", "ck", 1), ("xbuf", "n1", -1), ("xbuf", "n2", 1), ("xbuf", "n3", -1),
                ("xbuf", "out", 1))
INPUT_PATHS = ("feedback", "reference")
OUTPUT_PATHS = ("output",)
TIMING_PORTS = {
    "xdiv2": ("div2", {"ck": "out", "q": "ck2", "qb": "ck2b", "vdd": "vdd", "vss": "0"}),
    "xdiv69": ("div69", {"ck": "ck2", "m0": "m0", "m1": "m1", "out": "fb", "vdd": "vdd", "vss": "0"}),
    "xpfd": ("pfd", {"ref": "ref", "fb": "fb", "en": "pfd_en", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
                     "vdd": "vdd", "vss": "0"}),
    "xbuf": ("outbuf", {"in": "outq", "en": "en", "out": "clk", "vdd": "vdd", "vss": "0"}),
}
TIMING_CHANNEL = 16
TIMING_STOP = 12e-9
TIMING_FROM = 3e-9  # divider edges before this are still leaving their start state
STAGE_MAX = 0.3e-9  # longest gap between two crossings of one chain


def edge_jitter(white, current, slope, vdd):
    """rms timing error (s) of one edge and its voltage error (V).

    A white noise current of one-sided density white (A^2/Hz) on a node charged by current
    (A) is integrated over the time the edge takes from its rail to vdd / 2 at the given
    slope (V/s). The node's capacitance is current / slope, so the voltage error at the
    crossing is sqrt(white t / 2) / C, and the timing error that divided by the slope.
    """
    for value, name in ((white, "noise density"), (current, "current"), (slope, "slope"), (vdd, "vdd")):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"noise: edge {name} must be positive, got {value!r}")
    window = vdd / 2 / slope
    capacitance = current / slope
    sigma_v = math.sqrt(white * window / 2) / capacitance
    return sigma_v / slope, sigma_v


def edge_timing_density(f, white, flicker, current, slope, vdd, f_ref=F_REF):
    """One-sided density (s^2/Hz) of one edge's timing error, sampled once a cycle of f_ref.

    The white part is the per-edge variance spread over the sampling rate. The flicker
    part K / f (A^2) is slow against the edge, so the timing error follows the current.
    """
    sigma_t, _ = edge_jitter(white, current, slope, vdd)
    if not math.isfinite(flicker) or flicker < 0:
        raise ValueError(f"noise: edge flicker {flicker!r} must be zero or positive")
    window = vdd / 2 / slope
    f = np.asarray(f, dtype=float)
    return 2 * sigma_t ** 2 / f_ref + flicker / f * (window / current) ** 2


def path_density(f, edges, paths, vdd, f_sample):
    """Summed one-sided timing density (s^2/Hz) of the edges on the named paths, each sampled at f_sample."""
    chosen = [edge for edge in edges if edge["path"] in paths]
    if not chosen:
        raise ValueError(f"noise: no edge on the {', '.join(paths)} path")
    return sum(edge_timing_density(f, edge["white"], edge["flicker"], edge["current"], edge["slope"], vdd, f_sample)
               for edge in chosen)


def path_sigma(edges, paths):
    """rms of the white timing error of the edges on the named paths, added in power (s)."""
    chosen = [edge["sigma_t"] for edge in edges if edge["path"] in paths]
    if not chosen:
        raise ValueError(f"noise: no edge on the {', '.join(paths)} path")
    return math.sqrt(sum(sigma ** 2 for sigma in chosen))


def crossing(t, v, level, direction, after=-math.inf, before=math.inf):
    """Time and slope of the first crossing of level in direction (+1 or -1) within (after, before)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if direction not in (1, -1):
        raise ValueError("noise: direction must be +1 or -1")
    if len(t) != len(v) or len(t) < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("noise: a waveform is empty, garbled or not finite")
    sign = direction * (v - level)
    index = np.nonzero((sign[:-1] < 0) & (sign[1:] >= 0))[0]
    moments = t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    for k, moment in zip(index, moments):
        if after < moment < before:
            return float(moment), float((v[k + 1] - v[k]) / (t[k + 1] - t[k]))
    raise ValueError("noise: no crossing in the window")


def chain_crossings(t, waves, chain, level, end_after):
    """Crossings along a chain of (key, direction): the last node's first crossing after end_after,
    then each earlier node's last crossing less than STAGE_MAX before the next one's.
    Returns [(key, time, slope)] in chain order."""
    key, direction = chain[-1]
    moment, slope = crossing(t, waves[key], level, direction, after=end_after)
    found = [(key, moment, slope)]
    for key, direction in reversed(chain[:-1]):
        later = found[0][1]
        hits, start = [], later - STAGE_MAX
        while True:
            try:
                hit = crossing(t, waves[key], level, direction, after=start, before=later)
            except ValueError:
                break
            hits.append(hit)
            start = hit[0]
        if not hits:
            raise ValueError(f"noise: {key} does not switch within {STAGE_MAX * 1e12:.0f} ps before {found[0][0]}")
        found.insert(0, (key, *hits[-1]))
    return found


def flat_copy(cell_text, prefix, held):
    """A subcircuit's devices at the top level with every node renamed, and a source holding each node.

    held maps each node of the cell (ports and internal) to its voltage; vdd and vss stay the
    deck's own. Returns the text and the name of each node's hold source.
    """
    import mismatch
    cells = mismatch.read_cells(cell_text)
    if len(cells) != 1:
        raise ValueError("noise: give exactly one subcircuit to copy")
    _, body = next(iter(cells.values()))
    lines, nodes = [], set()

    def rename(node):
        if node == "vdd":
            return "vdd"
        if node in ("vss", "0"):
            return "0"
        nodes.add(node)
        return f"{prefix}_{node}"

    for line in body:
        fields = line.split()
        kind = fields[0][0].upper()
        count = {"N": 4, "R": 2, "C": 2}.get(kind)
        if count is None or len(fields) < count + 2:
            raise ValueError(f"noise: cannot copy the line {line!r}")
        lines.append(" ".join([f"{fields[0]}_{prefix}"] + [rename(node) for node in fields[1:count + 1]]
                              + fields[count + 1:]))
    missing = sorted(node for node in nodes if node not in held)
    if missing:
        raise ValueError(f"noise: no held voltage for {', '.join(missing)}")
    sources = {node: f"Vh_{prefix}_{node}" for node in sorted(nodes)}
    for node, name in sources.items():
        value = _finite(held[node], f"held voltage of {node}")
        lines.append(f"{name} {prefix}_{node} 0 dc {value:.6g}")
    return "\n".join(lines) + "\n", sources


def timing_deck(vdd, vref, code, header, netlist):
    """The ring at the channel's band into div2, div69 and the detector, which drives both pumps."""
    import ring
    n = TIMING_CHANNEL // 2 - 6
    text = ring.circuit(vdd, "divider and detector edges", code=code, vc=f"{vref:.6g}", header=header,
                        netlist=netlist)
    text += f"""
* feedback divider at N = {TIMING_CHANNEL}, and the detector on a reference with a 1 kOhm source
* The detector starts disabled: with en high from the start the operating point was singular at
* ff_cold on the reset capacitor Nrdcap.
Xdiv69 ck2 m0 m1 fb vdd 0 div69
{ring.states(vdd, blocks=("xdiv69",))}Vm0 m0 0 {vdd * (n & 1):.6g}
Vm1 m1 0 {vdd * (n >> 1 & 1):.6g}
Vrefs refs 0 pulse(0 {vdd:.6g} 1n 20p 20p 1.98n 4n)
Rref refs ref 1k
Xpfd ref fb pfd_en up upb dn dnb vdd 0 pfd
Vpfd_en pfd_en_s 0 pwl(0 0 0.5n 0 0.52n {vdd:.6g})
Rpfd_en pfd_en_s pfd_en 1k
Cw_fb fb 0 {{5f*wscale}}
Cw_ref ref 0 {{5f*wscale}}
Cw_up up 0 {{1f*wscale}}
Cw_upb upb 0 {{1f*wscale}}
Cw_dn dn 0 {{1f*wscale}}
Cw_dnb dnb 0 {{1f*wscale}}

* both pumps as the detector's load, outputs held at vref, on a bias block of their own
Xbias_p be iint_p ilp_p iamp_p ivco_p vref_p vdd 0 bias
Namp_p iamp_p iamp_p 0 0 nmos_lvt l=40n nfin=2
Nvco_p ivco_p ivco_p 0 0 nmos_lvt l=40n nfin=2
Xcpint up upb dn dnb pfd_en cpout iint_p vdd 0 cp_int
Xcplp up upb dn dnb pfd_en lpout ilp_p vdd 0 cp_lp
Vcpout cpout 0 {vref:.6g}
Vlpout lpout 0 {vref:.6g}
Cw_iint_p iint_p 0 {{1f*wscale}}
Cw_ilp_p ilp_p 0 {{1f*wscale}}
"""
    return text


def timing_vectors(netlist_text):
    """ngspice names of every node of the three blocks in the timing deck, by (instance, node)."""
    import mismatch
    cells = mismatch.read_cells(netlist_text)
    names = {}
    for instance, (cell, ports) in TIMING_PORTS.items():
        if cell not in cells:
            raise ValueError(f"noise: {cell} is not in the netlist")
        port_names = cells[cell][0].split()[2:]
        for line in cells[cell][1]:
            fields = line.split()
            count = {"N": 4, "R": 2, "C": 2}.get(fields[0][0].upper(), 0)
            for node in fields[1:count + 1]:
                if node in ("vdd", "vss", "0"):
                    continue
                names[(instance, node)] = f"v({ports[node]})" if node in port_names else f"v({instance}.{node})"
    return names


def timing_hold_deck(vdd, header, netlist_text, edges):
    """One held copy of the block for every edge, with the noise current into the switching node.

    edges is a list of (instance, node, held voltages of the block's nodes). As in the ring's stage
    deck, one .noise run reads every copy on the sum of their currents.
    """
    import mismatch
    cells = mismatch.read_cells(netlist_text)
    text = ["divider and detector edges held at their crossings", f".include {header}", DC_PATH.strip(),
            f"Vdd vdd 0 {vdd:.6g}"]
    control = [".options sparse", ".control", "op"]
    previous = "0"
    for index, (instance, node, held) in enumerate(edges):
        cell = TIMING_PORTS[instance][0]
        ports, body = cells[cell]
        copy, sources = flat_copy("\n".join([ports] + body + [".ends"]), f"e{index}", held)
        text += [f"* edge {index}: {instance} node {node}", copy, f"Hm{index} m{index} {previous} {sources[node]} 1"]
        control.append(f"print i({sources[node]})")
        previous = f"m{index}"
    source = f"Vh_e0_{edges[0][1]}"
    control += [f"alter {source} ac=1", f"noise v({previous}) {source} dec 10 1k 100g 1", "setplot noise1",
                "set wr_vecnames", "set wr_singlescale", "wrdata noise_edges.txt all"]
    return "\n".join(text + control + [".endc", ".end", ""])


def edge_currents(log, count):
    """Conduction current into each held switching node at its crossing, from the printed op currents."""
    currents = []
    for index in range(count):
        match = re.search(rf"^i\(vh_e{index}_\w+\)\s*=\s*(\S+)\s*$", log, re.M | re.I)
        if not match:
            raise ValueError(f"noise: no current printed for edge {index}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise ValueError(f"noise: current of edge {index} is {match.group(1)!r}") from None
        currents.append(_finite(value, f"current of edge {index}"))
    return currents


def timing_noise(folder, vdd, vref, code, header, netlist, failure):
    """Timing noise of every divider and detector edge on the feedback and reference paths, and of
    every output buffer edge on the path to clk_out.

    Returns a list of edges (path, block, node, time, slope, current, white, flicker, sigma_t).
    """
    import blockrun
    import ring
    netlist_text = Path(netlist).read_text()
    vectors = timing_vectors(netlist_text)
    text = timing_deck(vdd, vref, code, header, netlist)
    step = ring.MAX_STEP
    names = sorted(set(vectors.values()))
    text += f"""
.options method=trap
.control
tran {step / 4:.4g} {TIMING_STOP:.6g} 0 {step:.4g}
set wr_vecnames
set wr_singlescale
wrdata noise_edges_waves.txt {' '.join(names)}
.endc
.end
"""
    run_deck(folder, text, "noise_edges", failure)
    columns, waves = read_table(folder / "noise_edges_waves.txt")
    t = waves[columns[0]]
    missing = [name for name in names if name not in waves]
    if missing:
        raise ValueError(f"noise: the edge run wrote no {', '.join(missing[:3])}")

    def wave(instance, node):
        return waves[vectors[(instance, node)]]

    # the last dn, up and clk rising edges, each traced back along its chain
    level = vdd / 2
    chains = {}
    for name, chain, output in (("feedback", FEEDBACK_CHAIN, "v(dn)"), ("reference", REFERENCE_CHAIN, "v(up)"),
                                ("output", OUTPUT_CHAIN, "v(clk)")):
        rises = rising_edges(t, waves[output] - level)
        rises = rises[rises > TIMING_FROM]
        if len(rises) == 0:
            raise ValueError(f"noise: {output} never rose in the edge run")
        chain_waves = {(instance, node): wave(instance, node) for instance, node, _ in chain}
        chains[name] = chain_crossings(t, chain_waves, [((instance, node), direction)
                                                         for instance, node, direction in chain],
                                       level, rises[-1] - 1e-13)

    # every node of the block at each crossing, held for .noise
    edges = []
    for name, found in chains.items():
        for (instance, node), moment, slope in found:
            held = {key[1]: float(np.interp(moment, t, waves[vector])) for key, vector in vectors.items()
                    if key[0] == instance}
            edges.append(dict(path=name, block=TIMING_PORTS[instance][0], node=node, time=moment,
                              slope=abs(slope), instance=instance, held=held))
    log = run_deck(folder, timing_hold_deck(vdd, header, netlist_text,
                                            [(edge["instance"], edge["node"], edge["held"]) for edge in edges]),
                   "noise_edges_held", failure)
    currents = edge_currents(log, len(edges))
    table = noise_table(folder / "noise_edges.txt")
    frequency = table["frequency"]
    band = (frequency >= 1e8) & (frequency <= 1e9)
    low = frequency <= 1e5
    if not band.any() or not low.any():
        raise ValueError("noise: the edge sweep misses the white or the flicker band")
    for index, (edge, current) in enumerate(zip(edges, currents)):
        power, flicker_power = group_parts(table, lambda device, index=index: device.endswith(f"_e{index}"),
                                           f"edge {index}")
        edge["white"] = float(np.median((power - flicker_power)[band]))
        edge["flicker"] = max(float(np.median((flicker_power * frequency)[low])), 0.0)
        edge["current"] = abs(current)
        edge["sigma_t"], edge["sigma_v"] = edge_jitter(edge["white"], edge["current"], edge["slope"], vdd)
        del edge["held"], edge["instance"]
    return edges


def timing_phase(f, loop, timing_density, f_ref=F_REF):
    """Output phase noise (rad^2/Hz, one-sided) of a timing error at the detector's input."""
    return (2 * math.pi * f_ref) ** 2 * timing_density * lowpass(loop, f)


def output_timing_phase(timing_density, f_out):
    """Output phase noise (rad^2/Hz, one-sided) of a timing error after the loop, which passes unshaped."""
    return (2 * math.pi * f_out) ** 2 * np.asarray(timing_density, dtype=float)


# estimate

def estimate(params, folder):
    """Jitter estimate at the corner that $SIGNOFF_HEADER describes, with its runs in folder.

    Returns jitter_ps (worst channel), jitter_ps_by_channel, sources_ps (each source's
    integrated share at the worst channel) and the ISF and run figures. Every
    figure is an estimate from simulated sensitivities and device noise.
    """
    import blockrun
    started = time.process_time()
    children = os.times()
    codes = check(params)
    header, netlist, temp = _environment()
    vdd, vref = _number(params, "vdd"), _number(params, "vref")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / ".spiceinit").exists():
        blockrun.spiceinit(folder)
    # tables left by an earlier run must never stand in for this run's
    for stale in folder.glob("noise_*.txt"):
        stale.unlink()
    RUNS.clear()
    failure = re.compile(blockrun.FAILURE.pattern + r"|no such (variable|vector)|bad syntax", re.I | re.M)

    # The ring's noise is simulated at one band: the channel with the lowest
    # loop bandwidth, where the most of the ring's noise gets through, and the
    # lowest N of those within 1 % of it.
    loops = channel_loops(params, temp)
    bandwidth = {n: min(loopmodel.unity_gain_frequency(one) for one in loops[n]) for n in loops}
    lowest = min(bandwidth.values())
    ring_channel = min(n for n in bandwidth if bandwidth[n] <= 1.01 * lowest)
    ring_code = codes[ring_channel]
    period_guess = 1 / (ring_channel * F_REF)

    # impulse sensitivity: a probe for the period, then the reference and the kicked run
    text, _ = isf_deck(vdd, vref, ring_code, period_guess, header, netlist, 0.0, stop=PROBE, name="noise_probe")
    run_deck(folder, text, "noise_probe", failure)
    _, _, edges = edge_train(folder / "noise_probe_waves.txt")
    if len(edges) < 8:
        raise ValueError("noise: the ring did not start in the probe run")
    period = float(np.mean(np.diff(edges[-5:])))
    for name, charge in (("noise_reference", 0.0), ("noise_kicked", KICK_CHARGE)):
        text, times = isf_deck(vdd, vref, ring_code, period, header, netlist, charge, name=name)
        run_deck(folder, text, name, failure)
    t, waves, reference = edge_train(folder / "noise_reference_waves.txt")
    _, _, kicked = edge_train(folder / "noise_kicked_waves.txt")
    start = SETTLE - 12 * period
    phases, sensitivity, period, residual = isf_from_kicks(kicked[kicked > start], reference[reference > start],
                                                           times, KICK_CHARGE)
    typical_step = math.sqrt(np.mean(sensitivity ** 2)) * period * KICK_CHARGE / (2 * math.pi)
    if residual > 0.1 * typical_step:
        raise ValueError(f"noise: the kick fit leaves {residual * 1e15:.2f} fs rms against "
                         f"{typical_step * 1e15:.1f} fs steps")
    f_ring = 1 / period

    # bias points along the cycle, and the hold point of the tail deck
    before = reference[reference < times[0] - period]
    point_phases, points = bias_points(t, waves, before, period)
    hold = max(points, key=lambda p: min(abs(p["v(out)"] - p["v(outb)"]), abs(p["v(outq)"] - p["v(outqb)"])))

    # ring tail, bias into the ring and stage noise
    f_stop = 10 ** math.ceil(math.log10(2 * f_ring))
    log = run_deck(folder, ring_noise_deck(vdd, vref, ring_code, points, hold, header, netlist, f_stop),
                   "noise_ring", failure)
    if _operating_value(log, "ibias") < 0.1 * vdd:
        raise ValueError("noise: the bias block did not start in the ring's noise deck")
    held_vsr = _operating_value(log, "vsr")
    cycle = (t >= before[-1]) & (t < before[-1] + period)
    running_vsr = float(np.mean(waves["v(xvco.vsr)"][cycle]))
    tail = noise_table(folder / "noise_tail.txt")
    if np.any(tail["gain"] <= 0):
        raise ValueError("noise: vc does not reach the ring's tail in the noise deck")
    for device in TAIL_DEVICES:
        group_power(tail, lambda d: d.endswith(device), device)
    tail_vc = group_power(tail, in_ring_tail, "the ring's tail") / tail["gain"] ** 2
    bias_vc = group_power(tail, lambda d: ".xbias." in d, "the ring's bias") / tail["gain"] ** 2

    white, flicker = stage_noise(folder / "noise_stages.txt", f_ring, len(points))

    # pumps, op-amp, R1 and their bias
    log = run_deck(folder, block_noise_deck(vdd, vref, header, netlist), "noise_blocks", failure)
    if abs(_operating_value(log, "vlp") - _operating_value(log, "vref")) > 0.05 * vdd:
        raise ValueError("noise: the op-amp's output is not at vref in the filter deck")
    cp_int = noise_table(folder / "noise_cp_int.txt")
    cp_lp = noise_table(folder / "noise_cp_lp.txt")
    filt = noise_table(folder / "noise_filter.txt")
    # Both pumps are fully on for the PFD's reset pulse in every reference cycle
    # when locked, and off otherwise.
    duty = _number(params, "pfd_reset_ps") * 1e-12 * F_REF

    grid = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), 241)

    def split(table, name, pick, scale=1.0):
        return scale * on_grid(grid, table["frequency"], group_power(table, pick, name))

    def in_bias(device):
        return ".xbias_" in device

    def is_r1(device):
        return device.endswith("xlpf_c.r1")

    densities = {
        "ring tail": on_grid(grid, tail["frequency"], tail_vc),
        "bias into ring": on_grid(grid, tail["frequency"], bias_vc),
        "cp_int": split(cp_int, "cp_int", lambda d: not in_bias(d), duty),
        "cp_lp": split(cp_lp, "cp_lp", lambda d: not in_bias(d), duty),
        "bias into cp_int": split(cp_int, "the bias of cp_int", in_bias, duty),
        "bias into cp_lp": split(cp_lp, "the bias of cp_lp", in_bias, duty),
        "op-amp": split(filt, "the op-amp", lambda d: not in_bias(d) and not is_r1(d)),
        "R1": split(filt, "R1", is_r1),
        "bias into op-amp": split(filt, "the op-amp's bias", in_bias),
    }

    # dividers and detector from the edges of one fb cycle at N = 16, and the output buffer's edges
    edges = timing_noise(folder, vdd, vref, codes.get(TIMING_CHANNEL, ring_code), header, netlist, failure)
    timing_grid = path_density(grid, edges, INPUT_PATHS, vdd, F_REF)
    timing_input = path_sigma(edges, INPUT_PATHS)
    timing_output = path_sigma(edges, OUTPUT_PATHS)

    ring_free = ring_phase_noise(grid, phases, sensitivity, point_phases, np.array(white), np.array(flicker))
    by_channel, spectra = {}, {}
    for n, options in loops.items():
        f_out = n * F_REF
        output_grid = output_timing_phase(path_density(grid, edges, OUTPUT_PATHS, vdd, f_out), f_out)
        cases = []
        for loop in options:
            phase = output_phase(grid, loop, densities, ring_free * (f_out / f_ring) ** 2)
            phase["dividers and detector"] = timing_phase(grid, loop, timing_grid)
            phase["receiver and buffer"] = output_grid
            jitter = {name: rms_jitter(grid, value / 2, f_out) for name, value in phase.items()}
            jitter["total"] = rms_jitter(grid, sum(phase.values()) / 2, f_out)
            cases.append((jitter, phase))
        jitter, phase = max(cases, key=lambda case: case[0]["total"])
        by_channel[n] = jitter
        spectra[n] = {name: value / 2 for name, value in phase.items()}

    worst = worst_channel({n: value["total"] for n, value in by_channel.items()})
    cpu = time.process_time() - started
    after = os.times()
    cpu += (after.children_user - children.children_user) + (after.children_system - children.children_system)
    result = dict(
        corner=os.environ.get("SIGNOFF_CORNER", ""),
        jitter_ps=by_channel[worst]["total"] * 1e12,
        jitter_ps_by_channel={n: value["total"] * 1e12 for n, value in by_channel.items()},
        worst_channel=worst,
        sources_ps={name: by_channel[worst][name] * 1e12 for name in SOURCES},
        sources_ps_by_channel={n: {name: value[name] * 1e12 for name in SOURCES} for n, value in by_channel.items()},
        ring_channel=ring_channel,
        ring_code=ring_code,
        ring_ghz=f_ring / 1e9,
        isf_rms_rad_per_fc=math.sqrt(cycle_mean(phases, sensitivity ** 2)) * 1e-15,
        isf_dc_rad_per_fc=cycle_mean(phases, sensitivity) * 1e-15,
        edge_fit_fs=residual * 1e15,
        tail_held_vsr=held_vsr,
        tail_running_vsr=running_vsr,
        timing_input_fs=timing_input * 1e15,
        timing_output_fs=timing_output * 1e15,
        timing_edges=edges,
        bandwidth_mhz={n: value / 1e6 for n, value in bandwidth.items()},
        cpu_minutes=cpu / 60,
    )
    record = dict(result, frequency=list(grid), spectra={str(n): {k: list(v) for k, v in s.items()}
                                                          for n, s in spectra.items()},
                  kicks=dict(phase=list(phases), sensitivity=list(sensitivity)),
                  points=dict(phase=list(point_phases), white=white, flicker=flicker), runs=list(RUNS))
    (folder / "noise.json").write_text(json.dumps(record, indent=1, default=str))
    return result


# command line

def plot(record_path, png, channel=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    record = json.loads(Path(record_path).read_text())
    channel = str(channel or record["worst_channel"])
    f = np.array(record["frequency"])
    figure, axes = plt.subplots(figsize=(5.6, 3.4))
    total = np.zeros_like(f)
    for name, values in record["spectra"][channel].items():
        values = np.array(values)
        total += values
        axes.semilogx(f, 10 * np.log10(np.maximum(values, 1e-30)), lw=1, label=name)
    axes.semilogx(f, 10 * np.log10(total), "k", lw=2, label="total")
    axes.set_ylim(10 * np.log10(total.max()) - 75, 10 * np.log10(total.max()) + 5)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source, N = {channel}, {record.get('corner', '')} (model/noise.py): "
                   "estimate from simulated sensitivities and device noise", fontsize=6.5)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=5.5, ncol=3, loc="lower left")
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    # a 64-colour palette keeps the file small enough for the repository
    from PIL import Image
    Image.open(png).convert("RGB").quantize(colors=64).save(png, optimize=True)


def _outside_signoff(corner_name, folder):
    import blockrun
    entry = blockrun.corner(corner_name)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(blockrun.header(entry))
    blocks = [path for path in sorted((ROOT / "spice").glob("*.sp")) if path.name not in ("wires.sp", "pll.sp")]
    (folder / "netlist.sp").write_text("".join(path.read_text() for path in blocks))
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.sp"), SIGNOFF_NETLIST=str(folder / "netlist.sp"),
                      SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner_name, SIGNOFF_TEMP=str(entry["temp"]),
                      SIGNOFF_VDD=str(entry["vdd"]))


def main():
    parser = argparse.ArgumentParser(description="Jitter estimate from simulated sensitivities and device noise")
    parser.add_argument("--params", type=Path, required=True,
                        help="fit.json, or a file of parameters keyed by corner name")
    parser.add_argument("--corner", help="run outside signoff at this corner of the locked table")
    parser.add_argument("--out", type=Path)
    parser.add_argument("--plot", type=Path, help="draw the phase noise by source of the run into this PNG")
    args = parser.parse_args()
    if args.corner:
        folder = (args.out or Path(f"build/noise/{args.corner}")).resolve()
        _outside_signoff(args.corner, folder)
    else:
        if not os.environ.get("SIGNOFF_DIR"):
            raise SystemExit("noise: give --corner, or run as a signoff command bench")
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    corner_name = os.environ.get("SIGNOFF_CORNER", "")
    params = json.loads(args.params.read_text())
    if "vdd" not in params:
        if corner_name not in params:
            raise SystemExit(f"noise: {args.params} has no parameters for corner {corner_name!r}")
        params = params[corner_name]
    try:
        result = estimate(params, folder)
    except ValueError as error:
        raise SystemExit(str(error))
    sys.stderr.write(f"noise: jitter at {result['corner']} is an estimate from simulated sensitivities and device "
                     f"noise (model/noise.py, transistor decks), worst channel N = {result['worst_channel']}\n")
    print(f"jitter_ps = {result['jitter_ps']:.4g}")
    for n, value in sorted(result["jitter_ps_by_channel"].items()):
        print(f"jitter_ps_n{n} = {value:.4g}")
    print(f"worst_channel = {result['worst_channel']}")
    for name, value in result["sources_ps"].items():
        key = re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")
        print(f"source_{key}_ps = {value:.4g}")
    for key in ("ring_channel", "ring_code", "ring_ghz", "isf_rms_rad_per_fc", "isf_dc_rad_per_fc", "edge_fit_fs",
                "tail_held_vsr", "tail_running_vsr", "timing_input_fs", "timing_output_fs", "cpu_minutes"):
        print(f"{key} = {result[key]:.4g}")
    if args.plot:
        plot(folder / "noise.json", args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
