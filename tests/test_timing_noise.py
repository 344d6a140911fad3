# SPDX-License-Identifier: Apache-2.0
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import loop, noise  # noqa: E402


def near(expected, rel=1e-6):
    return pytest.approx(expected, rel=rel, abs=0)


# one edge

def test_edge_jitter_known_answer():
    # 2e-24 A^2/Hz on a node charged at 20 uA with 20 V/ns: C = 1 fF, window 0.35 V / slope = 17.5 ps,
    # sigma_v = sqrt(2e-24 * 17.5e-12 / 2) / 1 fF = 4.183 mV, sigma_t = 4.183 mV / 20 V/ns = 0.2092 ps
    sigma_t, sigma_v = noise.edge_jitter(2e-24, 20e-6, 2e10, 0.7)
    assert sigma_v == near(4.1833e-3, 1e-4)
    assert sigma_t == near(2.0917e-13, 1e-4)


def test_edge_jitter_scales_as_expected():
    base, _ = noise.edge_jitter(2e-24, 20e-6, 2e10, 0.7)
    assert noise.edge_jitter(8e-24, 20e-6, 2e10, 0.7)[0] == near(2 * base)
    assert noise.edge_jitter(2e-24, 40e-6, 2e10, 0.7)[0] == near(base / 2)
    # the same node (C = 1 fF) driven twice as hard: the window halves and the current doubles
    assert noise.edge_jitter(2e-24, 40e-6, 4e10, 0.7)[0] == near(base / 2 ** 1.5)


@pytest.mark.parametrize("args", [(0, 20e-6, 2e10, 0.7), (2e-24, -20e-6, 2e10, 0.7), (2e-24, 20e-6, math.nan, 0.7),
                                  (2e-24, 20e-6, 2e10, 0), (math.inf, 20e-6, 2e10, 0.7)])
def test_edge_jitter_rejects_unusable_figures(args):
    with pytest.raises(ValueError):
        noise.edge_jitter(*args)


def test_edge_timing_density_known_answer():
    sigma_t, _ = noise.edge_jitter(2e-24, 20e-6, 2e10, 0.7)
    f = np.array([1e4, 1e6])
    white = noise.edge_timing_density(f, 2e-24, 0.0, 20e-6, 2e10, 0.7)
    assert white == pytest.approx(np.full(2, 2 * sigma_t ** 2 / 250e6), rel=1e-9)
    # flicker of 1e-17 A^2: at 10 kHz 1e-21 A^2/Hz times (17.5 ps / 20 uA)^2
    both = noise.edge_timing_density(f, 2e-24, 1e-17, 20e-6, 2e10, 0.7)
    assert both[0] - white[0] == near(1e-21 * (17.5e-12 / 20e-6) ** 2, 1e-9)
    with pytest.raises(ValueError):
        noise.edge_timing_density(f, 2e-24, -1e-17, 20e-6, 2e10, 0.7)


def test_timing_phase_inside_the_loop():
    # well inside the loop the output phase is N times the input phase, and 1 ps is 2 pi 250 MHz 1 ps rad
    model = loop.Loop(n=16.0)
    f = np.array([1e3])
    phase = noise.timing_phase(f, model, np.array([1e-30]))
    assert phase[0] == near((2 * math.pi * 250e6) ** 2 * 1e-30 * 16.0 ** 2, 0.01)


# crossings

def _ramp(start, slope, low=0.0, high=0.7, stop=200e-12, points=2001):
    t = np.linspace(0, stop, points)
    v = np.clip(low + (t - start) * slope, min(low, high), max(low, high))
    return t, v


def test_crossing_known_time_and_slope():
    t, v = _ramp(50e-12, 2e10)
    moment, slope = noise.crossing(t, v, 0.35, 1)
    assert moment == near(50e-12 + 0.35 / 2e10, 1e-6)
    assert slope == near(2e10, 1e-6)
    falling = 0.7 - v
    moment, slope = noise.crossing(t, falling, 0.35, -1)
    assert moment == near(50e-12 + 0.35 / 2e10, 1e-6)
    assert slope == near(-2e10, 1e-6)


def test_crossing_ignores_the_wrong_direction():
    t, v = _ramp(50e-12, 2e10)
    with pytest.raises(ValueError):
        noise.crossing(t, v, 0.35, -1)
    with pytest.raises(ValueError):
        noise.crossing(t, v, 0.35, 1, after=100e-12)


@pytest.mark.parametrize("v", [np.array([0.0, np.nan, 0.7]), np.array([0.0, 0.7])])
def test_crossing_rejects_garbled_waves(v):
    with pytest.raises(ValueError):
        noise.crossing(np.array([0.0, 1e-12, 2e-12]), v, 0.35, 1)


