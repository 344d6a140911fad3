# SPDX-License-Identifier: Apache-2.0
import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402


def near(expected, rel=1e-6):
    """pytest.approx without its absolute floor of 1e-12, which would pass any pF."""
    return pytest.approx(expected, rel=rel, abs=0)


IDEAL = dict(a0=math.inf, f_unity=math.inf, cp=0.0, delay=0.0)


def integral_gain(model):
    """K of L = K (1 + s/wz) / (s^2 (1 + s/wp)), in rad^2/s^2."""
    return model.i_cp * model.kvco / (model.n * (model.c2 + model.cp))


def test_plain_type_two_known_answer():
    # C1 = 0: L = a (1 + s tau) / s^2 with tau = B R1 C2, and |L| = 1 gives
    # w^4 - (a tau)^2 w^2 - a^2 = 0
    model = loop.Loop(c1=0.0, b=5.0, **IDEAL)
    a = integral_gain(model)
    tau = model.b * model.r1 * model.c2
    wc = math.sqrt(((a * tau) ** 2 + math.sqrt((a * tau) ** 4 + 4 * a ** 2)) / 2)
    assert loop.unity_gain_frequency(model) == near(wc / (2 * math.pi), rel=0.01)
    assert loop.phase_margin(model) == near(math.degrees(math.atan(wc * tau)), rel=0.01)


def test_type_two_with_pole_known_answer():
    # zero 1 / (R1 (C1 + B C2)), pole 1 / (R1 C1); |L|^2 = 1 is a cubic in u = w^2:
    # u^3 / wp^2 + u^2 - K^2 u / wz^2 - K^2 = 0
    model = loop.Loop(**IDEAL)
    k = integral_gain(model)
    wz = 1 / (model.r1 * (model.c1 + model.b * model.c2))
    wp = 1 / (model.r1 * model.c1)
    roots = np.roots([1 / wp ** 2, 1.0, -(k / wz) ** 2, -k ** 2])
    u = max(r.real for r in roots if abs(r.imag) < 1e-9 * abs(r) and r.real > 0)
    wc = math.sqrt(u)
    margin = math.degrees(math.atan(wc / wz) - math.atan(wc / wp))
    assert loop.unity_gain_frequency(model) == near(wc / (2 * math.pi), rel=0.01)
    assert loop.phase_margin(model) == near(margin, rel=0.01)


def test_parasitic_scales_the_filter():
    bare = loop.Loop(cp=0.0)
    loaded = loop.Loop(cp=0.1e-12)
    f = np.logspace(4, 10, 25)
    ratio = loop.filter_impedance(loaded, f) / loop.filter_impedance(bare, f)
    assert np.allclose(ratio, 2.0 / 2.1, rtol=1e-12)


def test_delay_costs_its_phase():
    model = loop.Loop()
    no_delay = replace(model, delay=0.0)
    fc = loop.unity_gain_frequency(model)
    assert loop.unity_gain_frequency(no_delay) == near(fc, rel=1e-9)
    assert loop.phase_margin(no_delay) - loop.phase_margin(model) == near(
        360 * fc * 0.5e-9, rel=1e-6)


def test_unwrapped_phase_agrees_with_the_gain():
    model = loop.Loop()
    f = np.logspace(4, 9, 40)
    wrapped = np.degrees(np.angle(loop.open_loop(model, f)))
    difference = (loop.open_loop_phase_deg(model, f) - wrapped) % 360
    assert np.all(np.minimum(difference, 360 - difference) < 1e-6)


def test_nominal_design():
    model = loop.Loop()
    assert 4.5e6 < loop.unity_gain_frequency(model) < 5.1e6
    assert loop.phase_margin(model) > 65


# DR-3: every corner pair, gain I R1 Kvco x 0.7 and x 1.7, Cp 0 and 0.1 pF
@pytest.mark.parametrize("rscale,cscale", [(1.0, 1.0), (1.2, 1.15), (0.8, 0.85)])
@pytest.mark.parametrize("gain", [0.7, 1.7])
@pytest.mark.parametrize("cp", [0.0, 0.1e-12])
def test_margin_and_bandwidth_over_corners(rscale, cscale, gain, cp):
    model = loop.at_corner(rscale, cscale, gain, cp=cp)
    bandwidth = loop.unity_gain_frequency(model)
    assert 3e6 <= bandwidth <= 10e6
    assert loop.phase_margin(model) >= 55


