#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Loop filter budget: the published conventional filter, its dual-path scaling, and our design."""

import math
import numbers
import sys


def conventional_filter(bandwidth_hz, r1):
    """Second-order passive filter with the zero at wc/4 and the pole at 6 wc.

    Zero 1/(R1 C1) and pole (C1 + C2)/(R1 C1 C2), so 1/(R1 C2) = 6 wc - wc/4.
    """
    _check_positive(bandwidth_hz=bandwidth_hz, r1=r1)
    wc = 2 * math.pi * bandwidth_hz
    c1 = 4 / (wc * r1)
    c2 = 1 / (5.75 * wc * r1)
    return {"r1": r1, "c1": c1, "c2": c2}


def dual_path_filter(bandwidth_hz, r1, b, zero_ratio=4.0, pole_ratio=6.0):
    """Dual-path filter with the same zero and pole as the conventional one.

    Zero 1/(R1 (C1 + B C2)) at wc/zero_ratio, pole 1/(R1 C1) at pole_ratio wc.
    zero_capacitor is what B leaves of the conventional zero capacitor when C1
    takes no share.
    """
    _check_positive(bandwidth_hz=bandwidth_hz, r1=r1, b=b,
                    zero_ratio=zero_ratio, pole_ratio=pole_ratio)
    wc = 2 * math.pi * bandwidth_hz
    zero_sum = zero_ratio / (wc * r1)
    c1 = 1 / (pole_ratio * wc * r1)
    c2 = (zero_sum - c1) / b
    if c2 <= 0:
        raise ValueError("pole below the zero: no room for C2")
    return {"r1": r1, "c1": c1, "c2": c2, "zero_capacitor": zero_sum / b}


def design_filter(bandwidth_hz, n, kvco_hz, i_cp, b, zero_ratio=6.0, pole_ratio=8.0):
    """Size the dual-path filter for a unity-gain bandwidth.

    Above the zero the lowpass path sets the gain, Z = B R1, and
    L = (I/2pi) B R1 (2pi Kvco) / (wc N) = 1 gives R1 = N wc / (I B Kvco)
    with Kvco in Hz/V.
    """
    _check_positive(bandwidth_hz=bandwidth_hz, n=n, kvco_hz=kvco_hz, i_cp=i_cp, b=b)
    wc = 2 * math.pi * bandwidth_hz
    kpd = i_cp / (2 * math.pi)
    kvco = 2 * math.pi * kvco_hz
    r1 = n * wc / (kpd * b * kvco)
    filt = dual_path_filter(bandwidth_hz, r1, b, zero_ratio, pole_ratio)
    filt["i_lp"] = b * i_cp
    return filt


def _check_positive(**values):
    for name, value in values.items():
        if not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, got {value!r}")


def figures():
    published = conventional_filter(25e3, 33e3)
    dual = dual_path_filter(25e3, 33e3, b=30)
    ours = design_filter(4.8e6, n=16, kvco_hz=1.0e9, i_cp=5e-6, b=30)
    return {
        "r1_kohm": published["r1"] / 1e3,
        "c1_pf": published["c1"] * 1e12,
        "c2_pf": published["c2"] * 1e12,
        "c1_dual_pf": dual["zero_capacitor"] * 1e12,
        "design_r1_kohm": ours["r1"] / 1e3,
        "design_c1_pf": ours["c1"] * 1e12,
        "design_c2_pf": ours["c2"] * 1e12,
        "design_ilp_ua": ours["i_lp"] * 1e6,
    }


def main():
    for name, value in figures().items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
