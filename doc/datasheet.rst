.. Written by python3 -m wufas.datasheet from wufas__tt_025C_1v80.lib, wufas__ss_100C_1v60.lib and wufas.lef; do not edit.

Datasheet
=========

This page gives every cell of the Wufas library with its pins, size, drive, leakage and main arcs,
as the Liberty files at tt_025C_1v80 and ss_100C_1v60 and the LEF state them.

Each arc runs from an input to an output that it can change, and rise and fall name the output's
edge. Delay and internal energy are read from the tables at one grid point, so no figure is
interpolated: an input slew of 0.1225 ns (20% to 80%, the third of five slew points) and the third
of the cell's five load points, which each cell states. Where an arc has a timing group for each
state of the other inputs, the delay is the largest over those states, and the state that gives it
is named. The energy is the largest over the same states.

Inputs give their capacitance and outputs their max_capacitance. Leakage is Liberty's
cell_leakage_power, the mean over every input state. The largest state is given beside it, because
the mean hides a state with a large static current.

wufas__fa26_1
-------------

XOR/XNOR adder with transmission-gate sum and carry, 26 devices.

=====  ==============================
Area   36.2848 um2
Size   13.340 x 2.720 um
Drive  1, up to 60 fF on SUM and COUT
=====  ==============================

====  =========  =================  =================
Pin   Direction  tt_025C_1v80 (fF)  ss_100C_1v60 (fF)
====  =========  =================  =================
A     input      5.509              5.433
B     input      14.02              14.36
CIN   input      5.679              5.622
COUT  output     max 60             max 60
SUM   output     max 60             max 60
VGND  ground
VPWR  power
====  =========  =================  =================

============  ============  ==================  =============
Corner        Leakage (nW)  Largest state (nW)  Largest state
============  ============  ==================  =============
tt_025C_1v80  0.3707        0.4830              A&!B&CIN
ss_100C_1v60  2.681         3.561               A&!B&CIN
============  ============  ==================  =============

The arcs are read at a load of 5.477 fF.

=====  ======  ============  ===============  ==========  ===============  ==========  ================  ================
Input  Output  Corner        Rise delay (ps)  Rise state  Fall delay (ps)  Fall state  Rise energy (fJ)  Fall energy (fJ)
=====  ======  ============  ===============  ==========  ===============  ==========  ================  ================
A      SUM     tt_025C_1v80  416.8            B&!CIN      477.3            !B&!CIN     45.10             50.53
A      SUM     ss_100C_1v60  641.8            B&!CIN      775.8            !B&CIN      36.13             40.88
A      COUT    tt_025C_1v80  436.3            !B&CIN      438.6            !B&CIN      26.56             29.82
A      COUT    ss_100C_1v60  691.7            !B&CIN      666.8            !B&CIN      21.18             24.17
B      SUM     tt_025C_1v80  340.1            A&CIN       487.3            A&CIN       30.82             53.60
B      SUM     ss_100C_1v60  555.6            A&CIN       774.5            A&CIN       25.24             43.48
B      COUT    tt_025C_1v80  306.2            A&!CIN      323.3            !A&CIN      1.843             30.82
B      COUT    ss_100C_1v60  485.6            !A&CIN      503.6            !A&CIN      1.573             25.24
CIN    SUM     tt_025C_1v80  335.1            !A&B        306.3            A&!B        19.89             23.71
CIN    SUM     ss_100C_1v60  490.7            !A&B        497.7            A&!B        16.08             19.41
CIN    COUT    tt_025C_1v80  287.2            A&!B        329.8            !A&B        12.88             19.89
CIN    COUT    ss_100C_1v60  447.3            A&!B        507.9            !A&B        10.12             16.08
=====  ======  ============  ===============  ==========  ===============  ==========  ================  ================

The layout is drawn in ``build/pictures/wufas__fa26_1.png``, which ``make`` writes and which is not
committed.

wufas__fa28_1
-------------

Mirror adder with output inverters, 28 devices.

=====  ==============================
Area   25.024 um2
Size   9.200 x 2.720 um
Drive  1, up to 60 fF on SUM and COUT
=====  ==============================

