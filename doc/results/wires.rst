Wire results
============

The delay figures come from ``icorra wire bench`` at commit 3182415, run from the project's root
once for each RC corner with ``SIGNOFF_RES`` and ``SIGNOFF_CAP`` both set to ``typ``, ``low`` and
``high``, on the nets of ``tests/cases/wires.toml`` at 1.8 V, as ``signoff run signoff/wires.toml``
runs it. The energy figures come from the same command at commit 79bfef1, whose bench also gave the
delay figures below unchanged, and ``signoff run signoff/wires.toml`` at commit adc3e9b gave the
same tables, as did ``signoff run signoff/wires.toml`` at commit d237c68 under the rule of two
agreements. The delay error is 100 · \|model − ngspice\| / max(ngspice, 40 ps) of the far node's 50%
delay, against the finely divided line. *n* is the number of segments and *q* the reported order.

Delay error per net
-------------------

The first group of columns is rc_typical, with the model's and ngspice's delays; the second is
rc_low and the third rc_high.

================== ======== ========== ========== ======== ======== ======== ======== ========
net                n / q    model ps   ngspice ps error %  n / q    error %  n / q    error %
================== ======== ========== ========== ======== ======== ======== ======== ========
li1_20um_1k        1 / 1    3.868      4.064      0.492    1 / 1    0.370    2 / 2    0.004
li1_100um_100      5 / 2    36.928     36.889     0.097    5 / 2    0.071    5 / 2    0.105
li1_500um_1k       4 / 2    803.292    802.176    0.139    4 / 2    0.139    5 / 2    0.139
met1_20um_10k      1 / 1    15.230     15.233     0.006    1 / 1    0.005    1 / 1    0.007
met1_100um_1k      1 / 1    7.646      7.699      0.133    1 / 1    0.112    1 / 1    0.154
met1_500um_300     1 / 2    19.043     19.026     0.043    1 / 2    0.037    2 / 2    0.042
met1_1mm_100       3 / 2    42.429     42.373     0.132    3 / 2    0.119    3 / 2    0.133
met1_2mm_1k        2 / 2    278.071    277.835    0.085    2 / 2    0.075    2 / 2    0.093
met1_2mm_wide_30   3 / 2    41.913     41.844     0.165    3 / 2    0.146    4 / 2    0.164
met1_5mm_10        7 / 2    727.667    726.416    0.172    7 / 2    0.172    7 / 2    0.172
met1_5mm_100       4 / 2    919.640    918.374    0.138    4 / 2    0.138    5 / 2    0.138
met1_5mm_10k       1 / 2    3741.879   3739.976   0.051    1 / 2    0.044    1 / 2    0.057
met2_200um_2k      1 / 1    25.580     25.754     0.435    1 / 1    0.366    1 / 2    0.007
met2_1mm_500       2 / 2    64.722     64.668     0.083    1 / 2    0.087    2 / 2    0.091
met2_3mm_30        5 / 2    253.010    252.584    0.169    5 / 2    0.169    5 / 2    0.169
met3_1mm_100       2 / 2    13.138     13.128     0.025    1 / 2    0.025    2 / 2    0.031
met3_5mm_10        5 / 2    142.516    142.287    0.161    5 / 2    0.161    5 / 2    0.161
met3_5mm_1k        1 / 2    436.774    436.431    0.079    1 / 2    0.067    1 / 2    0.089
met4_2mm_50        2 / 2    26.393     26.356     0.094    2 / 2    0.078    3 / 2    0.109
met4_5mm_10        5 / 2    116.227    116.026    0.173    5 / 2    0.173    5 / 2    0.173
met5_1mm_10        2 / 1    1.189      1.265      0.190    1 / 1    0.145    2 / 1    0.233
met5_5mm_20        2 / 2    25.369     25.338     0.077    2 / 2    0.059    2 / 2    0.094
met5_5mm_3k        1 / 1    947.995    950.083    0.220    1 / 1    0.164    1 / 1    0.275
================== ======== ========== ========== ======== ======== ======== ======== ========

.. list-table::
   :header-rows: 1

   * - RC corner
     - worst error
     - net
     - largest *n*
     - largest *q*
   * - rc_typical
     - 0.492%
     - li1_20um_1k
     - 7
     - 2
   * - rc_low
     - 0.370%
     - li1_20um_1k
     - 7
     - 2
   * - rc_high
     - 0.275%
     - met5_5mm_3k
     - 7
     - 2

