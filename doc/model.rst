Loop model
==========

model/budget.py reproduces the published conventional filter and derives this design's R1, C1 and C2
(section "Loop filter" of the README). model/loop.py is the linear loop: the dual-path filter with the
op-amp's single pole, the parasitic capacitance on vc, a 0.5 ns loop delay, and the divider. It gives
the open-loop unity-gain bandwidth, the phase margin and the phase-error response to a reference step.

The fitted model (fit.py, the real-number SystemVerilog models, the jitter estimate and the model bench)
is not built yet. When it is, it must follow these rules, each of which has a pending row:

- Bandwidth and phase margin are judged over the whole tracking window, not only near Vref. Drift
  tracking lets vc sit anywhere from 0.33 to 0.67 of vdd for hours before a band step, and the ring's
  gain moves with vc. Kvco is fitted across that window and the model reports the worst bandwidth and
  margin over it for each channel. The gain variation there must stay within the × 0.7 to × 1.7 that
  tests/test_loop.py covers.
- The jitter estimate includes the bias block's noise. It reaches the ring through ivco and the pumps
  through their references. The ring's bias line is filtered inside the vco block, and the estimate
  takes that filter into account.
- Every parameter that moves with temperature (the ring's frequency and gain, the pump currents, the
  op-amp) is fitted at -40 and 125 °C and interpolated over the ramp.
