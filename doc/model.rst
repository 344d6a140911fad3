Loop model
==========

The loop model is a linear model of the charge-pump loop whose parameters are measured on the
transistor blocks at each corner. model/fit.py measures the blocks and writes fit.json,
model/loop.py judges bandwidth and phase margin from it, and benches/model.py runs both (and the
jitter estimate and the real-number model run when they are present) as the model bench.
model/budget.py stays as the arithmetic of the filter budget (section "Loop filter" of the README).

Linear loop
-----------

model/loop.py holds the open-loop gain

.. math::

   L(s) = \frac{I}{2\pi}\, Z(s)\, \frac{2\pi K_{vco}}{s N}\, e^{-sT}

with the dual-path filter

.. math::

   Z(s) = B\,\frac{R_1}{1 + sR_1C_1}\,\frac{A_0/(1+A_0)}{1 + s/p_a}\,\frac{C_2}{C_2 + C_p}
          + \frac{1}{s\,(C_2 + C_p)}

where I is the integration pump's current, B the ratio of the lowpass pump's current to it, A0 the
op-amp's DC gain and p_a the closed-loop pole of the op-amp in its R1 C1 feedback,
(1 + A0) times its open-loop pole. Bandwidth is the first frequency where the open-loop gain falls
through 1, and the phase margin is read there from an unwrapped phase. The same file gives the
phase-error response to a reference step, in discrete time with the filter advanced exactly over
each step.

Fitted parameters
-----------------

fit.py runs short decks on the blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, one ngspice at a
time in $SIGNOFF_DIR. Every temperature-dependent parameter is measured at -40 and 125 °C with the
corner's process, supply, rscale and cscale, and at the corner's own temperature. For the ends of the
range the deck keeps the corner's header and replaces its .temp line.

.. list-table::
   :header-rows: 1

   * - Parameter
     - How it is measured
   * - ring_period0_ps, ring_bit_ps, ring_period127_ps
     - One continuous transient of the shared ring deck (benches/ring.py: the ring on the real bias,
       loaded by div2 and the output buffer) steps through code 0, the seven codes with one bit set
       and code 127 at vc = vdd/2. Each code's period is the mean over at least three periods.
   * - channels_at, channels
     - The band search is emulated on the period model p0 + S + k·S², where S is the sum of the set
       bits' own periods and k comes from code 127. The predicted band of each channel is then run
       at vdd/2 in a second continuous transient. A band is confirmed when it runs at or below the
       channel's frequency at vdd/2 and its faster neighbour (measured, or within two steps of the
       smallest bit) at or above it. Otherwise it is predicted again from the measured periods and
       run again, at most four times. The confirmed bands are then run at nine control voltages in
       one more transient (the tuning curve, below).
   * - levels_v, slopes_ghz_per_v, kvco_edge_ghz_per_v, slope_spread (in each channel)
     - The tuning curve of each confirmed band: f at 0.33, 0.4167, 0.5, 0.5833 and 0.67 of vdd and
       10 mV either side of each judged edge. A judged edge is the window's edge moved outward by
       three sigma of a window comparator's offset (a pair of 4-fin devices at 15 mV/√fins each,
       31.8 mV), since drift tracking lets vc rest there. The slope of every segment between two
       levels is a local slope, the first and last being the slopes at the judged edges. slope_spread
       is the largest over the smallest.
   * - ring_kv_rel, ring_tune_v, ring_tune_rel
     - The window's gain over f at the N = 16 band, and that band's tuning curve as f / f(vdd/2) at
       the nine levels, which the real-number ring takes as its tuning law.
   * - icp_int_ua, icp_lp_ua, leak_vc_na
     - Operating point of each pump with up or down held on through 1 kΩ, output held at vdd/2 and the
       reference from a real bias block. The current is the mean of up and down. The leakage is the
       integration pump's current into vc with both switches off.
   * - opamp_gain_db, opamp_ugf_mhz
     - AC analysis of the op-amp with the loop broken at the gate of inn, inside the real lpf.
   * - r1_ohm, c1_f, c2_f, cp_f
     - AC analysis of the op-amp with the lpf. R1 and C1 come from the admittance across the feedback
       at 10 MHz, C2 from the admittance between vc and vlp at 1 MHz, and Cp from the capacitance of vc
       to ground with the ring's input, the integration pump and the filter on it, less C2. A change
       to spice/lpf.sp therefore moves the model.
   * - ring_start_us, ring_start_half_us
     - The same transient as the bias, with the ring disabled on the bias's ivco output and a copy of
       its tail mirror on the filtered tail gate. They are the times from en until the copy's current
       stays within 1 % of its final value and first reaches half of it. The real-number ring runs
       at exp(-k exp(-t/tau)) of its frequency, t from bias_en, with k and tau set by these two
       times, because the tail current goes nearly exponentially with a gate voltage that charges
       through the filter. The AC pole of that filter is kept under at_temp as tail_tau_ns.
   * - pfd_reset_ps, div_delay_ps
     - One transient at the corner's temperature: aligned reference and feedback edges through 1 kΩ
       into the detector loaded by both pumps, and the dividers at N = 16 from a 4 GHz clock through a
       kit inverter. The divider delay is taken stage by stage from the clock edge that starts a
       feedback edge.
   * - bias_settle_us, ibias_ua
     - A 10 µs transient of the bias block from en, with each output into a diode like its block's
       input. Settling is the time after which the four output currents and vref all stay within 1 %
       of their final values, each taken as the mean of the run's last tenth. A trace that still
       moves by more than 0.1 % there has not settled, and the time is then given as 10 µs with
       bias_settled (or ring_started) false. The run uses Gear integration, because with the
       trapezoidal rule the core's current rang from point to point at the 20 ns steps and never
       settled. Both start times are taken at the corner's own temperature.

