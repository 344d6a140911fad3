# SPDX-License-Identifier: Apache-2.0
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lockmeas  # noqa: E402

VDD = 0.7
PERIOD = 4e-9
KVCO = 1e9
STEP = 10e-12
RAMP = 40e-12
NAMES = ["time", "v(ref)", "v(fb)", "v(vc)", "i(vdd)"]


def near(expected, rel=1e-6):
    return pytest.approx(expected, rel=rel, abs=0)


def pulses(time, edges, high):
    """Square wave with linear 40 ps ramps centred on each edge."""
    corners, levels = [], []
    for edge in edges:
        corners += [edge - RAMP / 2, edge + RAMP / 2,
                    edge + high - RAMP / 2, edge + high + RAMP / 2]
        levels += [0.0, VDD, VDD, 0.0]
    if not corners:
        return np.zeros_like(time)
    return np.interp(time, corners, levels)


def lock_table(path, offsets_ps, vc=None, current=None, fb_edges=None, cycles=None):
    """Write a wrdata table: reference edges at 1 ns + k 4 ns, fb offset by offsets_ps[k]."""
    offsets = np.asarray(offsets_ps, dtype=float) * 1e-12
    cycles = len(offsets) if cycles is None else cycles
    ref_edges = 1e-9 + PERIOD * np.arange(cycles)
    if fb_edges is None:
        fb_edges = ref_edges[:len(offsets)] + offsets
    time = np.arange(0, ref_edges[-1] + 3e-9, STEP)
    columns = [
        time,
        pulses(time, ref_edges, high=2e-9),
        # the divider's duty differs from the reference's, so a falling edge shows
        pulses(time, fb_edges, high=1.2e-9),
        0.35 + 1e-4 * np.sin(2 * np.pi * 250e6 * time) if vc is None else vc(time),
        np.full_like(time, -1e-3) if current is None else current(time),
    ]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e", header=" ".join(NAMES), comments="")
    return path


def measure(path, **arguments):
    return lockmeas.measure(lockmeas.read_table(path), VDD, PERIOD, KVCO, **arguments)


def signed_errors_ps(path):
    table = lockmeas.read_table(path)
    time = table["time"]
    ref = lockmeas.rising_edges(time, table["v(ref)"], VDD / 2)
    fb = lockmeas.rising_edges(time, table["v(fb)"], VDD / 2)
    return lockmeas.phase_errors(ref, fb, PERIOD)[1] * 1e12


@pytest.mark.parametrize("offset", [120.0, -120.0])
def test_constant_offset_and_sign(tmp_path, offset):
    path = lock_table(tmp_path / "lock.txt", [offset] * 70)
    errors = signed_errors_ps(path)
    assert len(errors) == 70
    assert np.allclose(errors, offset, atol=1e-6)
    figures = measure(path)
    assert figures["start_error_ps"] == near(120.0)
    assert figures["final_error_ps"] == near(120.0)
    assert figures["drift_ps"] < 1e-6


def test_decaying_error(tmp_path):
    offsets = 1000.0 * np.exp(-np.arange(80) / 8)
    figures = measure(lock_table(tmp_path / "lock.txt", offsets))
    assert figures["start_error_ps"] == near(1000.0)
    assert figures["final_error_ps"] == near(offsets[40])
    drift = abs(offsets[60:].mean() - offsets[40:60].mean())
    assert figures["drift_ps"] == near(drift)


@pytest.mark.parametrize("early,late", [(50.0, -30.0), (-30.0, 50.0)])
def test_final_error_finds_the_largest_in_either_order(tmp_path, early, late):
    offsets = np.full(80, 10.0)
    offsets[39] = 200.0  # one cycle before the window, never counted
    offsets[40] = early
    offsets[79] = late
    figures = measure(lock_table(tmp_path / "lock.txt", offsets))
    assert figures["final_error_ps"] == near(50.0)
    assert figures["start_error_ps"] == near(10.0)


@pytest.mark.parametrize("before,after", [(10.0, 30.0), (30.0, 10.0)])
def test_drift_in_either_order(tmp_path, before, after):
    offsets = np.full(80, 0.0)
    offsets[40:60] = before
    offsets[60:] = after
    figures = measure(lock_table(tmp_path / "lock.txt", offsets))
    assert figures["drift_ps"] == near(20.0)


