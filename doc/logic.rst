Logic
=====

The control logic brings the PLL up, picks the ring's band, watches the lock and keeps the band
centred as the die drifts. It is synthesisable SystemVerilog in rtl/, with pll_logic as its top.
Everything runs on the 250 MHz reference except a free-running feedback counter and the
loss-of-reference detector, which run on the feedback clock.

============== ===========================================================================
File           Contents
============== ===========================================================================
pll_logic.sv   top level: reset synchronisers, wiring, the locked output gate
sequencer.sv   start-up and restart state machine, clk_en, lol and cal_err
band_search.sv band register, settle check, binary search and tracking steps
fb_counter.sv  Gray-code feedback counter and its window count in the reference domain
lock_detect.sv running-sum lock detector
drift_track.sv band steps from the vc window comparators
regs.sv        register block
ref_loss.sv    loss-of-reference detector on the feedback clock
sync2.sv       two-flop synchroniser cell, also used as the reset synchroniser
============== ===========================================================================

The numbers below are the parameter defaults of pll_logic.

Pins
----

========= ========= ===== ========================================================== =====
Pin       Direction Width Level or domain                                            Reset
========= ========= ===== ========================================================== =====
clk_ref   in        1     250 MHz reference clock
rst_n     in        1     low resets, asserts asynchronously, released through
                          two flops of each clock
clk_fb    in        1     feedback clock from the divider, up to 700 MHz in a trial
vc_hi     in        1     clk_ref, high when vc is above 0.67 vdd
vc_lo     in        1     clk_ref, high when vc is below 0.33 vdd
reg_write in        1     clk_ref, high writes reg_wdata to reg_addr at the edge
reg_addr  in        3     clk_ref
reg_wdata in        16    clk_ref
reg_rdata out       16    clk_ref, registered, the register at reg_addr one cycle     0
                          earlier
band      out       7     clk_ref, band code to the ring (a higher code is slower)   64
msel      out       2     clk_ref, N = 2 (6 + msel)                                  2
bias_en   out       1     clk_ref, high enables the bias                             0
vco_en    out       1     clk_ref, high enables the ring                             0
cp_en     out       1     clk_ref, high enables the detector and pumps               0
preset    out       1     clk_ref, high holds vc at vref                             0
clk_en    out       1     clk_ref, high enables the output buffer                    0
locked    out       1     clk_ref flag, cleared from clk_fb when the reference stops 0
lol       out       1     clk_ref, high from a loss of lock until lock returns       0
cal_err   out       1     clk_ref, high when calibration failed                      0
========= ========= ===== ========================================================== =====

Every output is a flop, except locked, which is the AND of a reference-domain flop and the inverse
of a feedback-domain flop. The output buffer latches clk_en while its input is low, so the gate is
glitch-free.

Start-up sequence
-----------------

After reset the control register has enable set, so a cold start needs no register write. The
sequencer enables the bias with vc preset, waits 512 cycles (2.048 us) for the bias and the ring's
bias filter, then enables the ring and waits 32 cycles for it to start. The ring bypasses its filter
resistor while vco_en is low and for about 0.5 us after, so the reference diode charges the filter
cap directly. The slowest case (ss, 0.665 V, -40 °C) brings the ring's tail to 1 % of its final
current 1.79 us after bias_en, so 256 cycles were too short. It then runs a band search with preset
high and cp_en low. After the search it releases the preset and enables the detector in the same
cycle, and the loop stays closed, whether the search succeeded or not. The one exception is the
first search after bias_en, which is repeated at once if it fails (see below).

==== ====== ======= ====== ====== ===== ===================================================
Code State  bias_en preset vco_en cp_en Next
==== ====== ======= ====== ====== ===== ===================================================
0    off    0       0      0      0     bias, when enable is set
1    bias   1       1      0      0     start, after 512 cycles
2    start  1       1      1      0     search, after 32 cycles (loop with override_en)
3    search 1       1      1      0     loop, when the search and any repeat end
4    loop   1       0      1      1     search, on a restart (see below)
==== ====== ======= ====== ====== ===== ===================================================

bias_en is 1 in every state but off. Clearing enable sends any state to off at the next edge.

The timing from reset, counted in clk_ref rising edges after rst_n rises (edge 1 is the first), as
the unit testbench measures it on a ring that runs at its final speed from the start. An output is
listed at the edge where its flop changes.

======================================================== ===========
Event                                                    Edge
======================================================== ===========
internal reset released                                  2
bias_en and preset rise                                  3
vco_en rises                                             515
search state entered                                     547
settle check starts, at code 64                          548
settle check's strobes (baseline and two counts)         582, 710, 838
first trial starts, at code 64                           839
search ends                                              1980
preset falls and cp_en rises                             1981
locked rises, for a loop that is in lock at once         2239
clk_en rises                                             2240
======================================================== ===========