def test_chain_picks_each_stage_before_the_next():
    t = np.linspace(0, 1e-9, 10001)

    def pulse(rise, fall=None):
        v = np.where(t > rise, 0.7, 0.0)
        return v if fall is None else np.where(t > fall, 0.0, v)

    # a rises at 100 ps; b falls at 130 ps; c rises at 160 ps and again at 600 ps
    waves = {"a": pulse(100e-12), "b": 0.7 - pulse(130e-12), "c": np.maximum(pulse(160e-12, 300e-12), pulse(600e-12))}
    chain = [("a", 1), ("b", -1), ("c", 1)]
    found = noise.chain_crossings(t, waves, chain, 0.35, 0.0)
    assert [key for key, _, _ in found] == ["a", "b", "c"]
    assert [moment for _, moment, _ in found] == pytest.approx([100e-12, 130e-12, 160e-12], abs=0.2e-12)
    # the second rise of c has no b fall within the stage limit before it
    with pytest.raises(ValueError):
        noise.chain_crossings(t, waves, chain, 0.35, 400e-12)
    # a chain with a swapped edge direction fails
    with pytest.raises(ValueError):
        noise.chain_crossings(t, waves, [("a", 1), ("b", 1), ("c", 1)], 0.35, 0.0)


def test_chain_takes_the_last_of_two_crossings():
    t = np.linspace(0, 1e-9, 10001)
    a = np.where((t > 100e-12) & (t < 140e-12), 0.7, 0.0) + np.where(t > 180e-12, 0.7, 0.0)
    c = np.where(t > 200e-12, 0.7, 0.0)
    found = noise.chain_crossings(t, {"a": a, "c": c}, [("a", 1), ("c", 1)], 0.35, 0.0)
    assert found[0][1] == pytest.approx(180e-12, abs=0.2e-12)


# held copies

CELL = """.subckt inv in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2 ; pull-up
Nn out in vss vss nmos_lvt l=20n nfin=1
Cw out vss {0.15f*wscale}
.ends inv
"""


def test_flat_copy_holds_every_node():
    text, sources = noise.flat_copy(CELL, "e3", {"in": 0.3, "out": 0.35})
    assert "Np_e3 e3_out e3_in vdd vdd pmos_lvt l=20n nfin=2" in text
    assert "Nn_e3 e3_out e3_in 0 0 nmos_lvt l=20n nfin=1" in text
    assert "Cw_e3 e3_out 0 {0.15f*wscale}" in text
    assert sources == {"in": "Vh_e3_in", "out": "Vh_e3_out"}
    assert "Vh_e3_out e3_out 0 dc 0.35" in text


def test_flat_copy_fails_on_a_missing_voltage_or_an_unknown_line():
    with pytest.raises(ValueError):
        noise.flat_copy(CELL, "e0", {"in": 0.3})
    with pytest.raises(ValueError):
        noise.flat_copy(CELL, "e0", {"in": 0.3, "out": math.nan})
    with pytest.raises(ValueError):
        noise.flat_copy(CELL.replace("Cw out", "Xsub out"), "e0", {"in": 0.3, "out": 0.35})


def test_edge_currents_read_the_printed_lines():
    log = "i(vh_e0_ckn) = -2.545e-05\ni(vh_e1_ckr) = 6.656e-05\ni(vh_e10_c) = 1e-06\n"
    assert noise.edge_currents(log, 2) == [pytest.approx(-2.545e-05), pytest.approx(6.656e-05)]
    with pytest.raises(ValueError):
        noise.edge_currents(log, 3)
    with pytest.raises(ValueError):
        noise.edge_currents("i(vh_e0_ckn) = nan\n", 1)
    with pytest.raises(ValueError):
        noise.edge_currents("i(vh_e0_ckn) = 2.5e-05x\n", 1)


def test_hold_deck_has_a_copy_and_a_sweep_for_every_edge():
    netlist = (ROOT / "spice" / "div2.sp").read_text()
    held = {node: 0.35 for node in ("ck", "q", "qb", "cin", "ckn", "ckr", "a", "b", "state", "x1", "x2", "x3")}
    deck = noise.timing_hold_deck(0.7, "h.sp", netlist, [("xdiv2", "ckn", held), ("xdiv2", "state", held)])
    assert "Hm0 m0 0 Vh_e0_ckn 1" in deck and "Hm1 m1 m0 Vh_e1_state 1" in deck
    sweeps = [line for line in deck.splitlines() if line.startswith("noise ")]
    assert sweeps == ["noise v(m1) Vh_e0_ckn dec 10 1k 100g 1"]
    assert "print i(Vh_e0_ckn)" in deck and "print i(Vh_e1_state)" in deck
    assert deck.count("nmos_lvt") == 2 * sum(1 for line in netlist.splitlines() if "nmos_lvt" in line)


