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
     - about 270
     - 5 ps / 2.5 ps
     - 6.9 / 7.2
   * - ring with bias and loads (benches/ring.py)
     - about 130
     - 2.5 ps
     - about 2.5
   * - settling run of the lock bench (behavioural ring and dividers)
     - about 110
     - 5 ps
     - about 0.9

The largest step of every deck that holds div2 is 2.5 ps, because div2's TSPC nodes stall ngspice
at larger steps (doc/failures.rst). The whole lock run is therefore about 330 000 points for 200
reference cycles.

Benches
-------

CPU minutes a corner, from ``signoff sim`` runs of the final benches (one ngspice at a time). The
fault rows rerun their bench at every corner.

.. list-table::
   :header-rows: 1

   * - Bench
     - Sized from
     - tt
     - ss_hot
     - ff_cold
   * - vco (three continuous transients)
     - 1 probe, 256 code windows, 15 band windows
     - 4.9
     - 5.2
     - 5.1
   * - bank (eight codes, crossings)
     - 8 code windows and 2 crossing runs
     - 0.67
     - 0.74
     - 0.94
   * - search
     - 650 ns at 10 ps
     - SEARCH_TT
     - SEARCH_SS
     - SEARCH_FF
   * - pfdcp (20 seeds)
     - 40 to 44 runs, 141 000 to 152 000 points
     - 2.0
     - 2.8
     - 3.2
   * - vcwin_mismatch (20 seeds)
     - 7 bisection rounds
     - 3.1
     - 3.5
     - 11.6
   * - lock (two-run form)
     - fits 25 000, settling 164 000, whole deck 26 000 points
     - 5.7
     - 5.0
     - 5.9
   * - model (fit, loop, jitter estimate, real-number runs)
     - fit about 2 to 4 min, noise 2.3 to 3.0, model runs about 1
     - 7.6
     - 5.6
     - MODEL_FF
   * - agree
     - 400 ns of the whole deck after the step
     - AGREE_TT
     - AGREE_SS
     - AGREE_FF
   * - logic, reset (no corners)
     - Verilator build and 46 cases; Icarus
     - 0.6, 0.1
     -
     -
   * - faults: bank, model, logic
     - one rerun at every corner
     - FAULTS
     -
     -

Whole runs
----------

The whole transistor lock run (``make lock-whole CORNER=...``, benches/lock.py --whole, 200
reference cycles at a 2.5 ps step) is kept outside CI. Its last runs, three corners side by side:

.. list-table::
   :header-rows: 1

   * - Corner
     - Points
     - Wall time (min)
     - Final error (ps)
     - Start error (ps)
     - Drift (ps)
     - Power (mW)
     - Spur (dBc)
   * - tt
     - 328 798
     - 32.1
     - 5.91
     - 599.0
     - 0.20
     - 5.17
     - -80.8
   * - ss_hot
     - 328 798
     - 30.9
     - 38.88
     - 599.7
     - 0.13
     - 5.04
     - -56.9
   * - ff_cold
     - 328 773
     - 33.0
     - 4.02
     - 596.9
     - 0.59
     - 5.56
     - -66.7

These runs were made before the ring's start and the bias start-up were changed (doc/failures.rst),
and are not yet repeated on the present ring.

Sum
---

FULLRUN
