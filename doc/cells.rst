Cells
=====

Each cell has a generator in ``wufas/cells/``, a hand-written schematic
``cells/NAME.spice`` that is never derived from the layout, and a Verilog model
``cells/NAME.v``. The frame, rails, taps and pins follow the slice template
(see *Slice template*).

wufas__fa28_1
-------------

The 28-device mirror adder with output inverters. The carry stage gives CN, the
complement of the majority of A, B and CIN. The sum stage gives SN, which is
low for ABC or for (A + B + CIN) with CN low, and two inverters drive COUT and
SUM. The pull-up networks mirror the pull-down networks, so one order of gates
serves the nfet and the pfet strip.

=========  ===========================================================
Stage      Pull-down (the pull-up is the same with VPWR and pfets)
=========  ===========================================================
Carry      (A or B) then CIN to CN, and A in series with B to CN
Sum        (A or B or CIN) then CN to SN, and A, B, CIN in series to SN
Outputs    SN to SUM, CN to COUT
=========  ===========================================================

All nfets are 0.42/0.15 and all pfets 0.50/0.15, the width that the hvtp strip
along the VPWR edge leaves (see *Slice template*). The main strip runs the carry
stage, the sum stage and the COUT inverter on one diffusion, in the order

.. code-block:: text

   N1 A GND B N1 CIN CN B x A GND A N2 B GND CIN N2 CN SN B y1 A y2 CIN GND CN COUT

and the SUM inverter sits on its own short strip past the tap column. The
carry and sum networks cannot share a single diffusion path with both
inverters (four nodes of odd degree), so one break is needed and the tap
column fills it.

A is on gate row 1, B on row 2 and CIN on row 3, each joined by its own met1
line. CN and SN join their nfet and pfet nodes in li1 at their own column, so
the gates beside those columns move out to 0.34 um and 0.40 um from the node.
CN runs to its gates on met1 line 4 and SN on line 5. The inner nodes N1, N2
and their pfet twins are strapped on lines 0 and 5. The p contacts sit at
y = 2.14, so the li1 of a p node needs its 0.08 um of li.5 below the contact.
The two nodes beside the CN gate pads, whose li1 rises to line 4, take it
across x instead and start at the contact, which keeps li.3 from the risers.

wufas__ha_1
-----------

A static CMOS half adder with A and B in and SUM and COUT out. A NAND2 gives
CN, the complement of A and B, and an OAI21 gives SN = !((A + B) & CN), which
is low when exactly one input is high. Two inverters turn CN into COUT and SN
into SUM, so both outputs are driven by a gate and never by a pass device.

===  ===  ==  ==  ===  ====
A    B    CN  SN  SUM  COUT
===  ===  ==  ==  ===  ====
0    0    1   1   0    0
0    1    1   0   1    0
1    0    1   0   1    0
1    1    0   1   0    1
===  ===  ==  ==  ===  ====

We chose this reading because CN serves as the carry and as the OAI's third
input, which makes the whole cell 14 devices with no input inverters. SUM =
NOR(COUT, NOR(A, B)) is also 14 devices, but it feeds SUM's gate from the COUT
pin, so SUM's delay would move with the load on COUT. Here the OAI is fed from
CN inside the cell.

All nfets are 0.42/0.15 and all pfets 0.50/0.15, the adders' bands. The OAI's
pull-down is A and B in parallel from SN to an inner node NY, then the CN nfet
to VGND. Its pull-up is A in series with B, beside one CN pfet.

The nfet network has four nodes of odd degree (CN, COUT, NY and SUM), so it
needs two diffusion paths, and the tap column sits in the one break. The carry
strip holds the NAND2 and the SUM inverter, and the sum strip past the tap
column holds the OAI21 and the COUT inverter. From left to right, with the
nfet node over the pfet node:

.. code-block:: text

   carry strip   n:  CN    A  x   B  GND   SN  SUM
                 p:  VPWR  A  CN  B  VPWR  SN  SUM
   sum strip     n:  NY    A  SN  B  NY    CN  GND   CN  COUT
                 p:  VPWR  A  z   B  SN    CN  VPWR  CN  COUT

A and B come in the same order in both strips, so each keeps one gate row (A
on row 1, B on row 2) and one met1 line (lines 1 and 2) across the tap column.
The two CN gates of the sum strip sit side by side, and a poly bar between
the strips ties them to one contact on row 3. CN runs from its n
node on met1 line 3 to that contact, and reaches its p node on line 4 with a
short jog. SN leaves its n node, between the A and B gates, in li1 up to line
4, which joins its p node and the SUM inverter's gate. That n node is 0.53 um
wide, so both gate pads keep li.3 from the li1. NY is strapped on line 0.

SUM and COUT are the li1 columns that join their inverters' nodes. COUT, at
the right edge, lies under all six router tracks free of met1, and SUM, beside
the tap column, under tracks 0.51 and 2.21. No signal metal reaches a side
edge.

Levels
~~~~~~

``benches/levels_ha_tt.sp`` and ``benches/levels_ha_ss.sp`` hold one copy of
the schematic for each input state, with an inverter load on each output, and
print the operating point. Run at commit 181c212 with ``ngspice -b`` in
``benches/``, both outputs sit on the rails in every state, within 10% of the
supply:

==============  ============  ============
Figure          tt_025C_1v80  ss_100C_1v60
==============  ============  ============
Low level (V)   0.000         0.000
High level (V)  1.800         1.600
Supply current  85 to 129 pA  0.73 to 1.10 nA
==============  ============  ============

No state leaves a path between the rails, so an output settles at its rail
less the drop of the leakage through the off devices, which is what the deck
gives (0.09 uV at tt and 1.4 uV at ss).

wufas__fa26_1
-------------

The 26-device adder of *Ultra high speed Full Adders* (Section 1), which the
paper describes only as "based on intermediate XOR/XNOR outputs". Its figure
is lost, so the circuit below is our reading of that sentence and of the
device count. Two inverters give AN and BN, and A then selects between B and
BN through two pairs of transmission gates, which gives X (A xor B) and XN
(A xnor B). A third inverter gives CN. The sum stage selects X or XN with CIN,
and the carry stage selects CN or AN with X. Both selections give the
complement of the output, so the output inverters restore SUM and COUT.

==========  ======================================  =======
Stage       Function                                Devices
==========  ======================================  =======
Inverters   AN = !A, BN = !B                        4
XOR, XNOR   X = A ? BN : B, XN = A ? B : BN         8
Inverter    CN = !CIN                               2
Sum         SN = CIN ? X : XN                       4
Carry       CON = X ? CN : AN                       4
Outputs     SUM = !SN, COUT = !CON                  4
==========  ======================================  =======

Every selection is a transmission gate for each data input, with its nfet on
the select and its pfet on the complement (or the other way round), so no
node is left floating in any state and every node swings from rail to rail.
When A equals B the carry is A, and X is low, so CON takes AN. When they
differ the carry is CIN, so CON takes CN. Note that B and BN reach X and XN
through the transmission gates only, so the B input also carries the
diffusion of the XOR stage and SN through it. In the Liberty that
``python3 -m wufas.characterize --build build --jobs 2`` wrote on commit
8b490d3, B presents 14.02 fF at tt_025C_1v80 against 5.51 fF for A and
5.68 fF for CIN.

