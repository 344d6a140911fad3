Pump pair on SG13G2
===================

The cell cp_pair (sg13g2/cp_pair.sp) holds both pumps of the dual-path filter on SG13G2's
low-voltage devices at 1.2 V: the integration pump, 5 µA into C2, and the lowpass pump, 30 times that
current into the op-amp's virtual ground. Both keep the topology of the ASAP7 blocks (spice/cp_int.sp
and spice/cp_lp.sp). The integration pump switches at its mirror gates from the reference node iref
and from bp, each with a charge tank and a half-size dummy switch. The lowpass pump switches its gates
through transmission gates from pb and nb, and its up path sinks from outlp because outlp feeds the
op-amp's inverting input. The stack switches at the sources are on while en is high and pull the
inner nodes to the far rail while it is low. The tanks are MOS capacitors (drain and source tied) and
the dummies are real devices with drain tied to source. The cell has 43 devices, no ideal element
and no wire load.

Ports
-----

========== ===================================================================
Port       Function
========== ===================================================================
up, upb    UP and its complement from the detector, both pumps
dn, dnb    DN and its complement
en         high enables both pumps
iref       reference current into the pin, 400 µA, for both pumps
outint     integration pump output, to C2
outlp      lowpass pump output, to the op-amp's inverting input at Vref
vdd, vss   1.2 V supply and ground
========== ===================================================================

Currents
--------

One input sets every current, so B comes from finger counts alone.

====================== ========== ==========================================================
Branch                 Current    Set by
====================== ========== ==========================================================
iref (xbn)             400 µA     the bench's ideal source
up reference (xbp)     147.5 µA   xcopy, 59 fingers against xbn's 160
integration up, down   5 µA       xup 2 of xbp's 60 fingers; xdn 2 of xbn's 160
lowpass reference      30 µA      xmul, 12 fingers against xbn's 160
lowpass up, down       150 µA     xsink 20 of xlbn's 4 fingers; xsrc 30 of xlbp's 6
====================== ========== ==========================================================

With both outputs off the pair draws about 0.61 mA (0.73 mW at 1.2 V), two thirds of it in the
reference. That is the price of switching at the gates on this kit, explained next.

Why the reference is 400 µA
---------------------------

The integration pump's sink xdn must stay within 10 % of its mid-rail current down to 0.2 of vdd
(0.23 V at ss_hot). On sg13_lv_nmos that takes a long, moderately inverted device. DC sweeps of a
5 µA mirror gave a worst deviation over the three corners of 11.4 % for 3 by 3 µm, 10.6 % for 4 by
4 µm and 9.1 % for 4 by 6 µm, and a more strongly inverted device lost its current at ss_hot's low
end. We use 4.6 by 6 µm (2 fingers), whose gate holds about 70 fC at its operating point. Every
DN pulse charges that gate from iref and the pull-down then dumps the charge to vss, so at 250 MHz
the pulses draw about 18 µA from iref on average. The node settles lower by that current over xbn's
transconductance, and every copy on iref (xdn, and through xcopy the up side too) runs low in pulsed
operation by the same share. The share goes as the gate charge over iref, so iref is 80 times the
pump current. The tanks cannot help here, because they only smooth the droop, and a shorter xdn
would cut the gate charge as the square of its length but fail the flatness row.

The same trade sets the other integration-pump sizes:

================ ======================== =====================================================
Device           Size                     Reason
================ ======================== =====================================================
xdn              2 × 2.3 µm × 6 µm        flatness at ss_hot and ff_cold, 0.9 % current sigma
xbn, xcopy, xmul 160, 59, 12 fingers      same finger as xdn, so each ratio is a count
xup              2 × 1 µm × 0.5 µm        small gate, so bp droops little; within 8 % to 0.8 vdd
xswp             8 × 1 µm × 0.13 µm       bp sits 0.53 V below vdd, so the switch is weak; a
                                          narrower one left the offset 25 ps per 5 fF on gp
xswn             6 × 1 µm × 0.13 µm       sets gn inside the 300 ps pulse
xpd, xpu         1.1 µm and 1 µm          weak, so the gates fall about as slowly as they rise;
                                          the UP-DN offset stays within 15 ps over the corners
xfootn           2 × 4 µm                 xdn's gate edge kicks dnsrc; with a 1 µm footer it rose
                                          to 80 mV and took 200 ps to settle
tanks            8 × 5 µm × 5 µm          20 fingers instead of 8 changed the gain error by 0.3 %
================ ======================== =====================================================

The lowpass pump's mirrors run in strong inversion (nb at 0.54 V, pb 0.59 V below vdd at tt) so
that the diodes sit near the drain voltages of xsink and xsrc, about 0.57 V. With weakly inverted mirrors the
up and down currents differed by 12 % at tt. Its up and down currents match within 1.1 % at tt and
ss_hot and 3.5 % at ff_cold, and over 20 mismatch samples within 2.4 %.

Bench
-----