@pytest.mark.parametrize("amplitude,spur", [(1e-3, -53.98), (0.1e-3, -73.98)])
def test_spur_from_vc_ripple(tmp_path, amplitude, spur):
    # 20 log10(1 GHz/V * 1 mV / (2 * 250 MHz)) = -53.98 dBc; the offset and the
    # second harmonic must not count
    def vc(time):
        angle = 2 * np.pi * 250e6 * time
        return 0.35 + amplitude * np.sin(angle + 0.7) + 3e-3 * np.cos(2 * angle)

    figures = measure(lock_table(tmp_path / "lock.txt", [0.0] * 70, vc=vc))
    assert figures["spur_dbc"] == pytest.approx(spur, abs=0.01)


def test_power_over_the_settled_window(tmp_path):
    # 5 mA while settling, then 2 mA with a 1 mA ripple at the reference
    def current(time):
        settled = -2e-3 + 1e-3 * np.sin(2 * np.pi * 250e6 * time)
        return np.where(time < 100e-9, -5e-3, settled)

    figures = measure(lock_table(tmp_path / "lock.txt", [0.0] * 80, current=current))
    assert figures["power_mw"] == near(0.7 * 2.0, rel=1e-4)


def test_supply_absorbing_power_raises(tmp_path):
    path = lock_table(tmp_path / "lock.txt", [0.0] * 70, current=lambda t: np.full_like(t, 1e-3))
    with pytest.raises(lockmeas.MeasurementError, match="delivers no power"):
        measure(path)


def test_edge_at_the_end_without_feedback_is_dropped(tmp_path):
    # the record ends before the fb edge of the last reference edge
    offsets = [1500.0] * 70
    fb_edges = 1e-9 + PERIOD * np.arange(69) + 1.5e-9
    path = lock_table(tmp_path / "lock.txt", offsets, fb_edges=fb_edges)
    table = lockmeas.read_table(path)
    keep = table["time"] < 1e-9 + PERIOD * 69 + 1e-9
    for name in table:
        table[name] = table[name][keep]
    figures = lockmeas.measure(table, VDD, PERIOD, KVCO)
    assert figures["final_error_ps"] == near(1500.0)


def test_missing_fb_edge_raises(tmp_path):
    fb_edges = np.delete(1e-9 + PERIOD * np.arange(70) + 100e-12, 30)
    path = lock_table(tmp_path / "lock.txt", [100.0] * 70, fb_edges=fb_edges)
    with pytest.raises(lockmeas.MeasurementError, match="half a period"):
        measure(path)


def test_no_fb_edges_raises(tmp_path):
    path = lock_table(tmp_path / "lock.txt", [0.0] * 70, fb_edges=[])
    with pytest.raises(lockmeas.MeasurementError, match="no feedback edges"):
        measure(path)


def test_too_few_reference_edges_raises(tmp_path):
    path = lock_table(tmp_path / "lock.txt", [0.0] * 59)
    with pytest.raises(lockmeas.MeasurementError, match="reference edges"):
        measure(path)


def test_missing_column_raises(tmp_path):
    path = lock_table(tmp_path / "lock.txt", [0.0] * 70)
    with pytest.raises(lockmeas.MeasurementError, match="no column"):
        measure(path, fb="v(fbx)")


@pytest.mark.parametrize("damage", ["word", "short", "nan", "time"])
def test_garbled_table_raises(tmp_path, damage):
    path = lock_table(tmp_path / "lock.txt", [0.0] * 70)
    lines = path.read_text().splitlines()
    fields = lines[500].split()
    if damage == "word":
        fields[2] = "1.2e-0x"
    elif damage == "short":
        fields = fields[:-1]
    elif damage == "nan":
        fields[3] = "nan"
    else:
        fields[0] = lines[499].split()[0]
    lines[500] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(lockmeas.MeasurementError):
        measure(path)