===  ==  ==  ==  ==  ===  ===  ===  ====
ABC  AN  BN  X   XN  SN   CON  SUM  COUT
===  ==  ==  ==  ==  ===  ===  ===  ====
000  1   1   0   1   1    1    0    0
001  1   1   0   1   0    1    1    0
010  1   0   1   0   0    1    1    0
011  1   0   1   0   1    0    0    1
100  0   1   1   0   0    1    1    0
101  0   1   1   0   1    0    0    1
110  0   0   0   1   1    0    0    1
111  0   0   0   1   0    0    1    1
===  ==  ==  ==  ==  ===  ===  ===  ====

Every device is at the least size, since no level or drive needed more.

============  =====================================  ======  =========
Device        Function                               Type    W/L (um)
============  =====================================  ======  =========
XN1, XP1      AN inverter                            n, p    0.42, 0.50
XN2, XP2      BN inverter                            n, p    0.42, 0.50
XN3, XP3      CN inverter                            n, p    0.42, 0.50
XN4 to XP5    X: BN when A is high, B when low       n, p    0.42, 0.50
XN6 to XP7    XN: B when A is high, BN when low      n, p    0.42, 0.50
XN8 to XP9    SN: X when CIN is high, XN when low    n, p    0.42, 0.50
XN10 to XP11  CON: CN when X is high, AN when low    n, p    0.42, 0.50
XN12, XP12    SUM inverter                           n, p    0.42, 0.50
XN13, XP13    COUT inverter                          n, p    0.42, 0.50
============  =====================================  ======  =========

The pfets are 0.50 um wide, the width that the hvtp strip leaves (see *Slice
template*).

Levels
~~~~~~

The testbench ``benches/levels_fa26.sp`` runs the hand-written schematic at
one corner, which ``benches/levels_fa26_tt.sp`` (tt, 1.8 V, 25 C) and
``benches/levels_fa26_ss.sp`` (ss, 1.6 V, 100 C) set. It holds eight copies of
the cell tied to the rails, one for each input state, and reads their
operating point. A ninth copy is driven by ``wufas__inv_1`` inverters and
loaded by one on each output, and its inputs visit every ordered pair of the 8
vectors once (57 vectors of 10 ns from 000 back to 000). Levels are read at
99% of each vector.

Run: ``ngspice -b levels_fa26_tt.sp`` and ``ngspice -b levels_fa26_ss.sp``
from ``benches/`` on commit 8b490d3. Levels are in percent of the supply. A
low is the highest and a high the lowest of all states or visits, read from
the lines the deck prints.

==================================  ============  ============
Figure                              tt_025C_1v80  ss_100C_1v60
==================================  ============  ============
Static SUM and COUT low             0.0000051     0.000088
Static SUM and COUT high            100.0         100.0
SUM low after a transition          0.004         0.002
SUM high after a transition         99.993        99.996
COUT low after a transition         0.001         0.003
COUT high after a transition        99.995        99.997
==================================  ============  ============

Every state gives the sum and carry of the truth table above, with each output
within 0.01% of its rail at both corners, well inside the 10% bound.

Layout
~~~~~~

The cell is 29 sites wide (13.34 x 2.72 um, 36.28 um2), against 25.02 um2 for
wufas__fa28_1 and 20.02 um2 for the kit's sky130_fd_sc_hd__fa_1, so it is 1.45
and 1.81 times their area. The figure is signoff's ``wufas__fa26_1.area_um2``
from ``signoff run signoff/wufas.toml --only drc,abutment,lvs`` on commit
8b490d3. The devices sit on three strips and a short one for the COUT
inverter, with the tap column between the carry strip and the sum strip. Each
gate below is written nfet/pfet where the two differ.

.. code-block:: text

   XOR    GND B BN A/AN X AN/A B A/AN XN AN/A BN
   carry  GND A AN XN/X CON X/XN CN CIN GND SN SUM
   sum    X CIN/CN SN CN/CIN XN
   COUT   GND CON COUT

A transmission gate has complementary gates, so the two gates of a selection
cannot share one poly column the way a mirror adder's do. Each column is cut
between the gate rows instead. The nfet half takes its contact on row 1 and
the pfet half on row 3. In each pair of columns one net runs in poly from the
left nfet gate, up through the node between the columns, to the right pfet
gate (A and AN in the XOR strip, XN in the carry and CIN in the sum), and
only the other net needs contacts in both columns. A node that carries such a
poly step is at least 0.69 um wide, which keeps poly.2 from the contact pads
on either side.

Every input, inner net and output shares six met1 lines, and the XOR strip
is the crowded part. Between its second and fourth gates it holds A, AN, B,
BN and X, while CIN passes to the carry strip. A landing next to another
net's landing on the same or the neighbouring line needs 0.43 um between
centres, so the nodes whose landings sit beside such a gate landing are
0.71 um wide. Where a net changes lines on
neighbouring lines it does so in met1 alone, because two mcons one line apart
would break ct.2.

====  ==========================================================
Line  Nets, left to right
====  ==========================================================
0     BN, CON (up to line 2 in an li column before the COUT inverter)
1     A, X (carry gates), CIN (to the sum strip)
2     CIN, SN, CON
3     CIN (left edge), AN, CN, COUT (right edge)
4     X
5     B, XN
====  ==========================================================

The pins are CIN and COUT on line 3 at the side edges, as on fa28, A on line
1, B on line 5 and SUM the li1 of its node. Every node with the same net on
the nfet and the pfet side is joined in li1, and each rail node has its own
li1 stubs to both rails.

wufas__inv_1 and wufas__inv_2
-----------------------------

Inverters for driving and closing test structures, and as the library's
buffers. They use gate row 2 only, so both strips grow into the rows the adders
keep for gate contacts: the nfets are 0.655/0.15 and the pfets 0.84/0.15, up
to 0.18 um below the hvtp strip.
wufas__inv_2 is two such fingers on each side of a shared output node, and a
poly bar under the output li1 ties the second gate to the first. A is li1 over
router tracks 0.85, 1.19 and 1.53, and Y is the li1 that joins the output
nodes. Each carries its own tap column.

The hvtp strip and the single-height cells
------------------------------------------

The hvtp strip took 0.13 um from every pfet of fa28 and the inverters (see
*Slice template*), so their rising edges slowed and their energy and leakage
fell. The table compares the Liberty files committed at 22c6ee4, before the
strip, with those that ``python -m wufas.characterize --build build --jobs 4``
wrote on commit 6197b0d, after it. Each delay is the largest over all arcs of
the cell and energy the largest rise or fall internal energy over all its
pins, both read at the middle grid point (input slew 0.1225 ns, and a load
of 5.477 fF for fa28, 7.746 fF for inv_1 and 10.95 fF for inv_2). fa13 has no
strip and its tables did not change.

