#!/usr/bin/env python3
"""Phase error, power and reference spur of a transistor lock run from its wrdata table."""

import argparse
import math
import sys

import numpy as np

MIN_REF_EDGES = 60
WINDOW_CYCLES = 40
DRIFT_CYCLES = 20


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
    ripple = fourier_amplitude(time, vc_wave, 1 / period, start, stop)
    if ripple <= 0:
        raise MeasurementError("no control-voltage ripple at the reference frequency")

    late = error_ps[-DRIFT_CYCLES:]
    early = error_ps[-2 * DRIFT_CYCLES:-DRIFT_CYCLES]
    return {
        "start_error_ps": abs(error_ps[0]),
        "final_error_ps": float(np.max(np.abs(error_ps[-WINDOW_CYCLES:]))),
        "drift_ps": abs(float(np.mean(late) - np.mean(early))),
        "power_mw": -vdd * mean_current * 1e3,
        "spur_dbc": 20 * math.log10(kvco * ripple * period / 2),
    }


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