Every net meets the locked 5% row by a factor of ten or more, and every net reached a converged
order. The largest errors are at *q* = 1 on nets faster than the 40 ps floor: li1_20um_1k gives
3.868 ps against 4.064 ps at rc_typical, 4.8% of its own delay and 0.49% of the floor. Seven
segments are needed only by the 10 Ω driver on 5 mm of met1, the case of the second review.

Energy and split error per net
------------------------------

The energy error of a resistor is 100 · \|model − ngspice\| / max(ngspice, 0.4 pJ) against the
integral of i²R in ngspice on the model's own network, and the table gives the worst resistor of
each net. The split error is the same measure of the wire's energy, all resistors but the driver's,
against the finely divided line. *q* is the order of the driver's current and the energies at
rc_typical, rc_low and rc_high, and each group of three columns gives the same corners in that order.
The SPEF net, ``bench_tree`` of ``tests/cases/spef/bench_net.spef`` through 500 Ω, holds no layer
data, so it is the same network at every corner and is its own reference for the split.

=================== ======== ======== ======== ======== ======== ======== ========
net                 q        energy %                   split %
=================== ======== ======== ======== ======== ======== ======== ========
li1_20um_1k         1/1/1    0.031    0.021    0.037    0.027    0.019    0.036
li1_100um_100       1/1/1    0.128    0.152    0.108    0.125    0.150    0.105
li1_500um_1k        2/2/1    0.345    0.333    0.761    0.326    0.316    0.749
met1_20um_10k       1/1/1    0.000    0.000    0.000    0.000    0.000    0.000
met1_100um_1k       1/1/1    0.001    0.001    0.001    0.000    0.000    0.000
met1_500um_300      1/1/1    0.438    0.355    0.464    0.356    0.287    0.444
met1_1mm_100        2/2/2    0.366    0.307    0.418    0.324    0.268    0.373
met1_2mm_1k         2/2/2    0.081    0.064    0.098    0.021    0.031    0.006
met1_2mm_wide_30    3/3/3    0.308    0.246    0.325    0.186    0.135    0.269
met1_5mm_10         4/4/4    0.646    0.685    0.611    0.342    0.369    0.319
met1_5mm_100        4/4/4    0.678    0.585    0.688    0.292    0.249    0.341
met1_5mm_10k        1/1/2    0.404    0.294    0.055    0.361    0.243    0.286
met2_200um_2k       1/1/1    0.002    0.001    0.002    0.000    0.000    0.000
met2_1mm_500        2/2/2    0.038    0.051    0.046    0.009    0.122    0.002
met2_3mm_30         3/3/3    0.797    0.788    0.797    0.739    0.733    0.735
met3_1mm_100        2/2/2    0.034    0.043    0.043    0.015    0.120    0.009
met3_5mm_10         4/4/4    0.784    0.710    0.833    0.410    0.373    0.432
met3_5mm_1k         2/2/2    0.106    0.077    0.136    0.426    0.350    0.498
met4_2mm_50         2/2/2    0.458    0.341    0.500    0.279    0.187    0.431
met4_5mm_10         4/4/4    0.653    0.588    0.698    0.402    0.364    0.426
met5_1mm_10         2/2/2    0.035    0.043    0.047    0.019    0.136    0.010
met5_5mm_20         3/2/3    0.150    0.546    0.201    0.255    0.213    0.231
met5_5mm_3k         1/1/1    0.002    0.001    0.003    0.013    0.011    0.015
spef_bench_tree_500 1/1/1    0.111    0.111    0.111    0.111    0.111    0.111
=================== ======== ======== ======== ======== ======== ======== ========

.. list-table::
   :header-rows: 1

   * - RC corner
     - resistors
     - worst energy error
     - worst split error
   * - rc_typical
     - 336
     - 0.797%, the driver of met2_3mm_30
     - 0.739%, met2_3mm_30
   * - rc_low
     - 321
     - 0.788%, the driver of met2_3mm_30
     - 0.733%, met2_3mm_30
   * - rc_high
     - 366
     - 0.833%, the driver of met3_5mm_10
     - 0.749%, li1_500um_1k

