#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Area estimate of the analog blocks on ASAP7 from their netlists, and the routed logic's.

python3 benches/area.py --logic-um2 AREA --logic-run TEXT [--out doc/area_table.rst]
"""
import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
TOP = "pll"

# Pitches (nm): FIN.S.1 and GATE.S.1 of the kit's design rule manual, metal from its technology LEF
FIN_PITCH = 27
GATE_PITCH = 54
GATE_LENGTH = 20
METAL_PITCHES = {"M1": 36, "M2": 36, "M3": 36, "M4": 48, "M5": 48, "M6": 64, "M7": 64}

# Assumptions, each applied once
DEVICE_EDGE_FINS = 2        # fin cut and well spacing around each device
DEVICE_EDGE_GATES = 1       # diffusion break beside each device
WIRING = 2.0                # wells, taps and local wiring over the devices' own area
MOM_PERMITTIVITY = 2.5      # low-k between fingers
MOM_ASPECT = 2.0            # metal thickness over spacing, fingers at half pitch
RESISTOR_SHEET = 600.0      # ohm per square of a high-resistance layer
RESISTOR_WIDTH_UM = 0.1     # on twice its width of pitch
EPSILON0 = 8.854e-12

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}
NUMBER = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg]?)$", re.I)
VALUE = re.compile(r"^\{?([0-9.]+(?:e[-+]?[0-9]+)?(?:meg|[fpnumkg])?)(?:\*[a-z]+)?\}?$", re.I)


class AreaError(Exception):
    pass


def mom_density_ff_um2():
    """Interdigitated fingers at each layer's pitch, M1 to M7: eps AR / pitch a layer."""
    return sum(MOM_PERMITTIVITY * EPSILON0 * MOM_ASPECT / (pitch * 1e-9) for pitch in METAL_PITCHES.values()) * 1e3


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise AreaError(f"area: unreadable number {text!r}")
    return float(match[1]) * UNITS[match[2].lower()]


def element_value(text, line):
    match = VALUE.match(text)
    if not match:
        raise AreaError(f"area: unreadable value in {line!r}")
    return number(match[1])


def read_subcircuits(paths):
    """Subcircuit name to its lines, from every file; a line outside a subcircuit is skipped."""
    subcircuits, current = {}, None
    for path in paths:
        if not path.is_file():
            raise AreaError(f"area: {path} is missing")
        for raw in path.read_text().splitlines():
            line = raw.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None or len(words) < 2:
                    raise AreaError(f"area: {path}: nested or unnamed subcircuit at {raw!r}")
                current = words[1].lower()
                subcircuits[current] = []
            elif keyword == ".ends":
                if current is None:
                    raise AreaError(f"area: {path}: .ends outside a subcircuit")
                current = None
            elif current is not None:
                subcircuits[current].append(line)
        if current is not None:
            raise AreaError(f"area: {path}: subcircuit {current} has no .ends")
    return subcircuits


