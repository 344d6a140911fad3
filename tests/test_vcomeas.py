import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import vco  # noqa: E402
import vcomeas  # noqa: E402

LO, MID, HI = 0.2, 0.3, 0.4


def near(expected):
    return pytest.approx(expected, rel=1e-9, abs=1e-12)


def table(name):
    frequency, _ = vcomeas.read_table(CASES / name)
    return frequency


# known table, worked by hand

def test_frequency_from_crossings():
    assert vcomeas.frequency_ghz(1.0e-9, 2.25e-9, 5) == near(4.0)
    assert vcomeas.frequency_ghz(0.0, 1.0e-9, 2) == near(2.0)


@pytest.mark.parametrize("start, stop", [(2e-9, 1e-9), (1e-9, 1e-9), (0.0, math.nan)])
def test_frequency_rejects_a_bad_window(start, stop):
    with pytest.raises(ValueError):
        vcomeas.frequency_ghz(start, stop, 5)


def test_known_coverage():
    frequency = table("vco_known.csv")
    vcomeas.require_complete(frequency, 4, (LO, MID, HI))
    assert vcomeas.coverage(frequency, LO, HI) == (near(4.0), near(5.4))


def test_known_overlaps():
    # (5.2 - 5.0) / 0.4, (4.9 - 4.8) / 0.3 and a gap, (4.4 - 4.6) / 0.4
    overlaps = vcomeas.overlaps(table("vco_known.csv"), LO, HI)
    assert overlaps == [near(50.0), near(100 / 3), near(-50.0)]
    assert vcomeas.overlap_min(table("vco_known.csv"), LO, HI) == (near(-50.0), 2)


def test_known_steps():
    # 5.2 / 5.0, 5.0 / 4.75 and 4.75 / 4.2 at the middle of the window
    value, code = vcomeas.step_max(table("vco_known.csv"), MID)
    assert (value, code) == (near(100 * (4.75 / 4.2 - 1)), 2)


def test_known_kvco():
    # code 3 runs nearest 4 GHz: (4.4 - 4.0) / 0.2 V = 2 GHz/V, over 4.2 GHz
    code, slope, ratio = vcomeas.kvco(table("vco_known.csv"), LO, MID, HI, target_ghz=4.0)
    assert (code, slope, ratio) == (3, near(2.0), near(2.0 / 4.2))
    assert vcomeas.kvco(table("vco_known.csv"), LO, MID, HI, target_ghz=5.15)[0] == 0


def test_known_supply():
    _, supply = vcomeas.read_table(CASES / "vco_known.csv")
    assert supply[3][MID] == near(6.5)


# the smallest overlap at either end, in both orders

def test_smallest_overlap_at_a_low_code():
    assert vcomeas.overlap_min(table("vco_overlap_low.csv"), LO, HI) == (near(25.0), 1)


def test_smallest_overlap_at_a_high_code():
    assert vcomeas.overlap_min(table("vco_overlap_high.csv"), LO, HI) == (near(25.0), 3)


def test_band_that_falls_with_vc_is_refused():
    frequency = table("vco_known.csv")
    frequency[2][HI], frequency[2][LO] = frequency[2][LO], frequency[2][HI]
    with pytest.raises(ValueError):
        vcomeas.overlaps(frequency, LO, HI)


# missing and garbled input

def test_missing_codes_fail():
    frequency = table("vco_missing_code.csv")
    with pytest.raises(ValueError):
        vcomeas.require_complete(frequency, 4, (LO, MID, HI))


@pytest.mark.parametrize("name", ["vco_nan.csv", "vco_garbled.csv"])
def test_bad_lines_fail(name):
    with pytest.raises(ValueError):
        vcomeas.read_table(CASES / name)


def test_duplicate_and_missing_header_fail(tmp_path):
    text = (CASES / "vco_known.csv").read_text()
    (tmp_path / "twice.csv").write_text(text + "1,0.3,5.0,7.1\n")
    (tmp_path / "bare.csv").write_text("\n".join(text.splitlines()[1:]) + "\n")
    for name in ("twice.csv", "bare.csv"):
        with pytest.raises(ValueError):
            vcomeas.read_table(tmp_path / name)


def test_table_round_trip(tmp_path):
    frequency, supply = vcomeas.read_table(CASES / "vco_known.csv")
    vcomeas.write_table(tmp_path / "copy.csv", frequency, supply)
    assert vcomeas.read_table(tmp_path / "copy.csv") == (frequency, supply)


# the bench's own parsing of ngspice rows

def row_line(code, period, quarter):
    windows = vco.plan(period)
    values = []
    for _, measure, _ in windows:
        start = measure + 0.2 * period
        values += [start, start + vco.PERIODS * period, -6.8e-3]
    values.append(values[3] + quarter * period)
    return f"ROW {code} " + " ".join(f"{value:.9e}" for value in values)


def test_rows_give_frequency_per_level():
    period = 0.25e-9
    frequency, supply = vco.rows(row_line(5, period, 0.75), 0.7, {5: period})
    assert sorted(frequency[5]) == [near(0.231), near(0.35), near(0.469)]
    assert all(value == near(4.0) for value in frequency[5].values())
    assert supply[5][0.35] == near(6.8)


def test_rows_refuse_the_third_harmonic_mode():
    with pytest.raises(SystemExit):
        vco.rows(row_line(5, 0.25e-9, 0.25), 0.7, {5: 0.25e-9})


def test_rows_refuse_a_short_or_unparsed_row():
    line = row_line(5, 0.25e-9, 0.75)
    with pytest.raises(SystemExit):
        vco.rows(line.rsplit(" ", 1)[0], 0.7, {5: 0.25e-9})
    with pytest.raises(ValueError):
        vco.rows(line.replace("ROW 5 ", "ROW 5 x"), 0.7, {5: 0.25e-9})


def test_rows_refuse_a_measure_outside_its_window():
    # Twice the estimated period runs past the window's slack
    with pytest.raises(SystemExit):
        vco.rows(row_line(5, 0.5e-9, 0.75), 0.7, {5: 0.25e-9})


def test_kvco_spread_over_the_window_halves():
    # Lower half 1.0 GHz/V, upper half 3.0 GHz/V, whole window 2.0 GHz/V
    table = {0: {0.2: 4.0, 0.3: 4.1, 0.4: 4.4}}
    lower, upper = vcomeas.kvco_spread(table, 0, 0.2, 0.3, 0.4)
    assert lower == pytest.approx(0.5, rel=1e-9)
    assert upper == pytest.approx(1.5, rel=1e-9)
    # The same band with its halves swapped gives the ratios swapped
    table = {0: {0.2: 4.0, 0.3: 4.3, 0.4: 4.4}}
    assert vcomeas.kvco_spread(table, 0, 0.2, 0.3, 0.4) == pytest.approx((1.5, 0.5), rel=1e-9)


def test_kvco_spread_refuses_a_falling_band_and_a_missing_point():
    with pytest.raises(ValueError):
        vcomeas.kvco_spread({0: {0.2: 4.4, 0.3: 4.2, 0.4: 4.0}}, 0, 0.2, 0.3, 0.4)
    with pytest.raises((KeyError, ValueError)):
        vcomeas.kvco_spread({0: {0.2: 4.0, 0.4: 4.4}}, 0, 0.2, 0.3, 0.4)
