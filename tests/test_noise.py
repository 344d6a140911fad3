# SPDX-License-Identifier: Apache-2.0
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import loop, noise  # noqa: E402

CASES = ROOT / "tests" / "cases"


def near(expected, rel=1e-6):
    return pytest.approx(expected, rel=rel, abs=0)


def plain_params():
    return json.loads((CASES / "noise_params.json").read_text())["tt"]


# integration

def test_pure_inverse_square_known_answer():
    a, f1, f2, f0 = 3.158, 1e4, 1e8, 4e9
    f = np.logspace(4, 8, 9)
    exact = a * (1 / f1 - 1 / f2)
    assert noise.integrate(f, a / f ** 2) == near(exact, 1e-9)
    jitter = math.sqrt(2 * exact) / (2 * math.pi * f0)
    assert noise.rms_jitter(f, a / f ** 2, f0) == near(jitter, 1e-9)
    assert jitter == near(1.0e-12, 0.01)


def test_inverse_f_and_flat_known_answer():
    f = np.logspace(4, 8, 5)
    assert noise.integrate(f, 3.0 / f) == near(3.0 * math.log(1e4), 1e-9)
    assert noise.integrate(f, np.full(5, 2.0)) == near(2.0 * (1e8 - 1e4), 1e-9)


def test_integration_rejects_bad_spectra():
    f = np.logspace(4, 8, 5)
    with pytest.raises(ValueError):
        noise.integrate(f, np.array([1.0, 1.0, math.nan, 1.0, 1.0]))
    with pytest.raises(ValueError):
        noise.integrate(f[::-1], np.ones(5))
    with pytest.raises(ValueError):
        noise.integrate(f, -np.ones(5))


# loop shaping

def test_highpass_limits():
    model = loop.Loop()
    low = noise.highpass(model, np.array([1e3]))[0]
    assert low < 1e-6
    assert low == near(1 / abs(loop.open_loop(model, 1e3)) ** 2, 0.01)
    assert noise.highpass(model, np.array([1e10]))[0] == near(1.0, 0.01)


def test_lowpass_limits():
    model = loop.Loop(n=16.0)
    assert noise.lowpass(model, np.array([1e3]))[0] == near(16.0 ** 2, 0.01)
    high = noise.lowpass(model, np.array([1e10]))[0]
    assert high == near(16.0 ** 2 * abs(loop.open_loop(model, 1e10)) ** 2, 0.01)
    assert high < 1e-4 * 16.0 ** 2


def test_pump_paths_add_to_the_filter():
    # the integration pump into vc and B times the lowpass pump into vg make Z
    model = loop.Loop()
    f = np.logspace(4, 9, 11)
    total = noise.integration_impedance(model, f) + model.b * noise.lowpass_impedance(model, f)
    assert np.allclose(total, loop.filter_impedance(model, f), rtol=1e-12)


def test_pump_current_input_referred_at_low_frequency():
    # well inside the loop a pump current i looks like a phase error of 2 pi i / I
    model = loop.Loop()
    f = np.array([1e3])
    density = 1e-24
    densities = {name: np.zeros(1) for name in ("ring tail", "bias into ring", "cp_lp", "bias into cp_int",
                                                "bias into cp_lp", "op-amp", "R1", "bias into op-amp")}
    densities["cp_int"] = np.array([density])
    phase = noise.output_phase(f, model, densities, np.zeros(1))
    expected = density * (2 * math.pi / model.i_cp) ** 2 * model.n ** 2
    assert phase["cp_int"][0] == near(expected, 0.01)
    assert phase["ring tail"][0] == 0


# impulse sensitivity

