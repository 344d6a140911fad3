#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Phase error, power, spur and counts of the lock runs, the ring and divider fit, and the static-error start, from wrdata tables."""

import argparse
import math
import sys

import numpy as np

MIN_REF_EDGES = 60
WINDOW_CYCLES = 40
DRIFT_CYCLES = 20
WHOLE_CYCLE_TOLERANCE = 1e-3  # of a reference period
C2_SAMPLE = 0.2e-9
QUIET = 1e-9  # vlp before the detector is enabled
# A flat vc still gives a ripple of rounding size, which would read as a spur of -300 dBc, so a
# ripple under 1 nV (about -114 dBc at 1 GHz/V) counts as none.
RIPPLE_FLOOR = 1e-9


class MeasurementError(ValueError):
    pass


def read_table(path):
    """Read an ngspice wrdata table written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].split():
        raise MeasurementError(f"{path}: no header line")
    names = [name.lower() for name in lines[0].split()]
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated column name in {names}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line!r}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0]) + 2
        raise MeasurementError(f"{path}:{row}: NaN or infinite value")
    return {name: data[:, k] for k, name in enumerate(names)}


def column(table, name):
    try:
        values = np.asarray(table[name.lower()], dtype=float)
    except KeyError:
        raise MeasurementError(
            f"no column {name!r} (have {', '.join(table)})") from None
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"column {name!r} holds NaN or infinite values")
    return values


def rising_edges(time, signal, threshold):
    """Times where signal crosses threshold going up, interpolated between samples."""
    below = signal[:-1] < threshold
    above = signal[1:] >= threshold
    k = np.nonzero(below & above)[0]
    fraction = (threshold - signal[k]) / (signal[k + 1] - signal[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def phase_errors(ref_edges, fb_edges, period):
    """t_fb - t_ref in seconds for every reference edge that counts (fb lagging is positive).

    A reference edge counts when a feedback edge lies on both sides of it or
    within half a period of it, which drops edges at the ends of the record.
    Every counted edge must have a feedback edge within half a period.
    """
    if len(fb_edges) == 0:
        raise MeasurementError("no feedback edges")
    after = np.searchsorted(fb_edges, ref_edges)
    to_after = np.append(fb_edges, np.inf)[after] - ref_edges
    to_before = ref_edges - np.insert(fb_edges, 0, -np.inf)[after]
    error = np.where(to_after <= to_before, to_after, -to_before)

    near = np.abs(error) <= period / 2
    counted = (np.isfinite(to_after) & np.isfinite(to_before)) | near
    if np.any(counted & ~near):
        k = int(np.argmax(counted & ~near))
        raise MeasurementError(
            f"reference edge at {ref_edges[k] * 1e9:.3f} ns has no feedback edge "
            "within half a period")
    if np.count_nonzero(counted) < MIN_REF_EDGES:
        raise MeasurementError(
            f"{np.count_nonzero(counted)} reference edges, need {MIN_REF_EDGES}")
    return ref_edges[counted], error[counted]


def window_samples(time, signal, start, stop):
    """Samples inside [start, stop] with the end points interpolated."""
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.interp(grid, time, signal)


def trapezoid_mean(grid, values):
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return area / (grid[-1] - grid[0])


def window_mean(time, signal, start, stop):
    return trapezoid_mean(*window_samples(time, signal, start, stop))


def fourier_amplitude(time, signal, frequency, start, stop):
    """Amplitude of the component at frequency, for a window of whole periods."""
    grid, values = window_samples(time, signal, start, stop)
    angle = 2 * np.pi * frequency * grid
    in_phase = trapezoid_mean(grid, values * np.cos(angle))
    quadrature = trapezoid_mean(grid, values * np.sin(angle))
    return 2 * math.hypot(in_phase, quadrature)


def whole_cycles(start, stop, period):
    """Reference periods in [start, stop], which must be a whole number of them."""
    if not all(math.isfinite(value) for value in (start, stop, period)) or period <= 0:
        raise MeasurementError(f"window {start} to {stop} s at a period of {period} s")
    count = (stop - start) / period
    cycles = int(round(count))
    if cycles < 1 or abs(count - cycles) > WHOLE_CYCLE_TOLERANCE:
        raise MeasurementError(f"window {start * 1e9:.4f} to {stop * 1e9:.4f} ns holds {count:.4f} periods, "
                               "not a whole number")
    return cycles


def wave(time, signal):
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise MeasurementError("the wave must be a vector of at least two samples, as long as its time axis")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("the wave holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("the wave's time does not increase")
    return time, signal


def fundamental(time, signal, start, stop, period):
    """Amplitude of the component at 1 / period over [start, stop], a whole number of periods."""
    whole_cycles(start, stop, period)
    return fourier_amplitude(*wave(time, signal), 1 / period, start, stop)


def cycle_fundamental(time, signal, edges, period):
    """Amplitude at 1 / period over the cycles between edges, each a whole period, with each cycle's drift taken out."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 2:
        raise MeasurementError("the ripple needs at least one whole cycle")
    for start, stop in zip(edges[:-1], edges[1:]):
        if whole_cycles(start, stop, period) != 1:
            raise MeasurementError(f"the cycle from {start * 1e9:.4f} ns is {(stop - start) * 1e9:.4f} ns long, "
                                   f"not one period of {period * 1e9:g} ns")
    return cycle_ripple(*wave(time, signal), edges)


