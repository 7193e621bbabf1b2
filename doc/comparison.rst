Comparison with sky130_fd_sc_hd__fa_1
=====================================

The comparison study sets every full adder of the library beside the kit's
``sky130_fd_sc_hd__fa_1`` in one testbench, with the same drivers, loads and
input sequence for all of them. It runs one ngspice session per supply (1.8,
1.2 and 0.8 V) at the typical process and 25 C. Every cell is the netlist that
``signoff extract`` writes from its layout, the kit's cell included, so wiring
capacitance is in all of them. The adders are taken from the library's cell
list (every logic cell with inputs A, B and CIN and outputs SUM and COUT), so a
new adder joins the study as soon as it is drawn. Today these are
``wufas__fa26_1``, ``wufas__fa28_1`` and ``wufas__fa13_1``.

Testbench
---------

Each input of an adder has its own ``wufas__inv_1`` driver, fed from an ideal
ramp that carries the inverted data. The ramp takes 50 ps from rail to rail
at every supply, and the driver shapes the edge that the adder sees. An adder
and its three drivers share one supply source, which is the one we measure.
We count the drivers because a pass-transistor adder draws much of its energy
through its inputs, and that energy belongs to the adder. Each output drives
the input of one ``wufas__inv_1``, and the loads have a supply of their own.
Charging the load's gate is counted, and the load's own switching is not.

==============================  ==============================================
Net or source                   Meaning
==============================  ==============================================
``a_fa28``, ``b_fa28``,         the adder's input pins (the driver outputs)
``cin_fa28``
``sum_fa28``, ``cout_fa28``     the adder's outputs
``vdd_fa28``                    measured supply of the adder and its drivers
``vload``                       supply of all load inverters
==============================  ==============================================

The names carry the short name of each cell (``fa28``, ``fa13``, ``fa_1``).
The kit's cell has its VPB tied to its own supply and its VNB to ground.

X in ``wufas__fa13_1`` has no DC path, so an operating point cannot set it.
The session's first analysis is an operating point, which ngspice can only
reach by its own supply ramp, and that leaves X at its power-up level for the
inputs at time 0 (000). The transient then starts X there by ``.ic``. This is
what the level bench and the characteriser do. In the run below the power-up
levels were 0.2718, 0.1810 and 0.1158 V at 1.8, 1.2 and 0.8 V. The study fails if the
transient's first point of X is more than 1 mV from that level.

Sequence and period
-------------------

The inputs walk the same Euler circuit as the level bench, 57 vectors from
000 back to 000, so each of the 56 ordered transitions between the 8 vectors
happens exactly once. The ramp of vector k starts at k periods, and the window
of transition k runs from k to k + 1 periods. The transient runs to 57
periods.

Average power scales with how long each vector is held, so the period is fixed
for each supply and is the same for every cell. Every output of every cell
must lie within 10% of the supply from its rail at 90% of every window, and
the study fails otherwise. To size the period we ran the study with long
periods (``--period 1e-6``, ``1e-5`` and ``1e-4``) and took each cell's
settling time, the latest moment in any window at which an output crossed
into its 10% band. The period is the smallest of 1, 2 or 5 x 10^n that is at
least twice the slowest cell's settling time.

The settling times below come from ``python3 -m wufas.study.comparison
--supplies 1.8 --period 1e-6 --no-cross-check`` at commit 96ad0a3, and the
same at 1.2 V with ``1e-5`` and at 0.8 V with ``1e-4``.

=======  ===========  ===========  ===========  ======
Supply   fa28         fa13         fa_1         Period
=======  ===========  ===========  ===========  ======
1.8 V    0.496 ns     3.307 ns     0.707 ns     10 ns
1.2 V    1.283 ns     48.54 ns     2.509 ns     100 ns
0.8 V    12.15 ns     3393 ns      68.67 ns     10 us
=======  ===========  ===========  ===========  ======

The 13T sets the period at every supply.

Figures
-------

