# SPDX-License-Identifier: Apache-2.0
import math
import statistics
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import mismatch  # noqa: E402
import refchain  # noqa: E402

VCO = (CASES / "refchain_vco.sp").read_text()


def cells(text=VCO):
    return mismatch.read_cells(text)


def with_reference(text=VCO):
    found = cells(text)
    found[refchain.REFERENCE] = refchain.reference_cell(found)
    return found


# the vco's reference part

def test_stages_and_switch_are_stripped_and_tail_is_a_port():
    ports, body = refchain.reference_cell(cells())
    assert ports.split() == [".subckt", "vco_ref", "vc", "ibias", "b0", "en", "out", "outb", "vdd", "vss", "tail"]
    assert [refchain.device_name(line) for line in body] == ["Ndio", "Rflt", "Cflt", "Nmir", "Nvc", "Rdeg", "Cw_tail"]
    assert body[3] == "Nmir tail nbias vss vss nmos_lvt l=40n nfin=2700"


def test_committed_design_parses():
    found = mismatch.read_cells((ROOT / "spice" / "vco.sp").read_text() + (ROOT / "spice" / "bias.sp").read_text())
    ports, body = refchain.reference_cell(found)
    names = [refchain.device_name(line).lower() for line in body]
    assert "nmir" in names and "nen" not in names
    assert not any(name.startswith("x") for name in names)
    assert ports.split()[-1] == "tail"


SWITCH = "Nen vsr en tail vss nmos_lvt l=20n nfin=3000"


@pytest.mark.parametrize("text", [VCO.replace("Nmir tail", "Nmirror tail"),
                                  VCO.replace(SWITCH, SWITCH.replace("Nen", "Nsw")),
                                  VCO.replace(SWITCH, SWITCH + "\n" + SWITCH.replace("nfin=3000", "nfin=1"))])
def test_missing_or_doubled_names_fail(text):
    with pytest.raises(ValueError):
        refchain.reference_cell(cells(text))


def test_a_vco_without_a_tail_fails():
    with pytest.raises(ValueError, match="tail"):
        refchain.reference_cell(cells(VCO.replace("tail", "foot")))


def test_a_tail_only_inside_the_stripped_devices_fails():
    # tail is then reached only through Nen
    text = VCO.replace("Nmir tail", "Nmir foot").replace("Nvc tail", "Nvc foot").replace("Cw_tail tail", "Cw_tail foot")
    with pytest.raises(ValueError, match="tail"):
        refchain.reference_cell(cells(text))


def test_a_vco_without_stages_fails():
    text = "\n".join(line for line in VCO.splitlines() if not line.startswith("Xs"))
    with pytest.raises(ValueError, match="stage"):
        refchain.reference_cell(cells(text))


def test_no_vco_fails():
    with pytest.raises(ValueError):
        refchain.reference_cell(cells(VCO.replace("subckt vco ", "subckt osc ").replace(".ends vco", ".ends osc")))


def test_find_device_and_its_path():
    body = cells()["vco"][1]
    assert refchain.device_name(body[refchain.find_device(body, "nmir")]) == "Nmir"
    assert refchain.shift_path("xvco", "Nmir") == "@n.xvco.nmir[delvtrand]"
    with pytest.raises(ValueError):
        refchain.find_device(body + ["Nmir a b c c nmos_lvt nfin=1"], "Nmir")


# DC deck

def test_pair_connects_ports_by_name():
    lines = refchain.pair("fmax", with_reference())
    assert lines[0] == "Xbias_fmax vdd iint_fmax ilp_fmax iamp_fmax ibias_fmax vref_xbias_fmax vdd 0 bias_plain"
    assert lines[1] == "Xref_fmax vc_fmax ibias_fmax b0_xref_fmax vdd out_xref_fmax outb_xref_fmax vdd 0 tail_fmax vco_ref_plain"
    assert "Vtail_fmax tail_fmax 0 {tail_fmax}" in lines


def test_pair_without_a_bias_port_fails():
    found = with_reference(VCO.replace("ivco vref", "iosc vref"))
    with pytest.raises(ValueError, match="ivco"):
        refchain.pair("fmax", found)


