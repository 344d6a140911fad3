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
    dummies became capacitors of their value at bias (they are kit devices again, see "Pump tanks
    and dummies back as kit devices"), and the start levels sit 2 % inside the rails. The window
    comparators' latches are given a start state. The transient stall itself was div2, which
    stalls at ff_cold with steps of 4.5 ps or more, so the lock deck now takes the ring's 2.5 ps
    limit, and the retry at a smaller step is gone. The whole transistor run then locks at all
    three corners (doc/runtime.rst). The detector's reset capacitor was the last MOS device with drain
    and source on one node, and its own entry below takes the story on.

Oscillator steps above 2.5 ps stalled in the divider
    The oscillator bench's stall was first blamed on the bias, because ngspice names the first node
    of its list (ibias). With an ideal 5 µA reference in place of the bias block it stalled at the
    same time point, and without div2 the ring, bias and buffer ran at 50 points a period at every
    corner. The stall starts at a clock edge of div2, whose TSPC nodes carry 0.15 fF, where the
    trapezoidal step rings and Newton fails. Saved node voltages at ff_cold and a 4.5 ps step show a
    and x1 flipping against each other on every step, since they hold only gate, junction and wire
    charge. A 1 fF hold capacitor on each of a, b, state, x1, x2 and x3 let the ring decks run at
    5 ps at every corner and crossing, but it raised div2's delay at ss_hot from 53 to 102 ps, cut its
    top frequency there from 14 to 10.5 GHz, saved only about 8 core-minutes over the vco, bank and
    lock benches, and moved the lock bench's fragile ff_cold start. It was not adopted, and the step
    stays at 2.5 ps (pending row div2_step).

Oscillator deck did not start at ss -40 °C
    div2's dynamic nodes have no DC solution, and the out/outb .ic kick failed the first step at
    0.665 V with vc at 0.67 vdd. benches/ring.py now sets div2's state with .ic and starts the ring
    with a 30 ps current pulse from outb into out, which started it in all 56 cases tried.

Ring start and bias start-up
    The ring's tail gate is fed through the bias filter (160 kΩ, 10 pF) from 0 V, so the first search
    trials read slow, and the model's cold start misses 20 µs (27.7 µs at tt). A first candidate
    mirrored the reference up to 50 µA inside the vco block, bypassed the filter resistor while en
    was low and opened the bypass about 0.1 µs after en, once the kick through the tail mirror's
    gate-drain capacitance had settled. It put the ring within 0.05 to 0.24 % of its final frequency
    over the first trial at all five conditions (benches/blocks/ring_start_tb.sp), and the model's
    cold start fell to 6.77 µs. But the pre-mirror's drains follow vdd, so the tail moved by -3.4 to
    +2.9 % between 0.665 and 0.735 V, the fastest band at ss -40 °C 0.665 V fell to 4.458 GHz, and a
    band step at ss_hot stepped back once. The pre-mirror at 150 nm still moved +4.6 % at ff 125 °C.
    A bypass straight from the 5 µA diode with the filter at 800 kΩ and 2 pF kept the band plan and
    gave 6.77 µs at every corner, but the small capacitor's kT/C noise doubled the tail's share of
    the jitter estimate (4.18 ps at tt). From 5 µA the filter capacitor sets both the charge time and
    the noise, so none of the three was adopted.

    The fourth keeps the landed filter and puts a 16-fin switch across Rflt, on while en is low and
    for about 0.5 µs after it rises (2 MΩ and 400 fF into an inverter), so the 5 µA diode charges
    Cflt directly during the bias wait and absorbs the kick at en before the bypass opens. The tail
    then reaches 1 % of its final current 0.58 to 1.79 µs after bias_en (the fit's bias deck,
    slowest at ss, 0.665 V, -40 °C), later than a 256-cycle wait allows, so the wait is now 512
    cycles. The model's cold start is 7.79 µs at every corner, and a kick run at tt put the ring
    -0.14 % off over the first trial. A nodeset on the delay nodes, which the ring noise deck had
    for the first candidate, kept that deck's operating point from converging at ff_cold, and the
    deck now sets only en. In the clean-clone run, though, the lock bench's whole-deck short runs
    then failed their operating point at ss_hot and ff_cold ("initial timepoint"), where the same
    runs had solved without the bypass, so the ring is back to the landed filter and the cold start
    stays pending. The bypass's delay inverter and its 2 MΩ node are the first suspects.

    The bias start-up is now held on through a 2 MΩ pull-up until the core conducts, and it starts on
    a 10 µs supply ramp and on en at 0.665 V at all five conditions (bias_start_tb.sp).

Bias-start deck stalled at node en
    With either candidate in place, the fit's bias-start deck stopped with "Timestep too small" at
    node en at -40 °C. Every node was NaN, so en was only the first of ngspice's list. A scratch
    build of the kit's model that reports far terminal voltages showed the step growing to 102 ps as
    the bias core started. On that step the Newton iterates of the ring's mirror diodes, which carry
    no current while the bias is off, went to -8 V and then to 1e18 V. The kit's models have no
    Newton limiting in ngspice, and every shorter retry began from those values. The landed ring and
    bias stalled the same way with 20 fF on the ring's reference node. The enable source now has a
    point every 2 ps from the start of its edge for 3 ns, which holds the step through the core's
    start, and the deck runs at every corner at -40, 25 and 125 °C. With the real pumps and op-amp
    as its loads it still stalled later (27 to 41 ns), so a deck that adds blocks must hold its step
    through their starts too. The ring noise deck also lost its operating point at ff_cold on the
    enable chain, and was started from the levels that en held high gives until div2 was taken out
    of it (entry "Ring deck without an operating point once rshunt was added").

Bias start-up deck stalled on the ring reference branch
    With the ring's reference half Vgs/R, the same deck stopped 70 ps after the en edge at -40 °C for
    some sizes of the new branch (Nfeed, Cvx, Nfollow), and the landed bias did the same with
    Noutvco halved. It passes with reltol 1e-4, so the deck sits on a convergence edge. The sizes in
    spice/bias.sp were screened on all seven decks of the fit at the three corners (pending row
    bias_start_deck).

    The deck was rerun at -40 °C with its 2 ps enable points, the ring's bypass and a 10 µs run,
    for the committed sizes and seven nearby ones (Cvx 5 and 20 fF, Nfeed 2 and 4 fins, Nfollow 8
    and 16 fins, Noutvco 4 fins) at tt, ss_hot and ff_cold, each with and without rshunt. All 48
    runs reached the end, and rshunt moved the start times by at most one 2 ns step. The sizes that
    stalled were never written down, so the edge could not be reproduced and its cause is not known.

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

Band search on a settling ring was final
    Without the filter bypass, the first search ran while the ring's tail was still charging. At
    ss_hot it ended at code 0 still slow with cal_err set, and a failed search was final, so the
    part never locked without a register write (model bench). The logic's own bench could not
    show it, because its hand-made parameters started the ring at its final current (6.77 µs). The
    search now waits until two successive counts at code 64 agree within one, with at most four
    extra counts, and the first search after bias_en is repeated at once, preset held, when it
    fails or the check gave up. The logic bench runs on parameters written from the tt fit, and its
    slow_tail cases (tail time constant 2.2 µs) lock at 15.6 µs, where the old logic did not lock
    within 20 µs.

Band override restarted the search without end
    With the override set to a band where the loop could not lock, the 64-window rule sent the
    sequencer back to the search state every 16.5 µs, which pulsed the preset, and cal_err never
    rose. Nothing now searches or restarts while override_en is set, and lol reports the loop
    (logic bench, override_far, which the old logic failed with two preset pulses in 80 windows).

Drift ramp case without drift on the fitted ring
    On the parameters written from the tt fit the ramp case (Kvco × 0.6, -40 to 125 °C) took one
    band step against its floor of two, because the fitted ring's code-0 period moves only from
    161.7 to 164.7 ps over the ramp, where the hand-made set moved from 172.7 to 139.3 ps. The case
    stays as it is, as a listed miss. A second case runs the same ramp with the ring made 20 %
    faster over it, on a binary bank. With the fitted bank scaled to a 1.6 % LSB instead, it toggled
    between codes 31 and 32 (68 reversals), since the fitted bank's carry from 31 to 32 is 3.4 LSB
    and scaled with it to 5.5 %, beyond the window.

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

    Two levers were first worked through in arithmetic. A vc-against-vref differential pair whose
    tail comes from the beta multiplier holds the gain (gm goes as ln K/(n·R), so Kvco/f goes as 1/T
    while Icp·R1 goes as T), but a headroom probe left only 75 mV for the tail at ss -40 °C 0.665 V
    even with 1000 fins a side. A tail current half PTAT and half CTAT flattens the band plan but
    leaves the gain low at the slow, hot end.

    The third, built, keeps the half-PTAT ring reference of the next entry and gives both pump
    references 9 fins of PTAT current and 16 fins of the same Vgs/R current, so B holds and the pump
    current rises when cold, where the flatter ring's gain is lowest. On its own the flatter ring
    moved the low gain to the cold end (× 0.55 at ss -40 °C, N = 18, lower half). With the pump
    shares the model bench gives × 1.02 to × 1.61, × 0.74 to × 1.51 and × 1.13 to × 1.64 at tt,
    ss_hot and ff_cold over N, the window and both temperature ends.

Ring speeds up when hot
    With a PTAT reference the ring followed its tail current at about 0.6 % for 1 %, which outweighs
    the devices' slowing, so the slowest band at ff 125 °C was 3.26 GHz at 0.665 V and 3.41 GHz at
    0.735 V against the 3.0 GHz row. The ring's reference is now half PTAT and half Vgs/R (Nvgs at
    low density, held by Nfollow across 70 kΩ), and rises 15 % from -40 to 125 °C at tt instead of
    77 %. The bank bench gives 2.84 and 2.94 GHz there, and 4.93 and 5.17 GHz for the fastest band at
    ss -40 °C. The model's ramp now needs no band step from -40 to 125 °C.

