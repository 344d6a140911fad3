Crossing runs
=============

The latest runs of every block testbench at the three corners and the three crossings, on commit
b5c6c72 (the ring's reference chain sized for matching; ``make blocks`` and ``make crossings`` run
through benches/blockrun.py outside CI, three to five at a time on this machine), are tabled in
doc/crossings_table.rst, which ``make crossings-table`` writes. All 84 runs left their figures. The
ring's start testbench, which failed to find its operating point at ff_cold and ff 125 °C 0.665 V
on commit 0f0e750, now runs at all six conditions with the first trial within 0.34 % of the settled
frequency (doc/failures.rst). The ring's own testbench (vco_tb.sp), which left no figures at commit
0f0e750, now takes its reference from the bias block, since the ring's 1000-fin diode takes 0.73 mA
and no longer a 5 µA source. The sections below record the earlier runs and their findings.

Each block testbench in benches/blocks/ was run once outside CI at the three corners and at the two
crossings that the specification's ranges allow: ss at -40 °C and 0.665 V (``blockrun.py DECK ss_hot
--temp -40``) and ff at 125 °C and 0.665 V (``blockrun.py DECK ff_cold --temp 125 --vdd 0.665``).
``make blocks`` and ``make crossings`` repeat them. The figures below are from those runs on the
schematic netlists. The whole loop's start and the model bench at the crossings are described below.

.. list-table::
   :header-rows: 1

   * - Block
     - tt
     - ss_hot
     - ff_cold
     - ss -40 °C
     - ff 125 °C 0.665 V
   * - pfd reset pulse (ps)
     - 108
     - 120
     - 104
     - 111
     - 113
   * - cp_int up current at out 0.50 V (µA, budget within 10 % of 5)
     - 4.67
     - 4.68
     - 4.69
     - 4.40 (miss, -11.9 %)
     - 4.83
   * - cp_int down current at out 0.15 V (µA)
     - 4.60
     - 4.61
     - 4.57
     - 4.54
     - 4.67
   * - cp_lp up and down mismatch (%)
     - 1.1
     - -1.1
     - 3.7
     - -3.0
     - 3.3
   * - op-amp gain (dB) and unity-gain frequency (MHz)
     - 57.2, 600
     - 47.3, 381
     - 62.3, 903
     - 59.7, 596
     - 50.9, 548
   * - op-amp phase margin in the filter's feedback (°)
     - 91
     - 91
     - 89
     - 95
     - 87
   * - bias output current (µA)
     - 5.01 to 5.08
     - 5.63 to 5.75
     - 4.93 to 4.99
     - 3.18 to 3.22
     - 8.51 to 8.68
   * - div2 and div69 divide correctly up to (GHz, top of the sweep)
     - 14, 9
     - 14, 9
     - 14, 9
     - 14, 9
     - 14, 9
   * - outbuf duty cycle into 30 fF, 3 to 6.5 GHz (%)
     - 50.2 to 50.5
     - 49.1 to 49.8
     - 50.6 to 51.1
     - 50.2 to 50.3
     - 50.3 to 50.6

The integration pump's up current misses its 10 % budget at ss -40 °C with out at 0.50 V, because the
output device leaves saturation with 0.165 V across it. Doubling its fins moved the ff 125 °C case to
+11.7 %, so the single-device mirror stays and the case is listed (pending row cp_int_cold).

With the pumps' MOS charge tanks and dummy switches back in place of capacitors (doc/failures.rst),
cp_int_tb.sp, cp_lp_tb.sp and pfd_tb.sp were run again at all five conditions. At ss -40 °C and
ff 125 °C 0.665 V the integration pump's up current at out 0.50 V is 4.41 and 4.82 µA, its down
current at out 0.15 V 4.55 and 4.68 µA, and the lowpass pump's up and down mismatch -2.8 and +3.3 %.
The reset pulse is 111.5 and 112.9 ps. Every figure moved by under 1 % from the capacitor version,
and the integration pump turns on 2 to 4 ps sooner.

The div2 row was taken before div2 got its clock receiver (doc/failures.rst). With the receiver,
div2_tb.sp was run again at all five conditions and divides by 2.00 at every frequency of its sweep
(1.5 to 14 GHz), and div2_ring_tb.sp, which clocks it like the ring with a low level of 0.29 V,
divides by 2.00 at all five. The div69 figures come from its own testbench, clocked at full swing.

Later block runs
----------------

The window comparators, the gated output buffer, the bias start-up and the ring's tail-filter bypass
were added after the table above. All runs are ``python3 benches/blockrun.py DECK CORNER [--temp T]
[--vdd V]`` on transistors, with the design as committed.

