# Fabric-clock PLL

This is the fabric clock of a network-on-chip switch die. It is an integer-N charge-pump ring PLL that
multiplies a 250 MHz reference to 3.0, 3.5, 4.0 or 4.5 GHz (N = 12, 14, 16, 18). It is built on ASAP7
low-threshold FinFETs (nmos_lvt, pmos_lvt) at 0.7 V ±5 % from -40 to 125 °C, and is a pre-layout design
on the kit's predictive models. Every analog block is a hand-written SPICE subcircuit in spice/.
The pump pair is also redesigned on IHP SG13G2 at 1.2 V and drawn in Magic, the project's one
layout (see "Drawn pump pair" below).

The loop filter is the area-saving dual-path filter of "An area-saving dual-path loop filter for
low-voltage integrated phase-locked loops" (section 2, Fig. 3(d)). A lowpass-path pump delivers
B = 30 times the integration-path current into the virtual ground of a two-stage op-amp, whose
feedback is R1 in parallel with C1. Its output stays at Vref, so it needs no cascodes and no
charge-sharing buffer. The integration pump charges C2, which sits on top of the op-amp output, so
the two path voltages add on vc. The zero capacitance is C1 + B·C2 = 61 pF, made of 3.2 pF of real
capacitors.

The datasheet, with the pins, registers, electrical table, power and area that an integrator needs,
is doc/datasheet.rst. The project is licensed under the Apache License 2.0 (LICENSE).

```
 ref ──►┌─────┐ up/dn ┌───────┐ vg ┌───────┐ vlp ┌─────┐
        │ pfd ├──────►│ cp_lp ├───►│ opamp ├────►│ lpf │ vc ┌─────────┐ out ┌──────┐ ┌───────┐
 fb ──► │     ├──┐    └───────┘    └───────┘     │R1C1 ├───►│ vco     ├────►│ div2 ├►│ div69 ├─► fb
        └─────┘  │    ┌───────┐ vc                │ C2  │    │ 4-stage │     └──────┘ └───────┘
                 └───►│ cp_int├──────────────────►│     │    │ 7-b bank├────►┌────────┐
                      └───────┘                   └─────┘    └─────────┘ outq│ outbuf ├─► clk_out
 bias: beta multiplier with start-up, three 5 µA references, the ring's 0.73 mA and vref
```

## Results

