# SPDX-License-Identifier: Apache-2.0
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import ring  # noqa: E402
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


# ring waveforms

def ring_wave(path, period, quarter=0.75, stop=None, step=1e-12, current=-6.8e-3):
    """A wrdata file of a ring: vd a sine rising through zero at t = 0, vq `quarter` of a period later."""
    stop = stop or 10 * period
    lines = ["time vd vq i(vdd)"]
    for index in range(int(stop / step) + 1):
        moment = index * step
        lines.append(f"{moment:.6e} {math.sin(2 * math.pi * moment / period):.9f} "
                     f"{math.sin(2 * math.pi * (moment / period - quarter)):.9f} {current * (1 + 0.1 * math.sin(2 * math.pi * moment / period)):.9e}")
    Path(path).write_text("\n".join(lines) + "\n")
    return vcomeas.read_wave(path)


def test_window_known_ring(tmp_path):
    # 250 ps: 4 GHz, two periods counted from the falling edge at 125 ps or the rising one at 250 ps
    wave = ring_wave(tmp_path / "ring.txt", 250e-12)
    for start in (60e-12, 130e-12):
        ghz, current, delay = vcomeas.window(wave, start, 2e-9, 2)
        assert ghz == pytest.approx(4.0, rel=1e-5)
        assert current == pytest.approx(-6.8e-3, rel=1e-4)
        assert delay == pytest.approx(0.75, abs=1e-3)
    assert vcomeas.rising(wave["time"], wave["vd"], 60e-12, 800e-12) == pytest.approx([250e-12, 500e-12, 750e-12], abs=1e-15)


def test_window_refuses_the_third_harmonic_mode(tmp_path):
    wave = ring_wave(tmp_path / "ring.txt", 250e-12, quarter=0.25)
    with pytest.raises(ValueError, match="mode"):
        vcomeas.window(wave, 60e-12, 2e-9, 2)


def test_window_refuses_too_few_edges(tmp_path):
    wave = ring_wave(tmp_path / "ring.txt", 250e-12)
    with pytest.raises(ValueError, match="edges"):
        vcomeas.window(wave, 60e-12, 550e-12, 2)


def test_average_of_a_ramp():
    time, values = [0.0, 1.0, 2.0, 4.0], [0.0, 1.0, 2.0, 4.0]
    assert vcomeas.average(time, values, 0.5, 3.0) == near(1.75)
    assert vcomeas.average(time, values, 1.0, 2.0) == near(1.5)
    with pytest.raises(ValueError):
        vcomeas.average(time, values, 3.0, 5.0)


@pytest.mark.parametrize("text", ["time vd vq i(vdd)\n0 0 0 0\n1e-12 0 x 0\n",
                                  "time vd vq i(vdd)\n0 0 0 0\n1e-12 0 0\n",
                                  "time vd i(vdd)\n0 0 0\n1e-12 0 0\n",
                                  "time vd vq i(vdd)\n0 0 0 0\n0 0 0 0\n",
                                  "time vd vq i(vdd)\n0 0 nan 0\n1e-12 0 0 0\n",
                                  ""])
def test_garbled_waves_fail(tmp_path, text):
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(ValueError):
        vcomeas.read_wave(tmp_path / "bad.txt")


def test_garbled_wave_case_fails():
    with pytest.raises(ValueError):
        vcomeas.read_wave(CASES / "vco_wave_garbled.txt")


def test_nearest_band_in_both_orders():
    frequency = table("vco_known.csv")
    # at MID: 5.2, 5.0, 4.75, 4.2
    assert vcomeas.nearest(frequency, [1, 2, 3], MID, 4.4) == 3
    assert vcomeas.nearest(frequency, [1, 2, 3], MID, 4.9) == 1
    assert vcomeas.nearest(frequency, [3, 2, 1], MID, 4.8) == 2
    with pytest.raises(ValueError):
        vcomeas.nearest(frequency, [0, 1], MID, 4.5)


# the sweep's schedule and windows

