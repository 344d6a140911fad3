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
the dummies are real devices with drain tied to source. The cell has 43 devices in 283 fingers, no
ideal element and no wire load.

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
up reference (xbp)     150 µA     xcopy, 30 fingers against xbn's 80
integration up, down   5 µA       xup 1 of xbp's 30 fingers; xdn 1 of xbn's 80
lowpass reference      160 µA     xmul, 32 fingers against xbn's 80
nb branch (xlcopy)     320 µA     xlcopy, 4 fingers against xlbp's 2
lowpass up, down       160 µA     xsink 9 of xlbn's 18 fingers; xsrc 1:1 with xlbp
====================== ========== ==========================================================

With both outputs off the pair draws about 1.04 mA (1.25 mW at 1.2 V): 0.40 mA in the reference,
0.15 mA in the up reference and 0.48 mA in the two lowpass branches. That is the price of switching
at the gates on this kit, explained next for the integration pump and in the section on the lowpass
pump for that one. The figure is the supply current before the first pulse in a plain ngspice run of
the bench at tt, plus iref (0.88 mA), with the 160 µA that the nb branch later gained added by hand.

Why the reference is 400 µA
---------------------------

The integration pump's sink xdn must stay within 10 % of its mid-rail current down to 0.2 of vdd
(0.23 V at ss_hot). On sg13_lv_nmos that takes a long, moderately inverted device. DC sweeps of a
5 µA mirror gave a worst deviation over the three corners of 11.4 % for 3 by 3 µm, 10.6 % for 4 by
4 µm and 9.1 % for 4 by 6 µm, and a more strongly inverted device lost its current at ss_hot's low
end. We use 4.6 by 6 µm (one finger), whose gate holds about 70 fC at its operating point. Every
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
xdn              1 × 4.6 µm × 6 µm        flatness at ss_hot and ff_cold, 0.9 % current sigma
xbn, xcopy, xmul 80, 30, 32 fingers       same finger as xdn, so each ratio is a count
xup              1 × 2 µm × 0.5 µm        small gate, so bp droops little; within 8 % to 0.8 vdd;
                                          xbp has 30 of the same finger
xswp             8 × 1 µm × 0.13 µm       bp sits 0.53 V below vdd, so the switch is weak; a
                                          narrower one left the offset 25 ps per 5 fF on gp
xswn             6 × 1 µm × 0.13 µm       sets gn inside the 300 ps pulse
xpd, xpu         1.1 µm and 1 µm          weak, so the gates fall about as slowly as they rise;
                                          the UP-DN offset stays within 15 ps over the corners
xfootn           2 × 4 µm                 xdn's gate edge kicks dnsrc; with a 1 µm footer it rose
                                          to 80 mV and took 200 ps to settle
xrefn, xrefp     8 × 29 µm, 4 × 15 µm     the current density of xfootn and xheadp, whose drop
                                          they copy; the drop is under a mV, so the finger
                                          width need not match
tanks            1 × 40 µm × 5 µm         2.5 times the area changed the gain error by 0.3 %
================ ======================== =====================================================

The lowpass pump
----------------

The lowpass pump must deliver its current in pulses as well as at DC, because its pulsed charge is
the proportional path that makes the loop's zero. Every pulse charges the gate of xsink from nb (or
of xsrc from pb) through a transmission gate, and the pull-down (pull-up) then dumps that charge.
At 250 MHz the diode loses the gate charge times the rate from its branch current, so the pulsed
current falls short of the DC one by about Q·f/I. The first sizes had 30 µA branches against
gates of 40 and 60 µm² (xsink 160 fC), and delivered 30 % of the DC current for UP and under 3 % for
DN.

We keep the gate charge small and the branch current large:

- The pb mirror is 1:1 at 160 µA, and the nb branch carries twice the sink current, so the diode
  branches restore each pulse's gate charge quickly. The wire on gln in the drawn layout (33 fF)
  adds to that charge, and the up side is the weaker one.
- For a given current and overdrive the gate charge goes as L², while the current mismatch goes as
  1/L and barely depends on the overdrive. So xsink and xsrc are short and run at a large overdrive,
  with just the gate area that lp_mismatch needs.
- The tanks on nb and pb keep the step that each pulse leaves on them small, and the switches are
  wide enough that the gates settle well inside the 300 ps pulse. Wider switches inject more charge
  and did worse.

