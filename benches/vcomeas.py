# SPDX-License-Identifier: Apache-2.0
"""Band arithmetic for the oscillator benches: windows of a ring waveform, and the table of f(code, vc)."""
import bisect
import csv
import math

COLUMNS = ["code", "vc_v", "freq_ghz", "supply_ma"]
WAVE_COLUMNS = ["time", "vd", "vq", "i(vdd)"]
CLOCK_COLUMNS = WAVE_COLUMNS + ["v(clk)"]
# In the fundamental mode outq crosses a quarter period before out, which is three quarters after
QUARTER = (0.65, 0.85)


def frequency_ghz(start_s, stop_s, periods):
    """Frequency of `periods` whole periods between two like crossings."""
    span = stop_s - start_s
    if not (math.isfinite(span) and span > 0 and periods > 0):
        raise ValueError(f"bad period window {start_s} to {stop_s} over {periods} periods")
    return periods / span / 1e9


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"line {line}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"line {line}: {text!r} is not finite")
    return value


def read_table(path):
    """Read the CSV into {code: {vc_v: freq_ghz}} and {code: {vc_v: supply_ma}}."""
    frequency, supply = {}, {}
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != COLUMNS:
        raise ValueError(f"{path}: header must be {','.join(COLUMNS)}")
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise ValueError(f"{path} line {line}: {len(row)} fields, expected {len(COLUMNS)}")
        code_value = _number(row[0], line)
        if code_value != int(code_value) or code_value < 0:
            raise ValueError(f"{path} line {line}: code {row[0]!r}")
        code = int(code_value)
        vc = round(_number(row[1], line), 6)
        freq = _number(row[2], line)
        current = _number(row[3], line)
        if freq <= 0:
            raise ValueError(f"{path} line {line}: frequency {freq} GHz")
        if vc in frequency.get(code, {}):
            raise ValueError(f"{path} line {line}: code {code} at {vc} V twice")
        frequency.setdefault(code, {})[vc] = freq
        supply.setdefault(code, {})[vc] = current
    return frequency, supply


def write_table(path, frequency, supply):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for code in sorted(frequency):
            for vc in sorted(frequency[code]):
                writer.writerow([code, f"{vc:.6f}", f"{frequency[code][vc]:.6f}", f"{supply[code][vc]:.6f}"])


def require_complete(table, codes, voltages):
    """Raise unless every code 0..codes-1 has a finite frequency at every control voltage."""
    missing = [(code, vc) for code in range(codes) for vc in voltages
               if not math.isfinite(table.get(code, {}).get(round(vc, 6), math.nan))]
    extra = sorted(set(table) - set(range(codes)))
    if missing or extra:
        raise ValueError(f"table incomplete: missing {missing[:8]}{' ...' if len(missing) > 8 else ''}, "
                         f"unexpected codes {extra}")


def _at(table, code, vc):
    return table[code][round(vc, 6)]


def coverage(table, vc_lo, vc_hi):
    """Lowest frequency of the slowest band and highest of the fastest band over the window."""
    slowest = max(table)
    return _at(table, slowest, vc_lo), _at(table, 0, vc_hi)


def overlaps(table, vc_lo, vc_hi):
    """Overlap of bands c and c + 1 as a percentage of band c + 1's span, for every c."""
    result = []
    for code in range(max(table)):
        slower_top = _at(table, code + 1, vc_hi)
        span = slower_top - _at(table, code + 1, vc_lo)
        if span <= 0:
            raise ValueError(f"band {code + 1} does not rise with vc (span {span:.4f} GHz)")
        result.append(100 * (slower_top - _at(table, code, vc_lo)) / span)
    return result


def overlap_min(table, vc_lo, vc_hi):
    """Smallest overlap and the faster code c of that pair."""
    values = overlaps(table, vc_lo, vc_hi)
    code = min(range(len(values)), key=values.__getitem__)
    return values[code], code


def step_max(table, vc_mid):
    """Largest relative step between codes c and c + 1, in percent of the slower band, and c."""
    steps = [100 * abs(_at(table, code, vc_mid) / _at(table, code + 1, vc_mid) - 1) for code in range(max(table))]
    code = max(range(len(steps)), key=steps.__getitem__)
    return steps[code], code


def kvco(table, vc_lo, vc_mid, vc_hi, target_ghz=4.0):
    """Band nearest the target at vc_mid, its slope over the window in GHz/V and slope / f per volt."""
    code = min(table, key=lambda c: (abs(_at(table, c, vc_mid) - target_ghz), c))
    slope = (_at(table, code, vc_hi) - _at(table, code, vc_lo)) / (vc_hi - vc_lo)
    return code, slope, slope / _at(table, code, vc_mid)


def kvco_spread(table, code, vc_lo, vc_mid, vc_hi):
    """Slopes of one band over the lower and upper halves of the window, each over the whole window's."""
    whole = (_at(table, code, vc_hi) - _at(table, code, vc_lo)) / (vc_hi - vc_lo)
    if whole <= 0:
        raise ValueError(f"band {code} does not rise with vc")
    lower = (_at(table, code, vc_mid) - _at(table, code, vc_lo)) / (vc_mid - vc_lo)
    upper = (_at(table, code, vc_hi) - _at(table, code, vc_mid)) / (vc_hi - vc_mid)
    return lower / whole, upper / whole


# ring waveforms

