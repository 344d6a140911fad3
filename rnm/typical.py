#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Typical parameters of the logic bench, written from the model bench's fit at tt."""

import json
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rnm import params  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIT = ROOT / "build" / "signoff" / "pll.sim.model" / "spec" / "model" / "tt" / "fit.json"
OUT = ROOT / "rnm" / "params_typical.json"
CORNER = "tt"
COMMAND = "signoff sim signoff/pll.toml model --corner tt"


def shown(path):
    """A path as the project names it: from its root where it lies inside."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def typical(fit, source):
    """The parameter set that rnm/params.py reads, taken from a fit at tt."""
    if not isinstance(fit, dict):
        raise params.ParamError(f"{source}: expected an object")
    if fit.get("corner") != CORNER:
        raise params.ParamError(f"{source}: a fit at {fit.get('corner')!r}, not at {CORNER}")
    # A start that did not settle within the fit's run is given as the run's length, which would
    # pass for a figure here.
    for flag in ("ring_started", "bias_settled"):
        if fit.get(flag) is not True:
            raise params.ParamError(f"{source}: {flag} is {fit.get(flag)!r}")
    missing = [key for key in params.KEYS + ("leak_vc_na_ends", "at_temp") if key not in fit]
    if missing:
        raise params.ParamError(f"{source}: missing keys: {', '.join(missing)}")

    own = f"{fit['temp_c']:g}" if isinstance(fit["temp_c"], (int, float)) else None
    table = fit["at_temp"].get(own) if isinstance(fit["at_temp"], dict) else None
    if not isinstance(table, dict):
        raise params.ParamError(f"{source}: at_temp has no entry for the corner's own temperature")
    out = {"generated_by": f"rnm/typical.py from {source}, the model bench's fit ({COMMAND}); "
                           "make rnm-typical writes it again"}
    out.update({key: fit[key] for key in params.KEYS + ("leak_vc_na_ends",)})
    out["at_temp"] = {own: {key: table[key] for key in params.PAIRS + ("ring_bit_ps", "ring_tune_rel") if key in table}}
    return out


def write(fit_path, out_path):
    fit_path, out_path = Path(fit_path), Path(out_path)
    try:
        fit = json.loads(fit_path.read_text())
    except OSError as error:
        raise params.ParamError(f"{fit_path}: {error}") from error
    except json.JSONDecodeError as error:
        raise params.ParamError(f"{fit_path}: not JSON: {error}") from error
    out = typical(fit, shown(fit_path))
    text = json.dumps(out, indent=1) + "\n"

    # the models must be able to run on it before it replaces the old file
    scratch = out_path.with_name(out_path.name + ".new")
    scratch.write_text(text)
    try:
        params.load(scratch)
    except params.ParamError:
        scratch.unlink()
        raise
    scratch.replace(out_path)
    return out


def main(argv):
    fit_path = Path(argv[1]) if len(argv) > 1 else FIT
    out_path = Path(argv[2]) if len(argv) > 2 else OUT
    try:
        out = write(fit_path, out_path)
    except params.ParamError as error:
        print(f"rnm typical: {error}", file=sys.stderr)
        return 1
    print(f"rnm typical: {shown(out_path)} from {shown(fit_path)}, ring start "
          f"{out['ring_start_half_us']:.3g} us to half, {out['ring_start_us']:.3g} us to 1 %")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
