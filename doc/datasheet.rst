Fabric-clock PLL datasheet
==========================

The fabric-clock PLL multiplies a 250 MHz reference to 3.0, 3.5, 4.0 or 4.5 GHz (N = 12, 14, 16 or
18) for the clock tree of a network-on-chip die. It is an integer-N charge-pump PLL with a
four-stage ring oscillator and a 7-bit capacitor bank, built on ASAP7 low-threshold FinFETs
(nmos_lvt, pmos_lvt) for a 0.7 V ±5 % supply from -40 to 125 °C. Its loop filter is the area-saving
dual-path filter of "An area-saving dual-path loop filter for low-voltage integrated phase-locked
loops" (section 2, Fig. 3(d)), which gives the loop a 61 pF zero capacitor from 3.2 pF of
capacitors. Synthesisable SystemVerilog logic starts it up, picks the ring's band with a frequency
count, flags lock and loss of lock, and keeps vc centred as the die drifts by stepping the band one
code at a time without losing lock.

The analog part is a pre-layout design on the kit's predictive models: every figure from
transistors comes from the schematic netlists with estimated wire loads, and nothing on ASAP7 is
extracted from a layout. The pump pair alone is redrawn on IHP SG13G2 at 1.2 V, drawn in Magic and
judged on its extracted netlist (doc/cp_pair.rst).

Block diagram
-------------

::

   clk_ref ─┬──────────────►┌─────┐ up/dn ┌───────┐ vg ┌───────┐ vlp ┌─────┐
            │        fb ───►│ pfd ├──────►│ cp_lp ├───►│ opamp ├────►│ lpf │ vc ┌─────────┐
            │               └──┬──┘       └───────┘    └───────┘     │R1 C1├───►│ vco     │
            │                  │          ┌───────┐ vc               │ C2  │    │ 4-stage │
            │                  └─────────►│ cp_int├─────────────────►│     │    │ 7-b bank│
            │                             └───────┘                  └─────┘    └──┬───┬──┘
            │   ┌────────┐ hi, lo                                          out    │   │ outq
            │   │ vcwin  │◄── vc                            ┌──────┐ ┌───────┐    │   │  ┌────────┐
            │   └───┬────┘                            fb ◄──┤ div69├◄┤ div2  │◄───┘   └─►│ outbuf ├─► clk_out
            │       ▼                                       └──┬───┘ └───────┘           └───▲────┘
            └──►┌──────────────────────────────────────┐ msel  │                             │ clk_en
   rst_n ──────►│ pll_logic: sequencer, band search,   ├───────┘ band, bias_en, vco_en,      │
   registers ◄─►│ lock detector, drift tracking, regs  ├──────── cp_en, preset ─────────────►┘
                └──────────────────────────────────────┘ locked, lol, cal_err
   bias: beta multiplier with start-up, three 5 µA references, the ring's 0.73 mA and vref (vdd/2)

The lowpass-path pump (cp_lp) delivers B = 30 times the integration pump's current into the op-amp's
virtual ground. The op-amp holds its output at vref through R1 in parallel with C1, so the pump
needs no cascodes and no charge-sharing buffer. The integration pump (cp_int) charges C2, which
sits on the op-amp's output, and the two path voltages add on vc. div2 and div69 divide the ring by
2 (6 + msel). Two clocked comparators (vcwin) tell the logic when vc leaves its tracking window of
0.33 to 0.67 of vdd.

Pins
----

The IP is the analog macro (spice/pll.sp) with the logic (rtl/pll_logic.sv) beside it. An
integrator wires the pins below. The logic's own pins, which run between the two, are listed in
doc/logic.rst.

.. list-table::
   :header-rows: 1
   :widths: 12 10 8 58 8

   * - Pin
     - Direction
     - Width
     - Level and timing
     - Reset
   * - clk_ref
     - in
     - 1
     - 250 MHz reference, CMOS levels; drives the detector and the logic
     - 
   * - rst_n
     - in
     - 1
     - low resets the logic asynchronously; released through two flops of each clock
     - 
   * - reg_write
     - in
     - 1
     - clk_ref domain; high writes reg_wdata to reg_addr at the edge
     - 
   * - reg_addr
     - in
     - 3
     - clk_ref domain
     - 
   * - reg_wdata
     - in
     - 16
     - clk_ref domain
     - 
   * - reg_rdata
     - out
     - 16
     - clk_ref domain, registered: the register at reg_addr one cycle earlier
     - 0
   * - locked
     - out
     - 1
     - lock detector's flag, cleared at once when the reference stops
     - 0
   * - lol
     - out
     - 1
     - clk_ref domain, high from a loss of lock until lock returns
     - 0
   * - cal_err
     - out
     - 1
     - clk_ref domain, high when calibration failed
     - 0
   * - clk_out
     - out
     - 1
     - 3.0 to 4.5 GHz, rail to rail into 30 fF; held low, glitch-free, while clk_en is low
     - low
   * - vdd
     - supply
     - 1
     - 0.7 V ±5 %, analog and logic
     - 
   * - vss
     - supply
     - 1
     - ground
     - 

