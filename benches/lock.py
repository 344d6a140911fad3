#!/usr/bin/env python3
"""Closed-loop lock run of the whole PLL on transistors at N = 16, from preset codes and voltages."""
import argparse
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockrun  # noqa: E402
import lockmeas  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREF = 250e6
PERIOD = 1 / FREF
TARGET_GHZ = 4.0
M0, M1 = 0, 1  # N = 2 * (6 + m0 + 2 m1) = 16
T_VCO_ON = 0.2e-9
T_SETTLE = 14e-9  # the ring and dividers run this long with the detector disabled
LEAD = 600e-12  # the first reference edge leads the feedback by this much
ENABLE_LEAD = 1e-9  # detector enable and preset release, ahead of the first reference edge
# Largest steps: 50 a cycle at 4 GHz. The whole deck's transient stalled now and then at ff_cold, at
# points that move with the step, so a stalled run is made once more at a slightly smaller one.
STEPS = (5e-12, 4.5e-12)


def bits(code):
    return [(code >> bit) & 1 for bit in range(7)]


def sources(vdd, code, preset_until, enable_at, ref_first=None):
    """Bench sources: every control through 1 kOhm, the reference through 200 Ohm with 20 ps edges."""
    lines = [f"Vdd vdd 0 {vdd}"]
    levels = dict(m0=M0, m1=M1, **{f"b{bit}": value for bit, value in enumerate(bits(code))})
    for name, value in levels.items():
        lines += [f"V{name} {name}_s 0 {vdd * value}", f"R{name} {name}_s {name} 1k"]
    lines += [f"Vbias_en bias_en_s 0 {vdd}", "Rbias_en bias_en_s bias_en 1k",
              f"Vvco_en vco_en_s 0 {vdd}", "Rvco_en vco_en_s vco_en 1k",
              f"Vcp_en cp_en_s 0 pwl(0 0 {enable_at} 0 {enable_at + 20e-12} {vdd})", "Rcp_en cp_en_s cp_en 1k",
              f"Vpreset preset_s 0 pwl(0 {vdd} {preset_until} {vdd} {preset_until + 20e-12} 0)", "Rpreset preset_s preset 1k",
              f"Vpresetb presetb_s 0 pwl(0 0 {preset_until} 0 {preset_until + 20e-12} {vdd})", "Rpresetb presetb_s presetb 1k"]
    if ref_first is None:
        lines.append("Vref ref_s 0 0")
    else:
        lines.append(f"Vref ref_s 0 pulse(0 {vdd} {ref_first - 10e-12} 20p 20p {PERIOD / 2 - 20e-12} {PERIOD})")
    lines += ["Rref ref_s ref 200",
              "xpll ref m0 m1 b0 b1 b2 b3 b4 b5 b6 bias_en vco_en cp_en preset presetb fb clk_out vdd 0 pll",
              "Cload clk_out 0 30f"]
    # The dividers' dynamic nodes have no DC solution, so the operating point starts them in a legal state.
    # The ring runs from the start: held off, its NMOS sources float and the operating point failed at
    # ff_cold. A small difference on out starts it.
    lines.append(f".ic v(xpll.out)={0.55 * vdd:.4f} v(xpll.outb)={0.45 * vdd:.4f}")
    lines.append(f".ic v(xpll.xdiv2.state)=0 v(xpll.xdiv2.a)={vdd} v(xpll.xdiv2.b)={vdd}")
    lines.append(f".ic v(xpll.xdiv69.a)=0 v(xpll.xdiv69.bb)={vdd} v(xpll.xdiv69.b)=0 "
                 f"v(xpll.xdiv69.c)=0 v(xpll.xdiv69.db)={vdd} v(xpll.xdiv69.d)=0")
    return lines


def deck(header, netlist, body, control):
    return "\n".join(["* PLL lock bench", f".include {header}", f".include {netlist}", f".include {ROOT}/spice/pll.sp",
                      *body, ".control", "set num_threads=1", *control, ".endc", ".end", ""])


