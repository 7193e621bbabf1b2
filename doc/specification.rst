Specification
=============

A Wufas cell is signed off when it meets the numbers below on the netlist that
``signoff extract`` writes from its layout, at every corner listed here. They
are written for signoff in ``signoff/wufas.limits.toml``. The slice's geometry
(height, rails, wells, tracks and pins) is given in *Slice template*.

Corners
-------

The library is specified at tt_025C_1v80 and ss_100C_1v60 only. Every cell is
characterised and every specification row is checked at both corners, and
each corner has its own Liberty file, written by the characteriser.

============== ======= ========== =========== =========================
Corner         Process Supply (V) Temperature Liberty
============== ======= ========== =========== =========================
tt_025C_1v80   tt      1.80       25 C        lib/wufas__tt_025C_1v80.lib
ss_100C_1v60   ss      1.60       100 C       lib/wufas__ss_100C_1v60.lib
============== ======= ========== =========== =========================

The corners ff_n40C_1v95, tt_025C_1v20 and tt_025C_0v80 are added once their
characterisation fits the CI time. Until then they stand in the pending list.
The 10-transistor adder fails its function at 1.2 V and 0.8 V in schematic
decks, and at 1.2 V the output inverter of the published 13-transistor adder
reads a low SUM_N as a high, so both will be listed misses at those corners.

The slices abut ``sky130_fd_sc_hd`` cells, whose own corners reach further,
but the kit's range is not ours. fa13's majority decision fails at ff 1.95 V
100 C, and its SUM is slower below 100 C than its ss_100C_1v60 tables, so
those tables do not bound it at lower temperatures.

Characterisation
----------------

Liberty tables are simulated with ngspice on the extracted netlist, with the
kit's combined device models.

=================== ====================================================
Item                Value
=================== ====================================================
Delay               input at 50% of supply to output at 50% of supply
Slew                20% to 80% of supply
Input driver        straight ramp
Time step           every output edge from 20% to 80% spans at least 20
                    steps
Input slew index    5 points, 0.01 ns to 1.5 ns
Load index          5 points, 0.5 fF to the cell's own limit
Arcs                every input to every output it can change, one timing
                    group for each side state with its ``when``
Also                pin capacitance, internal energy of each pin, leakage
                    for every input state
=================== ====================================================

Specification rows
------------------

Each row's figure is printed by a testbench under ``benches/`` and must hold at
both corners on the extracted netlist. A row whose bench or cell does not exist
yet fails, so it stands in the pending list until both are built.

==================== ========================= ============================
Row                  Figure                    Limit
==================== ========================= ============================
majority_margin      xbench.margin_mv          mean - 3 sigma at least 0 mV
mcap_c0              mcap.c0_ff                at least 2 fF
mcap_chalf           mcap.chalf_ff             at least 2 fF
mcap_cfull           mcap.cfull_ff             at least 2 fF
swing_fa10_sum_low   swing.fa10_sum_low_pct    at most 50%
swing_fa10_sum_high  swing.fa10_sum_high_pct   at least 50%
swing_fa10_cout_low  swing.fa10_cout_low_pct   at most 50%
swing_fa10_cout_high swing.fa10_cout_high_pct  at least 50%
swing_fa15_sum_low   swing.fa15_sum_low_pct    at most 50%
swing_fa15_sum_high  swing.fa15_sum_high_pct   at least 50%
swing_fa15_cout_low  swing.fa15_cout_low_pct   at most 50%
swing_fa15_cout_high swing.fa15_cout_high_pct  at least 50%
ring_carry           ring.carry_error_pct      -10% to +10%
fa13_sum_000         levels_fa13.sum_000_pct   at most 10%
fa13_cout_000        levels_fa13.cout_000_pct  at most 10%
fa13_sum_111         levels_fa13.sum_111_pct   at least 90%
fa13_cout_111        levels_fa13.cout_111_pct  at least 90%
fa13_sum_low         levels_fa13.sum_low_pct   at most 10%
fa13_sum_high        levels_fa13.sum_high_pct  at least 90%
fa13_cout_low        levels_fa13.cout_low_pct  at most 10%
fa13_cout_high       levels_fa13.cout_high_pct at least 90%
fa13_idd_000_tt      levels_fa13.idd_000_ua    at most 20 uA, tt only
fa13_idd_000_ss      levels_fa13.idd_000_ua    at most 12 uA, ss only
fa13_idd_111_tt      levels_fa13.idd_111_ua    at most 64 uA, tt only
fa13_idd_111_ss      levels_fa13.idd_111_ua    at most 40 uA, ss only
table_points_fa28    points_fa28.worst_excess  at most 1
table_points_fa26    points_fa26.worst_excess  at most 1
table_points_fa13    points_fa13.worst_excess  at most 1
table_points_ha      points_ha.worst_excess    at most 1
table_points_inv1    points_inv1.worst_excess  at most 1
table_points_inv2    points_inv2.worst_excess  at most 1
==================== ========================= ============================