def spur_dbc(ripple, kvco, period):
    """Sideband of a ring whose control voltage carries this ripple at 1 / period, against the carrier."""
    for name, value in (("kvco", kvco), ("period", period)):
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} must be positive, got {value}")
    if not math.isfinite(ripple) or ripple < 0:
        raise MeasurementError(f"ripple of {ripple} V")
    if ripple < RIPPLE_FLOOR:
        raise MeasurementError(f"no control-voltage ripple at the reference frequency ({ripple:.3g} V)")
    return 20 * math.log10(kvco * ripple * period / 2)


def measure(table, vdd, period, kvco, ref="v(ref)", fb="v(fb)", vc="v(vc)",
            supply="i(vdd)", time_name="time"):
    for name, value in (("vdd", vdd), ("period", period), ("kvco", kvco)):
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} must be positive, got {value}")
    time = column(table, time_name)
    ref_wave = column(table, ref)
    fb_wave = column(table, fb)
    vc_wave = column(table, vc)
    current = column(table, supply)
    if np.any(np.diff(time) <= 0):
        k = int(np.argmax(np.diff(time) <= 0))
        raise MeasurementError(f"time does not increase after {time[k]:.6e} s")

    ref_edges = rising_edges(time, ref_wave, vdd / 2)
    fb_edges = rising_edges(time, fb_wave, vdd / 2)
    edges, error = phase_errors(ref_edges, fb_edges, period)
    error_ps = error * 1e12

    # settled window: the last 40 reference cycles, whole periods
    stop = edges[-1]
    start = stop - WINDOW_CYCLES * period
    mean_current = window_mean(time, current, start, stop)
    if mean_current >= 0:
        raise MeasurementError(
            f"supply current averages {mean_current:.4g} A: the supply delivers no power")
    spur = spur_dbc(fundamental(time, vc_wave, start, stop, period), kvco, period)

    late = error_ps[-DRIFT_CYCLES:]
    early = error_ps[-2 * DRIFT_CYCLES:-DRIFT_CYCLES]
    return {
        "start_error_ps": abs(error_ps[0]),
        "final_error_ps": float(np.max(np.abs(error_ps[-WINDOW_CYCLES:]))),
        "drift_ps": abs(float(np.mean(late) - np.mean(early))),
        "power_mw": -vdd * mean_current * 1e3,
        "spur_dbc": spur,
    }


def settled_error(table, vdd, period, ref="v(ref)", fb="v(fb)", time_name="time", cycles=WINDOW_CYCLES):
    """Mean phase error (fb lagging positive) over the last cycles of a run: its static phase error."""
    time = column(table, time_name)
    ref_edges = rising_edges(time, column(table, ref), vdd / 2)
    fb_edges = rising_edges(time, column(table, fb), vdd / 2)
    _, error = phase_errors(ref_edges, fb_edges, period)
    return float(np.mean(error[-cycles:]))