Every resistor and every net meets the locked 5% rows of ``wire_energy`` and ``wire_split`` by a
factor of six or more, and every net's energies converged. Only the wires of the 5 mm nets with
drivers of 100 Ω or less take more than 0.4 pJ, and of single resistors only the drivers of the
other 5 mm nets, so most errors are taken over the floor. The worst resistor is a
strong driver, whose energy lies in the fastest modes and is the last to settle: on the 10 Ω, 5 mm
met1 net the driver's energy is 9.17 fJ at the reported *q* = 4 against 11.79 fJ in the modal
solution, and rises order by order to 11.55 fJ at *q* = 14, while each step stays below the order
rule's 0.002 pJ.

Generated trees
---------------

The figures of the generated trees of ``tests/cases/trees/`` come from ``signoff run
signoff/wires.toml`` at commit d237c68, whose wire bench runs them at rc_typical, each leaf and
resistor against one ngspice run of its tree. The RLC trees are the ten that the bench judges; the
five left out stand below them.

.. list-table::
   :header-rows: 1

   * - trees
     - leaves
     - converged
     - worst leaf delay error
     - leaf *q*
     - resistors judged
     - worst resistor energy error
     - energies converged, *q*
   * - 30 RC
     - 927
     - 927
     - 1.02%, n3 of rc_27 (1.254 ps against 0.844 ps)
     - 1 to 10, 457 leaves at 2
     - 3016
     - 2.31%, the driver of rc_22 (0.0171 pJ against 0.0263 pJ)
     - 30, 2 to 6
   * - 10 RLC
     - 289
     - 268
     - 2.36%, n58 of rlc_13 (138.840 ps against 135.644 ps)
     - 1 to 18, 103 leaves at 2
     - 451
     - 0.15%, r10+l10 of rlc_14
     - 4, 1 (three trees) and 13
   * - 5 RLC left out
     - 214
     - 171
     - 158%, n9 of rlc_08 (70.29 ps against 6.92 ps)
     - 
     - 
     - 0.34%, r3+l3 of rlc_07
     - 2

Every RC leaf and resistor converged, and all meet the locked rows by a factor of two or more. The
worst resistor is a driver of 17 fJ, whose error of 35% of its own value the 0.4 pJ floor makes
2.31%. Of the ten RLC trees in the bench, 21 leaves and 6 sets of energies do not converge by *q* =
20; their last usable errors stand in ``signoff/pending`` and range from 0.001% to 224%. The five
trees left out each have a converged leaf past 5% or 2 ps, seven leaves in all from 5.45% to 158%,
where a lightly damped node crosses half the step on an early spike or staircase that no usable
order resolves (see the wire manual, Order selection).

``icorra wire --node leaves`` at commit 22199b1, under the rule of one agreement, set against the
same ngspice runs, called 3 RC leaves converged past 5% or 2 ps (n22, n25 and n28 of rc_24, 6.35 to
6.83%) and 30 RLC leaves, 12 of them in the ten RLC trees of the bench and 18 in the five left out,
up to 158%. The rule of two agreements leaves none of the first 15 and 7 of the 18. On the review's
own trees the rule of two agreements puts leaf n107 of the 135-node RC tree at *q* = 4 on 153.931 ps
against ngspice's 153.320 ps, and n5 of the five-section RLC tree at its exact *q* = 9 on 47.452 ps,
while n25 of the random RLC tree converges at *q* = 5 on 35.947 ps against 33.739 ps, 5.52% off, a
listed miss of its unit test.

The trees add 35.6 s to the bench at rc_typical on two cores of this host with an empty cache
(``taskset -c 0,1 icorra wire bench -j 2`` at commit d237c68: 46.0 s against 10.4 s for the list
without them). The models of the 40 trees take about 20 s of that on one thread, and ngspice the
rest on both.

Review cases
------------

Two of the review's wire cases (``tests/fixtures/wire_review/``) are nets of the bench. The figures
come from ``icorra wire bench`` at commit e84e93d at rc_typical, where each is its own reference,
built from the file's elements.