Each figure names the run that made it and says whether it comes from transistors (the schematic
netlists in spice/ with the kit's models, nothing extracted from a layout) or from the model (fitted
to transistor runs at the same corner in the same bench). Unless a table says otherwise, the figures
are from `signoff run signoff/pll.toml` on a clean clone of commit 83bbc44, whose circuits are those
of this commit (the ring's reference chain sized for matching). CI's clean-clone run repeats all of
them.

Oscillator (transistors; bench vco: the ring on the real bias, loaded by div2 and the output buffer,
one continuous sweep of every code at both ends of the tracking window, 0.33 and 0.67 of vdd, then
the band nearest 4 GHz at nine control voltages out to the judged edges at -40 and 125 °C)

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| lowest frequency, code 127 (GHz) | ≤ 3.0 | 1.93 | 1.42 | 2.73 |
| highest frequency, code 0 (GHz) | ≥ 4.5 | 6.28 | 4.69 | 8.42 |
| smallest adjacent-band overlap (%) | ≥ 15 | 82.4 | 75.5 | 86.6 |
| largest band step (%) | ≤ 1.6 (budget) | 1.45 | 1.47 | 1.37 |
| gain at the band nearest 4 GHz (GHz/V), band | about 1.0 (budget) | 1.43, 35 | 1.03, 10 | 1.66, 72 |
| largest over smallest local slope over the judged span, worse temperature end | ≤ 2.4 (own row) | 1.86 | 1.99 | 1.85 |
| clk_out duty at the codes nearest 3.0 and 4.5 GHz, both window ends (%) | 45 to 55 (own rows) | 50.2 to 50.3 | 49.6 to 49.9 | 50.1 to 50.4 |
| shortest clk_out pulse there (ps) | | 110 | 110 | 110 |
| ring, bias, divider and buffer power at that band (mW) | | 5.33 | 4.46 | 6.71 |

The judged span is the tracking window with each edge moved outward by three sigma of a window
comparator's offset (31.8 mV), since drift tracking lets vc rest there. The ring's vc path is a
degenerated NMOS beside a degenerated PMOS that feeds the tail node from the supply, so one of them
conducts over the whole span when cold. Its slope is a hump of about 2 : 1 that peaks mid-window;
with the NMOS alone it had fallen 15 : 1 at tt and -40 °C (doc/failures.rst). clk_out comes from
outq through an AC-coupled, self-biased receiver ahead of the buffer's enable latch, since outq swings
from the ring's tail voltage to vdd and an inverter on it held clk_out high for 61 to 66 % of the
cycle. The oscillator bench at both crossings is in doc/crossings.rst.

Bank order and the crossings (transistors; bench bank: the eight codes with at most one bit set at
vc = vref, and the end codes at the crossings of the ranges, run from the corner's models with their
own temperature and supply)

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| largest deviation of a bit's step from its binary share (%) | ≤ 40 (own row) | 17.3 | 22.1 | 14.2 |
| code 0 at 0.67 vdd, ss, -40 °C, at 0.665 / 0.735 V (GHz) | ≥ 4.5 (own rows) | | 4.89 / 5.06 | |
| code 127 at 0.33 vdd, ff, 125 °C, at 0.665 / 0.735 V (GHz) | ≤ 3.0 (own rows) | | | 2.78 / 2.86 |

The ring's reference is half PTAT and half Vgs/R, so the band plan holds at both crossings
(doc/failures.rst, "Ring speeds up when hot"). With the band bits b5 and b6 swapped
(tests/faults/vco_bank_bits_swapped.patch) bank_order fails, which CI's fault check confirms.

Reference chain under mismatch (transistors; bench refchain: DC runs of the bias block and the ring's
reference devices, every device with its own threshold offset of 15 mV/sqrt(nfin) σ over 20 fixed
seeds and the ring's tail held at its running voltage, at code 0 with vc = 0.67 vdd and at code 127
with vc = 0.33 vdd; then the ring on its bias at each end, with the tail mirror's offset set to move
the held tail current to |mean| + 3 σ toward the end's limit)

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| ring's tail current, code 0 and code 127, nominal (mA) | | 6.79, 5.96 | 5.83, 5.29 | 8.25, 7.05 |
| tail current's spread at code 0: mean, σ, worst seed (% of current) | | +0.09, 0.92, +1.96 | +0.07, 0.72, +1.53 | +0.13, 1.04, +2.28 |
| the same at code 127 (% of current) | | +0.12, 1.06, +2.29 | +0.08, 0.81, +1.74 | +0.17, 1.24, +2.73 |
| frequency a percent of current, code 0 and code 127 | | 0.55, 0.62 | 0.47, 0.56 | 0.58, 0.65 |
| σ and worst seed in frequency, code 0 (%) | | 0.50, 1.07 | 0.34, 0.72 | 0.60, 1.31 |
| σ and worst seed in frequency, code 127 (%) | | 0.66, 1.41 | 0.45, 0.97 | 0.80, 1.76 |
| code 0 at 0.67 vdd, tail at |mean| + 3 σ low (GHz, shift from nominal) | ≥ 4.5 (own row) | 6.19 (-1.56 %) | 4.64 (-1.05 %) | 8.26 (-1.87 %) |
| code 127 at 0.33 vdd, tail at |mean| + 3 σ high (GHz, shift from nominal) | ≤ 3.0 (own row) | 1.97 (+2.04 %) | 1.44 (+1.41 %) | 2.80 (+2.51 %) |

The worst seed is seed 14 at both ends and every corner. The spread in frequency is the spread in
current times the ring's frequency a percent of current, which the bench's two ring runs at
|mean| + 3 σ give. Before the chain was sized for matching, the same bench gave σ of 21, 17 and
25 % of current and code 0 at 3.19, 3.19 and 2.86 GHz at |mean| + 3 σ (commit 054eda3). The chain
now takes a 1000-fin diode at 300 nm with 0.73 mA into an 8840-fin tail mirror (8.84 : 1),
degenerated PMOS outputs in the bias block, a Vsg/R half with no mirror, and a bias core of 900 and
7200 fins (spice/bias.sp, spice/vco.sp; doc/failures.rst, "Ring's reference chain spread the tail
current by 18 to 28 %"). Sizing leaves a 3 σ frequency spread of at most 1.87 % at code 0 and
2.51 % at code 127, against the band plan's margins at the corners of 4.2 % (code 0 at 4.69 GHz at
ss_hot) and 9.8 % (code 127 at 2.73 GHz at ff_cold). The band plan therefore keeps 3.2 and 7.1 % at
|mean| + 3 σ, and no coarse range of the ring's current is built. The bench runs at the three
corners only. At the crossings the nominal margins are 8.6 % (code 0 at 4.89 GHz, ss -40 °C 0.665 V)
and 7.9 % (code 127 at 2.78 GHz, ff 125 °C 0.665 V, bank bench), and the spread there was not run.

Lock (bench lock, N = 16, the specification's two-run form). The band and the ring's gain are fitted
on transistors in the bench. The settling run has behavioural oscillator and dividers with those
parameters and every other block on transistors, starting 600 ps out of lock from a preset band code
with vc preset to Vref, for 320 reference cycles. Then ten reference cycles of the whole transistor
deck, started in lock at its own static phase error (from three enabled cycles of the whole deck, as
the agree bench finds it) with vc trimmed to the prerun's frequency, with the reference stepped 50 ps
early at the eighth edge. The spur is read where the loop has settled, in both runs, and the row
takes the worse.

| Figure | Run | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| largest phase error, last 40 cycles (ps) | settling | ≤ 100 | 0.3 | 21.2 | 3.3 |
| phase error at the first reference edge (ps) | settling | ≥ 500 | 599 | 602 | 595 |
| change of mean phase error, last two 20-cycle windows (ps) | settling | ≤ 5 | 0.00 | 0.58 | 0.00 |
| supply power in lock (mW) | transistors | ≤ 12 at tt | 5.60 | 4.69 | 6.98 |
| reference spur, the worse of the two reads below (dBc) | settling and transistors | ≤ -32 | -65.0 | -54.5 | -65.3 |
| vc ripple × gain, settling run's last 40 cycles (dBc) | settling | | -65.0 | -55.6 | -65.3 |
| vc ripple × gain, short run started at its static phase error (dBc) | transistors | | -68.0 | -54.5 | -65.4 |
| static phase error the short run starts at (ps) | transistors | | -5.4 | -24.4 | -4.3 |
| ring cycles per feedback cycle, feedback edges in ten cycles | transistors | 16, 10 | 16, 10 | 16, 10 | 16, 10 |
| largest phase error in the short run before the lead (ps) | transistors | | 9.4 | 30.1 | 8.2 |
| charge onto C2 after the 50 ps reference lead (fC) | transistors | > 0 | 0.23 | 0.20 | 0.31 |

model/loop.py's spur, which takes the lowpass pump's net charge at rest as B times the integration
pump's, gives -37.9, -42.9 and -33.7 dBc at 100 ps (the static phase error row's limit) and -63.3,
-55.2 and -61.1 dBc at the short run's own static error. The two reads can differ by a few dB, where
the settling run's behavioural feedback edge and the short run's six cycles leave it open which is
nearer the part, so the row keeps the worse.

The whole transistor run (`make lock-whole CORNER=...`, every block on transistors for 200 reference
cycles, outside CI) was run at all three corners on the ring's reference chain sized for matching
(the design of commit 83bbc44, three runs side by side on this machine with other runs beside them;
36.1, 33.6 and 35.8 CPU minutes):

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| band | | 35 | 10 | 72 |
| largest phase error, last 40 cycles (ps) | ≤ 100 | 12.3 | 64.0 | 9.3 |
| change of mean phase error, last two 20-cycle windows (ps) | ≤ 5 | 0.01 | 3.01 | 0.00 |
| supply power in lock (mW) | ≤ 12 at tt | 5.60 | 4.69 | 6.98 |
| reference spur from vc ripple × gain, settled part (dBc) | ≤ -32 | -62.2 | -47.5 | -62.8 |

The ss_hot run has not settled in its 200 cycles. Its phase error falls from -159 ps at cycle 20 to
-58 ps at cycle 200, against a static phase error of about -24 ps (the lock bench's short run), and
vc falls by 11 mV over the last 40 cycles, so the ring speeds up by about 0.3 % there. The cause
was not run down (doc/failures.rst, "Open"). On the design of commit 8e52651, before the reference
chain changed, the same runs gave 5.32, 27.36 and 4.23 ps, the ss_hot figure being its static phase
error.

Every deck that holds the ring and the dividers starts the same way (benches/ring.py, `ring.start`):
a 200 µA, 30 ps current kick from outb into out, div2, div69 and the window comparators in legal
states 2 % inside the rails, and a 10 GΩ shunt on every node; the whole decks solve with KLU. The
start sweep (`make start-sweep` at commit fb1f1f9, transistors, doc/start_sweep.rst) started the
whole deck from 421 of 421 states
(band codes across the bank, vc across the window) at tt, ss_hot, ff_cold, ss -40 °C 0.665 V and
ff 125 °C 0.665 V.

Detector and pumps (transistors; bench pfdcp: pfd, both pumps, op-amp, filter and bias, every device
with its own threshold offset of 15 mV/sqrt(nfin) sigma over 20 fixed seeds; the offset at which the
integration path delivers no net charge a cycle)

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| largest static phase error (ps) | ≤ 100 | 32.9 | 39.2 | 39.3 |
| samples | ≥ 20 | 20 | 20 | 20 |

The pumps' charge tanks and dummy switches are now kit MOS devices with drain tied to source, each
with its own offset draw, so the 20 samples are drawn afresh; with ideal capacitors in their place
the same bench gave 43.7, 62.2 and 62.8 ps (transistors, signoff run at commit 8f1328e). With the
bias block's weakly inverted outputs, before they were degenerated with the ring's reference chain
(below), the bench gave 59.0, 69.8 and 81.4 ps (clean-clone CI run of commit 0542bdc), so the pump
references' spread made much of the static phase error.

Search mode (transistors; bench search: detector disabled, preset on, feedback 5 % fast for 160
cycles). The pumps' output devices are stacked off while their en is low (doc/failures.rst).

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| net pump charge (fC) | ≤ 10 | 0.034 | 0.058 | 0.056 |
| vc distance from vref (mV) | ≤ 5 | 0.23 | 0.64 | 0.13 |

Window comparators (transistors; bench vcwin_mismatch: 20 seeds, with the ring's gain and largest
band step measured in the bench at the corner)

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| narrowest window less the largest band step at 0.6 × gain (mV) | ≥ 0 (own row) | 140 | 102 | 163 |

Loop model (model; bench model: model/fit.py fits the ring at each channel's band at nine control
voltages out to the judged edges, at the corner's temperature and at -40 and 125 °C, both pumps, the
op-amp, the filter, the detector, the dividers, the bias and the ring's start; model/loop.py judges
N = 12 to 18 at every segment's local slope over the judged span and both temperature ends;
model/noise.py estimates the jitter; rnm/run.py runs the logic on the real-number models, whose ring
takes the fitted tuning curve)

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| smallest bandwidth (MHz) | ≥ 3 | 4.35 | 3.22 | 4.64 |
| largest bandwidth (MHz) | ≤ 10 | 8.59 | 7.73 | 9.22 |
| smallest phase margin (°) | ≥ 55 | 71.5 | 69.2 | 71.5 |
| largest over smallest local slope, every channel, both temperature ends | ≤ 2.4 (own row) | 1.90 | 2.07 | 1.91 |
| fitted loop gain Icp·R1·Kvco/N against nominal | × 0.7 to × 1.7 (own rows) | 0.87 to 1.75 | 0.64 to 1.60 | 0.91 to 1.86 |
| integrated jitter, 10 kHz to 100 MHz, worst channel (ps rms, an estimate from simulated sensitivities and device noise) | ≤ 5 (stretch 4) | 1.10 | 1.28 | 0.97 |
| cold start, reset to lock, worst channel (µs) | ≤ 20 | 8.95 | 8.95 | 8.95 |
| lock-flag drops in -40 to 125 °C ramps over 10 ms, every channel and the stepping ramp | 0 | 0 | 0 | 0 |
| peak phase error in those ramps, band steps included (ps) | ≤ 1500 | 265 | 357 | 71 |
| band steps in the ramp started off the search's band (codes off, N) | ≥ 1 (own row) | 1 (-1, 14) | 1 (+1, 18) | 1 (-2, 12) |
| peak phase error after a forced band step (ps) | ≤ 1500 | 169 | 288 | 121 |
| channels with no band at a temperature end | 0 (own budget) | 0 | 0 | 0 |

The smallest bandwidth lies at the upper judged edge when hot (N = 18, 125 °C), where the ring runs
near its unstarved speed and its slope falls to about half its peak, and the largest inside the
window when cold (N = 16 or 18, -40 °C). The pump references are about two thirds PTAT and one third
Vgs/R, so they rise about as much from -40 to 125 °C as the ring's slope falls, and the loop's gain
holds over temperature in hardware. The gain still spreads 2.91 : 1 over the corners, against the
× 0.7 to × 1.7 budget's 2.43 : 1: the hump, the ring's relative slope that falls with N at the upper
edge when hot, and the process together (signoff/pending, loop_gain_low and loop_gain_high, with
their attempts). The bandwidth rows hold with about 7 % to spare at both ends. The ring's tail
filter is bypassed during the 512-cycle bias wait and about 0.5 µs after, so the ring's tail current
is within 1 % of its final value 0.07 to 0.20 µs after en and the bias block's outputs 0.32 to 0.64 µs
after it (model bench's bias deck), before the first count.
The settle check then passes on its first two counts, one search runs and lock comes in the first
four windows: 8.95 µs on every channel at all three corners. The ring's start testbench
(benches/blocks/ring_start_tb.sp, transistors, run through benches/blockrun.py at the three corners
and the three crossings, doc/crossings_table.rst) puts the first trial's frequency within
0.34 % of the settled ring's at all six conditions, against half a band step (0.7 %).

The ramps run at every channel and once more at the channel whose vc came nearest a window edge,
started off the search's band toward that edge, one more code at a time until tracking steps
(doc/model.rst).

The jitter estimate's sources and method are in doc/noise.rst, and doc/phase_noise.png shows the
phase noise by source at tt (the model bench's tt run above). The dividers and the detector add 0.15 to 0.30
ps to it, and the output buffer with its receiver, which lies outside the loop, 0.05 to 0.08 ps.
The ring's tail gives 0.34 to 0.38 ps, under the ring's own devices' 0.62 to 1.04 ps; before the
reference chain was sized for matching and noise it was the largest source and the estimate was
1.72 to 1.77 ps (clean-clone CI run of commit 0542bdc).
With C1 written ten times its value (tests/faults/lpf_c1_tenfold.patch) phase_margin fails, which
CI's fault check confirms.

Agreement (bench agree: the whole transistor deck started in lock at its static phase error, a 100 ps
reference phase step, the first 400 ns compared with model/loop.py's response for the fitted
parameters)

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| largest difference as a share of the transistors' peak (%) | ≤ 20 | 8.54 | 15.71 | 9.19 |
| ring's gain where the run locks (GHz/V) | | 1.54 | 1.14 | 1.81 |

The deck starts at its static phase error with the shared start above, and settles 8 ns before
each whole-deck run. The model takes the ring's gain about the vc where this run locks, from a
second ring run about that vc when it lies more than 25 mV from vdd/2. At ss_hot the worst
difference comes at the end of the run (396 ns): after the step has settled, the transistors' phase
error drifts by about -0.05 ps a ns from 100 ns on, to -13 ps at 392 ns, while the model's decays to
2 ps. The cause of that drift was not run down (doc/failures.rst, "Open"). On the design before the
reference chain changed the same bench gave 9.84, 8.32 and 13.28 %, with the worst at ff_cold late in
the run, where the whole deck's ring still drifted a few ppm a ns after its start (doc/failures.rst,
"Agreement at ff_cold read the ring's drift after the start").

Logic (bench logic: rtl/ with the real-number models of rnm/ in Verilator, 52 self-checking cases at
the typical parameters, which rnm/typical.py writes from the model bench's tt fit; bench reset:
Icarus): 0 failures in 52 cases, the case where calibration cannot succeed ends with cal_err set,
and 0 of 33 output bits are unknown after reset. One case is a listed miss (signoff/pending,
logic_case_ramp_kv06), which the bench prints and does not count. The cases include a ring whose
tail settles with a 2.2 µs time constant at N = 12 to 18 (lock at 15.6 µs with no register write)
and the band override set where the loop cannot lock (no search and no restart, lol set). With the
tracking step reversed (tests/faults/logic_track_direction.patch) the ramp case fails.

Logic flow (bench flow: flow/run.py takes rtl/ through the stock OpenROAD flow for asap7 in
`$FLOW_HOME`, synthesised on the slow library and repaired at the slow and fast corners, with clk_ref
at 4 ns, clk_fb at 1.43 ns, a 5 % derate on cells and nets and the clock crossings held to one
feedback period; then one OpenSTA session a corner on the routed database with its extracted
parasitics; `signoff sim signoff/pll.toml flow` on commit 862bc75, and the same figures in the
clean-clone CI run of commit 0542bdc):

| Figure | Limit | Slow | Fast |
|---|---|---|---|
| violations after detailed routing | 0 | 0 | |
| worst setup slack (ns) | ≥ 0 | 0.408 | 0.524 |
| worst hold slack (ns) | ≥ 0 | 0.051 | 0.023 |
| derate applied, early and late, measured on the worst register paths (%) | ≥ 5 | 5.0 | 5.0 |
| cells, die area (µm²) | | 1833, 677 | |
| power at 250 MHz, typical library, OpenSTA's default activity (µW) | | 132 | |

The flow's own `make lvs` fails as installed, so the script stops at `make finish`. The signoff sim
run took 5.5 CPU minutes with two threads; the bench now runs on one.

Filter budget (model arithmetic, `python3 model/budget.py`): R1 = 33 kΩ, C1 = 771.7 pF, C2 = 33.55 pF
and 771.7/30 = 25.72 pF, inside the specification's rows.

The rows that are not met yet, and the parts not yet built, are listed in signoff/pending, which CI
prints at the end of every run. The transient of the tt whole run is in doc/lock_tt.png (``make
lock-plot``), the tuning curves at tt in doc/vco_tuning.png and the band nearest 4 GHz over the
judged span with its local slope at -40 and 125 °C in doc/vco_tuning_slope.png (``make vco-plot``;
the whole run and the oscillator bench at tt on the design of commit 83bbc44, transistors).

## Running

| Command | What it does |
|---|---|
| `make test` | the Python tests, the pump pair's layout, then `signoff run` on every configuration in signoff/ (pll and cp_pair), then signoff/pending |
| `make lock`, `make vco`, `make bank`, `make search`, `make pfdcp`, `make vcwin`, `make model`, `make agree` | one bench at the typical corner (`CORNER=ss_hot` for another) |
| `make lock-whole CORNER=tt` | the whole transistor lock run, 200 reference cycles, outside CI |
| `make lock-plot COMMIT=...`, `make vco-plot` | doc/lock_tt.png from the tt whole run, and the tuning curves at tt; both need matplotlib and Pillow, which CI does not install |
| `make start-sweep` | the start-state sweep of the whole deck's start (doc/start_sweep.rst), outside CI |
| `make rnm-typical` | rewrites rnm/params_typical.json, the logic bench's parameters, from the tt fit |
| `make logic`, `make reset`, `make logic-unit`, `make logic-lint` | the logic bench, the reset test, the logic's own unit check, lint and synthesis check |
| `make budget` | the filter budget |
| `make blocks`, `make crossings`, `make vco-crossings` | every block testbench at the three corners, and at ss -40 °C and ff 125 °C 0.665 V; the oscillator bench at both crossings |
| `make runtime` | points and wall time of a 20 ns slice of the whole deck at each corner |
| `make layout`, `make layout-plot` | the pump pair's layout (build/layout/cp_pair.gds) and its plot in doc/ |
| `make wires` | the doubled-wire study: the committed design at wscale 1 and 2, then doc/wires_table.rst (outside CI) |

`.ci/run` installs what CI uses and runs `make test`.

### What a machine needs

CI needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with the OSDI
BSIM-CMG and PSP models, the ASAP7 and SG13G2 kits under `$PDK_ROOT`, the OpenROAD flow scripts
with their asap7 platform under `$FLOW_HOME`, Magic, KLayout, Verilator, Icarus Verilog and Yosys.
`.ci/run` checks for each before it starts and installs the Python packages (pytest, numpy).

Without them, the Python model and its tests still run: `python3 -m pytest -q tests` needs only
Python 3.11 with numpy and pytest, apart from the two real-number builds in tests/test_rnm.py,
which need Verilator. `python3 model/budget.py` and `python3 model/loop.py` need nothing else.

The last line of `signoff run` is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list.

## Logic

The logic (rtl/, doc/logic.rst) runs on the reference clock. It enables the bias, waits 512 cycles,
enables the ring, presets vc to Vref with the detector disabled, and counts at the start code until
two successive counts agree within one (at most four extra counts), so that no search runs on a
settling ring. It then runs a binary band search that accepts a code when it and its faster
neighbour bracket the target count; a first search after bias_en that fails is repeated at once,
with the preset held, before cal_err stands. It then closes the loop, watches a running sum of the
feedback count over 64-cycle windows for lock, and tracks drift one band code at a time from the
window comparators while locked. While the band override is set nothing searches or restarts, and
lol reports the loop.

The logic's pins and registers are in doc/logic.rst, and the pins and registers that an integrator
wires are in the datasheet (doc/datasheet.rst).

## Blocks

| Block | File | Design |
|---|---|---|
| pfd | spice/pfd.sp | tristate PFD with dynamic flip-flops, a delayed reset of about 110 ps loaded by a long inverter's gate, and en that holds both in reset |
| cp_int | spice/cp_int.sp | 5 µA pump switched at the mirror gates, MOS charge tanks on the bias gates and MOS dummy switches against the switches' feedthrough (drain tied to source), output devices stacked off while en is low |
| cp_lp | spice/cp_lp.sp | 150 µA pump from a 30:1 fin ratio, gate-switched, MOS charge tanks on the bias gates and MOS dummy switches, output held at Vref by the op-amp, output devices stacked off while en is low |
| opamp | spice/opamp.sp | two-stage Miller op-amp, NMOS input pair in weak inversion |
| lpf | spice/lpf.sp | R1 = 3.3 kΩ ‖ C1 = 1.2 pF, C2 = 2.0 pF, transmission-gate preset across C2 |
| vco | spice/vco.sp | four pseudo-differential stages with latch pairs, a 7-bit switched-capacitor bank on every node, tail set by ibias and vc: ibias's 0.73 mA into a 1000-fin diode at 300 nm, mirrored 8.84 : 1 by an 8840-fin tail mirror through a 480 kΩ, 20 pF filter (about 15 kHz), with a copy of the filter scaled by the fin ratio on the diode's gate against the mirror's gate leakage; vc drives a degenerated NMOS in the tail and a degenerated PMOS that feeds the tail node from the supply, so one of them conducts over the whole judged span; both filters are bypassed while en is low and about 0.5 µs after, so the first band trial sees the final tail current |
| div2 | spice/div2.sp | TSPC divide-by-2 |
| div69 | spice/div69.sp | 2/3 prescaler and 3/4 counter, N = 6 + m0 + 2·m1 |
| outbuf | spice/outbuf.sp | AC-coupled, self-biased receiver that restores outq's swing (tail voltage to vdd) about its own threshold, enable latched while the receiver's output is low (glitch-free gating), NAND and a tapered inverter chain into 30 fF |
| bias | spice/bias.sp | beta multiplier (current goes as 1/R) with a core of 900 and 7200 fins at 150 nm and a start-up held on until the core conducts; outputs from PMOS mirrors at 300 nm degenerated by resistors, which match for far fewer fins than weakly inverted mirrors; the ring's 0.73 mA reference about 58 % PTAT from a 2298-fin output and the rest from a Vsg/R half that needs no mirror; the pump references about two thirds PTAT and one third Vgs/R, the op-amp's PTAT; vref from a filtered divider |
| vcwin | spice/vcwin.sp | two clocked comparators on vc at 0.33 and 0.67 of vdd from a resistor ladder, sampled on the reference |
| pll | spice/pll.sp | the top level: wiring and the inter-block wire loads; the output buffer has its own enable (out_en) |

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

## Drawn pump pair (SG13G2)

The two pumps are also drawn, as one cell cp_pair on SG13G2's 1.2 V devices (sg13_lv_nmos,
sg13_lv_pmos), since they are what sets this loop apart. The schematic sg13g2/cp_pair.sp keeps the
topology of cp_int and cp_lp with sizes chosen for this kit: one 400 µA reference feeds a 5 µA
integration pump and a 160 µA lowpass pump, so B comes from finger counts alone, and the tanks and
dummy switches are MOS devices with drain tied to source. The Magic script sg13g2/cp_pair.tcl draws
it (`make layout`): every ratioed mirror is a common-centroid array with dummies at its row ends,
each row sits in its own guard ring, and every port is labelled on metal3 in the top cell. Its
configuration, signoff/cp_pair.toml, includes the locked rows of signoff/cp_pair.limits.toml. The
design note is doc/cp_pair.rst and the layout note doc/cp_pair_layout.rst.

![cp_pair layout](doc/cp_pair_layout.png)

The plot is the drawn cell (the GDS that `make layout` writes, rendered by `make layout-plot`): the
reference mirror's eleven rows at the bottom, the tanks, enable and switch rows above them, and the
lowpass and integration source arrays near the top.

Rows on the extracted layout (signoff's Magic extraction with wiring capacitance, bench pumps, from
`signoff run signoff/cp_pair.toml -j 2` on this machine, SIGNOFF PASS; 20 mismatch samples at tt).
Where two values are given, the first is up and the second down.

| Figure | Limit | tt | ss_hot | ff_cold | 20 samples, tt |
|---|---|---|---|---|---|
| lowpass over integration current, B | 28.5 to 31.5 | 29.97, 30.02 | 28.80, 29.41 | 30.87, 30.73 | |
| integration current deviation over 0.2 to 0.8 vdd (%) | ≤ 10 | 6.82, 7.57 | 7.00, 8.49 | 7.35, 8.75 | |
| integration charge slope error against the UP-DN offset (%) | ≤ 10 | 7.99, 3.21 | 8.01, 0.43 | 7.25, 4.28 | |
| zero-charge UP-DN offset (ps) | ≤ 50 | 4.8 | 27.7 | 9.3 | 11.8 |
| lowpass up-down mismatch (%) | ≤ 5 | 0.47 | 2.82 | 3.17 | 2.73 |
| lowpass pulsed charge slope, the smaller of up and down (%) | ≥ 80 (own row) | 85.7 | 91.5 | 83.8 | |
| area (µm²) | | 30 193 | | | |

DRC (the kit's KLayout deck) finds no error and LVS matches all 43 devices and 10 ports. With the
guard rings' taps to the rails left out (tests/faults/cp_pair_rings_untied.patch) LVS fails, which
CI's fault check confirms. The pair draws about 1.25 mW, most of it in the 400 µA reference and
the lowpass branches, which must restore the gate charge that every pulse takes from them
(doc/failures.rst).

## Layout of the project

spice/ (blocks), sg13g2/ (the drawn pump pair's schematic, layout script and plot script), benches/ (bench scripts and decks, benches/blocks/ for block testbenches,
benches/dev/ for the behavioural stand-ins used while closing the loop), model/ (budget, loop, fit,
jitter estimate), rnm/ (real-number models), rtl/ (logic), tb/ (logic bench, reset test, unit
check), signoff/ (configuration, locked limits, pending list), tests/ (cases/, fixtures/, faults/),
doc/.