The margin row uses 30 mismatch samples at each corner, and a stretch row
prints the sigma of the threshold beside it. The swing rows and the fa13
level rows are percentages of the corner's supply.

Majority decision margin
~~~~~~~~~~~~~~~~~~~~~~~~

In the capacitive-majority adders (fa13 and fa15) the three inputs
couple onto the floating node X, and the majority inverter decides. Let X1 be
the highest level of X with one input high (over the three such states), X2
the lowest level with two inputs high, and Vth the level of X at which the
majority inverter's output crosses half the supply. The margin is ::

    margin = min(Vth - X1, X2 - Vth)

and the X bench prints it in mV for each cell and each mismatch sample. The
row holds when the mean over 30 mismatch samples with fixed seeds, less three
standard deviations, is not below zero.

The margin is signed on purpose. A threshold above X2 or below X1 makes the
inverter decide wrongly for some input, and that sample then gives a negative
margin which pulls the mean down. An unsigned distance would report such a
sample as a healthy positive number. With one capacitor halved, X1 rises and
X2 falls, but that costs only 60 mV of margin at tt and 44 to 57 mV at ss in
a schematic deck (*Design review of the plan*, finding DR-11), against a mean
less three sigma of 63.5 mV at tt and 31.8 mV at ss (*Capacitive majority*).
This row would catch the
fault at ss at best and lose it once the inverter is resized for the wiring
on X. The halved-leaf fault on fa13 is therefore aimed
at the leaf-ratio row of the margins study, whose limit comes from how
closely the drawn leaves match over mismatch samples. Neither the row nor the
fault exists yet.

The row reads the spread of the margin itself, which holds both the
threshold's spread and the divider's. When the threshold sits near the
window's centre, the smaller of the two distances spreads less than the
threshold does, so the X bench prints each sample's threshold beside its
margin, and the stretch row ``majority_threshold_sigma`` prints its sigma. No
binding row holds the margin to three sigma of the threshold alone, because a
row compares one figure with a fixed limit, and that stands in the pending
list.

Capacitor leaf
~~~~~~~~~~~~~~

``wufas__mcap`` is measured with X held by a source at 0 V, half the supply
and the full supply, while its input ramps from 0 V to the supply over 1 us.
Its capacitance at each bias is the charge into X's source over the input's
swing, in fF, and must be at least 2 fF at both corners. At this floor the X
bench still kept its margin in a sweep of narrower leaves, so the rows make
sure that the drawn leaf couples, and the X bench judges whether it couples
enough.

Stated swing
~~~~~~~~~~~~

The 10-transistor adder and the published 15-transistor adder do not reach the
rails, so each states the highest low level and the lowest high level of SUM and
COUT, as a percentage of the corner's supply. The swing bench drives each input
through ``wufas__inv_1`` and loads each output with the inputs of a copy of the
same cell. It visits all 56 ordered transitions between the 8 input vectors,
holds each vector for 6 ns (the step of signoff's logic check for a cell with
no Liberty), and reads the levels at the end of each step.