========================== ==================== =====================================================
Device                     Size                 Reason
========================== ==================== =====================================================
xmul                       32 × 4.6 µm × 6 µm   160 µA; 32 with xcopy's 30 centres B over the corners
xlbp, xsrc, xlcopy         2, 2, 4 × 6.5 µm     short fingers (0.5 µm) for a small gate, Vsg about
                                                0.75 V; xlcopy is twice xlbp for the nb branch
xlbn, xsink                18, 9 × 1 µm × 1 µm  9 µm² for lp_mismatch; the density puts nb near
                                                sinkd (0.58 V at tt), so xsink and xlbn see alike
                                                drains; xlbn's 18 fingers halve nb's droop
xswnn, xswnp, xswpn, xswpp 2 × 4 µm × 0.13 µm   gln and glp settle in about 150 ps; up and dn carry
                                                the same load, which keeps the integration pump's
                                                offset where it was
dummies                    1 × 4 µm × 0.13 µm   half of each switch
xtankln, xtanklp           5 × 40 µm × 5 µm     2.3 points of settled pulsed slope over a fifth
                                                of the area
========================== ==================== =====================================================

The pmos diode's Vsg need not match anything, because xlcopy and xsrc both have their drains near
vdd/2 and xlbp cancels from the ratio of up to down. The nmos diode's voltage does matter: nb is
0.53 V at ff_cold and 0.65 V at ss_hot while sinkd stays near vdd/2, so the up current moves
against the down current, by about 3 % at ss_hot and ff_cold. Longer pmos or nmos devices and wider
stack switches did not narrow that spread.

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
- Transient: the switch opens and 17 pulse pairs follow every 4 ns, as the detector gives them at
  250 MHz. The later pulse of each pair is 300 ps long and both end together. Twelve pairs at zero
  offset let the tanks and the reference settle, and then come offsets of -200, -100, 0, 100 and
  200 ps (positive when UP leads). The charge of each pair is C2 times the step of C2's voltage over
  its 4 ns window, read where the pumps are off.
- ``int_gain_err_pct``: the slope from 0 to 200 ps against the up current, and from -200 to 0 ps
  against the down current, each printed.
- ``int_offset_ps``: the offset of zero charge, interpolated between the zero-offset pair and the
  ±100 ps pair on the side where the charge changes sign. ``int_offset_signed_ps`` keeps the sign.
- ``lp_pulsed_up_pct`` and ``lp_pulsed_dn_pct``: the lowpass pump's charge slope in the same
  pairs as a share of its DC current, from the charge through the Vref source over each window.
  A current-controlled source copies that current into a 1 pF capacitor, so the simulator
  integrates the charge at every step.
  ``lp_pulsed_min_pct``, the smaller of the two, is computed in the deck and judged by the
  project's row lp_pulsed (at least 80 %, in signoff/cp_pair.toml beside the locked rows).

The tanks on nb and pb are what sets the length of the run. nb settles 25 mV lower under the pulses,
with a time constant of 15 to 20 ns, and a pulse that finds nb too high delivers too much charge.
With three settling pairs, as the bench had before, the lowpass pump's slope read 89.9 % at tt on the
earlier netlist against 86.2 % after 20 pairs. Twelve pairs leave it 0.2 points high. The
integration pump's figures settle within three pairs.

The transient runs with reltol = 5e-5 and a step of at most 200 ps. At tt every figure came within
0.15 of its unit of a run with a 5 ps step and the default reltol, at a sixth of its cost. A plain
50 ps step was cheaper per point but read the down gain error 0.4 % high and the lowpass slope 0.7
points low, and reading the lowpass charge with ``meas integ`` on such sparse points lost up to
another point. The mismatch rows draw 20 samples through signoff at tt.

Results
-------

On the extracted layout (sg13g2/cp_pair.tcl drawn by Magic, extracted by signoff with wiring
capacitance), from ``signoff run signoff/cp_pair.toml -j 2`` with the netlist and bench as committed
(SIGNOFF PASS, about 11 minutes of CPU). The corner columns are the nominal runs and the sample column
is the worst of the 20 mismatch samples at tt. Where two values are given, the first is up and the
second down.

======================== ============ ============ ============ ================ =========
Figure                   tt           ss_hot       ff_cold      20 samples, tt   Limit
======================== ============ ============ ============ ================ =========
ratio                    29.97, 30.02 28.80, 29.41 30.87, 30.73                  28.5–31.5
int_dev_pct              6.82, 7.57   7.00, 8.49   7.35, 8.75                    10
int_gain_err_pct         7.99, 3.21   8.01, 0.43   7.25, 4.28                    10
int_offset_ps (signed)   4.8          27.7         -9.3         11.8             50
lp_mismatch_pct          0.47         2.82         3.17         2.73             5
lp_pulsed_up_pct         85.7         102.4        83.8                          none
lp_pulsed_dn_pct         89.3         91.5         88.4                          none
lp_pulsed_min_pct        85.7         91.5         83.8                          80
======================== ============ ============ ============ ================ =========

