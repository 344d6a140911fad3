# SPDX-License-Identifier: Apache-2.0
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
REFERENCE_NS = 4.0
BIAS_EN_NS = 10.0


def default(path, name):
    found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", Path(path).read_text())
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} defaults for {name}")
    return int(found[0])


def vco_en_ns(path):
    found = re.findall(r"(?m)^Ven en_s 0 pwl\(0 0 ([\d.]+)u 0 ", Path(path).read_text())
    if len(found) != 1:
        raise ValueError(f"{path}: no single vco_en source")
    return float(found[0]) * 1e3


def test_both_rtl_files_agree():
    for name in ("BIAS_CYCLES", "START_CYCLES"):
        assert default(ROOT / "rtl" / "sequencer.sv", name) == default(ROOT / "rtl" / "pll_logic.sv", name)


def test_ring_start_bench_follows_the_bias_wait():
    cycles = default(ROOT / "rtl" / "pll_logic.sv", "BIAS_CYCLES")
    spacing = vco_en_ns(ROOT / "benches" / "blocks" / "ring_start_tb.sp") - BIAS_EN_NS
    assert spacing == pytest.approx(cycles * REFERENCE_NS, abs=0.1)


def test_doc_gives_the_bias_wait():
    cycles = default(ROOT / "rtl" / "pll_logic.sv", "BIAS_CYCLES")
    text = (ROOT / "doc" / "logic.rst").read_text()
    assert f"waits {cycles} cycles ({cycles * REFERENCE_NS / 1000:.3f} us)" in text


def test_missing_default_fails(tmp_path):
    path = tmp_path / "empty.sv"
    path.write_text("module empty;\nendmodule\n")
    with pytest.raises(ValueError):
        default(path, "BIAS_CYCLES")


def test_missing_enable_source_fails(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("title\nVen en_s 0 0\n")
    with pytest.raises(ValueError):
        vco_en_ns(path)