def test_schedule_is_contiguous_and_sized():
    segments = vco.schedule([(0, vco.LOW), (1, vco.LOW), (1, vco.HIGH)], lambda code, level: 200e-12 * (1 + code))
    assert [segment[:2] for segment in segments] == [(0, vco.LOW), (1, vco.LOW), (1, vco.HIGH)]
    assert segments[0][2] == 0 and segments[0][3] == near(vco.START)
    for before, after in zip(segments, segments[1:]):
        assert after[2] == near(before[4])
    # a code change waits SETTLE and a period, a change of vc LEVEL_SETTLE and a period
    assert segments[1][3] - segments[1][2] == near(vco.SETTLE + vco.SETTLE_PERIODS * 400e-12)
    assert segments[2][3] - segments[2][2] == near(vco.LEVEL_SETTLE + vco.SETTLE_PERIODS * 400e-12)
    assert segments[2][4] - segments[2][3] == near((vco.PERIODS + 0.5) * vco.SLACK * 400e-12)


def test_sweep_visits_every_code_at_both_ends():
    order = vco.sweep_order()
    assert sorted(order) == sorted([(code, level) for code in range(vco.CODES) for level in (vco.LOW, vco.HIGH)])
    assert sum(1 for one, two in zip(order, order[1:]) if one[1] != two[1]) == 1
    assert vco.band_order(0) == [(0, 0), (1, 0), (2, 0), (2, 1), (1, 1), (0, 1), (0, 2), (1, 2), (2, 2)]
    assert sorted({code for code, _ in vco.band_order(40)}) == [38, 39, 40, 41, 42]
    assert len(vco.band_order(127)) == 9


