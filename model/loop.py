#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Linear model of the charge-pump loop with the dual-path filter."""

import math
import numbers
import sys
from dataclasses import dataclass, replace

import numpy as np


@dataclass(frozen=True)
class Loop:
    r1: float = 3.3e3
    c1: float = 1.2e-12
    c2: float = 2.0e-12
    b: float = 30.0
    i_cp: float = 5e-6
    kvco: float = 1.0e9  # Hz/V
    n: float = 16.0
    a0: float = 100.0  # math.inf for an ideal op-amp
    f_unity: float = 300e6  # op-amp unity-gain frequency, math.inf for no pole
    cp: float = 0.1e-12
    delay: float = 0.5e-9

    def __post_init__(self):
        positive = ("r1", "c2", "b", "i_cp", "kvco", "n", "a0", "f_unity")
        for name in positive:
            value = getattr(self, name)
            if not _is_number(value) or math.isnan(value) or value <= 0:
                raise ValueError(f"{name} must be positive, got {value!r}")
        for name in ("c1", "cp", "delay"):
            value = getattr(self, name)
            if not _is_number(value) or not math.isfinite(value) or value < 0:
                raise ValueError(f"{name} must be zero or positive, got {value!r}")
        for name in ("r1", "c2", "b", "i_cp", "kvco", "n"):
            if not math.isfinite(getattr(self, name)):
                raise ValueError(f"{name} must be finite")

    # gains in radians
    @property
    def kpd(self):
        return self.i_cp / (2 * math.pi)

    @property
    def kvco_rad(self):
        return 2 * math.pi * self.kvco

    # op-amp in its R1 C1 feedback, equation (6)
    @property
    def opamp_dc(self):
        return 1.0 if math.isinf(self.a0) else self.a0 / (1 + self.a0)

    @property
    def opamp_pole(self):
        if math.isinf(self.f_unity):
            return math.inf
        if math.isinf(self.a0):
            return 2 * math.pi * self.f_unity
        p0 = 2 * math.pi * self.f_unity / self.a0
        return (1 + self.a0) * p0

    @property
    def divider(self):
        """Share of the lowpass voltage that reaches vc across C2 and Cp."""
        return self.c2 / (self.c2 + self.cp)


def _is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def at_corner(rscale=1.0, cscale=1.0, gain=1.0, **changes):
    """Nominal loop with the corner's passives and I R1 Kvco scaled by gain.

    The pump reference comes from the beta multiplier, whose current goes as
    1/R, so the pump current is divided by rscale and I R1 holds.
    """
    nominal = Loop(**changes)
    return replace(nominal,
                   r1=nominal.r1 * rscale,
                   c1=nominal.c1 * cscale,
                   c2=nominal.c2 * cscale,
                   i_cp=nominal.i_cp * gain / rscale)


def filter_impedance(loop, f):
    """Z(s) = vc / I with the integration current I and the lowpass current B I.

    KCL at vc: I = s C2 (vc - vlp) + s Cp vc, so
    vc = I / (s (C2 + Cp)) + vlp C2 / (C2 + Cp).
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z_feedback = loop.r1 / (1 + s * loop.r1 * loop.c1)
    opamp = loop.opamp_dc / (1 + s / loop.opamp_pole)
    v_lowpass = loop.b * z_feedback * opamp
    return v_lowpass * loop.divider + 1 / (s * (loop.c2 + loop.cp))


def open_loop(loop, f):
    """L(s) = Kpd Z(s) Kvco exp(-s T) / (s N)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z = filter_impedance(loop, f)
    return loop.kpd * z * loop.kvco_rad * np.exp(-s * loop.delay) / (s * loop.n)


def open_loop_phase_deg(loop, f):
    """Phase of L without wrapping.

    L = K (s Z) / s^2 exp(-s T). s Z has a positive real part at every
    frequency (a constant plus a term between -90 and +90 degrees), so its
    angle never wraps, and the double integrator and the delay are added
    by hand.
    """
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    sz_angle = np.degrees(np.angle(s * filter_impedance(loop, f)))
    return -180.0 + sz_angle - 360.0 * f * loop.delay