benches/pumps.sp drives up, dn and their complements from ideal sources through 1 kΩ with 50 ps
edges, feeds iref from an ideal 400 µA source, holds outlp at a source of Vref = vdd/2, loads outint
with C2 = 2 pF and holds en high. One run makes every figure on one instance of the cell, so each
mismatch sample is judged on a single draw.

- DC: with up held on and then down held on, a switch holds outint at 0.2 to 0.8 of vdd in steps of
  0.025. The current at 0.5 gives the pump currents and B (``ratio``, up and down printed apart),
  the largest step from it gives ``int_dev_pct`` (up and down apart), and the lowpass currents at
  Vref give ``lp_mismatch_pct``, their difference over their mean.
- Transient: the switch opens and eight pulse pairs follow every 4 ns, as the detector gives them at
  250 MHz. The later pulse of each pair is 300 ps long and both end together. Three pairs at zero
  offset let the tanks and the reference settle, and then come offsets of -200, -100, 0, 100 and
  200 ps (positive when UP leads). The charge of each pair is C2 times the step of C2's voltage over
  its 4 ns window, read where the pumps are off.
- ``int_gain_err_pct``: the slope from 0 to 200 ps against the up current, and from -200 to 0 ps
  against the down current, each printed.
- ``int_offset_ps``: the offset of zero charge, interpolated between the zero-offset pair and the
  ±100 ps pair on the side where the charge changes sign. ``int_offset_signed_ps`` keeps the sign.
- ``lp_pulsed_up_pct`` and ``lp_pulsed_dn_pct`` (no row): the lowpass pump's charge slope in the
  same pairs as a share of its DC current.

A step of 10 ps gave offsets within 2 ps of a 2 ps step on the first sizes. The mismatch rows draw 20
samples through signoff at tt.

Results
-------

From the schematic, in ``signoff run signoff/cp_pair.toml -j 2`` (build/signoff/cp_pair) with the
netlist of the commit that added this note. The three corners are nominal runs, the sample column
the worst of the 20 mismatch samples at tt. Where two values are given, the first is up and the
second down.

======================== ============ ============ ============ ================ =========
Figure                   tt           ss_hot       ff_cold      20 samples, tt   Limit
======================== ============ ============ ============ ================ =========
ratio                    30.25, 29.61 29.62, 29.25 30.89, 30.18                  28.5–31.5
int_dev_pct              6.52, 7.50   6.63, 8.44   7.07, 8.64                    10
int_gain_err_pct         5.45, 3.32   5.84, 2.86   4.58, 3.33                    10
int_offset_ps (signed)   -10.2        0.0          -15.3        22.0             50
lp_mismatch_pct          1.14         1.11         3.47         2.40             5
lp_pulsed_up_pct         29.5         36.5         21.8                          none
lp_pulsed_dn_pct         0.3          2.7          2.8                           none
======================== ============ ============ ============ ================ =========

The DC rows do not change with the layout's wiring capacitance. To gauge the others we ran the same
deck, outside signoff, on a copy of the netlist with a capacitor to vss on each inner net (gn 10 fF,
gp 5, iref 20, bp 20, dnsrc 10, upsrc 5, outint 10, enb 5 and 10 fF on each lowpass net). The up
gain error rose to 7.0, 7.3 and 6.1 % (tt, ss_hot, ff_cold) and the signed offset moved to -4.5,
9.3 and -12.3 ps. gp is the sensitive net: 5 fF there alone moved the offset by about 10 ps.

Half of each limit is met for B, for the offset over the samples and for the lowpass mismatch. It is
not met for the flatness, where the long sink reaches 8.6 % at best, or for the gain error. At
ss_hot the up gain error was 6.9 % with a 300 µA reference and 5.8 % with 400 µA. That fits a floor
near 2.6 % plus a part that falls as 1/iref, so 5 % on the schematic would take about 550 µA, and
half the limit with the wiring above would take well over 1 mA.

The lowpass pump in pulsed operation
------------------------------------

The locked rows hold the lowpass pump at DC only. In the pulse pairs its gates draw far more charge
from pb and nb than the 30 µA branches resupply: at tt nb settles 92 mV low and pb 48 mV high, and
the charge slope is 30 % of the DC current for UP and under 3 % for DN (table above). So B holds at
DC but not at 250 MHz. Switching at the gates on this kit needs a reference branch far above the
gate charge times the reference rate; for xsink (40 µm², about 160 fC) that is well over 1 mA, and
smaller devices break the mismatch row. No locked row checks this.

Run time
--------

One run of the bench costs 4 to 5 s of CPU (4.4 s at tt in a plain ngspice run of the same deck).
The whole configuration on the schematic, three corners and 20 samples, took 116 s of CPU and 62 s of
wall time with ``-j 2``. The extracted netlist has not been run. If its runs cost about the same,
the schematic and extracted runs and one layout fault rerun at three corners come to about
4 core-minutes, inside the 10 of the budget.
