# SPDX-License-Identifier: Apache-2.0
"""Writes the datasheet's electrical tables (doc/datasheet_table.rst) from a signoff run's values.

python3 doc/datasheet_table.py --run "TEXT" [--build build/signoff] [--out doc/datasheet_table.rst]
"""
import argparse
import csv
import json
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("pll", "cp_pair")
CORNERS = ("tt", "ss_hot", "ff_cold")

# Where each bench's figures come from
SOURCES = {
    "vco": "transistors", "bank": "transistors", "search": "transistors", "pfdcp": "transistors",
    "vcwin_mismatch": "transistors", "refchain": "transistors", "lock": "transistors", "model": "model", "agree": "model and transistors",
    "budget": "arithmetic", "logic": "logic on the model", "reset": "logic simulation", "flow": "OpenROAD flow",
    "pumps": "extracted layout",
}


def load_config(path):
    """The [[spec]] rows of a configuration and its includes, in their order."""
    config = tomllib.loads(path.read_text())
    rows = []
    for include in [config["include"]] if isinstance(config.get("include"), str) else config.get("include", []):
        rows += load_config(ROOT / include)
    return rows + config.get("spec", [])


def read_values(path):
    """Values by row name, then by corner; a row without a number or a corner fails."""
    if not path.is_file():
        raise ValueError(f"datasheet: {path} is missing")
    values = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ValueError(f"datasheet: {path} has no row, where, value and unit columns")
        for line in reader:
            corner = (line["where"] or "").split(" ")[0]
            if corner not in CORNERS:
                raise ValueError(f"datasheet: {path}: corner {line['where']!r} of {line['row']} is unknown")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ValueError(f"datasheet: {path}: value {line['value']!r} of {line['row']} is not a number")
            if not math.isfinite(value):
                raise ValueError(f"datasheet: {path}: value of {line['row']} is not finite")
            values.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    return values


def read_statuses(path):
    """Each spec row's status in the run's report."""
    if not path.is_file():
        raise ValueError(f"datasheet: {path} is missing")
    report = json.loads(path.read_text())
    try:
        spec = report["checks"]["spec"]
        statuses = {item["name"]: item["status"] for item in spec["items"]}
        notes = spec["notes"]
    except (KeyError, TypeError):
        raise ValueError(f"datasheet: {path} has no spec check")

    # stretch rows gate nothing and stand in the notes alone
    for note in notes:
        if note.startswith("stretch row "):
            name, verdict = note[len("stretch row "):].split(",", 1)
            statuses[name] = "pass" if verdict.strip().startswith("met") else "fail"
    return statuses


def read_pending(path):
    keys = set()
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    if not parts:
        raise ValueError(f"datasheet: row {row['name']} has no limit")
    return " and ".join(parts)


def number(value):
    return f"{value:.4g}"


def status_text(row, status, pending, config):
    pend = f"{config}:spec:{row['name']}" in pending
    if status == "pass":
        text = "met"
    elif status in ("fail", "open"):
        text = "missed, pending" if pend else "missed"
    else:
        raise ValueError(f"datasheet: row {row['name']} has status {status!r}")
    return text + (" (stretch)" if row.get("stretch") else "")


def table_rows(config, rows, values, statuses, pending):
    """One line a row: what, min, typ, max, unit, limit, source, status."""
    lines = []
    for row in rows:
        name = row["name"]
        if name not in statuses:
            raise ValueError(f"datasheet: row {name} of {config} is not in the run's report")
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise ValueError(f"datasheet: bench {bench} of row {name} has no source")
        by_corner = values.get(name, {})
        every = [value for corner in CORNERS for value in by_corner.get(corner, [])]
        if every:
            low, high = number(min(every)), number(max(every))
            typical = by_corner.get("tt")
            typ = number(typical[0]) if typical and len(typical) == 1 else (
                f"{number(min(typical))} to {number(max(typical))}" if typical else "")
        else:
            low = typ = high = "not measured"
        lines.append([row.get("about", name), low, typ, high, row.get("unit", ""), limit_text(row),
                      SOURCES[bench], status_text(row, statuses[name], pending, config)])
    return lines


def list_table(title, lines):
    header = ["Row", "Min", "Typ (tt)", "Max", "Unit", "Limit", "Source", "Status"]
    out = [f".. list-table:: {title}", "   :header-rows: 1", "   :widths: 40 8 8 8 6 10 12 10", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return out + [""]


def write(build, run, pending_path):
    pending = read_pending(pending_path)
    text = ["..  Generated by doc/datasheet_table.py from the values and report of a signoff run; do not edit.",
            "", f"The values are from {run}. Min and Max are over the three corners (tt, ss_hot, ff_cold);",
            "a row with several values at a corner (mismatch samples, or schematic and layout) gives",
            "their range.", ""]
    titles = {"pll": "Fabric-clock PLL (ASAP7)", "cp_pair": "Pump pair (SG13G2, drawn)"}
    for config in CONFIGS:
        rows = load_config(ROOT / "signoff" / f"{config}.toml")
        values = read_values(build / config / "spec" / "values.csv")
        statuses = read_statuses(build / config / "report.json")
        text += list_table(titles[config], table_rows(config, rows, values, statuses, pending))
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="the run that made the values, as the table names it")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet_table.rst")
    args = parser.parse_args(argv)
    try:
        text = write(args.build, args.run, args.pending)
    except ValueError as error:
        print(error, file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
