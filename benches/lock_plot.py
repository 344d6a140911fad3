#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Draw the lock transient of a whole transistor run: phase error and vc against reference cycle.

python3 benches/lock_plot.py --run build/lock/whole_tt --vdd 0.7 --out doc/lock_tt.png
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lock  # noqa: E402
import lockmeas  # noqa: E402


def transient(folder, vdd):
    """Reference cycle, phase error (ps) and vc (V) at each reference edge of the run's lock.txt."""
    table = lockmeas.read_table(Path(folder) / "lock.txt")
    time = lockmeas.column(table, "time")
    ref = lockmeas.rising_edges(time, lockmeas.column(table, "v(ref)"), vdd / 2)
    fb = lockmeas.rising_edges(time, lockmeas.column(table, "v(fb)"), vdd / 2)
    edges, error = lockmeas.phase_errors(ref, fb, lock.PERIOD)
    vc = np.interp(edges, time, lockmeas.column(table, "v(xpll.vc)"))
    return np.arange(len(edges)), error * 1e12, vc


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, required=True, help="a lock bench folder of a whole run (make lock-whole)")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    try:
        cycles, error_ps, vc = transient(args.run, args.vdd)
    except (OSError, lockmeas.MeasurementError) as error:
        raise SystemExit(f"lock plot: {error}")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.6, 4.0), sharex=True, dpi=80)
    top.plot(cycles, error_ps, ".-", markersize=2, linewidth=0.7)
    top.set_ylabel("phase error (ps)")
    top.set_title(args.title or f"whole transistor run, {args.run.name}", fontsize=8)
    top.grid(True, linewidth=0.3)
    bottom.plot(cycles, vc, ".-", markersize=2, linewidth=0.7, color="tab:red")
    bottom.set_ylabel("vc (V)")
    bottom.set_xlabel("reference cycle")
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    # a 64-colour palette keeps the file small enough for the repository
    from PIL import Image
    Image.open(args.out).convert("RGB").quantize(colors=64).save(args.out, optimize=True)
    print(f"cycles = {len(cycles)}")
    print(f"last_error_ps = {error_ps[-1]:.4g}")


if __name__ == "__main__":
    main()
