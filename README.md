# Fabric-clock PLL

This is the fabric clock of a network-on-chip switch die. It is an integer-N charge-pump ring PLL that
multiplies a 250 MHz reference to 3.0, 3.5, 4.0 or 4.5 GHz (N = 12, 14, 16, 18). It is built on ASAP7
low-threshold FinFETs (nmos_lvt, pmos_lvt) at 0.7 V ±5 % from -40 to 125 °C, and is a pre-layout design
on the kit's predictive models. Every analog block is a hand-written SPICE subcircuit in spice/.

The loop filter is the area-saving dual-path filter of "An area-saving dual-path loop filter for
low-voltage integrated phase-locked loops" (section 2, Fig. 3(d)). A lowpass-path pump delivers
B = 30 times the integration-path current into the virtual ground of a two-stage op-amp, whose
feedback is R1 in parallel with C1. Its output stays at Vref, so it needs no cascodes and no
charge-sharing buffer. The integration pump charges C2, which sits on top of the op-amp output, so
the two path voltages add on vc. The zero capacitance is C1 + B·C2 = 61 pF, made of 3.2 pF of real
capacitors.

```
 ref ──►┌─────┐ up/dn ┌───────┐ vg ┌───────┐ vlp ┌─────┐
        │ pfd ├──────►│ cp_lp ├───►│ opamp ├────►│ lpf │ vc ┌─────────┐ out ┌──────┐ ┌───────┐
 fb ──► │     ├──┐    └───────┘    └───────┘     │R1C1 ├───►│ vco     ├────►│ div2 ├►│ div69 ├─► fb
        └─────┘  │    ┌───────┐ vc                │ C2  │    │ 4-stage │     └──────┘ └───────┘
                 └───►│ cp_int├──────────────────►│     │    │ 7-b bank├────►┌────────┐
                      └───────┘                   └─────┘    └─────────┘ outq│ outbuf ├─► clk_out
 bias: beta multiplier with start-up, four 5 µA references and vref, feeds every block
```

## Results

Each figure names the run that made it. "Transistors" means the schematic netlists in spice/ with
the kit's models; nothing here is extracted from a layout. The lock figures are from the whole loop
on transistors, started out of lock from a preset band code with vc preset to Vref.

Oscillator bench (transistors: ring, bias, divide-by-2 and output buffer as loads;
`python3 benches/vco.py --corner C`, the same script that CI runs through signoff, with its final
2.5 ps step, three corners side by side). Frequencies are over the tracking window, vc from 0.33 to
0.67 of vdd.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| lowest frequency, code 127 (GHz) | ≤ 3.0 | 2.04 | 1.66 | 2.58 |
| highest frequency, code 0 (GHz) | ≥ 4.5 | 6.46 | 5.21 | 7.92 |
| smallest adjacent-band overlap (%) | ≥ 15 | 75.0 | 44.3 | 84.8 |
| largest band step (%) | ≤ 1.6 (budget) | 1.39 | 1.34 | 1.37 |
| gain at the band nearest 4 GHz (GHz/V) | about 1.0 (budget) | 1.01 | 0.46 | 1.50 |
| band code nearest 4 GHz | | 39 | 22 | 63 |
| power of ring, bias, divider and buffer at that band (mW) | | 4.89 | 4.78 | 5.28 |
| wall time (min) | | 27.8 | 26.5 | 24.4 |

With the band bits b5 and b6 swapped (tests/faults/vco_bank_bits_swapped.patch, the configuration's
fault) the bench gives an overlap of -494 % at tt (run with a 4 ps step) and -247 % at ff_cold.

Lock run (transistors, every block; N = 16, band code preset by a binary search on the ring alone,
vc preset to Vref, the first reference edge 600 ps ahead of the feedback edge, 200 reference cycles).
The figures are from `signoff run signoff/pll.toml` in a clean clone (bench lock, benches/lock.py),
with the three corners run side by side and other benches beside them. At ff_cold the whole-deck
transient stops with "Timestep too small" in its first nanosecond at both steps that the bench tries,
so that corner has no figures (pending rows in signoff/pending, doc/failures.rst).

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| largest phase error, last 40 cycles (ps) | ≤ 100 | 1.8 | 15.9 | no run |
| phase error at the first reference edge (ps) | ≥ 500 | 599 | 600 | no run |
| change of mean phase error, last two 20-cycle windows (ps) | ≤ 5 | 0.63 | 0.31 | no run |
| supply power of the locked loop (mW) | ≤ 12 at tt | 5.17 | 5.05 | no run |
| reference spur from vc ripple × gain (dBc) | ≤ -32 | -62.7 | -67.3 | no run |
| band code picked, and its gain (GHz/V) | | 39, 1.12 | 22, 0.56 | |
| wall time of the bench (min) | | 36.6 | 34.7 | |

The transient of the tt run is in doc/lock_tt.png (drawn by benches/lockplot.py from the run's
table), and the tuning curves at tt in doc/vco_tuning.png (drawn by `benches/vco.py --plot`).