def unity_gain_frequency(loop, f_low=1e3, f_high=1e11, points=2000):
    """First frequency where |L| falls through 1, refined by bisection in log f."""
    grid = np.logspace(math.log10(f_low), math.log10(f_high), points)
    above = np.abs(open_loop(loop, grid)) > 1
    if not above[0] or above[-1]:
        raise ValueError("no unity-gain crossing between "
                         f"{f_low:g} and {f_high:g} Hz")
    first_below = int(np.argmin(above))
    low, high = math.log10(grid[first_below - 1]), math.log10(grid[first_below])
    for _ in range(60):
        middle = 0.5 * (low + high)
        if abs(open_loop(loop, 10 ** middle)) > 1:
            low = middle
        else:
            high = middle
    return 10 ** (0.5 * (low + high))


def phase_margin(loop):
    fc = unity_gain_frequency(loop)
    return 180.0 + float(open_loop_phase_deg(loop, fc))


def _state_space(loop):
    """Continuous state space of the loop from delayed phase error to feedback phase.

    States: vint (C2 charge), then v1 (R1 C1 node) when C1 > 0, then vlp
    when the op-amp has a pole, then the divided oscillator phase.
    Each voltage is kept as (row on the states, coefficient on the input).
    """
    names = ["vint"]
    if loop.c1 > 0:
        names.append("v1")
    if math.isfinite(loop.opamp_pole):
        names.append("vlp")
    names.append("theta")
    size = len(names)
    index = {name: k for k, name in enumerate(names)}
    a = np.zeros((size, size))
    b = np.zeros(size)

    def state(name):
        row = np.zeros(size)
        row[index[name]] = 1.0
        return row, 0.0

    # integration path
    b[index["vint"]] = loop.kpd / (loop.c2 + loop.cp)

    # lowpass path into the op-amp feedback
    if loop.c1 > 0:
        k = index["v1"]
        a[k, k] = -1 / (loop.r1 * loop.c1)
        b[k] = loop.b * loop.kpd / loop.c1
        v1 = state("v1")
    else:
        v1 = (np.zeros(size), loop.b * loop.r1 * loop.kpd)

    if "vlp" in index:
        k = index["vlp"]
        a[k] += loop.opamp_pole * loop.opamp_dc * v1[0]
        a[k, k] -= loop.opamp_pole
        b[k] += loop.opamp_pole * loop.opamp_dc * v1[1]
        vlp = state("vlp")
    else:
        vlp = (loop.opamp_dc * v1[0], loop.opamp_dc * v1[1])

    # oscillator and divider
    vc_row = state("vint")[0] + loop.divider * vlp[0]
    vc_input = loop.divider * vlp[1]
    k = index["theta"]
    gain = loop.kvco_rad / loop.n
    a[k] += gain * vc_row
    b[k] += gain * vc_input
    return a, b, index["theta"]


def _expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.linalg.norm(matrix, ord=1)
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2.0 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for k in range(1, 20):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def phase_error_step(loop, step=1.0, t_stop=2e-6, dt=10e-12):
    """Phase error after a reference phase step at t = 0, in the units of step.

    The loop is run in discrete time: the filter, op-amp and oscillator are
    advanced exactly over each step of dt with the pump input held (zero-order
    hold), and the pump sees the phase error of delay / dt steps earlier. The
    hold adds dt / 2 of delay, which is negligible for dt far below 1 / fc.
    """
    if not (dt > 0 and t_stop > dt):
        raise ValueError("need 0 < dt < t_stop")
    delay_steps = int(round(loop.delay / dt))
    if abs(delay_steps * dt - loop.delay) > 1e-6 * dt:
        raise ValueError("the loop delay must be a whole number of time steps")

    a, b, theta = _state_space(loop)
    size = len(b)
    augmented = np.zeros((size + 1, size + 1))
    augmented[:size, :size] = a * dt
    augmented[:size, size] = b * dt
    discrete = _expm(augmented)
    a_d = discrete[:size, :size]
    b_d = discrete[:size, size]

    # plain floats: numpy calls on vectors of four cost more than the arithmetic
    rows = [list(map(float, row)) for row in a_d]
    inputs = list(map(float, b_d))
    steps = int(round(t_stop / dt))
    error = [0.0] * steps
    x = [0.0] * size
    for k in range(steps):
        error[k] = step - x[theta]
        pump = error[k - delay_steps] if k >= delay_steps else 0.0
        x = [sum(r * v for r, v in zip(row, x)) + gain * pump
             for row, gain in zip(rows, inputs)]
    return np.arange(steps) * dt, np.array(error)