# output buffer edges, outside the loop

def _edge(path, sigma_scale=1.0):
    white = 2e-24 * sigma_scale ** 2
    return {"path": path, "white": white, "flicker": 0.0, "current": 20e-6, "slope": 2e10,
            "sigma_t": noise.edge_jitter(white, 20e-6, 2e10, 0.7)[0]}


def test_path_density_takes_only_its_paths():
    sigma_t, _ = noise.edge_jitter(2e-24, 20e-6, 2e10, 0.7)
    edges = [_edge("output"), _edge("output", 2.0), _edge("feedback", 3.0)]
    f = np.array([1e5, 1e7])
    # the two output edges, sampled at 4 GHz: (1 + 4) sigma_t^2 spread over 2 GHz
    output = noise.path_density(f, edges, noise.OUTPUT_PATHS, 0.7, 4e9)
    assert output == pytest.approx(np.full(2, 5 * 2 * sigma_t ** 2 / 4e9), rel=1e-9)
    # the feedback edge alone, sampled at the reference rate
    inputs = noise.path_density(f, edges, noise.INPUT_PATHS, 0.7, 250e6)
    assert inputs == pytest.approx(np.full(2, 9 * 2 * sigma_t ** 2 / 250e6), rel=1e-9)
    assert noise.path_sigma(edges, noise.OUTPUT_PATHS) == near(math.sqrt(5) * sigma_t, 1e-9)


def test_a_path_without_edges_fails():
    with pytest.raises(ValueError):
        noise.path_density(np.array([1e5]), [_edge("feedback")], noise.OUTPUT_PATHS, 0.7, 4e9)
    with pytest.raises(ValueError):
        noise.path_sigma([_edge("reference")], noise.OUTPUT_PATHS)


def test_output_timing_passes_unshaped():
    # 100 fs of white timing error on every edge of a 4 GHz clock: 2 (100 MHz - 10 kHz) / 4 GHz of its
    # power lies inside the band, 22.36 fs rms
    f = np.logspace(4, 8, 81)
    density = np.full_like(f, 2 * (100e-15) ** 2 / 4e9)
    phase = noise.output_timing_phase(density, 4e9)
    jitter = noise.rms_jitter(f, phase / 2, 4e9)
    assert jitter == near(100e-15 * math.sqrt(2 * (1e8 - 1e4) / 4e9), 1e-6)
    assert noise.output_timing_phase(density, 3e9)[0] == near(phase[0] * (3 / 4) ** 2, 1e-9)


def test_output_chain_runs_through_the_buffer_to_clk():
    vectors = noise.timing_vectors((ROOT / "spice" / "outbuf.sp").read_text()
                                   + (ROOT / "spice" / "div2.sp").read_text()
                                   + (ROOT / "spice" / "div69.sp").read_text()
                                   + (ROOT / "spice" / "pfd.sp").read_text())
    chain = noise.OUTPUT_CHAIN
    assert all((instance, node) in vectors for instance, node, _ in chain)
    assert vectors[("xbuf", "out")] == "v(clk)" and vectors[("xbuf", "in")] == "v(outq)"
    assert vectors[("xbuf", "rn")] == "v(xbuf.rn)"
    # one inversion a stage, ending on a rising clk
    assert [direction for _, _, direction in chain] == [(-1) ** (len(chain) - index) for index in range(1, len(chain) + 1)]
    assert chain[-1][2] == 1


def test_hold_deck_copies_the_buffer_with_its_receiver():
    netlist = (ROOT / "spice" / "outbuf.sp").read_text()
    nodes = ("in", "en", "out", "cin", "rn", "ck", "inb", "dp", "dn", "x", "q", "kp", "kn", "n1", "n2", "n3", "g1")
    held = {node: 0.35 for node in nodes}
    deck = noise.timing_hold_deck(0.7, "h.sp", netlist, [("xbuf", "rn", held), ("xbuf", "out", held)])
    assert "Ccouple_e0 e0_in e0_cin" in deck and "Rself_e1 e1_cin e1_rn" in deck
    assert "Hm0 m0 0 Vh_e0_rn 1" in deck and "Hm1 m1 m0 Vh_e1_out 1" in deck
