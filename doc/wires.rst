Doubled wire loads
==================

Nothing analog is drawn on ASAP7, so every net in the schematic carries an estimated wire load: 0.15 fF
on each net inside a block, 1 fF on each net between blocks, and 5 fF on ref, fb and clk_out, all
scaled by the parameter wscale in spice/wires.sp. This study runs the whole pll configuration with
wscale = 2 beside the same design with wscale = 1, to show how much margin each row keeps when the
wires turn out twice as heavy as estimated.

``make wires`` exports the committed design twice into build/wires/, sets wscale = 2 in one copy,
runs ``signoff run signoff/pll.toml`` in both, and writes the table below with benches/wires.py. Each
copy costs about as much CPU as CI's pll run (about 150 core-minutes), so it is kept out of CI.

The figures here come from two such runs of the design as it stands (the pll configuration is the
same as in CI's run), started side by side with three jobs each on this machine while other work ran
beside them. That load made some benches overrun their time limits (vco at ss_hot and
vcwin_mismatch at ff_cold in both copies, and agree at tt at wscale 1), and signoff leaves a row out
of its value file when one corner of it is missing. Those benches were rerun with ``signoff sim
signoff/pll.toml BENCH --corner CORNER`` in the same copy, and their value files are given to
benches/wires.py after the whole run's, so they stand in for the overrun ones: vco at all three
corners and vcwin_mismatch at tt and ss_hot in both copies, and the model bench at tt and ss_hot at
wscale 2. vcwin_mismatch at ff_cold ran past its 20 minutes again in both copies, with only the two
reruns on the machine (it took 10.5 minutes on the machine where doc/runtime.rst was measured), so
the comparator row has no ff_cold figure here. The agree bench's tt run at wscale 1 was not rerun;
CI's clean-clone run of the same design gives 8.1 % there. The value files given to
benches/wires.py were those of the two whole runs and of each rerun that finished.

All figures are from transistor netlists (schematic with estimated wire loads) or from the model
fitted to them, as the README's results say for each bench. None is from an extracted layout.

What moves
----------

Every row that meets its limit at wscale 1 and has a figure at wscale 2 still meets it. Two benches
give no figure at wscale 2. The agreement bench's whole deck now also fails its operating point at
tt. The model bench stops at ff_cold, where the jitter estimate's ring noise deck finds no operating
point (gmin and source stepping fail, "trouble with node ibias"); in the whole run the same deck ran
past its 10 minutes. So the model's rows at ff_cold (bandwidth, phase margin, jitter, cold start, the
ramp and the band step) are not known at wscale 2, which doc/failures.rst keeps as an open failure.
The rows that were missed or not built at wscale 1 (cold_start, model_agreement at ss_hot and
ff_cold, and the flow rows) stay so.

The ring barely moves. Its fastest band falls by about 0.5 % (6.32 to 6.28 GHz at tt, 4.755 to
4.732 GHz at ss_hot) and its slowest band not at all, because the ring's nodes are loaded mostly by
its band capacitors, its latch pairs and div2, and the 0.15 fF of estimated wire on each node is a
small part of that. The largest band step grows from 1.43 to 1.59 % at tt (code 15 against code 7),
so the bank-order error rises by 3 to 4 points and the comparator window's margin shrinks, but both
keep most of their margin.

This says more about the estimate than about the ring. An extracted ring commonly runs at 0.45 to
0.8 of its bare schematic's frequency, a loss of 20 to 55 %, while doubling our estimate costs 0.5 %.
The fastest band at ss_hot, 4.755 GHz, clears the 4.5 GHz row by only 5.7 %, so a drawn ring with
this schematic would lose coverage_high at ss_hot once its layout cost more than about 5 % of its
speed (doc/failures.rst, "Ring headroom against a drawn ring").

The loop itself moves little. The wire on the pumps' outputs and on vc adds to the ripple: the
reference spur rises from -76 to -65 dBc at tt and from -97 to -62 dBc at ff_cold, still 30 dB
inside its row. The static phase error moves by 2 to 3.5 ps, and the model's bandwidth and phase margin
by under 1 %, since the wire loads touch neither the pump currents nor the filter. The agreement
bench's whole deck failed its operating point at tt (trouble with node m0 at the initial timepoint,
as at ss_hot and ff_cold with wscale 1), so model_agreement has no figure at wscale 2 and is left
out of the table.

Table
-----

The margin is the distance to the nearer bound of the row's limit at wscale 2, in the row's unit,
negative where the row is missed.

.. include:: wires_table.rst
