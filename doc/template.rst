Slice template
==============

Every Wufas slice is a row cell on the kit's ``unithd`` site. It shares the
rails, n-well and implant bands of the ``sky130_fd_sc_hd`` row template, so our
slices and the kit's cells abut in either order within a row. Across two rows
that share a VPWR rail they do not always: every kit cell draws hvtp over its
p band and ours draw none, so a kit cell and one of ours that meet on one site
line, in opposite order in the two rows, leave the kit's hvtp touching at a
corner (finding H-1 in *Design review*). The slices
carry no ``areaid.standardc``, so the periphery rules apply and the least
transistor width is 0.42 um. Every transistor is ``sky130_fd_pr__nfet_01v8`` or
``sky130_fd_pr__pfet_01v8`` at L = 0.15 um, and no ``hvtp`` is drawn.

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
Router met1 tracks         y = 0.51, 0.85, 1.19, 1.53, 1.87, 2.21
=========================  ==============================================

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
pfet diffusion      y = 1.85 to 2.48 (W = 0.63)
Poly                y = 0.105 to 2.615, so flipped rows keep poly.2
Source and drain    one contact, y = 0.335 to 0.505 (n) and 2.205 to 2.375 (p)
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
