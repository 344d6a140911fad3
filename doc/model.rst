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
       at 0.33, 0.5 and 0.67 of vdd in a second continuous transient. A band is confirmed when it runs
       at or below the channel's frequency at vdd/2 and its faster neighbour (measured, or within two
       steps of the smallest bit) at or above it. Otherwise it is predicted again from the measured
       periods and run again, at most four times.
   * - ring_kv_rel, ring_kv_low_ratio
     - The whole-window gain over f at the N = 16 band, and the lower half's gain as a share of it.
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
   * - ring_start_tau_ns
     - The pole of the filter on the ring's tail gate, from an AC current into ibias. It sets how
       the ring's frequency follows its reference after the bias or the ring is enabled.
   * - pfd_reset_ps, div_delay_ps
     - One transient at the corner's temperature: aligned reference and feedback edges through 1 kΩ
       into the detector loaded by both pumps, and the dividers at N = 16 from a 4 GHz clock through a
       kit inverter. The divider delay is taken stage by stage from the clock edge that starts a
       feedback edge.
   * - bias_settle_us, ibias_ua
     - A 30 µs transient of the bias block from en. Settling is the time after which the ring's
       reference current and vref stay within 1 % of their operating-point values. A bias that does
       not settle within the run is given as 30 µs with bias_settled false.

The keys of fit.json that the real-number models read are listed in the architecture's model
section. Pairs are [cold, hot]. The file also holds, under at_temp, every measured parameter at each
temperature, and the fit's CPU time.

Evaluation
----------

loop.evaluate judges every fitted temperature, every channel (N = 12, 14, 16, 18) at the band that the
calibration picked there, and both halves of the tracking window (0.33 to 0.67 of vdd). Kvco is the
local gain over that half. The loop delay is the dividers' delay plus the detector's reset pulse.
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
(loop_gain_min, loop_gain_max), channels_unreached, and the fit's CPU and wall time. The case of
each worst figure goes to stderr, and loop.json in the run folder holds every case. When
model/noise.py is present the bench prints its jitter_ps, and when rnm/run.py is present it prints
cold_start_us, ramp_drops, ramp_peak_ps and step_peak_ps. A part that is present and fails fails the
bench. A part that is absent is noted on stderr and its rows stay missing.

The fault tests/faults/lpf_c1_tenfold.patch writes C1 as 12 pF. The fitted C1 follows it, the R1·C1
pole falls next to the loop bandwidth, and phase_margin fails.

Every figure of the bench is from the model, fitted to transistor runs made in the same bench.

Results
-------

Model bench, ``signoff sim`` at each corner on a scratch configuration with the project's cells
(model, fitted on transistors in the same run). Each worst case is over N, both halves of the window
and the fitted temperatures at the corner's process and supply.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - ss_hot
     - ff_cold
   * - smallest bandwidth (MHz)
     - ≥ 3
     - 3.88 (N = 12, 125 °C, upper half)
     - 3.04 (N = 18, 125 °C, upper half)
     - 4.07 (N = 14, 125 °C, upper half)
   * - largest bandwidth (MHz)
     - ≤ 10
     - 7.10 (N = 12, -40 °C, upper half)
     - 6.61 (N = 12, -40 °C, upper half)
     - 7.30 (N = 18, -40 °C, upper half)
   * - smallest phase margin (°)
     - ≥ 55
     - 72.4 (N = 12, 125 °C)
     - 70.9 (N = 12, -40 °C)
     - 70.0 (N = 14, 125 °C)
   * - loop gain against nominal
     - × 0.7 to × 1.7 (budget)
     - 0.77 to 1.44
     - 0.60 to 1.35
     - 0.79 to 1.46
   * - channels the bank cannot reach
     -
     - 0
     - N = 18 at -40 °C (code 0 at 4.29 GHz)
     - N = 12 at 125 °C (code 127 at 3.48 GHz)
   * - CPU time of the fit (s)
     -
     - 248
     - 134
     - 131

The ring's gain sets the spread. At tt its local gain at the N = 16 band is 1.13 and 1.76 GHz/V over
the lower and upper halves at -40 °C, and 0.58 and 0.55 GHz/V at 125 °C, while the pump current
rises from 3.8 to 7.1 µA. At ss_hot the loop gain is below × 0.7 over most of the 125 °C cases and
in the lower half at -40 °C. With C1 written as 12 pF (the fault) the smallest margin at ff_cold is
35.0 ° and the fitted C1 is 10.2 pF.