def test_deck_alters_then_solves_each_step():
    holds = {"fmax": (0.469, 0.22), "fmin": (0.231, 0.237)}
    steps = [("nom", []), ("s1", [("@n.xref_fmax.nmir[delvtrand]", 0.01), ("@n.xref_fmin.nmir[delvtrand]", 0.01)])]
    deck = refchain.dc_deck("header.sp", with_reference(), 0.7, holds, steps).splitlines()
    control = deck[deck.index(".control"):]
    assert control.count("op") == 2
    assert control.index("alter @n.xref_fmax.nmir[delvtrand] = 1.000000e-02") > control.index("print i_nom_fmax i_nom_fmin")
    assert "let i_s1_fmin = -i(vtail_fmin)" in control
    assert ".param vc_fmax=0.469 tail_fmax=0.22" in deck


LOG = """No. of Data Rows : 1
i_nom_fmax = 6.0e-03
i_nom_fmin = 5.0e-03
No. of Data Rows : 1
i_s1_fmax = 7.5e-03
i_s1_fmin = 4.0e-03
"""


def test_currents_known_answer():
    found = refchain.currents(LOG, ["nom", "s1"], ["fmax", "fmin"])
    assert found == {"nom": {"fmax": 6.0e-3, "fmin": 5.0e-3}, "s1": {"fmax": 7.5e-3, "fmin": 4.0e-3}}


@pytest.mark.parametrize("log", [LOG.replace("7.5e-03", "7.5e-0x"), LOG.replace("i_s1_fmin = 4.0e-03\n", ""),
                                 LOG.replace("4.0e-03", "nan"), LOG.replace("No. of Data Rows : 1\ni_s1", "i_s1"),
                                 LOG.replace("4.0e-03", "-4.0e-03")])
def test_garbled_missing_or_wrong_currents_fail(log):
    with pytest.raises(ValueError):
        refchain.currents(log, ["nom", "s1"], ["fmax", "fmin"])


def test_grid_currents_may_be_negative():
    found = refchain.currents(LOG.replace("4.0e-03", "-4.0e-03"), ["nom", "s1"], ["fmax", "fmin"], positive=False)
    assert found["s1"]["fmin"] == -4.0e-3


def test_every_seed_alters_every_device_alike_at_both_ends():
    found = with_reference()
    steps = refchain.seed_steps(found, (1, 2))
    assert [label for label, _ in steps] == ["nom", "s1", "s2"]
    assert steps[0][1] == []
    _, _, drawn = mismatch.draw(found, [("bias", "bias"), ("ref", refchain.REFERENCE)], 2)
    alters = dict(steps[2][1])
    assert len(alters) == 2 * len(drawn) == 2 * 5
    for block, device, _, volts in drawn:
        assert alters[f"@n.x{block}_fmax.{device.lower()}[delvtrand]"] == volts
        assert alters[f"@n.x{block}_fmin.{device.lower()}[delvtrand]"] == volts
    assert dict(steps[1][1]) != alters


# statistics

def test_spread_known_answer():
    # -10, +10, +25 and -15 % of 10 mA
    figures, index = refchain.spread(10.0, [9.0, 11.0, 12.5, 8.5])
    assert figures["mean_pct"] == pytest.approx(2.5)
    assert figures["sigma_pct"] == pytest.approx(math.sqrt((12.5 ** 2 + 7.5 ** 2 + 22.5 ** 2 + 17.5 ** 2) / 3))
    assert figures["worst_pct"] == pytest.approx(25.0)
    assert index == 2


def test_worst_is_picked_by_size_in_both_orders():
    figures, index = refchain.spread(10.0, [9.0, 11.5, 7.0])
    assert (figures["worst_pct"], index) == (pytest.approx(-30.0), 2)
    figures, index = refchain.spread(10.0, [7.0, 11.5, 9.0])
    assert (figures["worst_pct"], index) == (pytest.approx(-30.0), 0)
    figures, index = refchain.spread(10.0, [13.5, 7.0, 9.0])
    assert (figures["worst_pct"], index) == (pytest.approx(35.0), 0)


def test_sigma_is_the_sample_sigma():
    samples = [1.0, 2.0, 3.0, 4.0]
    figures, _ = refchain.spread(2.0, samples)
    assert figures["sigma_pct"] == pytest.approx(100 * statistics.stdev(samples) / 2.0)
    assert figures["sigma_pct"] != pytest.approx(100 * statistics.pstdev(samples) / 2.0)


@pytest.mark.parametrize("nominal, samples", [(0.0, [1.0, 2.0]), (1.0, [1.0]), (1.0, [1.0, float("nan")]),
                                              (1.0, [1.0, -0.5])])