.. list-table::
   :header-rows: 1

   * - net
     - q
     - model
     - ngspice
     - error
   * - ``spef_driver_pin_bare_100``, u2:A
     - 2
     - 23.663 ps
     - 23.663 ps
     - 0.00001%
   * - the same, resistors driver, R1 and R2
     - 2
     - 0.002485, 0.024852 and 0.005063 pJ
     - the same to six digits
     - at most 0.0001%
   * - the same, wire
     - 2
     - 0.029915 pJ, 92.330%
     - 0.029914 pJ, 92.330%
     - 0.0001%
   * - ``rlc_lightly_damped``, b
     - 2
     - 47.844 ps
     - 47.844 ps
     - 0.00003%
   * - the same, R1
     - 2
     - 1.620000 pJ
     - 1.620000 pJ
     - 0.0000%

The lightly damped net's deck now stops at 8 ns, ten times its 2L / R. Stopped at the former 497
ps, ngspice integrates 1.15518 pJ, 71.3% of ½ · C · VDD², and the settling check fails it, since
the last tenth of that run adds 8%. The SPEF net's driver takes 0.002485 pJ and the wire 92.33%,
where the copy of ``tests/faults/spef_driver_folded.patch``, folding R1 into the driver again,
gives the driver 0.02734 pJ and the wire 15.62%.

With both nets and energy decks that run past 2L / R, the bench took 50.4 s at rc_typical on two
cores with an empty cache (``taskset -c 2,3 icorra wire bench -j 2`` at commit e84e93d, beside a
CI run on the other two cores), against 46.0 s at commit d237c68.

Nets of the flow's gcd
----------------------

The SPEF that the flow wrote for its gcd on sky130hd through OpenRCX holds 504 nets with ``PIN_CAP
NONE``. ``icorra wire --spef`` at commit a220562 behind 1 kΩ reads all 504, and 114 of them report a
load pin that hangs without capacitance from the node before it; at commit 8764cb8 it refused those
114. Four nets of the trimmed copy in ``tests/fixtures/flow_gcd/`` are in the wire bench, two of
them also with their receivers' pin capacitance from the written tt_025C_1v80 library, whose cells
the other two nets' receivers are not. The figures come from ``icorra wire bench`` at commit
a220562 at rc_typical, each net against its own file's elements in ngspice.

.. list-table::
   :header-rows: 1

   * - net
     - driver
     - load pins
     - receivers
     - worst delay error
     - worst resistor energy error
   * - clknet_0_clk
     - 300 Ω
     - 4
     - left out
     - 0.019% (2.489 ps against 2.497 ps)
     - 0.0002%, the driver
   * - net197
     - 1 kΩ
     - 16
     - left out
     - 0.47% (36.819 ps against 36.631 ps)
     - 0.0041%, the driver
   * - net160
     - 1 kΩ
     - 4
     - left out
     - 0.21% (10.250 ps against 10.333 ps)
     - 0.0015%, the driver
   * - net160
     - 1 kΩ
     - 4
     - 4 mux2i_1 S, 16.15 fF
     - 0.43% (22.562 ps against 22.735 ps)
     - 0.0032%, the driver
   * - _119_/_063_
     - 1 kΩ
     - 2
     - left out
     - 0.036% (3.253 ps against 3.238 ps)
     - 0.0002%, R3
   * - _119_/_063_
     - 1 kΩ
     - 2
     - nand2_1 B and xnor2_1 B
     - 0.050% (7.187 ps against 7.207 ps)
     - 0.0003%, R3

The errors are taken over the 40 ps and 0.4 pJ floors, so the worst delay is 0.19 ps off. Every
resistor that hangs without capacitance takes no energy in the model and none in ngspice. The
receivers more than double the delay of both nets that take them.

The wire's share and the lumped estimate
----------------------------------------

At rc_typical, the wire's energy from icorra and from ngspice on the finely divided line, the wire's
fraction of the net's energy from each, and the lumped estimate's error in the driver's energy, 100
· (½ · ΣC · VDD² − driver) / driver with ngspice's driver energy on the finely divided line. The
lumped estimate puts all of ½ · ΣC · VDD² in the driver and none in the wire.

