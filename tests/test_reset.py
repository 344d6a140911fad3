# SPDX-License-Identifier: Apache-2.0
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import reset  # noqa: E402


def bench(tmp_path, *sources, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, str(ROOT / "benches" / "reset.py"), *map(str, sources)],
                          capture_output=True, text=True, env=environment, cwd=ROOT, timeout=600)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = int(value)
    return values


def test_clean_module_counts_zero(tmp_path):
    result = bench(tmp_path, CASES / "reset_clean.sv")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"unknown_outputs": 0, "outputs_checked": 33}


def test_undriven_bit_counts_one(tmp_path):
    result = bench(tmp_path, CASES / "reset_undriven.sv")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"unknown_outputs": 1, "outputs_checked": 33}
    assert "band[3]" in result.stderr


def test_design_has_no_unknown_output(tmp_path):
    result = bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"unknown_outputs": 0, "outputs_checked": 33}


def test_known_output_parses():
    text = "unknown band[3]\nunknown lol\nresult unknown_outputs=2 outputs_checked=33\n"
    assert reset.parse(text) == (2, 33, ["band[3]", "lol"])


@pytest.mark.parametrize("text", [
    "",
    "VCD info: dumpfile opened\n",
    "result unknown_outputs=0 outputs_checked=33\nresult unknown_outputs=0 outputs_checked=33\n",
    "result unknown_outputs=x outputs_checked=33\n",
    "result unknown_outputs=0\n",
    "unknown band[3]\nresult unknown_outputs=0 outputs_checked=33\n",
    "result unknown_outputs=2 outputs_checked=33\nunknown lol\n",
    "result unknown_outputs=0 outputs_checked=0\n",
    "unknown band[\nresult unknown_outputs=1 outputs_checked=33\n",
])
def test_garbled_output_fails(text):
    with pytest.raises(ValueError):
        reset.parse(text)


def test_missing_simulator_fails(tmp_path):
    result = bench(tmp_path, CASES / "reset_clean.sv", path=str(tmp_path))
    assert result.returncode != 0
    assert "iverilog not found" in result.stderr


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text((CASES / "reset_clean.sv").read_text().replace("endmodule", ""))
    result = bench(tmp_path, broken)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout
