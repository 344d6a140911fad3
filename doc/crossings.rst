Crossing runs
=============

Each block testbench in benches/blocks/ was run once outside CI at the three corners and at the two
crossings that the specification's ranges allow: ss at -40 °C and 0.665 V (``blockrun.py DECK ss_hot
--temp -40``) and ff at 125 °C and 0.665 V (``blockrun.py DECK ff_cold --temp 125 --vdd 0.665``).
``make blocks`` and ``make crossings`` repeat them. The figures below are from those runs on the
schematic netlists. The whole loop was not run at the crossings.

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

After the pumps' charge tanks and dummy switches became capacitors (doc/failures.rst), cp_int_tb.sp
and cp_lp_tb.sp were run again at both crossings. At ss -40 °C and ff 125 °C 0.665 V the integration
pump's up current at out 0.50 V is 4.40 and 4.83 µA, its down current at out 0.15 V 4.54 and 4.67 µA,
and the lowpass pump's up and down mismatch -3.0 and +3.2 %, as in the table above.

The div2 row was taken before div2 got its clock receiver (doc/failures.rst). With the receiver,
div2_tb.sp was run again at all five conditions and divides by 2.00 at every frequency of its sweep
(1.5 to 14 GHz), and div2_ring_tb.sp, which clocks it like the ring with a low level of 0.29 V,
divides by 2.00 at all five. The div69 figures come from its own testbench, clocked at full swing.

Later block runs
----------------

The window comparators and the gated output buffer were added after the table above. A changed ring
start and bias start-up were also built and run at the same five conditions, but they are not in the
design (doc/failures.rst, "Ring start and bias start-up not adopted"), so their rows describe that
candidate, not spice/vco.sp and spice/bias.sp. All runs are ``python3 benches/blockrun.py DECK CORNER
[--temp T] [--vdd V]`` on transistors.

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
     - Timestep too small at the en edge (pending row bias_crossing_trap)
   * - the same start-up with en rising at 0.665 V: time to 1 µA (ps)
     - 111
     - 119
     - 97
     - 129
     - as above
   * - bias outputs iint, ilp, iamp, ivco (µA, bias_tb.sp)
     - 5.59, 5.67, 5.02, 4.81
     - 5.08, 5.18, 5.65, 4.44
     - 6.65, 6.73, 4.94, 5.67
     - 4.47, 4.53, 3.19, 3.81
     - 7.42, 7.55, 8.53, 6.49 with Gear; the trapezoidal rule stops at the en edge
   * - vcwin thresholds (× vdd) and window (mV, vcwin_tb.sp)
     - 0.669, 0.331, 237
     - 0.669, 0.331, 225
     - 0.669, 0.331, 248
     - 0.669, 0.331, 225
     - 0.669, 0.332, 224
   * - outbuf with en toggled at random phases against 4 GHz: narrowest high pulse (ps), runts
       (outbuf_tb.sp)
     - 121.5, 0
     - 124.1, 0
     - 125.2, 0
     - 118.1, 0
     - 121.9, 0

The bias rows come from ``python3 benches/blockrun.py DECK CORNER [--temp T] [--vdd V]`` on the
committed bias. At ff 125 °C 0.665 V both decks stop 0.7 ps into the en edge under the trapezoidal
rule, and bias_tb runs there with Gear or with reltol 1e-4. The ring's start with its tail filter
bypassed during the 512-cycle bias wait is judged by the model's cold start and a kick run at tt;
ring_start_tb.sp has not been rerun at the new spacing (signoff/pending).

The oscillator bench (benches/vco.py, transistors) was run at both crossings on the ring before its
start was changed:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss -40 °C 0.665 V
     - ff 125 °C 0.665 V
   * - lowest frequency, code 127 (GHz, row ≤ 3.0)
     - 1.27
     - 3.26 (miss)
   * - highest frequency, code 0 (GHz, row ≥ 4.5)
     - 4.50
     - 8.64
   * - smallest adjacent-band overlap (%)
     - 77.4
     - 56.1
   * - largest band step (%, budget 1.6)
     - 1.67 (over budget)
     - 1.16
   * - gain at the band nearest 4 GHz (GHz/V, band)
     - 1.28, 5
     - 0.50, 92

The deck now starts at ss -40 °C, once div2 starts from a legal state and the ring from a current
pulse (doc/failures.rst). The ring speeds up when hot, so ff at 125 °C misses the 3.0 GHz row, and
at ss -40 °C the fastest band sits on 4.5 GHz. The bank bench carries both as rows at both supplies.