The wiring moves the charge rows only: the up gain error rises by 2 to 2.5 points, and the zero-charge
offset at ss_hot moves from 4.5 to 27.7 ps. gp, with 9.6 fF of wire, is the net the offset was most
sensitive to on the schematic, but the nets' shares were not separated. The samples run at tt
only, as the locked rows ask, so ss_hot's offset with mismatch is not measured; at tt the samples
spread it by about ±12 ps.

The figures below are from the schematic, before the nb branch was doubled, with the netlist and
bench of the commit that cut the fingers to 283. Each
corner column is a nominal run of ``signoff sim signoff/cp_pair.toml pumps --corner CORNER --samples 0
--schematic -j 1`` and the sample column is the worst of ``signoff sim signoff/cp_pair.toml pumps
--corner tt --samples 20 --schematic -j 2``. Where two values are given, the first is up and the
second down.

======================== ============ ============ ============ ================ =========
Figure                   tt           ss_hot       ff_cold      20 samples, tt   Limit
======================== ============ ============ ============ ================ =========
ratio                    29.97, 30.02 28.80, 29.41 30.87, 30.73                  28.5–31.5
int_dev_pct              6.82, 7.57   7.00, 8.49   7.36, 8.75                    10
int_gain_err_pct         5.48, 2.54   5.74, 0.62   4.75, 2.97                    10
int_offset_ps (signed)   -9.1         4.5          -16.3        21.3             50
lp_mismatch_pct          0.47         2.82         3.17         2.87             5
lp_pulsed_up_pct         84.8         93.9         85.4                          none
lp_pulsed_dn_pct         89.7         89.5         90.2                          none
lp_pulsed_min_pct        84.8         89.5         85.4                          80
======================== ============ ============ ============ ================ =========

lp_pulsed is the project's row and holds at the three corners. Over the 20 samples the pulsed slopes
stayed within 84.6 to 85.3 % (up) and 89.5 to 90.0 % (down). B is not a sampled row. Over the same
samples it spans 29.3 to 31.8.