Every deck of the fit and of the jitter estimate that holds the ring or the dividers starts the way
benches/ring.py starts them (``ring.start`` and ``ring.states``): a 30 ps current kick from outb into
out, the dividers' dynamic nodes and the comparators' latches in a legal state 2 % inside the rails,
and no node held near mid-supply. A deck whose operating point fails stops the fit, and nothing is
retried with other start values.

Every deck other than the ring deck itself carries ``.options rshunt=1e12``, a DC path of 1 pA at
1 V on every node. On vc at vdd/2 it adds 0.35 pA to the pump leakage that the fit reads, which is
20 to 40 pA at -40 °C and 15 to 17 nA at 125 °C. The ring deck (the ring on its bias with div2 and
the buffer) leaves out the rshunt that ``ring.start`` writes, because it made that deck's operating
point fail. We swept the deck's start at vc = 0.30 to 0.70 of vdd in steps of 0.01 at tt, ss_hot
and ff_cold, each at -40 and 125 °C: with rshunt 8 of the 246 starts failed (every node NaN, or
div2's outputs solved at 1e17 V), among them the bit run's own start at ss_hot and 125 °C, and
without it none did. In that deck only div2's dynamic nodes lack a DC path, and their legal start
state sets them at the operating point.

The keys of fit.json that the real-number models read are listed in the architecture's model
section. Pairs are [cold, hot], and temp_c is the corner's own temperature. The file also holds,
under at_temp, every measured parameter at each temperature, the fit's CPU time, and under runs the
CPU time, wall time and time points of each ngspice run. The real-number models interpolate each
pair through its value at temp_c as well, since the ring's
period is far from straight in temperature (at tt its code-0 period is 159.1 ps at 25 °C against
164.9 ps on the line between -40 and 125 °C, three to five band codes). The integration pump's
leakage is interpolated the same way between leak_vc_na_ends and leak_vc_na.

Evaluation
----------

loop.evaluate judges every fitted temperature, every channel (N = 12, 14, 16, 18) at the band that the
calibration picked there, and every segment of that band's tuning curve from the lower judged edge
to the upper one. Kvco is the segment's local slope. The slope peaks near the middle of the window
and falls towards both edges, so the largest bandwidth lies inside the window and the smallest at an
edge. The loop delay is the dividers' delay plus the detector's reset pulse.
It reports the smallest and largest bandwidth, the smallest phase margin and the range of the loop
gain Icp_lp·R1·Kvco/N against the budget's 150 µA · 3.3 kΩ · 1.0 GHz/V / 16, each with the case
where it lies. If the fit ever lists pump-trim steps (pump_trim), the trim is set by a calibration at
one temperature and judged at every other, in both directions, since a trim cannot follow the die's
temperature. A band that the bank cannot reach at a temperature is judged at the end band and counted
in channels_unreached.

Model bench
-----------

benches/model.py is a command bench with every block as a cell. It prints bw_min_mhz, bw_max_mhz and
pm_min_deg for the rows bandwidth_low, bandwidth_high and phase_margin, the loop gain range
(loop_gain_min, loop_gain_max), channels_unreached, the largest slope_spread over the channels and
temperatures for the project's row slope_spread_fit (at most 2.4, the loop-gain budget's × 0.7 to
× 1.7), and the fit's CPU and wall time. The case of
each worst figure goes to stderr, and loop.json in the run folder holds every case. When
model/noise.py is present the bench prints its jitter_ps, and when rnm/run.py is present it prints
cold_start_us, ramp_drops, ramp_peak_ps, ramp_steps and step_peak_ps, with the steps and peak of
each ramp run (ramp_steps_n12 to ramp_steps_n18 and ramp_steps_offset, and the same for
ramp_peak_ps). A part that is present and fails fails the bench. A part that is absent is noted on
stderr and its rows stay missing.

