# SPDX-License-Identifier: Apache-2.0
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import mismatch  # noqa: E402
import vcwin_mismatch as vcwin  # noqa: E402

VDD = 0.665


# flags and bisection

def test_flag_levels():
    assert vcwin.decide(0.66, VDD) is True
    assert vcwin.decide(0.01, VDD) is False


@pytest.mark.parametrize("level", [0.33, 0.25, math.nan])
def test_undecided_flag_fails(level):
    with pytest.raises(ValueError):
        vcwin.decide(level, VDD)


def test_bisection_moves_the_right_bound():
    assert vcwin.narrow((0.40, 0.50), 0.45, above=True) == (0.40, 0.45)
    assert vcwin.narrow((0.40, 0.50), 0.45, above=False) == (0.45, 0.50)
    with pytest.raises(ValueError):
        vcwin.narrow((0.40, 0.50), 0.55, above=True)


def test_bisection_finds_a_known_threshold():
    limits = (0.40, 0.50)
    bounds = limits
    for _ in range(vcwin.ROUNDS):
        probe = sum(bounds) / 2
        bounds = vcwin.narrow(bounds, probe, above=probe > 0.4321)
    assert vcwin.settled(bounds, limits) == pytest.approx(0.4321, abs=0.1 / 2 ** vcwin.ROUNDS)


@pytest.mark.parametrize("threshold", [0.39, 0.51])
def test_threshold_outside_the_range_fails(threshold):
    limits = (0.40, 0.50)
    bounds = limits
    for _ in range(vcwin.ROUNDS):
        probe = sum(bounds) / 2
        bounds = vcwin.narrow(bounds, probe, above=probe > threshold)
    with pytest.raises(ValueError):
        vcwin.settled(bounds, limits)


# worst and margin

@pytest.mark.parametrize("values, expected", [([0.45, 0.47, 0.43], (0.03, 2)), ([0.43, 0.47, 0.45], (0.03, 0)),
                                              ([0.455, 0.44], (0.02, 1)), ([0.44, 0.455], (0.02, 0))])
def test_worst_offset_in_both_orders(values, expected):
    offset, index = vcwin.worst_offset(values, 0.46)
    assert offset == pytest.approx(expected[0])
    assert index == expected[1]


def test_margin_known_answer():
    # widths 0.230 and 0.210 V: the narrower less a 93.3 mV step
    assert vcwin.margin([0.45, 0.44], [0.22, 0.23], 0.0933) == pytest.approx(0.210 - 0.0933)
    assert vcwin.margin([0.44, 0.45], [0.23, 0.22], 0.0933) == pytest.approx(0.210 - 0.0933)


def test_swapped_thresholds_give_a_negative_margin():
    assert vcwin.margin([0.22], [0.45], 0.0933) < 0


@pytest.mark.parametrize("uppers, lowers", [([], []), ([0.45], []), ([math.nan], [0.22])])
def test_unusable_thresholds_fail(uppers, lowers):
    with pytest.raises(ValueError):
        vcwin.margin(uppers, lowers, 0.0933)
    if uppers and not lowers:
        return
    with pytest.raises(ValueError):
        vcwin.worst_offset(uppers, 0.45)


# band step and gain

def test_step_volts_known_answer():
    # 1.4 % of 4 GHz is 56 MHz; at 0.6 of 1.0 GHz/V that is 93.3 mV, and twice that at half the gain
    assert vcwin.step_volts(1.4, 1.0e9) == pytest.approx(0.09333, rel=1e-3)
    assert vcwin.step_volts(1.4, 0.5e9) == pytest.approx(0.18667, rel=1e-3)


@pytest.mark.parametrize("step, gain", [(0, 1e9), (1.4, 0), (1.4, -1e9), (math.nan, 1e9), (1.4, math.inf)])
def test_step_volts_rejects_unusable_figures(step, gain):
    with pytest.raises(ValueError):
        vcwin.step_volts(step, gain)


def _bank(frequencies):
    # {code: GHz at both window ends}
    return {code: {0.22: value, 0.45: value * 1.2} for code, value in frequencies.items()}


def test_largest_step_known_answer_and_both_orders():
    # steps 1 %, 2 % and 0.5 % of the slower band; codes 4 and 9 are not adjacent to anything
    table = _bank({0: 5.05, 1: 5.0, 2: 4.9, 3: 4.8756, 9: 4.0})
    step, code, vc = vcwin.largest_step(table, (0.22, 0.45))
    assert step == pytest.approx(100 * (5.0 / 4.9 - 1))
    assert code == 1
    table = _bank({0: 5.0, 1: 4.9, 2: 4.8756, 3: 4.8512, 9: 4.0})
    assert vcwin.largest_step(table, (0.22, 0.45))[1] == 0


def test_largest_step_reads_both_window_ends():
    table = {0: {0.22: 5.0, 0.45: 6.0}, 1: {0.22: 4.95, 0.45: 5.8}}
    step, code, vc = vcwin.largest_step(table, (0.22, 0.45))
    assert (code, vc) == (0, 0.45)
    assert step == pytest.approx(100 * (6.0 / 5.8 - 1))


@pytest.mark.parametrize("table", [{0: {0.22: 5.0}, 1: {0.22: 4.9, 0.45: 5.5}},
                                   {0: {0.22: 5.0, 0.45: math.nan}, 1: {0.22: 4.9, 0.45: 5.5}},
                                   {0: {0.22: 5.0, 0.45: 6.0}, 2: {0.22: 4.9, 0.45: 5.5}}])
def test_largest_step_fails_on_missing_or_garbled_bands(table):
    with pytest.raises(ValueError):
        vcwin.largest_step(table, (0.22, 0.45))