Channels
--------

The channel is set by msel in the control register. The band search picks the band code, so the
code that a channel uses depends on the die's process and temperature. The codes below are those
that the model bench's fit picked at each corner's own temperature (signoff run on a clean clone of
commit 83bbc44).
A higher code is slower.

======= == ==== ================ ============================================
Channel N  msel Output frequency Band code picked (tt, ss_hot, ff_cold)
======= == ==== ================ ============================================
0       12 0    3.0 GHz          66, 35, 120
1       14 1    3.5 GHz          48, 22, 93
2       16 2    4.0 GHz          35, 11, 73
3       18 3    4.5 GHz          25, 2, 57
======= == ==== ================ ============================================

Each band spans about 0.2 to 0.4 GHz over the tracking window, and adjacent bands overlap by at
least 75 % of that (oscillator bench), so the search always finds a band with vc near vdd/2. Drift tracking
moves the code by one when vc leaves the window, so over a temperature ramp the code in use drifts
away from the one the search found.

Registers
---------

The register port is in the reference domain. A write takes effect at the clock edge where
reg_write is high, and reg_rdata shows the register at reg_addr one cycle later. Unused bits read 0,
and writes to read-only or unused addresses are ignored.

======= ======== =========== ==== ===== ====== =============================================
Address Register Field       Bits Reset Access Meaning
======= ======== =========== ==== ===== ====== =============================================
0       control  enable      0    1     rw     sequence runs, 0 turns everything off
0       control  msel        2:1  2     rw     divide select, N = 2 (6 + msel)
0       control  track_en    3    1     rw     drift tracking while locked
0       control  override_en 4    0     rw     band from the override register, no search
                                                     and no restart
1       override band        6:0  64    rw     band used while override_en is set
2       status   locked      0    0     ro     lock detector's flag
2       status   lol         1    0     ro     lock lost and not yet back
2       status   cal_err     2    0     ro     calibration failed
2       status   state       6:4  0     ro     sequencer state code (doc/logic.rst)
3       count    count       9:0  0     ro     last window count, trial or lock window
4       band     band        6:0  64    ro     band code in use
======= ======== =========== ==== ===== ====== =============================================

Any write of the control register, even of the same value, clears cal_err and starts a search (or
turns the logic off when enable is 0, or keeps the loop closed when override_en is 1). A write of
the override register while override_en is set moves the band at once, without a search.

Operation
---------

After reset the control register has enable set, so the PLL starts with no register write and locks
at N = 16. The sequencer enables the bias and waits 512 reference cycles, starts the ring, runs a
binary search over the band codes with a 128-cycle frequency count a trial, closes the loop and
waits for the lock detector. clk_en rises one cycle after locked, so the fabric sees no clock until
the loop is locked. From reset to locked takes 8.95 µs on every channel at every corner (model
bench). A loss of lock raises lol and, if lock does not return within 64 windows, starts a new
search. A calibration that cannot succeed runs one search and its repeat, then sets cal_err and keeps the
loop closed at the end code until the control register is written.

To change channel, write the control register with the new msel. The logic gates clk_out off,
searches again and raises clk_en once the loop has locked.

Electrical characteristics
--------------------------

Every row of the specification is listed below with its value at the three signoff corners:
tt (tt, 0.7 V, 25 °C), ss_hot (ss, 0.665 V, 125 °C) and ff_cold (ff, 0.735 V, -40 °C). Source
"transistors" means the schematic netlists with the kit's models and estimated wire loads; "model"
means the loop model fitted to transistor runs at the same corner in the same bench; "extracted
layout" means the drawn SG13G2 pump pair's extracted netlist. Rows that are not met are marked as
missed, and each such row stands in signoff/pending with its best figure and its attempts. The
crossings of the ranges (ss at -40 °C and ff at 125 °C) are recorded in doc/crossings.rst.

.. include:: datasheet_table.rst

