CI budget
=========

CI must end within 60 minutes on 2 cores. ``.ci/run`` prints the wall time of
each step, and no step fails for its time, because every limit in the project
is set by count, not by seconds.

Measured
--------

Run: ``env -u HOME CI=true taskset -c 0,1 bash .ci/run`` on a clean clone of
commit 35ce973 (the characteriser's finer runs, the table points rows and the
characteriser fault), on an 8-core machine held to two cores, with nothing
else running on the remaining six. It passed in 2553 s (42.5 min) and ended
with ``SIGNOFF OPEN``.

============  ==========  ====================================================
Step          Time (s)    Contents
============  ==========  ====================================================
install       2           the tool checks; ``make deps`` installs gdstk and
                          pytest
deps          0           the same step in ``make test``, already stamped
layouts       9           GDS, .mag and LEF of nine cells and the fa28, fa13
                          and fa26 chains
extract       7           ``signoff extract`` of the same and of
                          sky130_fd_sc_hd__fa_1
characterise  872         fourteen jobs, two at a time, with every point whose
                          output edge spans fewer than 20 steps run again
verilog       0           Verilog models from this run's typical Liberty file
datasheet     11          the datasheet and the three adders' pictures
comparison    54          the comparison study of fa26, fa28, fa13 and fa_1 at
                          1.8, 1.2 and 0.8 V, two sessions at a time, each
                          with its waveform cross-check
unit          391         627 unit tests and one listed miss, of which the
                          fresh-session re-simulation of fa13 (48 sessions)
                          and the chain decks take most
block         86          the registered block with 36 flip-flops, its
                          netlist and placement checks, and OpenSTA at tt and
                          ss beside the hand sums
signoff       1121        ``signoff run``, whole; spec 1039 s, arcs 656 s and
                          logic 657 s run side by side, and the nine faults
                          81 s
total         2553        wall time of the whole script
============  ==========  ====================================================

The finer runs took characterisation from 521 s to 872 s. The jobs of this
run, each on one core, took 181 and 231 s for fa26 (tt and ss), 238 and
254 s for fa28, 260 and 380 s for fa13 and 33 and 46 s for the half adder. Spec
took 1039 s against 800 s in the run before. The twelve table points runs
took 180 s of CPU together when run alone with ``signoff sim`` on commit
2845f61. The run before, on commit
e2112da (the hvtp strip, the registered block, the 26T adder, the half adder
and the 26T chain), took 1863 s with little other work on the other six cores
(characterise 521 s, unit 339 s, signoff 840 s).

The same command took 1864 s on commit 2ffb514, before the new cells, and
1979 s on commit 06775c7, before the datasheet, each with ngspice and flow
work on the other cores. The new cells cost less than that noise, so the
measured total gives no line for each of them. fa26's characterisation jobs
took 133 and 217 s on one core, and the half adder's 25 and 37 s.

The run before the hvtp strip, on commit ef70b85, took 2704 s on the same
kind of machine held to two cores (characterise 784 s, unit 530 s, signoff
1214 s). The cells and checks did not get cheaper in between, and we have not
found what made that run slower, so both figures are kept and the larger one
is the planning figure.

The fa13 chain's logic check took about 6.8 min a corner on one core when it
was first run (80 ns vectors, 2.56 us simulated), and its chain bench about
110 s a corner. The comparison study took 96 s on two cores by itself at
commit 96ad0a3 (50, 47 and 48 s for the three sessions). A session holds
about 18 000 time points whatever its period, so a supply costs about the
same at every voltage.

An earlier run of the same command on commit b5dc119, before the comparison
was added, took 3293 s. Its characterisation (1173 s) and unit tests (725 s)
shared their two cores with other ngspice work for part of the run, so that
figure is not a budget line.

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