=================== ========= ========== ========= ========= =========
net                 model pJ  ngspice pJ icorra %  ngspice % lumped %
=================== ========= ========== ========= ========= =========
li1_20um_1k         0.0019    0.0018     42.80     40.35     67.7
li1_100um_100       0.0169    0.0164     96.83     93.93     1546.9
li1_500um_1k        0.0717    0.0704     90.65     88.98     807.4
met1_20um_10k       0.0000    0.0000     0.08      0.08      0.1
met1_100um_1k       0.0006    0.0006     3.51      3.50      3.6
met1_500um_300      0.0272    0.0258     35.48     33.62     50.7
met1_1mm_100        0.1104    0.1091     71.96     71.11     246.2
met1_2mm_1k         0.1150    0.1150     37.45     37.48     59.9
met1_2mm_wide_30    0.2492    0.2484     79.67     79.44     386.3
met1_5mm_10         0.6805    0.6782     98.67     98.31     5800.1
met1_5mm_100        0.6951    0.6931     90.58     90.31     931.6
met1_5mm_10k        0.0901    0.0887     12.98     12.77     14.6
met2_200um_2k       0.0009    0.0009     3.22      3.22      3.3
met2_1mm_500        0.0536    0.0536     37.64     37.67     60.4
met2_3mm_30         0.3660    0.3630     94.65     93.87     1530.3
met3_1mm_100        0.0537    0.0537     34.63     34.67     53.1
met3_5mm_10         0.6810    0.6782     93.74     93.34     1402.6
met3_5mm_1k         0.1396    0.1413     19.88     20.12     25.2
met4_2mm_50         0.1679    0.1668     64.07     63.64     175.0
met4_5mm_10         0.5762    0.5739     93.51     93.12     1353.9
met5_1mm_10         0.0516    0.0517     35.49     35.55     55.2
met5_5mm_20         0.4544    0.4555     57.35     57.50     135.3
met5_5mm_3k         0.0072    0.0073     0.99      1.00      1.0
spef_bench_tree_500 0.0202    0.0198     21.63     21.15     26.8
=================== ========= ========== ========= ========= =========

The wire takes the larger share where the driver is strong against the wire's own resistance. At
its largest, on the 10 Ω driver and 5 mm of met1, the wire takes 98.31% of the energy in ngspice
(98.67% in icorra) at rc_typical, 98.04% at rc_low and 98.50% at rc_high, and the lumped estimate
overstates the driver's energy 59 times, 51 times and 67 times (+5800.1%, +5003.6% and +6580.2%).
Behind 10 kΩ on 20 µm of met1 the wire takes 0.08%, and the lumped estimate is within 0.1%.

Cost
----

Each figure is one run of ``icorra wire bench`` on two cores (``taskset -c 0,1``, ``-j 2``) with an
empty cache at commit 79bfef1, the faults in copies of the project with their patch applied. Since
the energies, the bench runs two decks a net, and the finely divided line's deck integrates the
wire's energy over ten times Σ R · downstream C. The runs shared the machine with other work, and
the clean bench and the split fault, which do the same work, differ by a third.

.. list-table::
   :header-rows: 1

   * - build
     - rc_typical
     - rc_low
     - rc_high
   * - clean
     - 9.62 s
     - 8.51 s
     - 10.79 s
   * - ``pade_denominator_negated``
     - 11.80 s
     - 13.79 s
     - 13.13 s
   * - ``residues_at_p``
     - 14.71 s
     - 11.98 s
     - 14.79 s
   * - ``split_drops_wire``
     - 6.83 s
     - 6.33 s
     - 7.92 s

Under the Padé fault every order of every net is unstable and the search of each node and of the
energies runs to *q* = 20; the bench prints ``inf`` for every delay and the finite *q* = 1 energies,
of which 171 lie past 5% at rc_typical. Under residues at p the energies of most nets never settle
and print ``inf``, and the 44 resistors of nets that did settle lie far past 5%. Under the split
fault the delays and resistor energies are unchanged and 17 nets' split errors lie past 5% at
rc_typical. ``signoff run signoff/wires.toml`` at commit adc3e9b plants each fault in a copy of the
project and rebuilds ``icorra`` there, and on two cores (``taskset -c 4,5``) its fault check took
576 s for the three, most of it the three rebuilds. It caught the Padé fault on ``wire_energy`` at
199.9989% (rc_low), the split fault on ``wire_split`` at 100% (rc_typical), and residues at p on
``wire_energy`` through runs that it reports as giving no value, since ``inf`` is no finite number.

Every leaf of the 500-node tree
-------------------------------

