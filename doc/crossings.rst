Crossing runs
=============

Each block testbench in benches/blocks/ was run once outside CI at the three corners and at the two
crossings that the specification's ranges allow: ss at -40 °C and 0.665 V (``blockrun.py DECK ss_hot
--temp -40``) and ff at 125 °C and 0.665 V (``blockrun.py DECK ff_cold --temp 125 --vdd 0.665``).
``make blocks`` and ``make crossings`` repeat them. The figures below are from those runs on the
schematic netlists. The oscillator and the whole loop were not run at the crossings.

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

The div2 row was taken before div2 got its clock receiver (doc/failures.rst). With the receiver,
div2_tb.sp was run again at all five conditions and divides by 2.00 at every frequency of its sweep
(1.5 to 14 GHz), and div2_ring_tb.sp, which clocks it like the ring with a low level of 0.29 V,
divides by 2.00 at all five. The div69 figures come from its own testbench, clocked at full swing.
