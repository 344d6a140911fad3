Pump pair layout on SG13G2
==========================

The cell cp_pair holds both charge pumps and their shared reference on SG13G2's 1.2 V devices.
It is drawn by one Magic script, layout/cp_pair.tcl, run in batch mode. The script paints every
transistor itself, finger by finger, places the devices in five rows, each inside its own guard
ring, and wires them through metal buses in the channels between the rows. It writes
build/layout/cp_pair.gds, which signoff checks against the schematic sg13g2/cp_pair.sp.

.. image:: cp_pair_layout.png

The figure is the drawn layout (build/layout/cp_pair.gds, not a simulation), rendered by
layout/cp_pair_png.py with the kit's KLayout colours.

Floorplan
---------

=== ==== ==================================================================== ===========
Row Type Devices, left to right                                               Gates face
=== ==== ==================================================================== ===========
4   pmos integration source mirror (xbp, xup), tanks xtankp and xtanklp        down
3   pmos enable and switch devices, xrefp, lowpass source mirror (xlbp,        down
         xlcopy, xsrc), xstackp
2   nmos xrefn, enable and switch devices                                     up
1   nmos reference array (xbn, xcopy, xmul, xdn)                               up
0   nmos tanks xtankn and xtankln, lowpass sink mirror (xlbn, xsink), xstackn  up
=== ==== ==================================================================== ===========

Rows are numbered from the bottom. Within a row the fingers of consecutive devices share a
diffusion wherever the nets at their ends and their finger widths agree, and the switch and
dummy devices are ordered so that most of them do. Every source or drain contact column ends in
a via on the row's source-drain side. Each gate net of a row has one metal1 track beyond the
fingers, where every poly finger of that net is contacted, and one via.

From these vias a stub runs straight to a metal3 bus of its net in the channel that the row
side faces, upward on metal2 and downward on metal4 over a via stack. Stubs from the row below
a channel and from the row above it are on different metals, so they can share an x position,
and buses whose extents do not overlap share a track.
A net with buses in more than one channel is joined by a vertical metal5 link, placed near the
middle of the net's terminals and kept 0.5 um from other links and from the metal4 stubs where
it lands. Every port is labelled on its metal3 bus, at the bus's left end, in the top cell.

Matching
--------

Each ratioed mirror is one array of finger pairs that share a drain contact. Half of each
device's pairs are spread evenly along the half-array (each slot goes to the device furthest
behind its share) and the other half is mirrored about the centre. Devices with an odd number
of pairs put one pair in the middle, the smallest device nearest the centre. A dummy finger ends
the array on each side, with gate, drain and source on the net of the end contact, so it is off
and LVS drops it. Where a device has its own source (xdn, xup), its pairs stand on their own
diffusion, with a break on each side.

============ ====================================== ========================== ================
Array        Pairs, left to right                   Centroid offset (pairs)    Pair pitch (um)
============ ====================================== ========================== ================
reference    M B C M B C M C D B M C B M C B M      B +0.2, C -0.2, M 0, D 0   4.76
int. source  P P U P P P P P P U P P                P 0, U 0                   2.76
lp. source   S S S R K S S                          R 0, K +1, S -0.2          2.76
lp. sink     N N L N N N                            L -0.5, N +0.1             2.76
============ ====================================== ========================== ================

The letters are B xbn, C xcopy, M xmul, D xdn, P xbp, U xup, R xlbp, K xlcopy, S xsrc, L xlbn
and N xsink. The ratio B = 30 comes from mirror ratios alone. The lowpass currents are set by
xmul:xbn and then xsrc:xlbp, or xlcopy:xlbp and xsink:xlbn, and the integration currents by
xcopy:xbn and xup:xbp, or xdn:xbn. Both devices of every one of these ratios lie in one array,
so a linear gradient along a row reaches a ratio only through the centroid offsets above.

Guard rings
-----------

Each nmos row sits in a substrate ring of p+ taps 0.34 um wide, contacted along its whole
length. Each pmos row sits in an n-well ring of n+ taps 1 um wide, the width the kit's deck
needs of an ntap (NBL.a), and the n-well covers row and ring with 0.3 um to spare. Both rings
carry metal1 all round and are tied to vss or vdd at the two corners on the row's
source-drain side. The stubs cross the rings on metal2 and metal4.

Sizes
-----

The device table at the top of layout/cp_pair.tcl repeats the schematic's type, nets, w, l, ng
and m for every device, so a size change in the schematic is a change to one line. The arrays
are recomputed from the finger counts. The script stops with an error (and make layout fails)
when the fingers drawn differ from the table, when a finger would be narrower than 0.3 um, or
when a finger width is off the 5 nm grid.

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

Against the schematic at commit 5da6b1a, with signoff 1.6c:

============================= =====================================================
Check                         Result
============================= =====================================================
drc (the kit's KLayout deck)  0 errors
lvs                           43 devices and 10 ports match
pex                           684.3 fF of wiring
faults                        cp_pair_rings_untied caught by lvs
area                          5958.9 um² (89.8 um by 66.4 um)
============================= =====================================================

Density and antenna rules were not run, and the spec rows were not run on the extracted
netlist here.