=============  ==============  ==========  ========  =======  =======
Cell           Corner          Figure      Before    After    Change
=============  ==============  ==========  ========  =======  =======
wufas__fa28_1  tt_025C_1v80    rise delay  0.427 ns  0.477    +11.8%
                               fall delay  0.362 ns  0.398    +10.0%
                               energy      24.7 fJ   22.6     -8.7%
                               leakage     0.472 nW  0.202    -57%
wufas__fa28_1  ss_100C_1v60    rise delay  0.639 ns  0.715    +11.9%
                               fall delay  0.572 ns  0.605    +5.8%
                               energy      19.8 fJ   18.1     -8.8%
                               leakage     3.58 nW   1.61     -55%
wufas__inv_1   tt_025C_1v80    rise delay  0.107 ns  0.114    +6.9%
                               fall delay  0.077 ns  0.077    -0.7%
                               energy      7.31 fJ   6.86     -6.2%
                               leakage     0.245 nW  0.193    -21%
wufas__inv_1   ss_100C_1v60    rise delay  0.126 ns  0.137    +8.6%
                               fall delay  0.104 ns  0.103    -0.6%
wufas__inv_2   tt_025C_1v80    rise delay  0.090 ns  0.096    +6.8%
                               fall delay  0.064 ns  0.064    -0.7%
                               energy      12.9 fJ   12.0     -7.2%
                               leakage     0.489 nW  0.387    -21%
wufas__inv_2   ss_100C_1v60    rise delay  0.106 ns  0.113    +7.3%
                               fall delay  0.089 ns  0.088    -0.7%
=============  ==============  ==========  ========  =======  =======

Note that fa28's falling outputs slow too, because SUM and COUT fall when CN
or SN rises through the weaker pull-up networks. The comparison study gives
the same change in its own testbench (*Comparison with
sky130_fd_sc_hd__fa_1*).

wufas__mcap
-----------

The capacitor leaf of the majority adders (see *Capacitive majority*), a block
rather than a row cell. One pfet of W = L = 1 um sits in an n-well of its own.
Its source, drain and the well's n-tap are joined in li1 below the device as
IN, and its gate, contacted above the diffusion, is X. Both pins are li1.
It has no logic, so signoff holds it to the mcap bench instead of logic and
arcs.

wufas__tap
----------

One site with a p-tap to VGND and an n-tap to VPWR, CLASS CORE WELLTAP. The
taps are 0.17 um wide and 0.415 um tall with one contact each, in the same
column as the taps inside the adders. Its schematic has ports and no devices,
because signoff's LVS treats taps as wires.

wufas__end
----------

The end slice closes a ripple chain and serves as the end cap of a placed row
(CLASS ENDCAP PRE, which OpenROAD's ``tapcell`` places at both ends of every
row, mirrored on the right). It is one site wide and holds the same taps as
``wufas__tap``. A met1 line on the CIN and COUT height (y = 1.53) runs across
its full width, with a 0.32 x 0.26 um pad in the middle that a via1 lands on.
Placed beside an adder it carries that adder's CIN or COUT to a pin the block
router can reach, and because the line touches both edges one cell serves
either end of a chain.

The line is the pin CARRY, an input with no device behind it, like the input
of the kit's diode cell. Its Liberty entry holds only the pin's capacitance
(about 0.07 fF, the extracted wiring) and is marked dont_use, so synthesis
never picks it.

Majority adders
---------------

The two majority adders share one majority stage. Three ``wufas__mcap``
leaves couple A, B and CIN onto the floating node X, and the majority inverter
(one 2.0/0.15 um nfet and four 0.42/0.15 um pfets in series) reads X as COUT_N. COUT_N equals SUM in
the six mixed input states and differs from it only at 000 and 111, so each
adder takes SUM (or SUM_N) from the carry through a pass device and corrects
those two states with series networks that conduct only there. Every device
but the leaves is at L = 0.15 um and at least 0.42 um wide.

The widths outside the majority stage were chosen, with the longer-gate
majority inverter of the leaf study, in scratch sweeps of the 000 and 111 states at
schematic level (20 ns vectors, inputs from ideal sources, not kept), for the
least total width that keeps SUM and COUT within 10% of the rails at tt 1.8 V,
ss 1.8 V, ss 1.6 V 100 C and fs 1.8 V. For fa15 no width does, so it is at
the least width.

The levels are in *Majority adder levels*, from ``benches/levels.sp`` run by
``python3 -m wufas.study.levels`` at 16 points (191 s on two ngspice
processes). A unit test holds fa13's supply current at 000 and its
COUT low at tt 1.8 V to a power-up operating point of the same schematic
(17.49 against 17.4 uA). The deck holds both cells. Each has its own three
``wufas__inv_1`` drivers and one ``wufas__inv_1`` load on SUM and on COUT,
and drivers and loads have a supply of their own, so the supply current is the
cell's alone. The inputs visit every ordered pair of the 8 vectors once (57
vectors from 000 back to 000). An operating point at the start of the session
gives X its power-up level at 000, and the transient starts X at that level by
``.ic``. Levels are read at 99% of each vector and the supply current is
averaged over its last tenth. Each table there gives the highest low and the
lowest high of all visits, and the largest current seen in each state.

The vectors last 1 us at 1.8 and 1.6 V, 10 us at 1.2 V and 100 us at 0.8 V.
Shorter vectors do not settle. With 50 ns vectors at 1.2 V, SUM and COUT were
still wrong 25 ns after many edges, and at sf 0.8 V some outputs were still
moving after 10 us. With the periods above no output moved by more than
0.07 V over the second half of any vector, except one of fa13's at ff 0.8 V
(0.15 V), and X came back to within 9 mV of its level at every visit of a
state. In the tables a low above 10% of the supply or a high below 90% is
marked wrong.

The bench runs at ngspice's default tolerances, and its levels carry some tens
of mV of integration error that depends on what else is in the deck. Taking
fa14 and fa16 out moved fa13's levels by up to 32 mV (SUM high at tt 1.2 V,
1.160 to 1.192 V) and its supply currents by up to 9%, and fa15's levels by up
to 7 mV, with the same points marked wrong. A scratch run of tt 1.2 V at
reltol = 1e-5 (not kept) gave the same figures with and without them, within
0.1 mV, with fa13's SUM high at 1.200 V and its largest drift 0.1 mV.

wufas__fa13_1
-------------

The paper's first design as published. The COUT inverter drives COUT from
COUT_N. A pfet with its gate on VGND passes COUT to SUM_N, which is the inverse
of SUM in the six mixed states. Three pfets in series, gated by A, B and CIN,
pull SUM_N up at 000, and three nfets in series pull it down at 111, both
against the pass device. The SUM inverter drives SUM from SUM_N.

In the one-high states the pass pfet can pull SUM_N down only to about a pfet
threshold above VGND, slowly. The SUM inverter's pfet is therefore twice its
nfet, which raises its threshold (in the sweep this lifted SUM at fs 1.8 V
from 1.56 to 1.67 V). At 111 the pass pfet carries about 57 uA from COUT into
SUM_N at tt 1.8 V. The COUT pfet must hold COUT high against it, and 1.26 um
left COUT 20 mV above the bound at tt and below it at fs. The pull-down must
then hold SUM_N low against the stronger COUT, and 0.63 um keeps SUM at
1.60 V at ss 1.6 V 100 C, where 0.42 um lost SUM with a 2.1 um COUT pfet. At
000 the least widths already hold SUM at 0.01 V and COUT at 0.04 V.