Search bench (transistors: pfd, both pumps, op-amp, filter and bias; detector disabled, preset on,
feedback 5 % fast for 160 reference cycles; `signoff sim signoff/pll.toml search` at each corner):
the net pump charge is 0.40 fC at tt, 66 fC at ss_hot and 0.09 fC at ff_cold against the project's
own row of 10 fC, so ss_hot misses it by the pumps' off-state leakage at 125 °C; vc stays within
0.23, 1.00 and 0.13 mV of vref (row ≤ 5 mV).

Filter budget (model arithmetic, `python3 model/budget.py`): R1 = 33 kΩ, C1 = 771.7 pF, C2 = 33.55 pF
and 771.7/30 = 25.72 pF, inside the specification's rows. Linear loop (model, `python3 model/loop.py`
and tests/test_loop.py): 4.78 MHz and 72° at the nominal design; 3.37 to 8.48 MHz and at least 66.8°
over the three passive corners, gain × 0.7 and × 1.7, and 0 or 0.1 pF on vc.

Not built yet: the detector-and-pump mismatch bench, the fitted model with its jitter estimate and
temperature ramp, the agreement run, the window comparators, the logic and its flow.

The rows that are not met yet, and the parts not yet built, are listed in signoff/pending, which CI
prints at the end of every run.

## Running

| Command | What it does |
|---|---|
| `make lock` | the transistor lock run at N = 16 at the typical corner (`CORNER=ss_hot` for another), printing its figures |
| `make test` | the Python tests, then `signoff run` on every configuration in signoff/, then signoff/pending |
| `make vco`, `make search`, `make budget` | one bench at the typical corner |
| `make blocks`, `make crossings` | every block testbench at the three corners, and at ss -40 °C and ff 125 °C 0.665 V |
| `make runtime` | points and wall time of a 20 ns slice of the whole deck at each corner |

`.ci/run` installs what CI uses and runs `make test`.

The project needs these tools, which the machine provides: `signoff` (the sign-off command), ngspice 45
with the OSDI BSIM-CMG model, and the ASAP7 kit under `$PDK_ROOT`. The last line of `signoff run`
is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
on the pending list.

## Blocks

| Block | File | Design |
|---|---|---|
| pfd | spice/pfd.sp | tristate PFD with dynamic flip-flops, a delayed reset of about 110 ps, and en that holds both in reset |
| cp_int | spice/cp_int.sp | 5 µA pump switched at the mirror gates, charge-tank MOS capacitors on the bias gates, half-size dummy switches |
| cp_lp | spice/cp_lp.sp | 150 µA pump from a 30:1 fin ratio, gate-switched, output held at Vref by the op-amp |
| opamp | spice/opamp.sp | two-stage Miller op-amp, NMOS input pair in weak inversion |
| lpf | spice/lpf.sp | R1 = 3.3 kΩ ‖ C1 = 1.2 pF, C2 = 2.0 pF, transmission-gate preset across C2 |
| vco | spice/vco.sp | four pseudo-differential stages with latch pairs, a 7-bit switched-capacitor bank on every node, tail set by ibias (filtered) and vc |
| div2 | spice/div2.sp | TSPC divide-by-2 |
| div69 | spice/div69.sp | 2/3 prescaler and 3/4 counter, N = 6 + m0 + 2·m1 |
| outbuf | spice/outbuf.sp | NAND enable and a tapered inverter chain into 30 fF |
| bias | spice/bias.sp | weak-inversion beta multiplier (current goes as 1/R), start-up, four PMOS outputs, vref from a filtered divider |
| pll | spice/pll.sp | the top level: wiring and the inter-block wire loads |

Each net inside a block carries 0.15 fF of wire, each net between blocks 1 fF, and ref, fb and clk_out
5 fF, all scaled by wscale (spice/wires.sp sets it to 1). Resistors and capacitors are ideal and
follow the corner's rscale and cscale.

## Loop filter

The published conventional filter of the paper (section 2.1) has R1 = 33 kΩ, C1 = 771.7 pF and
C2 = 33.55 pF for a 25 kHz loop. With B = 30 its zero capacitor shrinks to 772/30 = 25.7 pF.
model/budget.py reproduces these and derives this design's values for a 4.8 MHz loop at N = 16 with
I = 5 µA and Kvco = 1.0 GHz/V: the zero at a sixth of the bandwidth and the R1·C1 pole at eight times
it give R1 = 3.2 kΩ, C1 = 1.3 pF and C2 = 2.0 pF, which the circuits round to 3.3 kΩ, 1.2 pF and 2.0 pF.
model/loop.py gives 4.78 MHz and 72° of phase margin with these values, a 40 dB op-amp of 300 MHz,
0.1 pF on vc and 0.5 ns of loop delay (model, `python3 model/loop.py`).

## Layout of the project

spice/ (blocks), benches/ (bench scripts and decks, benches/blocks/ for block testbenches,
benches/dev/ for the behavioural stand-ins used while closing the loop), model/, signoff/
(configuration, locked limits, pending list), tests/ (cases/, fixtures/, faults/), doc/.