Until these levels have been measured, every bound is the supply's midpoint,
which only says that each output sits on the correct side of it. The measured
levels then become the stated swing and tighten these bounds, and the cells'
``levels`` setting takes the same numbers.

====== ====== ============ ============ ============
Cell   Output Corner       Highest low  Lowest high
====== ====== ============ ============ ============
fa10   SUM    tt_025C_1v80 not measured not measured
fa10   SUM    ss_100C_1v60 not measured not measured
fa10   COUT   tt_025C_1v80 not measured not measured
fa10   COUT   ss_100C_1v60 not measured not measured
fa15   SUM    tt_025C_1v80 not measured not measured
fa15   SUM    ss_100C_1v60 not measured not measured
fa15   COUT   tt_025C_1v80 not measured not measured
fa15   COUT   ss_100C_1v60 not measured not measured
====== ====== ============ ============ ============

13T levels and static current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the published 13-transistor adder the correction networks win a fight
against the pass pfet at 000 and 111, which never turns off. The cell is a row
cell at tt and ss only because SUM and COUT still settle within 10% of their
rails there, which is the swing a row cell must reach and the same bound as
signoff's logic check. The level bench ``levels_fa13`` prints both outputs at
000 and 111, where the fight is, and the highest low and lowest high of each
over all eight input states. A low is its distance above VGND in percent of
the supply, and a high is its level in percent of the supply, so one limit of
10% or 90% serves both corners.

The fight draws a static current, which the cell's Liberty leakage states.
Its limits are absolute and set for each corner, because a rule that compares
000 and 111 with the other six states depends on the majority inverter's size
(R3-3 and R3-4 in *Design review*). Each limit is the schematic level bench's
figure at that corner (*Majority adder levels*: 17.4 and 57.5 uA at tt 1.8 V,
10.7 and 36.1 uA at ss 1.6 V 100 C) plus 10%, rounded up to a whole uA. The
10% covers the level bench's own spread, whose currents moved by up to 9% with
what else its deck held (*Cells*, section *Majority adders*). A wider
correction network or a stronger COUT inverter draws more and fails the row.

Liberty table points
~~~~~~~~~~~~~~~~~~~~

signoff's arcs check re-simulates one grid point of each table and its sharp
bends. The table points rows hold every other entry where a coarse time step
shows first, at the slowest input slew (1.5 ns) with the two lightest loads
and at the next slew (0.4288 ns) with the lightest load. For each cell with
timing arcs, ``python3 -m wufas.study.table_points`` reads every timing group
of the corner's Liberty file and runs each of its arcs at those three points
on signoff's extracted netlist, in ngspice with a largest step of 2 ps. It
starts each run from the operating point of its starting state, with fa13's X
at its power-up level, as the tables are taken. Each delay and slew entry must
lie within 5% or 2 ps of ngspice, the tolerance of the arcs check. The bench
prints the worst error over that allowance (``worst_excess``, so 1 is the
limit), the count of entries and the count of misses, and writes every entry
to ``table_points.csv`` in its run folder.

Ring against the carry arc
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each ring holds N = 31 slices of one adder with A XOR B held high, closed from
COUT to CIN through ``wufas__inv_1``. The ring bench prints, for each ring, ::

    carry_error_pct = 100 * (T / (2 N) - t_arc) / t_arc

in percent, where T is the ring's period and t_arc is the mean of the rising
and falling CIN to COUT delays in the same corner's Liberty file, read at the
input slew and load that the ring presents. Each value must lie within 10% of
the arc at both corners. The closing inverter adds about 1/N of its own delay
to each half period, which stays well inside the tolerance while the inverter
is about as fast as one carry stage.

The row covers the adders whose COUT is driven by a gate (fa28, fa26 and
fa13). The 10-transistor adder passes its carry through one device per
bit, so its ring is an RC ladder and Liberty has no carry arc for it. Its ring
is compared with a second simulation instead, and the Liberty comparison stays
in the pending list as a miss.
