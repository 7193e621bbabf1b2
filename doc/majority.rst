Capacitive majority
===================

In the majority adders three capacitor leaves couple A, B and CIN onto a
floating node X, and the majority inverter reads X as COUT_N. X touches only
gate oxide, so its charge is set at power-up and X then follows the inputs
through the leaves. The cell works when the inverter's threshold lies between
X1, the highest level of X with one input high, and X2, the lowest with two.
The margin is the threshold's distance inside that window, negative outside it
(see *Specification*, *Majority decision margin*).

Chosen leaf and inverter
------------------------

``wufas__mcap`` is one pfet, W = L = 1 um, in an n-well of its own that is tied
to its input. Source, drain and well are IN and the gate is X, so the gate
couples X to IN in every state and X still touches only gate oxide. The
majority inverter keeps to L = 0.15 um: one 2.0/0.15 um nfet against four
0.42/0.15 um pfets in series, which puts its threshold near the middle of the
leaf's window at both sign-off corners with little gate area on X.

The drawn leaf is a block of 2.42 x 2.10 um with its n-tap beside the device.
The X bench (``benches/xbench.sp``) runs it after extraction with this
inverter in every CI run. Run: ``signoff run signoff/wufas.toml --only spec``
on the commit that added this table, 30 mismatch samples at each corner.

==============  ===========  ===========  ==============  ===============
Corner          Margin mean  Margin       Mean less       Threshold
                (mV)         sigma (mV)   3 sigma (mV)    sigma (mV)
==============  ===========  ===========  ==============  ===============
tt_025C_1v80    94.4         10.3         63.5            10.2
ss_100C_1v60    61.5         9.9          31.8            9.8
==============  ===========  ===========  ==============  ===============

The mean margin is above three sigma of the threshold at both corners (94.4
against 30.6 mV and 61.5 against 29.4 mV). The leaf's capacitance from input
to X is 4.96 to 7.52 fF over the two corners and three biases of X (the mcap
rows of *Specification*).

Margin on fa13's own X
----------------------

The X bench wires its leaves and inverter ideally. On the drawn fa13, X also
carries 2.92 fF of wiring (*Cells*, section *wufas__fa13_1*), and the
majority pull-down is drawn as two 1.0 um fingers. The margin bench
(``benches/margin_fa13.sp``) therefore runs the extracted ``wufas__fa13_1``
itself and reads everything on its own X.

The first operating point of the session falls back to optran and leaves X at
the sample's power-up level for inputs 000. The transient starts from that
level by ``.ic`` after a ``reset``, and the inputs then walk through all
eight states one input at a time, with X read at the end of each 50 ns state.
X holds its charge, so each level is the one that a power-up in that state
gives. For the threshold, B is ramped over 1 us
from 001 to 011 and back, and X is read where COUT_N crosses half the supply.
On the way up X reads a little high and on the way down a little low, because
COUT_N lags the ramp. The mean of the two crossings is taken as the threshold.
The post script (``python3 -m wufas.study.xbench --ramp``) refuses a log in
which the two crossings are more than 10 mV apart or in which X at 001 has
moved by more than 1 mV over the two ramps. In the runs below they were 1.0
to 2.6 mV apart, and X moved by less than 0.07 mV.

Run: ``taskset -c 4,5 signoff sim signoff/wufas.toml margin_fa13 --corner
tt_025C_1v80 --samples 30 -j 2`` and the same at ``ss_100C_1v60``, on commit
1ad105a. Each corner took 52 to 54 s of wall time on the two cores. The leaf
bench's figures from the table above are given beside them.

==============  ===========  ===========  ===========  ===========  ===========
Corner,         Margin mean  Margin       Margin       Mean less    Threshold
bench           (mV)         sigma (mV)   least (mV)   3 sigma      sigma (mV)
                                                       (mV)
==============  ===========  ===========  ===========  ===========  ===========
tt, fa13        90.3         11.3         59.0         56.3         12.1
tt, leaf        94.4         10.3                      63.5         10.2
ss, fa13        64.3         10.5         34.7         32.9         11.7
ss, leaf        61.5         9.9                       31.8         9.8
==============  ===========  ===========  ===========  ===========  ===========

The row ``fa13_margin`` holds at both corners, so the inverter keeps its
size. In every sample X1 is the level at 001 and X2 the level at 110, and the
threshold lies nearer X1. The mean levels are within 2.1 mV of the power-up
levels of *Characterisation* in all eight states at both corners. The table
gives the means over the 30 samples, with the X bench's from the same seeds in
``signoff run signoff/wufas.toml --only spec`` on the same commit:

==============  =====  ======  ======  ======
Corner          Bench  X1 (V)  Vth     X2 (V)
                               (V)
==============  =====  ======  ======  ======
tt_025C_1v80    fa13   0.568   0.658   0.803
tt_025C_1v80    leaf   0.556   0.650   0.806
ss_100C_1v60    fa13   0.549   0.613   0.755
ss_100C_1v60    leaf   0.540   0.601   0.760
==============  =====  ======  ======  ======

On fa13 the window moves up at its lower edge by 10 to 12 mV and down at its
upper edge by 3 to 5 mV. X1 is the level at 001 because CIN has the most
wiring to X (0.39 fF, against 0.28 and 0.27 fF for A and B), which puts X
about 7 mV higher at 001 than at 010 or 100. The threshold moves up too, by
8 mV at tt and 12 mV at ss. The kit's models are binned by width, and the
drawn pull-down is two 1.0 um fingers where the X bench's copy is one 2.0 um
nfet. At tt without mismatch the two fingers give a threshold 13 mV higher
(DC sweeps of the two copies in scratch decks, not kept, 0.6620 against
0.6488 V). The two shifts nearly cancel, and the margin moves by less than
5 mV at either corner.

