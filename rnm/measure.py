# SPDX-License-Identifier: Apache-2.0
"""Figures from the model's log: lock time, lock drops, band steps and phase-error peaks."""

import math
from pathlib import Path
from typing import NamedTuple

NO_PAIRS = 1e17
BANK_TOP = 127


class LogError(ValueError):
    pass


class Log(NamedTuple):
    events: list
    windows: list
    pairs: list


def parse(text):
    """Event lines "E <t_ns> <name> <value>", window lines
    "W <t_ns> <max_ps> <min_ps> <band> <code> <locked> <lol> <cal_err> <vc_v>" with the extremes of
    the paired feedback-minus-reference edge times over the window, and pair lines
    "P <t_ref_ns> <error_ps>".
    """
    events, windows, pairs = [], [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "E" and len(fields) == 4:
                events.append((float(fields[1]), fields[2], int(fields[3])))
            elif fields[0] == "P" and len(fields) == 3:
                pairs.append((float(fields[1]), float(fields[2])))
            elif fields[0] == "W" and len(fields) == 10:
                windows.append((float(fields[1]), float(fields[2]), float(fields[3]),
                                *map(int, fields[4:9]), float(fields[9])))
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            raise LogError(f"line {number}: {error}: {line!r}") from error
    if not events:
        raise LogError("no events in the log")
    for kind, rows in (("events", events), ("windows", windows)):
        if [row[0] for row in rows] != sorted(row[0] for row in rows):
            raise LogError(f"{kind} out of time order")
    if [pair[0] for pair in pairs] != sorted(pair[0] for pair in pairs):
        raise LogError("pairs out of time order")
    return Log(events, windows, pairs)


def read(path):
    try:
        return parse(Path(path).read_text())
    except OSError as error:
        raise LogError(f"{path}: {error}") from error


def event_time(events, name, value=1, after=-1.0):
    """Time (ns) of the first event name = value after a time; LogError if none."""
    for time, event, level in events:
        if event == name and level == value and time > after:
            return time
    raise LogError(f"no event {name} = {value} after {after} ns")


def lock_time_us(events):
    """Reset release to the first lock."""
    release = event_time(events, "release")
    return (event_time(events, "locked", 1, release) - release) / 1000.0


def lasting_lock_us(events, hold_us):
    """Reset release to the rise of the lock flag that stays up, with cal_err low, to the end.

    None when the flag is down at the end, cal_err is set there, or the last rise came less
    than hold_us before the end.
    """
    release = event_time(events, "release")
    end = event_time(events, "end", 1, release)
    locked, cal_err, rise = 0, 0, None
    for time, name, level in events:
        if time > end:
            break
        if name == "locked":
            locked = level
            if level == 1 and time > release:
                rise = time
            elif level == 0:
                rise = None
        elif name == "cal_err":
            cal_err = level
    if not locked or cal_err or rise is None or end - rise < hold_us * 1000.0:
        return None
    return (rise - release) / 1000.0


def drops(events, after):
    """Falls of the lock flag after a time."""
    return sum(1 for time, name, level in events if name == "locked" and level == 0 and time > after)


def steps(events, after):
    """Changes of the ring's band code after a time."""
    return sum(1 for time, name, _ in events if name == "code" and time > after)


def peak_ps(windows, after):
    """Largest phase error of either sign over the windows after a time."""
    peaks = [max(abs(high), abs(low)) for time, high, low, *_ in windows
             if time > after and high >= low and abs(high) < NO_PAIRS]
    if not peaks:
        raise LogError(f"no paired edges after {after} ns")
    return max(peaks)


def edge_margins(windows, after, low_edge, high_edge):
    """How near vc came to each edge of the tracking window after a time, in V.

    Returns {-1: lowest vc less the lower edge, 1: upper edge less the highest vc}. A side is left
    out when the band in the window of that extreme sits at an end of the bank, where the ring
    cannot be started one code off or tracking cannot step.
    """
    if not (math.isfinite(low_edge) and math.isfinite(high_edge) and low_edge < high_edge):
        raise LogError(f"tracking window {low_edge!r} to {high_edge!r} V")
    rows = [row for row in windows if row[0] > after]
    if not rows:
        raise LogError(f"no windows after {after} ns")
    if not all(math.isfinite(row[8]) for row in rows):
        raise LogError("a window without a finite vc")
    lowest = min(rows, key=lambda row: row[8])
    highest = max(rows, key=lambda row: row[8])
    margins = {}
    for side, row, margin in ((-1, lowest, lowest[8] - low_edge), (1, highest, high_edge - highest[8])):
        if 0 < row[3] < BANK_TOP:
            margins[side] = margin
    return margins


def nearest_edge(margins):
    """(case, side, margin) of the smallest margin in {case: edge_margins(...)}."""
    found = [(sides[side], case, side) for case, sides in margins.items() for side in (-1, 1)
             if side in sides]
    if not found:
        raise LogError("no ramp with its band inside the bank")
    margin, case, side = min(found, key=lambda item: item[0])
    return case, side, margin


def step_response(pairs, at, scale):
    """Phase error after a reference step at a time, in units of scale, with the time from it.

    A pair at the step's own time was made before the step took effect and is left out.
    """
    after = [(time - at, error / scale) for time, error in pairs if time > at]
    if not after:
        raise LogError(f"no pairs after {at} ns")
    return after
