Test structures
===============

Our test structures are slices abutted in one row and tied in a top cell of
their own. ``wufas.structures`` places the slices as instances, left to right,
so the carry runs from slice to slice on met1 at y = 1.53 um with no routing.
The slices themselves are not changed, and every wire the structure needs is
drawn in the top cell.

Chain macro
-----------

``wufas__chain16_fa28`` holds one ``wufas__end`` slice, 16 ``wufas__fa28_1``
slices and a second ``wufas__end`` slice, 148.12 um by 2.72 um in all. A is
tied high and B tied low in every bit, so A XOR B is 1 and a change on CIN
ripples through all 16 bits to COUT. The end slices bring the first CIN and
the last COUT to a met1 pad that a via1 fits on.

The ties use via1 and met2, because a slice draws no met2. On each bit the
tiler puts a via1 on the A met1 and runs a met2 strap up to a via1 on the VPWR
rail, and it does the same from B down to the VGND rail. The strap is 0.26 um
wide and reaches 0.085 um past each via. The via1 pad is 0.32 by 0.26 um
(via.5a on its long axis, via.4a across).

The place of each pad is found from the slice's own met1, not typed in. The
tiler tries every place on the 5 nm grid where the pad covers the input's met1
line and keeps m1.2 from every other met1 of the slice and half of m1.2 from
its side edges. That last margin keeps the pad clear of a neighbour's metal
too, because a slice keeps its own metal inside its box. Where no place on
the line itself fits, the line is extended in the top cell to a pad past its
end. The place with the shortest extension wins, then the leftmost. In fa28
this gives:

=====  ===============================  ===========================================
Input  Pad (um, in the slice)           Why there
=====  ===============================  ===========================================
A      x = 0.105 to 0.425, y = 0.75      left of the A line, clear of the N1 landing
       to 1.01                           below and of the B line above
B      x = 6.115 to 6.435, y = 1.015     past the right end of the A line, with B's
       to 1.275                          met1 extended from x = 5.495
=====  ===============================  ===========================================

B needs the extension because its line lies between the A line (y = 0.865)
and the CIN line (y = 1.53), which leaves room for a 0.14 um line but not for
a 0.26 um pad with m1.2 on both sides.

Ports
-----

Every port is labelled on met1 in the top cell.

=====  =========  ======================================================
Port   Direction  Metal
=====  =========  ======================================================
CIN    input      carry line and pad of the left end slice
COUT   output     carry line and pad of the right end slice
VPWR   inout      met1 rail, y = 2.48 to 2.96, the full width
VGND   inout      met1 rail, y = -0.24 to 0.24, the full width
=====  =========  ======================================================

The LEF gives the macro as CLASS BLOCK. Its pins are the shapes above, and
every other li1, met1 and met2 shape of the top cell and of the placed slices
is an obstruction.

What the tiler takes
--------------------

The tiler takes any slice whose CIN and COUT follow the slice template, so the
majority adders reuse it. A slice is refused, with an error that names
it, when it is neither 2.72 um nor 5.44 um tall (one row or the double-height
frame) or not a whole number of sites wide, when CIN does
not reach the left edge (or COUT the right edge) as met1 centred on y = 1.53 um
and at least 0.23 um long, when any other met1 but the rails reaches a side
edge, when it draws met2 or via1, or when no pad place is found on A or B.

Chain bench
-----------

The chain bench drives CIN with a straight ramp of 0.12 ns (20% to 80%) and
loads COUT with a real fa28 in the chain's own state, so the last bit sees
the same load as every other. It prints the CIN to COUT delay at 50% of the
supply for a rising and a falling edge. The post script compares each with
16 times the fa28 CIN to COUT arc of the same corner's Liberty file, under the
side state A&!B.

The arc is read where a neighbouring slice puts it. The load is the fa28 CIN
capacitance of that edge plus 0.115 fF. That extra is the wiring that the
macro adds to each carry net, mostly the A strap crossing the CIN line, and
is the difference between an inner carry net of the extracted macro
(3.215 fF) and the CIN and COUT nets of one extracted fa28 (3.100 fF). The
input slew is the fixed point at which the arc's own output slew equals its
input slew, found by iterating bilinear interpolation of the transition
table. A point outside the table's indices is refused, never clamped.

