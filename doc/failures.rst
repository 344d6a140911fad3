Design failures
===============

Each entry is a failure met while building the loop, with its cause and the fix. Figures name the
run that showed them.

Lock bench enabled the detector just before a feedback edge
    The first all-transistor detector-and-pump run (benches/dev/mixed_lock.py at tt, pfd, cp_int and
    cp_lp on transistors) released the detector 0.23 ns before a feedback edge and 3.3 ns before the
    first reference edge. DN stayed on for 3.3 ns, vc fell to 0 V and the loop slipped cycles. The
    bench now enables the detector and releases the preset 1 ns ahead of the first reference edge,
    which lies between two feedback edges found by a prerun.

Whole-loop operating point did not converge
    The dividers' dynamic nodes have no DC solution, so the operating point of the whole deck failed
    at every corner. The lock deck now starts div2 and div69 in a legal state with .ic. At ff_cold it
    still failed for some band codes, while replacing any single block by its stand-in let it
    converge. The cause was the ring held off by en: its NMOS sources float, and their voltage is set
    by leakage. The lock deck now runs the ring from the start and kicks it with a 10 % difference on
    out and outb, and the operating point converges at every corner for codes 17, 39 and 65.

First whole loop did not lock
    The first all-transistor lock run at tt (200 cycles, 29 minutes) ended with 1.8 ns of phase error
    and cycle slips. The band pick had measured the ring over its third to ninth cycles, while its
    period was still settling from 297 to 239 ps, so it read 4.02 GHz where the ring settles at
    4.19 GHz. Starting 4.5 % fast, the loop drove vc to 0 V. The ring's gain below about 0.2 V is only
    0.4 GHz/V, because the vc device is below threshold there, so the band could not reach 4.0 GHz.
    The band pick now counts eight periods starting 8 ns after the ring starts. The prerun and the
    lock run also use the same largest step, so the predicted feedback edge holds.

Divide-by-2 passed the ring's clock through at ff_cold
    The ring's outputs swing from its tail voltage, about 0.29 V, to vdd. At ff_cold the TSPC's
    clocked NMOS devices stayed on through the low half cycle, so div2 passed the clock through and
    the loop tried to lock with N = 8 (all-transistor lock run at ff_cold, 1063 ps at the end). The
    block testbench had used a full-swing clock. div2 now has an AC-coupled, self-biased inverter and
    a second inverter in front of the TSPC, and benches/blocks/div2_ring_tb.sp clocks it like the
    ring: it divides by 2.00 at tt, ss_hot and ff_cold, where the old div2 gave 1.00 at ff_cold.

Whole-deck operating point and transient failed at ff_cold
    Every node of the failed solution was NaN, so the node that the log named (m0) was only the
    first unknown. A kit device at exactly zero drain-source voltage leaves the operating point
    singular on its thermal and internal drain nodes. The pumps' charge tanks and dummy switches
    were always in that state, and the dividers' .ic levels sat exactly at the rails. The tanks and
    dummies are now capacitors of their value at bias, and the start levels sit 2 % inside the
    rails. The window comparators' latches are given a start state. The transient stall itself was
    div2, which stalls at ff_cold with steps of 4.5 ps or more, so the lock deck now takes the ring's
    2.5 ps limit, and the retry at a smaller step is gone. The whole transistor run then locks at all
    three corners (doc/runtime.rst). The detector's reset capacitor keeps its MOS device, and some
    start voltages still fail the operating point at ff_cold (pending row lock_ff_cold_op).

Oscillator steps above 2.5 ps stalled in the divider
    The oscillator bench's stall was first blamed on the bias, because ngspice names the first node
    of its list (ibias). With an ideal 5 µA reference in place of the bias block it stalled at the
    same time point, and without div2 the ring, bias and buffer ran at 50 points a period at every
    corner. The stall starts at a clock edge of div2, whose TSPC nodes carry 0.15 fF, where the
    trapezoidal step rings and Newton fails. With 2 fF on a, b, state, x1, x2 and x3 every case ran
    at 50 points a period (scratch copy). This is open in div2, and the step stays at 2.5 ps.