============  ==================================  ======  ===========
Device        Function                            Type    W/L (um)
============  ==================================  ======  ===========
XC1 to XC3    leaves, A, B and CIN to X           mcap    1/1
XM1, XM2A-D   majority inverter, X to COUT_N,     n, p    2, 0.42
              pfets four in series
XM3, XM4      COUT inverter                       n, p    0.42, 1.68
XM5           pass device, COUT to SUM_N, gate    p       0.42
              on VGND
XM6 to XM8    pull-up for 000 (A, B, CIN)         p       0.42
XM9 to XM11   pull-down for 111 (CIN, B, A)       n       0.63
XM12, XM13    SUM inverter                        n, p    0.42, 0.84
============  ==================================  ======  ===========

Widths without a length are at L = 0.15 um.

=====  ======  ====  ==============================  =====  ===
ABC    COUT_N  COUT  SUM_N driven by                 SUM_N  SUM
=====  ======  ====  ==============================  =====  ===
000    1       0     pull-up, against pass device    1      0
001    1       0     pass device                     0      1
010    1       0     pass device                     0      1
011    0       1     pass device                     1      0
100    1       0     pass device                     0      1
101    0       1     pass device                     1      0
110    0       1     pass device                     1      0
111    0       1     pull-down, against pass device  0      1
=====  ======  ====  ==============================  =====  ===


fa13 is within 10% of the rails at 14 of the 16 points (*Majority adder
levels*). Those points are at 25 C apart from ss 1.6 V 100 C, and the cell is
specified at tt_025C_1v80 and ss_100C_1v60 only, because its majority decision
fails at ff 1.95 V 100 C and its SUM is slower below 100 C than its
ss_100C_1v60 tables. At fs 1.2 V and fs 0.8 V the majority inverter's threshold lies above
the window of X and COUT is wrong for two high inputs, as the X bench's
negative margins there predict. The corrected states draw a static current
through the pass device, 17 uA at 000 and 57 uA at 111 at tt 1.8 V, against at
most 1.3 uA in the other six, which also draw current because X sits between
the rails and the majority inverter conducts.

The layout is a double-height slice of 27 sites (12.42 x 5.44 um, 67.57 um2),
the most the frame allows (see *Slice template*, *Double-height slice*). The
three leaves take the left 7.57 um. A sits in the lower row and B above it,
mirrored, in the first leaf column. CIN sits alone in the lower half of the
second. The logic well starts 1.27 um past the second column, which leaves
3.58 um of well for the ten pfets and an n-tap. Because of that, the four
series pfets of the majority inverter are drawn as one strip across both rows
at the well's left edge, with their gates along x. The figure below shows the
cell from the left edge to the right edge, top row first.

.. code-block:: text

   upper row  | B leaf     |     | XM1 (2 x 1.0 um) |X | XM5, XM4 (2 x 0.84), |
              |            |     |                  |M | XM3, tap             |
   lower row  | A leaf     | CIN leaf  |     p-tap  |2 | XM6-8 over XM9-11,   |
              |            |           |            |  | XM13 over XM12       |

XM1 stands in the upper row's n band beside the logic well, and XM2A-D stands
across the middle with its VPWR end in the lower row and
its COUTN end in the upper row. A poly bar between them carries X, and one
contact joins it to the li1 that runs along y = 2.0 to 2.2 um from the leaves'
gates. X is therefore li1 and poly only, over the leaf columns and the free
substrate between them, and it crosses no COUTN wire. The netlist that
``signoff extract signoff/wufas.toml wufas__fa13_1`` wrote on the commit that
added this text gives X 2.92 fF of wiring capacitance in all, of which
the three leaves' own pads and poly account for 1.19 fF (3 x 0.21 fF to the
substrate and 3 x 0.19 fF to IN in the leaf's own netlist).

==============  ===============
X coupled to    Wiring (fF)
==============  ===============
VGND            1.407
VPWR            0.494
CIN             0.394
A               0.278
B               0.267
COUTN           0.055
SUMN            0.020
COUT            0.007
Total           2.923
==============  ===============

The 000 pull-up and 111 pull-down share their A, B and CIN columns in the
lower row, and the SUM inverter continues the same strips at 0.84 and 0.42 um.
The pass device and the COUT inverter (two pfet fingers of 0.84 um) sit in the
upper row. SUMN and COUT cross the middle in li1 through a gap in the VPWR li1
rail. COUT reaches the right edge on met1 line 5 and comes down to y = 1.53 um
0.07 um inside the edge. The inputs run on met1 lines 1 (B), 2 (A) and 3
(CIN). B comes down from its leaf in li1 along the left setback, where no
well lies. SUM is li1 and can be reached on the router tracks at 0.51, 0.85
and 1.19 um.
nsdm runs the full width along both VGND edges, as on the kit's cells. The
bands stop at the leaf zones higher up, and without the edge strips a copy
stacked above at another offset left nsdm steps under nsdm.1 across the
shared rail (signoff's abutment array met one once wufas__fa26_1 joined it).

Levels and static current after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The testbench ``benches/levels_fa13.sp`` holds eight copies of the extracted
cell, one for each input state, each on a supply of its own so that its
current is its own. Its only analysis is an operating point. X has no DC path,
so ngspice falls back to a ramp of the sources, and every X ends at the
power-up level of its own copy's inputs. At tt that is 0.272 V at 000 and
1.276 V at 111, within 1.1 mV of the characteriser's levels in
*Characterisation*. A second analysis in the same session would start X at
0 V, so the bench runs none. The rows that hold these figures are in
*Specification*, section *13T levels and static current*.

The figures below come from ``signoff run signoff/wufas.toml --only spec`` on
commit 848ef64. Levels are in percent of the supply, a low measured up from
VGND.

==============================  ============  ============  ==============
Figure                          tt_025C_1v80  ss_100C_1v60  Limit
==============================  ============  ============  ==============
SUM at 000 (%)                  0.25          0.33          at most 10
COUT at 000 (%)                 2.09          2.44          at most 10
SUM at 111 (%)                  100.02        100.03        at least 90
COUT at 111 (%)                 92.68         93.37         at least 90
SUM, highest low (%)            0.25          0.33          at most 10
SUM, lowest high (%)            100.00        100.00        at least 90
COUT, highest low (%)           2.09          2.44          at most 10
COUT, lowest high (%)           92.68         93.37         at least 90
Supply current at 000 (uA)      17.2          10.5          20 and 12
Supply current at 111 (uA)      56.8          35.6          64 and 40
Largest of the other six (uA)   1.28          0.59          none
==============================  ============  ============  ==============

Each output's worst level over the eight states is its level at 000 or 111,
so the fought states set the swing. COUT at 111 lies closest to its bound, 2.7
points above it at tt, because the pass pfet draws the fight current out of
COUT. The currents at 000 and 111 agree with the cell's Liberty leakage for
the same states within 2% (31293 nW at tt and 000 is 17.39 uA).

SUM against the load on COUT
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

COUT drives SUM_N through the pass pfet, so when an input moves both outputs
SUM can move no faster than COUT, and COUT's load slows SUM (R3-5 in *Design
review*). The Liberty tables are taken with both outputs at the same load, as
signoff's arcs check simulates them, so a SUM table is right only while COUT
carries about the load that SUM does.