Against the run before the fingers were cut, most of the change in lp_pulsed comes from the bench,
whose three settling pairs read it 3 to 5 points high (89.9, 99.4 and 87.6 % at the three corners).
On the new bench the earlier netlist read 86.5 % at tt, so the wider fingers cost 1.7 points, most
of it in the lowpass switches. The up ratio at ss_hot moved from 29.12 to 28.80, which is now
the smallest margin to a B limit (1.1 %, as ff_cold's 31.15 was before). The offset over the
corners moved from -15.1 to -6.2 ps to -16.3 to 4.5 ps, while its worst over the samples fell from
24.3 to 21.3 ps and the lowpass mismatch from 3.35 to 2.87 %. Two-finger versions of the integration
pump's switches moved the offset at ss_hot by 16 ps, and nmos lowpass mirrors in 3 µm fingers raised
the lowpass mismatch at tt from 0.4 to 0.75 %, so those devices keep their 1 µm fingers.

The DC rows do not change with the layout's wiring capacitance. To gauge the others we ran the same
deck, outside signoff and on the netlist before the fingers were cut, with three settling pairs, on a
copy of the netlist with a capacitor to vss on each inner net (gn 10 fF, gp 5, iref 20, bp 20,
dnsrc 10, upsrc 5, outint 10, enb 5 and 10 fF on each of nb, pb, gln, glp, sinkd and srcd). The up
gain error rose to 6.9, 7.0 and 6.2 % (tt, ss_hot, ff_cold), the signed offset moved to -5.9, 3.5
and -11.9 ps, and the lowpass pump's smaller pulsed slope was 89.1, 103.1 and 85.9 %. That run has
not been repeated on the present netlist and bench. gp is the sensitive net: 5 fF there alone moved
the offset by about 10 ps on the first sizes.

Half of each limit is met for the offset over the samples (21.3 of 50 ps). It is not met for B
(4.0 % off 30 at ss_hot), for the lowpass mismatch over the samples (2.87 %), for the flatness,
where the long sink reaches 8.8 % at best, or for the gain error. On the first sizes the up gain
error at ss_hot was 6.9 % with a 300 µA reference and 5.8 % with 400 µA. That fits a floor near
2.6 % plus a part that falls as 1/iref, so 5 % on the schematic would take about 550 µA, and half
the limit with the wiring above would take well over 1 mA.

Lowpass sizes that were tried
-----------------------------

Each row is a plain ngspice run of the bench as it was then (three settling pairs, which read the
slopes a few points high), outside signoff, with signoff's corner headers on a copy of the netlist.
Rows 3 to 5 change row 2, and later rows say what they start from. Slopes are up, down in %.

=== ====================================================== ========================== =============
Row Netlist                                                Pulsed slope               Other
=== ====================================================== ========================== =============
1   first sizes (30 µA branches, 40 and 60 µm² gates)      tt 29.5, 0.3
2   150 µA branches (xmul 60), 1:1 mirrors, pmos           tt 85, 89; ss_hot 92, 90   B 28.0 at tt;
    10 × 1 × 0.5 µm, nmos 6 × 1 × 1 µm, switches 8                                    ss_hot
                                                                                      mismatch 6.4 %
3   tanks 24 fingers instead of 8                          tt 88, 93
4   switches 16 fingers instead of 8                       tt 80, 86
5   xmul doubled (300 µA outputs)                          tt 92, 93                  mismatch 8.1 %
6   row 2 with pmos 7 × 1 × 0.3 µm, nmos 5 × 1 × 0.5 µm,   tt 91, 95; ss_hot 94, 96;  20 samples
    tanks 24, switches 6                                   ff_cold 92, 94             5.3 %
7   row 6 with nmos 9 × 1 × 1 µm, pmos 10 × 1 × 0.5 µm,    tt 90, 94; ff_cold 87, 93  20 samples
    xmul 64, xstackn 40 fingers                                                       3.1 %
8   row 7 with nmos 14 fingers, xmul 60, xstackn 20,       tt 87, 94 to 91, 95        +0.18 mW
    then xlbn and xlcopy doubled (a 300 µA nb branch)
9   row 7 with nmos 8 fingers, xmul 60 and pmos            tt 83, 161; ss_hot 95, 236
    20 × 1 × 1 µm
10  as row 9 with nmos 13 × 1 × 2 µm, pmos as row 7        tt 94, 94; ff_cold 84, 91  ss_hot 3.7,
                                                                                      ff_cold 2.2 %
11  row 7 with nmos 8 fingers: xstackn 20 or 40 fingers,   no change                  ss_hot
    xstackp 40 or 80                                                                  mismatch 4.1,
                                                                                      3.7, 4.0 %
12  row 7 with pmos 16 fingers, dn switches 10, tanks 40,  tt 91, 100; ss_hot 101,    offset over
    xmul 62                                                108                        samples 31 ps
13  row 12 with all switches 8, xstackn 20 fingers         tt 89, 102; ss_hot 102,
                                                           113
14  row 13 with pmos 13 fingers, xmul 63, later cut to     tt 89.9, 96.2; ss_hot      20 samples
    wider fingers (see Results)                            102.9, 99.4; ff_cold 87.6, 3.35 %, offset
                                                           93.4                       24.3 ps
=== ====================================================== ========================== =============

A slope above 100 % means the gate is still settling at 300 ps, so the extra 200 ps of pulse
deliver more than their share. The long pmos devices of row 9 showed this badly, and row 14 trades
pmos width for it. We did not keep the doubled nb branch of row 8, which cost 0.18 mW for 3 to 4
points.

Run time
--------

The extracted netlist holds every finger as its own device, so its cost goes with the finger count,
not with the 43 instances of the schematic. We timed that by running the tt deck of signoff's run
by hand on a copy of the schematic with every finger as its own instance, without wiring
capacitance:

=========================================== =========== ============
Run                                         CPU         Fingers
=========================================== =========== ============
earlier netlist and bench, 10 ps step       85 s        761
this netlist and bench                      26 s        283
schematic run through signoff, either       about 5.6 s 43 instances
=========================================== =========== ============

Signoff's extracted runs of the earlier layout cost about 100 s each, so an extracted run should
now cost about 30 s and the configuration's 23 extracted runs (three corners and 20 samples) about
12 core-minutes. The extracted netlist of the present sizes has not been run, because the layout
has not been redrawn for them. The 20 schematic samples took 87 s of CPU
and 48 s of wall time with ``-j 2``.
