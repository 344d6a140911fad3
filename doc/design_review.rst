Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. A
second set of cases came from another reading of the plan, a third from a review of the first
all-transistor loop, a fourth from a review of the revised plan, a fifth from a review of the second
loop and a sixth from a review of the plan revised after it. Each case that held is kept here
with its fix and the test or run that covers it. Where the cover is a row, it is judged by
``signoff run signoff/pll.toml`` at every corner. Where a case is still open, its row in
signoff/pending says what is missing.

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
     - The search accepts the code when it and its faster neighbour bracket the target, both
       measured (rtl/band_search.sv). The loop closes after every search.
     - Logic bench (tb/logic): the ring offset swept across one band step in eighths at each of the
       four channels, lock within 20 µs and cal_err low in all 32 runs; row logic_bench.
   * - DR-2
     - With the pumps always on, the lowpass path alone locks each trial band during the search, so
       the search ends up to 7 % off.
     - high
     - The PFD has an en input that holds both flip-flops in reset, driven by cp_en.
     - search bench (transistors, rows search_charge and search_vc); the pump model's assertion that
       no charge flows while cp_en is low, which runs in every logic-bench case.
   * - DR-3
     - Phase margin 54.7 ° at ff_cold with 0.1 pF on vc and gain × 0.6.
     - high
     - C1 = 1.2 pF, C2 = 2.0 pF; pump reference from the beta multiplier so I·R1 holds.
     - tests/test_loop.py; the model bench's bandwidth_low, bandwidth_high and phase_margin rows from
       the fitted blocks at every corner; the C1 fault (tests/faults/lpf_c1_tenfold.patch) fails
       phase_margin.
   * - DR-4
     - A 2.4 to 5.8 GHz band plan misses coverage at ff_cold and ss_hot once cscale and supply act.
     - high
     - 2.1 to 6.1 GHz at tt, bank capacitors written {C*cscale}, 7-bit bank.
     - vco bench at every corner (coverage_low, coverage_high, band_overlap); the bank bench's
       crossing rows (below, L-6 and L-7).
   * - DR-5
     - A 2 mW ring cannot meet the jitter row at a realistic figure of merit.
     - medium
     - About 5 mW in the ring, starving devices at twice the minimum length.
     - The jitter row of the model bench (model/noise.py, an estimate from simulated sensitivities
       and device noise) at every corner, worst channel.
   * - DR-6
     - A frequency-only lock detector misses slow cycle slips.
     - medium
     - Running sum of (count - 64) over contiguous windows (rtl/lock_detect.sv).
     - Logic bench case beyond_end: the ring 1 % beyond the end band, locked never sets and lol
       asserts within 8 windows.
   * - DR-7
     - A 140 mV tracking window barely holds one band step plus comparator offsets, so the band
       toggles.
     - medium
     - Window 0.33 to 0.67 of vdd, centred on Vref (spice/vcwin.sp).
     - Logic bench case ramp_kv06 (Kvco × 0.6, the largest step, no reversal); the vcwin mismatch
       bench (20 seeds), row vcwin_margin.
   * - DR-8
     - Only the ring moved with temperature in the ramp model, so the band-step peak read low.
     - medium
     - Every temperature-dependent parameter is fitted at -40 and 125 °C (model/fit.py).
     - Model bench: bandwidth and margin at both temperature ends at every corner, and the ramp with
       every fitted parameter interpolated.
   * - DR-9
     - With a 1 ps step the transistor lock run could take 50 to 100 minutes a corner.
     - medium
     - Time a slice at each corner before fixing run lengths; the two-run lock form.
     - doc/runtime.rst, with the cost table that every bench was sized from.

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
     - Bias noise within the loop bandwidth moves the ring's frequency, and the jitter estimate did
       not count it.
     - high
     - The ring's bias line is filtered inside the vco block, and the estimate carries the bias
       block's noise into the ring, the pumps and the op-amp as sources of their own.
     - The jitter estimate's table of sources at every corner (model/noise.py, doc/noise.rst).
   * - R2-2
     - A frequency counter started and stopped for each window reads 63, 64 or 65 in lock at random,
       and a dead feedback clock leaves locked high.
     - high
     - A free-running Gray-code feedback counter sampled into the reference domain, with successive
       samples subtracted (rtl/fb_counter.sv).
     - Logic bench cases aligned_jitter (200 windows, locked holds) and dead_fb (locked drops).
   * - R2-3
     - Nothing restarts the band search after a write of msel or a loss of lock.
     - high
     - A full search on every write of msel and when lock has not returned in 64 windows.
     - Logic bench cases msel_write and relock.
   * - R2-4
     - Bandwidth is judged near Vref, while drift tracking lets vc sit at either edge of the window.
     - medium
     - The fit measures the ring's gain over both halves of the window at each channel's band.
     - Model bench rows bandwidth_low, bandwidth_high and phase_margin over N = 12 to 18, both window
       halves and both temperature ends.

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - L-1
     - At ff_cold the whole lock deck stopped with "Timestep too small" at 0.4 ns, and the bench
       retried at a smaller step.
     - high
     - The causes were the start (the ring's outputs held near mid-supply, divider start levels
       exactly at the rails, nodes behind off devices with no DC path) and div2 stalling at steps
       above 4.5 ps. Every whole deck now starts one way (S-5): a current kick, legal divider,
       latch and div2 output states 2 % inside the rails, a 1e10 shunt on every node, and KLU,
       which keeps the pumps' MOS tanks and dummies. The deck takes the ring's 2.5 ps step. The
       retry, the extra Newton iterations and the µV moves of vc are gone.
     - Lock bench at ff_cold with no retry; the start sweep (``make start-sweep``,
       doc/start_sweep.rst); ``make lock-whole CORNER=ff_cold`` (doc/runtime.rst).
   * - L-2
     - The loop gain Icp·R1·Kvco/N fell to × 0.5 of nominal at ss_hot and about × 0.35 at ss and
       -40 °C.
     - high
     - The ring's reference is half PTAT and half Vgs/R (L-7). The ring's vc path is a
       complementary pair (P-1), whose slope falls about 1.4 times from -40 to 125 °C, and both pump
       references take 12 fins of PTAT current and 10 fins of the same Vgs/R current, so the pump
       current rises as much and B holds. The fitted gain at the local slopes over the judged span
       is × 0.64 to × 1.89 over the corners, channels and temperature ends, outside the × 0.7 to
       × 1.7 budget, while the bandwidth rows hold (model bench, doc/failures.rst).
     - Model bench rows from the fitted gain over N, the judged span and both temperature ends; the
       project's rows loop_gain_low and loop_gain_high (pending with their attempts).
   * - L-3
     - CI took about 70 minutes on eight cores, mostly the whole-transistor lock run and the bank
       sweep with two ngspice at once.
     - high
     - The two-run lock form, one ngspice at a time in every bench, a continuous oscillator sweep,
       and the band-bit fault on the short bank bench.
     - doc/runtime.rst: every bench's time at each corner and the sum.
   * - L-4
     - The ring with its bias and loads was written twice, with different step limits.
     - medium
     - One deck builder, benches/ring.py, with one step limit, used by the vco, bank, lock, fit,
       noise and agree benches.
     - The bench code.
   * - L-5
     - The bias starts from a single kick when en rises, and nothing tests a slow supply ramp.
     - medium
     - The start-up is held on through a 2 MΩ pull-up until the core conducts. The fit's
       bias-start deck, which stalled with it, was a Newton runaway on a large step as the core
       started, and the deck now holds a 2 ps step through the enable edge (doc/failures.rst).
     - Bias start-up testbench (benches/blocks/bias_start_tb.sp) with a 10 µs supply ramp and with en
       rising at 0.665 V, at the three corners and both crossings (doc/crossings.rst).
   * - L-6
     - The oscillator deck did not start at ss -40 °C.
     - high
     - The deck failed because div2's dynamic nodes have no DC solution and the ring's start
       kick broke the first step. benches/ring.py starts div2 from .ic and the ring with a current
       pulse, and the deck starts at every condition tried.
     - The oscillator bench at both crossings (doc/crossings.rst) and the bank bench's crossing rows.
   * - L-7
     - The ring speeds up when hot, so at ff 125 °C 0.665 V the slowest band is 3.27 GHz.
     - high
     - The ring's reference is half PTAT and half Vgs/R and rises 15 % over the range at tt instead
       of 77 %. With the complementary vc path, code 127 at ff 125 °C runs at 2.76 GHz at 0.665 V and
       2.84 GHz at 0.735 V, and code 0 at ss -40 °C at 4.89 and 5.12 GHz (bank bench). The model's
       ramps step the band in the ramp started one code off (P-4). N = 12 at ff 125 °C 0.735 V is
       now reached (channels_unreached is 0 at every corner).
     - The bank bench's rows crossing_ff_hot (code 127 at ff 125 °C, both supplies) and
       crossing_ss_cold (code 0 at ss -40 °C, both supplies); the model's ramp at every corner.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R3-1
     - The ring's tail gate charges through the bias filter from 0 V, so the first search trials read
       slow.
     - high
     - A switch across Rflt (Nbypass in spice/vco.sp), on while vco_en is low and for about 0.5 µs
       after, during a 512-cycle bias wait. Three earlier bypasses moved the tail with the supply or
       doubled its noise (doc/failures.rst). The fourth once left the whole deck without an
       operating point, which the shared start mends (S-5). Over the first trial's window the ring
       runs within 0.02 to 0.59 % of its final frequency at the three corners and both crossings,
       against half a band step (0.7 %).
     - benches/blocks/ring_start_tb.sp at the three corners and both crossings (``make blocks``,
       ``make crossings``); the model bench's cold_start row.
   * - R3-2
     - The revised CI did not fit 200 core-minutes.
     - high
     - A cost table of every bench, benches sized within it, the oscillator's stall found.
     - doc/runtime.rst.
   * - R3-3
     - A pump trim set once at a search cannot hold the loop gain as the die heats and cools.
     - high
     - No trim. The pump references take a share of the Vgs/R current that rises when cold, which
       holds the gain in hardware over temperature (L-2).
     - Model bench rows at both temperature ends with the band set by the calibration.
   * - R3-4
     - Static phase error comes from the integration pump's balance, not the lowpass pump's.
     - medium
     - The pfdcp bench nulls the integration path's net charge, leakage on vc included. The drawn
       SG13G2 pump pair is judged on its integration pump's zero-charge offset and charge slope.
     - pfdcp bench (rows static_phase_error and mismatch_samples); signoff/cp_pair.toml's rows
       int_gain and int_offset (20 samples) on the extracted layout.
   * - R3-5
     - A search runs the ring up to a third fast with clk_out enabled; a calibration that cannot
       succeed restarts forever; a dead reference leaves locked high.
     - medium
     - clk_en from the logic gates the output buffer through a latch that is transparent only while
       its input is low; a failed search is final until msel or a control bit is written; a
       reference-loss detector in the feedback domain clears locked.
     - Logic bench cases clk_gate, calfail and dead_ref; outbuf testbench with en toggled at random
       phases.