Pumps leaked onto the filter during the band search
    With the detector disabled the pumps put 66 fC onto the filter over the 160 cycles of the search
    bench at ss_hot, against the specification's 10 fC. No pulse reaches them in search, so this was
    off-state leakage at 125 °C. An operating point of each pump at vdd/2 split it by device. In
    cp_lp the PMOS source device leaked 141 nA against 55 nA in the NMOS sink device, and in cp_int
    nup leaked 35 nA against 18.5 nA in ndn. The mirror gates sat within 0.1 mV of their rails, and
    the switches reach only the gates. Longer devices at the same W/L leaked the same, and balancing
    the sides by device choice could not hold, because the PMOS to NMOS leakage ratio runs from 2.6
    at ss_hot to 0.5 at ff_cold. A plain off device in series with each cp_lp output device only took
    cp_lp from 86 to 50 nA, since its inner node settled 42 mV from the rail.

    Each output device now has a stack device that is off while the pumps' en is low, and the node
    between them is pulled to the far rail, so the device facing out sees about 0.33 V of reverse
    gate drive. In cp_lp the stack sits on the drains, where the virtual ground leaves room for its
    22 to 28 mV, and the reference ratio went from 96:16 to 98:16 to make up the 1.2 % it cost. In
    cp_int it sits on the sources with always-on copies in the references, so the output keeps its
    headroom. The search bench gives 0.057 fC at ss_hot. The source nodes' swing when en rises
    stalled the pfdcp bench at its 5 ps step, and 2 fF on each source node stopped it.

Lock bench still settling at ss_hot after 200 cycles
    In the first full signoff run of the two-run lock bench, ss_hot gave 6.2 ps of drift between the
    last two 20-cycle windows against the 5 ps row. The phase error overshot to -205 ps and then
    decayed with a time constant of about 55 reference cycles, the filter zero near 0.8 MHz. The
    settling run now lasts 320 cycles, which gave 0.75 ps in a rerun at ss_hot and 0.05 ps in the
    clean-clone run.

Agreement run read the pull-in as disagreement
    The agree bench started the whole deck at zero phase error, and at ss_hot it drifted towards its
    static phase error (about -0.26 ps a cycle) through the 400 ns after the step, so a single run
    gave 30.4 % against 20 %. Subtracting a second run without the step gave 3.53 %, but doubled a
    20-minute bench. The deck now starts at its static phase error, found from C2's charge a cycle
    in the short enabled run the bench already makes, with C2 preset for the lowpass path's share of
    vc there. One run gave 13.5 % at ss_hot. A slow drift of about -0.12 ps a cycle remains, which the
    start's arithmetic (within 1.4 ps and 0.09 mV of the rest) does not explain.

