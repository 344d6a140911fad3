"""Band arithmetic for the oscillator bench, from a table of f(code, vc)."""
import csv
import math

COLUMNS = ["code", "vc_v", "freq_ghz", "supply_ma"]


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
