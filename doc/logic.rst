Logic
=====

The logic is not built yet. This page holds the rules that it must follow when it is, so that the cases
found in review are designed in rather than tested out later. Each rule below has a pending row.

The logic runs on the 250 MHz reference clock. It enables the bias, waits for it, presets vc to Vref
with the detector disabled (cp_en low), and runs a binary band search, MSB first. For each trial code
it waits 32 cycles and counts feedback edges over 128, against a target of 128. A code is accepted when
it and its faster neighbour bracket the target, count(c) <= 128 <= count(c - 1), both measured, because
one band step is 1 to 3 counts. The preset is then released, the detector enabled, and the lock
detector watched.

Feedback counter
----------------

The feedback counter runs freely in Gray code on the feedback clock and is never started or stopped.
The reference domain samples it through a two-flop synchroniser and subtracts successive samples. In
lock the feedback and reference edges stay aligned, so a counter that is started and stopped through
synchronisers would read 63, 64 or 65 at random in each window, and the sum of (count - 64) would walk
off and drop the lock flag. With a free-running counter each boundary error is cancelled by the next
window, and a dead feedback clock reads as zero counts, which drops the lock flag at once.

Lock detector
-------------

The lock detector keeps a running sum of (count - 64) over contiguous windows of 64 reference cycles.
Four windows with the sum within ±2 set locked. A sum beyond ±3 clears locked and asserts lol.

Restarting the search
---------------------

A new full search, with the detector disabled and vc preset, starts whenever msel is written and
whenever lock has not returned within a fixed time (64 windows) after lol or after a search. One band
spans about 8 %, so a channel change from 4.0 to 3.0 GHz cannot be reached by drift tracking, and
tracking only runs while locked. Without this rule the PLL would stay at the wrong frequency with
cal_err clear.

Drift tracking
--------------

While locked, when hi or lo of the vc window comparators holds for a whole window, the band moves one
code (hi: a lower code), and the next step waits at least 512 cycles. cal_err is set when no code
brackets the target or when tracking reaches the end of the bank. The loop stays closed after cal_err.