def test_corner_scaling():
    model = loop.at_corner(1.2, 1.15, 1.7)
    assert model.r1 == near(3.96e3)
    assert model.c1 == near(1.38e-12)
    assert model.c2 == near(2.3e-12)
    assert model.i_cp * model.r1 * model.kvco == near(1.7 * 5e-6 * 3.3e3 * 1e9)


def test_step_response_plain_loop_known_answer():
    # E(s) = s / (s^2 + a tau s + a) for a unit step, poles p1 and p2:
    # e(t) = (p1 exp(p1 t) - p2 exp(p2 t)) / (p1 - p2)
    model = loop.Loop(c1=0.0, b=5.0, **IDEAL)
    a = integral_gain(model)
    tau = model.b * model.r1 * model.c2
    p1, p2 = np.roots([1.0, a * tau, a]).astype(complex)
    t, error = loop.phase_error_step(model, step=1.0, t_stop=1e-6, dt=10e-12)
    expected = ((p1 * np.exp(p1 * t) - p2 * np.exp(p2 * t)) / (p1 - p2)).real
    assert expected.min() < -0.3  # underdamped, so a wrong sign or rate shows
    assert np.max(np.abs(error - expected)) < 2e-3


def test_step_response_full_loop():
    # The loop cannot act before the delay. After it we check moments:
    # E(s) = step / (s (1 + L)) with s^2 L = K (1 + g1 s + ...) near s = 0 gives
    # int t e dt = -step / K and int t^2 e dt = -2 step g1 / K, where
    # g1 = B R1 C2 A0 / (1 + A0) - T holds the lowpass path, the op-amp and the delay.
    model = loop.Loop()
    step = 2.0
    t, error = loop.phase_error_step(model, step=step, t_stop=3e-6, dt=10e-12)
    assert np.all(error[t <= model.delay] == step)
    assert abs(error[-1]) < 1e-4

    def moment(power):
        y = t ** power * error
        return np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t))

    k = integral_gain(model)
    g1 = model.b * model.r1 * model.c2 * 100 / 101 - model.delay
    assert moment(1) == near(-step / k, rel=1e-3)
    assert moment(2) == near(-2 * step * g1 / k, rel=2e-3)


@pytest.mark.parametrize("change", [
    dict(r1=-3.3e3), dict(r1=0.0), dict(n=0), dict(n=-16), dict(c2=0.0),
    dict(c1=-1e-12), dict(cp=-0.1e-12), dict(i_cp=float("nan")), dict(kvco="1G"),
    dict(delay=-1e-9), dict(a0=0.0), dict(b=float("inf")),
])
def test_garbled_inputs_raise(change):
    with pytest.raises(ValueError):
        loop.Loop(**change)


def test_step_needs_whole_delay_steps():
    with pytest.raises(ValueError):
        loop.phase_error_step(loop.Loop(), dt=0.3e-9)


def test_no_crossing_raises():
    with pytest.raises(ValueError):
        loop.unity_gain_frequency(loop.Loop(), f_low=1e8)


def test_printed_figures():
    result = subprocess.run([sys.executable, str(ROOT / "model" / "loop.py")],
                            capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"bandwidth_mhz", "phase_margin_deg"}
    assert 3 <= float(figures["bandwidth_mhz"]) <= 10
    assert float(figures["phase_margin_deg"]) >= 55


# evaluation of fitted parameters over channels, the window and temperature

LEVELS = [0.2, 0.25, 0.3, 0.4, 0.5]


def segments(slopes):
    """Four segment slopes from (lower edge, upper edge), rising between them, or four given."""
    if len(slopes) == 2:
        lower, upper = slopes
        return [lower, lower + (upper - lower) / 3, lower + 2 * (upper - lower) / 3, upper]
    return list(slopes)


