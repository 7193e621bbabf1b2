Slice template
==============

Every Wufas slice is a row cell on the kit's ``unithd`` site. It shares the
rails, n-well and implant bands of the ``sky130_fd_sc_hd`` row template, and
every single-height slice draws an hvtp strip along its VPWR edge, so our
slices and the kit's cells abut in either order, both within a row and across
two rows that share a VPWR rail. The slices carry no ``areaid.standardc``, so
the periphery rules apply and the least transistor width is 0.42 um. Every
transistor is ``sky130_fd_pr__nfet_01v8`` or ``sky130_fd_pr__pfet_01v8`` at
L = 0.15 um, and no device sits under hvtp.

The numbers below are the specification's. The generator holds them in
``wufas/template.py`` and the rule values in ``wufas/sky130.toml``.

Frame
-----

=========================  ==============================================
Item                       Value (um)
=========================  ==============================================
Height                     2.72 (8 tracks of 0.34)
Width                      a whole number of 0.46 sites
Origin                     lower left, prBoundary (235/4) on the cell box
VGND rail                  met1 y = -0.24 to 0.24, li1 y = -0.085 to 0.085
VPWR rail                  met1 y = 2.48 to 2.96, li1 y = 2.635 to 2.805
Rail contacts              mcon centred on x = 0.23 + 0.46 k
N-well                     y = 1.305 to 2.91, x = -0.19 to width + 0.19
nsdm band                  y = -0.19 to 1.015, full width
psdm band                  y = 1.355 to 2.91, full width
hvtp (78/44)               y = 2.53 to 2.91, x = 0 to width; y = 1.25 to
                           2.91 in a slice with no pfet (tap, end)
Router met1 tracks         y = 0.51, 0.85, 1.19, 1.53, 1.87, 2.21
=========================  ==============================================

Why hvtp
--------

Every kit cell, fill and tap cells included, draws hvtp over x = 0 to its
width and y = 1.25 to 2.72, up to its VPWR edge and not past it. Our pfets
are ``pfet_01v8``, so they must stay out of hvtp. Without a strip of our own,
a kit cell and one of ours that meet on one site line, in opposite order in
the two rows that share a VPWR rail, leave the two kit hvtp shapes touching
at a single corner, which fails hvtp.1 and hvtp.2 (finding H-1 in *Design
review*). The strip covers the band y = 2.53 to 2.91 along the whole edge in
every order of kit cells and ours, so the shapes on both sides merge into one.

The strip is 0.38 um, the least hvtp width, and reaches 0.19 um past the VPWR
edge, as the n-well does. The pfet diffusion stops at y = 2.35, hvtp.4 (0.18
um) below the strip and below a flipped neighbour's strip. The gate rows do not
move, because the highest gate contact already sits at licon.9 from the pfets
and the lowest at licon.14 from the nfets (finding H-2), so the pfets lose
0.13 um of width. The tap and end slices are one site wide, where a strip
alone would fall under the least hvtp area, so they cover their whole p band
instead, as the kit's fill and tap cells do. The double-height slice draws no
strip at its middle VPWR rail, because no other cell meets it there.

``python -m wufas.build`` refuses any cell with diffusion under hvtp or closer
than hvtp.4 to it.

Taps
----

Every slice ties its own wells, so the cells have no VPB or VNB pins. A tap
column holds one p-tap in the nfet band and one n-tap in the pfet band, each
0.17 um wide with one contact and li1 to its rail. The column costs 0.71 um
between the diffusions on either side (0.27 spacing, 0.17 tap, 0.27 spacing).

Around a tap the implant band of the other type is cut. A flipped neighbour row
brings its own implant 0.19 um across our edge, so the tap implants start there.
They also stop 0.38 um short of the opposite band (nsd.1, psd.1), which leaves
0.04 um of each hole without implant.

============  ======================  ======================
Item          p-tap (VGND)            n-tap (VPWR)
============  ======================  ======================
Tap           y = 0.315 to 0.73       y = 1.99 to 2.405
Implant       psdm y = 0.19 to 0.975  nsdm y = 1.395 to 2.53
Band cut      nsdm y = 0.19 to 1.015  psdm y = 1.355 to 2.53
============  ======================  ======================

Devices and gate rows
---------------------

The nfets and pfets sit in two strips that share their poly columns, so a
complementary gate is one column. Gate contacts sit on three rows between the
strips, and each input keeps to one row.

==================  ===========================================================
Item                Value (um)
==================  ===========================================================
nfet diffusion      y = 0.235 to 0.655 (W = 0.42)
pfet diffusion      y = 1.85 to 2.35 (W = 0.50; 0.84 in the inverters)
Poly                y = 0.105 to 2.615, so flipped rows keep poly.2
Source and drain    one contact, y = 0.335 to 0.505 (n) and 2.14 to 2.31 (p)
Gate rows           contacts centred on y = 0.93, 1.19 and 1.53
npc                 y = 0.745 to 1.715, one piece over all gate rows
Gate pitch          0.48 (0.68 or 0.74 beside a node joined n to p in li1)
==================  ===========================================================

Inner wiring uses li1 over the nodes and gate pads, and met1 on six lines. The
lines at 0.495, 0.865, 1.855 and 2.225 sit up to 15 nm off the router tracks, so
that an mcon landing clears the rails and the landing on the next line.

Pins
----

CIN and COUT are met1 on y = 1.53, CIN touching the left edge and COUT the
right, so slices placed side by side form a ripple chain with no routing. Only
CIN and COUT reach the left and right edges, and no met2 is drawn inside a
slice.