Delay
  For each transition and each output whose full-adder value changes, the
  input time is the earliest 50% crossing among the adder's input pins that
  change, and the output time is the last 50% crossing of the output towards
  its new value, both within the window. The delay is the difference. The
  cell's delay is the largest over all transitions, both outputs, rising and
  falling, and the table names the transition, output and edge that gave it.
  An output that never crosses to its new value within its window is named in
  place of a delay.

Power
  The supply voltage times the time average of the current from the cell's
  own source over the 56 windows, from 1 to 57 periods.

Energy per transition
  The same integral of supply power divided by 56, which is the power times
  the period.

PDP
  Delay times power.

Static current
  The supply current averaged over the last 10% of each window, the largest
  over all windows, with the input state that gave it.

Area
  The cell box from the LEF (ours from the library's LEF, fa_1 from the kit's).

Note that the static current includes the three drivers. At 1.8 V the last
nanosecond of a 10 ns window still holds part of the settling tail of fa28
and fa_1. Their largest static currents there are 26 and 12 nA (at 111),
against 1.2 and 0.9 nA (at 000) in the run with 1 us vectors. The 13T's
static current is its majority inverter conducting with X between the rails.

Results
-------

Run: ``taskset -c 0-3 python3 -m wufas.study.comparison --supplies 1.8 1.2
0.8 --jobs 3`` at commit 8c58cc9, on an 8-core machine with other work on the
rest. Each session took 31 s (1.8 V), 37 s (1.2 V) and 34 s (0.8 V), and each
passed its waveform cross-check. Against the same study at commit 6197b0d,
before fa26 joined, the delays and powers of fa28 and fa_1 moved by 0.1% or
less, and fa13's delay at 0.8 V by 1.4% (2567 to 2602 ns), a figure good to
about 20% (see *Accuracy*). The tables are the ``table.rst`` that
the study writes into each run folder. The paper's rows are Table I of *Ultra
high speed Full Adders* (Section 3), simulated with HSpice in a 0.18 um
process at room temperature. They are given for comparison only, because the
process, devices, drivers, loads and period all differ. Its Design (1) is the
13T, Design (2) the 15T, its CMOS cell the 28T and its 26T our fa26, which is
our reading of a circuit that the paper does not draw (*Cells*). Our 15T has no layout because no reading of it meets its swing (Cells,
Readings and widths tried).

Each row states its pfet flavour, because ``sky130_fd_sc_hd__fa_1`` uses
``pfet_01v8_hvt`` and our cells use ``pfet_01v8``, which is faster and leaks
more. Every output crossed to its new value in every window at every supply,
so no transition is named in place of a delay.

.. list-table:: 1.8 V, period 10 ns
   :header-rows: 1

   * - cell
     - pfet
     - delay (ns)
     - worst edge
     - power (uW)
     - PDP (fJ)
     - energy per transition (fJ)
     - static current (nA)
     - area (um2)
   * - ``wufas__fa26_1``
     - pfet_01v8
     - 0.4237
     - 111>101 SUM fall
     - 6.646
     - 2.816
     - 66.46
     - 1.003 at 001
     - 36.28
   * - ``wufas__fa28_1``
     - pfet_01v8
     - 0.4123
     - 101>001 SUM rise
     - 4.602
     - 1.897
     - 46.02
     - 21.01 at 111
     - 25.02
   * - ``wufas__fa13_1``
     - pfet_01v8
     - 2.243
     - 101>100 SUM rise
     - 24.66
     - 55.3
     - 246.6
     - 57050 at 111
     - 67.56
   * - ``sky130_fd_sc_hd__fa_1``
     - pfet_01v8_hvt
     - 0.5854
     - 101>001 SUM rise
     - 4.627
     - 2.709
     - 46.27
     - 12.17 at 111
     - 20.02
   * - Design (2), 15T (paper, 0.18 um)
     -
     - 0.08248
     -
     - 11.6
     - 0.9564
     -
     -
     -
   * - Design (1), 13T (paper, 0.18 um)
     -
     - 0.201
     -
     - 9.773
     - 1.965
     -
     -
     -
   * - CMOS, 28T (paper, 0.18 um)
     -
     - 0.2254
     -
     - 5.943
     - 1.339
     -
     -
     -
   * - 26T (paper, 0.18 um)
     -
     - 0.1434
     -
     - 7.106
     - 1.019
     -
     -
     -