The tables below give SUM's delay from A at the grid's middle slew
(0.1225 ns) with SUM at the grid's middle load (5.477 fF) and COUT at four
loads, beside the Liberty table at that grid point. They were written by
``python3 -m wufas.study.cross_load`` on commit daa5f19 (53 s for both corners
on two ngspice processes), which runs the characteriser's own deck with each
output loaded apart. Delays are in ns.

At tt_025C_1v80:

==========  ====  ====  ======  =====  =====  =====  =======
Side state  SUM   COUT  0.5 fF  5 fF   20 fF  50 fF  Liberty
==========  ====  ====  ======  =====  =====  =====  =======
!B&CIN      fall  rise  0.359   0.403  0.510  0.679  0.407
!B&CIN      rise  fall  2.419   2.491  2.673  2.942  2.498
B&!CIN      fall  rise  0.364   0.411  0.520  0.687  0.415
B&!CIN      rise  fall  2.258   2.325  2.493  2.749  2.331
!B&!CIN     fall  held  0.356   0.356  0.356  0.356  0.356
!B&!CIN     rise  held  1.058   1.058  1.058  1.059  1.058
B&CIN       fall  held  0.157   0.157  0.159  0.160  0.157
B&CIN       rise  held  0.201   0.202  0.207  0.211  0.203
==========  ====  ====  ======  =====  =====  =====  =======

At ss_100C_1v60:

==========  ====  ====  ======  =====  =====  =====  =======
Side state  SUM   COUT  0.5 fF  5 fF   20 fF  50 fF  Liberty
==========  ====  ====  ======  =====  =====  =====  =======
!B&CIN      fall  rise  0.572   0.642  0.800  1.039  0.648
!B&CIN      rise  fall  4.002   4.136  4.468  4.948  4.149
B&!CIN      fall  rise  0.593   0.666  0.831  1.071  0.673
B&!CIN      rise  fall  3.778   3.903  4.214  4.672  3.914
!B&!CIN     fall  held  0.588   0.588  0.588  0.588  0.588
!B&!CIN     rise  held  1.279   1.279  1.280  1.281  1.279
B&CIN       fall  held  0.236   0.237  0.240  0.242  0.237
B&CIN       rise  held  0.331   0.334  0.342  0.354  0.334
==========  ====  ====  ======  =====  =====  =====  =======

R3-5 bites hardest on SUM's fall while COUT rises (A rising from 010 or 001).
With 50 fF on COUT it is 66% slower than the table at tt (0.687 against
0.415 ns) and 59% slower at ss, and with 0.5 fF on COUT it is 12% faster. SUM's
rise while COUT falls is 18% slower at 50 fF. Where COUT is held, its load
moves SUM by 7% at most (SUM rising under B&CIN at ss). Because SUM's delay grows with both loads, timing of
a block should read fa13's SUM tables at the larger of the two output loads
for setup and at the smaller for hold, until the tables carry COUT's load as
an index of their own.

SUM delay against hold time
~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the three states with one input high SUM is high, and the pass pfet holds
SUM_N low. Its gate is on VGND, so once SUM_N comes within a threshold of VGND
the device runs in subthreshold, and SUM_N keeps falling for about 100 us after
the state is entered. The 000 pull-up's inner nodes P1 and P2 follow it within
45 mV in 100, through the pfets gated by B and CIN, and the 111 pull-down's N2
follows it in 001 through the nfet gated by CIN. X and COUT settle within a few
ns (X moves by 0.5 mV at most after 2 ns), and SUM is within 2% of VPWR after 5
ns. SUM_N is therefore the node that has not settled. When the next edge pulls
SUM_N up, a SUM_N that starts higher reaches the SUM inverter's threshold
sooner, so SUM falls sooner the more recently the state was entered.

The testbenches ``benches/fa13_hold.sp`` (tt_025C_1v80) and
``benches/fa13_hold_ss.sp`` (ss_100C_1v60) walk each trial from 000 the way
signoff's arcs check does. X starts at 0.272 V by ``.ic``, and the side input
moves in with signoff's own edge and timing. The state is then held for 2 ns to
100 us before the measured input moves at the grid point that signoff tried.
The characteriser's start runs beside them, which is the operating point of the
starting state with X at its power-up level. The figures below come from
``ngspice -b benches/fa13_hold.sp`` and ``ngspice -b benches/fa13_hold_ss.sp``
on commit d3a431f, run from the repository's root after ``make layouts
extract`` (about 1 and 1.5 min on one core). A is the arc A to SUM when
!B&!CIN, with A falling from 100. B is the arc B to SUM when !A&CIN, with B
rising from 001. Both have 1.655 fF on SUM and on COUT, and the slew is 0.1225
ns at tt. Delays are in ps and SUM_N is taken 1 ps before the edge.

At tt_025C_1v80:

===================  ==========  =======  ==========  =======
Hold                 SUM_N in    A, SUM   SUM_N in    B, SUM
                     100 (V)     fall     001 (V)     fall
===================  ==========  =======  ==========  =======
2 ns                 0.794       186.4    0.788       282.0
5 ns                 0.728       205.6    0.727       292.6
13.4 ns (signoff)    0.664       221.0    0.667       301.2
30 ns                0.616       231.9    0.620       307.2
60 ns                0.575       240.6    0.581       312.0
100 ns               0.546       246.7    0.552       315.3
400 ns               0.469       262.5    0.476       324.0
1 us                 0.421       272.1    0.428       329.4
10 us                0.323       291.0    0.325       340.6
100 us               0.303       294.9    0.287       344.6
Operating point      0.303       294.9    0.287       344.2
Liberty                          294.8                344.2
===================  ==========  =======  ==========  =======

At ss_100C_1v60 the slew is 0.4288 ns for A and 0.01 ns for B. On commit
d3a431f the characteriser ran ngspice without the kit's own setting
``ngbehavior=hsa``, which signoff's sessions read, so B is given both ways (see
the last paragraph). A moves by 0.5 ps at most between the two. The last row
is the Liberty table of d3a431f, and in the last column the table that the
characteriser wrote once it read the kit's setting.

===================  =======  =======  ==================
Hold                 A, SUM   B, SUM   B, SUM fall with
                     fall     fall     ngbehavior=hsa
===================  =======  =======  ==================
2 ns                 386.6    423.4    432.6
5 ns                 420.3    436.8    446.5
19.3 ns (signoff)             454.3    464.0
19.6 ns (signoff)    459.6
30 ns                470.7    459.5    469.4
60 ns                487.6    467.6    477.6
100 ns               499.4    473.5    483.4
400 ns               527.6    487.8    498.0
1 us                 542.4    495.6    505.9
10 us                556.7    505.0    515.1
100 us               556.6    505.0    515.2
Operating point      556.8    500.6    511.2
Liberty              556.1    500.6    510.2
===================  =======  =======  ==================