def test_bad_spread_inputs_fail(nominal, samples):
    with pytest.raises(ValueError):
        refchain.spread(nominal, samples)


def test_fast_end_takes_the_low_current_and_slow_end_the_high():
    assert refchain.target("fmax", 100.0, -2.0, 10.0) == pytest.approx(68.0)
    assert refchain.target("fmin", 100.0, -2.0, 10.0) == pytest.approx(132.0)
    assert refchain.target("fmax", 100.0, 2.0, 10.0) == pytest.approx(68.0)
    assert refchain.ENDS["fmax"][:2] == (0, 0.67)
    assert refchain.ENDS["fmin"][:2] == (127, 0.33)


def test_a_spread_that_leaves_no_current_fails():
    with pytest.raises(ValueError):
        refchain.target("fmax", 100.0, 10.0, 31.0)


# the solve

def exponential(scale):
    """A mirror's current against its shift, with a constant current from the vc path beside it."""
    return lambda shift: 1e-3 * math.exp(shift / scale) + 2e-4


@pytest.mark.parametrize("scale", [0.033, -0.033])
def test_solve_finds_both_directions(scale):
    current = exponential(scale)
    goals = {"fmax": 0.35 * current(0.0), "fmin": 1.75 * current(0.0)}
    calls = []

    def evaluate(shifts):
        calls.append(shifts)
        return {end: [current(shift) for shift in grid] for end, grid in shifts.items()}

    shifts = refchain.solve(evaluate, goals)
    for end, goal in goals.items():
        exact = scale * math.log((goal - 2e-4) / 1e-3)
        assert shifts[end] == pytest.approx(exact, abs=1e-5)
    assert (shifts["fmax"] < 0) == (scale > 0)
    assert len(calls) == len(refchain.GRIDS)


def test_solve_out_of_range_fails():
    current = exponential(0.033)
    with pytest.raises(ValueError, match="outside"):
        refchain.solve(lambda shifts: {end: [current(s) for s in grid] for end, grid in shifts.items()},
                       {"fmax": 1e-4})


def test_bracket_needs_a_monotonic_current():
    with pytest.raises(ValueError, match="monotonic"):
        refchain.bracket([0.0, 0.1, 0.2], [1.0, 2.0, 1.5], 1.2)
    assert refchain.bracket([0.0, 0.1, 0.2], [3.0, 2.0, 1.0], 1.5) == 1
    assert refchain.bracket([0.0, 0.1, 0.2], [1.0, 2.0, 3.0], 1.5) == 0


# ring runs

def wave(ghz=5.0, tail=0.25, ripple=0.02, stop=2e-9, points=4001):
    omega = 2 * math.pi * ghz * 1e9
    times = [stop * k / (points - 1) for k in range(points)]
    return {"time": times,
            "vd": [math.sin(omega * t) for t in times],
            "vq": [math.sin(omega * t - 1.5 * math.pi) for t in times],
            "i(vdd)": [-1e-3] * points,
            "tail": [tail + ripple * math.sin(2 * omega * t + 0.3) for t in times]}


def test_ring_figures_known_answer():
    ghz, tail = refchain.ring_figures(wave(), 0.1e-9, 1.9e-9, 4, 0.7)
    assert ghz == pytest.approx(5.0, rel=1e-4)
    assert tail == pytest.approx(0.25, abs=1e-5)


def test_ring_figures_reject_a_tail_outside_the_supply():
    with pytest.raises(ValueError, match="tail"):
        refchain.ring_figures(wave(tail=0.8), 0.1e-9, 1.9e-9, 4, 0.7)


def test_ring_deck_alters_nmir_only_when_shifted():
    plain = refchain.ring_deck(0.7, "fmax_nominal", 0, 0.469, 10e-9, "header.sp", "netlist.sp")
    shifted = refchain.ring_deck(0.7, "fmax_3sigma", 0, 0.469, 10e-9, "header.sp", "netlist.sp", -0.05)
    assert "alter" not in plain
    assert "alter @n.xvco.nmir[delvtrand] = -5.000000e-02" in shifted
    assert shifted.index("alter") < shifted.index("tran ")
    assert "wrdata fmax_3sigma.txt vd vq i(vdd) tail" in shifted


def test_period_guess():
    assert refchain.period_guess(200e-12, 0.5) == pytest.approx(400e-12)
    assert refchain.period_guess(200e-12, 1.8) == pytest.approx(200e-12)
