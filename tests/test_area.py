# SPDX-License-Identifier: Apache-2.0
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "area"
spec = importlib.util.spec_from_file_location("area", ROOT / "benches" / "area.py")
area = importlib.util.module_from_spec(spec)
spec.loader.exec_module(area)


def blocks(name="small.sp"):
    return area.block_areas(area.read_subcircuits([CASES / name]), top="top")


def leaf_device_um2():
    # N1: 8 fins, one gate; N2: 2 x 4 fins, two gates in series
    n1 = (8 + 2) * 0.027 * (1 + 1) * 0.054 * 2.0
    n2 = (8 + 2) * 0.027 * (2 + 1) * 0.054 * 2.0
    return n1 + n2


def test_counts_through_the_hierarchy():
    one, two = blocks()
    assert (one["devices"], one["fins"]) == (2, 16)
    assert (two["devices"], two["fins"]) == (4, 32)
    assert one["device_um2"] == pytest.approx(leaf_device_um2())
    assert two["device_um2"] == pytest.approx(2 * leaf_device_um2())


def test_capacitors_without_wire_loads():
    one, two = blocks()
    assert one["capacitance"] == pytest.approx(6.917e-15)
    assert two["capacitance"] == pytest.approx(13.834e-15)
    assert one["capacitor_um2"] == pytest.approx(6.917 / area.mom_density_ff_um2())


def test_resistors_at_the_sheet_and_width():
    one, _ = blocks()
    assert one["resistance"] == pytest.approx(1200.0)
    assert one["resistor_um2"] == pytest.approx(2.0 * 0.1 * 0.2)


def test_mom_density_from_the_pitches():
    # 2.5 eps0 x 2 over 36, 36, 36, 48, 48, 64 and 64 nm
    assert area.mom_density_ff_um2() == pytest.approx(6.917, rel=1e-3)


def test_filter_against_the_conventional():
    compared = area.filter_comparison(1.2e-12, 2.0e-12)
    assert compared["zero"] == pytest.approx(61.2e-12)
    assert compared["shunt"] == pytest.approx(1.2245e-12, rel=1e-3)
    assert compared["dual"] == pytest.approx(3.2e-12)


@pytest.mark.parametrize("name", ["garbled_fins.sp", "garbled_value.sp", "no_ends.sp", "undefined.sp",
                                  "inductor.sp", "absent.sp"])
def test_bad_netlists_fail(name):
    with pytest.raises(area.AreaError):
        blocks(name)