At ss SUM_N in 100 is 0.561 V after 19.6 ns and reaches its operating point of
0.284 V within 10 us.

At signoff's own hold the benches give signoff's figures for the same walk. A
gives 221.0 ps at tt and 459.6 ps at ss, as signoff does. B is 301.2 ps against
301.5 ps in signoff's trial at tt, and 464.0 ps against 464.4 ps at ss. With
``step_ns`` at 60 and 400 on a copy of the configuration that held fa13 alone,
signoff gave 240.7 and 262.6 ps for A at tt (holds of 59.9 and 398.4 ns),
against 240.6 and 262.5 ps here. signoff's item for B reports the slowest of
several walks into 001, which at tt is 305.7 ps, through 101.

fa13's Liberty tables start every arc from the operating point of its starting
state, so they describe a state held for about 100 us at tt (10 us at ss) or
longer. In a block the state before an edge is usually much younger, and SUM
then falls sooner than the table says, by 25% after 13.4 ns at tt and by 37%
after 2 ns (31% at ss). The table is the slowest of all holds. On the arcs into
SUM's fall from a state with one input high, it is therefore pessimistic for
setup checks and optimistic for hold checks. A hold check that relies on these
arcs should take 63% of the table (the 2 ns figure at tt) until a library for
early analysis is characterised at a short hold. SUM's slew goes the other way
and is larger than the table after a short hold. For A at tt it is 84.7 ps
after 2 ns against 81.5 ps in Liberty, and for B 55.4 ps after 2 ns and 46.4 ps
after 13.4 ns against 42.7 ps (about 10% more at ss after 2 ns). SUM's rise and
COUT hardly depend on the hold. In signoff's runs at holds of 13, 60 and 400 ns
none of their items changed its verdict, and A to COUT rise from 001 at ss and
1.5 ns moved from 461.8 to 464.9 ps.

At ss one more group of items differs. signoff finds COUT's rise at 1.5 ns of
input slew 8 to 10% slower than the tables at its own hold, and within 1% of
that at 60 and 400 ns. The ss testbench runs A to COUT rise from 010 at 0.5 fF
three ways. From the characteriser's start it gives 526.2 ps as the
characteriser ran ngspice then (the Liberty table of that commit had 525.9 ps), and 561.2 ps with
``ngbehavior=hsa``. The majority nfet is drawn as two fingers of W = 1 um,
exactly on the border between two of the kit's model bins, and the two modes
put them in different bins (``nshort_model.32`` with the kit's setting,
``nshort_model.40`` without). At tt the two bins agree, and the tt testbench
gives the same figures both ways within 0.2 ps. On signoff's walk X starts at
the configured 0.272 V, the tt level, while the cell powers up at 0.2736 V at
ss in the kit's mode. That leaves X 1 mV lower in 010 and COUT 17 ps later
(573.3 against 556.4 ps), and 573.3 ps is signoff's own figure. Both causes are
ours. The characteriser now gives every session the kit's start-up file, and
signoff's start for X is each corner's own power-up level (0.2719 V at tt and
0.2736 V at ss, parameters of the limits). With both, ``python -m
wufas.characterize`` on commit 88597a1 changed fa13's tables at ss, and
signoff's arcs check passes every COUT item of fa13 at both corners.

wufas__fa15_1
-------------

The paper's second design as published. The pass pfet, gate on VGND, drives
SUM directly from COUT_N, and the COUT inverter gives COUT. Two correction
networks of five devices each force SUM at 000 and 111. The 000 network is
three pfets in series, gated by A, B and CIN, from VGND to a node Q3, and a
transmission gate from Q3 to SUM whose nfet is gated by COUT_N and whose pfet
by COUT. The 111 network is three nfets in series from VPWR to R3 and a
transmission gate from R3 to SUM gated the other way round (nfet on COUT, pfet
on COUT_N). Each transmission gate is on in the states its network serves (at
most one input high for the 000 network, at least two for the 111 network),
and the series devices select 000 or 111 within them.

The paper's text gives only "new pull-up and pull-down networks" with
transmission gates and 10 devices. The reconstruction above settles these
choices, which the prose leaves open.

#. The device type of each series chain. With no inverted inputs in the cell,
   a chain that conducts only at 000 must be pfets gated by A, B and CIN, and
   one that conducts only at 111 must be nfets.
#. What feeds the chains. We use VGND and VPWR. COUT (low at 000, high at 111)
   would also serve, and is the carry reading below.
#. Where the transmission gates sit and what gates them. We put one between
   each chain and SUM, gated by COUT_N and COUT. The 10 devices fit this split
   (three in series and a two-device gate for each network).
#. The order of the inputs in each chain. CIN is nearest to SUM.

Whatever the choice, the 000 path runs through pfets and can pull SUM down
only to about a pfet threshold (with body effect) above VGND, and the 111 path
through nfets can pull it up only to about an nfet threshold below VPWR. The
transmission gates cannot restore what the chains lose, and the pass device
fights both networks. Widening the networks four times brings SUM at 000 only
to 1.17 V at tt 1.8 V (see *Readings and widths tried* below), so every device
outside the majority stage is at the least width. The COUT inverter carries no
fight current and is at the least size too.

============  ==================================  ======  ===========
Device        Function                            Type    W/L (um)
============  ==================================  ======  ===========
XC1 to XC3    leaves, A, B and CIN to X           mcap    1/1
XM1, XM2A-D   majority inverter, X to COUT_N,     n, p    2, 0.42
              pfets four in series
XM3, XM4      COUT inverter                       n, p    0.42, 0.42
XM5           pass device, COUT_N to SUM, gate    p       0.42
              on VGND
XM6 to XM8    000 chain, VGND to Q3 (A, B, CIN)   p       0.42
XM9, XM10     000 gate, Q3 to SUM, gates COUT_N   n, p    0.42, 0.42
              and COUT
XM11 to XM13  111 chain, VPWR to R3 (A, B, CIN)   n       0.42
XM14, XM15    111 gate, R3 to SUM, gates COUT     n, p    0.42, 0.42
              and COUT_N
============  ==================================  ======  ===========

=====  ======  ====  ===================================  ===
ABC    COUT_N  COUT  SUM driven by                        SUM
=====  ======  ====  ===================================  ===
000    1       0     000 network, against pass device     0
001    1       0     pass device                          1
010    1       0     pass device                          1
011    0       1     pass device                          0
100    1       0     pass device                          1
101    0       1     pass device                          0
110    0       1     pass device                          0
111    0       1     111 network, against pass device     1
=====  ======  ====  ===================================  ===


SUM of fa15 is wrong at every point. At 000 it stays above half the supply
at all 16 points (1.40 V at tt 1.8 V), so SUM reads as 1 where the sum is 0,
and at 111 it stays below half the supply everywhere except sf 1.8 V. In the
two-high states SUM is low only through the pass pfet (0.86 V at tt 1.8 V).
COUT is within 10% of the rails except at fs 1.2 V and fs 0.8 V, where the
majority decision is wrong. With its correction networks read this way from
the paper, fa15 is a logic failure, not a cell with a reduced swing.