The unit test ``test_fa13_margin_against_a_dc_threshold_and_the_power_up_levels``
runs the bench at tt without mismatch. It holds the bench's threshold to a DC
sweep of a copy of the drawn inverter within 2 mV, and the bench's margin
within 5 mV to the one computed from that threshold and the power-up levels of
*Characterisation* (X1 0.568 V at 001, X2 0.803 V at 110). On the commit that
added this text it gave 0.6621 V against 0.6620 V, and a margin of 93.9 mV
against 94.0 mV.

Other corners
-------------

The same bench at every process corner and supply, at 25 C, printed but not
bound. Run: ``signoff sim signoff/xbench_corners.toml xbench -j 5`` on the
commit that added this table, 30 mismatch samples at each point, means and
sigmas taken from the runs' logs.

=======  ======  ==========  ==========  ============  ==========
Process  Supply  Margin      Margin      Threshold     Margin
         (V)     mean (mV)   least (mV)  3 sigma (mV)  > 3 sigma
=======  ======  ==========  ==========  ============  ==========
tt       1.8     94.4        73.2        30.6          yes
tt       1.2     35.9        17.7        26.1          yes
tt       0.8     32.8        15.5        25.9          yes
ss       1.8     113.2       93.6        30.0          yes
ss       1.2     42.8        24.8        26.2          yes
ss       0.8     34.1        16.9        25.8          yes
ff       1.8     75.1        53.4        31.1          yes
ff       1.2     27.1        10.0        26.1          yes
ff       0.8     29.8        12.9        25.7          yes
sf       1.8     59.5        38.3        29.8          yes
sf       1.2     84.8        70.8        26.2          yes
sf       0.8     51.4        33.0        25.7          yes
fs       1.8     114.8       99.3        31.3          yes
fs       1.2     -15.0       -32.6       26.4          no
fs       0.8     -43.4       -60.7       25.9          no
=======  ======  ==========  ==========  ============  ==========

At fs the threshold moves up towards X2 as the supply falls, and at 1.2 V and
0.8 V it lies above the window, so COUT would be wrong for two high inputs.
These two points stand in ``signoff/pending`` as misses. ff at 1.2 V clears
three sigma by 1 mV.

Candidates
----------

Each candidate was run at schematic level with the inverter that gave it the
best margin, at tt, ss, ff, sf and fs (25 C) and at 1.8, 1.2 and 0.8 V, and at
ss 1.6 V 100 C. These inverters had longer gates than the request allows, so
the chosen leaf was sized again at L = 0.15 um above (finding R4-4 in *Design
review*). The threshold's sigma is over 30 mismatch samples at tt 1.8 V. The
areas are estimates from the rule table for three leaves, not drawn layouts. A
leaf with an n-well of its own needs a double-height slice (finding R2-1), so
its area is given at 5.44 um height.

==============================  ===========  ============  ===========  =========
Leaf (W = L, um)                Inverter     Margin, tt    3 sigma      Area of
                                n, p (um)    1.8 / ss 1.6  (mV)         three
                                             V 100 C (mV)               (um2)
==============================  ===========  ============  ===========  =========
nfet and pfet in parallel, 1    0.42/0.15,   74 / 26       130          25.5
                                0.42/0.15
nfet and pfet in parallel, 2    1.0/0.3,     16 / 49       17           60.4
                                1.0/0.3
pfet in a well tied to its      2.0/0.3,     111 / 83      15           44.9
input, 1                        0.42/0.6
pfet in a well tied to its      2.0/0.3,     138 / 111     15           58.8
input, W 2, L 1                 0.42/0.6
three pfets sharing one well    0.42/1.5,    112 / 45      19           39.8
that is X, 1                    3.0/0.15
MIM capacitor, 3 x 3            0.42/1.0,    169 / 192     14           over the
(outside the device set)        3.0/0.3                                 slice
==============================  ===========  ============  ===========  =========

No leaf that fits a 2.72 um row meets the margin: the pair leaves fall short
at one of the two sign-off corners with every inverter tried (ten on each).
Both well leaves meet it at both corners. The X-well leaf is about 5 um2
smaller by estimate, but its well is X itself, so the n-well's junction to the
substrate sits on X and gives it a leakage path to VGND that the power-up
method of our decks does not model. We chose the input-well leaf, whose X
keeps no junction, and take the estimated 13% of area.

With the longer-gate inverter of the study, the input-well leaf kept a
positive margin at all 16 points run, lowest 15 mV (fs, 1.2 V), 18 mV (sf,
0.8 V) and 22 mV (fs, 0.8 V). The chosen inverter at the least length does
worse at fs and low supply (see *Other corners* above).

The candidate figures come from a schematic study whose script was not kept.
``benches/study/leaf_powerup.sp`` reproduces the power-up levels of the two
well leaves. The chosen leaf is measured again, drawn and extracted, by the X
bench.

Hand check
----------

With ideal 10 fF capacitors in place of the leaf, the X bench at tt 1.8 V
starts X at 0.122 V. The majority inverter's gate adds about 5.75 fF by hand
(2.50 fF of nfet channel, 2.06 fF of pfet channel and 1.19 fF of overlap), so
charge sharing gives

.. code-block:: text

   X(1) = 0.122 + 10 x 1.8 / 35.75       = 0.625 V
   X(2) = 0.122 + 2 x 10 x 1.8 / 35.75   = 1.129 V

The bench gave 0.634 V and 1.137 V, within 1.5%. The unit test
``test_xbench_with_ideal_capacitors_against_charge_sharing`` runs this
comparison with a 5% bound.