def synthetic_kicks(charge=2e-15, sign=1.0):
    period, g0, g1 = 250e-12, -1.0e12, 2.0e12
    reference = 0.1e-9 + period * np.arange(170)
    kicks = 5e-9 + (4 + 1 / 30) * period * np.arange(30) + 0.3e-12
    kicked = reference.copy()
    phases = 2 * math.pi * ((kicks - 0.1e-9) / period % 1.0)
    steps = -(g0 + g1 * np.sin(phases)) * period * charge / (2 * math.pi)
    for kick, step in zip(kicks, steps):
        kicked[reference > kick] += sign * step
        # the edge just after a kick is still disturbed and must be left out
        first = np.argmax(reference > kick)
        kicked[first] += 3e-12
    return kicked, reference, kicks, charge, g0, g1


def test_isf_from_synthetic_kicks():
    kicked, reference, kicks, charge, g0, g1 = synthetic_kicks()
    phases, sensitivity, period, residual = noise.isf_from_kicks(kicked, reference, kicks, charge)
    assert period == near(250e-12, 1e-9)
    assert residual < 1e-17
    assert np.allclose(sensitivity, g0 + g1 * np.sin(phases), rtol=1e-6, atol=0)
    assert noise.cycle_mean(phases, sensitivity) == near(g0, 1e-3)
    rms = math.sqrt(noise.cycle_mean(phases, sensitivity ** 2))
    assert rms == near(math.sqrt(g0 ** 2 + g1 ** 2 / 2), 0.01)


def test_isf_sign():
    # edges that move later after a kick mean a delay, so a negative sensitivity
    kicked, reference, kicks, charge, g0, g1 = synthetic_kicks(sign=-1.0)
    phases, sensitivity, _, _ = noise.isf_from_kicks(kicked, reference, kicks, charge)
    assert np.allclose(sensitivity, -(g0 + g1 * np.sin(phases)), rtol=1e-6, atol=0)
    assert noise.cycle_mean(phases, sensitivity) == near(-g0, 1e-3)
    # the reference run passed as the kicked one flips every sign (its phases are read off the
    # shifted train, hence the looser tolerance)
    phases, swapped, _, _ = noise.isf_from_kicks(reference, kicked, kicks, charge)
    assert noise.cycle_mean(phases, swapped) == near(g0, 0.03)


def test_isf_fails_without_clean_edges():
    kicked, reference, kicks, charge, _, _ = synthetic_kicks()
    crowded = kicks[0] + 0.5 * 250e-12 * np.arange(30)
    with pytest.raises(ValueError):
        noise.isf_from_kicks(kicked, reference, crowded, charge)
    with pytest.raises(ValueError):
        noise.isf_from_kicks(kicked[:40], reference[:40], kicks, charge)
    with pytest.raises(ValueError):
        noise.isf_from_kicks(kicked, reference, kicks, 0.0)


def test_ring_phase_noise_known_answer():
    phases = 2 * math.pi * np.arange(40) / 40
    g0, g1, white, flicker = 2e12, 3e12, 1e-21, 1e-16
    sensitivity = g0 + g1 * np.sin(phases)
    points = 2 * math.pi * np.arange(8) / 8
    f = np.array([1e5, 1e7])
    result = noise.ring_phase_noise(f, phases, sensitivity, points, np.full(8, white), np.full(8, flicker), nodes=8)
    expected = 8 * ((g0 ** 2 + g1 ** 2 / 2) * white + g0 ** 2 * flicker / f) / (2 * math.pi * f) ** 2
    assert np.allclose(result, expected, rtol=1e-6)


def test_rising_edges_interpolate():
    t = np.linspace(0, 1e-9, 1001)
    v = np.sin(2 * math.pi * 4e9 * t - 0.3)
    edges = noise.rising_edges(t, v)
    assert np.allclose(edges, (0.3 / (2 * math.pi) + np.arange(len(edges))) / 4e9, rtol=0, atol=1e-15)


# worst channel

def test_worst_channel_both_orders():
    assert noise.worst_channel({12: 2.0, 18: 3.0}) == 18
    assert noise.worst_channel({12: 3.0, 18: 2.0}) == 12
    with pytest.raises(ValueError):
        noise.worst_channel({12: math.nan, 18: 2.0})
    with pytest.raises(ValueError):
        noise.worst_channel({})