def test_ngspice_table_reads(tmp_path):
    # a 9 ns ngspice run written by wrdata with wr_singlescale and wr_vecnames
    case = ROOT / "tests" / "cases" / "lock_header.txt"
    table = lockmeas.read_table(case)
    assert list(table) == NAMES
    assert len(table["time"]) == 139
    assert table["i(vdd)"][0] == near(-1e-4)
    with pytest.raises(lockmeas.MeasurementError, match="2 reference edges"):
        lockmeas.measure(table, VDD, PERIOD, KVCO)

    # cut off mid-row, as an aborted run leaves it
    text = case.read_text()
    cut = tmp_path / "cut.txt"
    cut.write_text(text[:len(text) - 30])
    with pytest.raises(lockmeas.MeasurementError):
        lockmeas.read_table(cut)


def test_command_line(tmp_path):
    script = str(ROOT / "benches" / "lockmeas.py")
    path = lock_table(tmp_path / "lock.txt", [120.0] * 70)
    result = subprocess.run([sys.executable, script, str(path), "--vdd", "0.7", "--kvco", "1e9"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["start_error_ps", "final_error_ps", "drift_ps", "power_mw",
                             "spur_dbc"]
    assert float(figures["start_error_ps"]) == near(120.0)
    assert float(figures["power_mw"]) == near(0.7)

    for table, extra in ((ROOT / "tests" / "cases" / "lock_header.txt", []),
                         (path, ["--vc", "v(missing)"]),
                         (tmp_path / "absent.txt", [])):
        result = subprocess.run([sys.executable, script, str(table), "--vdd", "0.7",
                                 "--kvco", "1e9", *extra], capture_output=True, text=True)
        assert result.returncode != 0
        assert result.stdout == ""


# ---- ring and divider fit, and the short transistor run ----------------------------------

RING = 4e9
SHORT_NAMES = ["time", "v(ref)", "v(fb)", "v(vc)", "ring", "c2", "i(vdd)"]


def sine_edges(frequency, start, stop, step=2e-12, phase=0.0):
    time = np.arange(start, stop, step)
    return time, np.sin(2 * np.pi * frequency * time + phase)


def test_window_frequency_known_and_windowed():
    time, wave = sine_edges(RING, 0, 5e-9)
    assert lockmeas.window_frequency(time, wave, 0.5e-9, 4.5e-9) == near(RING, rel=1e-5)
    # a slower second half is seen only by its own window
    slow = np.where(time < 2.5e-9, wave, np.sin(2 * np.pi * 2e9 * time))
    assert lockmeas.window_frequency(time, slow, 2.6e-9, 5e-9) == near(2e9, rel=1e-4)


def test_window_frequency_needs_edges():
    time, wave = sine_edges(RING, 0, 5e-9)
    with pytest.raises(lockmeas.MeasurementError, match="rising edges"):
        lockmeas.window_frequency(time, wave, 1e-9, 1.5e-9)
    with pytest.raises(lockmeas.MeasurementError, match="0 rising edges"):
        lockmeas.window_frequency(time, np.zeros_like(time) - 1, 0, 5e-9)


@pytest.mark.parametrize("delay", [80e-12, 190e-12])
def test_divider_delay_known(delay):
    clock = 1e-9 + np.arange(200) * 250e-12
    divided = clock[3::16] + delay
    assert lockmeas.divider_delay(clock, divided, 250e-12) == near(delay)


def test_divider_delay_garbled():
    clock = 1e-9 + np.arange(200) * 250e-12
    with pytest.raises(lockmeas.MeasurementError, match="no divided edges"):
        lockmeas.divider_delay(clock, np.array([]), 250e-12)
    with pytest.raises(lockmeas.MeasurementError, match="before the first clock edge"):
        lockmeas.divider_delay(clock, np.array([0.5e-9, 2e-9]), 250e-12)


def short_table(path, offsets_ps, ring_hz=None, steps_v=None, ripple=1e-3, current=-2e-3, drop=None):
    """Eleven reference edges from 1 ns, fb offset by offsets_ps, a ring locked to the reference.

    steps_v gives the change of c2 over each reference cycle, starting 0.5 ns after its edge.
    """
    ref_edges = 1e-9 + PERIOD * np.arange(len(offsets_ps))
    fb_edges = ref_edges + np.asarray(offsets_ps) * 1e-12
    if drop is not None:
        fb_edges = np.delete(fb_edges, drop)
    time = np.arange(0, ref_edges[-1] + 2e-9, 5e-12)
    frequency = 16 / PERIOD if ring_hz is None else ring_hz
    ring_wave = np.sin(2 * np.pi * frequency * (time - ref_edges[0]) + 0.3)
    steps = np.zeros(len(ref_edges)) if steps_v is None else np.asarray(steps_v)
    c2 = 0.05 + sum(step * (time > edge + 0.5e-9) for step, edge in zip(steps, ref_edges))
    columns = [time, pulses(time, ref_edges, high=2e-9), pulses(time, fb_edges, high=1.2e-9),
               0.35 + ripple * np.sin(2 * np.pi * 250e6 * time), ring_wave, c2, np.full_like(time, current)]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e", header=" ".join(SHORT_NAMES), comments="")
    return lockmeas.read_table(path)


def short(table, cycles=10, lead_edge=8):
    return lockmeas.short_run(table, VDD, PERIOD, KVCO, cycles, lead_edge, vc="v(vc)")


def test_short_run_known(tmp_path):
    offsets = [3.0, 2.0, 1.0, 2.0, 1.0, 2.0, 1.0, 1.5, 51.5, 40.0, 30.0]
    steps = [1e-5] * 8 + [3e-4, 2e-4, 1e-4]
    figures = short(short_table(tmp_path / "short.txt", offsets, steps_v=steps))
    assert figures["fb_edges"] == 10
    assert figures["ring_per_fb_min"] == 16 and figures["ring_per_fb_max"] == 16
    assert figures["lock_error_ps"] == near(3.0)
    assert figures["lead_ps"] == near(50.0)
    assert figures["lead_charge_v"] == near(2.9e-4)
    assert figures["power_mw"] == near(1.4)
    assert figures["spur_dbc"] == pytest.approx(-53.98, abs=0.01)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_short_run_lead_and_charge_signs(tmp_path, sign):
    offsets = [0.0] * 8 + [sign * 50.0] * 3
    steps = [0.0] * 8 + [sign * 2e-4] * 3
    figures = short(short_table(tmp_path / "short.txt", offsets, steps_v=steps))
    assert figures["lead_ps"] == near(sign * 50.0)
    assert figures["lead_charge_v"] == near(sign * 2e-4)


@pytest.mark.parametrize("first,later", [(20.0, 5.0), (5.0, 20.0)])
def test_short_run_lock_error_in_either_order(tmp_path, first, later):
    offsets = [first, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, later, 80.0, 0.0, 0.0]
    figures = short(short_table(tmp_path / "short.txt", offsets))
    assert figures["lock_error_ps"] == near(20.0)


@pytest.mark.parametrize("ring_hz,low,high", [(15 / PERIOD, 15, 15), (17 / PERIOD, 17, 17)])
def test_short_run_counts_a_wrong_divide_ratio(tmp_path, ring_hz, low, high):
    figures = short(short_table(tmp_path / "short.txt", [0.0] * 11, ring_hz=ring_hz))
    assert (figures["ring_per_fb_min"], figures["ring_per_fb_max"]) == (low, high)


def test_short_run_missing_feedback_edge(tmp_path):
    with pytest.raises(lockmeas.MeasurementError, match="no feedback edge within half a period"):
        short(short_table(tmp_path / "short.txt", [0.0] * 11, drop=5))


def test_short_run_garbled(tmp_path):
    table = short_table(tmp_path / "short.txt", [0.0] * 11)
    with pytest.raises(lockmeas.MeasurementError, match="need 12"):
        short(table, cycles=11)
    with pytest.raises(lockmeas.MeasurementError, match="lead edge"):
        short(table, lead_edge=11)
    without_ring = {name: values for name, values in table.items() if name != "ring"}
    with pytest.raises(lockmeas.MeasurementError, match="no column 'ring'"):
        short(without_ring)
    with pytest.raises(lockmeas.MeasurementError, match="delivers no power"):
        short(short_table(tmp_path / "up.txt", [0.0] * 11, current=1e-3))
    with pytest.raises(lockmeas.MeasurementError, match="kvco must be positive"):
        lockmeas.short_run(table, VDD, PERIOD, 0.0, 10, 8, vc="v(vc)")
    text = (tmp_path / "short.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "bad.txt").write_text("\n".join(text))
    with pytest.raises(lockmeas.MeasurementError, match="not a number"):
        lockmeas.read_table(tmp_path / "bad.txt")


@pytest.mark.parametrize("slope", [0.0, 2e5, -2e5])
def test_cycle_ripple_ignores_drift(slope):
    # 1 mV at the reference under a drift of 0.8 mV a cycle, either way
    edges = 1e-9 + PERIOD * np.arange(8)
    time = np.arange(0, 35e-9, 5e-12)
    signal = 0.35 + slope * time + 1e-3 * np.sin(2 * np.pi * 250e6 * (time - 1e-9) + 0.4)
    assert lockmeas.cycle_ripple(time, signal, edges) == pytest.approx(1e-3, rel=0.03)
    with pytest.raises(lockmeas.MeasurementError, match="whole cycle"):
        lockmeas.cycle_ripple(time, signal, edges[:1])


# ---- fundamental of vc over whole cycles -------------------------------------------------------

def ripple_wave(amplitude, stop=30e-9, step=5e-12, phase=0.7):
    time = np.arange(0, stop, step)
    angle = 2 * np.pi * 250e6 * time
    return time, 0.35 + amplitude * np.sin(angle + phase) + 3e-3 * np.cos(2 * angle) + 2e-3 * np.sin(3 * angle)


@pytest.mark.parametrize("amplitude,spur", [(1e-3, -53.9794), (2e-3, -47.9588), (0.1e-3, -73.9794)])
def test_fundamental_known_sine(amplitude, spur):
    # 20 log10(1 GHz/V x 1 mV / (2 x 250 MHz)) = -53.98 dBc; the offset and harmonics must not count
    time, vc = ripple_wave(amplitude)
    ripple = lockmeas.fundamental(time, vc, 2e-9, 26e-9, PERIOD)
    assert ripple == near(amplitude, rel=1e-4)
    assert lockmeas.spur_dbc(ripple, KVCO, PERIOD) == pytest.approx(spur, abs=0.01)


def test_fundamental_catches_a_factor_of_two():
    time, single = ripple_wave(1e-3)
    _, double = ripple_wave(2e-3)
    spurs = [lockmeas.spur_dbc(lockmeas.fundamental(time, vc, 2e-9, 26e-9, PERIOD), KVCO, PERIOD)
             for vc in (single, double)]
    assert spurs[1] - spurs[0] == pytest.approx(6.02, abs=0.01)
    # a gain of twice the true one reads 6 dB high as well
    assert lockmeas.spur_dbc(1e-3, 2 * KVCO, PERIOD) - lockmeas.spur_dbc(1e-3, KVCO, PERIOD) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("start,stop", [(2e-9, 25e-9), (2e-9, 4e-9), (2e-9, 2e-9), (2e-9, 26.1e-9)])
def test_fundamental_needs_whole_cycles(start, stop):
    time, vc = ripple_wave(1e-3)
    with pytest.raises(lockmeas.MeasurementError, match="whole number"):
        lockmeas.fundamental(time, vc, start, stop, PERIOD)


def test_flat_vc_fails(tmp_path):
    path = lock_table(tmp_path / "lock.txt", [0.0] * 70, vc=lambda time: np.full_like(time, 0.35))
    with pytest.raises(lockmeas.MeasurementError, match="no control-voltage ripple"):
        measure(path)


def test_fundamental_missing_or_garbled_wave_fails():
    time, vc = ripple_wave(1e-3)
    with pytest.raises(lockmeas.MeasurementError, match="vector"):
        lockmeas.fundamental(time, np.array([]), 2e-9, 26e-9, PERIOD)
    with pytest.raises(lockmeas.MeasurementError, match="vector"):
        lockmeas.fundamental(time, vc[:-1], 2e-9, 26e-9, PERIOD)
    with pytest.raises(lockmeas.MeasurementError, match="not finite"):
        lockmeas.fundamental(time, np.where(time > 10e-9, np.nan, vc), 2e-9, 26e-9, PERIOD)
    with pytest.raises(lockmeas.MeasurementError, match="outside the record"):
        lockmeas.fundamental(time, vc, 10e-9, 34e-9, PERIOD)
    with pytest.raises(lockmeas.MeasurementError, match="no control-voltage ripple"):
        lockmeas.spur_dbc(lockmeas.fundamental(time, np.full_like(time, 0.35), 2e-9, 26e-9, PERIOD), KVCO, PERIOD)
    with pytest.raises(lockmeas.MeasurementError, match="kvco"):
        lockmeas.spur_dbc(1e-3, -KVCO, PERIOD)
    with pytest.raises(lockmeas.MeasurementError, match="ripple"):
        lockmeas.spur_dbc(float("nan"), KVCO, PERIOD)


@pytest.mark.parametrize("slope", [0.0, 2e5, -2e5])
def test_cycle_fundamental_known_sine_under_drift(slope):
    edges = 1e-9 + PERIOD * np.arange(7)
    time, vc = ripple_wave(1e-3, stop=35e-9)
    vc = vc + slope * time
    assert lockmeas.cycle_fundamental(time, vc, edges, PERIOD) == pytest.approx(1e-3, rel=0.03)


def test_cycle_fundamental_needs_whole_cycles():
    time, vc = ripple_wave(1e-3, stop=35e-9)
    edges = 1e-9 + PERIOD * np.arange(7)
    # the last cycle 50 ps short, as at the reference lead
    short = edges.copy()
    short[-1] -= 50e-12
    with pytest.raises(lockmeas.MeasurementError, match="not one period|whole number"):
        lockmeas.cycle_fundamental(time, vc, short, PERIOD)
    with pytest.raises(lockmeas.MeasurementError, match="not one period"):
        lockmeas.cycle_fundamental(time, vc, edges[::2], PERIOD)
    with pytest.raises(lockmeas.MeasurementError, match="one whole cycle"):
        lockmeas.cycle_fundamental(time, vc, edges[:1], PERIOD)
    with pytest.raises(lockmeas.MeasurementError, match="vector"):
        lockmeas.cycle_fundamental(time, vc[:10], edges, PERIOD)


@pytest.mark.parametrize("amplitude,spur", [(1e-3, -53.98), (2e-3, -47.96)])
def test_settled_spur_over_the_last_forty_cycles(tmp_path, amplitude, spur):
    # a ripple four times larger before the window must not count
    def vc(time):
        ripple = np.where(time < 150e-9, 4 * amplitude, amplitude)
        return 0.35 + ripple * np.sin(2 * np.pi * 250e6 * time + 0.3)

    figures = measure(lock_table(tmp_path / "lock.txt", [0.0] * 80, vc=vc))
    assert figures["spur_dbc"] == pytest.approx(spur, abs=0.02)


@pytest.mark.parametrize("early,late", [(30.0, -12.0), (-12.0, 30.0)])
def test_settled_error_is_the_signed_mean_of_the_window(tmp_path, early, late):
    offsets = np.full(80, early)
    offsets[40:] = late
    table = lockmeas.read_table(lock_table(tmp_path / "lock.txt", offsets))
    assert lockmeas.settled_error(table, VDD, PERIOD) == pytest.approx(late * 1e-12, abs=1e-16)
    offsets[60:] = early
    table = lockmeas.read_table(lock_table(tmp_path / "mixed.txt", offsets))
    assert lockmeas.settled_error(table, VDD, PERIOD) == pytest.approx((late + early) / 2 * 1e-12, abs=1e-16)


def test_short_run_rest_figures(tmp_path):
    # fb lags by 38 ps throughout, and C2 gains 10 uV a cycle in lock
    offsets = [38.0] * 8 + [88.0] * 3
    steps = [1e-5] * 8 + [3e-4] * 3
    figures = short(short_table(tmp_path / "short.txt", offsets, steps_v=steps))
    assert figures["mean_error_ps"] == near(38.0)
    assert figures["rest_charge_v"] == near(1e-5)
    assert figures["lock_error_ps"] == near(38.0)
    assert figures["lead_ps"] == near(50.0)
    figures = short(short_table(tmp_path / "lead.txt", [-38.0] * 8 + [12.0] * 3, steps_v=[-1e-5] * 11))
    assert figures["mean_error_ps"] == near(-38.0)
    assert figures["rest_charge_v"] == near(-1e-5)


# ---- static phase error from a short enabled run ---------------------------------------------

def enabled_run(error=-4e-12, charge=0.2e-15, c2=2.3e-12, first=15e-9, cycles=3, dt=2e-12, shift=0.0):
    """Clocks 20 ps edges wide with fb error after ref, C2 stepping up by charge / c2 at every
    reference edge, and vlp stepping by shift 0.1 ns after the first reference edge."""
    time = np.arange(0, first + (cycles + 1.5) * 4e-9, dt)

    def clock(edges):
        level = np.zeros_like(time)
        for edge in edges:
            level = np.maximum(level, np.clip((time - edge) / 20e-12 + 0.5, 0, 1) * (time < edge + 2e-9))
        return VDD * level

    ref_edges = first + np.arange(cycles + 2) * 4e-9
    c2_voltage = 0.35 + charge / c2 * np.searchsorted(ref_edges, time)
    vlp = 0.35 + shift * (time > first + 0.1e-9)
    return time, clock(ref_edges), clock(ref_edges + error), c2_voltage, vlp


def static_error(*arguments):
    return lockmeas.static_error(*arguments, period=PERIOD)


def test_static_error_known_answer():
    # 0.2 fC a cycle at 5 uA rests 40 ps further towards fb leading
    resting, mean_error, charge = static_error(*enabled_run()[:4], VDD, 15e-9, 3, 2.3e-12, 5e-6)
    assert mean_error == pytest.approx(-4e-12, abs=0.05e-12)
    assert charge == pytest.approx(0.2e-15, rel=1e-3)
    assert resting == pytest.approx(-44e-12, abs=0.1e-12)


def test_static_error_in_both_directions():
    for error, charge, expected in ((-4e-12, 0.2e-15, -44e-12), (4e-12, -0.2e-15, 44e-12),
                                    (10e-12, 0.05e-15, 0.0), (-10e-12, -0.05e-15, 0.0)):
        resting, _, _ = static_error(*enabled_run(error, charge)[:4], VDD, 15e-9, 3, 2.3e-12, 5e-6)
        assert resting == pytest.approx(expected, abs=0.1e-12)


def test_static_error_follows_the_pump_current():
    double = static_error(*enabled_run(0.0)[:4], VDD, 15e-9, 3, 2.3e-12, 10e-6)[0]
    single = static_error(*enabled_run(0.0)[:4], VDD, 15e-9, 3, 2.3e-12, 5e-6)[0]
    assert single == pytest.approx(2 * double, rel=1e-3)


def test_static_error_bad_input_fails():
    time, ref, fb, c2_voltage, _ = enabled_run()
    with pytest.raises(lockmeas.MeasurementError, match="covers"):
        static_error(time, ref, fb, c2_voltage, VDD, 15e-9, 5, 2.3e-12, 5e-6)
    with pytest.raises(lockmeas.MeasurementError, match="not finite"):
        static_error(time, ref, fb, np.where(time > 20e-9, np.nan, c2_voltage), VDD, 15e-9, 3, 2.3e-12, 5e-6)
    with pytest.raises(lockmeas.MeasurementError, match="one length"):
        static_error(time, ref, fb[:-1], c2_voltage, VDD, 15e-9, 3, 2.3e-12, 5e-6)
    with pytest.raises(lockmeas.MeasurementError, match="positive"):
        static_error(time, ref, fb, c2_voltage, VDD, 15e-9, 3, 2.3e-12, 0.0)
    with pytest.raises(lockmeas.MeasurementError, match="reference edges"):
        static_error(time, np.zeros_like(ref), fb, c2_voltage, VDD, 15e-9, 3, 2.3e-12, 5e-6)
    with pytest.raises(lockmeas.MeasurementError, match="beyond a quarter"):
        static_error(*enabled_run(0.0, 10e-15)[:4], VDD, 15e-9, 3, 2.3e-12, 5e-6)


PARAMS = {"c2": 2.3e-12, "icp_int": 5e-6, "icp_lp": 150e-6, "r1": 3.3e3}


@pytest.mark.parametrize("error,charge,shift", [(-4e-12, 0.2e-15, 0.5e-3), (4e-12, -0.2e-15, -0.5e-3)])
def test_static_start_known_answer(error, charge, shift):
    # rest at -44 ps: 150 uA x 44 ps / 4 ns = 1.65 uA through 3.3 kOhm moves vlp by 5.445 mV more
    time, ref, fb, c2_voltage, vlp = enabled_run(error, charge, shift=shift)
    start = lockmeas.static_start(time, ref, fb, c2_voltage + vlp, vlp, VDD, 15e-9, 14e-9, 3, PARAMS, PERIOD)
    sign = np.sign(error)
    assert start["static_error"] == pytest.approx(sign * 44e-12, abs=0.1e-12)
    assert start["vlp_shift"] == pytest.approx(shift, rel=1e-6)
    assert start["resting_shift"] == pytest.approx(shift + sign * 5.445e-3, rel=3e-3)
    assert start["enabled_error"] == pytest.approx(error, abs=0.05e-12)
    assert start["enabled_charge"] == pytest.approx(charge, rel=1e-3)


def test_static_start_garbled_fails():
    time, ref, fb, c2_voltage, vlp = enabled_run()
    with pytest.raises(lockmeas.MeasurementError, match="vector"):
        lockmeas.static_start(time, ref, fb, c2_voltage, vlp[:-3], VDD, 15e-9, 14e-9, 3, PARAMS, PERIOD)
    with pytest.raises(KeyError):
        lockmeas.static_start(time, ref, fb, c2_voltage, vlp, VDD, 15e-9, 14e-9, 3, {"c2": 2.3e-12}, PERIOD)
    with pytest.raises(lockmeas.MeasurementError, match="outside the record"):
        lockmeas.static_start(time, ref, fb, c2_voltage, vlp, VDD, 15e-9, 0.5e-9, 3, PARAMS, PERIOD)


# feedback edge of the run started at a new vc, from the last two preruns

def feedback(first):
    return first + np.arange(6) * 4e-9


def test_edge_at_known_answer():
    runs = [(0.300, feedback(2.50e-9)), (0.310, feedback(2.45e-9))]
    # 5 ps a mV towards earlier edges as vc rises
    assert lockmeas.edge_at(0.305, runs, 3, PERIOD) == pytest.approx(feedback(2.475e-9)[3], abs=1e-16)
    assert lockmeas.edge_at(0.312, runs, 3, PERIOD) == pytest.approx(feedback(2.44e-9)[3], abs=1e-16)


def test_edge_at_in_both_orders():
    runs = [(0.300, feedback(2.50e-9)), (0.310, feedback(2.45e-9))]
    for vc in (0.296, 0.3047, 0.318):
        assert lockmeas.edge_at(vc, runs, 3, PERIOD) == pytest.approx(lockmeas.edge_at(vc, runs[::-1], 3, PERIOD),
                                                                      abs=1e-17)
    assert lockmeas.edge_at(0.310, runs, 3, PERIOD) == pytest.approx(feedback(2.45e-9)[3])
    assert lockmeas.edge_at(0.300, runs, 3, PERIOD) == pytest.approx(feedback(2.50e-9)[3])


def test_edge_at_bad_input_fails():
    runs = [(0.300, feedback(2.50e-9)), (0.310, feedback(2.45e-9))]
    with pytest.raises(lockmeas.MeasurementError, match="interpolated"):
        lockmeas.edge_at(0.305, [(0.31, feedback(2.5e-9)), (0.31, feedback(2.45e-9))], 3, PERIOD)
    with pytest.raises(lockmeas.MeasurementError, match="interpolated"):
        lockmeas.edge_at(float("nan"), runs, 3, PERIOD)
    with pytest.raises(lockmeas.MeasurementError, match="missing"):
        lockmeas.edge_at(0.305, runs, 6, PERIOD)
    # one prerun counted an extra edge, so the same index is another edge
    with pytest.raises(lockmeas.MeasurementError, match="not the same edge"):
        lockmeas.edge_at(0.305, [(0.300, feedback(-1.55e-9)), runs[1]], 3, PERIOD)