def fitted(temps=("-40", "125"), icp=None, kvco=None, trim=None):
    """Parameters as model/fit.py writes them, at the budget's values unless changed."""
    icp = icp or {}
    kvco = kvco or {}
    params = {"r1_ohm": 3.3e3, "c1_f": 1.2e-12, "c2_f": 2.0e-12, "cp_f": 0.1e-12,
              "div_delay_ps": 300.0, "pfd_reset_ps": 200.0, "at_temp": {}, "channels_at": {}}
    for temp in temps:
        current = icp.get(temp, 5.0)
        params["at_temp"][temp] = {"icp_int_ua": current, "icp_lp_ua": 30 * current,
                                   "opamp_gain_db": 40.0, "opamp_ugf_mhz": 300.0}
        params["channels_at"][temp] = {
            str(n): {"code": 40, "reached": True, "levels_v": list(LEVELS),
                     "slopes_ghz_per_v": segments(kvco.get((temp, n), (n / 16, n / 16)))}
            for n in (12, 16)}
    if trim is not None:
        params["pump_trim"] = trim
    return params


def test_evaluate_known_answer():
    result = loop.evaluate(fitted(temps=("25",)))
    nominal = loop.Loop()
    assert result["bw_min_mhz"] == near(loop.unity_gain_frequency(nominal) / 1e6, rel=1e-6)
    assert result["bw_max_mhz"] == near(result["bw_min_mhz"], rel=1e-6)
    assert result["pm_min_deg"] == near(loop.phase_margin(nominal), rel=1e-6)
    assert result["loop_gain_min"] == near(1.0)
    assert len(result["cases"]) == 8


def test_fitted_loop_maps_every_parameter():
    model = loop.fitted_loop(fitted(icp={"-40": 3.2}), "-40", 12, "upper")
    assert model.i_cp == near(3.2e-6)
    assert model.b == near(30.0)
    assert model.kvco == near(0.75e9)
    assert model.n == 12
    assert model.delay == near(0.5e-9)
    assert model.a0 == near(100.0)
    assert model.f_unity == near(300e6)
    assert loop.relative_gain(model) == near(3.2 / 5)


@pytest.mark.parametrize("order", [("-40", "125"), ("125", "-40")])
def test_evaluate_picks_the_worst_in_either_order(order):
    params = fitted(temps=order, icp={"-40": 3.2, "125": 5.7},
                    kvco={("125", 12): (0.6, 0.9), ("-40", 16): (1.0, 1.6)})
    result = loop.evaluate(params)
    assert result["bw_min_mhz_at"] == "N = 12, -40 C, vc 0.200 to 0.250 V (the lower edge)"
    assert result["bw_max_mhz_at"] == "N = 12, 125 C, vc 0.400 to 0.500 V (the upper edge)"
    assert result["loop_gain_min"] == near(3.2 / 5)
    assert result["loop_gain_max"] == near(5.7 / 5 * 0.9 / 0.75)
    low = loop.fitted_loop(params, "-40", 12, "lower")
    assert result["bw_min_mhz"] == near(loop.unity_gain_frequency(low) / 1e6, rel=1e-9)
    margins = [loop.phase_margin(loop.fitted_loop(params, temp, n, segment))
               for temp in order for n in (12, 16) for segment in range(4)]
    assert result["pm_min_deg"] == near(min(margins), rel=1e-9)


@pytest.mark.parametrize("order", [("-40", "125"), ("125", "-40")])
def test_evaluate_finds_a_peak_inside_the_window(order):
    params = fitted(temps=order, kvco={("-40", 16): (0.8, 1.3, 1.1, 0.7)})
    result = loop.evaluate(params)
    assert result["bw_max_mhz_at"] == "N = 16, -40 C, vc 0.250 to 0.300 V (inside the window)"
    assert result["loop_gain_max"] == near(1.3)
    assert result["loop_gain_min"] == near(0.7)
    assert result["loop_gain_min_at"] == "N = 16, -40 C, vc 0.400 to 0.500 V (the upper edge)"


@pytest.mark.parametrize("segment", [4, -1, "middle", True])
def test_fitted_loop_refuses_a_missing_segment(segment):
    with pytest.raises(ValueError):
        loop.fitted_loop(fitted(), "-40", 16, segment)


def test_trim_is_set_at_the_other_end():
    # a calibration at -40 C sets x 2 against the cold current and keeps it when hot
    params = fitted(icp={"-40": 2.5, "125": 5.0}, trim=[0.5, 1.0, 2.0])
    result = loop.evaluate(params)
    assert result["loop_gain_max"] == near(2.0)
    assert result["loop_gain_max_at"].endswith("trim set at -40 C")
    assert result["loop_gain_min"] == near(0.5)
    assert result["loop_gain_min_at"].endswith("trim set at 125 C")