# inputs

def test_parameters_checked():
    params = plain_params()
    assert noise.check(params) == {12: 73, 14: 54, 16: 39, 18: 27}
    for key in ("vref", "channels", "r1_ohm", "pfd_reset_ps"):
        broken = dict(params)
        del broken[key]
        with pytest.raises(ValueError):
            noise.check(broken)
    for key, value in (("c2_f", math.nan), ("vdd", -0.7), ("icp_int_ua", [4.0, math.nan]), ("r1_ohm", "3.3k")):
        with pytest.raises(ValueError):
            noise.check(dict(params, **{key: value}))
    with pytest.raises(ValueError):
        noise.check(dict(params, channels={"12": {"kvco_hz_per_v": 1e9}}))
    with pytest.raises(ValueError):
        noise.check(dict(params, channels={"13": {"code": 40}}))


def test_temperature_interpolation():
    assert noise.at_temp([4.0, 7.3], -40.0, "x") == near(4.0)
    assert noise.at_temp([4.0, 7.3], 125.0, "x") == near(7.3)
    assert noise.at_temp([4.0, 7.3], 42.5, "x") == near(5.65)
    with pytest.raises(ValueError):
        noise.at_temp([4.0], 25.0, "x")


def test_noise_table_groups_devices():
    table = noise.noise_table(CASES / "noise_table_good.txt")
    assert sorted(table["devices"]) == ["n.xbias_a.nunit", "n.xcpint_a.nup"]
    bias = noise.group_power(table, lambda device: ".xbias_" in device, "bias")
    assert np.allclose(bias, 9e-24, rtol=1e-9)
    assert np.allclose(table["gain"], 2.0, rtol=1e-9)


def test_summed_copies_split_by_name():
    table = noise.noise_table(CASES / "noise_table_copies.txt")
    first, first_flicker = noise.group_parts(table, lambda device: device.endswith("_e1"), "edge 1")
    second, second_flicker = noise.group_parts(table, lambda device: device.endswith("_e11"), "edge 11")
    assert np.allclose(first, 10e-24, rtol=1e-9) and np.allclose(first_flicker, 4e-24, rtol=1e-9)
    assert np.allclose(second, 16e-24, rtol=1e-9) and np.all(second_flicker == 0)
    with pytest.raises(ValueError):
        noise.group_parts(table, lambda device: device.endswith("_e2"), "edge 2")


@pytest.mark.parametrize("name", ["noise_table_garbled.txt", "noise_table_nan.txt", "noise_table_no_total.txt",
                                  "noise_table_short_row.txt", "noise_table_unbalanced.txt", "noise_absent.txt"])
def test_bad_noise_tables_fail(name):
    with pytest.raises(ValueError):
        noise.noise_table(CASES / name)


def test_grid_outside_the_sweep_fails():
    with pytest.raises(ValueError):
        noise.on_grid(np.array([1e4, 1e9]), np.array([1e3, 1e8]), np.ones(2))


def test_estimate_needs_the_environment(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ValueError):
        noise.estimate(plain_params(), tmp_path)
    broken = plain_params()
    del broken["vdd"]
    with pytest.raises(ValueError):
        noise.estimate(broken, tmp_path)


def test_fitted_parameters_give_both_edges():
    params = json.loads((CASES / "noise_fit.json").read_text())
    assert noise.check(params) == {12: 73, 14: 54, 16: 39, 18: 27}
    loops = noise.channel_loops(params, 25.0)
    assert sorted(loops) == [12, 14, 16, 18]
    lower, upper = loops[16]
    assert lower.kvco == near(0.8e9)
    assert upper.kvco == near(1.2e9)
    assert lower.i_cp == near(5.05e-6)
    assert lower.b == near(30.0)
    with pytest.raises(ValueError):
        noise.channel_loops(params, 85.0)


