Run time
========

CI's budget is 200 core-minutes of benches in all, so that ``signoff run`` passes within 120 minutes
on a two-core machine. Every bench runs one ngspice at a time, so signoff's ``-j`` is the true core
count. Each bench was sized before it was written from its points and the measured CPU a point, and
then timed through ``signoff sim`` at each corner on this machine (eight cores, other runs beside it).

Cost a point
------------

.. list-table::
   :header-rows: 1

   * - Deck
     - Devices (BSIM-CMG)
     - Largest step
     - CPU a point (ms)
   * - whole loop (spice/pll.sp), 20 ns slice at tt
     - about 300
     - 5 ps / 2.5 ps
     - 6.9 / 7.2
   * - ring with bias and loads (benches/ring.py; vco bench at tt, 175 805 points in 279 s)
     - about 120
     - 2.5 ps
     - 1.6
   * - settling run of the lock bench (behavioural ring and dividers; 163 600 points in 125 to 163 s)
     - about 90
     - 5 ps
     - 0.8 to 1.0

The largest step of every deck that holds div2 is 2.5 ps, because div2's TSPC nodes stall ngspice
at larger steps (doc/failures.rst). The whole lock run is therefore about 330 000 points for 200
reference cycles.

Benches
-------

CPU minutes a corner, from the clean-clone run of ``bash .ci/run`` on the final commit (eight cores,
signoff's -j 8, one ngspice at a time in every bench). The search, pfdcp, vcwin_mismatch and model
times are wall times of their run folders, since those benches print no CPU time. The fault figure
is estimated from the bench times, because the run had not reached its end when this table was
written. The sum is about 180 core-minutes against the budget of 200, so there is little room left.

.. list-table::
   :header-rows: 1

   * - Bench
     - Sized from
     - tt
     - ss_hot
     - ff_cold
   * - vco (three continuous transients)
     - 1 probe, 256 code windows, 15 band windows
     - 6.9
     - 8.2
     - 6.8
   * - bank (eight codes, crossings)
     - 8 code windows and 2 crossing runs
     - 0.9
     - 1.1
     - 1.1
   * - search
     - 650 ns at 10 ps
     - 1.5
     - 1.3
     - 1.3
   * - pfdcp (20 seeds)
     - 40 to 44 runs, 141 000 to 152 000 points
     - 3.2
     - 3.1
     - 3.7
   * - vcwin_mismatch (20 seeds)
     - about 45 ring windows for the gain and step, then 7 bisection rounds
     - 4.2
     - 4.6
     - 10.5
   * - lock (two-run form)
     - fits 25 000, settling 261 000, whole deck 26 000 points and one or two vc trims
     - 11.3
     - 11.3
     - 11.3
   * - model (fit, loop, jitter estimate, real-number runs)
     - fit 3 to 6 min, jitter estimate with the divider and detector edges, real-number runs about 1
     - 11.1
     - 7.8
     - 9.1
   * - agree (one step run from the static phase error)
     - 400 ns of the whole deck after the step, about 180 000 points
     - 25.2
     - 2.6 (operating point failed)
     - 5.0 (operating point failed)
   * - logic, reset (no corners)
     - Verilator build and 46 cases; Icarus
     - 0.8, under 0.1
     - 
     - 
   * - faults: bank, model, logic
     - one rerun of the bench at every corner (logic once)
     - about 30
     - 
     - 

The ff_cold comparator bench spends most of its time in the operating point of its 40-instance deck.
The agree bench starts the deck at its static phase error, so it needs no second run without the
step.

Whole runs
----------

The whole transistor lock run (``make lock-whole CORNER=...``, benches/lock.py --whole, 200
reference cycles at a 2.5 ps step) is kept outside CI. It starts 600 ps out of lock from the band
that its own fit picks, with vc preset to Vref, every block on transistors and the shared start
(doc/start_sweep.rst). The last runs were made at the three corners side by side with the design at
commit 47bc621 (the tail-filter bypass and the pumps' MOS tanks in place), on this eight-core
machine with other runs beside them. Final error is the largest phase error over the last 40
cycles, drift the change of the mean error between the last two 20-cycle windows, and the spur comes
from vc's ripple over the settled part of the run times the fitted gain.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Points
     - CPU (min)
     - Final error (ps)
     - Start error (ps)
     - Drift (ps)
     - Power (mW)
     - Spur (dBc)
   * - tt
     - 36
     - 328 818
     - 26.9
     - 2.32
     - 598.8
     - 0.02
     - 4.97
     - -66.6
   * - ss_hot
     - 12
     - 328 824
     - 25.8
     - 39.75
     - 599.7
     - 2.15
     - 4.19
     - -54.9
   * - ff_cold
     - 74
     - 328 790
     - 27.3
     - 6.83
     - 596.3
     - 0.11
     - 6.24
     - -53.0

Every row of the lock bench holds in these runs. The final error at ss_hot is the loop's static
phase error there, as in the agree bench (about -25 ps at the step) and the earlier whole runs
(38.9 ps).

The start sweep (``make start-sweep``, outside CI) runs 421 start states of the whole deck, 820
points each, and takes about 30 minutes of ngspice CPU (doc/start_sweep.rst).

Drawn pump pair
---------------

The cp_pair configuration (signoff/cp_pair.toml) runs the kit's KLayout DRC deck, Magic's LVS and
extraction, the pumps bench on the extracted netlist at three corners and 20 mismatch samples, the
same 23 runs on the schematic, and the layout fault's LVS. Signoff simulates every finger of the
extracted layout as its own PSP device, so the first drawing (761 fingers, 789 devices) cost about
100 s of CPU a run and 45 CPU minutes for the configuration. The pair was redrawn in 283 wider fingers
and the bench's transient given a 200 ps step limit and reltol = 5e-5. One extracted run now takes
about 26 s of CPU and a schematic run 6 s.

.. list-table::
   :header-rows: 1

   * - Part
     - Runs
     - Time
   * - drc (KLayout deck)
     - 1
     - 61 s
   * - lvs, pex, fault (make layout and LVS)
     - 3
     - under 20 s
   * - pumps bench, extracted and schematic
     - 46
     - 339 s wall at -j 2
   * - whole configuration
     -
     - 10.9 CPU minutes (``time signoff run signoff/cp_pair.toml -j 2``)

Sum
---

On the machine where the table above was measured, the benches summed to about 180 core-minutes with
the faults (the table's figures), and the whole clean-clone ``bash .ci/run`` used 151 minutes of user
CPU, since the table's wall times of busy folders run above their CPU.

The clean-clone run of this release (``bash .ci/run`` on commit 8c52b41 in a fresh clone, eight
cores, signoff's -j 8, exit 0) ran on a slower machine (a 2.0 GHz Xeon), where every bench took 1.5
to 2 times as long. Its run folders give, in minutes of wall time with one ngspice a folder, which is
within a few percent of their CPU time where a bench prints both:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
     - Sum
   * - vco
     - 13.7
     - 16.5
     - 12.9
     - 43.1
   * - bank
     - 1.7
     - 2.1
     - 2.4
     - 6.2
   * - search
     - 2.1
     - 2.2
     - 2.2
     - 6.5
   * - pfdcp
     - 6.3
     - 6.3
     - 7.0
     - 19.6
   * - vcwin_mismatch
     - 8.2
     - 9.4
     - 24.1
     - 41.7
   * - lock
     - 20.5
     - 20.0
     - 19.1
     - 59.6
   * - model
     - 18.8
     - 13.9
     - 15.2
     - 47.9
   * - agree
     - 49.2
     - 8.3 (operating point failed)
     - 4.0 (operating point failed)
     - 61.5
   * - logic, reset, budget
     - 1.0
     -
     -
     - 1.0
   * - faults: model (C1 tenfold)
     - 19.8
     - 14.4
     - 14.8
     - 49.0
   * - faults: bank, logic
     - 3.6
     - 2.4
     - 2.3
     - 8.3
   * - cp_pair (drc, lvs, pex, 46 pumps runs, fault)
     - 11
     -
     -
     - 11

The benches sum to about 355 core-minutes, against the budget of 200 (signoff/pending, ci_budget),
and the whole run used 349 minutes of user CPU (``time`` of ``bash .ci/run``, pytest and the
Verilator build included; the last fault runs shared the machine with another run for a few minutes)
and 96 minutes of wall time on eight cores. On two such cores it would take about three hours. The
vco bench at ss_hot took 16.5 minutes against its limit of 15, and the comparator bench at ff_cold
24.1 against its 20, so the pll configuration now doubles every bench's time limit (patience = 2).
