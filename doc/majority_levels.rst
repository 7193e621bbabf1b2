.. Written by python3 -m wufas.study.levels; do not edit.

Majority adder levels
=====================

Settled levels of SUM and COUT and the supply current in each input state, at
schematic level, over all 56 ordered transitions between the 8 input vectors.
Run: ``python3 -m wufas.study.levels``, 191 s on two ngspice processes. A level outside
10% of its rail is marked wrong. *Cells* describes the circuits.

.. list-table:: wufas__fa13_1, settled levels (V) and supply current (uA)
   :header-rows: 1

   * - corner
     - SUM low
     - SUM high
     - COUT low
     - COUT high
     - IDD 000
     - IDD 111
     - IDD other six
   * - tt_025C_1v80
     - 0.010
     - 1.795
     - 0.038
     - 1.663
     - 17.4
     - 57.5
     - 1.26
   * - tt_025C_1v20
     - 0.006
     - 1.192
     - 0.014
     - 1.134
     - 3.58
     - 13.9
     - 0.0541
   * - tt_025C_0v80
     - 0.019
     - 0.781
     - 0.013
     - 0.763
     - 0.256
     - 0.915
     - 0.00177
   * - ss_025C_1v80
     - 0.010
     - 1.798
     - 0.038
     - 1.687
     - 12.8
     - 46
     - 0.72
   * - ss_025C_1v20
     - 0.020
     - 1.183
     - 0.021
     - 1.140
     - 2.4
     - 9.61
     - 0.0194
   * - ss_025C_0v80
     - 0.009
     - 0.791
     - 0.008
     - 0.762
     - 0.102
     - 0.365
     - 0.000533
   * - ff_025C_1v80
     - 0.025
     - 1.798
     - 0.045
     - 1.654
     - 27.5
     - 71.5
     - 2.15
   * - ff_025C_1v20
     - 0.036
     - 1.183
     - 0.031
     - 1.115
     - 5.31
     - 19.7
     - 0.149
   * - ff_025C_0v80
     - 0.034
     - 0.788
     - 0.013
     - 0.756
     - 0.593
     - 1.98
     - 0.00566
   * - sf_025C_1v80
     - 0.012
     - 1.790
     - 0.028
     - 1.690
     - 11.9
     - 44.4
     - 2.13
   * - sf_025C_1v20
     - 0.027
     - 1.198
     - 0.013
     - 1.153
     - 1.76
     - 7.69
     - 0.0189
   * - sf_025C_0v80
     - 0.000
     - 0.769
     - 0.000
     - 0.786
     - 0.0368
     - 0.145
     - 0.000995
   * - fs_025C_1v80
     - 0.050
     - 1.797
     - 0.057
     - 1.647
     - 27.1
     - 69.6
     - 2.33
   * - fs_025C_1v20
     - 1.209 wrong
     - 1.196
     - 0.036
     - 0.128 wrong
     - 5.8
     - 18.7
     - 0.374
   * - fs_025C_0v80
     - 0.800 wrong
     - -0.007 wrong
     - 0.667 wrong
     - -0.001 wrong
     - 0.626
     - 0.377
     - 0.00406
   * - ss_100C_1v60
     - 0.009
     - 1.595
     - 0.041
     - 1.492
     - 10.7
     - 36.1
     - 0.989

.. list-table:: wufas__fa15_1, settled levels (V) and supply current (uA)
   :header-rows: 1

   * - corner
     - SUM low
     - SUM high
     - COUT low
     - COUT high
     - IDD 000
     - IDD 111
     - IDD other six
   * - tt_025C_1v80
     - 1.399 wrong
     - 0.859 wrong
     - 0.003
     - 1.796
     - 6.11
     - 0.772
     - 1.26
   * - tt_025C_1v20
     - 1.004 wrong
     - 0.532 wrong
     - 0.003
     - 1.198
     - 1.13
     - 0.00585
     - 0.054
   * - tt_025C_0v80
     - 0.698 wrong
     - 0.297 wrong
     - 0.004
     - 0.800
     - 0.0575
     - 0.000182
     - 0.00175
   * - ss_025C_1v80
     - 1.429 wrong
     - 0.858 wrong
     - 0.002
     - 1.797
     - 4.77
     - 0.193
     - 0.72
   * - ss_025C_1v20
     - 1.026 wrong
     - 0.516 wrong
     - 0.006
     - 1.199
     - 0.729
     - 0.00106
     - 0.0194
   * - ss_025C_0v80
     - 0.707 wrong
     - 0.284 wrong
     - 0.000
     - 0.796
     - 0.0223
     - 2.66e-05
     - 0.000534
   * - ff_025C_1v80
     - 1.364 wrong
     - 0.846 wrong
     - 0.003
     - 1.795
     - 7.87
     - 2.3
     - 2.15
   * - ff_025C_1v20
     - 0.978 wrong
     - 0.533 wrong
     - 0.006
     - 1.196
     - 1.71
     - 0.0258
     - 0.149
   * - ff_025C_0v80
     - 0.687 wrong
     - 0.299 wrong
     - 0.005
     - 0.799
     - 0.145
     - 0.000922
     - 0.00549
   * - sf_025C_1v80
     - 1.454 wrong
     - 0.982 wrong
     - 0.003
     - 1.797
     - 4.41
     - 0.563
     - 1.09
   * - sf_025C_1v20
     - 1.049 wrong
     - 0.644 wrong
     - 0.008
     - 1.199
     - 0.48
     - 0.00391
     - 0.00833
   * - sf_025C_0v80
     - 0.710 wrong
     - 0.406 wrong
     - 0.000
     - 0.799
     - 0.0081
     - 0.000104
     - 0.000388
   * - fs_025C_1v80
     - 1.345 wrong
     - 0.737 wrong
     - 0.001
     - 1.796
     - 7.88
     - 1.02
     - 2.33
   * - fs_025C_1v20
     - 0.956 wrong
     - 0.421 wrong
     - 0.001
     - 0.024 wrong
     - 1.94
     - 0.00983
     - 0.278
   * - fs_025C_0v80
     - 0.772 wrong
     - 0.189 wrong
     - 0.001
     - -0.001 wrong
     - 0.259
     - 0.000601
     - 0.00396
   * - ss_100C_1v60
     - 1.251 wrong
     - 0.720 wrong
     - 0.001
     - 1.596
     - 3.59
     - 0.224
     - 0.969
