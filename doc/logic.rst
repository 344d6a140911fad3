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
band_search.sv band register, binary search and tracking steps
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
high and cp_en low. After every search, failed or
not, it releases the preset and enables the detector in the same cycle, and the loop stays closed.

==== ====== ======= ====== ====== ===== ===================================================
Code State  bias_en preset vco_en cp_en Next
==== ====== ======= ====== ====== ===== ===================================================
0    off    0       0      0      0     bias, when enable is set
1    bias   1       1      0      0     start, after 512 cycles
2    start  1       1      1      0     search, after 32 cycles
3    search 1       1      1      0     loop, when the search ends
4    loop   1       0      1      1     search, on a restart (see below)
==== ====== ======= ====== ====== ===== ===================================================

bias_en is 1 in every state but off. Clearing enable sends any state to off at the next edge.

The timing from reset, counted in clk_ref rising edges after rst_n rises (edge 1 is the first), as
the unit testbench measures it:

======================================================= ===========
Event                                                   Edge
======================================================= ===========
internal reset released                                 2
bias_en and preset rise                                 3
vco_en rises                                            259
search state entered                                    291
first trial starts, at code 64                          292
first count window (feedback edges between these edges) 324 to 452
preset falls and cp_en rises                            1434
locked rises, for a loop that is in lock at once        1692
clk_en rises                                            1693
======================================================= ===========

The first window's strobes are at edges 326 and 454. They read the feedback counter two cycles
late, behind the synchroniser, so the window itself covers edges 324 to 452. A trial takes 163
cycles (32 to settle, 128 to count, 2 for the synchroniser and 1 to decide), so a search of seven
trials takes 1143 cycles (4.57 us) from the search state to the loop closing, and 1306 cycles when
code 0 needs its own trial. A cold start therefore reaches locked no earlier than 1692 cycles
(6.77 us) after reset, plus the loop's acquisition.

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

With override_en set, the search does not run. The band follows the override register, and the
search state only holds the preset for 34 cycles before closing the loop.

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
  (in the bias and start states the sequence simply continues into its search),
* when lock has not returned within 64 windows of closing the loop, or of losing lock,
* when the reference stops and returns during a search, since the trial that spans the gap reads
  garbage.

One band spans about 8 %, so a channel change cannot be reached by drift tracking, and tracking only
runs while locked. The 64-window timer counts windows without lock in the loop state and is cleared
while locked, so a loop that keeps slipping still reaches it.

cal_err stops the automatic restarts. A failed search is final: the loop stays closed at the end
code with cal_err held, and no search starts until the control register is written. A calibration
that cannot succeed therefore runs exactly one search. A write of the control register clears
cal_err.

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

The register port is in the reference domain. A write takes effect at the clock edge where
reg_write is high. reg_rdata is registered and shows the register at reg_addr one cycle later.
Unused bits read 0, and writes to read-only or unused addresses are ignored.

======= ======== =========== ==== ===== ====== =============================================
Address Register Field       Bits Reset Access Meaning
======= ======== =========== ==== ===== ====== =============================================
0       control  enable      0    1     rw     sequence runs, 0 turns everything off
0       control  msel        2:1  2     rw     divide select, N = 2 (6 + msel)
0       control  track_en    3    1     rw     drift tracking while locked
0       control  override_en 4    0     rw     band from the override register, no search
1       override band        6:0  64    rw     band used while override_en is set
2       status   locked      0    0     ro     lock detector's flag
2       status   lol         1    0     ro     lock lost and not yet back
2       status   cal_err     2    0     ro     calibration failed
2       status   state       6:4  0     ro     sequencer state code (table above)
3       count    count       9:0  0     ro     last window count, trial or lock window
4       band     band        6:0  64    ro     band code in use
======= ======== =========== ==== ===== ====== =============================================

Any write of the control register, even of the same value, clears cal_err and starts a search (or
turns the logic off when enable is 0). A write of the override register while override_en is set
moves the band at once, without a search.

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
  pll_logic; stat"``, which passes with 205 flip-flops, no latches and 969 generic cells.
* The unit testbench tb/unit/pll_logic_tb.sv in Icarus (``iverilog -g2012 -s pll_logic_tb
  tb/unit/pll_logic_tb.sv rtl/*.sv``, then ``vvp -n``), a directed check against an idealised ring.
  In a search the ring runs at exp(0.0125 (crossing - band)) of the reference, and with the detector
  on and the band within three codes of the crossing it runs at the reference, aligned to it. The
  bench checks the timing above, the bracket at 16 crossings across the bank (nine of them one band
  step in eighths), both cannot-succeed cases, the single search after a failure, an msel write, a
  dead feedback clock, a 1 % slip, 200 windows of aligned edges with 30 ps of jitter, tracking steps
  and their hold-off, the bank end, the registers, the override, a stopped reference in lock and in a
  search, both clocks stopped, and a disable. It is not the closed-loop bench, which runs the logic
  with the ring and loop models.
* The reset test, tb/reset/reset_tb.sv, run by ``python3 benches/reset.py``. It holds rst_n low for
  16 reference cycles with both clocks running, releases it, and checks every output bit at each of
  the next 400 reference cycles. It prints unknown_outputs, the number of the 33 output bits that were
  X or Z at any of them, and outputs_checked.