``tests/cases/tree500/leaves.sh`` reports all 201 leaves of ``tests/cases/tree500/tree500.sp`` in
one run of ``icorra wire --node leaves`` and measures them in one ngspice run of the deck that the
same command writes, at the bench's reltol of 1e-6. A leaf's error is taken as in the bench,
against the larger of ngspice's delay and 40 ps. The shared order is the same command at commit
875c8a3, whose rule needed one order at which every leaf's model was stable, set against the same
ngspice output. The order per node under one agreement is the run that the page has given since
commit 2623be3, and the order per node under two agreements, with the roots found by Aberth–Ehrlich steps,
is the same script at commit 788e9f1. Each icorra run took one core of this machine while other runs
held other cores.

.. list-table::
   :header-rows: 1

   * - figure
     - shared order, 875c8a3
     - order per node, one agreement
     - order per node, two agreements
   * - orders
     - *q* = 2 for every leaf, not converged
     - *q* = 1 for 3 leaves, 2 for 84, 3 for 44, 4 for 54 and 5 for 16, all converged
     - *q* = 2 for 70 leaves, 3 for 38, 4 for 68, 5 for 19 and 6 for 6, all converged
   * - leaves past 5% or 2 ps
     - 22
     - 0
     - 0
   * - worst leaf
     - n316, 9.213% (81.913 ps against 75.003 ps)
     - n39, 2.885% (98.019 ps against 100.931 ps)
     - n220, 0.493% (160.586 ps against 161.382 ps)
   * - time of ``icorra wire``
     - 116.0 s and 141.0 s in two runs
     - 0.91 s to 1.20 s in four runs
     - 0.81 s to 0.90 s in four runs

ngspice took 0.41 s to 0.51 s for all 201 leaves. The four leaves n14, n59, n73 and n181, with which
no order above 2 was usable under the shared rule, now settle at *q* = 4, 5, 4 and 4 and lie within
0.44% of ngspice. Under one agreement n39 settled at *q* = 2 with the worst error, which that rule
allowed, since it compares an order with the next usable one and not with the network. Under two
agreements it settles at *q* = 4 on 101.277 ps, and the worst leaf is six times closer to ngspice.

Speed against ngspice
---------------------

``tests/cases/tree500/benchmark.sh`` times ``icorra wire`` on the 500-node RC tree of
``tests/cases/tree500/tree500.sp`` (written by ``generate.py`` beside it, with a 200 Ω driver and
201 leaves) at its slowest leaf, n500, against ngspice on the same network, each run averaged over
repeated runs on one core (``taskset -c 3``) at commit 79bfef1. One run of ``icorra wire`` gives the
leaf's delay and all 500 resistors' energies, so its time stands against both ngspice runs. The
energy error is taken as in the bench, over 0.4 pJ, against the reference deck that ``--energy-deck``
writes.

.. list-table::
   :header-rows: 1

   * - run
     - 50% delay
     - from the reference
     - worst energy error
     - time a run
     - ngspice over icorra
   * - ``icorra wire``, *q* = 2 for the leaf and 3 for the energies
     - 410.443 ps
     - 0.356%
     - 0.175%
     - 43.34 ms
     -
   * - ngspice, the bench's delay deck, reltol 1e-6
     - 408.987 ps
     -
     -
     - 404.53 ms
     - 9.3
   * - ngspice, the delay deck at reltol 1e-3 and a hundred steps
     - 409.087 ps
     - 0.024%
     -
     - 49.40 ms
     - 1.1
   * - ngspice, the energy deck, reltol 1e-6
     -
     -
     -
     - 3328.78 ms
     - 76.8
   * - ngspice, the energy deck at reltol 1e-3 and a hundred steps
     -
     -
     - 0.752%
     - 842.27 ms
     - 19.4

ngspice's start-up on a one-resistor deck took 14.44 ms of each of its runs. The goal of a hundred
times ngspice at the same accuracy is not met, and the miss stands in ``signoff/pending``. For the
delay, ngspice at its default reltol is more accurate than the *q* = 2 model and takes about as long
as icorra. For the energies, icorra is more accurate than ngspice at its default reltol and 19 times
faster. The energy deck integrates 500 ``let`` vectors over a stop time of ten times Σ R ·
downstream C, which is what makes it slow.
