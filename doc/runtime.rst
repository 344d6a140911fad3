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

On the ring's reference chain sized for matching
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The project's CI ran ``bash .ci/run`` on a two-core machine on commit a083c56, whose circuits are
those of this design, in 3322 s (55.4 minutes) of wall time, within the 120 minutes; it failed only
because two pending rows had been met and had to be removed. Two cores for 55.4 minutes bound the
whole of .ci/run at 111 core-minutes there, within the budget of 200.

On this machine, ``bash .ci/run`` on a fresh clone of commit d76573e (an empty HOME, signoff's -j 8)
ended with exit 0 in 72.7 minutes of wall time and 272.8 minutes of user CPU, with the release run
of the same design (``signoff run --release``, -j 3) beside it for its whole length, so that about
eleven processes shared the eight cores; its figures were identical to those of the run below.

The CPU minutes that each bench printed in that run's command.log at each corner, and their sum:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
     - Sum
   * - vco
     - 9.10
     - 10.51
     - 8.74
     - 28.3
   * - bank
     - 1.05
     - 1.39
     - 1.44
     - 3.9
   * - refchain
     - 1.72
     - 1.67
     - 1.72
     - 5.1
   * - pfdcp
     - 3.69
     - 3.71
     - 4.15
     - 11.5
   * - vcwin_mismatch
     - 3.04
     - 3.00
     - 2.94
     - 9.0
   * - lock
     - 13.48
     - 13.29
     - 12.41
     - 39.2
   * - model (wall time, CPU not printed)
     - 23.85
     - 16.46
     - 18.17
     - 58.5
   * - agree
     - 23.58
     - 22.63
     - 23.57
     - 69.8
   * - logic
     - 0.87
     -
     -
     - 0.9
   * - search, flow, budget, reset
     - not printed
     -
     -
     -
   * - benches that print a time
     -
     -
     -
     - 226.2

The faults check reran the model bench at every corner, the bank bench at every corner and the
logic bench once, in 1449 s of wall time. With the faults at the times above (about 63 minutes) the
benches come to about 289 minutes in that run. Those figures are inflated by the release run that
shared the cores, and they exceed the 200 core-minute budget as printed; the two-core CI run of
a083c56 above, 111 core-minutes for the whole of .ci/run on the same circuits, is the figure that
bounds the budget.

A fresh clone of commit 1f585a2 then ran ``bash .ci/run`` with nothing else on the machine (an empty
HOME, signoff's -j 8). Its benches printed these CPU minutes:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
     - Sum
   * - vco
     - 7.51
     - 8.97
     - 7.53
     - 24.0
   * - bank
     - 0.85
     - 1.00
     - 1.07
     - 2.9
   * - refchain
     - 1.27
     - 1.18
     - 1.23
     - 3.7
   * - pfdcp
     - 3.28
     - 3.28
     - 3.65
     - 10.2
   * - vcwin_mismatch
     - 2.81
     - 2.80
     - 2.86
     - 8.5
   * - lock
     - 11.47
     - 11.03
     - 10.68
     - 33.2
   * - model (wall time, CPU not printed)
     - 14.88
     - 10.97
     - 11.56
     - 37.4
   * - agree
     - 19.93
     - 18.82
     - 19.48
     - 58.2
   * - logic
     - 0.88
     -
     -
     - 0.9
   * - benches that print a time
     -
     -
     -
     - 179.0

The faults check reruns the model bench at every corner (37.4 minutes above), the bank bench (2.9)
and the logic bench (0.9), so the benches with their faults come to about 220 core-minutes on this
machine, over the budget of 200, while CI's own two-core machine ran the whole of .ci/run on the same
circuits in 55.4 minutes. The agree, model and lock benches make two thirds of the sum; bringing it
within 200 here is the work of the divider that simulates at 4.5 ps (signoff/pending, div2_step).


On this machine, ``signoff run signoff/pll.toml -j 5`` on a clean clone of commit 83bbc44 took 85.4
minutes of wall time and 249.6 minutes of user CPU, with three whole transistor lock runs, the
block testbenches and an oscillator run beside it, so that 10 to 12 processes shared the eight
cores. That CPU figure is inflated by the sharing and is not the bench sum. The CPU minutes each bench
printed in that run are below; the same benches on commit 0542bdc, with the machine less loaded,
are in the next table.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
   * - vco
     - 8.7
     - 10.0
     - 8.2
   * - bank
     - 0.89
     - 0.98
     - 1.03
   * - refchain (new)
     - 1.35
     - 1.31
     - 1.74
   * - pfdcp
     - 3.3
     - 3.3
     - 3.8
   * - vcwin_mismatch
     - 3.3
     - 2.9
     - 2.9
   * - lock
     - 13.2
     - 12.9
     - 12.5
   * - model (wall time, CPU not printed)
     - 17.5
     - 12.7
     - 12.4
   * - agree
     - 20.9
     - 20.1
     - 21.1
   * - logic
     - 0.72
     -
     -
   * - faults (wall time of the whole check)
     - 40.1
     -
     -

The refchain bench adds 4.4 CPU minutes over the three corners: four DC runs of the chain and
four ring runs (about 17 000 points) a corner.

Earlier clean-clone run
~~~~~~~~~~~~~~~~~~~~~~~

The last clean-clone run of ``bash .ci/run``, on commit 0542bdc (a fresh clone, empty HOME,
signoff's -j 8 on this machine's eight cores of an AMD EPYC at about 2.45 GHz) ended with exit 0 in
56.4 minutes of wall time. The shell's ``time`` gave 183.3 minutes of user and 1.5 of system CPU for
the whole of it: pytest, the layout, both signoff runs with their benches and faults, and the
pending list. That 184.8 core-minutes bounds the bench sum, within the budget of 200, and implies
about 92 minutes of wall time on two cores. Other runs shared the machine for its first 25 minutes,
so the wall times there are long. The CPU minutes each bench printed in its run folder's command.log
are below. The model bench prints only its wall time, which other runs inflated here; its CPU in the
table further down (11.2, 8.1 and 8.6) is the better figure.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
   * - vco
     - 6.3
     - 7.2
     - 6.0
   * - bank
     - 0.72
     - 0.93
     - 0.96
   * - search
     - not printed
     - 
     - 
   * - pfdcp
     - 2.5
     - 2.5
     - 2.5
   * - vcwin_mismatch
     - 2.5
     - 2.5
     - 2.5
   * - lock
     - 8.8
     - 9.1
     - 8.7
   * - model (wall time, CPU not printed)
     - 16.1
     - 11.9
     - 12.2
   * - agree
     - 17.4
     - 16.1
     - 17.1
   * - logic
     - 0.67
     - 
     - 
   * - flow (OpenROAD, one thread)
     - not printed; 5.5 in signoff sim at 862bc75
     - 
     - 

Earlier runs
~~~~~~~~~~~~

CPU minutes a corner, from the clean-clone run of ``bash .ci/run`` on commit a1514ac (a fresh clone,
empty HOME, on this machine: eight cores of an AMD EPYC at about 2.45 GHz, signoff's -j 8, one
ngspice at a time in every bench), with three whole transistor lock runs beside it for its first
ten minutes. That run stopped the bank bench at every corner on a reader left behind by the
oscillator deck's new column (doc/failures.rst), so the bank figures are from ``signoff sim`` runs
of the mended bench on commit 42612b1, and the faults' from the benches they rerun (the run was
stopped before them). The figures are the cpu_s or cpu_min that each bench prints in its run
folder's command.log; the model bench prints only its wall time, which is within a few percent of
its CPU with one ngspice a folder, and search's are from the earlier clean-clone run (unchanged
bench and deck). cp_pair's is from the earlier clean-clone run as well.

