# SPDX-License-Identifier: Apache-2.0
"""Model parameters: read and check the fitted JSON, and turn it into plusargs."""

import json
import math
from pathlib import Path

PAIRS = ("ring_period0_ps", "ring_bit_curve_per_ps", "ring_kv_rel",
         "icp_int_ua", "icp_lp_ua", "opamp_gain_db", "opamp_ugf_mhz")
SCALARS = ("vdd", "vref", "temp_c", "ring_start_us", "ring_start_half_us", "leak_vc_na", "r1_ohm",
           "c1_f", "c2_f", "cp_f", "pfd_reset_ps", "div_delay_ps", "win_lo_v", "win_hi_v",
           "bias_settle_us")
KEYS = ("corner", "temps_c", "ring_bit_ps", "ring_tune_v", "ring_tune_rel") + PAIRS + SCALARS
# points of the ring's tuning curve, as rnm_pkg.sv holds them
TUNE_POINTS = 9


class ParamError(ValueError):
    pass


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamError(f"{name}: not a finite number: {value!r}")
    return float(value)


def _pair(name, value):
    if not isinstance(value, list) or len(value) != 2:
        raise ParamError(f"{name}: expected [cold, hot], got {value!r}")
    return [_number(f"{name}[{k}]", v) for k, v in enumerate(value)]


def load(path):
    """Read a parameter file; every key must be present and numeric where it should be."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParamError(f"{path}: {error}") from error
    try:
        raw = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParamError(f"{path}: not JSON: {error}") from error
    if not isinstance(raw, dict):
        raise ParamError(f"{path}: expected an object")
    missing = [key for key in KEYS if key not in raw]
    if missing:
        raise ParamError(f"{path}: missing keys: {', '.join(missing)}")

    params = {}
    if not isinstance(raw["corner"], str) or not raw["corner"].strip() or " " in raw["corner"]:
        raise ParamError(f"corner: expected a name, got {raw['corner']!r}")
    params["corner"] = raw["corner"]
    params["temps_c"] = _pair("temps_c", raw["temps_c"])
    if params["temps_c"][1] <= params["temps_c"][0]:
        raise ParamError("temps_c: cold must be below hot")
    bits = raw["ring_bit_ps"]
    if not isinstance(bits, list) or len(bits) != 2 or any(
            not isinstance(row, list) or len(row) != 7 for row in bits):
        raise ParamError(f"ring_bit_ps: expected two lists of 7, got {bits!r}")
    params["ring_bit_ps"] = [[_number(f"ring_bit_ps[{k}][{b}]", v) for b, v in enumerate(row)]
                             for k, row in enumerate(bits)]
    for key in PAIRS:
        params[key] = _pair(key, raw[key])
    params["ring_tune_v"] = _tune_row("ring_tune_v", raw["ring_tune_v"])
    if any(high <= low for low, high in zip(params["ring_tune_v"], params["ring_tune_v"][1:])):
        raise ParamError(f"ring_tune_v: not rising: {params['ring_tune_v']!r}")
    rows = raw["ring_tune_rel"]
    if not isinstance(rows, list) or len(rows) != 2:
        raise ParamError(f"ring_tune_rel: expected [cold, hot] rows, got {rows!r}")
    params["ring_tune_rel"] = [_tune_row(f"ring_tune_rel[{k}]", row) for k, row in enumerate(rows)]
    for key in SCALARS:
        params[key] = _number(key, raw[key])
    # the leakage at the ends, which a hand-made file may leave out
    ends = raw.get("leak_vc_na_ends")
    params["leak_vc_na_ends"] = ([params["leak_vc_na"]] * 2 if ends is None
                                 else _pair("leak_vc_na_ends", ends))
    if not params["temps_c"][0] <= params["temp_c"] <= params["temps_c"][1]:
        raise ParamError(f"temp_c {params['temp_c']:g} lies outside the fitted temperatures")
    if not 0 < params["ring_start_half_us"] < params["ring_start_us"]:
        raise ParamError("ring_start_half_us must be positive and below ring_start_us")
    params["own"] = own_values(raw, params)
    return params


def _tune_row(name, row):
    if not isinstance(row, list) or len(row) != TUNE_POINTS:
        raise ParamError(f"{name}: expected a list of {TUNE_POINTS}, got {row!r}")
    return [_number(f"{name}[{k}]", value) for k, value in enumerate(row)]


def own_values(raw, params):
    """Every temperature pair at the corner's own temperature.

    A fit holds them under at_temp; a hand-made file without that table takes the straight line
    between its two ends.
    """
    cold, hot = params["temps_c"]
    share = (params["temp_c"] - cold) / (hot - cold)
    table = raw.get("at_temp")
    if table is None:
        own = {key: params[key][0] + share * (params[key][1] - params[key][0]) for key in PAIRS}
        own["ring_bit_ps"] = [low + share * (high - low) for low, high in zip(*params["ring_bit_ps"])]
        own["ring_tune_rel"] = [low + share * (high - low) for low, high in zip(*params["ring_tune_rel"])]
        return own
    point = table.get(f"{params['temp_c']:g}") if isinstance(table, dict) else None
    if not isinstance(point, dict):
        raise ParamError(f"at_temp: no entry for the corner's own {params['temp_c']:g} C")
    missing = [key for key in PAIRS + ("ring_bit_ps", "ring_tune_rel") if key not in point]
    if missing:
        raise ParamError(f"at_temp {params['temp_c']:g}: missing keys: {', '.join(missing)}")
    own = {key: _number(f"at_temp {key}", point[key]) for key in PAIRS}
    bits = point["ring_bit_ps"]
    if not isinstance(bits, list) or len(bits) != 7:
        raise ParamError(f"at_temp ring_bit_ps: expected a list of 7, got {bits!r}")
    own["ring_bit_ps"] = [_number(f"at_temp ring_bit_ps[{b}]", v) for b, v in enumerate(bits)]
    own["ring_tune_rel"] = _tune_row("at_temp ring_tune_rel", point["ring_tune_rel"])
    return own


def plusargs(params):
    """Plusargs that rnm_pkg::load reads."""
    args = [f"+corner={params['corner']}"]

    def put(name, value):
        args.append(f"+{name}={value!r}")

    put("temp_cold", params["temps_c"][0])
    put("temp_hot", params["temps_c"][1])
    for key in SCALARS:
        put(key, params[key])
    put("leak_vc_na_cold", params["leak_vc_na_ends"][0])
    put("leak_vc_na_hot", params["leak_vc_na_ends"][1])
    for key in PAIRS:
        put(f"{key}_cold", params[key][0])
        put(f"{key}_hot", params[key][1])
        put(f"{key}_own", params["own"][key])
    for side, row in zip(("cold", "hot", "own"), params["ring_bit_ps"] + [params["own"]["ring_bit_ps"]]):
        for b, value in enumerate(row):
            put(f"ring_bit_ps_{side}_{b}", value)
    for k, value in enumerate(params["ring_tune_v"]):
        put(f"ring_tune_v_{k}", value)
    for side, row in zip(("cold", "hot", "own"), params["ring_tune_rel"] + [params["own"]["ring_tune_rel"]]):
        for k, value in enumerate(row):
            put(f"ring_tune_rel_{side}_{k}", value)
    return args