===========  ========================================================
Pin          Shape
===========  ========================================================
A, B         li1 gate pads and the met1 line that links them
CIN, COUT    met1 on y = 1.53 at the left and right edge
SUM          li1 from y = 0.255 to 2.455, under free tracks 0.51 to 1.19
VPWR, VGND   the met1 rails
===========  ========================================================

In a placed block an adder next to another adder would short one COUT to a
foreign CIN. The block flow therefore gives every cell with edge pins one site
of placement padding on each side. Chains are built by our tiler, never by the
placer.

Double-height slice
-------------------

The majority adders keep each capacitor leaf in an n-well of its own, and no
such well fits between flipped rows 2.72 um apart. They are therefore drawn
on two rows of the same ``unithd`` site, the upper row flipped, so both outer
edges are VGND and the middle is VPWR. The generator is
``template.draw_double``. It draws both rows with the single-height code, the
upper one through a view that mirrors y about 5.44 um.

Each leaf column holds the leaf wells, and the logic well is cut over it. The
logic well keeps nwell.2a from the leaf wells, so p devices sit only between
the cut and the next edge. Between the leaf wells and the logic well the
substrate is free for n devices and p-taps, which the cell draws with their own
implant. The implant bands and the VPWR li1 rail run only over the logic well,
except for an nsdm strip along each VGND edge over the whole width. Without
it, two slices stacked across a VGND edge at some site offset left the ends
of their bands 0.325 um apart, under nsd.1.

============================  ================================================
Item                          Value (um)
============================  ================================================
Height                        5.44 (16 tracks of 0.34)
Width                         a whole number of sites, at most 27 (12.42)
VGND rails                    met1 y = -0.24 to 0.24 and 5.2 to 5.68, one pin
VGND strap                    li1 from rail to rail, centred 0.30 into the
                              first zone without a logic well
VPWR rail                     met1 y = 2.48 to 2.96 over the full width, and
                              no other met1 in that band
VPWR li1 rail                 y = 2.635 to 2.805 over the logic well only,
                              cut where li1 crosses between the rows
Logic well                    y = 1.305 to 4.135, 1.27 from every leaf well,
                              to width + 0.19 where it meets a side edge
Leaf wells                    within y = 0.635 to 4.805, at least 1.46 from
                              a side edge and 1.27 from each other
Lower row bands               nsdm y = -0.19 to 1.015, psdm 1.355 to 2.91
Upper row bands               psdm y = 2.53 to 4.085, nsdm 4.425 to 5.63
Edge nsdm                     y = -0.19 to 0.19 and 5.25 to 5.63, full width
pfet diffusion                up to y = 2.48 and down from 2.96, no hvtp
CIN, COUT                     met1 on y = 1.53 at the left and right edge
Symmetry                      Y only (LEF), so the placer keeps R0 rows
============================  ================================================

The VGND rails are joined in li1 because the middle band belongs to the
VPWR followpin, which leaves no room for a met1 crossing. The strap sits
0.30 um inside the edge, because a kit neighbour's VPWR li1 rail runs to the
shared edge and li.3 needs 0.17 um from it.

The leaf setbacks come from the wells around the slice. A neighbour's well
band (y = 1.305 to 2.91 below the middle, 2.53 to 4.135 above it) reaches
0.19 um across the side edge, so a leaf well beside it keeps 1.27 + 0.19 um
from the edge. The same slice mirrored across a VGND edge brings its own leaf
wells 0.635 um past that edge, so ours stay 0.635 um inside it.

Stacked trial
-------------

signoff's abutment check does place double-height cells, but only in rows of
their own height beside our other cells (35 junctions in 10 rows of 5.44 um
in the run that added fa13), never beside kit cells. The stacked trial covers
that case, and CI runs it through the unit tests.

``python3 -m wufas.study.stacked OUT`` places a double-height slice in an
array and runs the kit's KLayout deck (``sky130A_mr.drc`` with FEOL, BEOL and
off-grid rules) and Magic's ``drc(full)`` on it, with the settings that
signoff's drc check uses. Every run of kit cells starts with
``sky130_fd_sc_hd__tapvpwrvgnd_1``, because the kit's cells tie no well.

#. The slice between kit cells on both sides in both rows: inv_1 then fill_1,
   fill_1 then inv_1, the kit tap beside fill_1, and nand2_1 beside two fill_1,
   each in the opposite order in the other row.
#. Two slices side by side, as in a carry chain.
#. The whole band mirrored above and below across VGND, so the slice meets
   its own image on both outer edges.
#. Apart from the band, the slice under and over whole rows of kit cells.

Any violation, a deck that does not finish or a report that cannot be read
fails the trial. H-1's hvtp.1 and hvtp.2 are printed apart but still count.
The unit tests in ``tests/test_double.py`` run the trial on
``wufas__fa13_1`` and on two copies with the leaves moved 5 nm past a
setback, which must fail with nwell.2a.

========================================  ==========================
Slice                                     Result
========================================  ==========================
wufas__fa13_1                             clean in both decks
leaves 5 nm inside the side setback       nwell.2a in KLayout
lower leaf 5 nm nearer its VGND edge      nwell.2a in KLayout
========================================  ==========================

Run: ``python3 -m wufas.study.stacked OUT`` and ``python3 -m pytest
tests/test_double.py`` on the commit that added this table. No hvtp
violation appeared, because the kit cells beside the slice meet it on the
same site line in both rows.