.. list-table::
   :header-rows: 1

   * - Bench
     - Sized from
     - tt
     - ss_hot
     - ff_cold
   * - vco (five continuous transients)
     - 1 probe, 256 code windows, 15 band windows, 2 × 9 slope windows
     - 6.5
     - 7.4
     - 6.1
   * - bank (eight codes, crossings)
     - 8 code windows and 2 crossing runs
     - 0.7
     - 0.9
     - 1.0
   * - search
     - 650 ns at 10 ps
     - 1.0
     - 1.1
     - 1.0
   * - pfdcp (20 seeds)
     - 40 to 44 runs, 141 000 to 152 000 points
     - 2.4
     - 2.4
     - 2.4
   * - vcwin_mismatch (20 seeds)
     - about 45 ring windows for the gain and step, then the bisection rounds as stops of one transient
     - 2.5
     - 2.5
     - 2.5
   * - lock (two-run form)
     - fits 16 000 to 25 000, settling 261 000, whole deck about 42 500 points (an 11 500-point static-error run) and one or two vc trims
     - 8.9
     - 9.2
     - 8.8
   * - model (fit, loop, jitter estimate, real-number runs)
     - fit with a 41 000-point tuning-curve run at each temperature, 15 ISF kicks, merged noise runs, real-number runs with five to seven ramps
     - 11.2
     - 8.1
     - 8.6
   * - agree (one step run from the static phase error)
     - band fits, one or two gain runs, two preruns of 8 ns settling, 400 ns of the whole deck after the step
     - 17.1
     - 16.1
     - 17.4
   * - logic, reset, budget (no corners)
     - Verilator build and 52 cases; Icarus; arithmetic
     - 0.7
     - 
     - 
   * - faults: model (C1 tenfold)
     - the model bench at every corner
     - 11.2
     - 8.1
     - 8.6
   * - faults: bank (bits swapped), logic (tracking reversed)
     - the bank bench at every corner, the logic bench once
     - 1.3
     - 0.9
     - 1.0
   * - cp_pair (drc, lvs, pex, 46 pumps runs, fault)
     - signoff run signoff/cp_pair.toml
     - 3.5
     - 
     - 

The agree bench is the largest, about a quarter of the sum, and the model bench with its fault
next. The agree step run is 400 ns of the whole deck at the ring's 2.5 ps step (signoff/pending,
div2_step).

