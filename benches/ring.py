#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""The ring with its bias and loads, as every bench that runs the oscillator builds it."""
import os

# One step limit for every ring run. The ring, bias and buffer alone run at 50 points a period at
# every corner, but larger steps stall at the divide-by-2's dynamic nodes (doc/failures.rst).
MAX_STEP = 2.5e-12
STEPS_PER_PERIOD = 50
LOADS = {"out": "1f", "outq": "1f", "ck2": "1f"}
BIT_EDGE = 20e-12
KICK = 200e-6

# Legal start states of the dynamic and latching nodes, as a share of vdd, kept 2 % inside the rails:
# a node exactly at a rail leaves the device beside it at zero drain-source voltage, which made the
# whole deck's operating point singular at ff_cold.
LEGAL = {
    "xdiv2": {"state": 0.02, "a": 0.98, "b": 0.98},
    "xdiv69": {"a": 0.02, "bb": 0.98, "b": 0.02, "c": 0.02, "db": 0.98, "d": 0.02},
    "xvcwin": {"hq": 0.98, "hqb": 0.02, "lq": 0.02, "lqb": 0.98},
}
# div2's outputs follow its state (q low, qb high), under the names every deck gives them. Left free,
# the operating point of the ring deck converged at ss_hot to a false solution with ck2 near -1e18 V.
OUTPUTS = {"xdiv2": {"ck2": 0.02, "ck2b": 0.98}}
# A DC path on every node. At -40 C the off devices leak well under 1 pA, so with 1e12 the nodes behind
# them were nearly floating, and the whole deck's operating point failed at every start state tried at
# ss -40 C 0.665 V (10 of 12 at 1e11, none at 1e10 or 1e9). 1e10 draws 35 pA from vc, a static phase
# offset of 0.03 ps against the 5 uA integration pump.
RSHUNT = 1e10


def bits(code):
    return [(code >> bit) & 1 for bit in range(7)]


def step(period):
    """Largest time step for a ring of this period."""
    return min(0.9 * period / STEPS_PER_PERIOD, MAX_STEP)


def band_sources(vdd, code=0, changes=None):
    """Vb0 to Vb6 for a fixed code, or stepped through (time, code) changes with 20 ps edges."""
    if not changes:
        return "".join(f"Vb{bit} b{bit} 0 {vdd * value:.6g}\n" for bit, value in enumerate(bits(code)))
    changes = sorted(changes)
    if changes[0][0] != 0:
        raise ValueError("the first band code must start at time 0")
    lines = []
    for bit in range(7):
        level = bits(changes[0][1])[bit]
        points = [(0.0, level)]
        for time, code in changes[1:]:
            new = bits(code)[bit]
            if new != level:
                if time <= points[-1][0]:
                    raise ValueError(f"band changes at {time:.4g} s overlap")
                points += [(time, level), (time + BIT_EDGE, new)]
                level = new
        pwl = " ".join(f"{time:.6g} {vdd * value:.6g}" for time, value in points)
        lines.append(f"Vb{bit} b{bit} 0 pwl({pwl})\n")
    return "".join(lines)


def start(vdd, prefix="", blocks=("xdiv2",)):
    """The start of every deck that holds the ring and the dividers.

    The ring's balanced state is metastable, so a 30 ps pulse of 200 uA from outb into out starts
    it, and no node is held near mid-supply. The dividers' dynamic nodes and the comparators'
    latches have no DC solution of their own, so they start in a legal state. rshunt gives every
    node a DC path. `prefix` names the instance that holds the ring ("xpll." in the whole deck), and
    `blocks` the instances under it that need a start state.
    """
    return f"Ikick {prefix}outb {prefix}out pwl(0 0 10p 0 20p {KICK:g} 40p {KICK:g} 50p 0)\n" + states(vdd, prefix, blocks) + f".options rshunt={RSHUNT:g}\n"


def states(vdd, prefix="", blocks=("xdiv2",)):
    """.ic lines that put each named block's dynamic or latching nodes in their legal start state."""
    lines = []
    for block in blocks:
        if block not in LEGAL:
            raise ValueError(f"no start state for {block}")
        levels = " ".join([f"v({prefix}{block}.{node})={share * vdd:.4f}" for node, share in LEGAL[block].items()]
                          + [f"v({prefix}{node})={share * vdd:.4f}" for node, share in OUTPUTS.get(block, {}).items()])
        lines.append(f".ic {levels}\n")
    return "".join(lines)


def circuit(vdd, title, code=0, vc=None, en=None, header=None, netlist=None, changes=None):
    """Deck text up to .control: the ring on the real bias, loaded by div2 and the output buffer.

    vc and en are source values (a number or a pwl(...) text); en defaults to on from the start.
    The band bits are sources Vb0 to Vb6 that a control block can alter, or PWL sources that step
    through `changes`, a list of (time, code).
    """
    header = header or os.environ["SIGNOFF_HEADER"]
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    vc = f"{vdd / 2:.6g}" if vc is None else vc
    en = f"{vdd:.6g}" if en is None else en
    sources = band_sources(vdd, code, changes)
    loads = "".join(f"Cload_{node} {node} 0 {value}\n" for node, value in LOADS.items())
    return f"""{title}
.include {header}
.include {netlist}

Xvco vc ibias b0 b1 b2 b3 b4 b5 b6 en out outb outq outqb vdd 0 vco
Vdd vdd 0 {vdd}

* the ring's reference from the bias block, the other references into diodes
Xbias be iint ilp iamp ibias vref vdd 0 bias
Vbe be 0 {vdd}
Nint iint iint 0 0 nmos_lvt l=40n nfin=2
Nlp ilp ilp 0 0 nmos_lvt l=40n nfin=2
Namp iamp iamp 0 0 nmos_lvt l=40n nfin=2
Cw_ibias ibias 0 {{1f*wscale}}
Cw_iint iint 0 {{1f*wscale}}
Cw_ilp ilp 0 {{1f*wscale}}
Cw_iamp iamp 0 {{1f*wscale}}
Cw_vref vref 0 {{1f*wscale}}

* the ring's loads: divide-by-2 and output buffer
Xdiv2 out ck2 ck2b vdd 0 div2
Xbuf outq en clk vdd 0 outbuf
Cclk clk 0 30f
Ven en_s 0 {en}
Ren en_s en 1k
Vvc vc 0 {vc}
{sources}{loads}
* An .ic on out and outb in place of the kick made the op point or the first time step fail at
* ss -40 C 0.665 V with vc at 0.67 vdd, and without div2's start state the op point was NaN there.
{start(vdd)}
.options method=trap
"""
