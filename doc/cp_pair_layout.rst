Pump pair layout on SG13G2
==========================

The cell cp_pair holds both charge pumps and their shared reference on SG13G2's 1.2 V devices.
It is drawn by one Magic script, sg13g2/cp_pair.tcl, run in batch mode. The script paints every
transistor itself, finger by finger, places the devices in seventeen rows, each inside its own
guard ring, and wires them through metal buses in the channels between the rows. It writes
build/layout/cp_pair.gds, which signoff checks against the schematic sg13g2/cp_pair.sp.

.. image:: cp_pair_layout.png

The figure is the drawn layout (build/layout/cp_pair.gds, not a simulation), rendered by
sg13g2/cp_pair_png.py with the kit's KLayout colours.

Floorplan
---------

======== ==== ================================================================ ==========
Row      Type Arrays and devices, left to right                                Gates face
======== ==== ================================================================ ==========
16       pmos tanks xtanklp and xtankp                                         up
15       pmos xstackp, lowpass source array (xlbp, xlcopy, xsrc), integration   down
              source array (xbp, xup), xrefp
14       pmos enable and switch devices                                        down
13       nmos enable and switch devices                                        up
12       nmos lowpass sink array (xlbn, xsink), xstackn                         up
11       nmos tanks xtankln and xtankn, xrefn                                   down
0 to 10  nmos reference array (xdn, xbn, xcopy, xmul), an eleventh in each row  up, down
======== ==== ================================================================ ==========

The tanks have 40 um fingers. They sit in rows 11 and 16, which are kept narrow enough that
every point of their diffusion lies within 20 um of the guard ring, as the kit's latch-up rule
(LU.a) asks of p+ diffusion in an n-well.

Rows are numbered from the bottom and centred on one vertical axis. They face alternately up
and down, so that a channel holds either the gate nets of the two rows beside it or their
source and drain nets, with two exceptions where a mirror must face its switches. The switch
devices of both pumps sit in rows 13 and 14, about the axis and on either side of one channel,
which carries up, dn, their complements and the enable. The drains
of row 13 face the channel where xsink's gate arrives from row 12, and those of row 14 the
channel where the gates of xup and xsrc arrive from row 15. gp, whose wire capacitance moves
the integration pump's UP-DN offset, then needs no link at all, and gln and glp need one link
each, across rows 13 and 14, for the half of their switches on the other side.

Within a row the fingers of consecutive devices share a diffusion wherever the nets at their
ends and their finger widths agree, and the switch and dummy devices are ordered so that most
of them do. Every source or drain contact column runs to the row's source-drain side, where
neighbouring columns of one net are strapped on metal1 and share one via. The columns of bp, nb
and pb, the quiet sources of the switches that drive gp, gln and glp, run on to a second
metal1 strap 0.5 um further out and leave the row by a single via, so the switched nets' stubs
do not run beside theirs. Where two such straps would overlap in one row, the second net keeps
a via on each group of columns. Each gate net of a
row has one metal1 track beyond the fingers, where every poly finger of that net is contacted,
and one via.

From these vias a stub runs straight to a metal3 bus of its net in the channel that the row
side faces, upward on metal2 and downward on metal4 over a via stack. Stubs from the row below
a channel and from the row above it are on different metals, so they can share an x position,
and buses whose extents do not overlap share a track. The nets kept short (gp, gln, glp, gn and
outint) get a track of their own next to the row that holds most of their stubs. A net with buses in
more than one channel is joined by a vertical metal5 link, placed near the middle of the net's
terminals, 0.5 um from the metal4 stubs where it lands and 2 um from any link that runs beside
it. Every port is labelled on its metal3 bus, at the bus's left end, in the top cell.

Matching
--------

Each ratioed mirror is one array of finger pairs that share a drain contact. An array may span
several rows. Each device's pairs are shared out over those rows symmetrically about the middle
row, the pairs left over going to the least loaded pair of mirrored rows, so that the rows come
out nearly equal in length and every device has its centroid on the middle row. A pair that
cannot be placed symmetrically goes to the middle row, or becomes two single fingers in
mirrored rows where the middle row is the fuller, and an odd finger goes to the middle row.
Small devices are shared out first, so xdn keeps both its fingers at the array's centre.

Within a row, half of each device's pairs are spread evenly along the half-row (each slot goes
to the device furthest behind its share) and the other half is mirrored about the centre. What
is left over sits in the middle: the smallest device at the centre, then one finger of every
other odd pair on each side of it, and single fingers on whichever side is shorter. The rows above the middle one repeat those below it in mirror image. A dummy
finger ends every row of an array on each side, with gate, drain and source on the net of the
contact beside it, so it is off and LVS drops it. Where the outer contact of a device's fingers
carries a net its neighbour lacks (the sources of xdn and xup, the drains of single fingers),
the diffusion is broken there.