The limit is 0.9 to 1.1 on each ratio. Liberty is held to fresh ngspice
within 5% by the arcs check, interpolation between grid points and a real
neighbour in place of its averaged pin capacitance add a few percent, and the
chain's ends (the first bit's ramp, the end slice's carry metal on the last)
add about 1%.

Results
-------

The figures below come from ``signoff sim signoff/wufas.toml chain --corner
tt_025C_1v80`` and the same with ``--corner ss_100C_1v60``, run on commit
daa5f19 with the extracted netlists.

=============  =====  ==========  ============  =====
Corner         Edge   Chain (ns)  16 arcs (ns)  Ratio
=============  =====  ==========  ============  =====
tt_025C_1v80   rise   4.065       3.899         1.043
tt_025C_1v80   fall   5.077       5.146         0.986
ss_100C_1v60   rise   6.579       6.300         1.044
ss_100C_1v60   fall   7.978       8.071         0.988
=============  =====  ==========  ============  =====

The arcs were read at these points:

=============  =====  =================  ==========  =====================
Corner         Edge   Input slew (ns)    Load (fF)   Chain's COUT slew (ns)
=============  =====  =================  ==========  =====================
tt_025C_1v80   rise   0.1297             6.172       0.1342
tt_025C_1v80   fall   0.1035             6.165       0.1018
ss_100C_1v60   rise   0.1805             6.086       0.1807
ss_100C_1v60   fall   0.1596             6.077       0.1567
=============  =====  =================  ==========  =====================

The fixed-point slews agree with the slew that the chain itself gives within
4%, so the arc is read at the edge that a bit really sees.

As a second simulation, ``benches/check_chain_slice.sp`` runs one fa28 at
tt_025C_1v80 with a real fa28 as its driver and another as its load. It gives
0.2530 ns rising and 0.3152 ns falling on commit 8bc7a26, which is 4.048 ns
and 5.043 ns for 16 bits, within 1% of the chain. The unit tests run this deck and the chain
deck and hold the two within 5%, which catches a factor of two or a swapped
edge.

26T chain
---------

``wufas__chain16_fa26`` is the same structure built from ``wufas__fa26_1``,
214.36 um by 2.72 um, with the tiler's ties found from fa26's own met1 as for
fa28. Its bench ``benches/chain_fa26.sp`` is the fa28 bench with fa26 in
place, and the rows ``chain_fa26_rise`` and ``chain_fa26_fall`` hold the same
0.9 to 1.1. The carry net's extra wiring in the macro is 0.095 fF (3.617 fF on
an inner carry net against 3.522 fF on one extracted fa26's CIN and COUT).
The figures come from ``signoff sim signoff/wufas.toml chain_fa26 --corner
tt_025C_1v80`` and the same at ss_100C_1v60, run on commit daa5f19.

=============  =====  ==========  ============  =====
Corner         Edge   Chain (ns)  16 arcs (ns)  Ratio
=============  =====  ==========  ============  =====
tt_025C_1v80   rise   4.542       4.652         0.976
tt_025C_1v80   fall   4.894       5.020         0.975
ss_100C_1v60   rise   7.464       7.526         0.992
ss_100C_1v60   fall   7.862       8.025         0.980
=============  =====  ==========  ============  =====

13T chain
---------

``wufas__chain16_fa13`` is the same structure built from ``wufas__fa13_1``
on the double-height frame, 199.64 um by 5.44 um. The carry line of fa13 lies
in its lower row at y = 1.53 um, so the end slices and the ties are the same
as in the fa28 chain. Above each end slice the tiler places a ``wufas__tap``
slice mirrored about the middle rail, as the frame's upper row is, so VPWR
at y = 2.72 um and the second VGND rail at y = 5.44 um run the full width and
the wells of the upper row continue to the macro's edge. The schematic lists
the two taps as subcircuits with no devices.