Review of the second loop
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S-1
     - At ss_hot the first band search ran while the ring's tail gate still charged, ended at code 0
       with cal_err set, and a failed search was final, so the part never locked without a
       register write. At tt and ff_cold lock came at 27.7 µs.
     - high
     - The tail-filter bypass (R3-1). Before its first trial the search counts at the start code
       until two successive counts agree within one, with at most four extra counts, and the first
       search after bias_en is repeated at once, with the preset held and the detector disabled,
       when it fails or the ring did not settle (rtl/band_search.sv, rtl/sequencer.sv).
     - Row cold_start at every corner (model bench, every channel); the model bench at both
       crossings (doc/model.rst); logic bench cases slow_tail_n12 to slow_tail_n18, a tail that
       settles with 2.2 µs, lock within 20 µs with no register write; the unit testbench's settle
       and repeat checks.
   * - S-2
     - clk_out is driven from outq, whose low level is the ring's tail voltage, and is high 61 to
       66 % of the cycle; outbuf's testbench drove it rail to rail.
     - high
     - outq is AC coupled into an inverter biased through 200 kΩ from its own output and squared by
       a second inverter of the same ratio (spice/outbuf.sp). The enable latch's keeper is weaker
       than its write path, so en is written while the ring is stopped. The oscillator bench gives
       49.6 to 50.5 % and a shortest pulse of 110 ps at the codes nearest 3.0 and 4.5 GHz, at the
       three corners and both crossings. The receiver and buffer join the jitter estimate as a source
       outside the loop.
     - Rows clock_duty_min and clock_duty_max on the oscillator bench (pulse_min_ps printed);
       benches/blocks/outbuf_tb.sp driven at the ring's levels, with duty, stop-and-start and gate
       checks, at the three corners and both crossings (doc/crossings.rst).
   * - S-3
     - The fit hands the loop the mean slope of each half of the window, while vc can rest just
       inside either edge, where the local slope is 28 to 40 % lower when cold.
     - high
     - The fit runs every channel's band at nine levels, out to the window's edges moved outward by
       three sigma of the comparators' offsets (31.8 mV), at both temperature ends, and the loop is
       judged at every segment's local slope (model/fit.py, model/loop.py). The real-number ring
       takes the same points as its tuning law, and the agree bench takes its gain about the vc
       where its own run locks. The pumps' references are about two thirds PTAT, so the loop's
       gain holds over temperature.
     - Rows bandwidth_low, bandwidth_high and phase_margin at every corner (model bench);
       tests/test_fit.py and tests/test_loop.py (edges, a peak inside the window, both orders).
   * - S-4
     - The spur is read on a run forced to zero phase error, not where the loop has settled.
     - medium
     - The row takes the worse of two reads where the loop has settled: vc's component at 250 MHz
       over the settling run's last 40 cycles, and over the short transistor run, which now starts
       at its own static phase error, found from three enabled cycles of the whole deck as the agree
       bench finds it (benches/lock.py, benches/lockmeas.py). The bench also prints model/loop.py's
       spur at 100 ps and at that error.
     - Row ref_spur at every corner (lock bench: spur_dbc, spur_settling_dbc, spur_transistor_dbc);
       tests/test_lockmeas.py and tests/test_loop.py.
   * - S-5
     - The lock and agree decks held the ring's outputs at 0.55 and 0.45 of vdd with .ic, and the
       whole deck's operating point failed at many start states at ss_hot and ff_cold.
     - high
     - One start for every deck with the ring and the dividers, written once (ring.start in
       benches/ring.py): a 200 µA, 30 ps kick from outb into out, legal start states of div2 (with
       its outputs), div69 and the comparators' latches 2 % inside the rails, and a 1e10 shunt on
       every node. A 1e12 shunt left every state at ss -40 °C 0.665 V without an operating point
       (doc/failures.rst). The whole decks and the lock bench's settling deck solve with KLU for
       the pumps' MOS tanks. No retry moves vc or the tail gate.
     - The start sweep (``make start-sweep``, 421 states at the three corners and both crossings,
       doc/start_sweep.rst); row model_agreement at every corner; the lock rows; the model bench.
   * - S-6
     - With the band override set where the loop cannot lock, the sequencer restarted every 64
       windows without end and without cal_err.
     - medium
     - While override_en is set nothing searches or restarts, and lol reports the loop.
     - Logic bench case override_far; the unit testbench's override checks.
   * - S-7
     - The logic bench ran on hand-made parameters whose ring started at its final tail current,
       so it could not see S-1.
     - medium
     - rnm/params_typical.json is written by rnm/typical.py from the model bench's tt fit
       (``make rnm-typical``) and says so in its generated_by key.
     - tests/test_rnm.py (the generator); the logic bench.
   * - S-8
     - CI's benches came to about 355 core-minutes on a 2.0 GHz machine against the budget of 200.
     - high
     - The comparator bench solves its operating point once, the agree bench settles 8 ns in
       place of 14 and makes one prerun fewer, and the model bench is about a fifth cheaper (P-2).
       The clean-clone run of commit b6d08b0 summed to about 148 core-minutes on an eight-core AMD
       EPYC, within 200; at the Xeon's ratio that would be 220 to 300 there. The divider that
       would let the ring decks run at 4.5 ps is not built (pending row div2_step).
     - doc/runtime.rst, from the clean-clone run.
   * - S-9
     - The pending row search_crossing_op said the search deck had no operating point at ss -40 °C
       0.735 V, but it ran there.
     - low
     - Row dropped. The search deck runs at ss -40 °C at 0.735 and 0.665 V and at ff 125 °C
       0.665 V with the MOS tanks (0.028, 0.019 and 0.091 fC).
     - The search deck at the crossings (doc/crossings.rst).

