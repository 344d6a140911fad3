Whole-deck start sweep
======================

The whole transistor deck (spice/pll.sp with every block) has no DC operating point of its own. The
ring's balanced state is metastable, and the dividers' dynamic nodes and the comparators' latches
float. Every deck that holds the ring and the dividers therefore starts the same way
(``ring.start`` in benches/ring.py): a 200 µA, 30 ps current kick from outb into out, legal start
states of div2 (with its outputs), div69 and the window comparators 2 % inside the rails, and a
1e10 shunt (``rshunt``) on every node. The whole decks solve with KLU. The sweep runs that start over band codes and control voltages at every corner and both
crossings, and lists every state where it fails.

Deck and judging
----------------

benches/start_sweep.py builds each deck with the lock bench's own functions (``whole_sources``,
``whole_deck`` and ``start_line`` in benches/lock.py), so it runs the same deck as the lock bench's
short prerun. The detector is disabled (cp_en low) and the preset is off. vc is set on C2 by .ic,
and vlp and vg start at vref (vdd/2), close to where the lock bench's settling run leaves them. Each state runs
``tran 2p 2n 0 2.5p``, which is the operating point followed by 2 ns at the ring's step limit
(820 points), in its own run folder with one ngspice.

A state passes only when all three steps below succeed:

1. The log prints the initial transient solution, and every node in it is finite.
2. The transient runs to 2 ns, with none of the faults that benches/blockrun.py looks for (among
   them "Timestep too small" and "simulation(s) aborted") and no NaN in the wave.
3. out - outb crosses zero at least three times in the last nanosecond, and the frequency from those
   crossings lies between 1.0 and 10 GHz.

The oscillator bench gives 1.46 to 8.47 GHz over the bank at the window's ends, so the 1.0 to 10 GHz
range holds every band with vc slightly outside the window. It still rejects a ring that has
latched or is running in a higher mode. The ring has only run for 1 to 2 ns after the kick, so the
frequency in the table checks that the ring runs and is not a tuning figure.

.. list-table::
   :header-rows: 1

   * - Result
     - Meaning
   * - started
     - all three steps passed
   * - op failed
     - the operating point was attempted and found no solution, or a node in it is NaN
   * - transient failed
     - the operating point solved, but the transient stopped early or the log names a fault
   * - did not oscillate
     - fewer than three crossings in the last nanosecond, or a frequency outside 1.0 to 10 GHz
   * - no result
     - the log is empty, unreadable or a deck error, so nothing can be judged

Conditions and states
---------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Models and passives
     - Temperature (°C)
     - vdd (V)
   * - tt
     - tt
     - 25
     - 0.700
   * - ss_hot
     - ss_hot
     - 125
     - 0.665
   * - ff_cold
     - ff_cold
     - -40
     - 0.735
   * - ss -40 C 0.665 V
     - ss_hot
     - -40
     - 0.665
   * - ff 125 C 0.665 V
     - ff_cold
     - 125
     - 0.665

At each condition we run 12 band codes (0, 10, 20, 31, 42, 53, 64, 74, 85, 100, 113 and 127) at
seven levels of vc (0.30, 0.33, 0.415, 0.5, 0.585, 0.67 and 0.70 of vdd), which covers the
comparators' window and a little beyond it. At ff_cold we also run code 64 with vc = 0.365 V, the
state whose operating point failed when the ring was still held at 0.55 and 0.45 of vdd by .ic.
That gives 421 states. A state costs about 4 s of CPU, so the whole sweep takes about 30 CPU
minutes.

``make start-sweep`` runs the sweep with ``JOBS`` workers, writes doc/start_sweep_table.rst and
exits non-zero when any state fails. ``--condition``, ``--code`` and ``--share`` run a subset,
and ``--out`` and ``--table`` move the run folders and the table away from build/start_sweep/ and
doc/. The judging code is tested in tests/test_start_sweep.py.

Result
------

The full table is in doc/start_sweep_table.rst.

.. list-table::
   :header-rows: 1

   * - Condition
     - States
     - Started
     - Op failed
     - Ring (GHz)
   * - tt
     - 84
     - 84
     - 0
     - 1.98 to 6.37
   * - ss_hot
     - 84
     - 84
     - 0
     - 1.46 to 4.75
   * - ff_cold
     - 85
     - 85
     - 0
     - 2.82 to 8.55
   * - ss -40 C 0.665 V
     - 84
     - 84
     - 0
     - 1.42 to 4.98
   * - ff 125 C 0.665 V
     - 84
     - 84
     - 0
     - 2.83 to 7.80

Every one of the 421 states starts: the operating point solves, the transient runs to its end, and
the ring runs inside the range. The recorded state (ff_cold, code 64, vc = 0.365 V) is among them.

How the start got there
-----------------------

The first run of the sweep, with a 1e12 shunt and div2's outputs left free, failed its operating
point at 98 of the 421 states: all 84 at ss -40 °C 0.665 V and 14 of 85 at ff_cold, with no pattern
in code or vc, and every node NaN after gmin stepping, source stepping and ngspice's transient
operating point had all failed. Scratch runs with one block removed at a time kept failing, while
the bias and ring with any one other block started. Adding the detector or div69 made it fail
again, since several of their nodes are held only by leakage while the detector is in reset, and
leakage is smallest at ss and -40 °C.

Over 60 states of the whole deck at the three corners and both crossings, a 1e11 shunt still failed
10 at ss -40 °C, and 1e10 or 1e9 failed none. The ring deck alone at ss_hot also converged at some
states to a false solution with div2's outputs near 1e18 V, which a start state on ck2 and ck2b
removed. A reset state for the detector and a level on every div69 node also started 31 of 31
failing states in scratch runs with the 1e12 shunt, but they are not needed with the stronger
shunt, so they are not in the start. With the 1e10 shunt and div2's outputs in the start every
state started, except one at ss -40 °C 0.665 V (code 113, vc = 0.4456 V) once the pumps' MOS tanks
and dummies were back, which KLU solves (doc/failures.rst).

The run
-------

The table was made by ``make start-sweep JOBS=3`` on commit fb1f1f9, with the ring's reference
chain sized for matching, on this machine (8-core AMD EPYC, shared with other runs). All 421 states
started. It took 17.6 minutes of wall time and 52.6 minutes of ngspice CPU, about 7.5 s a state.
The run before, on commit 8e52651 with the ring's first reference chain, also started all 421 and
took 36.5 minutes of CPU with four jobs. The run before that, on commit 2d35571 with the NMOS-only vc path, also
started all 421 and took 27.5 minutes of CPU with seven jobs. The first run, whose operating points often failed only after
every fallback, took 14.5 s a state at ss -40 °C and ff_cold.
