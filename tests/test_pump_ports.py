# SPDX-License-Identifier: Apache-2.0
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lock  # noqa: E402
import mismatch  # noqa: E402
import pfdcp  # noqa: E402

PUMPS = ("cp_int", "cp_lp")
SOURCES = ["spice/*.sp", "benches/*.sp", "benches/blocks/*.sp", "benches/dev/*.sp", "benches/*.py", "model/*.py"]


def subckt_ports(text, name):
    """Port names of one .subckt in a netlist."""
    found = re.findall(rf"^\.subckt\s+{name}\s+(.*)$", text, re.I | re.M)
    if len(found) != 1:
        raise ValueError(f"{name}: {len(found)} definitions")
    ports = found[0].split()
    if not ports or any("=" in port for port in ports):
        raise ValueError(f"{name}: unreadable port list")
    return ports


def instances(text, name):
    """(line number, node count) of every instance line of a subcircuit, in a deck or in a Python template.
    Python templates may name the subcircuit through a lookup such as {names['xcplp']}."""
    lookup = name.replace("_", "")
    pattern = re.compile(rf"^\s*\"?[xX]\w*\s+(.*?)\s+({name}|\{{names\['x{lookup}'\]\}})\"?,?\s*$")
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        match = pattern.match(line)
        if match:
            found.append((number, len(match.group(1).split())))
    return found


def solver(text):
    """The linear solver a deck's options ask for: klu, or sparse when none is named."""
    words = re.findall(r"(?mi)^\s*\.options\b([^\n]*)", text)
    named = [word.lower() for line in words for word in line.split() if word.lower() in ("klu", "sparse")]
    return named[-1] if named else "sparse"


def dc_path(text):
    """True when a deck's options give every node a DC path (rshunt)."""
    return re.search(r"(?mi)^\s*\.options\b[^\n]*\brshunt\s*=\s*\S", text) is not None


def reference_ports():
    text = "".join((ROOT / "spice" / f"{name}.sp").read_text() for name in PUMPS)
    return {name: subckt_ports(text, name) for name in PUMPS}


# the checks on small netlists

def test_ports_read():
    text = ".subckt cp_lp up upb dn dnb en out iref vdd vss\n.ends cp_lp\n"
    assert subckt_ports(text, "cp_lp") == ["up", "upb", "dn", "dnb", "en", "out", "iref", "vdd", "vss"]


def test_missing_or_doubled_subckt_fails():
    with pytest.raises(ValueError):
        subckt_ports("* nothing here\n", "cp_int")
    with pytest.raises(ValueError):
        subckt_ports(".subckt cp_int a b\n.subckt cp_int a b c\n", "cp_int")
    with pytest.raises(ValueError):
        subckt_ports(".subckt cp_int\n", "cp_int")


def test_dc_path_read():
    assert dc_path("* deck\n.options method=trap rshunt=1e12\n")
    assert dc_path(".OPTIONS RSHUNT = 1e12\n")
    assert not dc_path("* deck\n.options method=trap\n")
    assert not dc_path("* .options rshunt=1e12\n")
    assert not dc_path(".options method=trap\n* rshunt=1e12\n")


def test_solver_read():
    assert solver(".options method=trap rshunt=1e12 klu\n") == "klu"
    assert solver(".options method=trap\n") == "sparse"
    assert solver("* .options klu\n.options method=trap\n") == "sparse"
    assert solver(".options klu\n.options sparse\n") == "sparse"


def test_instances_counted_in_decks_and_templates():
    deck = "xcplp up upb dn dnb en vg ilp vdd 0 cp_lp\nXold up upb dn dnb vg ilp vdd 0 cp_lp\n* xcplp cp_lp\n"
    assert instances(deck, "cp_lp") == [(1, 9), (2, 8)]
    template = "        \"xcpint up upb dn dnb cp_en vc iint vdd 0 cp_int\",\nxcpint a b c {names['xcpint']}\n"
    assert instances(template, "cp_int") == [(1, 9), (2, 3)]


# the project's files

def test_project_has_pump_instances():
    files = [path for pattern in SOURCES for path in ROOT.glob(pattern)]
    assert sum(len(instances(path.read_text(), name)) for path in files for name in PUMPS) >= 10


@pytest.mark.parametrize("name", PUMPS)
def test_every_pump_instance_has_every_port(name):
    ports = reference_ports()[name]
    stale = []
    for pattern in SOURCES:
        for path in sorted(ROOT.glob(pattern)):
            text = path.read_text()
            for number, count in instances(text, name):
                if count != len(ports):
                    stale.append(f"{path.relative_to(ROOT)}:{number} has {count} nodes")
            if path.parent.name == "dev" and re.search(rf"^\.subckt\s+{name}\b", text, re.I | re.M):
                if subckt_ports(text, name) != ports:
                    stale.append(f"{path.relative_to(ROOT)}: stand-in ports differ")
    assert not stale, f"{name} takes {' '.join(ports)}: " + "; ".join(stale)


# The pumps' charge tanks and dummy switches have drain tied to source. Without a DC path on every
# node such a device left the whole loop's operating point singular, and with Sparse the pfdcp deck
# lost its operating point at ff_cold.

@pytest.mark.parametrize("deck", ["benches/search.sp", "benches/blocks/cp_int_tb.sp", "benches/blocks/cp_lp_tb.sp",
                                  "benches/blocks/pfd_tb.sp"])
def test_pump_decks_have_a_dc_path(deck):
    text = (ROOT / deck).read_text()
    assert any(instances(text, name) for name in PUMPS)
    assert dc_path(text)
    assert solver(text) == "klu"


def test_pfdcp_deck_has_a_dc_path():
    found = mismatch.read_cells("".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in pfdcp.CELLS))
    _, names, _ = mismatch.draw(found, pfdcp.INSTANCES, seed=1)
    text = pfdcp.deck("h.sp", "c.sp", names, 0.7, [0.0] * 4, [3])
    assert dc_path(text)
    assert solver(text) == "klu"


def test_settling_deck_has_a_dc_path():
    run = SimpleNamespace(vdd=0.7, header="h.sp", netlist="c.sp")
    fit = {"levels": [0.231, 0.2905, 0.35, 0.4095, 0.469], "frequency": [3.6e9, 3.8e9, 4.0e9, 4.2e9, 4.4e9],
           "delay": 150e-12, "tail": 0.29, "vref": 0.35}
    text = lock.settling_deck(run, fit)
    assert "xcpint " in text and "xcplp " in text
    assert dc_path(text)