Review of the plan revised after the second loop
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - P-1
     - The ring's local slope spreads about 3 : 1 across the window and 10 : 1 across the judged
       span at tt and -40 °C, beyond the × 0.7 to × 1.7 loop-gain budget.
     - high
     - A PMOS on vc feeds the ring's tail node from the supply beside the degenerated NMOS, so one
       device or the other conducts over the whole span (spice/vco.sp). The slope is a hump of
       about 2 : 1, peaking mid-window. The loop gain still spreads beyond × 0.7 to × 1.7 over the
       corners (the budget is not a row), while bandwidth holds 3 to 10 MHz.
     - Project rows slope_spread_ring (oscillator bench, band nearest 4 GHz, both temperature ends)
       and slope_spread_fit (model bench, every channel, both ends), at most 2.4 at every corner;
       the oscillator bench at both crossings (doc/crossings.rst).
   * - P-2
     - Agree at three corners and the revised runs would take CI to 405 to 455 core-minutes on the
       2.0 GHz machine.
     - high
     - The cheap cuts landed with the agree corners: the comparator bench's seven bisection rounds
       as stops of one transient with one operating point, agree's settling cut from 14 to 8 ns
       (the prerun's frequency within 7 to 26 ppm of the longer settling's) with one prerun
       replaced by interpolation, and the model bench's jitter estimate and bias run made cheaper
       with its figures within 0.4 %. The clean-clone run with agree at all three corners summed
       to about 148 core-minutes on an eight-core AMD EPYC, within 200. The tuning curves, the
       ramps, the slope runs and the static-error run of the loop's edges brought it to about 181
       (clean-clone run of commit a1514ac, doc/runtime.rst).
     - doc/runtime.rst from the clean-clone run.
   * - P-3
     - A repeated first search that waited for the 64-window restart would lock at about 31.6 µs.
     - medium
     - The repeat starts on the next cycle with the preset held and no settle check. The logic's
       worst case is 4219 cycles (16.9 µs) plus acquisition (doc/logic.rst).
     - Logic bench slow-tail cases (lock at 15.6 µs); the unit testbench's repeat check.
   * - P-4
     - The ramp rows were judged at N = 16 alone, where the band never stepped, so drift tracking
       never acted in them.
     - medium
     - The ramp runs at every channel and once more started one code off toward the window edge
       that vc came nearest. The rows take the worst of the five runs, and the project's row
       ramp_steps holds the steps of the run started off to at least one.
     - Model bench at every corner (rows ramp_lock, ramp_phase, ramp_steps). With the tracking
       direction reversed (tests/faults/logic_track_direction.patch applied by hand, outside CI) the
       tt ramps drop lock.