====  =========  =================  =================
Pin   Direction  tt_025C_1v80 (fF)  ss_100C_1v60 (fF)
====  =========  =================  =================
A     input      6.711              6.597
B     input      6.675              6.569
CIN   input      6.054              5.966
COUT  output     max 60             max 60
SUM   output     max 60             max 60
VGND  ground
VPWR  power
====  =========  =================  =================

============  ============  ==================  =============
Corner        Leakage (nW)  Largest state (nW)  Largest state
============  ============  ==================  =============
tt_025C_1v80  0.2018        0.2297              !A&B&!CIN
ss_100C_1v60  1.610         1.767               !A&B&CIN
============  ============  ==================  =============

The arcs are read at a load of 5.477 fF.

=====  ======  ============  ===============  ==========  ===============  ==========  ================  ================
Input  Output  Corner        Rise delay (ps)  Rise state  Fall delay (ps)  Fall state  Rise energy (fJ)  Fall energy (fJ)
=====  ======  ============  ===============  ==========  ===============  ==========  ================  ================
A      SUM     tt_025C_1v80  477.2            !B&CIN      397.0            !B&!CIN     19.44             21.00
A      SUM     ss_100C_1v60  715.3            !B&CIN      598.7            B&!CIN      15.61             16.69
A      COUT    tt_025C_1v80  229.7            !B&CIN      344.0            !B&CIN      8.828             19.44
A      COUT    ss_100C_1v60  361.9            !B&CIN      506.5            !B&CIN      7.356             15.61
B      SUM     tt_025C_1v80  475.7            !A&CIN      384.1            A&!CIN      19.40             20.58
B      SUM     ss_100C_1v60  710.8            !A&CIN      604.9            A&!CIN      15.60             16.54
B      COUT    tt_025C_1v80  234.5            A&!CIN      342.5            !A&CIN      9.873             19.40
B      COUT    ss_100C_1v60  363.0            A&!CIN      502.3            !A&CIN      8.180             15.60
CIN    SUM     tt_025C_1v80  456.9            !A&B        397.9            !A&!B       17.36             22.57
CIN    SUM     ss_100C_1v60  682.5            !A&B        593.0            !A&!B       14.04             18.06
CIN    COUT    tt_025C_1v80  233.9            A&!B        336.2            !A&B        7.792             17.36
CIN    COUT    ss_100C_1v60  361.8            A&!B        497.1            !A&B        6.493             14.04
=====  ======  ============  ===============  ==========  ===============  ==========  ================  ================

The layout is drawn in ``build/pictures/wufas__fa28_1.png``, which ``make`` writes and which is not
committed.

wufas__fa13_1
-------------

Capacitive-majority adder, 13 devices and three leaves, double height.

=====  ==============================
Area   67.5648 um2
Size   12.420 x 5.440 um
Drive  1, up to 60 fF on SUM and COUT
=====  ==============================

====  =========  =================  =================
Pin   Direction  tt_025C_1v80 (fF)  ss_100C_1v60 (fF)
====  =========  =================  =================
A     input      7.853              7.558
B     input      7.974              7.688
CIN   input      7.080              6.792
COUT  output     max 60             max 60
SUM   output     max 60             max 60
VGND  ground
VPWR  power
====  =========  =================  =================

============  ============  ==================  =============
Corner        Leakage (nW)  Largest state (nW)  Largest state
============  ============  ==================  =============
tt_025C_1v80  18058         102686              A&B&CIN
ss_100C_1v60  10042         57223               A&B&CIN
============  ============  ==================  =============

The arcs are read at a load of 5.477 fF.

