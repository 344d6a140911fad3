# SPDX-License-Identifier: Apache-2.0
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import wires  # noqa: E402

CASES = ROOT / "tests" / "cases"
LIMITS = CASES / "wires_limits.toml"


def rows(text):
    # (row, corner) -> the six cells of each table entry
    cells = [line.split("- ", 1)[1] for line in text.splitlines() if line.lstrip().startswith(("* -", "- "))]
    entries = [cells[i:i + 6] for i in range(0, len(cells), 6)][1:]
    return {(entry[0], entry[1]): entry for entry in entries}


def test_margins_known_answer(capsys):
    assert wires.main([str(LIMITS), "--single", str(CASES / "wires_single.csv"), "--double", str(CASES / "wires_double.csv")]) == 0
    table = rows(capsys.readouterr().out)
    assert table[("power", "tt")][3:] == ["4", "7", "3 mW"]
    assert table[("power", "ss_hot")][5] == "-1 mW (missed)"
    # both bounds: the near one (max 10) decides, not the far one
    assert table[("bandwidth", "tt")][5] == "0.5 MHz"
    assert table[("reach", "tt")][5] == "-0.5 GHz (missed)"


def test_runs_in_both_orders(capsys):
    assert wires.main([str(LIMITS), "--single", str(CASES / "wires_double.csv"), "--double", str(CASES / "wires_single.csv")]) == 0
    table = rows(capsys.readouterr().out)
    assert table[("power", "tt")][3:] == ["7", "4", "6 mW"]
    assert table[("reach", "tt")][5] == "1.5 GHz"


def test_later_file_replaces(capsys):
    single, double = str(CASES / "wires_single.csv"), str(CASES / "wires_double.csv")
    assert wires.main([str(LIMITS), "--single", double, single, "--double", single, double]) == 0
    table = rows(capsys.readouterr().out)
    assert table[("power", "tt")][3:] == ["4", "7", "3 mW"]


def test_bad_inputs_fail():
    good = str(CASES / "wires_single.csv")
    assert wires.main([str(LIMITS), "--single", good, "--double", str(CASES / "wires_garbled.csv")]) == 1
    assert wires.main([str(LIMITS), "--single", str(CASES / "wires_header.csv"), "--double", good]) == 1
    assert wires.main([str(LIMITS), "--single", good, "--double", good, str(CASES / "no_such.csv")]) == 1
    assert wires.main([str(CASES / "no_such.toml"), "--single", good, "--double", good]) == 1


def test_project_limits_read():
    specs = wires.read_limits(ROOT / "signoff" / "pll.toml")
    names = {spec["name"] for spec in specs}
    assert {"coverage_low", "search_charge"} <= names