def measured(log, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not match:
        raise SystemExit(f"no value of {name} in the log")
    return float(match[1])


def oscillator(folder, header, netlist, vdd, code, vc, tag):
    """Frequency of the ring alone, with its real loads and bias, at one code and control voltage."""
    body = [f"Vdd vdd 0 {vdd}", f"Vvc vc 0 {vc}", f"Ven en_s 0 pwl(0 0 {T_VCO_ON} 0 {T_VCO_ON + 20e-12} {vdd})", "Ren en_s en 1k",
            f"Vbe be 0 {vdd}"]
    body += [f"Vb{bit} b{bit} 0 {vdd * value}" for bit, value in enumerate(bits(code))]
    body += ["xbias be iint ilp iamp ivco vref vdd 0 bias",
             "Rint iint rint 1", "Nint rint rint 0 0 nmos_lvt l=20n nfin=4",
             "Rlp ilp rlp 1", "Nlp rlp rlp 0 0 nmos_lvt l=20n nfin=4",
             "Ramp iamp ramp 1", "Namp ramp ramp 0 0 nmos_lvt l=20n nfin=4",
             "xvco vc ivco b0 b1 b2 b3 b4 b5 b6 en out outb outq outqb vdd 0 vco",
             "xdiv2 out ck2 ck2b vdd 0 div2", "xbuf outq en clk vdd 0 outbuf", "Cclk clk 0 30f",
             "Cw1 out 0 1f", "Cw2 outq 0 1f", "Cw3 ck2 0 1f", "Cw4 ivco 0 1f"]
    # The ring's period settles over its first 4 ns, so the count starts at 8 ns. Steps above about
    # 5 ps stalled slow codes at ibias, as in the oscillator bench.
    for step in ("4p", "3.5p"):
        control = [f"tran 1p 14.5n 0 {step}", f"meas tran ta when v(out)={vdd / 2} rise=1 td=8n",
                   f"meas tran tb when v(out)={vdd / 2} rise=9 td=8n", "let fghz = 8e-9/(tb-ta)", "print fghz"]
        try:
            log = simulate(folder, deck(header, netlist, body, control), f"osc_{tag}", 10)
            return measured(log, "fghz")
        except Stalled:
            continue
    raise SystemExit(f"the oscillator run at code {code} stalled at every step tried")


def pick_band(folder, header, netlist, vdd):
    """Binary search for the code whose frequency at vc = vdd/2 is nearest the target, as the band search would."""
    memo = {}

    def frequency(code):
        if code not in memo:
            memo[code] = oscillator(folder, header, netlist, vdd, code, vdd / 2, f"c{code}")
        return memo[code]

    low, high = 0, 127
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) >= TARGET_GHZ:
            low = middle
        else:
            high = middle
    code = min((low, high), key=lambda one: abs(frequency(one) - TARGET_GHZ))
    return code, frequency(code), memo


def fb_edges(log_table, vdd):
    table = lockmeas.read_table(log_table)
    return lockmeas.rising_edges(lockmeas.column(table, "time"), lockmeas.column(table, "v(fb)"), vdd / 2)


class Stalled(Exception):
    pass


def simulate(folder, text, name, minutes):
    """One deck; a stall of the time step is told apart from other failures, which end the bench."""
    try:
        return blockrun.ngspice(folder, text, name, minutes)
    except SystemExit as failure:
        if "Timestep too small" in str(failure):
            raise Stalled(f"{name} stalled (Timestep too small)") from None
        raise


def settle_and_lock(folder, header, netlist, vdd, code, step, cycles):
    """Prerun with the detector disabled to find the feedback edges, then the lock run, both at one step."""
    body = sources(vdd, code, 1, 1)
    control = [f"tran 2p {T_SETTLE + 10e-9} 0 {step}", "set wr_singlescale", "set wr_vecnames", "wrdata prerun.txt v(fb)"]
    simulate(folder, deck(header, netlist, body, control), "prerun", 20)
    edges = [edge for edge in fb_edges(folder / "prerun.txt", vdd) if edge > T_SETTLE]
    if not edges:
        raise SystemExit("the feedback clock has no edge after the settling time in the prerun")
    ref_first = edges[0] - LEAD
    enable = ref_first - ENABLE_LEAD
    stop = ref_first + cycles * PERIOD + PERIOD / 2

    # The detector is enabled between a feedback edge and the first reference edge
    body = sources(vdd, code, enable, enable, ref_first)
    control = ["save v(ref) v(fb) v(xpll.vc) v(xpll.vlp) v(xpll.vref) i(vdd)", f"tran 2p {stop} 0 {step}",
               "set wr_singlescale", "set wr_vecnames", "wrdata lock.txt v(ref) v(fb) v(xpll.vc) v(xpll.vref) i(vdd)"]
    return simulate(folder, deck(header, netlist, body, control), "lock", 120)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=200)
    args = parser.parse_args()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise SystemExit(f"{name} is not set: run this bench through signoff (make lock)")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    started = time.time()

    code, fghz, tried = pick_band(folder, header, netlist, vdd)
    upper = oscillator(folder, header, netlist, vdd, code, vdd / 2 + 0.05, "kvco_hi")
    lower = oscillator(folder, header, netlist, vdd, code, vdd / 2 - 0.05, "kvco_lo")
    kvco = (upper - lower) / 0.1 * 1e9
    if kvco <= 0:
        raise SystemExit(f"oscillator gain {kvco:.3g} Hz/V is not positive at code {code}")

    log, step, tries = None, None, 0
    for step in STEPS:
        tries += 1
        try:
            log = settle_and_lock(folder, header, netlist, vdd, code, step, args.cycles)
            break
        except Stalled as stall:
            print(f"note: {stall}; trying again with a {STEPS[-1] * 1e12:g} ps step", file=sys.stderr)
    if log is None:
        raise SystemExit(f"the lock run stalled at every step tried ({', '.join(f'{one * 1e12:g} ps' for one in STEPS)})")
    points = re.search(r"(?m)^\s*No\. of Data Rows\s*:\s*(\d+)", log)

    figures = lockmeas.measure(lockmeas.read_table(folder / "lock.txt"), vdd=vdd, period=PERIOD, kvco=kvco,
                               ref="v(ref)", fb="v(fb)", vc="v(xpll.vc)", supply="i(vdd)")
    figures |= {"band_code": code, "band_ghz": fghz, "kvco_ghz_per_v": kvco / 1e9,
                "step_ps": step * 1e12, "tries": tries, "wall_s": time.time() - started,
                "points": int(points[1]) if points else -1}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