@pytest.mark.parametrize("change", [
    lambda p: p.pop("channels_at"),
    lambda p: p["at_temp"]["-40"].pop("icp_int_ua"),
    lambda p: p["at_temp"]["125"].update(icp_lp_ua=-150.0),
    lambda p: p["channels_at"]["-40"]["12"].update(slopes_ghz_per_v=[0.75, 0.75, 0.75]),
    lambda p: p["channels_at"]["-40"]["12"].update(levels_v=LEVELS[:4]),
    lambda p: p["channels_at"]["-40"]["16"].update(slopes_ghz_per_v=[float("nan"), 1.0, 1.0, 1.0]),
    lambda p: p["channels_at"]["-40"]["16"].update(slopes_ghz_per_v=[1.0, 1.0, -0.2, 1.0]),
    lambda p: p["channels_at"]["125"]["16"].pop("levels_v"),
    lambda p: p.update(r1_ohm="3.3k"),
    lambda p: p.update(pump_trim=[]),
    lambda p: p.update(channels_at={}),
])
def test_evaluate_garbled_fails(change):
    params = fitted()
    change(params)
    with pytest.raises(ValueError):
        loop.evaluate(params)


# reference spur at a static phase error

def test_spur_known_answer():
    # ideal op-amp, no parasitic: at 250 MHz, w R1 C1 = 6.2204, so
    # B R1 / (1 + j w R1 C1) = 2494.1 - j 15514.3 ohm, and 1 / (j w C2) = -j 318.3 ohm;
    # |Z| = 16027.9 ohm. 40 ps pulses of 5 uA: (2 x 5 uA / pi) sin(pi x 0.01) = 99.98 nA,
    # so vc carries 1.6025 mV and 20 log10(1 GHz/V x 1.6025 mV / 500 MHz) = -49.88 dBc
    model = loop.Loop(**IDEAL)
    assert loop.reference_spur_dbc(model, 40e-12, 250e6) == pytest.approx(-49.88, abs=0.01)


def test_spur_catches_a_factor_of_two():
    model = loop.Loop(**IDEAL)
    base = loop.reference_spur_dbc(model, 40e-12, 250e6)
    assert loop.reference_spur_dbc(replace(model, kvco=2e9), 40e-12, 250e6) - base == pytest.approx(6.02, abs=0.01)
    assert loop.reference_spur_dbc(model, 80e-12, 250e6) - base == pytest.approx(6.02, abs=0.01)
    # the lowpass path carries most of it, the integration path a little
    assert loop.reference_spur_dbc(replace(model, b=60.0), 40e-12, 250e6) - base == pytest.approx(5.94, abs=0.02)
    assert loop.reference_spur_dbc(replace(model, c2=1e-6), 40e-12, 250e6) < base


def test_spur_op_amp_and_parasitic_lower_it():
    ideal = loop.reference_spur_dbc(loop.Loop(**IDEAL), 40e-12, 250e6)
    assert loop.reference_spur_dbc(loop.Loop(), 40e-12, 250e6) < ideal


def test_spur_sign_and_edges():
    model = loop.Loop()
    assert loop.reference_spur_dbc(model, -38e-12, 250e6) == loop.reference_spur_dbc(model, 38e-12, 250e6)
    assert loop.reference_spur_dbc(model, 0.0, 250e6) == -math.inf
    assert loop.reference_spur_dbc(model, 1e-15, 250e6) < -120
    with pytest.raises(ValueError, match="half a reference period"):
        loop.reference_spur_dbc(model, 2e-9, 250e6)
    with pytest.raises(ValueError, match="half a reference period"):
        loop.reference_spur_dbc(model, -2.5e-9, 250e6)


@pytest.mark.parametrize("model,error,fref", [
    ("loop", 40e-12, 250e6), (None, 40e-12, 250e6),
    (loop.Loop(), "40p", 250e6), (loop.Loop(), math.nan, 250e6), (loop.Loop(), None, 250e6),
    (loop.Loop(), True, 250e6), (loop.Loop(), 40e-12, 0.0), (loop.Loop(), 40e-12, -250e6),
    (loop.Loop(), 40e-12, math.inf), (loop.Loop(), 40e-12, "250M"),
])
def test_spur_garbled_input_fails(model, error, fref):
    with pytest.raises(ValueError):
        loop.reference_spur_dbc(model, error, fref)
