Comparison study cross-check from the raw waveforms
===================================================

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
-------------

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
-------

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
--------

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
-----------------------------

The test deck of three ``wufas__inv_1`` in a chain (inverters.sp under
tests/cases/waveforms, extracted netlist, tt, 1.8 V, 25 C) is run by ngspice-45
in the unit tests, which write its waveforms in binary and ASCII. In the run of
``python3 -m pytest tests/test_waveforms.py`` on this branch, the reader's four
chain delays (96.9 ps and 114.3 ps for the two edges) agreed with ngspice's
``.meas`` to better than 0.001%, and its average supply current over 1 to 5 ns
(14.75 uA) to better than 0.0001%. The test limit is 1%.

Energy of one edge by hand
--------------------------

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
     - 0.148, 0.072 and 0.085 fF
   * - Gate overlap, nfet 0.655 um and pfet 0.97 um wide
     - 0.245 and 0.062 fF/um, so 0.160 and 0.060 fF
   * - nfet drain junction, averaged over the swing
     - 0.45 fF (0.57 fF at 0 V, 0.33 fF at 1.8 V)
   * - pfet channel, C\ :sub:`ox` W L above \|V\ :sub:`t`\|
     - 8.16 fF/um² x 0.97 x 0.15 um² = 1.19 fF, \|V\ :sub:`t`\| = 0.74 V
   * - Hand total
     - 12.6 fC (22.6 fJ from the supply)
   * - Simulated, same pytest run
     - 13.4 fC (24.2 fJ from the supply)

The hand sum is 7% low. It leaves out the short-circuit current and the
charge the nfet's channel gives up as it turns off. The test accepts 30%,
so half or twice the simulated charge fails.