A strobe reads the feedback counter two cycles late, behind the synchroniser, so the settle check's
first count covers the feedback edges between edges 580 and 708. The check takes 291 cycles
(1.16 us) when its first two counts agree, and 128 cycles (0.51 us) more for each extra count. A
trial takes 163 cycles (32 to settle, 128 to count, 2 for the synchroniser and 1 to decide), so seven
trials take 1141 cycles (4.56 us), and 1304 cycles when code 0 needs its own trial. The lock
detector needs its baseline strobe and four windows, 258 cycles (1.03 us), after the loop closes.

The cold-start budget, from reset release to locked:

================================================ ============= ==============
Step                                             Cycles        Time (us)
================================================ ============= ==============
reset release, bias wait and ring start          548           2.19
settle check, two counts                         291           1.16
extra counts of the settle check, at most four   0 to 512      0 to 2.05
search, seven or eight trials                    1141 or 1304  4.56 or 5.22
repeated search, only after a failed first one   0 to 1305     0 to 5.22
four lock windows                                259           1.04
loop acquisition                                                about 1
================================================ ============= ==============

A healthy start therefore locks about 10 us after reset (8.96 us on the unit testbench's ideal ring
plus the acquisition), and the worst case of the logic, with every extra count, an eighth trial in
both searches and the repeat, is 4219 cycles (16.9 us) plus the acquisition, inside the
specification's 20 us.

Settle check
------------

The search never runs on a ring that is still settling. Before its first trial it counts feedback
edges at the start code (64) over windows of 128 reference cycles, back to back, until two
successive counts agree within one. A settled ring reads the same count to within one, because
the free-running counter carries a missed edge into the next window. A ring still speeding up
reads more in each window. The check gives up after four counts beyond the first two (about
3.2 us in all) and marks the search unsettled, so that a ring that never settles cannot hold off
the search for ever. Every search starts with the check except the repeat below.

For example, a tail that rises as exp(-6 exp(-t / 0.6 us)) from bias_en, on the unit testbench's
ring at code 64, reads 86, 91, 93 and 93 counts, so the check passes after two extra counts. With
a 2.2 us tail it reads 8, 14, 21, 28, 36 and 45, gives up, and the search runs on.

Repeated first search
---------------------

The first search after bias_en is repeated at once when it fails (no code brackets the target) or
when its settle check gave up. The repeat starts on the cycle after the search ends, with the
preset still high and cp_en still low, and without a settle check, because the check has already
waited as long as the budget allows. It sets cal_err only if it fails too. Repeating at once
matters: a repeat that waited for the 64-window restart would lock about 31.6 us after reset.