def read_wave(path, columns=WAVE_COLUMNS):
    """Read an ngspice wrdata file (one time column, vector names on the first line) into lists."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0].split() != columns:
        raise ValueError(f"{path}: first line must name {' '.join(columns)}")
    wave = {name: [] for name in columns}
    for line, text in enumerate(lines[1:], start=2):
        fields = text.split()
        if len(fields) != len(columns):
            raise ValueError(f"{path} line {line}: {len(fields)} fields, expected {len(columns)}")
        for name, field in zip(columns, fields):
            wave[name].append(_number(field, line))
    time = wave[columns[0]]
    if len(time) < 2 or any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise ValueError(f"{path}: time must rise through at least two points")
    return wave


def rising(time, values, start, stop):
    """Times where values cross zero upwards within [start, stop], linearly interpolated."""
    found = []
    for index in range(max(1, bisect.bisect_left(time, start)), len(time)):
        if time[index - 1] > stop:
            break
        before, after = values[index - 1], values[index]
        if before < 0 <= after:
            moment = time[index - 1] + (time[index] - time[index - 1]) * -before / (after - before)
            if start <= moment <= stop:
                found.append(moment)
    return found


def average(time, values, start, stop):
    """Mean of a piecewise-linear waveform between two times inside it."""
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"average from {start} to {stop} outside the waveform")
    def at(moment):
        index = max(1, bisect.bisect_left(time, moment))
        share = (moment - time[index - 1]) / (time[index] - time[index - 1])
        return index, values[index - 1] + share * (values[index] - values[index - 1])
    first, value_start = at(start)
    last, value_stop = at(stop)
    points = [(start, value_start)] + [(time[i], values[i]) for i in range(first, last)] + [(stop, value_stop)]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def window(wave, start, stop, periods):
    """Frequency (GHz), mean supply current (A) and outq's delay in periods, over one measure window.

    Counts `periods` whole periods of vd between like crossings, from its first crossing after start
    in either direction. Raises unless the window holds them all and outq runs a quarter period
    ahead of out.
    """
    time = wave["time"]
    upward = rising(time, wave["vd"], start, stop)
    downward = rising(time, [-value for value in wave["vd"]], start, stop)
    sign = 1 if upward and (not downward or upward[0] < downward[0]) else -1
    edges = upward if sign > 0 else downward
    if len(edges) < periods + 1:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s holds {len(edges)} like edges, "
                         f"{periods + 1} needed")
    first, last = edges[0], edges[periods]
    period = (last - first) / periods
    quadrature = rising(time, [sign * value for value in wave["vq"]], first, stop)
    if not quadrature:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s: outq never crosses after out")
    delay = (quadrature[0] - first) / period
    if not QUARTER[0] < delay < QUARTER[1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s: outq crosses {delay:.3f} of a period after out, "
                         f"not 0.75 (wrong mode)")
    return frequency_ghz(first, last, periods), average(time, wave["i(vdd)"], first, last), delay


def pulses(time, values, level, start, stop):
    """Duty in percent and the shortest high or low pulse (s) of a clock over its whole periods in a window.

    The periods run from the first rising crossing of level after start to the last before stop.
    Raises unless the window holds a whole period and every period has exactly one falling crossing.
    """
    ups = rising(time, [value - level for value in values], start, stop)
    downs = rising(time, [level - value for value in values], start, stop)
    if len(ups) < 2:
        raise ValueError(f"clock from {start:.4g} to {stop:.4g} s: {len(ups)} rising edges, at least 2 needed")
    high = []
    for rise, next_rise in zip(ups, ups[1:]):
        falls = [moment for moment in downs if rise < moment < next_rise]
        if len(falls) != 1:
            raise ValueError(f"clock from {start:.4g} to {stop:.4g} s: {len(falls)} falling edges in the period "
                             f"from {rise:.6g} s")
        high.append(falls[0] - rise)
    low = [next_rise - rise - width for rise, next_rise, width in zip(ups, ups[1:], high)]
    return 100 * sum(high) / (ups[-1] - ups[0]), min(high + low)


def pulse_extremes(measured):
    """Lowest and highest duty (%) and the shortest pulse (s) of a list of (duty, shortest) pairs."""
    if not measured:
        raise ValueError("no clock window measured")
    for duty, shortest in measured:
        if not (math.isfinite(duty) and 0 < duty < 100 and math.isfinite(shortest) and shortest > 0):
            raise ValueError(f"clock duty {duty!r} % or pulse {shortest!r} s")
    duties = [duty for duty, _ in measured]
    return min(duties), max(duties), min(shortest for _, shortest in measured)


def nearest(table, codes, vc, target_ghz):
    """Code of `codes` nearest the target at vc, which must lie between their frequencies there."""
    values = [_at(table, code, vc) for code in codes]
    if not min(values) <= target_ghz <= max(values):
        raise ValueError(f"{target_ghz} GHz is outside codes {codes} at {vc} V ({min(values):.4f} to {max(values):.4f})")
    return min(codes, key=lambda code: (abs(_at(table, code, vc) - target_ghz), code))


# bank order

def bit_steps(periods, bits=7):
    """Period step of each band bit from code 0, the least-squares unit step, and each bit's error in percent.

    periods maps code 0 and every code 2^k to its period. Bit k should add 2^k units.
    """
    needed = [0] + [1 << bit for bit in range(bits)]
    missing = [code for code in needed if code not in periods]
    if missing:
        raise ValueError(f"bank: no period for codes {missing}")
    for code in needed:
        value = periods[code]
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"bank: period {value!r} at code {code}")
    steps = [periods[1 << bit] - periods[0] for bit in range(bits)]
    unit = sum(step * (1 << bit) for bit, step in enumerate(steps)) / sum(1 << 2 * bit for bit in range(bits))
    if unit <= 0:
        raise ValueError(f"bank: the unit step {unit:.4g} is not positive")
    errors = [100 * (step / ((1 << bit) * unit) - 1) for bit, step in enumerate(steps)]
    return steps, unit, errors


def order_error(errors):
    """Largest error in size, and its bit."""
    bit = max(range(len(errors)), key=lambda one: abs(errors[one]))
    return abs(errors[bit]), bit
