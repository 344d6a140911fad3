"""Model parameters: read and check the fitted JSON, and turn it into plusargs."""

import json
import math
from pathlib import Path

PAIRS = ("ring_period0_ps", "ring_bit_curve_per_ps", "ring_kv_rel", "ring_kv_low_ratio",
         "icp_int_ua", "icp_lp_ua", "opamp_gain_db", "opamp_ugf_mhz")
SCALARS = ("vdd", "vref", "ring_start_tau_ns", "leak_vc_na", "r1_ohm", "c1_f", "c2_f", "cp_f",
           "pfd_reset_ps", "div_delay_ps", "win_lo_v", "win_hi_v", "bias_settle_us")
KEYS = ("corner", "temps_c", "ring_bit_ps") + PAIRS + SCALARS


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
    for key in SCALARS:
        params[key] = _number(key, raw[key])
    return params


def plusargs(params):
    """Plusargs that rnm_pkg::load reads."""
    args = [f"+corner={params['corner']}"]

    def put(name, value):
        args.append(f"+{name}={value!r}")

    put("temp_cold", params["temps_c"][0])
    put("temp_hot", params["temps_c"][1])
    for key in SCALARS:
        put(key, params[key])
    for key in PAIRS:
        put(f"{key}_cold", params[key][0])
        put(f"{key}_hot", params[key][1])
    for k, side in enumerate(("cold", "hot")):
        for b, value in enumerate(params["ring_bit_ps"][k]):
            put(f"ring_bit_ps_{side}_{b}", value)
    return args