=====  ======  ============  ===============  ==========  ===============  ==========  ================  ================
Input  Output  Corner        Rise delay (ps)  Rise state  Fall delay (ps)  Fall state  Rise energy (fJ)  Fall energy (fJ)
=====  ======  ============  ===============  ==========  ===============  ==========  ================  ================
A      SUM     tt_025C_1v80  2498             !B&CIN      415.4            B&!CIN      483.4             149.9
A      SUM     ss_100C_1v60  4149             !B&CIN      672.5            B&!CIN      514.0             151.9
A      COUT    tt_025C_1v80  242.8            B&!CIN      1454             !B&CIN      12.81             30.14
A      COUT    ss_100C_1v60  386.2            B&!CIN      2956             !B&CIN      8.123             17.91
B      SUM     tt_025C_1v80  2451             A&!CIN      417.7            A&!CIN      484.1             149.7
B      SUM     ss_100C_1v60  4056             A&!CIN      676.4            A&!CIN      514.8             151.8
B      COUT    tt_025C_1v80  242.7            A&!CIN      1456             !A&CIN      13.21             29.67
B      COUT    ss_100C_1v60  386.3            A&!CIN      2960             !A&CIN      8.434             17.35
CIN    SUM     tt_025C_1v80  2452             A&!B        418.1            !A&B        482.6             150.0
CIN    SUM     ss_100C_1v60  4056             A&!B        667.4            !A&B        513.9             151.7
CIN    COUT    tt_025C_1v80  230.6            !A&B        1429             A&!B        13.50             30.94
CIN    COUT    ss_100C_1v60  364.3            !A&B        2872             A&!B        8.737             18.24
=====  ======  ============  ===============  ==========  ===============  ==========  ================  ================

The layout is drawn in ``build/pictures/wufas__fa13_1.png``, which ``make`` writes and which is not
committed.

wufas__ha_1
-----------

Static CMOS half adder, NAND2 and OAI21 with output inverters, 14 devices.

=====  ==============================
Area   15.0144 um2
Size   5.520 x 2.720 um
Drive  1, up to 60 fF on SUM and COUT
=====  ==============================

====  =========  =================  =================
Pin   Direction  tt_025C_1v80 (fF)  ss_100C_1v60 (fF)
====  =========  =================  =================
A     input      3.289              3.254
B     input      3.565              3.514
COUT  output     max 60             max 60
SUM   output     max 60             max 60
VGND  ground
VPWR  power
====  =========  =================  =================

============  ============  ==================  =============
Corner        Leakage (nW)  Largest state (nW)  Largest state
============  ============  ==================  =============
tt_025C_1v80  0.2032        0.2322              A&B
ss_100C_1v60  1.585         1.770               A&B
============  ============  ==================  =============

The arcs are read at a load of 5.477 fF.

=====  ======  ============  ===============  ==========  ===============  ==========  ================  ================
Input  Output  Corner        Rise delay (ps)  Rise state  Fall delay (ps)  Fall state  Rise energy (fJ)  Fall energy (fJ)
=====  ======  ============  ===============  ==========  ===============  ==========  ================  ================
A      SUM     tt_025C_1v80  291.5            B           260.2            B           12.91             14.73
A      SUM     ss_100C_1v60  427.4            B           405.1            B           10.40             11.90
A      COUT    tt_025C_1v80  200.9            B           184.9            B           9.511             12.91
A      COUT    ss_100C_1v60  301.6            B           258.8            B           7.834             10.40
B      SUM     tt_025C_1v80  315.2            A           263.0            A           14.68             14.40
B      SUM     ss_100C_1v60  465.0            A           419.5            A           11.90             11.64
B      COUT    tt_025C_1v80  203.7            A           199.7            A           9.951             14.68
B      COUT    ss_100C_1v60  315.3            A           279.4            A           8.228             11.90
=====  ======  ============  ===============  ==========  ===============  ==========  ================  ================

The layout is drawn in ``build/pictures/wufas__ha_1.png``, which ``make`` writes and which is not
committed.

wufas__inv_1
------------

Inverters with their own tap column.

=====  ====================
Area   5.0048 um2
Size   1.840 x 2.720 um
Drive  1, up to 120 fF on Y
=====  ====================

====  =========  =================  =================
Pin   Direction  tt_025C_1v80 (fF)  ss_100C_1v60 (fF)
====  =========  =================  =================
A     input      2.385              2.343
Y     output     max 120            max 120
VGND  ground
VPWR  power
====  =========  =================  =================

============  ============  ==================  =============
Corner        Leakage (nW)  Largest state (nW)  Largest state
============  ============  ==================  =============
tt_025C_1v80  0.1934        0.3833              A
ss_100C_1v60  1.120         2.231               A
============  ============  ==================  =============

The arcs are read at a load of 7.746 fF.

=====  ======  ============  ===============  ==========  ===============  ==========  ================  ================
Input  Output  Corner        Rise delay (ps)  Rise state  Fall delay (ps)  Fall state  Rise energy (fJ)  Fall energy (fJ)
=====  ======  ============  ===============  ==========  ===============  ==========  ================  ================
A      Y       tt_025C_1v80  113.9            none        76.61            none        6.856             -0.7605
A      Y       ss_100C_1v60  136.7            none        103.5            none        5.639             -0.4037
=====  ======  ============  ===============  ==========  ===============  ==========  ================  ================