def reference_spur_dbc(loop, static_error, fref):
    """Reference spur in dBc of a loop resting at a static phase error (s, either sign).

    At rest both pumps fire a pulse as wide as the static error every reference cycle, B I into
    R1 || C1 through the op-amp and I into C2. The pulses' fundamental, (2 I / pi) sin(pi te fref),
    through the filter's impedance at fref is vc's ripple A, and a ripple of A gives sidebands of
    Kvco A / (2 fref) against the carrier. A loop with no static error has no spur (-inf).
    """
    if not isinstance(loop, Loop):
        raise ValueError(f"the spur needs a Loop, got {type(loop).__name__}")
    if not _is_number(fref) or not math.isfinite(fref) or fref <= 0:
        raise ValueError(f"fref must be a positive number, got {fref!r}")
    if not _is_number(static_error) or not math.isfinite(static_error):
        raise ValueError(f"static_error must be a number of seconds, got {static_error!r}")
    if abs(static_error) >= 0.5 / fref:
        raise ValueError(f"a static error of {static_error * 1e12:g} ps is half a reference period or more")
    if static_error == 0:
        return -math.inf
    current = 2 * loop.i_cp / math.pi * math.sin(math.pi * abs(static_error) * fref)
    ripple = current * abs(complex(filter_impedance(loop, fref)))
    return 20 * math.log10(loop.kvco * ripple / (2 * fref))


# Icp_lp R1 Kvco / N of the budget: 150 uA, 3.3 kOhm, 1.0 GHz/V at N = 16
NOMINAL_GAIN = 150e-6 * 3.3e3 * 1.0e9 / 16
# The judged edges: the first and last segment of the fitted tuning curve, whose secants are the
# local slopes at the window's edges moved outward by three sigma of the comparators' offsets
EDGES = ("lower", "upper")