X has no DC path, so both the chain bench and signoff's logic check start
each slice's X by ``.ic`` at its power-up level in state 100 (A high, B low,
CIN low), where every slice of the chain sits before CIN moves. The level is
a corner parameter of the limits, ``fa13_x100``, 0.561 V at tt_025C_1v80 and
0.543 V at ss_100C_1v60, taken from the characteriser's power-up pass on the
extracted fa13. A carry edge then moves every X to its level in state 110 and
back, so the per-state levels agree along the chain.

The fa13 carry falls far more slowly than it rises, 47.4 ns through 16 bits
at ss_100C_1v60, so the logic check runs 80 ns vectors (``step_ns``) and the
chain bench lets CIN fall 80 ns after it rises. One corner of the logic check
took about 6.8 min on one core. The post script reads the fa13 arcs with
``--adder wufas__fa13_1``. The macro adds 0.063 fF of wiring to an inner
carry net (4.501 fF against 4.438 fF for the CIN and COUT nets of one
extracted fa13), and this is added to the arc's load.

The figures below come from ``signoff sim signoff/wufas.toml chain_fa13
--corner tt_025C_1v80`` and the same with ``--corner ss_100C_1v60``, run on
commit daa5f19 with the extracted netlists.

=============  =====  ==========  ============  ======  =================
Corner         Edge   Chain (ns)  16 arcs (ns)  Ratio   Chain's COUT slew
=============  =====  ==========  ============  ======  =================
tt_025C_1v80   rise   4.156       3.623         1.147   0.094 ns
tt_025C_1v80   fall   23.46       23.80         0.986   0.286 ns
ss_100C_1v60   rise   6.815       6.112         1.115   0.146 ns
ss_100C_1v60   fall   47.44       47.90         0.990   0.530 ns
=============  =====  ==========  ============  ======  =================

The fixed-point slews of the arcs (0.095, 0.294, 0.149 and 0.542 ns in the
same order) agree with the chain's own slews within 4%.

