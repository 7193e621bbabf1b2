CI budget
=========

CI must end within 60 minutes on 2 cores. ``.ci/run`` prints the wall time of
each step, and no step fails for its time, because every limit in the project
is set by count, not by seconds.

Measured
--------

Run: ``env -u HOME CI=true taskset -c 0,1 bash .ci/run`` on a clean clone of
commit dc76eeb, on an 8-core machine held to two cores, with other work on the
remaining cores. It passed in 2519 s (42 min).

============  ==========  ====================================================
Step          Time (s)    Contents
============  ==========  ====================================================
install       9           pip install of the package, gdstk and pytest
layouts       7           GDS, .mag and LEF of seven cells and the fa28 chain
extract       6           ``signoff extract`` of the same
characterise  877         ten jobs, two at a time; fa13's two jobs take 6 and
                          8 min on one core
verilog       1           Verilog models from the typical Liberty file
unit          582         276 unit tests and one listed miss, of which the
                          fresh-session re-simulation of fa13 (48 sessions)
                          and the stacked DRC trial take most
block         102         the routed block, its netlist and placement checks
signoff       935         ``signoff run``, whole; spec 894 s (the X bench with
                          30 samples at two corners, the chain bench), arcs
                          611 s and logic 565 s run side by side, the fa28
                          chain's logic taking 4.6 min a corner
total         2519        wall time of the whole script
============  ==========  ====================================================

The commits after dc76eeb add the fa13 margin bench (30 samples at two
corners, 52 and 54 s on 2 cores by itself) and the fa13 level bench (about
4 s a corner). The fa13 chain is not built (see ``signoff/pending``), because
its logic check would need vectors about six times as long as the fa28
chain's.

The comparison step (``make comparison``) runs all three supplies, one ngspice
session each. At commit 96ad0a3, held to two cores (``taskset -c 6,7``, two
sessions at a time), the sessions took 50 s at 1.8 V, 47 s at 1.2 V and 48 s
at 0.8 V, and the step 96 s. A session holds about 18 000 time points whatever
its period, so a supply costs about the same at every voltage.

The characterisation jobs of an earlier run (commit cf127f4), each on one
core:

==============  ==============  ===========  ========
Cell            Corner          Transients   Time (s)
==============  ==============  ===========  ========
wufas__fa28_1   tt_025C_1v80    600          188
wufas__fa28_1   ss_100C_1v60    600          270
wufas__inv_1    tt_025C_1v80    50           11
wufas__inv_1    ss_100C_1v60    50           10
wufas__inv_2    tt_025C_1v80    50           11
wufas__inv_2    ss_100C_1v60    50           13
==============  ==============  ===========  ========

Each job spends about 7 s loading the kit's models. A fa28 transient takes
0.30 s at tt and 0.44 s at ss, slower than the plan's 0.1 to 0.3 s, because
every window is sized for the largest load of its corner's slowest path. The
step fits its 15-minute line today. With the plan's five full adders at 600
transients each, two corners come to about 39 core-minutes, or about 19.5 min
on 2 cores, which would miss the line by about 4.5 min. A window fitted to
each point's own delay is the first remedy, and the projection stands in
``signoff/pending`` until it is met.

Planned
-------

The plan's lines are estimates from schematic decks. The last three lines were
added after the second review (R2-6 in *Design review*). They are arithmetic
from the plan's own figures, and nothing has been run for them yet.

======================================================  ================
Step                                                    Budget (min)
======================================================  ================
install and layouts                                     3
signoff extract                                         2
characterisation, 2 corners                             15
routed block                                            6
unit tests                                              2
studies (X bench, comparison at 3 supplies)             8
signoff run                                             20
margins study, 4 adders at 5 corners, one supply        4.4 to 8.8
16-bit chains, 5 adders at 2 corners                    about 1.5
31-slice rings, 5 adders at 2 corners                   about 3
total                                                   65 to 69
======================================================  ================

The margins line is 20 adder-corner runs of all 56 transitions at 0.44 to
0.88 core-minutes each (the plan's 0.8 V comparison session divided by its
eight adders), on 2 cores. The chain and ring lines assume one transient per
macro and corner of 10 to 20 s after the kit's models load (about 7 s each).
The total is over the 60-minute limit by 5 to 9 minutes, so the budget stays in
``signoff/pending`` (``wufas-review:R2-6``) until a faster characteriser or
shared simulation sessions bring the measured total under it.