Oscillator deck did not start at ss -40 °C
    div2's dynamic nodes have no DC solution, and the out/outb .ic kick failed the first step at
    0.665 V with vc at 0.67 vdd. benches/ring.py now sets div2's state with .ic and starts the ring
    with a 30 ps current pulse from outb into out, which started it in all 56 cases tried.

Ring start and bias start-up not adopted
    The ring's tail gate is fed through the bias filter (160 kΩ, 10 pF) from 0 V, so the first search
    trials read slow, and the model's cold start misses 20 µs (27.7 µs at tt). A candidate mirrored
    the reference up to 50 µA inside the vco block, bypassed the filter resistor while en was low so
    that the filter charged during the bias wait, and opened the bypass about 0.1 µs after en, once
    the kick through the tail mirror's gate-drain capacitance had settled. A bypass opened at en had
    left the ring 0.9 % fast for over a microsecond. The candidate put the ring within 0.05 to
    0.24 % of its final frequency over the first trial's count window at all five conditions
    (benches/blocks/ring_start_tb.sp). A second candidate held the bias start-up on through a 2 MΩ
    pull-up until the core conducted, and started on a 10 µs supply ramp and on en at 0.665 V at all
    five conditions (benches/blocks/bias_start_tb.sp). With both in the full configuration, every
    transistor bench ran, but the fit's bias-start deck (the bias from en with the ring disabled)
    stalled with "Timestep too small" at node en (tt at 25 °C and ss at -40 °C in the full run, and
    -40 °C at all three corners with the ring candidate alone). Gear and trapezoidal integration, and
    an enable edge slowed to 10 ns with a 0.2 ns step, each still failed at some corner. The jitter
    estimate's ring noise deck also lost its operating point at ff_cold on the ring candidate's
    enable delay until its nodes were given a nodeset. Neither change is in spice/ yet, and the cause
    of the stall is open (pending rows ring_start and bias_startup). The landed start-up also
    started on the ramp at the four conditions tried.

Bias settling read as 30 µs in the fit
    The fit's 30 µs bias transient at 20 ns steps alternated between two currents on every step
    (1.82 and 4.48 µA at ss -40 °C) under the trapezoidal rule, so the bias read as unsettled. With
    Gear integration and 2 ns steps it settles in 0.32 to 0.64 µs at its operating point.

Model started the ring from vco_en
    The ring's tail filter charged from bias_en, not from vco_en, and its current rose as an
    S-curve. The fit now measures a copy of the tail mirror, and the real-number ring follows it
    from bias_en. Before the bypass, the first search at tt ran while the tail rose from 2 to 75 %,
    picked a band 51 % fast, and lock came only after a second search at 27.8 µs (model bench).

Real-number runs at 25 °C at every corner
    The model's cold-start and step runs used 25 °C at every corner, and interpolated the ring on a
    straight line between -40 and 125 °C, which was 5.8 ps off at code 0 at tt. They now use the
    corner's temperature and the fit's own-temperature point.

Cold start counted a false lock
    A lock flag that rose with the band at code 0 and cal_err set was taken as lock at 7.4 µs. Only
    a lock flag that stays up for 20 µs with cal_err low now counts.

Impulse sensitivity read against a straight-line edge train
    The first ISF run fitted the ring's edges to a straight line plus one step for each kick. Kicks
    of zero charge gave steps as large as 1 fC kicks (about 0.003 rad/fC), because the kick
    breakpoints cut the time step and the ring's period still drifted slowly. model/noise.py now
    reads each kick against a reference run with zero-charge kicks at the same times.

Charge read from saved points wandered
    The detector-and-pump bench first integrated the held vc source's current over the saved points.
    The net charge moved by up to 0.1 fC a cycle and was not monotonic against the offset, because
    the solver takes first-order steps after every clock breakpoint. The bench now integrates the
    current inside the circuit.

