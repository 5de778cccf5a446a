Wire delay results
==================

Each figure of the bench comes from ``icorra wire bench`` at commit 3182415, run from the project's
root once for each RC corner with ``SIGNOFF_RES`` and ``SIGNOFF_CAP`` both set to ``typ``, ``low``
and ``high``, on the nets of ``tests/cases/wires.toml`` at 1.8 V, as ``signoff run
signoff/wires.toml`` runs it. With an order per reported node, ``signoff run signoff/wires.toml``
gave the same segments, orders, delays and errors at all three corners. The error is 100 · \|model −
ngspice\| / max(ngspice, 40 ps) of the far node's 50% delay, against the finely divided line. *n* is
the number of segments and *q* the reported order.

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

Cost
----

On two cores (``taskset -c 2,3``, ``-j 2``) with an empty cache, the bench took 2.29 s at
rc_typical, 2.12 s at rc_low and 2.68 s at rc_high. With the Padé fault planted, where every order
of every net is unstable and the search runs to *q* = 20, it took 4.71 s, 5.25 s and 7.13 s, and
printed ``inf`` for all 23 nets at each corner. Planting the fault also rebuilds ``icorra`` in a
copy of the project, which took most of the 88 s of ``tests/faults/pade_denominator_negated.sh``
on the same two cores.

Every leaf of the 500-node tree
-------------------------------

``tests/cases/tree500/leaves.sh`` reports all 201 leaves of ``tests/cases/tree500/tree500.sp`` in
one run of ``icorra wire --node leaves`` and measures them in one ngspice run of the deck that the
same command writes, at the bench's reltol of 1e-6. A leaf's error is taken as in the bench,
against the larger of ngspice's delay and 40 ps. The shared order is the same command at commit
875c8a3, whose rule needed one order at which every leaf's model was stable, set against the same
ngspice output. Each icorra run took one core of this machine while other runs held other cores.

.. list-table::
   :header-rows: 1

   * - figure
     - shared order, 875c8a3
     - order per node
   * - orders
     - *q* = 2 for every leaf, not converged
     - *q* = 1 for 3 leaves, 2 for 84, 3 for 44, 4 for 54 and 5 for 16, all converged
   * - leaves past 5% or 2 ps
     - 22
     - 0
   * - worst leaf
     - n316, 9.213% (81.913 ps against 75.003 ps)
     - n39, 2.885% (98.019 ps against 100.931 ps)
   * - time of ``icorra wire``
     - 116.0 s and 141.0 s in two runs
     - 0.91 s to 1.20 s in four runs

ngspice took 0.41 s to 0.51 s for all 201 leaves. The four leaves n14, n59, n73 and n181, with which
no order above 2 was usable under the shared rule, now settle at *q* = 4, 5, 4 and 4 and lie within
0.44% of ngspice. n39 settled at *q* = 2 with the worst error, which the rule allows, since it
compares an order with the next usable one and not with the network. The bound is ten times the
rule's step.

Speed against ngspice
---------------------

``tests/cases/tree500/benchmark.sh`` times ``icorra wire`` on the 500-node RC tree of
``tests/cases/tree500/tree500.sp`` (written by ``generate.py`` beside it, with a 200 Ω driver and
201 leaves) at its slowest leaf, n500, against ngspice on the same network, each run averaged over
repeated runs on one core (``taskset -c 4``):

.. list-table::
   :header-rows: 1

   * - run
     - 50% delay
     - from the reference
     - time a run
     - ngspice over icorra
   * - ``icorra wire``, *q* = 2
     - 410.443 ps
     - 0.356%
     - 13.13 ms
     -
   * - ngspice, the bench's reference deck, reltol 1e-6
     - 408.987 ps
     -
     - 200.65 ms
     - 15.3
   * - ngspice, reltol 1e-3 and a hundred steps
     - 409.087 ps
     - 0.024%
     - 29.76 ms
     - 2.3

ngspice's start-up on a one-resistor deck took 9.82 ms of each of its runs. The goal of a hundred
times ngspice at the same accuracy is not met, and the miss stands in ``signoff/pending``: ngspice
at its default reltol is both more accurate than the *q* = 2 model and only 2.3 times slower. Of
icorra's 13 ms, ``icorra --help`` alone takes 7.3 ms, and the reduction 5.4 ms, most of it the
twelve sets of moments of orders 1 to 3 in MPFR.
