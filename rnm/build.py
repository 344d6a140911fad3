# SPDX-License-Identifier: Apache-2.0
"""Verilator build of a bench top with the real-number models and the control logic."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = ["rnm_pkg", "rnm_bias", "rnm_ring", "rnm_divider", "rnm_pfd", "rnm_pump", "rnm_filter",
          "rnm_vcwin", "rnm_outbuf", "rnm_pll", "rnm_loop"]
# Verilator compiles with -Os by default. At -O2 the long model runs take about a third less CPU,
# for about 2 s more of build.
OPTIMISE = "OPT_FAST=-O2 OPT_GLOBAL=-O2"


class BuildError(RuntimeError):
    pass


def sources(extra):
    models = [ROOT / "rnm" / f"{name}.sv" for name in MODELS]
    logic = sorted((ROOT / "rtl").glob("*.sv"))
    if not logic:
        raise BuildError("no rtl/*.sv")
    return models + logic + [Path(path) for path in extra]


def verilate(folder, top, extra):
    """Build folder/obj_dir/<top> and return its path; raise on any failure."""
    folder = Path(folder).resolve()
    command = ["verilator", "--binary", "--timing", "--build-jobs", "1", "-Wno-fatal",
               "-Wno-lint", "-Wno-style", "-MAKEFLAGS", OPTIMISE, "--top-module", top,
               "-Mdir", str(folder / "obj_dir"), "-o", top, *map(str, sources(extra))]
    try:
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=900)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BuildError(f"verilator: {error}") from error
    (folder / "build.log").write_text(run.stdout + run.stderr)
    binary = folder / "obj_dir" / top
    if run.returncode != 0 or not binary.exists():
        raise BuildError(f"verilator failed (exit {run.returncode}), see {folder / 'build.log'}")
    return binary