Only the first search after bias_en gets the repeat. A search after a restart (a control write,
the 64-window rule, or the reference's return) is final when it fails, as before. A search that a
restart cuts short does not count, so the repeat goes to the first search that ends.

The case the repeat is for is a ring whose tail is still charging when the search starts, as at
ss_hot without the filter bypass (the tail's gate charges through 160 kΩ and 10 pF, 2.2 us). Its
first search picks a band far too fast, or ends at code 0 still slow, and its repeat runs 10 to
14.6 us after reset on a tail at 92 to 99 % of its final current. The logic bench's slow_tail
cases lock there at 15.6 us at every channel.

Band search
-----------

The search is a successive approximation, MSB first, over the 7-bit code. Each trial sets the band,
waits 32 cycles, and counts feedback edges over 128 reference cycles against a target of 128. A
higher code is slower, so the search keeps a bit while the trial is still fast (count above 128). After
seven trials the kept code k is the slowest code found fast, and the search picks c = k + 1. Both
neighbours were measured along the way: k when its last bit was kept, and k + 1 as the trial that
failed at the lowest bit that k has clear. So count(c) <= 128 <= count(c - 1) holds by
construction, and because one band step is 1 to 3 counts, we do not need the count to land on 128.

For example, with the ring exactly on target between codes 39 and 40, the trials are 64 (slow),
32 (fast), 48, 40 (slow), 36, 38 and 39 (fast), and the search picks 40 with counts of 127 at 40 and
129 at 39.

Two cases end in cal_err. When every trial is fast, k = 127 and code 127 is still fast, so the band
stays at 127. When no trial is fast, k = 0 and code 0 has not been measured, so an eighth trial
measures it. If count(0) >= 128 the search picks code 1, and otherwise code 0 is still slow, the band
stays at 0 and cal_err is set. Code 0 itself is never picked, because it has no faster neighbour.

Band override
-------------

While override_en is set nothing searches or restarts. The band follows the override register at
once, the preset stays low and the loop stays closed at that band. Setting override_en in a search
ends the search and closes the loop, and setting it in the bias or start state takes the sequence
from start straight to the loop. Writes of the control register with override_en set change msel
and track_en but start no search, and the 64-window restart does not run. The lock detector still
watches the loop, so a band from which the loop cannot lock shows as lol with locked low, and
cal_err stays clear. Drift tracking is off while the override is set. Clearing override_en is a
control write, so it starts a search with its settle check, and the loop locks again.

Feedback counter
----------------

The feedback counter is a 10-bit Gray-code counter on clk_fb that is never started or stopped. The
reference domain samples it through a two-flop synchroniser, converts it to binary, and at each
window strobe subtracts the previous sample modulo 1024. Ten bits hold the fastest trial with
margin, since 700 MHz over 128 reference cycles is 358 counts.

In lock the feedback and reference edges are aligned, so the sample at a window edge sometimes
catches an edge and sometimes misses it. With a counter that is started and stopped for each window
this reads 63, 64 or 65 at random, and the lock detector's running sum walks off. With successive
samples of a free-running counter, an edge missed at the end of one window is counted in the next, so
the sum of the counts is exact to one count. A dead feedback clock freezes the counter and reads as
zero.

Lock detector
-------------

While the loop is closed the detector counts over contiguous windows of 64 reference cycles, adds
(count - 64) to a running sum and watches the sum, which is the accumulated phase slip in feedback
cycles. The first strobe after the loop closes only takes the baseline.

* Four windows in a row with the sum within ±2 set locked.
* A window with the sum at ±3 keeps locked as it is and restarts the run of four.
* A sum beyond ±3 clears locked, asserts lol and restarts the sum from zero.

A healthy loop keeps the sum within ±1. A ring held 1 % off target slips 0.64 counts a window, so the
sum passes -3 in the seventh window, lol asserts and locked never sets. lol is cleared when locked
sets again and when the logic is disabled.

Restarting the search
---------------------

A new full search, with the detector disabled and vc preset, starts

* on every write of the control register, which holds msel, while in the search or loop state
  with override_en clear (in the bias and start states the sequence simply continues into its
  search),
* when lock has not returned within 64 windows of closing the loop, or of losing lock, unless
  override_en is set,
* when the reference stops and returns during a search, since the trial that spans the gap reads
  garbage.

One band spans about 8 %, so a channel change cannot be reached by drift tracking, and tracking only
runs while locked. The 64-window timer counts windows without lock in the loop state and is cleared
while locked, so a loop that keeps slipping still reaches it.

cal_err stops the automatic restarts. A failed search is final, apart from the repeat of the first
one after bias_en: the loop stays closed at the end code with cal_err held, and no search starts
until the control register is written. A calibration that cannot succeed therefore runs one search
and its repeat under a single preset, and sets cal_err at the end of the repeat. A write of the
control register clears cal_err.

Drift tracking
--------------

While locked, with track_en set and override_en clear, the tracker watches vc_hi and vc_lo over each
lock-detector window. When vc_hi is high on all 64 cycles of a window the ring is slow at the top of
the control range, so the band steps one code faster (band - 1). When vc_lo is high over a whole
window the band steps one code slower. After a step the next one waits at least 512 cycles. A step
that would pass code 0 or code 127 is not taken and sets cal_err instead. The window must lie wholly
inside a locked stretch, so the first step can come no sooner than the second full window after
locked rises.

Output clock gate
-----------------

clk_en is low from the start of every search until locked, because a search trial can run the ring a
third fast. It rises one cycle after locked and then stays high through a later loss of lock, until
the next search or a disable.

Registers
---------

The register map is in the datasheet (doc/datasheet.rst, "Registers"). Any write of the control
register, even of the same value, clears cal_err and starts a search.

Clock domains and crossings
---------------------------

Each domain has its own reset, asserted asynchronously by rst_n and released through two flops of
its own clock. The feedback domain stays in reset until clk_fb runs, which is harmless because its
flops then hold their reset values.

Three things cross between the domains:

* The Gray counter crosses into the reference domain through a two-flop synchroniser. Only one bit
  changes per feedback edge and a feedback period is at least 1.4 ns, so a sample is either the old
  or the new code. The flow must hold the skew of the ten Gray bits into the first synchroniser
  flops below one feedback period (1.4 ns).
* Bit 3 of a counter on clk_ref, which changes every 8 reference cycles, crosses into the feedback
  domain for the loss-of-reference detector. clk_fb must sample each level at least once, so it must
  stay above 31 MHz. A toggle on every reference cycle would need clk_fb above 250 MHz, and the slow
  bands run down to about 90 MHz at N = 18 during a search.
* The loss flag crosses back as a toggle (loss_toggle into the reference domain, and its copy seen
  back into the feedback domain), so that neither side needs the other's clock to hold it.

Every other path between clk_ref and clk_fb is asynchronous and can be declared false.

Loss of the reference and dead clocks
-------------------------------------

The reference domain cannot notice its own clock stopping, so the loss is detected in the feedback
domain. A count of feedback cycles since the divided reference last changed reaches 64 when the
reference has stopped, which takes 64 feedback cycles (256 ns in lock). In the unit testbench locked
is still high 200 ns after the reference stops and low at 300 ns. At that point loss_toggle flips, and the flag lost stays high until the reference domain
has copied the toggle back. The locked output is cleared by lost at once, without the reference clock.
While the reference is away the detector sees feedback edges alone, so the pumps drive vc down, and
we expect the ring to slide to the slow end of its band and keep running. clk_en and the other
outputs hold their values.

When the reference returns, the reference domain sees the toggle as a one-cycle pulse. In the loop
state this restarts the lock detector with a fresh baseline and asserts lol, and the normal 64-window
rule starts a search if lock does not return. In a search it restarts the search. In the other
states it is ignored. locked is cleared in the reference domain one cycle before the copy goes back,
so locked cannot return high while the loop relocks.

A dead feedback clock with the reference running reads as zero counts. The running sum drops by 64
in one window, so locked clears and lol asserts within two windows, and after 64 windows a search
starts, which ends in cal_err at code 0 if the ring is still dead.

When both clocks stop, no flop can change. If the reference stopped at least 64 feedback cycles
before the feedback did, lost is already set and holds locked low. If the feedback stopped first and
the reference ran for another two windows, locked is already clear. If both stopped within about
64 feedback cycles of each other, as with a collapsed supply, locked keeps its last value, and so do
all the other outputs, until a clock returns or rst_n is asserted, which clears every output without a
clock. A system that must trust locked with no clocks running needs its own watchdog on rst_n. When
both clocks are dead at power-up, the logic simply stays in reset with every enable low.

Checks
------

The RTL is checked with:

* ``verilator --lint-only -Wall rtl/*.sv --top-module pll_logic``, clean with one waiver: the
  register block ignores reg_wdata bits 15 to 7, which no register uses.
* ``yosys -p "read_slang rtl/*.sv; hierarchy -top pll_logic; proc; opt; check -assert; synth -top
  pll_logic; stat"``, which passes with 223 flip-flops, no latches and 1153 generic cells.
* The unit testbench tb/unit/pll_logic_tb.sv in Icarus (``iverilog -g2012 -s pll_logic_tb
  tb/unit/pll_logic_tb.sv rtl/*.sv``, then ``vvp -n``), a directed check against an idealised ring.
  In a search the ring runs at exp(0.0125 (crossing - band)) of the reference, times an optional
  tail share that rises from bias_en, and with the detector on and the band within three codes of
  the crossing it runs at the reference, aligned to it. The bench checks the timing above, the
  settle check on a settled ring, on a ring that settles after two extra counts and on one that is
  still settling after four, the immediate repeat with the preset held, the bracket at 16 crossings
  across the bank (nine of them one band step in eighths), both cannot-succeed cases with their
  repeat, the single search after a failure and the missing repeat after a control write, an msel
  write, a dead feedback clock, a 1 % slip, 200 windows of aligned edges with 30 ps of jitter,
  tracking steps and their hold-off, the bank end, the registers, the override (in lock out of reach
  for 80 windows, cleared, and set during the bias wait), a stopped reference in lock and in a
  search, both clocks stopped, and a disable. It is not the closed-loop bench, which runs the logic
  with the ring and loop models.
* The closed-loop logic bench, tb/logic/tb_logic.sv, run by ``python3 benches/logic.py``. It runs the
  RTL with the real-number models of rnm/ in Verilator, one case a run, on rnm/params_typical.json.
  That file is written by rnm/typical.py from the model bench's fit at tt (``make rnm-typical``),
  and its generated_by key says so. The slow_tail cases give the ring a tail that rises as
  exp(-7.7 exp(-t / 2.2 us)) from bias_en and must lock within 20 us with no register write. The
  override_far case sets the override 30 codes from the lock, checks that no search starts and the
  preset does not rise for 80 windows, that lol is high and cal_err low, and then clears it and
  waits for lock. ramp_kv06 needs at least two tracking steps over its -40 to 125 °C ramp, which
  the fitted ring does not give, because its period moves by only 2 % over that range (161.7 to
  164.7 ps at code 0). It stays in the bench as a listed miss, and ramp_kv06_drift runs the same
  ramp on a binary bank with the ring made 20 % faster over it.
* The reset test, tb/reset/reset_tb.sv, run by ``python3 benches/reset.py``. It holds rst_n low for
  16 reference cycles with both clocks running, releases it, and checks every output bit at each of
  the next 4000 reference cycles. With its free-running 345 MHz feedback clock that covers the bias
  wait, the settle check, a search that ends fast at code 127, its repeat, and the closed loop with
  cal_err set. It prints unknown_outputs, the number of the 33 output bits that were X or Z at any
  of them, and outputs_checked.