def device(words, line):
    """Fins and series gates of a transistor line."""
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise AreaError(f"area: unreadable transistor {line!r}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    if "nfin" not in params or "l" not in params:
        raise AreaError(f"area: transistor without nfin or l: {line!r}")
    fins = int(number(params["nfin"]))
    fingers = int(number(params.get("nf", "1"))) * int(number(params.get("m", "1")))
    gates = max(1, round(number(params["l"]) * 1e9 / GATE_LENGTH))
    return fins * fingers, gates


def count(subcircuits, name, totals=None, depth=0):
    """Fins, device areas (um^2), capacitance (F) and resistance (ohm) of one subcircuit, flattened."""
    if depth > 20:
        raise AreaError("area: subcircuits nest too deep")
    if name not in subcircuits:
        raise AreaError(f"area: subcircuit {name} is not defined")
    totals = totals if totals is not None else {"devices": 0, "fins": 0, "device_um2": 0.0,
                                                 "capacitance": 0.0, "resistance": 0.0}
    for line in subcircuits[name]:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "n":
            fins, gates = device(words, line)
            totals["devices"] += 1
            totals["fins"] += fins
            width = (fins + DEVICE_EDGE_FINS) * FIN_PITCH * 1e-3
            length = (gates + DEVICE_EDGE_GATES) * GATE_PITCH * 1e-3
            totals["device_um2"] += width * length * WIRING
        elif kind == "c":
            # estimated wire loads are routing, not capacitors
            if not words[0].lower().startswith("cw_"):
                totals["capacitance"] += element_value(words[3], line)
        elif kind == "r":
            totals["resistance"] += element_value(words[3], line)
        elif kind == "x":
            count(subcircuits, words[-1].lower(), totals, depth + 1)
        else:
            raise AreaError(f"area: element {words[0]} is not counted: {line!r}")
    return totals


def block_areas(subcircuits, top=TOP):
    """Each instance of the top level with its counts and areas (um^2)."""
    density = mom_density_ff_um2()
    blocks = []
    for line in subcircuits[top]:
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        totals = count(subcircuits, words[-1].lower())
        capacitor_um2 = totals["capacitance"] * 1e15 / density
        squares = totals["resistance"] / RESISTOR_SHEET
        resistor_um2 = squares * RESISTOR_WIDTH_UM * (2 * RESISTOR_WIDTH_UM)
        blocks.append({"instance": words[0], "block": words[-1].lower(), **totals,
                       "capacitor_um2": capacitor_um2, "resistor_um2": resistor_um2,
                       "area_um2": totals["device_um2"] + capacitor_um2 + resistor_um2})
    if not blocks:
        raise AreaError(f"area: {top} has no instances")
    return blocks


def filter_comparison(c1, c2, b=30.0):
    """The conventional filter with the same R1, zero and pole: Cz = C1 + B C2, Cp from the pole."""
    zero = c1 + b * c2
    shunt = c1 * zero / (zero - c1)
    return {"zero": zero, "shunt": shunt, "conventional": zero + shunt, "dual": c1 + c2}


def table(blocks, logic_um2, logic_run):
    density = mom_density_ff_um2()
    lines = ["..  Generated by benches/area.py (make area) from the netlists in spice/; do not edit.", "",
             ".. list-table:: Area estimate by block (ASAP7)", "   :header-rows: 1", "",
             "   * - Block", "     - Devices", "     - Fins", "     - Devices (µm²)", "     - Capacitors (pF)",
             "     - Capacitors (µm²)", "     - Resistors (kΩ)", "     - Resistors (µm²)", "     - Total (µm²)"]
    for block in blocks:
        lines += [f"   * - {block['block']}", f"     - {block['devices']}", f"     - {block['fins']}",
                  f"     - {block['device_um2']:.1f}", f"     - {block['capacitance'] * 1e12:.3f}",
                  f"     - {block['capacitor_um2']:.1f}", f"     - {block['resistance'] / 1e3:.1f}",
                  f"     - {block['resistor_um2']:.1f}", f"     - {block['area_um2']:.1f}"]
    analog = sum(block["area_um2"] for block in blocks)
    lines += ["   * - analog total", f"     - {sum(b['devices'] for b in blocks)}",
              f"     - {sum(b['fins'] for b in blocks)}", f"     - {sum(b['device_um2'] for b in blocks):.1f}",
              f"     - {sum(b['capacitance'] for b in blocks) * 1e12:.3f}",
              f"     - {sum(b['capacitor_um2'] for b in blocks):.1f}",
              f"     - {sum(b['resistance'] for b in blocks) / 1e3:.1f}",
              f"     - {sum(b['resistor_um2'] for b in blocks):.1f}", f"     - {analog:.1f}",
              "   * - logic (routed die)", "     -", "     -", "     -", "     -", "     -", "     -", "     -",
              f"     - {logic_um2:.1f}",
              "   * - IP total", "     -", "     -", "     -", "     -", "     -", "     -", "     -",
              f"     - {analog + logic_um2:.1f}", ""]
    lines += [f"Capacitors are MOM stacks on M1 to M7 at {density:.2f} fF/µm². The logic's area is {logic_run}.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--logic-um2", type=float, required=True, help="the routed logic's die area")
    parser.add_argument("--logic-run", required=True, help="the run that gave it, as the table names it")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "area_table.rst")
    args = parser.parse_args(argv)
    if not (math.isfinite(args.logic_um2) and args.logic_um2 > 0):
        print("area: the logic's area must be a positive number", file=sys.stderr)
        return 1
    try:
        subcircuits = read_subcircuits(sorted(path for path in SPICE.glob("*.sp") if path.name != "wires.sp"))
        blocks = block_areas(subcircuits)
    except AreaError as error:
        print(error, file=sys.stderr)
        return 1
    args.out.write_text(table(blocks, args.logic_um2, args.logic_run))
    lpf = next(block for block in blocks if block["block"] == "lpf")
    for block in blocks:
        print(f"{block['block']}_um2 = {block['area_um2']:.4g}")
    print(f"analog_um2 = {sum(block['area_um2'] for block in blocks):.4g}")
    print(f"lpf_pf = {lpf['capacitance'] * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