Reset-delay capacitor blamed for the ff_cold operating point
    When the whole deck's operating point failed at ff_cold, ngspice named the thermal and internal
    drain nodes of the detector's reset-delay MOS capacitor (drain and source on vss). The load is
    now the gate of a long inverter with its own output node, which keeps the reset pulse within
    0.4 ps of the old one at every condition (104.1 to 120.8 ps). The failures stayed, now with every
    node NaN and no node named (4 of 12 start voltages). Newton ran out of its default 100
    iterations, and the gmin and source stepping after it ended in NaN. With itl1=400 and itl6=400,
    69 of 70 start states solved. The benches then used these limits and moved vc by a few µV when
    one still failed. Both are gone: every whole deck now starts with a current kick, legal states
    and a DC path on every node, which solved all 421 states of the start sweep (doc/start_sweep.rst).

Short lock run drifted at ff_cold
    The whole deck's ring ran 0.5 % below the fitted ring at the settling run's vc, so the ten-cycle
    run drifted 83 ps. vc is now trimmed from the prerun's frequency, a second time with the measured
    gain if the ring is still 100 ppm off, which leaves at most 5.0 ps at every corner.

Window comparator bench judged every corner at the tt gain
    The window margin took the ring's gain at tt (1.0 GHz/V) at every corner, which gave 105 mV at
    ss_hot. Measured at the corner's own gain (0.50 GHz/V) and largest step (1.38 %) inside the
    bench, the margin was 14 mV with the PTAT ring. The flatter ring raises the slow corner's gain.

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

Pump pair reference drooped with each pulse (SG13G2)
    The first sizes of the drawn pump pair (25 µA reference) gave 37 % and 8 % gain error and a
    216 ps zero-charge offset on the schematic (pumps bench at tt). The integration pump's sink must
    be long (6 µm) to stay flat down to 0.23 V at ss_hot, and its gate takes about 70 fC each time
    the switch connects it, which at 250 MHz draws about 18 µA from the reference node. The tanks only
    smooth that droop. The reference now carries 400 µA, 80 times the pump current.

Slow turn-on of the integration pump's down side (SG13G2)
    The edge on xdn's gate kicked dnsrc to 80 mV for 200 ps through a 1 µm footer, so the down
    current lagged. The footer is now 8 µm wide.

Integration offset moved with the wire on gp (SG13G2)
    bp sits only 0.53 V below vdd, so the up switch xswp was weak, and 5 fF on gp moved the
    zero-charge offset by 25 ps. xswp is now eight fingers, and the same load moves it by about 10 ps.

Lowpass pump mismatch in weak inversion (SG13G2)
    With weakly inverted mirrors the lowpass pump's up and down currents differed by 12.6 % at tt.
    The mirrors now run in strong inversion, so nb sits near sinkd and the two agree within 3 %.

Lowpass pump barely followed short pulses (SG13G2)
    With all locked rows met, the lowpass pump's pulsed charge followed the UP-DN offset at only 30 %
    (up) and 0.3 % (down) of its DC current at tt. Its output devices (20 µm by 2 µm and 60 µm by
    1 µm) had gates of a few hundred fF behind 2 µm switches, near 1 ns against a 300 ps pulse, and
    each pulse's gate charge drooped nb and pb. No locked row measures it, but the lowpass pump is
    the loop's proportional path, so the project row lp_pulsed (at least 80 %) was added with the
    fix. The lowpass branches now carry the full 157.5 µA and the output devices copy them 1:1 with
    short gates, the switches are eight fingers, and the tanks on nb and pb are 1000 µm² each. The
    schematic gave 87.6 to 99.4 %, at 0.31 mW more.

Lowpass pulsed charge lost to wire on its gate (SG13G2, extracted layout)
    On the extracted layout lp_pulsed fell to 80.0 % at ff_cold with the sizes above, and to 79.7 %
    once the pair was redrawn in fewer, wider fingers to cut the extracted runs' cost (signoff run
    signoff/cp_pair.toml). The up side is the weak one. Each pulse connects xsink's gate and the
    33 fF of wire on gln to nb, and the charge it takes (about 16 µA at 250 MHz against a 157 µA
    branch) droops nb between pulses. Eight 1 µm switch fingers in place of two 4 µm ones gave
    79.7 % again. The nb branch now runs at twice the sink current (xlcopy four fingers, xlbn 18),
    which halves the droop: 83.8 % at ff_cold on the extracted layout, for 0.19 mW more.

Ring headroom against a drawn ring
    The doubled-wire study (doc/wires.rst) moved the ring's fastest band by only 0.5 %, because the
    estimated wire loads are small beside the ring's own band capacitors, latches and div2. A drawn
    ring commonly runs at 0.45 to 0.8 of its bare schematic, and the fastest band at ss_hot
    (4.755 GHz) clears the 4.5 GHz row by 5.7 %, so this schematic would lose coverage_high at ss_hot
    once drawn. Nothing analog is drawn on ASAP7, so there is no fix yet. When the ring is drawn, its
    fixed loads and the bank's unit capacitor must shrink by the layout's share, or the ring must
    gain speed, before the band plan holds.