The real-number runs are made at the corner's own temperature, except the ramp. A cold start
counts from reset release to the rise of the lock flag that stays up, with cal_err low, for at
least 20 µs to the end of an 80 µs run. A channel without such a lock is given 80 µs, which misses
the row. The ramp and band-step runs start from a lock that has held for 5 µs. When a search ends in
cal_err there, the testbench writes the control register again, as software would, and the bench
counts these writes in rewrites. A window whose peak is 1e9 ps marks lost edge pairing (one clock
4096 edges ahead of the other), so the loop was out of lock, and the bench says so on stderr.

The ramp takes 10 ms from -40 to 125 °C after a search at -40 °C, with every fitted parameter
interpolated at each 0.01 °C step. It runs at every channel, and then once more at the channel whose
vc came nearest an edge of the tracking window, with the ring started off the search's choice
toward that edge (band_offset -1 for the lower edge, since a lower code is faster and the loop then
holds vc lower). The offset is set after the first lock, and the run then waits until the loop has
held lock again for 5 µs. A code moves vc by 30 to 45 mV and the ring drifts by about one code over
the ramp, so one code off can leave vc inside the window throughout. The run is therefore repeated
one code further off, up to four codes, until tracking steps in it (two codes at tt and three at
ff_cold with the complementary vc path). ramp_drops and ramp_peak_ps are the worst over every ramp
run, and ramp_steps is the number of band steps in the last run started off, which the project's
row ramp_steps holds to at least one. A channel whose band sits at an end of the bank at that
extreme of vc is not chosen for it.

The fault tests/faults/lpf_c1_tenfold.patch writes C1 as 12 pF. The fitted C1 follows it, the R1·C1
pole falls next to the loop bandwidth, and phase_margin fails.

Every figure of the bench is from the model, fitted to transistor runs made in the same bench.

Results
-------

Model bench, ``signoff sim signoff/pll.toml model`` at each corner with the design as committed
here (commit 8e52651; model, fitted on transistors in the same run). Each worst case is over N,
every segment of the tuning curve across the judged span ("upper edge" is the last segment, "inside"
one within the window) and the fitted temperatures at the corner's process and supply.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - ss_hot
     - ff_cold
   * - smallest bandwidth (MHz)
     - ≥ 3
     - 4.51 (N = 18, 125 °C, upper edge)
     - 3.21 (N = 18, 125 °C, upper edge)
     - 4.91 (N = 12, 125 °C, upper edge)
   * - largest bandwidth (MHz)
     - ≤ 10
     - 8.60 (N = 16, -40 °C, inside)
     - 7.64 (N = 12, -40 °C, inside)
     - 9.33 (N = 18, -40 °C, inside)
   * - smallest phase margin (°)
     - ≥ 55
     - 71.4 (N = 12, 125 °C, inside)
     - 69.4 (N = 12, -40 °C, inside)
     - 71.9 (N = 12, 125 °C, upper edge)
   * - loop gain against nominal
     - × 0.7 to × 1.7 (own rows)
     - 0.90 to 1.76
     - 0.64 to 1.58
     - 0.97 to 1.89
   * - largest over smallest local slope
     - ≤ 2.4 (own row)
     - 1.89
     - 2.10
     - 1.90
   * - channels the bank cannot reach
     - 
     - 0
     - 0
     - 0
   * - integrated jitter, worst channel (ps rms, estimate)
     - ≤ 5
     - 1.72
     - 1.73
     - 1.77
   * - bias outputs and vref within 1 % (µs)
     - 
     - 0.46
     - 0.64
     - 0.31
   * - ring's tail current within 1 % (µs)
     - 
     - 1.03
     - 1.36
     - 0.66
   * - cold start, worst channel (µs)
     - ≤ 20
     - 8.95
     - 8.95
     - 8.95
   * - lock-flag drops in the ramps
     - 0
     - 0
     - 0
     - 0
   * - peak phase error in the ramps (ps)
     - ≤ 1500
     - 124
     - 357
     - 75
   * - band steps in the ramp started off (codes off, N)
     - ≥ 1 (own row)
     - 1 (-2, 14)
     - 2 (+1, 18)
     - 1 (-3, 14)
   * - peak phase error after a band step (ps)
     - ≤ 1500
     - 161
     - 325
     - 121

