# SPDX-License-Identifier: Apache-2.0
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import bank  # noqa: E402
import vcomeas  # noqa: E402


def binary(unit=2.5, base=160.0):
    return {0: base, **{1 << bit: base + unit * (1 << bit) for bit in range(7)}}


def swapped(periods, one, two):
    periods = dict(periods)
    periods[1 << one], periods[1 << two] = periods[1 << two], periods[1 << one]
    return periods


# known answers

def test_binary_bank():
    steps, unit, errors = vcomeas.bit_steps(binary())
    assert steps == pytest.approx([2.5 * (1 << bit) for bit in range(7)])
    assert unit == pytest.approx(2.5)
    assert errors == pytest.approx([0.0] * 7, abs=1e-9)


def test_one_bit_off_by_hand():
    # bit 2 adds 12 ps where 10 are due: the unit is (4050 + 8)/5461 ps
    periods = binary()
    periods[4] += 2.0
    steps, unit, errors = vcomeas.bit_steps(periods)
    assert unit == pytest.approx((2.5 * 5461 + 8) / 5461)
    assert errors[2] == pytest.approx(100 * (12 / (4 * unit) - 1))
    assert vcomeas.order_error(errors) == (pytest.approx(abs(errors[2])), 2)


# the worst in both orders, and swapped bits

def test_worst_error_low_and_high():
    assert vcomeas.order_error([1.0, -30.0, 2.0, 0.0, 0.0, 0.0, 5.0]) == (30.0, 1)
    assert vcomeas.order_error([5.0, 0.0, 0.0, 0.0, 2.0, 1.0, -30.0]) == (30.0, 6)


@pytest.mark.parametrize("one, two", [(5, 6), (6, 5), (0, 1), (1, 0), (3, 4)])
def test_swapped_bits_fail_the_row(one, two):
    _, _, errors = vcomeas.bit_steps(swapped(binary(), one, two))
    worst, bit = vcomeas.order_error(errors)
    assert worst > 2 * 25
    assert bit in (one, two)


def test_swapped_top_bits_by_hand():
    # b5 adds 64 units and b6 32: the unit is (341 + 2 * 2048) / 5461 of the true one
    _, unit, errors = vcomeas.bit_steps(swapped(binary(), 5, 6))
    assert unit == pytest.approx(2.5 * 4437 / 5461)
    assert errors[6] == pytest.approx(100 * (32 / (64 * 4437 / 5461) - 1))
    assert errors[5] == pytest.approx(100 * (64 * 2.5 / (32 * unit) - 1))


# missing and garbled input

@pytest.mark.parametrize("change", [{64: None}, {8: math.nan}, {0: -1.0}, {2: "12"}, {16: math.inf}])
def test_garbled_periods_fail(change):
    periods = binary()
    for code, value in change.items():
        if value is None:
            del periods[code]
        else:
            periods[code] = value
    with pytest.raises(ValueError):
        vcomeas.bit_steps(periods)


def test_bank_that_slows_down_fails():
    periods = {code: 200.0 - 0.5 * code for code in binary()}
    with pytest.raises(ValueError):
        vcomeas.bit_steps(periods)


# the crossing deck's header

def test_crossing_header_keeps_models_and_sets_temperature_and_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "bank_header.sp"))
    bank.crossing_header(tmp_path / "h.sp", 125, 0.665)
    lines = (tmp_path / "h.sp").read_text().splitlines()
    assert ".include /opt/pdk/asap7/models/ngspice/7nm_FF.pm" in lines
    assert ".temp 125" in lines and ".temp -40" not in lines
    assert ".param vdd=0.665" in lines and ".param vdd=0.735" not in lines
    assert ".param rscale=0.8" in lines


def test_crossing_header_without_models_fails(tmp_path, monkeypatch):
    (tmp_path / "bare.sp").write_text(".temp 25\n.param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "bare.sp"))
    with pytest.raises(SystemExit):
        bank.crossing_header(tmp_path / "h.sp", 125, 0.665)


def test_crossings_run_at_their_own_corners():
    assert [row[1:] for row in bank.CROSSINGS["ff_cold"]] == [(125, 0.665, 127, 0.33), (125, 0.735, 127, 0.33)]
    assert [row[1:] for row in bank.CROSSINGS["ss_hot"]] == [(-40, 0.665, 0, 0.67), (-40, 0.735, 0, 0.67)]
    assert "tt" not in bank.CROSSINGS


# the planted bug

def test_fault_swaps_the_top_bits_in_a_copy(tmp_path):
    import shutil
    import subprocess
    (tmp_path / "spice").mkdir()
    shutil.copy(ROOT / "spice" / "vco.sp", tmp_path / "spice" / "vco.sp")
    patch = ROOT / "tests" / "faults" / "vco_bank_bits_swapped.patch"
    subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, check=True)
    lines = (tmp_path / "spice" / "vco.sp").read_text().splitlines()
    gates = {line.split()[0]: line.split()[2] for line in lines if line.startswith("Nsw")}
    assert gates == {"Nsw0": "b0", "Nsw1": "b1", "Nsw2": "b2", "Nsw3": "b3", "Nsw4": "b4", "Nsw5": "b6", "Nsw6": "b5"}


def test_bank_reads_the_columns_the_oscillator_deck_writes(monkeypatch):
    # the bank bench runs vco.deck, so it must read every column that deck's wrdata line writes
    import re

    import vco
    monkeypatch.setenv("SIGNOFF_HEADER", "header.sp")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.sp")
    text = vco.deck(0.7, "vco bank", [(0, vco.LOW, 0.0, 1e-9, 2e-9)], 2.5e-12)
    written = re.search(r"(?m)^wrdata \S+ (.*)$", text)[1].split()
    source = Path(bank.__file__).read_text()
    assert "read_wave(folder / \"bank.txt\", vcomeas.CLOCK_COLUMNS)" in source
    assert ["time"] + written == vcomeas.CLOCK_COLUMNS