wufas__inv_2
------------

Inverters with their own tap column.

=====  ====================
Area   6.256 um2
Size   2.300 x 2.720 um
Drive  2, up to 240 fF on Y
=====  ====================

====  =========  =================  =================
Pin   Direction  tt_025C_1v80 (fF)  ss_100C_1v60 (fF)
====  =========  =================  =================
A     input      4.596              4.509
Y     output     max 240            max 240
VGND  ground
VPWR  power
====  =========  =================  =================

============  ============  ==================  =============
Corner        Leakage (nW)  Largest state (nW)  Largest state
============  ============  ==================  =============
tt_025C_1v80  0.3868        0.7667              A
ss_100C_1v60  2.237         4.458               A
============  ============  ==================  =============

The arcs are read at a load of 10.95 fF.

=====  ======  ============  ===============  ==========  ===============  ==========  ================  ================
Input  Output  Corner        Rise delay (ps)  Rise state  Fall delay (ps)  Fall state  Rise energy (fJ)  Fall energy (fJ)
=====  ======  ============  ===============  ==========  ===============  ==========  ================  ================
A      Y       tt_025C_1v80  95.97            none        63.69            none        11.98             -2.842
A      Y       ss_100C_1v60  113.3            none        88.46            none        9.701             -1.962
=====  ======  ============  ===============  ==========  ===============  ==========  ================  ================

wufas__tap
----------

A 0.46 um slice with one p-tap and one n-tap.

====  ================
Area  1.2512 um2
Size  0.460 x 2.720 um
====  ================

====  =========  =================  =================
Pin   Direction  tt_025C_1v80 (fF)  ss_100C_1v60 (fF)
====  =========  =================  =================
VGND  ground
VPWR  power
====  =========  =================  =================

============  ============  ==================  =============
Corner        Leakage (nW)  Largest state (nW)  Largest state
============  ============  ==================  =============
tt_025C_1v80  0
ss_100C_1v60  0
============  ============  ==================  =============

It has no timing arcs, because it has no output.

wufas__end
----------

End slice with taps and a carry line across both edges.

====  ================
Area  1.2512 um2
Size  0.460 x 2.720 um
====  ================

=====  =========  =================  =================
Pin    Direction  tt_025C_1v80 (fF)  ss_100C_1v60 (fF)
=====  =========  =================  =================
CARRY  input      0.07192            0.07192
VGND   ground
VPWR   power
=====  =========  =================  =================

============  ============  ==================  =============
Corner        Leakage (nW)  Largest state (nW)  Largest state
============  ============  ==================  =============
tt_025C_1v80  0             0                   !CARRY
ss_100C_1v60  0             0                   !CARRY
============  ============  ==================  =============

It has no timing arcs, because it has no output.

wufas__mcap
-----------

MOS capacitor leaf, a pfet in an n-well of its own tied to IN.

It has no timing views, because it holds no logic.

====  ================
Area  5.082 um2
Size  2.420 x 2.100 um
====  ================

===  =========
Pin  Direction
===  =========
IN   inout
X    inout
===  =========

wufas__chain16_fa28
-------------------

It has no timing views, because it is a test structure whose delay its own bench measures.

====  ==================
Area  402.886 um2
Size  148.120 x 2.720 um
====  ==================

====  =========
Pin   Direction
====  =========
CIN   input
COUT  output
VGND  ground
VPWR  power
====  =========

wufas__chain16_fa13
-------------------

It has no timing views, because it is a test structure whose delay its own bench measures.

====  ==================
Area  1086.04 um2
Size  199.640 x 5.440 um
====  ==================

====  =========
Pin   Direction
====  =========
CIN   input
COUT  output
VGND  ground
VPWR  power
====  =========

wufas__chain16_fa26
-------------------

It has no timing views, because it is a test structure whose delay its own bench measures.

====  ==================
Area  583.059 um2
Size  214.360 x 2.720 um
====  ==================

====  =========
Pin   Direction
====  =========
CIN   input
COUT  output
VGND  ground
VPWR  power
====  =========