.. list-table:: 1.2 V, period 100 ns
   :header-rows: 1

   * - cell
     - pfet
     - delay (ns)
     - worst edge
     - power (uW)
     - PDP (fJ)
     - energy per transition (fJ)
     - static current (nA)
     - area (um2)
   * - ``wufas__fa26_1``
     - pfet_01v8
     - 1.566
     - 001>101 SUM fall
     - 0.2878
     - 0.4508
     - 28.78
     - 0.2848 at 000
     - 36.28
   * - ``wufas__fa28_1``
     - pfet_01v8
     - 1.184
     - 101>001 SUM rise
     - 0.195
     - 0.2309
     - 19.5
     - 1.716 at 111
     - 25.02
   * - ``wufas__fa13_1``
     - pfet_01v8
     - 25.48
     - 101>100 SUM rise
     - 2.848
     - 72.56
     - 284.8
     - 13890 at 111
     - 67.56
   * - ``sky130_fd_sc_hd__fa_1``
     - pfet_01v8_hvt
     - 2.247
     - 101>001 SUM rise
     - 0.1945
     - 0.437
     - 19.45
     - 1.088 at 000
     - 20.02
   * - Design (2), 15T (paper, 0.18 um)
     -
     - 0.0909
     -
     - 4.553
     - 0.4139
     -
     -
     -
   * - Design (1), 13T (paper, 0.18 um)
     -
     - 0.2305
     -
     - 3.942
     - 0.9085
     -
     -
     -
   * - CMOS, 28T (paper, 0.18 um)
     -
     - 0.2576
     -
     - 2.756
     - 0.7101
     -
     -
     -
   * - 26T (paper, 0.18 um)
     -
     - 0.1614
     -
     - 3.279
     - 0.5293
     -
     -
     -

.. list-table:: 0.8 V, period 10 us
   :header-rows: 1

   * - cell
     - pfet
     - delay (ns)
     - worst edge
     - power (uW)
     - PDP (fJ)
     - energy per transition (fJ)
     - static current (nA)
     - area (um2)
   * - ``wufas__fa26_1``
     - pfet_01v8
     - 17.49
     - 001>101 SUM fall
     - 0.001302
     - 0.02278
     - 13.02
     - 0.1166 at 000
     - 36.28
   * - ``wufas__fa28_1``
     - pfet_01v8
     - 11.88
     - 101>100 SUM rise
     - 0.0008638
     - 0.01026
     - 8.638
     - 0.09139 at 000
     - 25.02
   * - ``wufas__fa13_1``
     - pfet_01v8
     - 2602
     - 010>110 SUM fall
     - 0.1233
     - 320.8
     - 1233
     - 962.3 at 111
     - 67.56
   * - ``sky130_fd_sc_hd__fa_1``
     - pfet_01v8_hvt
     - 62.89
     - 101>001 SUM rise
     - 0.0008334
     - 0.05242
     - 8.334
     - 0.07389 at 000
     - 20.02
   * - Design (2), 15T (paper, 0.18 um)
     -
     - 0.0985
     -
     - 1.872
     - 0.1844
     -
     -
     -
   * - Design (1), 13T (paper, 0.18 um)
     -
     - 0.2854
     -
     - 1.624
     - 0.4634
     -
     -
     -
   * - CMOS, 28T (paper, 0.18 um)
     -
     - 0.321
     -
     - 1.312
     - 0.4211
     -
     -
     -
   * - 26T (paper, 0.18 um)
     -
     - 0.1948
     -
     - 1.558
     - 0.3034
     -
     -
     -

fa26 is about as fast as fa28 at 1.8 V (0.424 against 0.412 ns) and 32% and
47% slower at 1.2 and 0.8 V. It draws 44% more power than fa28 at 1.8 V and
takes 1.45 times its area. We have not yet measured which of its stages set
these figures.

Before and after the hvtp strip
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tables above are from the library with the hvtp strip along every
single-height slice's VPWR edge, which took 0.13 um from the pfets of fa28
and of the ``wufas__inv_1`` drivers and loads (see *Slice template*). The same
study before the strip, at commit 96ad0a3 (the 2-core CI run on ef70b85 gave
the same figures to four digits), gave these figures:

=======  ======================  =====================  ==========  ===========
Supply   Cell                    Delay before, after    Change      Power change
=======  ======================  =====================  ==========  ===========
1.8 V    wufas__fa28_1           0.3712, 0.4124 ns      +11.1%      -6.2%
1.2 V    wufas__fa28_1           1.049, 1.184 ns        +12.9%      -6.0%
0.8 V    wufas__fa28_1           10.67, 11.88 ns        +11.3%      -6.7%
1.8 V    sky130_fd_sc_hd__fa_1   0.5869, 0.5855 ns      -0.2%       -1.1%
1.2 V    sky130_fd_sc_hd__fa_1   2.251, 2.248 ns        -0.1%       -1.1%
0.8 V    sky130_fd_sc_hd__fa_1   62.86, 62.43 ns        -0.7%       -1.3%
1.8 V    wufas__fa13_1           2.252, 2.243 ns        -0.4%       -0.1%
=======  ======================  =====================  ==========  ===========

fa28 is about 11 to 13% slower and draws about 6% less power. fa_1 and fa13
did not change, so their small moves come from the weaker drivers and loads.
fa28 is still faster than fa_1 at every supply (0.70, 0.53 and 0.19 times its
delay) and now draws 0.6% less power at 1.8 V.

Accuracy
--------

Two settings keep the figures from depending on the time step. The charge
tolerance is set to 1e-17 C, because the default of 1e-14 C exceeds the
charge of a whole output edge here and lets ngspice cross an edge in strides
of 150 ps. The measures are ``.meas`` lines in the deck, printed to 12 digits,
because a measure in the control block keeps seven digits of an absolute
crossing time, which is 100 ps at 500 us.

We checked the step with the same commit and a largest step four times finer
(``--steps 1000``, where the study uses 250 steps per period). Every delay
moved by 0.3% or less and every power by 0.05% or less, and the static
currents by up to 1.9% (fa_1 at 1.8 V). The exception is fa13's delay at
0.8 V, which fell from 2535 to 2303 ns, and to 2140 ns with ``--steps
4000``. In that transition (two inputs high) X settles at about 0.38 V, so
close to the majority inverter's threshold that COUT takes some 4 us to rise
and SUM falls only after it. The crossing times then follow tiny differences
in X, and this figure is good to about 20%.

After each supply the study calls the waveform reader
(``wufas.study.waveforms``), which finds the worst delay and the average power
again from ``comparison.raw`` and ``plan.json`` without ``.meas`` and must
agree within 1%. A reader that is missing or disagrees fails the study.
``--no-cross-check`` skips it, and the run at commit 96ad0a3 used that flag
because the reader was not yet in the project.

Waveform cross-check
--------------------
The comparison study takes its delay and power figures from ngspice ``.meas``
lines. We read the same figures a second time from the waveforms that ngspice
writes beside them, with our own code, so that a mistake in a ``.meas`` line
(a wrong edge count, a window off by one period, a sign on the supply current)
shows up as a disagreement between two independent readings.

The script is run on one or more supply folders of the study::

    python3 -m wufas.study.waveforms build/comparison/1v80 build/comparison/1v20 build/comparison/0v80

It exits with status 1 when any folder fails and prints the raw and ``.meas``
figure of every cell either way. From Python, ``check(folder, tolerance=0.01)``
in ``wufas.study.waveforms`` returns the rows for one folder and raises
``WaveformError`` on a failure.

What it reads
~~~~~~~~~~~~~

Each supply folder must contain three files.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``comparison.raw``
     - ngspice raw file of the transient run, binary or ASCII, one real plot
       holding time, the adder pins and each adder's supply current
   * - ``plan.json``
     - supply, period, the 57 input vectors and, per cell, the raw variable
       names of A, B, CIN, SUM, COUT and the supply source
   * - ``results.json``
     - supply and, per cell, ``delay_s`` and ``power_w`` from ``.meas``

The bits of a vector belong to A, B and CIN in that order. Variable names are
matched without regard to case, and ``v(a_fa28)`` matches ``a_fa28`` just as
``i(vdd_fa28)`` matches ``vdd_fa28#branch``.

