# SPDX-License-Identifier: Apache-2.0
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "power"
spec = importlib.util.spec_from_file_location("power", ROOT / "benches" / "power.py")
power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power)


def test_each_block_gets_its_supply():
    text, names = power.split_supplies((CASES / "pll_top.sp").read_text())
    assert names == ["xbias", "xpfd"]
    assert "xbias en iint vdd_xbias vss bias" in text
    assert "xpfd ref fb up dn vdd_xpfd vss pfd" in text
    assert "Vxbias_supply vdd vdd_xbias 0" in text and "Vxpfd_supply vdd vdd_xpfd 0" in text
    assert text.index("Vxpfd_supply") < text.index(".ends pll")


def test_a_block_without_vdd_fails():
    with pytest.raises(power.PowerError):
        power.split_supplies((CASES / "no_vdd.sp").read_text())


def table(bias_current, pfd_current, cycles=10, period=4e-9, vdd=0.7):
    time = np.linspace(0, cycles * period, cycles * 400 + 1)
    ref = vdd * (np.mod(time, period) < period / 2)
    return {"time": time, "v(ref)": ref, "i(v.xpll.vxbias_supply)": np.full_like(time, bias_current),
            "i(v.xpll.vxpfd_supply)": np.full_like(time, pfd_current),
            "i(vdd)": np.full_like(time, -(bias_current + pfd_current))}


def test_powers_in_lock():
    powers, total = power.block_powers(table(10e-6, 30e-6), 0.7, ["xbias", "xpfd"])
    assert powers["xbias"] == pytest.approx(7e-6, rel=1e-6)
    assert powers["xpfd"] == pytest.approx(21e-6, rel=1e-6)
    assert total == pytest.approx(28e-6, rel=1e-6)


def test_too_few_edges_or_no_power_fail():
    with pytest.raises(power.PowerError):
        power.block_powers(table(10e-6, 30e-6, cycles=5), 0.7, ["xbias", "xpfd"])
    with pytest.raises(power.PowerError):
        power.block_powers(table(-10e-6, -30e-6), 0.7, ["xbias", "xpfd"])
    with pytest.raises(Exception):
        power.block_powers(table(10e-6, 30e-6), 0.7, ["xbias", "xvco"])
