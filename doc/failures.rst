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

Whole-deck transient stalls at ff_cold
    At ff_cold the whole lock deck stops with "Timestep too small" in its first nanosecond at some
    band codes and steps. The lock bench makes a stalled run once more at 4.5 ps, which carried the
    first ff_cold run through. With the new div2 both steps stalled at 0.4 ns. This is open.

Trapezoidal steps above 5 ps stalled at ibias
    The oscillator bench with the real bias block stopped with "Timestep too small" at ibias on a few
    slow codes, where the step limit of 50 points a period allowed up to 7 ps. Gear integration
    stalled on other codes. Holding the largest step to 4 ps cleared every case tried at tt, with the
    period within 0.02 % of a 2 ps run, but in the first clean-clone signoff run 26 of the 128 codes
    still stalled at ff_cold. The largest step is now 2.5 ps, which cleared a code that had stalled
    there.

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
- The ring's gain over the tracking window at the band nearest 4 GHz is 1.01 GHz/V at tt, 0.46 at
  ss_hot and 1.50 at ff_cold (oscillator bench with the real bias, vco.py at each corner). The ss_hot
  value is × 0.46 of tt, below the × 0.7 that the loop budget assumed, which puts the loop bandwidth
  there near 2.5 MHz (model/loop.py at rscale 1.2, cscale 1.15 and a gain of × 0.52, which counts
  the bias current's 13 % rise at 125 °C). The loop still locks there on transistors, more slowly.
  The model bench, when built, must use the fitted values, and the ring needs more gain at the slow
  corner before bandwidth_low can be met.