The ring's frequency rests on its reference chain: the bias block's ring output and the ring's
diode and tail mirror. The refchain bench draws every device of that chain its own threshold offset
(15 mV/sqrt(nfin) σ) over 20 fixed seeds and judges both ends of the bank with the tail current at
|mean| + 3 σ (signoff run on a clean clone of commit 83bbc44, transistors):

.. list-table:: Spread of the ring's tail current over the reference chain's mismatch
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - σ of the tail current, code 0 and code 127 (%)
     - 0.92, 1.06
     - 0.72, 0.81
     - 1.04, 1.24
   * - worst of 20 seeds (% of current)
     - +1.96, +2.29
     - +1.53, +1.74
     - +2.28, +2.73
   * - σ in frequency, code 0 and code 127 (%)
     - 0.50, 0.66
     - 0.34, 0.45
     - 0.60, 0.80
   * - code 0 at 0.67 vdd at |mean| + 3 σ (GHz, limit ≥ 4.5)
     - 6.19
     - 4.64
     - 8.26
   * - code 127 at 0.33 vdd at |mean| + 3 σ (GHz, limit ≤ 3.0)
     - 1.97
     - 1.44
     - 2.80

The band plan's margins at the bank's ends (4.2 % at code 0 at ss_hot, 9.8 % at code 127 at
ff_cold) are wider than the 3 σ frequency spread (at most 1.87 and 2.51 %), so no coarse range of the
ring's current is needed. The spread was not run at the crossings of the ranges.

Random jitter and phase noise are estimates from simulated sensitivities and device noise
(doc/noise.rst), because ngspice has no periodic noise analysis and its devices are silent in a
transient run. The reference spur is the control voltage's ripple at the reference frequency times
the ring's gain, read over the settled part of the lock runs.

Power
-----

The analog blocks' power comes from the lock bench's short transistor run with each block on its own
supply source (``make power LOCK_RUN=...``, benches/power.py), over the seven reference cycles in
lock that the lock bench's power row uses. The runs are the lock folders of the signoff run on a
clean clone of commit 83bbc44, whose circuits are those of this datasheet, and at each corner the
blocks add up to the lock bench's power_mw. The logic's power is OpenSTA's report on the routed logic
with the typical library at 0.7 V, both clocks at 250 MHz and OpenSTA's default switching activity
(flow bench).

.. list-table:: Supply power in lock, N = 16 (µW)
   :header-rows: 1

   * - Block
     - tt
     - ss_hot
     - ff_cold
   * - vco (ring and bank)
     - 4623
     - 3788
     - 5844
   * - bias
     - 648
     - 581
     - 774
   * - opamp
     - 167
     - 175
     - 174
   * - outbuf (receiver and buffer into 30 fF)
     - 84
     - 74
     - 95
   * - cp_lp
     - 51
     - 47
     - 61
   * - div2
     - 8.7
     - 7.6
     - 10.6
   * - vcwin
     - 5.5
     - 4.3
     - 7.5
   * - cp_int
     - 4.2
     - 3.9
     - 4.9
   * - div69
     - 3.0
     - 2.7
     - 3.5
   * - pfd
     - 2.5
     - 2.2
     - 3.2
   * - lpf
     - 0.0
     - 0.0
     - 0.0
   * - analog total (transistors)
     - 5596
     - 4686
     - 6977
   * - logic (routed, typical library)
     - 132
     -
     -

The ring takes 83 % of the power at tt, because its tail current sets its speed. The bias block's
648 µW is mostly the ring's 0.73 mA reference (0.51 mW at 0.7 V), which flows from the bias block's
supply into the ring's diode and buys the reference chain's matching. The output buffer's share
grows with the output frequency and with the fabric's load on clk_out.

Area
----