def test_deck_steps_bits_and_vc(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n.sp"))
    segments = vco.schedule([(0, vco.LOW), (1, vco.LOW), (1, vco.HIGH)], lambda code, level: 200e-12)
    text = vco.deck(0.7, "vco test", segments, 2.5e-12)
    change = segments[1][2]
    assert f"Vb0 b0 0 pwl(0 0 {change:.6g} 0 {change + 20e-12:.6g} 0.7)" in text
    assert "Vb1 b1 0 pwl(0 0)" in text
    level = segments[2][2]
    assert f"Vvc vc 0 pwl(0 0.231 {level:.6g} 0.231 {level + 20e-12:.6g} 0.469" in text


def test_band_sources_refuse_a_late_start():
    with pytest.raises(ValueError):
        ring.band_sources(0.7, changes=[(1e-9, 3)])


def test_measure_fills_the_table(tmp_path):
    # one 250 ps ring through two segments: 4 GHz in both
    wave = ring_wave(tmp_path / "ring.txt", 250e-12, stop=4e-9)
    segments = [(5, vco.LOW, 0.0, 0.1e-9, 1.5e-9), (5, vco.HIGH, 1.5e-9, 1.6e-9, 3.9e-9)]
    frequency, supply = vco.measure(wave, segments, 0.7)
    assert frequency == {5: {0.231: pytest.approx(4.0, rel=1e-5), 0.469: pytest.approx(4.0, rel=1e-5)}}
    assert supply[5][0.231] == pytest.approx(6.8, rel=1e-4)
    with pytest.raises(SystemExit):
        vco.measure(wave, segments + [(6, vco.LOW, 3.9e-9, 3.95e-9, 4.0e-9)], 0.7)


# clk_out's duty

def clock(period, high, edge=10e-12, stop=2e-9, step=1e-12, vdd=0.7, first=50e-12):
    """A trapezoid clock rising through vdd / 2 at first + k periods and falling `high` later."""
    def ramp(value):
        return min(max(value / edge + 0.5, 0.0), 1.0)
    time, values = [], []
    for index in range(int(stop / step) + 1):
        moment = index * step
        phase = (moment - first) % period
        if phase > period - edge / 2:
            phase -= period
        time.append(moment)
        values.append(vdd * (ramp(phase) - ramp(phase - high)))
    return time, values


def test_known_duty_and_pulse():
    # 250 ps clock high for 100 ps: 40 %, the shortest pulse the high one
    time, values = clock(250e-12, 100e-12)
    duty, shortest = vcomeas.pulses(time, values, 0.35, 0.2e-9, 1.9e-9)
    assert duty == pytest.approx(40.0, abs=0.05)
    assert shortest == pytest.approx(100e-12, abs=0.1e-12)


def test_swapped_edges_read_60():
    time, values = clock(250e-12, 100e-12)
    duty, shortest = vcomeas.pulses(time, [0.7 - value for value in values], 0.35, 0.2e-9, 1.9e-9)
    assert duty == pytest.approx(60.0, abs=0.05)
    assert shortest == pytest.approx(100e-12, abs=0.1e-12)


def test_duty_extremes_in_both_orders():
    measured = [(48.0, 120e-12), (53.5, 95e-12), (50.2, 150e-12)]
    for order in (measured, measured[::-1]):
        assert vcomeas.pulse_extremes(order) == (48.0, 53.5, 95e-12)
    # the shortest pulse need not come with either extreme of the duty
    assert vcomeas.pulse_extremes([(40.0, 100e-12), (60.0, 100e-12), (50.0, 80e-12)])[2] == 80e-12


@pytest.mark.parametrize("measured", [[], [(math.nan, 1e-10)], [(50.0, 0.0)], [(100.0, 1e-10)], [(50.0, math.inf)]])
def test_duty_extremes_refuse_bad_figures(measured):
    with pytest.raises(ValueError):
        vcomeas.pulse_extremes(measured)


def test_flat_or_short_clock_fails():
    time = [index * 1e-12 for index in range(2000)]
    with pytest.raises(ValueError, match="rising"):
        vcomeas.pulses(time, [0.35 + 0.01] * len(time), 0.35, 0.1e-9, 1.9e-9)
    wave_time, values = clock(250e-12, 100e-12)
    with pytest.raises(ValueError, match="rising"):
        vcomeas.pulses(wave_time, values, 0.35, 0.2e-9, 0.4e-9)


def test_runt_shows_as_the_shortest_pulse():
    # a 9 ps dip through vdd / 2 inside a high pulse
    time, values = clock(250e-12, 100e-12)
    values = [0.2 if 0.59e-9 < moment < 0.6e-9 else value for moment, value in zip(time, values)]
    _, shortest = vcomeas.pulses(time, values, 0.35, 0.2e-9, 1.9e-9)
    assert 8e-12 < shortest < 10e-12


def test_wave_without_the_clock_fails(tmp_path):
    ring_wave(tmp_path / "ring.txt", 250e-12)
    with pytest.raises(ValueError):
        vcomeas.read_wave(tmp_path / "ring.txt", vcomeas.CLOCK_COLUMNS)


def test_clock_duty_reads_the_bands_nearest_both_ends():
    # codes 0 to 3 run at 5.0, 4.4, 3.6 and 3.1 GHz at the low end and 0.2 GHz faster at the high end
    vdd = 0.7
    lo, hi = (round(level * vdd, 6) for level in (vco.LEVELS[vco.LOW], vco.LEVELS[vco.HIGH]))
    frequency = {code: {lo: ghz, hi: ghz + 0.2} for code, ghz in enumerate((5.0, 4.4, 3.6, 3.1))}
    # one clock for the whole run, 40 % in the windows of codes 1 and 3 at the low end, 55 % elsewhere
    segments, windows = [], {}
    for index, (code, level) in enumerate([(code, vco.LOW) for code in range(4)] + [(code, vco.HIGH) for code in range(4)]):
        start = index * 1e-9
        segments.append((code, level, start, start + 0.1e-9, start + 1e-9))
    time, values = [], []
    for code, level, change, _, stop in segments:
        high = 100e-12 if (code, level) in ((1, vco.LOW), (3, vco.LOW)) else 137.5e-12
        part_time, part = clock(250e-12, high, stop=stop - change - 1e-12, first=50e-12)
        time += [change + moment for moment in part_time]
        values += part
    wave = {"time": time, "v(clk)": values}
    rows, figures = vco.clock_duty(wave, segments, frequency, vdd)
    # 3.0 GHz: code 3 at both ends (3.1 and 3.3); 4.5 GHz: code 1 at both ends (4.4 and 4.6)
    assert [(code, vc) for code, vc, _, _ in rows] == [(3, lo), (1, lo), (3, hi), (1, hi)]
    assert figures["duty_min_pct"] == pytest.approx(40.0, abs=0.05)
    assert figures["duty_max_pct"] == pytest.approx(55.0, abs=0.05)
    assert figures["pulse_min_ps"] == pytest.approx(100.0, abs=0.1)
    # a window with a dead clock stops the bench
    values = [0.0 if segments[1][3] <= moment <= segments[1][4] else value for moment, value in zip(time, values)]
    with pytest.raises(SystemExit):
        vco.clock_duty({"time": time, "v(clk)": values}, segments, frequency, vdd)