def test_band_guess_interpolates_the_period():
    # 1 / mean frequency of the two ends: 0.2, 0.3 and 0.4 ns at codes 0, 50 and 127
    table = {0: {0.22: 4.0, 0.45: 6.0}, 50: {0.22: 10 / 3, 0.45: 10 / 3}, 127: {0.22: 2.5, 0.45: 2.5}}
    assert vcwin.band_guess(table, 0.22, 0.45, 4.0) == 25
    assert vcwin.band_guess(table, 0.22, 0.45, 3.0) == 76


@pytest.mark.parametrize("target", [6.0, 2.0])
def test_band_guess_outside_the_bank_fails(target):
    table = {0: {0.22: 4.0, 0.45: 6.0}, 127: {0.22: 2.5, 0.45: 2.5}}
    with pytest.raises(ValueError):
        vcwin.band_guess(table, 0.22, 0.45, target)


def test_band_guess_fails_on_a_missing_end():
    with pytest.raises(ValueError):
        vcwin.band_guess({0: {0.22: 4.0}, 127: {0.22: 2.5, 0.45: 2.5}}, 0.22, 0.45, 3.0)


# reading the runs

def test_levels_read_the_printed_lines():
    found = vcwin.levels((CASES / "vcwin_round.log").read_text(), ["hi_1", "lo_1", "hi_2", "lo_2"])
    assert found["hi_1"] == pytest.approx(0.6648001)
    assert vcwin.decide(found["hi_1"], VDD) and not vcwin.decide(found["lo_1"], VDD)


@pytest.mark.parametrize("name", ["lo_1", "lo_2"])
def test_garbled_or_missing_levels_fail(name):
    with pytest.raises(ValueError):
        vcwin.levels((CASES / "vcwin_garbled.log").read_text(), [name])


# one transient of seven rounds

LIMITS = {"h": (0.421, 0.517), "l": (0.183, 0.279)}
KNOWN = {"h1": 0.4612, "l1": 0.2391, "h2": 0.4745, "l2": 0.2263}


def test_rounds_known_answer():
    found = vcwin.bisect((CASES / "vcwin_rounds.log").read_text(), list(KNOWN), LIMITS, 0.7)
    for tag, threshold in KNOWN.items():
        assert found[tag] == pytest.approx(threshold, abs=0.096 / 2 ** (vcwin.ROUNDS + 1))


@pytest.mark.parametrize("case", ["vcwin_rounds_stopped.log", "vcwin_rounds_garbled.log",
                                  "vcwin_rounds_moved.log", "vcwin_rounds_undecided.log"])
def test_broken_rounds_fail(case):
    with pytest.raises(ValueError):
        vcwin.bisect((CASES / case).read_text(), list(KNOWN), LIMITS, 0.7)


def test_rounds_of_other_copies_fail():
    # the lower copy's probes sit about 0.231 V, not where the upper bisection starts
    log = (CASES / "vcwin_rounds.log").read_text().replace("_h1 ", "_x1 ").replace("_l1 ", "_h1 ")
    with pytest.raises(ValueError):
        vcwin.bisect(log, ["h1"], LIMITS, 0.7)


def test_read_times():
    times = vcwin.read_times()
    assert len(times) == vcwin.ROUNDS
    assert times[0] == pytest.approx(1.2e-9)
    assert times[-1] - times[0] == pytest.approx((vcwin.ROUNDS - 1) * vcwin.PERIOD)


def test_deck_bisects_each_sample_on_both_sides():
    cells = mismatch.read_cells((ROOT / "spice" / "vcwin.sp").read_text())
    text, copies, drawn = mismatch.draw(cells, [("s3", "vcwin")], 3)
    limits = {"h": (0.3975, 0.4935), "l": (0.1715, 0.2675)}
    deck = vcwin.deck("h.sp", "c.sp", {3: copies["s3"]}, VDD, limits)
    assert "Xh3 ckh3 vch3 hih3 loh3 vdd 0 vcwin__s3" in deck
    assert "Xl3 ckl3 vcl3 hil3 lol3 vdd 0 vcwin__s3" in deck
    assert "Vvch3 vcsh3 0 0.445500" in deck and "Vvcl3 vcsl3 0 0.219500" in deck
    assert "let level0_h3 = v(hih3)[length(time)-1]" in deck and "let level0_l3 = v(lol3)[length(time)-1]" in deck
    assert len(drawn) == sum(1 for line in cells["vcwin"][1] if line[0] == "N")

    # hi set lowers the upper bound; lo set raises the lower bound
    assert "if level2_h3 > 0.332500\nlet high_h3 = probe_h3\nelse\nlet low_h3 = probe_h3" in deck
    assert "if level2_l3 > 0.332500\nlet low_l3 = probe_l3\nelse\nlet high_l3 = probe_l3" in deck
    assert deck.count("alter @vvch3[dc] = $&probe_h3") == vcwin.ROUNDS - 1

    # one operating point, then a stop at every read but the last
    times = vcwin.read_times()
    assert deck.count("\ntran ") == 1 and deck.count("\nresume") == vcwin.ROUNDS - 1
    assert f"tran 1p {times[-1]:.4e} 0 2.5e-12" in deck
    assert all(f"stop when time > {read:.4e}" in deck for read in times[:-1])

    # the project's start: a DC path on every node, latches 2 % inside the rails
    assert "rshunt=1e12" in deck
    assert ".ic v(xh3.hq)=0.6517 v(xh3.hqb)=0.0133 v(xh3.lq)=0.0133 v(xh3.lqb)=0.6517" in deck