New runs and their sizes
------------------------

Each new run was sized from its points and the deck's CPU a point before it was written, and then
timed in the runs above.

.. list-table::
   :header-rows: 1

   * - Run
     - Sized from
     - Measured
   * - fit: tuning curve of the four channel bands at nine levels, at each temperature
     - 36 windows of about 2.8 ns and a 10 ns first window: about 41 000 points at 1.7 ms
     - 40 952 points, 70 to 74 s a temperature
   * - fit: confirmation of the bands at vdd/2 only (was three levels)
     - 4 windows a try
     - 2 100 to 5 900 points, 4 to 11 s a try
   * - vco: slope runs at -40 and 125 °C at the band nearest 4 GHz
     - 9 windows after a 10 ns first window: about 10 000 points at 1.6 ms each
     - about 0.8 CPU minutes for the two
   * - lock: three enabled cycles of the whole deck for the short run's static phase error
     - 28.5 ns: about 11 500 points at 5 to 7 ms
     - 0.8 to 1.1 CPU minutes
   * - agree: a second gain run about the vc where the run locks, when 25 mV or more from vdd/2
     - 13 ns: about 5 000 points at 1.6 ms
     - about 8 s
   * - model: ramps at every channel and the stepping ramp, one to four of it
     - one 10 ms ramp at 11.8 s after the real-number ring's timers were mended (32 s before)
     - 65 to 80 s of ramps a corner

Whole runs
----------

The whole transistor lock run (``make lock-whole CORNER=...``, benches/lock.py --whole, 200
reference cycles at a 2.5 ps step) is kept outside CI. It starts 600 ps out of lock from the band
that its own fit picks, with vc preset to Vref, every block on transistors and the shared start
(doc/start_sweep.rst). The last runs were made at the three corners side by side with the design at
commit 8e52651 (the complementary vc path, the two-thirds PTAT pump references and the output
buffer's receiver), on this eight-core machine with other runs beside them. Final error is the
largest phase error over the last 40 cycles, drift the change of the mean error between the last two
20-cycle windows, and the spur comes from vc's ripple over the settled part of the run times the
fitted gain.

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
     - 34
     - 328 803
     - 27.4
     - 5.32
     - 598.7
     - 0.62
     - 4.92
     - -71.2
   * - ss_hot
     - 11
     - 328 838
     - 26.4
     - 27.36
     - 600.0
     - 0.01
     - 4.20
     - -55.5
   * - ff_cold
     - 71
     - 328 767
     - 27.6
     - 4.23
     - 595.8
     - 0.56
     - 6.17
     - -53.9

Every row of the lock bench holds in these runs. The final error at ss_hot is the loop's static
phase error there, as in the agree bench (-22.3 ps before its step) and the earlier whole runs
(39.75 ps with the NMOS-only vc path at commit 47bc621).

The start sweep (``make start-sweep``, outside CI) runs 421 start states of the whole deck, 820
points each, and took 36.5 minutes of ngspice CPU at commit 8e52651 (doc/start_sweep.rst).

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

The benches of the table above sum to about 181 core-minutes, within the budget of 200: vco 20.0,
bank 2.6, search 3.1, pfdcp 7.2, vcwin_mismatch 7.6, lock 26.9, model 27.9, agree 50.6, logic and
reset 0.7, the faults 31.1 and cp_pair 3.5. Against the run of commit b6d08b0 (148) the model bench
and its fault add about 24 (the tuning curves, 2.1 to 3.5 minutes a corner, and the ramps), the
oscillator bench 3.7 (its slope runs and the buffer's receiver in every ring deck) and the lock
bench 3.4 (its static-error run). On two cores of this machine the sum is about 91 minutes of
benches, and the longest single bench (agree, about 17 minutes) fits beside the others.

An earlier clean-clone run (commit 8c52b41) ran on a slower machine, a 2.0 GHz Xeon with eight
cores, where every bench took 1.5 to 2 times as long as on this one, and summed to about 355
core-minutes. Between that run and the run of commit b6d08b0:

- vcwin_mismatch runs its bisection rounds as stops of one transient, one deck per seed, instead of
  solving the 40-comparator operating point afresh in each of seven rounds (2.4 instead of 9.5 CPU
  minutes at ff_cold on this machine, thresholds within the bench's resolution).
- agree settles 8 ns before each whole-deck run instead of 14 and interpolates its third prerun
  (the prerun's frequency within 50 ppm), and it now runs at all three corners, where ss_hot and
  ff_cold used to fail early.
- the model bench takes 15 ISF kicks, merges its .noise runs and shortens its bias run, about a
  fifth cheaper with its figures within 0.4 %, and so is its C1 fault.
- the pump pair was redrawn in fewer, wider fingers (45 to 11 CPU minutes, the release before).

At the Xeon's ratio of 1.5 to 2 the benches of this run would come to about 270 to 360
core-minutes there, so the budget holds on a machine like this one and would not on one like that.
The agree bench and the model bench with its fault, 79 of the 181, are where the next cuts would
come from; the divider that would let the ring decks run above 2.5 ps is pending (div2_step).
