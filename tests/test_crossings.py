import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"
spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def test_printed_figures_alone():
    figures = crossings.read_figures(CASES / "good.txt")
    assert figures == {"reset_ps": pytest.approx(108.177), "up_skew_rise_ps": pytest.approx(-2.294)}


def test_a_run_without_figures_reads_as_failed():
    assert crossings.read_figures(CASES / "empty.txt") is None
    assert crossings.read_figures(CASES / "absent.txt") is None


def test_a_garbled_figure_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.read_figures(CASES / "nan.txt")
