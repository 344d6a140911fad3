# SPDX-License-Identifier: Apache-2.0
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import mismatch  # noqa: E402


def cells(name="mismatch_cells.sp"):
    return mismatch.read_cells((CASES / name).read_text())


# netlist reading

def test_cells_with_comments_and_continuations():
    found = cells()
    assert sorted(found) == ["inv", "wide"]
    ports, body = found["inv"]
    assert ports.split()[2:] == ["a", "y", "vdd", "vss"]
    assert body[1] == "Nn y a vss vss nmos_lvt l=20n nfin=1"
    assert all(";" not in line for line in body)


@pytest.mark.parametrize("text", [".subckt a x\nN1 x x 0 0 nmos_lvt nfin=1\n", ".ends a\n",
                                  ".subckt a x\n.subckt b y\n.ends b\n.ends a\n", "+ nfin=1\n"])
def test_broken_netlist_fails(text):
    with pytest.raises(ValueError):
        mismatch.read_cells(text)


# drawing

def test_every_instance_gets_its_own_copy_and_values():
    text, names, drawn = mismatch.draw(cells(), [("x1", "inv"), ("x2", "inv"), ("x3", "wide")], seed=1)
    assert names == {"x1": "inv__x1", "x2": "inv__x2", "x3": "wide__x3"}
    copies = mismatch.read_cells(text)
    assert sorted(copies) == ["inv__x1", "inv__x2", "wide__x3"]
    for _, body in copies.values():
        devices = [line for line in body if line[0] in "Nn"]
        assert devices and all("delvtrand=" in line for line in devices)
    assert [(instance, device, nfin) for instance, device, nfin, _ in drawn] == [
        ("x1", "Np", 2), ("x1", "Nn", 1), ("x2", "Np", 2), ("x2", "Nn", 1), ("x3", "Nw", 16)]
    assert drawn[0][3] != drawn[2][3]
    assert "Cw y vss {0.15f*wscale}" in text


def test_values_follow_the_seed():
    layout = [("x1", "inv"), ("x2", "wide")]
    first = mismatch.draw(cells(), layout, seed=7)[2]
    again = mismatch.draw(cells(), layout, seed=7)[2]
    other = mismatch.draw(cells(), layout, seed=8)[2]
    assert first == again
    assert [row[3] for row in first] != [row[3] for row in other]


def test_sigma_scales_with_one_over_root_fins():
    layout = [(f"x{k}", "wide") for k in range(3000)]
    values = np.array([row[3] for row in mismatch.draw(cells(), layout, seed=3)[2]])
    assert values.std() == pytest.approx(0.015 / 4, rel=0.05)
    assert abs(values.mean()) < 0.0003


def test_a_written_value_is_the_drawn_one():
    text, _, drawn = mismatch.draw(cells(), [("x1", "wide")], seed=2)
    written = float(text.split("delvtrand=")[1].split()[0])
    assert written == pytest.approx(drawn[0][3], rel=1e-6)


@pytest.mark.parametrize("case, layout", [("mismatch_nested.sp", [("x", "top")]),
                                          ("mismatch_nofin.sp", [("x", "bad")]),
                                          ("mismatch_cells.sp", [("x", "nosuchcell")])])
def test_unusable_cells_fail(case, layout):
    with pytest.raises(ValueError):
        mismatch.draw(cells(case), layout, seed=1)


def test_a_device_that_already_has_delvtrand_fails():
    found = mismatch.read_cells(".subckt a d g s\nN1 d g s s nmos_lvt nfin=2 delvtrand=0.01\n.ends a\n")
    with pytest.raises(ValueError):
        mismatch.draw(found, [("x", "a")], seed=1)


# the check that delvtrand acts

def test_check_reads_the_gain():
    assert mismatch.check_result((CASES / "mismatch_check.log").read_text()) == pytest.approx(2.1)


def test_check_fails_when_delvtrand_does_nothing():
    with pytest.raises(ValueError):
        mismatch.check_result((CASES / "mismatch_check_dead.log").read_text())


def test_check_fails_without_a_value():
    with pytest.raises(ValueError):
        mismatch.check_result("plain = 1e-6\nstep = 2e-6\n")


def test_check_deck_shifts_one_device_only():
    deck = mismatch.check_deck("header.sp")
    assert deck.count("delvtrand=0.03") == 1
    assert "Vstep g2 g 0.03" in deck
    assert math.isclose(mismatch.SIGMA_V, 0.015)
    assert mismatch.SEEDS == tuple(range(1, 21))
