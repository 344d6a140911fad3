# SPDX-License-Identifier: Apache-2.0
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import budget  # noqa: E402


def near(expected, rel=1e-6):
    """pytest.approx without its absolute floor of 1e-12, which would pass any pF."""
    return pytest.approx(expected, rel=rel, abs=0)


LOCKED = {
    "r1_kohm": (32.5, 33.5),
    "c1_pf": (765, 780),
    "c2_pf": (33.2, 34.0),
    "c1_dual_pf": (25.4, 26.0),
}


def test_published_conventional_filter():
    # 25 kHz, 33 kOhm: C1 = 4 / (wc R1), C2 = 1 / (5.75 wc R1)
    published = budget.conventional_filter(25e3, 33e3)
    assert published["c1"] == near(771.65e-12, rel=2e-4)
    assert published["c2"] == near(33.55e-12, rel=5e-4)


def test_published_dual_path_split():
    dual = budget.dual_path_filter(25e3, 33e3, b=30)
    assert dual["zero_capacitor"] == near(772e-12 / 30, rel=1e-3)
    assert dual["c1"] == near(32.15e-12, rel=5e-4)
    assert dual["c2"] == near(24.65e-12, rel=5e-4)

    # the zero and pole land where the conventional filter put them
    wc = 2 * math.pi * 25e3
    assert 1 / (dual["r1"] * (dual["c1"] + 30 * dual["c2"])) == near(wc / 4)
    assert 1 / (dual["r1"] * dual["c1"]) == near(6 * wc)


def test_design_values():
    # by hand: R1 = 16 * 2pi 4.8 MHz / (5 uA * 30 * 1 GHz/V) = 3217 Ohm,
    # C1 = 1 / (8 wc R1) = 1.288 pF, C1 + 30 C2 = 6 / (wc R1) = 61.84 pF
    ours = budget.design_filter(4.8e6, n=16, kvco_hz=1.0e9, i_cp=5e-6, b=30)
    assert ours["r1"] == near(3217.0, rel=1e-3)
    assert ours["c1"] == near(1.2884e-12, rel=1e-3)
    assert ours["c2"] == near(2.0184e-12, rel=1e-3)
    assert ours["i_lp"] == near(150e-6)

    # the circuit's rounded values are within 10 %
    assert ours["r1"] == near(3.3e3, rel=0.1)
    assert ours["c1"] == near(1.2e-12, rel=0.1)
    assert ours["c2"] == near(2.0e-12, rel=0.1)


def test_wrong_b_or_bandwidth_moves_the_figures():
    low, high = LOCKED["c1_dual_pf"]
    for b in (15, 60):
        dual = budget.dual_path_filter(25e3, 33e3, b=b)
        assert not low <= dual["zero_capacitor"] * 1e12 <= high

    low, high = LOCKED["c1_pf"]
    for bandwidth in (12.5e3, 50e3):
        assert not low <= budget.conventional_filter(bandwidth, 33e3)["c1"] * 1e12 <= high

    nominal = budget.design_filter(4.8e6, n=16, kvco_hz=1e9, i_cp=5e-6, b=30)
    halved_b = budget.design_filter(4.8e6, n=16, kvco_hz=1e9, i_cp=5e-6, b=15)
    doubled_bandwidth = budget.design_filter(9.6e6, n=16, kvco_hz=1e9, i_cp=5e-6, b=30)
    assert halved_b["r1"] == near(2 * nominal["r1"])
    assert doubled_bandwidth["r1"] == near(2 * nominal["r1"])
    assert doubled_bandwidth["c1"] == near(nominal["c1"] / 4)


@pytest.mark.parametrize("bad", [0, -25e3, float("nan"), float("inf"), "25k"])
def test_garbled_inputs_raise(bad):
    with pytest.raises(ValueError):
        budget.conventional_filter(bad, 33e3)
    with pytest.raises(ValueError):
        budget.design_filter(4.8e6, n=16, kvco_hz=1e9, i_cp=5e-6, b=bad)


def test_printed_figures():
    result = subprocess.run([sys.executable, str(ROOT / "model" / "budget.py")],
                            capture_output=True, text=True, check=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    assert list(figures) == ["r1_kohm", "c1_pf", "c2_pf", "c1_dual_pf", "design_r1_kohm",
                             "design_c1_pf", "design_c2_pf", "design_ilp_ua"]
    for name, (low, high) in LOCKED.items():
        assert low <= figures[name] <= high, name
    assert figures["design_r1_kohm"] == near(3.217, rel=1e-3)
    assert figures["design_ilp_ua"] == near(150)