Readings and widths tried
~~~~~~~~~~~~~~~~~~~~~~~~~

We looked for widths, and then for other readings of the prose, that put SUM
on the right side of half the supply. A reading works when, in every input
state of the level bench at tt 1.8 V 25 C and ss 1.6 V 100 C, each low of SUM
and COUT is at most 40% of the supply and each high at least 60%, a margin of
10% of the supply from half of it. The margin column below is the smallest
distance of any level from half the supply, in percent of the supply, and it
is negative where a level is on the wrong side. The majority stage, the COUT
inverter and the pass device (0.42/0.15 um) stay as in the device table
above.

Three readings were tried. Each keeps the cell's device count and its
transmission gates.

=======  ================================================================
Reading  Correction networks
=======  ================================================================
rails    The schematic above. Chains from VGND and VPWR, each through a
         transmission gate gated by COUT_N and COUT.
carry    As rails, with both chains fed from COUT, which is low at 000 and
         high at 111.
gated    The chains drive gates rather than SUM. A pfet chain from VPWR
         pulls G0 high at 000, and an nfet chain from VGND pulls G1 low at
         111. One transmission gate from COUT to SUM has its nfet on G0 and
         its pfet on G1. An nfet gated by COUT resets G0 low, and a pfet
         gated by COUT resets G1 high.
=======  ================================================================

The SPICE lines of each reading are the ``READINGS`` entries in
``wufas/study/fa15_readings.py``. The rails and carry readings were widened
in steps of 0.42 um from 0.42 to 1.68 um, with one width for all six chain
devices and another for all four transmission-gate devices (16 sizes each). At 1.68/1.68 um the cell holds 21.74 um of device width, against
9.14 um at the least width and 10.61 um in fa13, and SUM at 000 was moving by
only 11 to 26 mV a step. The gated reading was run at two sizes. The table
gives the least and the largest size of each reading. Run:
``python3 -m wufas.study.fa15_readings`` on commit b7ca6f4, 1157 s on two
ngspice processes, which also prints the 28 sizes in between.

.. list-table:: wufas__fa15_1 readings, SUM and COUT at 000 and 111 (V), supply current (uA)
   :header-rows: 1

   * - reading
     - chain/gate W (um)
     - corner
     - SUM 000
     - SUM 111
     - COUT 000
     - COUT 111
     - IDD 000
     - IDD 111
     - margin (%)
     - works
   * - rails
     - 0.42/0.42
     - tt 1.8 V
     - 1.40
     - 0.86
     - 0.00
     - 1.80
     - 6.1
     - 0.8
     - -28
     - no
   * - rails
     - 0.42/0.42
     - ss 1.6 V
     - 1.25
     - 0.72
     - 0.00
     - 1.60
     - 3.6
     - 0.2
     - -28
     - no
   * - rails
     - 1.68/1.68
     - tt 1.8 V
     - 1.17
     - 0.93
     - 0.00
     - 1.80
     - 8.2
     - 2.0
     - -15
     - no
   * - rails
     - 1.68/1.68
     - ss 1.6 V
     - 1.03
     - 0.80
     - 0.00
     - 1.60
     - 4.9
     - 0.7
     - -14
     - no
   * - carry
     - 0.42/0.42
     - tt 1.8 V
     - 1.40
     - 0.86
     - 0.02
     - 1.79
     - 6.1
     - 0.8
     - -28
     - no
   * - carry
     - 0.42/0.42
     - ss 1.6 V
     - 1.25
     - 0.72
     - 0.02
     - 1.60
     - 3.6
     - 0.2
     - -28
     - no
   * - carry
     - 1.68/1.68
     - tt 1.8 V
     - 1.18
     - 0.92
     - 0.03
     - 1.78
     - 8.1
     - 1.9
     - -15
     - no
   * - carry
     - 1.68/1.68
     - ss 1.6 V
     - 1.04
     - 0.80
     - 0.03
     - 1.59
     - 4.8
     - 0.7
     - -15
     - no
   * - gated
     - 0.42/0.42
     - tt 1.8 V
     - 0.08
     - 1.29
     - 0.05
     - 1.57
     - 10.3
     - 22.0
     - -47
     - no
   * - gated
     - 0.42/0.42
     - ss 1.6 V
     - 0.10
     - 1.17
     - 0.08
     - 1.41
     - 5.9
     - 13.6
     - -43
     - no
   * - gated
     - 0.42/1.68
     - tt 1.8 V
     - 0.06
     - 1.38
     - 0.06
     - 1.48
     - 10.3
     - 30.2
     - -47
     - no
   * - gated
     - 0.42/1.68
     - ss 1.6 V
     - 0.08
     - 1.25
     - 0.08
     - 1.33
     - 5.9
     - 18.8
     - -43
     - no

No reading works. In rails and carry the 000 network still passes its low
through pfets against the pass device, so SUM at 000 stays above half the
supply at every size, and at 111 it reaches only 0.93 V at tt and 0.80 V at
ss, within 2% of half the supply. Feeding the chains from COUT moves SUM by
less than 10 mV and lifts COUT's low by up to 34 mV, because COUT then carries
the chain current. The gated reading puts SUM on the right side at 000 and
111, because its transmission gate passes COUT's strong level. It fails in the
mixed states. Nothing resets G0 in the one-high states or G1 in the two-high
states, so after 000 a one-high state keeps G0 high and the gate pulls SUM low
(0.06 V at tt), and after 111 a two-high state keeps G1 low and the gate pulls
SUM high (1.25 V at tt). A static reset of G0 and G1 needs a NOR and a NAND of
the inputs, which is more devices than the published count.

Every size of the rails and carry readings is below, from the same run. Each
pair of figures is tt 1.8 V / ss 1.6 V 100 C. SUM's highest low is its level
at 000 and its lowest high its level at 111. COUT stays within 0.034 V of
VGND at 000 and 0.020 V of VPWR at 111 in both readings. The carry reading's
supply currents are within 0.05 uA of the rails reading's.