.. list-table::
   :header-rows: 1

   * - Block
     - tt
     - ss_hot
     - ff_cold
     - ss -40 °C
     - ff 125 °C 0.665 V
   * - bias start-up, held on until the core conducts, on a 10 µs supply ramp with en high:
       final ring reference current (µA) and vdd at which it starts (bias_start_tb.sp, with the
       half-PTAT, half-Vgs/R outputs)
     - 4.81, 0.264 V
     - 4.44, 0.225 V
     - 5.67, 0.288 V
     - 3.81, 0.312 V
     - 6.49, 0.192 V
   * - the same start-up with en rising at 0.665 V: time to 1 µA (ps)
     - 112
     - 119
     - 97
     - 129
     - 90
   * - bias outputs iint, ilp, iamp, ivco (µA, bias_tb.sp)
     - 5.59, 5.67, 5.02, 4.81
     - 5.08, 5.18, 5.65, 4.44
     - 6.65, 6.73, 4.94, 5.67
     - 4.47, 4.53, 3.19, 3.81
     - 7.42, 7.56, 8.54, 6.49
   * - vcwin thresholds (× vdd) and window (mV, vcwin_tb.sp)
     - 0.669, 0.331, 237
     - 0.669, 0.331, 225
     - 0.669, 0.331, 248
     - 0.669, 0.331, 225
     - 0.669, 0.332, 224
   * - ring start from the sequencer's enables, code 64: deviation from the final frequency over the
       first trial's window, and the worst 32-cycle deviation in it (%, half a band step is 0.7;
       ring_start_tb.sp)
     - -0.21, 0.23
     - -0.01, 0.15
     - -0.59, 0.59
     - -0.34, 0.42
     - 0.01, 0.06
   * - search deck with the detector disabled: net pump charge (fC) and vc distance from vref (mV)
       over 160 cycles (benches/search.sp)
     - 0.034, 0.23
     - 0.058, 0.67
     - 0.056, 0.13
     - 0.019, 0.19 (0.028, 0.13 at 0.735 V)
     - 0.091, 0.57
   * - outbuf driven at the ring's levels (tail voltage to vdd, the ring's edges, 200 Ω), 3 to
       6.5 GHz: duty (%, outbuf_tb.sp, with the restoring receiver)
     - 50.28 to 50.41
     - 48.74 to 49.78
     - 50.79 to 51.04
     - 50.20 to 50.44
     - 50.33 to 50.42
   * - the same with en toggled at random phases against 4 GHz: narrowest gated pulse (ps), runts
     - 125.0, 0
     - 121.6, 0
     - 126.8, 0
     - 124.8, 0
     - 124.8, 0

At ff 125 °C 0.665 V both bias decks used to stop 0.7 ps into the en edge under the trapezoidal rule.
Their en sources now carry a point every 2.5 ps through the edge, which holds the step there, and
both run at all five conditions (doc/failures.rst). The ring start runs with the bias wait of 512
cycles, the tail-filter bypass and the shared start (a current kick at vco_en). The ring's own
testbench (vco_tb.sp) and div2 clocked like the ring (div2_ring_tb.sp, 2.00 at every condition) were
run again at all five with the bypass in place.

The loop itself was run at the crossings in two ways. The start sweep (doc/start_sweep.rst) starts
the whole deck at 84 states at each crossing, and all start (commit 8e52651). The model bench's fit runs at -40 and 125 °C at the corner's own process and
supply, so at ss_hot it covers ss -40 °C 0.665 V and at ff_cold ff 125 °C 0.735 V. It was run
outside signoff at the other two supplies as well (blockrun.local_signoff with the ss_hot and ff_cold
models and passives at 0.735 and 0.665 V, the design at commit b2da455; model, fitted on
transistors):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss 0.735 V
     - ff 0.665 V
   * - bandwidth (MHz, rows 3 to 10)
     - 4.36 to 8.90
     - 3.81 to 8.03
   * - smallest phase margin (°)
     - 67.7
     - 68.9
   * - loop gain against nominal
     - 0.88 to 1.86
     - 0.74 to 1.62
   * - local slope spread (row ≤ 2.4)
     - 1.95
     - 2.17
   * - cold start (µs), ramp drops, ramp peak (ps), steps in the stepping ramp
     - 8.95, 0, 150, 1
     - 8.95, 0, 83, 2

The comparator mismatch bench gave a margin of 95 mV at ss -40 °C 0.665 V with the ring before its
vc path changed.

The oscillator bench (benches/vco.py, transistors) was run at both crossings on the ring's reference
chain sized for matching (``make vco-crossings`` on the design of commit a6d8780, on this machine; 10.2
and 6.8 CPU minutes). Its slope runs are made at -40 and 125 °C at the crossing's process and supply,
so the spread below covers both temperature ends there.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss -40 °C 0.665 V
     - ff 125 °C 0.665 V
   * - lowest frequency, code 127 (GHz, row ≤ 3.0)
     - 1.37
     - 2.78
   * - highest frequency, code 0 (GHz, row ≥ 4.5)
     - 4.88
     - 7.78
   * - smallest adjacent-band overlap (%)
     - 79.8
     - 79.0
   * - largest band step (%, budget 1.6)
     - 1.63 (over budget)
     - 1.24
   * - gain at the band nearest 4 GHz (GHz/V, band)
     - 1.41, 11
     - 1.10, 70
   * - slope spread over the judged span, worse end (row ≤ 2.4)
     - 1.98 (0.57 to 1.12 GHz/V at 125 °C)
     - 2.09 (0.58 to 1.21 GHz/V at 125 °C)
   * - clk_out duty at the codes nearest 3.0 and 4.5 GHz (%, rows 45 to 55), shortest pulse (ps)
     - 50.1 to 50.2, 111
     - 50.4 to 50.5, 110

On the design of commit b2da455, before the reference chain changed, the same runs gave 1.38 and
2.76 GHz at the bank's ends, a largest step of 1.62 and 1.23 % and a slope spread of 1.97 and 2.08.

The band plan holds at both crossings. At ss -40 °C the largest band step (code 7 to 8) is just over
its budget, as it was before the vc path changed; the bank bench carries the coverage at both
crossings and both supplies as rows.