Nothing analog is drawn on ASAP7, so the analog area is an estimate from the netlists
(``make area``, benches/area.py). Each transistor takes its fins at the 27 nm fin pitch and its
gates at the 54 nm gate pitch (rules FIN.S.1 and GATE.S.1 of the kit's design rule manual), with a
length of 40 nm drawn as two 20 nm gates in series. Two fins and one gate pitch are added around each
device for the fin cut and the diffusion break, and the result is doubled for wells, taps and local
wiring. Every capacitor of the netlists (the ring's bank and fixed loads, C1, C2, the bias filters,
the vref filter and the comparators' taps) is taken as an interdigitated MOM stack on M1 to M7, whose
lateral capacitance at each layer's pitch in the kit's technology LEF (a low-k dielectric of 2.5 and
fingers twice as tall as they are apart) gives 6.92 fF/µm². The pumps' charge tanks are MOS devices
and are counted as transistors. Resistors are taken at 600 Ω a square, 100 nm wide on a 200 nm pitch,
since the kit has no resistor device. The estimated wire loads are not capacitors and are left out.
The logic's area is the die of its routed run in the flow bench.

.. include:: area_table.rst

The ring dominates: its 20 pF tail filter with the 2.26 pF copy on its diode's gate, its fixed loads
and its 7-bit banks (27.1 pF in all) take 3 912 µm², and the loop filter another 463 µm². The ring's
reference chain, sized for matching (the tail mirror's 8840 fins and the diode's 1000 at 300 nm, the
bias core's 8100 fins), takes 935 µm² of devices in the vco and bias blocks, 816 µm² more than the
2-fin diode and weakly inverted bias outputs it replaced, and its filter 1 773 µm² more capacitor.

The dual-path filter makes a zero capacitance of C1 + B·C2 = 61.2 pF out of 3.2 pF of capacitors.
A conventional second-order filter with the same R1, zero and pole needs a 61.2 pF zero capacitor and
a 1.22 pF shunt capacitor, as the paper's section 2.1 compares for its own loop.

.. list-table:: Loop filter capacitance, dual path against conventional
   :header-rows: 1

   * - Design
     - Conventional (pF)
     - Dual path, B = 30 (pF)
     - Ratio
   * - the paper's 25 kHz loop (R1 = 33 kΩ)
     - 772 + 33.6 = 805.6
     - 32.2 + 24.7 = 56.9
     - 14
   * - this design (R1 = 3.3 kΩ)
     - 61.2 + 1.22 = 62.4 (9 020 µm²)
     - 1.2 + 2.0 = 3.2 (463 µm²)
     - 20

Plots
-----

.. figure:: vco_tuning.png
   :width: 90 %

   Tuning curves at tt (oscillator bench, transistors, ``make vco-plot`` on the design of commit
   83bbc44): every band code's frequency at both ends of the tracking window. The channels' targets
   of 3.0 to 4.5 GHz lie inside the bank with room at both ends.

.. figure:: vco_tuning_slope.png
   :width: 90 %

   The band nearest 4 GHz at tt over the judged span, with its local slope at -40 and 125 °C
   (oscillator bench, transistors, the same run). The slope is a hump of about 2 : 1 that peaks
   mid-window.

.. figure:: lock_tt.png
   :width: 90 %

   Lock transient at tt, N = 16, from the whole transistor run (``make lock-whole`` on the design of
   commit 83bbc44, drawn by ``make lock-plot``): the loop starts 600 ps out of lock from a preset band
   and vc, the phase error falls below 20 ps within 15 reference cycles and ends at -12.3 ps, and vc
   still drifts by about 5 mV over the last 175 cycles.

.. figure:: phase_noise.png
   :width: 90 %

   Output phase noise by source at tt, N = 18 (model/noise.py in the model bench, an estimate from
   simulated sensitivities and device noise; signoff run on a clean clone of commit 83bbc44;
   doc/noise.rst). The ring's own devices are the largest source, and the ring's tail, mostly its
   480 kΩ filter resistor, gives under half as much.

.. figure:: cp_pair_layout.png
   :width: 60 %

   The pump pair redrawn on SG13G2 in Magic (make layout-plot), which passes DRC and LVS in signoff
   and is judged on its extracted netlist.

Limits of the design
--------------------

* The analog blocks on ASAP7 are schematic netlists on the kit's predictive models. Resistors and
  capacitors are ideal and spread ±20 % and ±15 % with the corner, and wire loads are estimates
  stated in each schematic. No ASAP7 layout is drawn, so no row on ASAP7 comes from an extracted
  layout and the analog area is an estimate.
* Jitter, phase noise and the reference spur are estimates, as stated above. Mismatch is drawn by
  the benches themselves (15 mV/sqrt(nfin) of threshold offset) because the kit has no mismatch
  models.
* The whole loop on transistors runs for 200 reference cycles outside CI; CI's lock rows come from
  the specification's two-run form (a settling run with behavioural ring and dividers, then ten
  reference cycles on transistors alone). Cold start, band search, ramps and drift tracking are run
  on the real-number model fitted at each corner. At ss_hot the whole run had not settled in its
  200 cycles (64 ps of phase error over its last 40 cycles against a static error of about 24 ps,
  README), and the cause was not found.
* Mismatch is drawn in the detector and pumps, the window comparators and the ring's reference
  chain, each at the three corners only. The ring's stages and bank are not drawn with mismatch.
* The rows in signoff/pending are not met. Their reasons and attempts are listed there.