============  =======  =============  =============  =========  =========  ===========  =============  =============  ===========
Chain/gate    Total W  rails SUM 000  rails SUM 111  rails IDD  rails IDD  rails        carry SUM 000  carry SUM 111  carry
W (um)        (um)     (V)            (V)            000 (uA)   111 (uA)   margin (%)   (V)            (V)            margin (%)
============  =======  =============  =============  =========  =========  ===========  =============  =============  ===========
0.42/0.42     9.14     1.399/1.251    0.859/0.720    6.11/3.59  0.77/0.22  -27.7/-28.2  1.400/1.253    0.858/0.720    -27.8/-28.3
0.42/0.84     10.82    1.369/1.224    0.864/0.726    6.43/3.78  0.84/0.25  -26.1/-26.5  1.370/1.225    0.864/0.726    -26.1/-26.6
0.42/1.26     12.50    1.359/1.215    0.866/0.727    6.55/3.84  0.86/0.25  -25.5/-25.9  1.360/1.216    0.865/0.727    -25.5/-26.0
0.42/1.68     14.18    1.353/1.211    0.867/0.727    6.61/3.87  0.87/0.25  -25.2/-25.7  1.354/1.212    0.866/0.727    -25.2/-25.7
0.84/0.42     11.66    1.313/1.163    0.883/0.757    7.01/4.18  1.11/0.39  -22.9/-22.7  1.316/1.168    0.882/0.756    -23.1/-23.0
0.84/0.84     13.34    1.268/1.118    0.893/0.771    7.41/4.44  1.28/0.48  -20.4/-19.9  1.272/1.122    0.892/0.771    -20.7/-20.1
0.84/1.26     15.02    1.251/1.103    0.897/0.773    7.56/4.52  1.34/0.50  -19.5/-18.9  1.254/1.106    0.896/0.773    -19.7/-19.1
0.84/1.68     16.70    1.241/1.095    0.898/0.775    7.64/4.56  1.38/0.51  -19.0/-18.4  1.243/1.097    0.898/0.775    -19.1/-18.6
1.26/0.42     14.18    1.282/1.135    0.895/0.767    7.30/4.35  1.30/0.45  -21.2/-20.9  1.287/1.142    0.893/0.766    -21.5/-21.3
1.26/0.84     15.86    1.230/1.082    0.907/0.784    7.73/4.62  1.55/0.58  -18.4/-17.6  1.235/1.088    0.905/0.783    -18.6/-18.0
1.26/1.26     17.54    1.209/1.064    0.912/0.787    7.89/4.71  1.64/0.60  -17.1/-16.5  1.213/1.069    0.910/0.787    -17.4/-16.8
1.26/1.68     19.22    1.197/1.053    0.914/0.789    7.98/4.76  1.69/0.62  -16.5/-15.8  1.201/1.058    0.912/0.789    -16.7/-16.1
1.68/0.42     16.70    1.263/1.119    0.902/0.776    7.46/4.43  1.45/0.51  -20.2/-19.9  1.269/1.127    0.900/0.775    -20.5/-20.5
1.68/0.84     18.38    1.207/1.061    0.917/0.794    7.91/4.72  1.75/0.66  -17.0/-16.3  1.213/1.069    0.914/0.794    -17.4/-16.8
1.68/1.26     20.06    1.185/1.041    0.922/0.798    8.08/4.81  1.88/0.70  -15.8/-15.1  1.189/1.048    0.919/0.798    -16.1/-15.5
1.68/1.68     21.74    1.171/1.030    0.926/0.801    8.17/4.86  1.95/0.72  -15.1/-14.4  1.176/1.036    0.922/0.800    -15.3/-14.7
============  =======  =============  =============  =========  =========  ===========  =============  =============  ===========

The trend is what a pass pfet predicts. A pfet passes a low only down to
about its threshold plus body effect, so even a wide 000 chain cannot bring
SUM near 40% of the supply while the pass device drives COUT_N's strong high
into the same node.

Area
~~~~

fa15 has no layout, because no reading meets the swing, so it has no LEF box
to set beside the others. Its device width at least width is 9.14 um, against
10.61 um for fa13. The drawn adders are wufas__fa28_1 (25.02 um2),
wufas__fa13_1 (67.56 um2 on the double-height frame) and the kit's
sky130_fd_sc_hd__fa_1 (20.02 um2), each the LEF box as the comparison study
read it at commit 96ad0a3 (Comparison with sky130_fd_sc_hd__fa_1, Results).

Retired cells
-------------

fa14 and fa16 were fa13 and fa15 with an nfet, gate on VPWR, beside the pass
pfet, so that the pass device became a transmission gate. They are retired
(*Wufas architecture*, section *Cells*). A gate tied to the rails cannot turn
off at 000 and 111, so there the correction networks fight a gate that is
fully on. In the level bench as run on commit ac36e27, which still held both
cells, fa14 stayed within 10% of the rails at only 5 of the 16 points and drew
87 to 188 uA at 000 to get there, and fa16's SUM was wrong at 000 and 111 at
every point. Their schematics are in git history.

Areas
-----

===========================  ==============  ==========  ==================
Cell                         Size (um)       Area (um2)  Load limit (pF)
===========================  ==============  ==========  ==================
wufas__fa26_1                13.34 x 2.72    36.28       0.06
wufas__fa28_1                9.20 x 2.72     25.02       0.06
wufas__fa13_1                12.42 x 5.44    67.56       0.06
wufas__ha_1                  5.52 x 2.72     15.01       0.06
wufas__inv_1                 1.84 x 2.72     5.00        0.12
wufas__inv_2                 2.30 x 2.72     6.26        0.24
wufas__mcap (block)          2.42 x 2.10     5.08
wufas__tap                   0.46 x 2.72     1.25
wufas__end                   0.46 x 2.72     1.25
sky130_fd_sc_hd__fa_1        7.36 x 2.72     20.02
sky130_fd_sc_hd__ha_1        4.60 x 2.72     12.51
===========================  ==============  ==========  ==================

Our areas are signoff's ``CELL.area_um2`` from ``make signoff`` on the commit
that added them. The load limit is each output's ``max_capacitance`` and the
last point of its load index. At it, with a 1.5 ns input, fa28, fa26 and the
half adder stay within 1.35 ns in the ss_100C_1v60 tables, the inverters reach
1.54 ns, and fa13's SUM rises in 4.7 ns, past the library's max_transition of
1.5 ns. The kit's figure is the SIZE in its LEF. fa28 is 25%
larger than fa_1, which is drawn under the standard-cell rules (areaid.standardc,
0.36 um least width, 0.05 um contact to gate) and relies on separate tap cells.
Ours carries its own tap column (0.71 um) and wider gaps beside the two nodes
joined in li1. A butted tap in the SUM strip would bring it to 19 sites; that
is not drawn yet.

fa13 is 2.7 times the area of fa28 and 3.4 times that of fa_1. Its three leaves
take 7.57 um of its 12.42 um width, and each leaf needs an n-well of its own
with nwell.2a around it, which is what makes it a double-height slice in the
first place (L-1 in *Design review*). Its area is the LEF box written by
``python -m wufas.build`` on the commit that added it.

wufas__ha_1 is 12 sites, 15.01 um2, which is 20% more than the kit's
``sky130_fd_sc_hd__ha_1`` (10 sites, 12.51 um2). The kit's cell ties no well
and relies on ``sky130_fd_sc_hd__tapvpwrvgnd_1`` (one site, 1.25 um2) placed
every so often in its row, so we also compare with ha_1 plus its share of one
tap. The block flow places taps with ``tapcell -distance 14``, a checkerboard
with taps 13.8 um apart between adjacent rows, which we read as 27.6 um apart
within a row. The routed block agrees (28 taps in 17 rows of 49.68 um, one per
30 um with the row ends). One tap then serves 27.6 um of row, and ha_1's
4.60 um carry a sixth of it, 0.21 um2, for 12.72 um2 in all. Ours is 18% larger
than that, about two sites. The tap column alone is 0.71 um, and the wider nodes
beside the li1 risers and output joins take the rest.
