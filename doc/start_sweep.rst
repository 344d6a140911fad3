Whole-deck start sweep
======================

The whole transistor deck (spice/pll.sp with every block) has no DC operating point of its own. The
ring's balanced state is metastable, and the dividers' dynamic nodes and the comparators' latches
float. Every deck that holds the ring and the dividers therefore starts the same way
(``ring.start`` in benches/ring.py): a 200 µA, 30 ps current kick from outb into out, legal start
states of div2, div69 and the window comparators 2 % inside the rails, and ``rshunt`` on every
node. The sweep runs that start over band codes and control voltages at every corner and both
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
That gives 421 states. A state costs 5.7 to 25 s of CPU, so the whole sweep takes about 75 CPU
minutes.

``make start-sweep`` runs the sweep with ``JOBS`` workers, writes doc/start_sweep_table.rst and
exits non-zero when any state fails. ``--condition``, ``--code`` and ``--share`` run a subset,
and ``--out`` and ``--table`` move the run folders and the table away from build/start_sweep/ and
doc/. The judging code is tested in tests/test_start_sweep.py.

Result
------

The full table, with each failure's first error lines, is in doc/start_sweep_table.rst.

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
     - 71
     - 14
     - 2.82 to 8.55
   * - ss -40 C 0.665 V
     - 84
     - 0
     - 84
     -
   * - ff 125 C 0.665 V
     - 84
     - 84
     - 0
     - 2.83 to 7.80

The kick start fails at 98 of the 421 states, and every failure is in the operating point. No
transient failed, and every one of the 323 states whose operating point solved oscillated inside
the range. At ss -40 °C and
0.665 V every state fails. At ff_cold, 14 of 85 fail with no pattern in code or vc: code 0 at
0.2205 V, code 10 at 0.2425 and 0.305 V, code 20 at 0.43 V, code 31 at 0.3675 V, code 42 at
0.4924 V, code 53 at 0.2205, 0.305 and 0.5145 V, code 64 at 0.305, 0.365 and 0.5145 V, code 100 at
0.305 V and code 127 at 0.43 V. Note that the recorded state (code 64, 0.365 V) is among them. Each
failed log reads alike. Dynamic and true gmin stepping, source stepping and ngspice's transient
operating point all fail, and every node ends as NaN. The log then names node bias_en, which is
only the first node in the list.

What the failures come from
---------------------------

We searched for the cause in scratch runs (build/diag/, not part of the table) of the same decks
with one change each. At ss -40 °C, 0.665 V, code 64 and vc = 0.3325 V, the deck kept failing with
any single block removed. With only the bias, ring, div2 and the output buffer it started, and it
still started when the pumps, the op-amp, the filter or the comparators were added to those.
Adding the detector or div69 made it fail again. The detector is held in reset by en, but none of
its nodes has a start state, and several of them (upa1, upb1, dna1 and rsy) are then held only by
leakage. div69's start state covers only six of its 34 internal nodes, and several of the others
are also held only by leakage, which is smallest at ss and -40 °C.

We then gave the detector a start state in reset and div69 a level on every internal node (from
the tt operating point, kept 2 % inside the rails). With both in place, 31 of 31 states started.
These were all 14 failures at ff_cold, one state for each code at ss -40 °C, and five states that
had already started, which gave the same frequencies as before. The same levels rounded to two
digits started six of the failing states as well (three at each condition). At ff_cold the failing
states are close to the edge anyway, since a single unrelated change also rescued code 64 at
0.365 V (itl1 = itl6 = 400, no rshunt, an .ic on vc alone, or no comparators), while the Gear
method did not. At ss -40 °C none of those changes helped. None of them is in the design, and the
result above is from the design as committed.

The run
-------

The table was made by ``make start-sweep JOBS=3`` on the design of commit 0374916, on this machine
(8-core AMD EPYC, shared with other runs, load average about 13 to 18 during the run). It took
60.0 minutes of wall time and 74.9 minutes of ngspice CPU (make's user time was 74.8 minutes). The
CPU per state averaged 7.5 s at tt, 8.2 s at ss_hot, 8.7 s at ff 125 °C 0.665 V, 14.4 s at
ss -40 °C and 14.5 s at ff_cold. Some of that spread comes from the load on the machine. The table
names commit da10294, the commit current when the run ended. That commit differs from the script
that ran only in where the commit is read and in which log lines are listed. Every log of the run
was judged again by the committed script, and all 421 results came out the same.