def _positive(value, name):
    if not _is_number(value) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def _entry(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise ValueError(f"fit parameters: no {key} in {where}")
    return table[key]


def band_slopes(params, temp, channel):
    """Segment slopes (Hz/V) and their control-voltage spans at the band the calibration picked."""
    band = _entry(_entry(_entry(params, "channels_at", "the file"), temp, "channels_at"), str(channel),
                  f"channels_at {temp}")
    slopes = _entry(band, "slopes_ghz_per_v", f"channel {channel} at {temp}")
    levels = _entry(band, "levels_v", f"channel {channel} at {temp}")
    if not isinstance(slopes, list) or not isinstance(levels, list) or len(slopes) < 4 or len(levels) != len(slopes) + 1:
        raise ValueError(f"channel {channel} at {temp}: slopes_ghz_per_v must hold one slope for each segment "
                         "between levels_v, four or more")
    values = [_positive(slope, f"segment slope {k} of channel {channel} at {temp}") * 1e9
              for k, slope in enumerate(slopes)]
    spans = [(float(low), float(high)) for low, high in zip(levels, levels[1:])]
    return values, spans


def fitted_loop(params, temp, channel, segment, trim=1.0):
    """Loop at one temperature, channel and segment of the band's tuning curve from the fit.

    `segment` is an index into the segments, or "lower" or "upper" for the judged edges. The
    integration current is the mean of the up and down currents, B is the ratio of the lowpass
    pump's to it, Kvco is the local slope of that segment at the band the calibration picked, and
    the loop delay is the dividers' delay plus the detector's reset pulse.
    """
    at = _entry(_entry(params, "at_temp", "the file"), temp, "at_temp")
    i_int = _positive(_entry(at, "icp_int_ua", f"at_temp {temp}"), "icp_int_ua") * 1e-6
    i_lp = _positive(_entry(at, "icp_lp_ua", f"at_temp {temp}"), "icp_lp_ua") * 1e-6
    slopes, _ = band_slopes(params, temp, channel)
    if segment in EDGES:
        segment = 0 if segment == EDGES[0] else len(slopes) - 1
    if isinstance(segment, bool) or not isinstance(segment, int) or not 0 <= segment < len(slopes):
        raise ValueError(f"channel {channel} at {temp}: no segment {segment!r}")
    delay = (_positive(_entry(params, "div_delay_ps", "the file"), "div_delay_ps")
             + _positive(_entry(params, "pfd_reset_ps", "the file"), "pfd_reset_ps")) * 1e-12
    return Loop(r1=_positive(_entry(params, "r1_ohm", "the file"), "r1_ohm"),
                c1=float(_entry(params, "c1_f", "the file")),
                c2=_positive(_entry(params, "c2_f", "the file"), "c2_f"),
                cp=float(_entry(params, "cp_f", "the file")),
                b=i_lp / i_int, i_cp=i_int * _positive(trim, "trim"), kvco=slopes[segment], n=float(channel),
                a0=10 ** (float(_entry(at, "opamp_gain_db", f"at_temp {temp}")) / 20),
                f_unity=_positive(_entry(at, "opamp_ugf_mhz", f"at_temp {temp}"), "opamp_ugf_mhz") * 1e6,
                delay=delay)


def relative_gain(loop):
    """Icp_lp R1 Kvco / N against the budget's."""
    return loop.b * loop.i_cp * loop.r1 * loop.kvco / loop.n / NOMINAL_GAIN


def pick_trim(params, temp, steps):
    """The pump trim a calibration at this temperature would set: gain nearest nominal at N = 16, vref."""
    def error(step):
        gains = [relative_gain(fitted_loop(params, temp, 16, edge, step)) for edge in EDGES]
        return abs(math.log(math.sqrt(gains[0] * gains[1])))
    return min(steps, key=error)


def evaluate(params):
    """Bandwidth, margin and loop gain over channels, every segment of the tuning curve across the
    judged span, and the fitted temperatures.

    The band is the one the calibration picked at each temperature. A pump trim, if the fit
    lists its steps (pump_trim), is set by a calibration at one temperature and judged at every
    other, in both directions.
    """
    channels = _entry(params, "channels_at", "the file")
    if not isinstance(channels, dict) or not channels:
        raise ValueError("fit parameters: no temperatures under channels_at")
    temps = sorted(channels, key=float)
    steps = params.get("pump_trim")
    settings = [(temp, temp, 1.0) for temp in temps]
    if steps is not None:
        if not isinstance(steps, list) or not steps:
            raise ValueError("pump_trim must be a list of factors")
        settings = [(judged, set_at, pick_trim(params, set_at, steps)) for judged in temps for set_at in temps]
    cases = []
    for judged, set_at, trim in settings:
        for channel in sorted(channels[judged], key=int):
            _, spans = band_slopes(params, judged, int(channel))
            for segment, span in enumerate(spans):
                model = fitted_loop(params, judged, int(channel), segment, trim)
                cases.append({"temp_c": float(judged), "trim_set_at_c": float(set_at), "trim": trim,
                              "n": int(channel), "segment": segment, "span_v": list(span),
                              "edge": EDGES[0] if segment == 0 else EDGES[1] if segment == len(spans) - 1 else None,
                              "bw_mhz": unity_gain_frequency(model) / 1e6, "pm_deg": phase_margin(model),
                              "gain": relative_gain(model)})
    if not cases:
        raise ValueError("fit parameters: no channels to judge")

    def worst(key, pick):
        case = pick(cases, key=lambda one: one[key])
        return case[key], _where(case)

    result = {}
    for name, key, pick in (("bw_min_mhz", "bw_mhz", min), ("bw_max_mhz", "bw_mhz", max),
                            ("pm_min_deg", "pm_deg", min), ("loop_gain_min", "gain", min),
                            ("loop_gain_max", "gain", max)):
        result[name], result[name + "_at"] = worst(key, pick)
    result["cases"] = cases
    return result


def _where(case):
    low, high = case["span_v"]
    place = f"the {case['edge']} edge" if case["edge"] else "inside the window"
    text = f"N = {case['n']}, {case['temp_c']:g} C, vc {low:.3f} to {high:.3f} V ({place})"
    if case["trim_set_at_c"] != case["temp_c"]:
        text += f", trim set at {case['trim_set_at_c']:g} C"
    return text


def main():
    loop = Loop()
    print(f"bandwidth_mhz = {unity_gain_frequency(loop) / 1e6:.4g}")
    print(f"phase_margin_deg = {phase_margin(loop):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