def cycle_ripple(time, signal, edges):
    """Amplitude at the reference frequency after each cycle's own straight line is taken out.

    A short run still drifts, and a drift over a few cycles would read as ripple.
    """
    if len(edges) < 2:
        raise MeasurementError("ripple needs at least one whole cycle")
    parts = []
    for start, stop in zip(edges[:-1], edges[1:]):
        grid, values = window_samples(time, signal, start, stop)
        line = values[0] + (values[-1] - values[0]) * (grid - start) / (stop - start)
        parts.append((grid, values - line))
    grid = np.concatenate([part[0] if k == 0 else part[0][1:] for k, part in enumerate(parts)])
    values = np.concatenate([part[1] if k == 0 else part[1][1:] for k, part in enumerate(parts)])
    angle = 2 * np.pi * grid / np.mean(np.diff(edges))
    in_phase = trapezoid_mean(grid, values * np.cos(angle))
    quadrature = trapezoid_mean(grid, values * np.sin(angle))
    return 2 * math.hypot(in_phase, quadrature)


def window_frequency(time, signal, start, stop, threshold=0.0, min_edges=4):
    """Frequency from the rising crossings of signal inside [start, stop]."""
    edges = rising_edges(time, signal, threshold)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < min_edges:
        raise MeasurementError(
            f"{len(edges)} rising edges from {start * 1e9:.3f} to {stop * 1e9:.3f} ns, need {min_edges}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def divider_delay(clock_edges, divided_edges, clock_period):
    """Median time from the last clock edge to each divided edge, which is the delay modulo a clock period."""
    if len(divided_edges) == 0:
        raise MeasurementError("no divided edges")
    before = np.searchsorted(clock_edges, divided_edges) - 1
    if np.any(before < 0):
        raise MeasurementError("a divided edge comes before the first clock edge")
    delay = float(np.median(divided_edges - clock_edges[before]))
    if not 0 <= delay <= 1.5 * clock_period:
        raise MeasurementError(f"divider delay {delay * 1e12:.1f} ps against a {clock_period * 1e12:.1f} ps clock")
    return delay


def short_run(table, vdd, period, kvco, cycles, lead_edge, ref="v(ref)", fb="v(fb)", vc="v(vc)", c2_voltage="c2",
              ring="ring", supply="i(vdd)", time_name="time"):
    """Figures of a short transistor run started in lock, whose reference steps ahead at edge lead_edge.

    The first reference edge and the `cycles` after it are used. Power comes from the cycles between
    the second edge and the lead edge, in lock, and the ripple from the whole cycles between the
    second edge and the one before the lead, with each cycle's drift taken out. lead_ps is the phase
    error at the lead edge less the mean before it (positive when the reference leads), and
    lead_charge_v the change of the integration capacitor's voltage over the cycle after it, less
    the mean change of the cycles before it; the two must have the same sign. mean_error and
    rest_charge_v are the mean phase error and the mean change a cycle over the cycles in lock, which
    show whether the run stayed where it started.
    """
    for name, value in (("vdd", vdd), ("period", period), ("kvco", kvco)):
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} must be positive, got {value}")
    if not 2 < lead_edge <= cycles:
        raise MeasurementError(f"lead edge {lead_edge} must lie after the second edge and within {cycles} cycles")
    time = column(table, time_name)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    ref_edges = rising_edges(time, column(table, ref), vdd / 2)
    fb_edges = rising_edges(time, column(table, fb), vdd / 2)
    ring_edges = rising_edges(time, column(table, ring), 0.0)
    c2 = column(table, c2_voltage)
    if len(ref_edges) < cycles + 1:
        raise MeasurementError(f"{len(ref_edges)} reference edges, need {cycles + 1}")
    ref_edges = ref_edges[:cycles + 1]
    first, last = ref_edges[0], ref_edges[-1]

    # counts over the cycles
    window = (fb_edges >= first - period / 2) & (fb_edges < last - period / 2)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("fewer than two feedback edges in the run")
    # ring cycles per feedback cycle, which the reference step cannot disturb
    per_cycle = np.diff(np.searchsorted(ring_edges, fb_edges[window]))
    _, error = phase_errors_short(ref_edges, fb_edges, period)

    # correction after the lead, against the cycles in lock before it
    change = np.interp(ref_edges + 0.9 * period, time, c2) - np.interp(ref_edges - 0.1 * period, time, c2)
    lead = error[lead_edge] - np.mean(error[1:lead_edge])
    charge = float(change[lead_edge] - np.mean(change[1:lead_edge]))

    # power and ripple over the whole cycles in lock
    start, stop = ref_edges[1], ref_edges[lead_edge]
    mean_current = window_mean(time, column(table, supply), start, stop)
    if mean_current >= 0:
        raise MeasurementError(f"supply current averages {mean_current:.4g} A: the supply delivers no power")
    ripple = cycle_fundamental(time, column(table, vc), ref_edges[1:lead_edge], period)
    return {
        "fb_edges": int(np.count_nonzero(window)),
        "ring_per_fb_min": int(per_cycle.min()),
        "ring_per_fb_max": int(per_cycle.max()),
        "lock_error_ps": float(np.max(np.abs(error[:lead_edge]))) * 1e12,
        "lead_ps": lead * 1e12,
        "lead_charge_v": charge,
        "mean_error_ps": float(np.mean(error[1:lead_edge])) * 1e12,
        "rest_charge_v": float(np.mean(change[1:lead_edge])),
        "power_mw": -vdd * mean_current * 1e3,
        "spur_dbc": spur_dbc(ripple, kvco, period),
    }