The ring's tail now charges through its bypass during the 512-cycle bias wait, so it is settled
when the first search starts, the settle check passes on its first two counts, one search runs and
lock comes in the first four windows. The cold start is therefore the same at every corner, and at
both crossings (8.95 µs at ss -40 °C 0.665 V and ff 125 °C 0.665 V, doc/crossings.rst). The figures
above come from ``signoff sim`` runs of the committed bench at each corner, the ramp rows
included. In an earlier run of the fault (C1 written as 12 pF) the smallest margin at ff_cold was
35.0 °; CI's fault check reruns it on every landing.

Cost
----

The bench was timed on this machine (eight cores, shared with other runs) with one ngspice at a
time. Every part but the real-number runs is an ngspice deck, and the fit and the jitter estimate
record each deck's CPU time in fit.json and noise.json (runs). CPU time a run rises by up to half
when the machine is loaded, so the figures below come from one pass of the three corners. The fit
makes three ring decks at each temperature, more when a band is not confirmed at the first try, so
tt, with its own temperature besides the two ends, costs the most.

.. list-table::
   :header-rows: 1

   * - Part
     - Decks
     - tt (s)
     - ss_hot (s)
     - ff_cold (s)
   * - fit: band bits and channel bands
     - 2 to 3 bit runs, 2 to 8 band runs
     - 208
     - 94
     - 127
   * - fit: bias start-up, blocks, detector and divider timing
     - 5 to 7
     - 42
     - 30
     - 31
   * - jitter estimate: ISF probe, reference and kicked runs
     - 3
     - 68
     - 64
     - 58
   * - jitter estimate: ring, pump and held-edge noise, edge transient
     - 4
     - 24
     - 24
     - 26
   * - real-number runs (Verilator build and nine runs) and Python
     -
     - 63
     - 63
     - 65
   * - whole bench
     -
     - 406
     - 276
     - 306

The real-number part now makes thirteen runs, with a ramp at every channel and the ramp started one
code off. Side by side with the nine runs before, at ff_cold and on the same load, it took 85 instead
of 58 CPU s with its Verilator build (rnm/run.py at commit bb57795). The whole bench at tt took 7.4
CPU minutes on a loaded machine (signoff sim at bb57795).

Run side by side with the bench as it was before its cuts, on the same load, the bench took 6.6
instead of 8.1 CPU minutes at tt, 4.5 instead of 5.6 at ss_hot and 5.1 instead of 6.6 at ff_cold.
The C1 fault reruns the whole bench at every corner, so it saves as much again.

.. list-table::
   :header-rows: 1

   * - Cut
     - Before
     - After
     - Saved over three corners (CPU s)
   * - ISF kicks
     - 30, 4 + 1/30 periods apart
     - 15, 4 + 1/15 periods apart
     - 110
   * - the ring's stage noise
     - eight .noise runs, div2 in the deck
     - one .noise run on the summed currents, div2 out
     - 62
   * - bias start-up run
     - 30 µs
     - 10 µs
     - 55
   * - held-edge noise
     - sixteen .noise runs
     - one .noise run on the summed currents
     - 13

Every .noise run solves its own operating point, which is what the merged runs save. Against the
bench before its cuts and its new start, the printed figures moved by at most 2e-4 of their value
(the ring decks' start), except jitter_ps, which moved by -0.2 %, -0.4 % and +0.2 % at tt, ss_hot
and ff_cold with the halved kicks.

