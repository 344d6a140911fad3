#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Draw the lock transient (phase error per reference cycle and vc) from a lock run's table."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lockmeas  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="lock.txt of a lock run")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = lockmeas.read_table(args.table)
    time = lockmeas.column(table, "time")
    ref_edges = lockmeas.rising_edges(time, lockmeas.column(table, "v(ref)"), args.vdd / 2)
    fb_edges = lockmeas.rising_edges(time, lockmeas.column(table, "v(fb)"), args.vdd / 2)
    edges, error = lockmeas.phase_errors(ref_edges, fb_edges, 4e-9)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, dpi=90)
    top.plot(edges * 1e9, error * 1e12, ".-", markersize=2, linewidth=0.8)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("phase error (ps)")
    top.set_title(args.title, fontsize=9)
    bottom.plot(time * 1e9, lockmeas.column(table, "v(xpll.vc)") * 1e3, linewidth=0.6, label="vc")
    bottom.plot(time * 1e9, lockmeas.column(table, "v(xpll.vref)") * 1e3, linewidth=0.6, label="vref")
    bottom.set_ylabel("mV")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