Window comparator had 32 mV of hysteresis
    The set-reset latches loaded the two latch outputs differently in their two states. An inverter
    on each output now gives both the same load.

Clocked decks stalled after clock edges
    The detector-and-pump and comparator decks stopped with "Timestep too small" a few ps after a
    clock edge at largest steps of 10 to 20 ps. They run at 5 ps (pfdcp) and 2.5 ps (vcwin).

C1 at a tenth of its value is not a fault the model can see
    A C1 at a tenth only moves the R1·C1 pole upward, and the model's margin rises from 72 to 78 °.
    The planted circuit fault is therefore C1 written ten times its value, which the phase_margin
    row catches (35 ° at ff_cold).

Loop gain over corners and temperature
    The fitted loop gain Icp·R1·Kvco/N is × 0.60 of nominal at ss_hot (N = 18, 125 °C) against the
    × 0.7 budget, because the ring's vc path is a weakly inverted NMOS at the slow corner and the
    pump current is PTAT. The bandwidth still holds at 3.03 MHz there (model bench). Short ring runs
    with vc stepped over the window at the band nearest 4 GHz (transistors, the ring before its
    start was changed; G is the loop gain against nominal) show where the gain is lost:

    .. list-table::
       :header-rows: 1

       * - Condition
         - Code
         - f at vref (GHz)
         - Kvco/f (1/V)
         - Ibias (µA)
         - G, whole window
         - G, by window segment
       * - tt 25 °C
         - 39
         - 3.98
         - 0.257
         - 4.99
         - 1.03
         - 0.72 to 1.19
       * - tt -40 °C
         - 39
         - 3.48
         - 0.371
         - 3.87
         - 1.15
         - 0.65 to 1.42
       * - tt 125 °C
         - 39
         - 4.52
         - 0.142
         - 6.84
         - 0.78
         - 0.66 to 0.88
       * - ss 125 °C 0.665 V
         - 22
         - 3.99
         - 0.122
         - 5.59
         - 0.65
         - 0.52 to 0.77
       * - ss -40 °C 0.665 V
         - 22
         - 3.12
         - 0.341
         - 3.17
         - 1.04
         - 0.42 to 1.40
       * - ff -40 °C 0.735 V
         - 63
         - 3.99
         - 0.376
         - 4.92
         - 1.18
         - 0.81 to 1.38
       * - ff 125 °C 0.665 V
         - 63
         - 4.89
         - 0.126
         - 8.45
         - 0.68
         - 0.55 to 0.81

    Two levers were worked through and neither is built. A vc-against-vref differential pair whose
    tail comes from the beta multiplier holds the gain in arithmetic (gm goes as ln K/(n·R), so
    Kvco/f goes as 1/T while Icp·R1 goes as T), but a headroom probe left only 75 mV for the tail at
    ss -40 °C 0.665 V even with 1000 fins a side, and holding the gain needs about 1.5 to 2 mA in the
    pair and near 0.1 pF on vc. A tail current half PTAT and half CTAT would flatten the band plan
    (about 16 % of current rise over the range holds f) but leaves the gain low at the slow, hot
    end. Pending row loop_gain_budget.

Ring speeds up when hot
    The ring follows the PTAT bias current at about 0.6 % for 1 %, which outweighs the devices'
    slowing, so at ff 125 °C the slowest band is 3.26 GHz at 0.665 V and 3.41 GHz at 0.735 V against
    the 3.0 GHz row (bank bench). A bias whose temperature law holds the frequency flatter is the fix
    at the cause. It is not built yet (pending rows crossing_fmin_665 and crossing_fmin_735).

Leakage of the pumps at 125 °C
    With the detector disabled, the pumps' off-state leakage puts 66 fC on the filter over 160
    cycles at ss_hot against the project's 10 fC row. Longer devices with the same W/L leave it
    unchanged (64.3 fC), because the off current follows W/L at 125 °C.

