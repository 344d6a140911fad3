# SPDX-License-Identifier: Apache-2.0
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
spec = importlib.util.spec_from_file_location("datasheet_table", ROOT / "doc" / "datasheet_table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)

ROWS = [
    {"name": "fmax", "figure": "vco.fmax_ghz", "min": 4.5, "unit": "GHz", "about": "highest frequency"},
    {"name": "offset", "figure": "pumps.offset_ps", "max": 5, "unit": "ps", "about": "offset"},
    {"name": "fmax_stretch", "figure": "vco.fmax_ghz", "min": 5, "stretch": True, "unit": "GHz", "about": "stretch"},
]


def lines():
    values = table.read_values(CASES / "values.csv")
    statuses = table.read_statuses(CASES / "report.json")
    pending = table.read_pending(CASES / "pending")
    return table.table_rows("pll", ROWS, values, statuses, pending)


def test_range_and_typical_over_the_corners():
    fmax, offset, stretch = lines()
    assert fmax[1:4] == ["4.7", "6.2", "8.4"]
    assert fmax[5:] == ["≥ 4.5", "transistors", "met"]
    assert offset[1:4] == ["-3", "-3 to 7.5", "7.5"]
    assert offset[5:] == ["≤ 5", "extracted layout", "missed, pending"]
    assert stretch[-1] == "missed (stretch)"


def test_limits_with_both_bounds():
    assert table.limit_text({"name": "x", "min": 28.5, "max": 31.5}) == "≥ 28.5 and ≤ 31.5"
    with pytest.raises(ValueError):
        table.limit_text({"name": "x"})


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_corner.csv", "values_columns.csv", "absent.csv"])
def test_bad_values_fail(name):
    with pytest.raises(ValueError):
        table.read_values(CASES / name)


def test_report_without_spec_fails():
    with pytest.raises(ValueError):
        table.read_statuses(CASES / "report_nospec.json")
    with pytest.raises(ValueError):
        table.read_statuses(CASES / "absent.json")


def test_row_missing_from_the_report_fails():
    values = table.read_values(CASES / "values.csv")
    with pytest.raises(ValueError):
        table.table_rows("pll", ROWS + [{"name": "other", "figure": "vco.x", "max": 1}], values,
                         table.read_statuses(CASES / "report.json"), set())


def test_unknown_bench_fails():
    values = table.read_values(CASES / "values.csv")
    with pytest.raises(ValueError):
        table.table_rows("pll", [dict(ROWS[0], figure="nobench.x")], values,
                         table.read_statuses(CASES / "report.json"), set())
