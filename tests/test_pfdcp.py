# SPDX-License-Identifier: Apache-2.0
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import mismatch  # noqa: E402
import pfdcp  # noqa: E402

PS, FC = 1e-12, 1e-15


# zero of the net charge

def test_zero_known_answer():
    points = [(-60 * PS, -0.3 * FC), (0.0, 0.1 * FC), (60 * PS, 0.5 * FC)]
    assert pfdcp.zero_crossing(points) == pytest.approx(-15 * PS)


def test_zero_uses_the_side_it_lies_on():
    # slopes of 2 and 8 fC/ns on the two sides of the knee
    points = [(60 * PS, 0.48 * FC), (-60 * PS, -0.12 * FC), (0.0, 0.0)]
    assert pfdcp.zero_crossing(points) == pytest.approx(0.0, abs=1e-18)
    points = [(-60 * PS, -0.08 * FC), (0.0, 0.04 * FC), (60 * PS, 0.52 * FC)]
    assert pfdcp.zero_crossing(points) == pytest.approx(-20 * PS)


def test_zero_outside_the_bracket_is_extrapolated():
    points = [(-60 * PS, 0.1 * FC), (0.0, 0.4 * FC), (60 * PS, 0.7 * FC)]
    assert pfdcp.zero_crossing(points) == pytest.approx(-80 * PS)


def test_swapped_sign_fails():
    points = [(-60 * PS, 0.3 * FC), (0.0, -0.1 * FC), (60 * PS, -0.5 * FC)]
    with pytest.raises(ValueError):
        pfdcp.zero_crossing(points)


@pytest.mark.parametrize("points", [[(0.0, 0.1 * FC)], [(0.0, 0.1 * FC), (0.0, 0.2 * FC)],
                                    [(0.0, math.nan), (60 * PS, 0.2 * FC)], [(0.0, 0.1 * FC), (60 * PS, 0.1 * FC)]])
def test_unusable_points_fail(points):
    with pytest.raises(ValueError):
        pfdcp.zero_crossing(points)


# worst sample

@pytest.mark.parametrize("offsets, expected", [([3 * PS, -7 * PS, 5 * PS], (7 * PS, 1)),
                                               ([-7 * PS, 3 * PS, 5 * PS], (7 * PS, 0)),
                                               ([2 * PS, -1 * PS], (2 * PS, 0)),
                                               ([-1 * PS, 2 * PS], (2 * PS, 1))])
def test_worst_in_both_orders(offsets, expected):
    spe, index = pfdcp.worst(offsets)
    assert spe == pytest.approx(expected[0])
    assert index == expected[1]


@pytest.mark.parametrize("offsets", [[], [1 * PS, math.nan], [math.inf]])
def test_worst_without_good_samples_fails(offsets):
    with pytest.raises(ValueError):
        pfdcp.worst(offsets)


# reading the runs

def test_net_charge_takes_out_c2():
    # 0.5 fC read, vlp up 0.1 mV on 2 pF: 0.2 fC of it went into C2
    assert pfdcp.net_charge(0.5, 1e-4, 2e-12) == pytest.approx(0.3 * FC)
    assert pfdcp.net_charge(0.5, -1e-4, 2e-12) == pytest.approx(0.7 * FC)


def test_values_take_the_printed_line():
    found = pfdcp.values((CASES / "pfdcp_sample.log").read_text(), ["qa2", "qb2", "lpa2", "lpb2"])
    assert found["qa2"] == 0.12
    assert pfdcp.net_charge(found["qb2"] - found["qa2"], found["lpb2"] - found["lpa2"], 2e-12) == pytest.approx(0.13 * FC)


@pytest.mark.parametrize("names", [["qb2"], ["lpb2"], ["q9"]])
def test_garbled_or_missing_values_fail(names):
    with pytest.raises(ValueError):
        pfdcp.values((CASES / "pfdcp_garbled.log").read_text(), names)


# deck

def test_fb_edge_follows_ref_by_the_offset():
    ref, fb = pfdcp.clocks(0.7, [0.0, 25 * PS, -40 * PS])
    def rising(text):
        numbers = [float(word) for word in text.split()]
        pairs = list(zip(numbers[::2], numbers[1::2]))
        return [t for (t, v), (_, w) in zip(pairs, pairs[1:]) if v == 0 and w > 0]
    shifts = [b - a for a, b in zip(rising(ref), rising(fb))]
    assert shifts == pytest.approx([0.0, 25 * PS, -40 * PS], abs=1e-16)
    assert rising(ref)[1] - rising(ref)[0] == pytest.approx(4e-9)


def test_measured_window_avoids_every_edge():
    start, end = pfdcp.window(3)
    edge = pfdcp.FIRST + 3 * pfdcp.PERIOD
    assert end - start == pytest.approx(pfdcp.PERIOD)
    assert start < edge - 2 * pfdcp.SPAN and end > edge + pfdcp.PERIOD / 2 + pfdcp.EDGE
    assert end < edge + pfdcp.PERIOD - 2 * pfdcp.SPAN


def test_deck_uses_each_instance_copy():
    found = mismatch.read_cells("".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in pfdcp.CELLS))
    _, names, _ = mismatch.draw(found, pfdcp.INSTANCES, seed=1)
    deck = pfdcp.deck("h.sp", "c.sp", names, 0.7, [0.0] * 4, [3])
    for instance, cell in pfdcp.INSTANCES:
        assert re.search(rf"(?m)^{instance} .* {cell}__{instance}$", deck)
    assert "Fcharge 0 charge Vvc 1" in deck
    assert pfdcp.capacitance(found, "lpf", "C2", 1.15) == pytest.approx(2.3e-12)


def test_capacitor_not_written_with_cscale_fails():
    found = mismatch.read_cells(".subckt lpf a b\nC2 a b 2p\n.ends lpf\n")
    with pytest.raises(ValueError):
        pfdcp.capacitance(found, "lpf", "C2", 1.0)


def test_zero_with_a_wandering_charge_near_zero():
    # ff_cold, seed 10: the check at the first guess came out lower than the point at zero
    points = [(-60 * PS, -0.366 * FC), (0.0, -0.0102 * FC), (1.82 * PS, -0.024 * FC), (60 * PS, 0.327 * FC)]
    assert pfdcp.zero_crossing(points) == pytest.approx(1.82 * PS + 0.024 / 0.351 * 58.18 * PS)
