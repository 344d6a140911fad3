#!/usr/bin/env python3
"""The ring with its bias and loads, as every bench that runs the oscillator builds it."""
import os

# One step limit for every ring run. Larger steps stalled slow codes at ibias with the real bias.
MAX_STEP = 2.5e-12
STEPS_PER_PERIOD = 50
LOADS = {"out": "1f", "outq": "1f", "ck2": "1f"}


def bits(code):
    return [(code >> bit) & 1 for bit in range(7)]


def step(period):
    """Largest time step for a ring of this period."""
    return min(0.9 * period / STEPS_PER_PERIOD, MAX_STEP)


def circuit(vdd, title, code=0, vc=None, en=None, header=None, netlist=None):
    """Deck text up to .control: the ring on the real bias, loaded by div2 and the output buffer.

    vc and en are source values (a number or a pwl(...) text); en defaults to on from the start.
    The band bits are sources Vb0 to Vb6 that a control block can alter.
    """
    header = header or os.environ["SIGNOFF_HEADER"]
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    vc = f"{vdd / 2:.6g}" if vc is None else vc
    en = f"{vdd:.6g}" if en is None else en
    sources = "".join(f"Vb{bit} b{bit} 0 {vdd * value:.6g}\n" for bit, value in enumerate(bits(code)))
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
* small differential start; the op point alone is the ring's metastable state
.ic v(out)={0.55 * vdd:.4f} v(outb)={0.45 * vdd:.4f}

.options method=trap
"""
