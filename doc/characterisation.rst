Characterisation
================

``python -m wufas.characterize`` (``make characterise``) writes one Liberty file
per corner from the netlists that ``signoff extract`` writes, simulated in
ngspice with the kit's combined models. The numbers it uses (corners, slew and
load index, thresholds) are in *Specification*.

Jobs
----

A job is one cell at one corner: one ngspice process with one thread, working
in ``build/char/CORNER/CELL/``. Its deck holds every arc of the cell, so the
kit's models load once per job. Jobs run in parallel over the cores (``JOBS``
in the Makefile). Each prints a progress line whenever it has finished the runs
from one starting input state (every 75 transients or so in a full adder), and
one line when it ends. The job's folder gets
a copy of the kit's ngspice start-up file as ``.spiceinit``, whose
``ngbehavior=hsa`` decides the model bin of a device that sits on a bin border.
signoff's sessions read the same setting. Without it, fa13's majority nfet (two
fingers of W = 1 um, on such a border) took the other bin at ss and its COUT
rose 35 ps sooner than in signoff's runs. A job

#. takes the leakage of every input state from an operating point,
#. runs one transient for each input, side state, edge and grid point, with the
   switching input a straight ramp and every output loaded by the grid's load,
#. measures, from that one transient, the delay and slew of every output the
   input moves, the supply's energy and the input's charge.

The transient runs for a window sized from the corner's output resistance and
the load (``R_OUT`` and ``T_CELL`` in the characteriser). A point whose output
has not settled within 10% of its rail by then is run once more, at least four
times as long and no shorter than the cell's own settling time, and if it still
has not settled the job stops with an error naming the
cell, the arc and the grid point. A figure ngspice cannot measure stops the job
the same way, so no table ever holds a zero or a skipped point.

The first run of a point takes a largest step of a fiftieth of the input's
ramp, and never less than 2 ps. That is 50 ps at the 1.5 ns slew, where SUM and
COUT of the adders switch in 40 to 50 ps once the input crosses their
threshold, and ngspice's own step control does not shorten the step there,
because a 0.5 fF node holds far less charge than its charge tolerance. So each
run also reports the largest step that touched each output's edge from 20% to
80%. Where that step is longer than a twentieth of the edge's slew, the point
is run again with a largest step of a thirtieth of the slew. The first run's
slew can be up to twice the true one, so a point whose finer run is still
coarse is run once more at a step taken from the finer slew. A finer run stops
two slews after the last output edge, and its delays and slews replace the
first run's. The final levels, charges and energy stay those of the first run, which
covers the whole window. If the shorter window cuts an edge, the point is run
once more over the whole window, and a point whose edge still spans fewer than
20 steps after three finer runs stops the job. Each job's ``result.json``
counts the points it ran again (``refined``). In the characterisation of
commit daa5f19 they were 29% to 50% of a full adder's 600 points, most of them
at the two slowest slews, and *CI budget* gives what they cost.

Tables
------

Each arc has one timing group and one internal-power group for each side
state, with its ``when``. The internal energy of a transient is the supply's
energy less leakage over the window and less C V^2 for each output that rises.
Where one input moves both outputs, the energy is shared equally between them.
Input capacitance is the input's charge over the swing at the second slew and
the least load, averaged over the side states.

Cells with a floating node (X of the capacitive-majority adders) need its
power-up level for each input state. The job measures these first, in a short
ngspice session of its own: for each of the eight states it ramps the supply
and the high inputs from 0 V over 1 ns with every node at 0 V (``uic``) and
reads X 20 ns later. It then groups its transients by starting state and sets
X by ``.ic``, with one ``alterparam`` and ``reset`` per group, because ngspice
starts such a node at 0 V in every analysis after the first and reads a
``.ic`` once per session (DR-2 and DR-10 in *Design review*). The levels go
into the job's ``result.json``.

=======  ===============  ===============
Inputs   X, tt_025C_1v80  X, ss_100C_1v60
=======  ===============  ===============
000      0.272 V          0.273 V
001      0.568 V          0.549 V
010      0.561 V          0.542 V
011      0.811 V          0.762 V
100      0.561 V          0.543 V
101      0.812 V          0.762 V
110      0.803 V          0.754 V
111      1.277 V          1.144 V
=======  ===============  ===============

These are fa13's levels from its extracted netlist. A fresh session's own
operating point at inputs 110, where ngspice falls back to a ramp of its own,
gives the same X within 0.4 mV at tt, and a unit test holds the two within
5 mV. The 000 level is the ``start`` that signoff's logic check gets for X.

A cell can carry its own unloaded delay in place of ``T_CELL`` and its own
settling time for the second run. fa13 has 4 and 12 ns at tt and 8 and 24 ns
at ss, because in the one-high states the pass pfet pulls SUM_N down only
slowly and SUM then takes about 10 ns at tt to come within 10% of VPWR.

A delay may be negative. With the slowest input ramp, fa13's SUM falls from
111 to 011 while A is still above half the supply. We read this as the 111
pull-down weakening as A falls, so that the pass device wins before A reaches
its midpoint. The job keeps such a delay
when the output's crossing comes after the input began to move, and it still
refuses a slew that is not positive.

Verilog
-------

``python -m wufas.verilog`` writes ``cells/NAME.v`` from the typical Liberty
file. Each ``specify`` delay is the slowest side state's delay at the second
slew and second load of the grid.

Cross-checks
------------

Signoff simulates delays, slews, capacitance, energy and leakage again. The
unit tests in ``tests/test_crosscheck.py`` also hold one point of each kind to
a second source.

=======================  ===================================================
Figure                   Second source
=======================  ===================================================
fa28 A to SUM and COUT   ``benches/check_fa28_arc.sp``, written apart from
delay and slew           the characteriser, within 3%
inv_1 input capacitance  gate area times the oxide capacitance plus overlap,
                         2.45 fF by hand, within 15%
inv_1 rising edge        C V^2 of the largest load, within 0 to 15% above
energy
end slice CARRY          the sum of the extracted capacitors on CARRY,
capacitance              within 1%
fa13 power-up level of   a fresh session's operating point, within 5 mV
X at inputs 110
ha_1 A to SUM and COUT   the same run at a 1 ps step, within 1% (slew) and
at 1.5 ns, after the     0.5 ps (delay)
finer runs
=======================  ===================================================

The table points rows of *Specification* hold every delay and slew entry at
the slowest slews and lightest loads to a second simulation, written apart
from the characteriser. Its own figure for fa26's CIN to SUM fall slew at
1.5 ns and 0.5 fF is held to ``benches/check_fa26_sum_slew.sp`` at a 2 ps
step within 2% in its unit tests.
