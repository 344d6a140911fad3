Run time
========

The whole lock deck is about 260 transistors, most of them BSIM-CMG devices with self-heating and
gate-current models, and a BSIM-CMG device costs about 30 µs of CPU for each time point in ngspice 45.
Before the lock run's length was fixed, a 20 ns slice of the whole deck was timed at each corner with
``make runtime`` (benches/runtime.py: the transistor netlists of spice/, band code 40, preset on,
detector enabled after 2 ns, trapezoidal integration with a 5 ps largest step, one thread a run,
the three corners run side by side on this machine).

.. list-table::
   :header-rows: 1

   * - Corner
     - Points in 20 ns
     - Wall time (s)
     - CPU per point (ms)
     - Estimate for 1 µs (min)
   * - tt
     - 5074
     - 46.4
     - 9.1
     - 39
   * - ss_hot
     - 5074
     - 40.0
     - 7.9
     - 33
   * - ff_cold
     - 5074
     - 53.1
     - 10.5
     - 44

The step is held by the 5 ps limit almost everywhere (50 points per cycle of a 4 GHz ring), so the
run time grows with the simulated time. The lock run is 200 reference cycles (0.8 µs) after a 14 ns
start, and its measured wall time is printed by the bench as wall_s.

Whole lock runs on this machine, each with six to ten other ngspice runs beside it (development runs
through benches/dev/mixed_lock.py with every block on transistors, before div2 got its clock receiver):

.. list-table::
   :header-rows: 1

   * - Corner
     - Points
     - Wall time (min)
     - Outcome
   * - tt
     - 166 256
     - 31.2
     - locked, 18 ps at the end
   * - ss_hot
     - 165 554
     - 30.9
     - locked, 18 ps at the end
   * - ff_cold
     - 183 834
     - 35.1
     - ran at the 4.5 ps step after a stalled prerun; locked onto N = 8 (doc/failures.rst)

In the first signoff run from a clean clone, with the final lock bench and the three corners side
by side with the oscillator and search benches, the lock bench took 36.6 minutes at tt (165 614
points) and 34.7 at ss_hot (165 615 points), and stopped at ff_cold when both steps stalled.

The completed corners are over 30 minutes, the time past which the specification lets the
two-run form serve. That form is not built yet (pending row lock_two_run), so CI runs the whole loop
on transistors at every corner, side by side, which takes about as long as one corner.
