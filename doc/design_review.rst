Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and a
second set of cases came from another reading of the plan. Each case that held is kept here with the
test or run that covers it. "Not built yet" means the covering part is on the pending list
(signoff/pending), and the rule is written into that part's description.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR-1
     - A band search that accepts only ±1 count of 128 sets the error flag on 17 to 26 % of healthy
       start-ups at tt, N = 16, since one band step is 1.3 to 2.8 counts.
     - high
     - Accept the code when it and its faster neighbour bracket the target, both measured. The loop
       closes after every search.
     - Not built yet: logic bench with the ring offset swept across one band step at each channel
       (doc/logic.rst).
   * - DR-2
     - With the pumps always on, the lowpass path alone locks each trial band during the search, so the
       search ends up to 7 % off.
     - high
     - The PFD has an en input that holds both flip-flops in reset (spice/pfd.sp). The ring has its
       own ibias input.
     - search bench (transistors): preset on, en low, fb 5 % off for 160 cycles; rows search_charge and
       search_vc. The RNM assertion is not built yet.
   * - DR-3
     - Phase margin 54.7 ° at ff_cold with 0.1 pF on vc and gain × 0.6.
     - high
     - C1 = 1.2 pF, C2 = 2.0 pF; pump reference from the beta multiplier so I·R1 holds.
     - tests/test_loop.py sweeps the three rscale and cscale pairs, gain × 0.7 and × 1.7, and 0 and
       0.1 pF on vc. The model bench rows are not built yet.
   * - DR-4
     - A 2.4 to 5.8 GHz band plan misses coverage at ff_cold and ss_hot once cscale and supply act.
     - high
     - 2.1 to 6.1 GHz at tt, bank capacitors written {C*cscale}, 7-bit bank.
     - vco bench at tt, ss_hot and ff_cold (coverage_low, coverage_high, band_overlap); crossing runs
       (make crossings).
   * - DR-5
     - A 2 mW ring cannot meet the jitter row at a realistic figure of merit.
     - medium
     - About 5 mW in the ring, starving devices at twice the minimum length.
     - Ring power from the vco bench. The jitter row is not built yet.
   * - DR-6
     - A frequency-only lock detector misses slow cycle slips.
     - medium
     - Running sum of (count - 64) over contiguous windows.
     - Not built yet: logic-bench case with the ring model 1 % off target.
   * - DR-7
     - A 140 mV tracking window barely holds one band step plus comparator offsets, so the band toggles.
     - medium
     - Window 0.33 to 0.67 of vdd, centred on Vref.
     - The vco bench judges coverage and overlap over this window. vcwin and its mismatch run are not
       built yet.
   * - DR-8
     - Only the ring moved with temperature in the ramp model, so the band-step peak read low.
     - medium
     - Every temperature-dependent parameter is fitted at -40 and 125 °C.
     - Not built yet: model bench.
   * - DR-9
     - With a 1 ps step the transistor lock run could take 50 to 100 minutes a corner.
     - medium
     - Time a 20 ns slice at each corner before fixing run lengths.
     - make runtime, recorded in doc/runtime.rst. The lock bench prints its wall time and point count.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R2-1
     - The ring's current is scaled from a 5 µA reference. Bias noise within the loop bandwidth
       moves the ring's frequency, and the jitter estimate counted only the ring, pumps, op-amp, R1,
       dividers and PFD, so it could pass while the circuit misses 5 ps.
     - high
     - The ring's bias line is filtered inside the vco block (160 kΩ and 10 pF, about 100 kHz), so
       bias noise above that is cut before it reaches the tail. The bias block's own noise is
       24 nA rms over 10 kHz to 100 MHz at tt (bias testbench, .noise). The estimate must add the
       bias noise through ivco and the pump references (doc/model.rst).
     - Not built yet: the jitter estimate. Pending row review_bias_noise.
   * - R2-2
     - A frequency counter started and stopped for each window reads 63, 64 or 65 in lock at random,
       so the lock detector's running sum walks off and drops locked. A dead feedback clock leaves
       locked high.
     - high
     - A free-running Gray-code feedback counter sampled into the reference domain, with successive
       samples subtracted (doc/logic.rst).
     - Not built yet: the logic. Pending row review_counter_windows.
   * - R2-3
     - Nothing restarts the band search after a write of msel or a loss of lock, so the PLL can stay
       at the wrong frequency with cal_err clear.
     - high
     - A full search on every write of msel and when lock has not returned in 64 windows after lol
       or a search (doc/logic.rst).
     - Not built yet: the logic. Pending row review_search_restart.
   * - R2-4
     - Bandwidth is judged near Vref, while drift tracking lets vc sit at either edge of the tracking
       window, where the ring's gain differs.
     - medium
     - The case holds on transistors. At the band nearest 4 GHz the ring's gain over the lower half of the window is 0.86 of its whole-window gain at tt and 0.84 at ff_cold, and the whole-window gain is 0.46 GHz/V at ss_hot against 1.01 at tt (oscillator bench, vco.py at each corner). At ss_hot the loop gain is then about × 0.5 of nominal, outside the × 0.7 to × 1.7 that the loop model was checked over. The ring needs more gain at the slow corner. The model must fit the gain across the window and
       report the worst bandwidth and margin over it (doc/model.rst).
     - Oscillator bench figures kvco_lower_half and kvco_upper_half at every corner. The model bench
       is not built yet. Pending row review_bandwidth_window.