def test_empty_group_fails():
    table = noise.noise_table(CASES / "noise_table_good.txt")
    with pytest.raises(ValueError):
        noise.group_power(table, lambda device: device.endswith("xvco.nmir"), "the ring's tail")


def test_ring_tail_takes_the_vco_level_alone():
    assert noise.in_ring_tail("n.xvco.npvc") and noise.in_ring_tail("r.xvco.rpdeg")
    assert noise.in_ring_tail("n.xvco.nmir")
    assert not noise.in_ring_tail("n.xvco.xs1.nnp")
    assert not noise.in_ring_tail("n.xstage0.nnp")
    assert not noise.in_ring_tail("n.xbias.nunit")
    assert not noise.in_ring_tail("nint")


# decks

def held_points():
    point = {name: 0.35 for name in noise.WAVES}
    return [point, dict(point)], point


def test_ring_noise_deck_starts_like_every_ring_deck_but_div2():
    points, hold = held_points()
    deck = noise.ring_noise_deck(0.7, 0.35, 39, points, hold, "h.sp", "n.sp", 1e10)
    assert "Ikick outb out pwl(" in deck
    assert "Xvco vc ibias" in deck and "Xbuf outq en clk" in deck
    assert "Xdiv2" not in deck and "xdiv2" not in deck
    assert "* .ic" not in deck and ".nodeset" not in deck
    assert deck.count(".options rshunt=") == 1


def test_divider_is_taken_out_once():
    with pytest.raises(ValueError):
        noise.without_divider("Xvco vc ibias\n.ic v(xdiv2.state)=0.014\n")
    assert noise.without_divider("a\nXdiv2 out ck2 ck2b vdd 0 div2\n.ic v(xdiv2.a)=0.6\nb\n") == "a\nb\n"


def test_ring_noise_deck_reads_every_stage_in_one_run():
    points, hold = held_points()
    deck = noise.ring_noise_deck(0.7, 0.35, 39, points, hold, "h.sp", "n.sp", 1e10)
    assert "Hstage0 mstage0 0 Vop0 1" in deck and "Hstage1 mstage1 mstage0 Vop1 1" in deck
    assert [line for line in deck.splitlines() if line.startswith("noise ")] == [
        "noise v(mtail) Vvc dec 10 1k 1g 1", "noise v(mstage1) Vip0 dec 10 1k 1e+10 1"]


def test_isf_deck_starts_like_every_ring_deck():
    import ring
    deck, times = noise.isf_deck(0.7, 0.35, 39, 250e-12, "h.sp", "n.sp", 2e-15)
    assert ring.start(0.7) in deck and "Iisf 0 out pwl(" in deck
    assert deck.count("rshunt") == 1 and len(times) == noise.KICKS


def test_timing_deck_takes_the_shared_divider_states():
    import ring
    deck = noise.timing_deck(0.665, 0.3325, 39, "h.sp", "n.sp")
    assert ring.states(0.665, blocks=("xdiv69",)) in deck
    assert ".ic v(xdiv69.a)=0.0133 v(xdiv69.bb)=0.6517" in deck
    assert sum(line.startswith(".ic ") for line in deck.splitlines()) == 2
    assert deck.count(".options rshunt=") == 1


def test_block_and_hold_decks_have_a_dc_path():
    import ring
    assert f".options rshunt={ring.RSHUNT:g}" in noise.block_noise_deck(0.7, 0.35, "h.sp", "n.sp")
    netlist = (ROOT / "spice" / "div2.sp").read_text()
    held = {node: 0.35 for node in ("ck", "q", "qb", "cin", "ckn", "ckr", "a", "b", "state", "x1", "x2", "x3")}
    assert f".options rshunt={ring.RSHUNT:g}" in noise.timing_hold_deck(0.7, "h.sp", netlist, [("xdiv2", "ckn", held)])