The rising ratio misses the 1.1 row at both corners and stands as a listed
miss in ``signoff/pending``. The cause is the shape of a real carry edge, not
its load. ``benches/check_fa13_carry_edge.sp`` (``ngspice -b`` from the
project's root, on the extracted fa13 at tt_025C_1v80) gives these rising
delays:

=============================================  ===========
Input edge and load                            Delay (ns)
=============================================  ===========
straight ramp (0.095 ns, 20% to 80%), 7.07 fF  0.228
straight ramp, a real fa13 as load             0.230
an fa13's COUT as the edge, 7.07 fF            0.257
an fa13's COUT as the edge, a real fa13 load   0.259
=============================================  ===========

The first row agrees with the Liberty arc (0.226 ns). COUT of fa13 only
crosses half the supply when CIN is within 1% of VPWR, because X must rise by
a third of the supply through its leaf before the majority inverter switches.
A driving fa13's COUT has a slightly shorter 20% to 80% time than the ramp
(0.087 against 0.095 ns) but a long tail, 0.215 ns from 50% to 98% against
the ramp's 0.076 ns, and the delay grows with that tail. The Liberty tables are taken with a straight ramp, the
library's driver waveform, so they hold fa13's rising carry about 13% fast
in a chain. A characterisation driver shaped like a real gate's edge, used
both by the characteriser and as the arcs check's waveform, would address
this for every cell; it has not been tried.

Routed block
------------

The routed block (``flow/block/``) uses the row-cell adders as a user's
block would. The kit's ``sky130_fd_sc_hd__dfxtp_1`` registers every input and
output of a 4-bit ripple adder of fa28, one of fa13 and two half adders on one
clock, with a ``wufas__inv_1`` after each input register and a
``wufas__inv_2`` before each output register of the full adders, 36 registers
in all. fa26 is not in the block yet, because the router finds no access to
its SUM pin (``signoff/pending``). The clock is set above the slowest ss
path (16 ns), so the resizer has nothing to repair, and the core is sized for
the flip-flops. The block step checks that the resizer changed none of our
instances and no register: each one is in the final netlist with the name,
master and nets it has in the source.

OpenSTA times the routed block (``6_final.v`` with ``6_final.spef``) at each
corner with our Liberty and the kit's, and with the clock propagated through
the tree that CTS built. The least period of a path is the clock period less
its setup slack. It is the data path plus setup, plus the launching register's
clock latency less the capturing register's. The longest path of each adder
runs from one of its operand registers through its inverter, the carry chain
and the last SUM to the SUM3 register. The carry path runs from the CI
register through four CIN to COUT arcs to the CO register. The half adders'
longest path runs from an operand register through one half adder to a result
register.

``python3 -m wufas.blocktiming`` adds up the path that OpenSTA names from the
Liberty files. Each cell arc is read from its table at the slew on the arc's
input pin and the load on its output pin, both as the report gives them, with
bilinear interpolation as OpenSTA does it. Where a cell has a timing group for
each side state, the largest of those that make the path's edges is taken.
Clock to Q comes from the register's ``rising_edge`` tables and setup from its
``setup_rising`` constraint at the clock and data slews. The wire delays and
the two clock latencies come from the report and are listed apart. The sum
must lie within 10% of OpenSTA's least period, or the block step fails. A
swapped edge shows: with every edge of the fa28 carry path flipped in a copy
of the tt report of a run on commit 19a657d, the script reads the rising carry tables,
gets 1.4562 ns against 1.8098 ns (ratio 0.805) and fails. The unit tests hold
the same case on made-up cells.

The figures below come from ``make block JOBS=4`` on commit ddfd6b8, after
``make layouts extract characterise``. The reports are written
to ``build/block/timing/``.

=============  =====  ============  =================  =============  ======
Corner         Adder  Path          Least period (ns)  Hand sum (ns)  Ratio
=============  =====  ============  =================  =============  ======
tt_025C_1v80   fa28   B0 to SUM3    1.9685             1.9681         0.9998
tt_025C_1v80   fa28   CIN to COUT   1.8176             1.8176         1.0000
tt_025C_1v80   fa13   B0 to SUM3    7.5383             7.5386         1.0000
tt_025C_1v80   fa13   CIN to COUT   6.4214             6.4224         1.0002
tt_025C_1v80   ha     B1 to SUM1    0.6539             0.6538         0.9999
ss_100C_1v60   fa28   B0 to SUM3    3.3021             3.3027         1.0002
ss_100C_1v60   fa28   CIN to COUT   3.0078             3.0069         0.9997
ss_100C_1v60   fa13   B0 to SUM3    14.4172            14.4173        1.0000
ss_100C_1v60   fa13   CIN to COUT   12.9165            12.9173        1.0001
ss_100C_1v60   ha     B1 to SUM1    1.2991             1.2991         1.0000
=============  =====  ============  =================  =============  ======

The sums agree this closely because OpenSTA reads the same tables. What the
comparison holds is that the path is made of the arcs we expect and nothing
else: clock to Q, one inverter, the four adder stages, one inverter and setup.
The small differences come from OpenSTA's delay calculation on each net's
parasitics, which does not read the table at exactly the total load. For
example, the fa28 path at tt of an earlier run (commit 20303f0, before the half
adders joined) breaks down as follows (the terms are rounded, so a column may
differ from its total in the last digit):

==========================================  ============  ===========
Term                                        Liberty (ns)  Report (ns)
==========================================  ============  ===========
launch clock latency (report)               0.3194        0.3194
reg_b0, CLK rise to Q rise                  0.3356        0.3353
in_b0, A rise to Y fall                     0.0499        0.0498
bit0, B fall to COUT fall                   0.3294        0.3291
bit1, CIN fall to COUT fall                 0.3415        0.3417
bit2, CIN fall to COUT fall                 0.3461        0.3460
bit3, CIN fall to SUM rise                  0.4474        0.4478
out_s3, A rise to Y fall                    0.0373        0.0373
seven wires (report)                        0.0010        0.0010
reg_s3 setup, D fall                        0.0799        0.0799
capture clock latency (report)              -0.3180       -0.3180
total                                       1.9694        1.9693
==========================================  ============  ===========

The fa13 paths are about four times as slow as the fa28 ones, because fa13's
carry falls slowly (about 1.5 ns a bit at tt), and its SUM3 arc adds 2.5 ns
with a 1.1 ns output slew.
