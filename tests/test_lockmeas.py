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
        np.full_like(time, 0.35) if vc is None else vc(time),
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