The rows of the arrays, from the bottom up, with one letter a finger and the dummies left out::

    reference   rows 0, 10  BBCCBMMBCCBB
                rows 1, 9   BBBBMCCMBBBB
                rows 2, 3   BBMMBBCCBBMMBB
                row 4       BBCCBBMMBCCBB
                row 5       BBMMBCDCBMMBB
                row 6       BBCCBMMBBCCBB
                rows 7, 8   BBMMBBCCBBMMBB
    lp_sink     row 12      LLNNLLLLNNLLLNLLLNNLLLLNNLL
    lp_source   row 15      KKSRRSKK
    int_source  row 15      PPPPPPPPPPPPPPPUPPPPPPPPPPPPPPP

The letters are B xbn, C xcopy, M xmul, D xdn, P xbp, U xup, R xlbp, K xlcopy, S xsrc, L xlbn
and N xsink. Every device's centroid lies on its array's middle row, and the rows above it
mirror those below left to right. Along the rows every centroid lies on the array's centre,
lp_sink included.

The ratio B = 30 comes from mirror ratios alone. The lowpass currents are set by xmul:xbn and
then xsrc:xlbp, or xlcopy:xlbp and xsink:xlbn, and the integration currents by xcopy:xbn and
xup:xbp, or xdn:xbn. Both devices of every one of these ratios lie in one array, so a linear
gradient reaches a ratio only through the centroid offsets above.

Guard rings
-----------

Each nmos row sits in a substrate ring of p+ taps 0.34 um wide, contacted along its whole
length. Each pmos row sits in an n-well ring of n+ taps 1 um wide, the width the kit's deck
needs of an ntap (NBL.a), and the n-well covers row and ring with 0.3 um to spare. Both rings
carry metal1 all round and are tied to vss or vdd at the two corners on the row's
source-drain side. The stubs cross the rings on metal2 and metal4.

Sizes
-----

The device table at the top of sg13g2/cp_pair.tcl repeats the schematic's type, nets, w, l, ng
and m for every device, so a size change in the schematic is a change to one line. The arrays
are recomputed from the finger counts, and a device named in several rows has its fingers
shared out evenly among them. A new finger count therefore leaves the layout
correct, though rows may then differ more in length, and the row plan below the table is where
they are rebalanced. The script stops with an error (and make layout fails) when the fingers drawn
differ from the table, when a finger would be narrower than 0.3 um, or when a finger width is
off the 5 nm grid.

Rebuilding and checking
-----------------------

::

    make layout                                        # build/layout/cp_pair.gds
    signoff extract signoff/cp_pair.toml               # LVS match in seconds
    signoff run signoff/cp_pair.toml --only drc,lvs -j 2
    make layout-plot                                   # doc/cp_pair_layout.png

make signoff, and so make test, builds the layout first. The planted fault
tests/faults/cp_pair_rings_untied.patch leaves the guard rings without their taps to the rails,
and LVS must fail on it (signoff run signoff/cp_pair.toml --only lvs,faults).

Results
-------

From ``signoff run signoff/cp_pair.toml -j 2`` on the layout and schematic as committed
(SIGNOFF PASS):

============================= =====================================================
Check                         Result
============================= =====================================================
drc (the kit's KLayout deck)  0 errors
lvs                           43 devices and 10 ports match
pex                           2142 fF of wiring
faults                        cp_pair_rings_untied caught by lvs
area                          30193 um²
============================= =====================================================

The wiring of the nets that the pumps' timing depends on, summed from the capacitors of the
extracted netlist, is below. It counts the wire and its coupling to every other net, and leaves
out the devices' own junction and gate capacitance.

========== ========== ====================================================
Net        Wiring     Ends
========== ========== ====================================================
gp         9.5 fF     xup's gate, xswp, xpu and xdump
gn         27.0 fF    xdn's gate, xswn, xpd and xdumn
gln        36.0 fF    xsink's gate and its transmission gate and dummies
glp        17.9 fF    xsrc's gate and its transmission gate and dummies
outint     16.0 fF    the drains of xup and xdn
up         8.1 fF     the gates of the switches and dummies it drives
dn         9.0 fF     as up
upb        8.9 fF     as up
dnb        7.2 fF     as up
========== ========== ====================================================

The rows on the extracted netlist are in doc/cp_pair.rst. gln carries the most wire of the
switched nets, and the lowpass pump's up side, whose gate it is, has the smallest pulsed slope
(83.8 % at ff_cold against the project's 80 %), so a change that adds wire or gate on gln must be
checked against that row.

Density and antenna rules were not run.