Figures
~~~~~~~

Vector k is applied at t = kP, and transition k (1 to 56) is measured in the
window from kP to (k+1)P. For each output whose full-adder value changes, the
delay runs from the earliest 50% crossing of a changing input to the last 50%
crossing of the output towards its new value, both inside the window and
interpolated linearly between samples. The cell's delay is the largest over
all transitions, both outputs and both edges. Average power is the supply
voltage times the trapezoid average of the current drawn from the cell's
supply source over P to 57P. ngspice gives a source's branch current as
negative while it delivers current, so the power is -V times that average.

A folder passes when every cell's delay and power lie within 1% of the
``results.json`` figure, measured relative to that figure.

Failures
~~~~~~~~

Every one of these fails the folder with a message naming the file or cell:

* a missing file, a file that is not JSON or a raw header that cannot be parsed
* a raw file with fewer points than its header gives, or bytes after the last
  point
* complex data, a NaN or infinite value, or time running backwards
* a name in the plan that is not a variable of the raw file
* a waveform that ends before the last window closes
* an input pin that is not at its vector's level when its window closes,
  which also catches a plan whose bit order does not match the deck
* a window in which no changing input crosses 50%
* an output that does not cross to its new value inside its window, or that
  crosses before its input
* a delay or power in ``results.json`` that is missing, zero or negative

Proof on ngspice's own format
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The test deck of three ``wufas__inv_1`` in a chain (inverters.sp under
tests/cases/waveforms, extracted netlist, tt, 1.8 V, 25 C) is run by ngspice-45
in the unit tests, which write its waveforms in binary and ASCII. In the run of
``python3 -m pytest tests/test_waveforms.py`` on commit 5f8f163, the reader's four
chain delays (96.9 ps and 114.3 ps for the two edges) agreed with ngspice's
``.meas`` to better than 0.001%, and its average supply current over 1 to 5 ns
(14.75 uA) to better than 0.0001%. The test limit is 1%.

Energy of one edge by hand
~~~~~~~~~~~~~~~~~~~~~~~~~~

The same deck drives one more ``wufas__inv_1`` with an ideal falling edge at
1 ns, so that Y rises from 0 to 1.8 V into 5 fF. The charge drawn from its
supply between 0.9 ns and 3 ns is integrated from the raw waveform and
compared with a hand sum:

.. math::

   Q = V \left(C_L + C_{Y,VGND} + C_{A,VPWR} + 2 (C_{Y,A} + C_{ov,n} + C_{ov,p})\right)
       + C_{j,n} V + C_{ox,p} W_p L (V - |V_{t,p}|)

Capacitance from Y to VPWR is left out because it returns its charge to the
supply as Y rises, and the coupling from Y to A counts twice because A falls
at the same time. The figures come from the extracted netlist and from the
kit's tt models as ngspice reports them.

.. list-table::
   :header-rows: 1

   * - Term
     - Value
   * - Load C\ :sub:`L`
     - 5 fF
   * - Wiring Y to VGND, A to VPWR, Y to A
     - 0.148, 0.086 and 0.086 fF
   * - Gate overlap, nfet 0.655 um and pfet 0.84 um wide
     - 0.245 and 0.062 fF/um, so 0.160 and 0.052 fF
   * - nfet drain junction, averaged over the swing
     - 0.45 fF (0.57 fF at 0 V, 0.33 fF at 1.8 V)
   * - pfet channel, C\ :sub:`ox` W L above \|V\ :sub:`t`\|
     - 8.16 fF/um² x 0.84 x 0.15 um² = 1.03 fF, \|V\ :sub:`t`\| = 0.74 V
   * - Hand total
     - 12.4 fC (22.3 fJ from the supply)
   * - Simulated, same pytest run
     - 13.2 fC (23.8 fJ from the supply)

The figures are those of the inverter with the hvtp strip (commit 4c91411).
The hand sum is 6% low. It leaves out the short-circuit current and the
charge the nfet's channel gives up as it turns off. The test accepts 30%,
so half or twice the simulated charge fails.