Ring noise deck without an operating point under doubled wires
    With every wire load doubled (doc/wires.rst) the model bench stopped at ff_cold: the jitter
    estimate's .noise deck of the ring (model/noise.py) found no operating point, with gmin and
    source stepping failing and "trouble with node ibias", and in the first whole run it ran past its
    10 minutes. It passes at wscale 1 at every corner and at wscale 2 at tt and ss_hot. The cause is
    not found and no attempt has been made; it is the same family as the whole deck's operating
    point failures (signoff/pending, lock_ff_cold_op and model_agreement).

    Without its nodeset on en the same deck also failed at wscale 1 at ff_cold, and the cause was
    div2's dynamic nodes with the ring's outputs held (entry "Ring deck without an operating point
    once rshunt was added"). With div2 left out of that deck, the model bench at ff_cold with every
    wire load doubled (a scratch copy of the tree with wscale 2) ran to the end, with 1.97 ps of
    jitter and 5.73 to 8.23 MHz of bandwidth.

Ring deck without an operating point once rshunt was added
    With the shared start (the current kick, div2's start state and rshunt), the fit's bit run at
    ss_hot and 125 °C stopped at its first time point ("trouble with node en"), after an operating
    point that put div2's outputs at 1.8e17 V. The fit used to start that deck with an .ic on the
    ring's filtered tail gate and, when that failed, with tail-gate values up to 40 µV away, which
    is gone. We swept the ring deck's start over vc = 0.30 to 0.70 of vdd in steps of 0.01 at tt,
    ss_hot and ff_cold, each at -40 and 125 °C. With rshunt 8 of the 246 starts failed (every node
    NaN, or div2's outputs at 1e17 V), and without it none did. On the 8, a start level on div2's
    outputs and ngspice's noopiter option each cured all 8 but failed one other start of the 246,
    and 400 Newton iterations cured one. With the shared start's shunt at 1e10 and div2's outputs
    in its start state (entry "Whole deck's kick start failed at ss -40 °C and at ff_cold") the same
    246 starts all solved, so the fit's ring decks and the ISF decks take the shared start unchanged.
    With the kit's models lacking Newton limiting in ngspice, a start has to be judged by a sweep
    of this kind, since a single run passes or fails by chance.

    The jitter estimate's ring noise deck (an operating point with the ring's outputs held) then
    failed at ff_cold once its nodeset on en was gone, singular on div2's Np2. With div2's clock held
    still its dynamic nodes have no DC solution. Over 18 vc values near vref at ff_cold, at one and
    two times the wire load, the deck failed at 2 to 5 of them with rshunt, without it, with the
    nodeset on en, or with every node of the running ring as a nodeset, and at none once div2 was
    left out. The held outputs keep div2 away from the ring's tail and stages, and the deck gave the
    same densities to 1e-7 at tt and ff_cold, so it now leaves div2 out.

Extracted pump pair too slow to simulate (SG13G2)
    The first drawing of the pump pair (761 fingers) cost 45 CPU minutes in signoff's run, about
    100 s a bench run, because signoff simulates every drawn finger as its own PSP device (789 of
    them against 43 schematic instances). The pair was redrawn in 283 wider fingers with each
    device's total width kept, and the bench's transient given a 200 ps step limit and reltol =
    5e-5. The configuration now takes about 11 CPU minutes (doc/runtime.rst).

Bench time limits overrun on a slower machine
    On the 2.0 GHz machine of the last clean-clone run and the doubled-wire study, every bench took
    1.5 to 2 times its earlier time. The vco bench at ss_hot took 16.5 minutes against its limit of
    15 and vcwin_mismatch at ff_cold ran past its 20, so signoff would fail those rows as not
    measured. The limits had been sized on a faster machine. The pll configuration now doubles every
    limit (patience = 2). The run time itself was over CI's budget there; after the cuts of
    doc/runtime.rst ("Sum") the benches came to about 148 core-minutes on an eight-core AMD EPYC.

Whole deck's kick start failed at ss -40 °C and at ff_cold
    The first start sweep (doc/start_sweep.rst) ran the whole deck with the kick start and a 1e12
    shunt from 421 states. The operating point failed at all 84 states at ss -40 °C and 0.665 V and
    at 14 of 85 at ff_cold, the recorded code 64 at 0.365 V among them, with every node NaN and
    gmin stepping, source stepping and the transient operating point all failing. Removing any one
    block still failed, and the bias and ring with any one other block solved. At -40 °C the off
    devices leak well under 1 pA, so a 1e12 shunt leaves the nodes behind them (the detector in
    reset, div69's stack nodes) with a conductance near the solver's own gmin. Over 60 states of the
    whole deck at the three corners and both crossings, 1e11 failed 10, all at ss -40 °C, and 1e10
    and 1e9 failed none. The ring deck also converged at ss_hot to a false solution with div2's
    outputs near 1e18 V for some start states at 1e12 and 1e9, which a start state on ck2 and ck2b
    (the levels div2's state gives them) removed. The start now has a 1e10 shunt, 35 pA on vc or a
    static phase offset of 0.03 ps, and div2's outputs in its start state. A reset state for the
    detector and a level on every div69 node, tried in scratch runs with the 1e12 shunt, also
    started 31 of 31 failing states, but is not needed with the stronger shunt.

Pump tanks and dummies back as kit devices
    Once every deck that holds the pumps gave every node a DC path (rshunt = 1e12), the charge
    tanks and dummy switches went back to nmos_lvt and pmos_lvt devices with drain tied to source.
    The block testbenches, search and the lock bench at tt and ff_cold ran, but the pfdcp bench at
    ff_cold lost its operating point at seeds 9 and 10 ("trouble with node ref"). A sweep of the
    deck's first operating point over seeds 1 to 60 at ff_cold failed 6 times, against none with
    capacitors in the same places and the same draws. Every failed log named the thermal or
    internal drain node of a tank or dummy as singular during gmin stepping. Each case solved when
    any one of the ten devices was put back as a capacitor, so no single device was at fault.
    Attempts:

    1. A nodeset on the pumps' bias nodes solved seeds 9 and 10 but failed seeds 6 and 16.
    2. The fifth (thermal) terminal tied to vss failed the same two seeds, and the singular nodes
       moved to the internal source and drain.
    3. The source of every tank and dummy taken to its node through 100 Ω gave no failure over
       seeds 1 to 60 at tt, ss_hot and ff_cold (1 Ω and 1 kΩ each left one in 60 at ff_cold), but
       pfd_tb.sp then failed its operating point at ff_cold, which it had passed without the
       resistor.
    4. KLU in place of Sparse, with drain and source on one node as before: no failure over seeds
       1 to 60 at tt, ss_hot and ff_cold, and eleven decks that had failed in the sweeps and
       attempts above all solved. Sparse with its relative pivot threshold lowered from 1e-3 to 1e-6 solved the
       pfd_tb case as well, so those rows are badly scaled for Sparse's pivoting rather than
       singular. The DC path is not what carries it: without rshunt, KLU solved seeds 1 to 20 and
       Sparse failed 7 of 60.

    The fourth is built: the search deck, the pfdcp deck and the pump and detector testbenches
    solve with KLU, and so do the whole decks of the lock and agree benches (entry "Whole deck lost
    its operating point at ff_cold after the shared start"). The lock bench's settling deck, which
    holds both pumps, kept Sparse, solved in the runs made while the tanks went back, and then lost
    its operating point at ff_cold in a clean-clone run of the committed design (every node NaN,
    "trouble with node cp_en"). With KLU the same deck solves and the bench runs through. Three
    decks that hold the pumps still use Sparse and solve at tt, ss_hot and ff_cold: the agree
    bench's pump and op-amp deck, and the model bench's blocks deck and pump noise deck.

Ring fit solved to 1e17 V at ss_hot
    With the shared start (kick, div2's state, rshunt) the agree bench's ring fit stopped at ss_hot
    at its first deck with "Timestep too small; initial timepoint". Dynamic gmin stepping had ended
    on a solution with div2's outputs ck2 and ck2b at 1.8e17 V. In a sweep of the ring deck at
    vc = vdd/2 this happened at all 128 codes at ss_hot and at none at tt or ff_cold, and at 0.33 vdd
    at 2 of 4 codes at ss_hot. itl1 = 400 did not help (128 of 128), and without rshunt 1 of 128
    still failed. Started with ck2 at 0.02 vdd and ck2b at 0.98 vdd, the side div2's state node
    sets, none of the 128 failed, and the shared start now sets them for every ring deck.

Whole deck lost its operating point at ff_cold after the shared start
    The agree bench's second prerun at ff_cold (code 74, vc 0.370 V) ended with every node NaN
    after direct Newton, both gmin steppings and source stepping. With the detector disabled and
    0.1 ns of transient, 7 of 21 start states failed at ff_cold (codes 20, 74 and 100, vc 0.33 to
    0.39 V) and none of 21 at ss_hot. KLU (6 of 21), skipping the direct solve (3 of 21) and div2's
    outputs started as above only moved the failures. ngspice ends dynamic gmin stepping with one
    more solve limited to itl1 iterations. With itl1 = 400 the direct solve still failed, but gmin
    stepping then completed at all 21 states and at 35 more at ff_cold (codes 10 to 113, vc 0.305
    to 0.365 V) and 21 at ss_hot. That was with the shared start's first shunt of 1e12. With the
    1e10 shunt and div2's outputs in the start (entry "Whole deck's kick start failed at ss -40 °C
    and at ff_cold") the same 77 states solved at the default itl1 with Sparse and with KLU, so the
    agree decks keep the default and take the lock bench's solver options.

Agreement at ff_cold read the ring's drift after the start
    The agree bench gave 13.3 % at ff_cold with its worst difference at 320 ns, where the model has
    long settled. The whole deck starts from its operating point, and with the detector disabled
    its ring's frequency still fell by about 4.3 ppm a ns between 8 and 22 ns. To follow that the
    loop must add about 49 µV to C2 each cycle (0.083 fC), which holds the phase error about 12.5 ps
    off its rest, and the run's late difference was 13.2 ps. At tt the same arithmetic gives 5.8 ps
    against 5.7 ps. Subtracting a run without the step (agree.py --hold) gave 7.74 % at ff_cold with
    the late difference under 0.7 ps, but it doubles the bench (31 CPU minutes). The bench still
    makes the single run.

Comparator bench solved seven operating points
    The comparator mismatch bench bisected every threshold over seven separate runs of one 40-copy
    deck, and each run solved the deck's operating point afresh, about 80 s of CPU at ff_cold. The
    rounds are now stops of one transient. After each read the control block narrows every copy's
    bounds and alters its vc source, and a 10 Ω path pulls vc onto the new probe before the next
    edge. Steps of 10 and 20 ps in place of 2.5 ps, with trtol = 1 too, stalled at the first clock
    edge. At ss -40 °C 0.665 V the 40-copy deck still found no operating point (gmin and source
    stepping failed, with singular internal nodes of the set-reset latch devices), nor did a deck of
    5 seeds, while every seed solved on its own. Each seed now has its own deck, and these small
    operating points take well under a second. The bench took 2.4 against 9.5 CPU minutes at ff_cold
    and 2.5 against 3.2 at tt, old and new side by side on this machine.

    Back-to-back rounds leave the latches' tail nodes and the ladder taps where the last cycle put
    them, much as the 250 MHz reference does. 7 of 40 thresholds at tt, 12 at ss_hot and 17 at
    ff_cold therefore came out one resolution step (0.75 mV) from the old bench, all but one
    outward. The narrowest window was the same at tt and ss_hot and 0.75 mV wider at ff_cold.

Bias testbenches stopped at the en edge at ff 125 °C 0.665 V
    The bias testbench and the start-up testbench stopped with "Timestep too small" within 10 ps of
    the 15 ps en edge at ff 125 °C 0.665 V. Every retry down to 1e-23 s failed as well, which points
    to a Newton iteration in the kit's models that diverged and from which no retry recovered.
    Around that point (the edge moved by up to 0.1 ns, 120 to 130 °C, 0.660 to 0.670 V) the bias
    testbench stopped in 21 of 54 runs. With rshunt = 1e12 it stopped in 22 of 54, and 1 pS on any
    one of vy, en or vref cured the nominal point alone, so no single node was floating. KLU, a
    larger pivrel or pivtol, and Gear in the start-up testbench did not help. The en sources now
    carry a point every 2.5 ps through the edge, and each breakpoint holds the step there. Both
    testbenches then pass at all five conditions under the trapezoidal rule, and the bias testbench
    passed all 54 nearby runs (60 ns each) with points 1, 2.5 and 5 ps apart.

The ring's slope collapsed at the window's lower edge when cold
    The ring's only vc device was a degenerated NMOS, which turns off below about 0.3 V at -40 °C,
    where the window's lower edge lies (0.22 V at 0.665 V). Nine levels at code 36, tt, -40 °C (the
    ring on its bias with div2 and outbuf) gave 1.26 to 1.51 GHz/V from 0.29 to 0.50 V but 0.10 GHz/V
    at 0.20 V, and at ss -40 °C 0.04 against 1.41: 15 and 35 : 1 over the judged span, against the
    loop-gain budget of 2.4 : 1. A PMOS with its gate on vc now feeds the tail node from the supply
    through its own degeneration, so it takes current from the ring as vc falls and gives most of
    the slope at low vc, while the NMOS gives it at high vc. The same runs give 0.95 to 1.83 GHz/V
    (1.9 : 1) at tt -40 °C and 0.86 to 1.66 (1.9 : 1) at ss -40 °C.

    A larger, less degenerated NMOS (450 fins, 133 Ω) did not lift the upper edge, where the slope
    falls to about half its peak when hot (ss 125 °C: 0.72 against 1.51 GHz/V); it raised the peak
    instead. At high vc the ring's tail node sits near 0.21 V and the ring runs near its unstarved
    speed, so the slope there is the ring's, not the vc device's. The sum of the two devices' slopes
    peaks where both conduct, near the middle of the window, so the curve is a hump of about 2 : 1.

The loop was judged at half-window means
    The fit measured each band at 0.33, 0.5 and 0.67 of vdd and handed the loop the mean slope of
    each half, while drift tracking lets vc rest just inside either edge, and beyond it by a
    comparator's offset. The fit now runs each band at nine levels out to the judged edges (the
    window's edges moved outward by three sigma of the comparators' offsets) and the loop is judged
    at every segment's local slope. With the new ring the largest bandwidth is inside the window and
    the smallest at the upper edge when hot.

    Judged that way, with the pumps' references half PTAT and half Vgs/R, the model bench gave 3.07
    to 8.28 MHz at ss_hot and 4.60 to 10.02 MHz at ff_cold, a miss of bandwidth_high at -40 °C: the
    ring's peak slope falls about 1.4 times from -40 to 125 °C while the pumps rose only 1.2 times.
    The pumps' references are now about two thirds PTAT (1.33 times from cold to hot at 0.35 V), and
    the same bench gives 3.21 to 7.64 MHz at ss_hot and 4.90 to 9.33 MHz at ff_cold.

Ramp that never stepped
    The model bench ran its 10 ms ramp from -40 to 125 °C at N = 16 only, and the band never moved
    there at any corner (ramp_steps = 0 in the model bench at tt on commit c5a6eea and at ss_hot and
    ff_cold on 6e91684). At the band the search picks, the fitted ring's frequency moves little over
    the ramp, so at tt vc fell from 0.345 to 0.242 V and ended 11 mV inside the lower edge of the
    tracking window. The rows ramp_lock and ramp_phase therefore judged a loop in which drift tracking
    never acted.

    The ramp now runs at every channel, and then once more at the channel whose vc came nearest an
    edge of the window, with the ring one code off the search's choice toward that edge. There
    tracking must step. With the complementary vc path a code moves vc further, and one code off no
    longer stepped at tt and ff_cold, so the start now moves one more code at a time, up to four,
    until tracking steps. ramp_lock and ramp_phase take the worst over every ramp run, and ramp_steps
    counts the steps of the last run started off. Before the vc path changed, one code off gave (model,
    rnm/run.py at commit bb57795):

    .. list-table::
       :header-rows: 1

       * - Corner
         - Steps at N = 12, 14, 16, 18
         - Run started off
         - Its steps
         - Worst peak phase error (ps)
         - Lock drops
       * - tt
         - 0, 1, 0, 0
         - N = 14, one code faster
         - 2
         - 198
         - 0
       * - ss_hot
         - 0, 1, 0, 0
         - N = 14, one code faster
         - 2
         - 399
         - 0
       * - ff_cold
         - 3, 1, 0, 0
         - N = 12, one code faster
         - 4
         - 399
         - 0

    With the tracking step reversed (tests/faults/logic_track_direction.patch) the same runs at tt
    drop lock once and peak at 307 ns, where the ramp at N = 16 alone saw nothing.

    Five ramps would have cost five times the CPU of one. Most of a ramp's time went to Verilator's
    process handling, because the ring killed and restarted its hit timer at every filter event, twice
    a reference cycle. A timer now sleeps on when the hit moves later, and a new one starts only when
    the hit moves earlier. The Newton search for the hit starts from the hit planned before the
    change, the start and bias shares skip exp() once they have settled, and the model is compiled at
    -O2. One 10 ms ramp at tt and N = 16 took 11.8 instead of 32.0 CPU s with the same events in its
    log, and the real-number part of the bench at ff_cold took 85 instead of 58 CPU s, the Verilator
    build included (old and new side by side on this machine).

Spur read at zero phase error
    The lock bench took the reference spur from its ten-cycle transistor run, whose first reference
    edge sat on the predicted feedback edge, so the run started at zero phase error. In lock the loop
    rests at its static phase error instead. There the pumps fire unequal pulses every cycle, and the
    lowpass pump's net pulse through R1 ‖ C1 sets most of vc's ripple. Read at zero error, the short
    run gave -85.9 dBc at ss_hot (commit 7c4d542), while the whole transistor run there gave -54.9 dBc
    with 39.75 ps of final error (commit 47bc621).

    The bench now reads the spur where the loop has settled, and the row takes the worse of two reads.
    The first is vc's component at 250 MHz over the settling run's last 40 cycles. The second comes
    from the short transistor run, which now starts at its own static phase error. Three enabled
    cycles of the whole deck, started on the predicted feedback edges, give that error from the mean
    phase error and C2's charge a cycle, as the agree bench finds it. C2 then starts lower by vlp's
    move at rest, so the ring still runs at 4 GHz once the loop rests, and the reference leads or lags
    the predicted feedback edge by the error. Both reads take vc's component over whole reference
    cycles only, times the fitted gain at the settled vc. The added run is about 11 500 points of the
    whole deck and costs 0.8 to 1.1 CPU minutes a corner.

    .. list-table:: Spur of the lock bench (transistors; commit 7c4d542 before, 96b88f5 after)
       :header-rows: 1

       * - Corner
         - Before, zero-error start (dBc)
         - Settling run, last 40 cycles (dBc)
         - Short run at rest (dBc)
         - Static error of the short run (ps)
       * - tt
         - -77.9
         - -93.0
         - -78.1
         - -4.9
       * - ss_hot
         - -85.9
         - -59.5
         - -58.6
         - -23.9
       * - ff_cold
         - -78.9
         - -66.4
         - -78.9
         - -2.7

    A negative static error means that the feedback edge leads. At ss_hot the two reads agree within
    1 dB, and model/loop.py's pulse through the filter gives -58.6 dBc at the same error. At tt and
    ff_cold the two reads differ by 15 and 12 dB in opposite directions. The settling run has a
    behavioural feedback edge and the short run only six cycles, and we have not found which of the
    two is nearer the part there, so the row keeps the worse.

clk_out was high for 59 to 67 % of the cycle
    The output buffer's first gate was an inverter on outq, which swings from the ring's tail
    voltage (0.20 to 0.27 V on the ring at the five conditions) to vdd. Its threshold near vdd/2
    lies below the middle of that swing, so it switched early on the rise and late on the fall. The oscillator
    bench, with clk saved from its sweep, gave 59.1 to 66.8 % at the codes nearest 3.0 and 4.5 GHz
    over the three corners and both crossings, with pulses as short as 74 ps into the fabric. The
    buffer's testbench had driven it rail to rail, where it gave 49 to 51 %.

    outq is now AC coupled through 10 fF into an inverter biased through 200 kΩ from its own output,
    and a second inverter of the same ratio squares it. No DC flows in the resistor, so the
    receiver's output stays high for close to half of each cycle whatever the swing. The same bench
    gives 49.6 to 50.5 % and a shortest pulse of 110 ps at all five conditions, with the band plan
    unchanged. We also tried outq and outqb taken differentially, two inverters with a latch between
    their outputs. On the ring at the same five conditions it gave 51.4 to 52.8 % against 49.6 to
    50.7 % for the AC-coupled receiver, and it needed a port more on every deck, loaded outqb too and
    drew 59 µA at tt with the ring stopped, against 15 µA.

    While the ring is stopped the receiver rests at its threshold and ck at mid-rail, where the
    enable latch is neither open nor shut. Started from a latch holding q high, the testbench kept
    clk_out at vdd with en low at ss -40 °C and at ff_cold, because the keeper was as strong as the
    write path. The keeper's q-driven devices are now 40 nm long, and en is written within a few ns
    at all five conditions. A write path of two fins did the same, but it narrowed the shortest
    pulse after an enable from 122 to 115 ps at ss_hot. A squarer with twice the pull-down fins, so
    that ck rests low, cost 1.3 to 4.4 points of duty (44.4 % at ss_hot and 6.5 GHz).

    The testbench now drives the buffer like the ring (the tail voltage to vdd, the ring's edges,
    200 Ω) and fails on a duty outside 45 to 55 %, on a stopped or starting ring that moves clk_out
    with en low, and on a runt after an enable. It gives 48.7 to 51.1 % from 3 to 6.5 GHz at the
    five conditions, where the old buffer gives 56 to 87 % at tt.

Bank bench read the oscillator deck's table with its old columns
    The oscillator deck (vco.deck) gained v(clk) in its wrdata line when the output buffer's duty
    became a row, and the bank bench, which runs the same deck, still read the table with the old
    columns. CI's clean-clone run on commit a1514ac stopped the bank bench at every corner with
    "first line must name time vd vq i(vdd)". The bank bench now reads the deck's own columns, and
    tests/test_bank.py checks them against the deck's wrdata line.

Jitter estimate left out the vc path's PMOS
-------------------------------------------

The jitter estimate summed the ring's tail noise over a list of named devices, and the list was not
updated when the PMOS on vc and its degeneration were added, so their noise was missing. The tail
now takes every device placed in the vco subcircuit outside its stages, so a new device joins the
sum. Their share is about 1e-4 of the tail noise at 1 MHz, and the estimate at tt moved from 1.7235
to 1.7236 ps (model bench at tt, commit 08c2e56).

Ring start testbench found no operating point at ff_cold
--------------------------------------------------------

benches/blocks/ring_start_tb.sp stopped at ff_cold and at ff 125 °C 0.665 V (``make blocks`` and
``make crossings`` at commit 0f0e750): gmin and source stepping failed, and the transient's
operating point stopped on bias_en. Dropping its bias nodeset, KLU and Gear did not help (three runs
at ff_cold). Nodesets on both enables at vdd let it converge at ff_cold, where the start keeps the
ring within 0.60 % of its settled frequency against 0.7 %. A separate run traced the cause to the
output buffer's enable latch, which is half open while the ring is stopped, and started the latch in
its en-low state instead, as the testbench now does. ff 125 °C 0.665 V was not rerun with either
at the time. On the ring's reference chain sized for matching (commit a6d8780), with both mends in the
testbench, it runs at all six conditions, and at ff 125 °C 0.665 V the first trial lies within
0.13 % of the settled frequency (``blockrun.py`` outside CI, about 42 minutes of wall time beside other runs).

Reference chain bench stopped on the grid of its Nmir search
------------------------------------------------------------

The refchain bench finds the delvtrand on Nmir that moves the held tail current to its
|mean| + 3 σ target from a grid of operating points of the nominal chain. Its first form placed a copy
of the bias block and the reference part for every grid point, 42 copies in one deck. At tt that
deck took 16 CPU seconds, because dynamic and true gmin stepping failed and source stepping solved
it, and the bench then stopped at the slow end: with Nmir's delvtrand at -0.26 V or lower the vc
path's PMOS feeds more current into the held tail than Nmir sinks, and the bench refused every
current that the tail does not sink (run outside signoff at tt on the design of commit eec9812). The
deck now holds one copy an end and steps the grid by altering Nmir's delvtrand between operating
points, and the grid accepts currents of either sign, since only the bracket around the target is
used. The seeds deck steps its draws the same way.

Ring's testbench left no figures
--------------------------------

benches/blocks/vco_tb.sp left no figures at any corner or crossing (doc/crossings_table.rst at
commit 0f0e750, "failed"); why it failed at that commit was not traced. It also fed the ring's
ibias from an ideal 5 µA source, which the redesigned ring's 1000-fin diode, built for 0.73 mA,
could not use at all. The testbench now takes ibias from the bias block, enabled on a supply of its
own so that its power figures stay the ring's, and it runs at all six conditions (code 38 at
4.02 GHz at tt, on commit b5c6c72).

Datasheet table stopped on the new bench
----------------------------------------

doc/datasheet_table.py stopped with "bench refchain of row coverage_3sigma_high has no source" on
the clean-clone signoff run of 83bbc44, because its table of where each bench's figures come from
had no entry for the new refchain bench. The table now names it as transistors. Stopping was right:
a row with no source would have gone into the datasheet unmarked.

Lock transient plot had no generator
------------------------------------

doc/lock_tt.png was committed without the script that drew it, so it could not be redrawn on the
new reference chain. benches/lock_plot.py (``make lock-plot``) now draws it from a whole run's
lock.txt, with the lock bench's own edge and phase-error reading.

Open
----

The following are met but outside their first budget, and are tracked rather than fixed:

- The op-amp draws 237 µA with a 5 µA reference, but the beta multiplier's PTAT current raises it to
  about 268 µA at ss_hot and 400 µA at ff 125 °C 0.665 V, above the 250 µA budget (block testbench,
  scaled reference). Power is still far inside the 12 mW row.
- The ring's tail filter keeps its start state for microseconds, so oscillator figures move by up
  to 0.45 % with the way the ring is started.
- The agree bench at ss_hot (signoff run on a clean clone of commit 83bbc44) reads 15.7 % against
  its 20 % limit, with the worst difference at 396 ns: after the step has settled, the whole deck's
  phase error drifts by about -0.05 ps a ns to the end of the run while the model's decays. On the
  design before the reference chain changed it read 8.3 %. The cause was not run down.
- The whole transistor lock run at ss_hot (``make lock-whole``, design of commit 83bbc44) has not
  settled in 200 reference cycles: its phase error falls from -159 ps at cycle 20 to -58 ps at
  cycle 200, and vc falls by 11 mV over the last 40 cycles, about 0.3 % of the ring's frequency.
  Before the reference chain changed it ended at 27 ps, its static phase error. The rows hold
  (64.0 ps against 100, 3.0 ps of drift against 5), and the cause was not run down.

Ring's reference chain spread the tail current by 18 to 28 %
------------------------------------------------------------

The ring's tail current came from a 2-fin diode through a 2700 : 2 mirror, fed by 8- and 13-fin
bias outputs and a core of 20 and 160 fins, every one weakly inverted. A DC run of the bias block and
the vco's reference devices, each device with its own delvtrand of 15 mV/sqrt(nfin) over seeds 1 to
20 and the tail held at its running voltage, spread Nmir's current by 23, 18 and 28 % (σ) at tt,
ss_hot and ff_cold, against the 4.7 % of margin at the fastest band at ss_hot.

Longer devices were the cheapest fix. The project's rule gives every fin the same offset whatever
its length, and at 300 nm a fin carries a sixth of the current it carries at 40 nm at the same gate
voltage, so the diode that sets the tail is now 1000 fins at Nmir's density for 0.73 mA, and Nmir
8840 fins. The bias outputs are degenerated PMOS mirrors at 188 nA a fin over 0.1 V, which move
about a third as much for an offset as a weakly inverted mirror, and the Vsg/R half of the ring's
reference needs no mirror (Npass carries Rsg's current straight into ivco). The core keeps its
density with 900 and 7200 fins. The same 20 seeds now give 1.01, 0.78 and 1.17 % (σ) of Nmir's
current. The bias draws 0.89 mA more at tt, 0.73 mA of it into the ring's diode.

A first Vsg/R half at 67 nA a fin fell 1.5 times as fast with temperature as the old NMOS Vgs/R
half, and a PMOS threshold moves about half as much as an NMOS one between the process corners.
At 180 nA a fin its slope matches the old one, and the PTAT share is 58 % instead of 53 %, which puts
the ring's current at ss_hot and ff_cold within about 1 % of the old design's. The ring's current
still spreads about 1.5 % more between ss -40 °C and ff 125 °C than before (fast-filter ring runs).

Tail filter resistor set the tail's jitter
------------------------------------------

With the large diode, the diode and the bias added almost nothing to the tail's noise, and Rflt's
own thermal noise (160 kΩ into 10 pF) was the largest part of it: the ring tail gave 1.21 ps at tt
against 0.80 ps for the ring's own devices (model/noise.py). 20 kΩ made it 2.65 ps, since the pole
moved up faster than the noise fell. Above the pole Rflt's noise falls as 1/(sqrt(R)·C), so Rflt
is now 480 kΩ into 20 pF and Nmir's 2 pF of gate, and the tail gives 0.43 ps at tt and 0.51 ps at
ff_cold against 0.82 and 0.61 ps for the ring's devices.

Tail mirror's gate leakage across the filter
--------------------------------------------

The 300 nm tail mirror draws about 0.6 nA of gate current for every mA it carries at 125 °C, against
0.1 nA at -40 °C (0.58 nA/mA at ss 125 °C, in a single-device run), so at ss_hot about 3.6 nA
flows through Rflt. At 240 kΩ that was 0.9 mV on nbias and 1.1 % of the tail current, and it builds
up only after the bypass opens, with the filter's time constant, so the first band trial would
have run about 0.6 % faster than the settled ring. Ndio's gate now sits behind a copy of the
filter scaled by the fin ratio (Rdio = 8.84 × Rflt, Cdio = Cflt / 8.84, its own bypass switch), so
both gates drop alike at every moment. The leakage at Ndio's drain voltage is 88 to 96 % of that at
Nmir's, and what is left is under 0.2 mV at ss_hot.

Raising Nmir's density to 2.8 times the old one, to cut its gate-drain capacitance, lost 2.7 % of
the tail current at ss_hot against tt, because the tail node sits at 0.19 V there, and was not kept.

Oscillator decks see the tail's start kick
------------------------------------------

A deck that starts from its operating point with en high, as the oscillator, bank and noise decks
do, starts the ring with its tail 0.1 V below the running level at ff_cold, and Nmir's 0.17 pF of
gate-drain capacitance kicks nbias up by about 1 mV. The bypass is open in such a deck, so the kick
stays for the filter's 11 µs. At tt, ff_cold and ss -40 °C the ring then runs 1.1 to 2.3 % above its
settled current (0.6 to 1.6 % in frequency), against about 0.9 % of current with the old filter. At
125 °C the tail moves little and the error is under 0.2 %. In the part the kick at vco_en falls
while the bypass is closed.

The ring start testbench takes its final frequency from such a run, so before the filter's copy it
read the first trial 0.6 % slow at tt and 1.7 % slow at ss -40 °C 0.665 V, with nbias 1.2 mV apart
in the two runs. Its
final run now holds nbias at its operating point through an ideal switch for the first 20 ns.
Its start run had also failed its operating point at ss -40 °C and ff_cold, and now starts the
output buffer's enable latch in its en-low state (see the entry above).

Bias start-up testbench read leakage as a start
-----------------------------------------------

The start-up testbench takes the time at which the ring's reference reaches 1 µA. With en low the
ring's reference now leaks 7 µA at ss_hot and 12 µA at ff 125 °C 0.665 V, mostly through Npass's
1200 short fins, so the measure fell before the en edge at ss_hot and read leakage at 0.07 V of the
supply ramp. The testbench now reads the start at a fifth of the held current, as 1 µA was of the
old 5 µA.

Mismatch deck of 61 bias copies without an operating point
---------------------------------------------------------

A scratch DC deck with the nominal and 60 drawn copies of the bias block and the ring's reference
found no operating point at ss -40 °C 0.735 V (gmin and source stepping failed, with singular
matrices at Npass's internal nodes), while a deck for each seed solved. Mismatch decks of this
chain are run one seed at a time.

Fit's bias deck stalled after the en edge and lost its operating point
-----------------------------------------------------------------------

The new bias core takes about 13 ns to settle after en (the old one about 1 ns), and its ring
output charges the ring's diode and filter for about 10 ns more. The fit's bias deck held its step
for only 3 ns after the en edge, and at ss_hot and 25 °C it stopped with "Timestep too small"
7.6 ns after the edge, as in the entry "Bias-start deck stalled at node en". It now holds the step
for 25 ns.
At tt and -40 °C the same deck found no operating point with en low (gmin and source stepping
failed). Small changes nearby (Ngxoff at 4 fins, Nbydio removed, Rdio at a tenth) each let it
converge, so the deck sits on a convergence edge, as the bias start-up deck did. Ngxoff is now 4
fins, and the deck runs at -40, 25 and 125 °C at tt, ss_hot and ff_cold.