Review of the built specification
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - T-1
     - One 2-fin diode set the whole ring's current through a 2700 : 2 mirror, and no bench drew
       mismatch on the ring or its references. A DC run of the bias block and the ring's reference
       devices, each device with its own threshold offset over 20 seeds, spread the ring's tail
       current with σ of 21, 17 and 25 % at tt, ss_hot and ff_cold, so the ring at |mean| + 3 σ ran
       code 0 at 3.19, 3.19 and 2.86 GHz against 4.5 GHz (refchain bench at commit 054eda3). The
       diode's flicker noise and its 160 kΩ filter ahead of the mirror were the largest jitter
       source.
     - high
     - The reference chain is sized for matching and noise (spice/bias.sp, spice/vco.sp): a
       1000-fin diode at 300 nm carries 0.73 mA into an 8840-fin tail mirror (8.84 : 1), the bias
       block's outputs are degenerated PMOS mirrors at 300 nm, the Vsg/R half of the ring's
       reference needs no mirror, and the bias core keeps its density at 900 and 7200 fins. The tail
       filter is 480 kΩ into 20 pF, with a copy scaled by the fin ratio on the diode's gate so that
       the mirror's gate leakage drops alike on both. The bias block draws 0.89 mA more at tt.
     - Project rows coverage_3sigma_high and coverage_3sigma_low (refchain bench at every corner):
       the tail current's σ is 0.72 to 1.24 % and the ring at |mean| + 3 σ runs code 0 at 6.19,
       4.64 and 8.26 GHz and code 127 at 1.97, 1.44 and 2.80 GHz (signoff run on a clean clone of commit 83bbc44).
       The jitter table in doc/noise.rst: the ring's tail gives 0.43, 0.33 and 0.51 ps at tt,
       ss_hot and ff_cold against 0.82, 1.22 and 0.61 ps for the ring's own devices.
   * - Q-3
     - A 2 % 3 σ spread of the ring's frequency could not be met with the diode alone, and the bias
       core and its weakly inverted mirrors spread every output by about 9 % σ.
     - high
     - The chain was budgeted stage by stage with the current each stage costs (doc/failures.rst,
       "Ring's reference chain spread the tail current by 18 to 28 %"). Sizing leaves a 3 σ
       frequency spread of 1.05 to 1.87 % at code 0 and 1.41 to 2.51 % at code 127, against the
       band plan's margins of 4.2 % (code 0 at ss_hot) and 9.8 % (code 127 at ff_cold), so the band
       plan keeps its margins and no coarse range of the ring's current is built.
     - The same coverage rows at |mean| + 3 σ from the 20-seed run at every corner; the spread's
       mean, σ and worst seed are printed by the refchain bench and tabled in README.