def phase_errors_short(ref_edges, fb_edges, period):
    """t_fb - t_ref for every reference edge, each of which must have a feedback edge within half a period."""
    if len(fb_edges) == 0:
        raise MeasurementError("no feedback edges")
    nearest = np.clip(np.searchsorted(fb_edges, ref_edges), 1, len(fb_edges) - 1) if len(fb_edges) > 1 else None
    if nearest is None:
        error = fb_edges[0] - ref_edges
    else:
        after, before = fb_edges[nearest] - ref_edges, fb_edges[nearest - 1] - ref_edges
        error = np.where(np.abs(after) <= np.abs(before), after, before)
    if np.any(np.abs(error) > period / 2):
        k = int(np.argmax(np.abs(error) > period / 2))
        raise MeasurementError(
            f"reference edge at {ref_edges[k] * 1e9:.3f} ns has no feedback edge within half a period")
    return ref_edges, error


# ---- start at the static phase error ---------------------------------------------------------

def static_error(time, ref, fb, c2_voltage, vdd, first, cycles, c2, icp, period, sample=C2_SAMPLE):
    """Phase error at which the integration pump adds no net charge, from a short enabled run.

    The reference edges sit at first + k period. Over edges 1 to cycles the mean phase error is e
    and C2 gains q a cycle (read mid-cycle, with the pumps idle), so the loop comes to rest at
    e - q / icp. Returns that error, e and q, in seconds and coulombs.
    """
    time, ref, fb, c2_voltage = (np.asarray(values, dtype=float) for values in (time, ref, fb, c2_voltage))
    if not (time.ndim == 1 and time.shape == ref.shape == fb.shape == c2_voltage.shape and len(time) > 1):
        raise MeasurementError("the enabled run's columns must be vectors of one length")
    if not all(np.all(np.isfinite(values)) for values in (time, ref, fb, c2_voltage)):
        raise MeasurementError("the enabled run holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("the enabled run's time is not in order")
    if not (cycles >= 1 and c2 > 0 and icp > 0 and math.isfinite(c2) and math.isfinite(icp)):
        raise MeasurementError(f"static error needs cycles >= 1 and positive C2 and pump current, got {cycles}, {c2}, {icp}")
    middles = [first + (k + 0.5) * period for k in range(cycles + 1)]
    if middles[0] - sample < time[0] or middles[-1] + sample > time[-1]:
        raise MeasurementError(f"the enabled run covers {time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns, "
                               f"the samples need {(middles[0] - sample) * 1e9:.2f} to {(middles[-1] + sample) * 1e9:.2f} ns")
    levels = [window_mean(time, c2_voltage, middle - sample, middle + sample) for middle in middles]
    charge = (levels[-1] - levels[0]) / cycles * c2

    ref_edges = rising_edges(time, ref, vdd / 2)
    fb_edges = rising_edges(time, fb, vdd / 2)
    wanted = ref_edges[(ref_edges > middles[0]) & (ref_edges < middles[-1])]
    if len(wanted) != cycles:
        raise MeasurementError(f"{len(wanted)} reference edges between the samples, expected {cycles}")
    if len(fb_edges) == 0:
        raise MeasurementError("the enabled run has no feedback edge")
    nearest = np.abs(fb_edges[None, :] - wanted[:, None]).argmin(axis=1)
    errors = fb_edges[nearest] - wanted
    if np.any(np.abs(errors) > period / 4):
        raise MeasurementError(f"a feedback edge is {np.max(np.abs(errors)) * 1e12:.0f} ps from its reference edge")
    mean_error = float(np.mean(errors))
    resting = mean_error - charge / icp
    if abs(resting) > period / 4:
        raise MeasurementError(f"static phase error of {resting * 1e12:.0f} ps is beyond a quarter period")
    return resting, mean_error, charge


def static_start(time, ref, fb, vc, vlp, vdd, first, enable, cycles, params, period, sample=C2_SAMPLE):
    """Static phase error of an enabled run, and how far vlp moves from the detector disabled to the loop at rest.

    params holds c2, icp_int, icp_lp and r1. vlp's move at rest is its move over the enabled cycles
    plus the lowpass pump's mean current at the rest through R1, so C2 must start that much lower
    for vc to rest where the ring runs at N x fref.
    """
    time, vlp = wave(time, vlp)
    shift = (window_mean(time, vlp, first + period, first + (cycles + 1) * period)
             - window_mean(time, vlp, enable - QUIET, enable))
    resting, mean_error, charge = static_error(time, ref, fb, np.asarray(vc, dtype=float) - vlp, vdd, first, cycles,
                                               params["c2"], params["icp_int"], period, sample)
    return {"static_error": resting, "enabled_error": mean_error, "enabled_charge": charge, "vlp_shift": shift,
            "resting_shift": shift + params["r1"] * params["icp_lp"] * resting / period}


def edge_at(vc, runs, index, period):
    """Time of feedback edge `index` in a deck started at vc, linear in vc through two runs.

    runs holds two (vc, feedback edges) pairs from decks that differ only in their start vc.
    """
    (vc_a, fb_a), (vc_b, fb_b) = runs
    if not all(math.isfinite(value) for value in (vc, vc_a, vc_b)) or vc_a == vc_b:
        raise MeasurementError(f"edges at {vc_a} and {vc_b} V cannot be interpolated to {vc} V")
    if not (len(fb_a) > index and len(fb_b) > index):
        raise MeasurementError(f"feedback edge {index} is missing from a prerun")
    edge_a, edge_b = float(fb_a[index]), float(fb_b[index])
    if not (math.isfinite(edge_a) and math.isfinite(edge_b)) or abs(edge_a - edge_b) > period / 4:
        raise MeasurementError(f"feedback edge {index} is at {edge_a * 1e9:.4f} and {edge_b * 1e9:.4f} ns "
                               "in the two preruns, not the same edge")
    return edge_b + (edge_b - edge_a) / (vc_b - vc_a) * (vc - vc_b)


def print_figures(figures, stream=sys.stdout):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata output with wr_singlescale and wr_vecnames")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V")
    parser.add_argument("--period", type=float, default=4e-9, help="reference period in s")
    parser.add_argument("--kvco", type=float, required=True, help="oscillator gain in Hz/V")
    parser.add_argument("--ref", default="v(ref)")
    parser.add_argument("--fb", default="v(fb)")
    parser.add_argument("--vc", default="v(vc)")
    parser.add_argument("--supply", default="i(vdd)")
    parser.add_argument("--time", default="time")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.table)
        figures = measure(table, args.vdd, args.period, args.kvco, ref=args.ref, fb=args.fb,
                          vc=args.vc, supply=args.supply, time_name=args.time)
    except (OSError, MeasurementError) as problem:
        print(f"lockmeas: {problem}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
