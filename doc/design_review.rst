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
