# SPDX-License-Identifier: Apache-2.0
"""Threshold mismatch for ASAP7 decks: every device of every instance gets its own BSIM-CMG delvtrand."""
import math
import re
from pathlib import Path

import numpy as np

SIGMA_V = 0.015  # one fin; sigma/sqrt(nfin) for wider devices
SEEDS = tuple(range(1, 21))
NFIN = re.compile(r"(?i)\bnfin\s*=\s*([0-9.]+)")


def joined(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing before it")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_cells(text):
    """Subcircuits of a netlist by name: (port line, body lines)."""
    cells, name = {}, None
    for line in joined(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if name is not None:
                raise ValueError(f"subcircuit {line.split()[1]} opens inside {name}")
            name = line.split()[1]
            cells[name] = (line, [])
        elif word == ".ends":
            if name is None:
                raise ValueError(".ends outside a subcircuit")
            name = None
        elif name is not None:
            cells[name][1].append(line)
    if name is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    return cells


def fins(line):
    match = NFIN.search(line)
    if not match:
        raise ValueError(f"device without nfin: {line}")
    count = float(match[1])
    if count <= 0 or count != int(count):
        raise ValueError(f"bad nfin in: {line}")
    return int(count)


def draw(cells, instances, seed, sigma=SIGMA_V):
    """Own copies of the cells, one for each (instance, cell), with a delvtrand on every device.

    Returns the netlist text, the copy's name for each instance, and the values drawn as
    (instance, device, nfin, volts), in the order drawn."""
    rng = np.random.default_rng(seed)
    text, names, drawn = [], {}, []
    for instance, cell in instances:
        if cell not in cells:
            raise ValueError(f"cell {cell} is not in the netlist")
        ports, body = cells[cell]
        copy = f"{cell}__{instance}"
        names[instance] = copy
        text.append(" ".join([".subckt", copy] + ports.split()[2:]))
        for line in body:
            first = line.split()[0]
            if first[0] in "Xx":
                raise ValueError(f"{cell} holds an instance ({first}); flatten it first")
            if first[0] in "Nn":
                if "delvtrand" in line.lower():
                    raise ValueError(f"{cell}.{first} already has a delvtrand")
                nfin = fins(line)
                value = float(rng.normal(0.0, sigma / math.sqrt(nfin)))
                drawn.append((instance, first, nfin, value))
                line = f"{line} delvtrand={value:.6e}"
            text.append(line)
        text.append(f".ends {copy}")
    return "\n".join(text) + "\n", names, drawn


def check_deck(header):
    """A deck in which one fin with delvtrand = 30 mV must carry what a 30 mV higher gate gives."""
    return "\n".join([
        "* delvtrand check", f".include {header}",
        "Vd d 0 0.35", "Vg g 0 0.25", "Vstep g2 g 0.03",
        "Nplain d g 0 0 nmos_lvt l=20n nfin=1",
        "Nshift d g 0 0 nmos_lvt l=20n nfin=1 delvtrand=0.03",
        "Nstep d g2 0 0 nmos_lvt l=20n nfin=1",
        ".control", "set num_threads=1", "op",
        "let plain = @nplain[ids]", "let shift = @nshift[ids]", "let step = @nstep[ids]",
        "print plain shift step", ".endc", ".end", ""])


def check_result(log):
    """Ratio of the shifted device's current to the plain one; fails unless delvtrand acts as a gate step."""
    values = {}
    for name in ("plain", "shift", "step"):
        match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if not match:
            raise ValueError(f"delvtrand check: no value of {name}")
        values[name] = float(match[1])
    if not all(math.isfinite(value) and value > 0 for value in values.values()):
        raise ValueError(f"delvtrand check: bad currents {values}")
    if abs(values["shift"] / values["step"] - 1) > 0.01 or abs(values["shift"] / values["plain"] - 1) < 0.1:
        raise ValueError(f"delvtrand does not act as a 30 mV gate step: {values}")
    return values["shift"] / values["plain"]


def check(folder, header, ngspice):
    """Run the delvtrand check in folder with the given runner (blockrun.ngspice)."""
    return check_result(ngspice(Path(folder), check_deck(header), "delvtrand"))