Lock bench still settling at ss_hot after 200 cycles
    In the first full signoff run of the two-run lock bench, ss_hot gave 6.2 ps of drift between the
    last two 20-cycle windows against the 5 ps row. The phase error overshot to -205 ps and then
    decayed with a time constant of about 55 reference cycles, the filter zero near 0.8 MHz. The
    settling run now lasts 320 cycles, which gave 0.75 ps in a rerun at ss_hot and 0.05 ps in the
    clean-clone run.

Agreement run read the pull-in as disagreement
    The agree bench starts the whole deck at zero phase error, and at ss_hot it drifts towards its
    static phase error (about -0.26 ps a cycle) through the 400 ns after the step. The linear model's
    step response has no such drift, so a single run gave 30.4 % against 20 %. Subtracting a second
    run from the same start without the step gave 3.53 %. That doubles a 20-minute bench, so CI keeps
    the single run and the row is pending.

Ring bias node without its wire load
    In the oscillator bench the reference nets had no wire load. They now carry the 1 fF that the top
    level gives them.

Divider stack lost its state
    The first div69 failed at its block testbench because of charge sharing in the stack of the
    prescaler's first flip-flop. The static inputs (m0, and the counter's mode) now sit at the top of
    each stack, and the toggling input at the bottom, so the inner nodes drain every cycle.

Integration pump turned on too slowly at low supply
    The paper's switch polarity (an NMOS switch passing the PMOS bias) has about 0.2 V of gate drive
    at 0.665 V, and the pump took 158 to 320 ps to reach 90 % of its current at ss_hot and ss -40 °C,
    longer than the reset pulse. The PMOS bias now passes through a PMOS switch and the NMOS bias
    through an NMOS switch, which takes 24 to 33 ps.

Ring latched up in common mode
    With latches a third of the inverters' size, the ring started in a common-mode state. The
    latches are now as strong as the inverters, and the bench checks at every code that outq leads
    out by a quarter period.

Lightly starved ring could not cover every corner
    With the tail barely starving the ring (supply node at 60 to 90 mV) the frequency spread over the
    corners was × 0.67 to × 1.42, and a bank wide enough to cover it steps by more than 1.6 %. The
    tail now drops about 0.24 V, which narrows the spread but makes the frequency follow ibias
    (about 0.6 % for 1 % of bias current). The ring's bias line is filtered at about 100 kHz.

Bias output cascode
    A self-cascode output cut the bias outputs' spread over 0.1 to 0.35 V from 4 % to 0.9 % at tt, but
    the operating point failed at ss -40 °C with en low, so it was taken out.

Fast enable edge into the bias
    A 15 ps en edge into bare gates stopped the bias testbench with "Timestep too small" at ss -40 °C.
    The bench drives en through 1 kΩ with 1 fF, as the top level does.

Doubled-wire runs ran at the normal wire load
    benches/blockrun.py included spice/wires.sp after its own header, and ngspice keeps the last
    ``.param``, so ``--wscale 2`` ran with wscale = 1. The runner now leaves wires.sp out.

Open
----

The following are met but outside their first budget, and are tracked rather than fixed:

- The op-amp draws 237 µA with a 5 µA reference, but the beta multiplier's PTAT current raises it to
  about 268 µA at ss_hot and 400 µA at ff 125 °C 0.665 V, above the 250 µA budget (block testbench,
  scaled reference). Power is still far inside the 12 mW row.
- The ring's gain over the tracking window at the band nearest 4 GHz is 1.03 GHz/V at tt, 0.50 at
  ss_hot and 1.50 at ff_cold (oscillator bench). The fitted loop gain is therefore × 0.60 of
  nominal at ss_hot, below the × 0.7 budget, while bandwidth_low still holds (model bench).
- The ring's tail filter keeps its start state for microseconds, so oscillator figures move by up
  to 0.45 % with the way the ring is started.
