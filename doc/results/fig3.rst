Fig. 3 results
==============

The figures come from ``icorra wire fig3`` at commit b9421ea, run from the project's root on
``tests/cases/fig3_rc.sp`` and ``tests/cases/fig3_rlc.sp`` with a 3.3 V step, and from the same
command with ``--orders 1,2,3,4,5,6,7,8,9,10`` for the energies of every order. The RLC tree's
reported order and its column come from ``signoff run signoff/wires.toml`` at commit d237c68, under
the rule of two agreements with the energies' total within 0.01% of the balance, which left every
other figure here as it was. ngspice 45 ran each
tree once at reltol 1e-6, integrating (v\ :sub:`a` − v\ :sub:`b`)² / R over every resistor. The
paper's Tables 4 and 5 ("Power Analysis of VLSI Interconnect with RLC Tree Models and Model
Reduction", Section 4) are quoted beside them for comparison and gate nothing. Energies are in pJ.

Balance
-------

Both trees hold ΣC = 3.333 pF, so ½ · ΣC · VDD² is 18.1482 pJ. The balance error is
100 · \|ΣE − ½ · ΣC · VDD²\| / (½ · ΣC · VDD²), and the locked rows allow 0.1%.

======== ============= ================== ===================== ==================
tree     reported *q*  icorra balance %   ngspice total (pJ)    ngspice balance %
======== ============= ================== ===================== ==================
RC       5             0.000000           18.1486               0.002420
RLC      13            0.002540           18.1483               0.000418
======== ============= ================== ===================== ==================

In ngspice the RLC tree's total lies 0.002% from the RC tree's, as the paper's Table 4 finds.

RC tree
-------

================ ========= ======== ======== ======== ======== ===============
resistor         Table 4   ngspice  *q* = 2  *q* = 6  *q* = 9  *q* = 5 (rule)
================ ========= ======== ======== ======== ======== ===============
R1               2.53      2.5248   2.0712   2.5247   2.5247   2.5247
R2               9.01      9.0053   9.5975   9.0053   9.0053   9.0053
R3               0.90      0.8993   0.9277   0.8993   0.8993   0.8993
R4               2.48      2.4768   2.5679   2.4767   2.4767   2.4767
R5               1.80      1.7972   1.8710   1.7972   1.7972   1.7972
R6               0.25      0.2476   0.2578   0.2475   0.2475   0.2475
R7               0.44      0.4369   0.5375   0.4369   0.4369   0.4369
R8               0.01      0.0078   0.0097   0.0078   0.0078   0.0078
R9               0.51      0.5136   0.2099   0.5133   0.5134   0.5131
R10              0.24      0.2394   0.0979   0.2394   0.2393   0.2396
total            18.16     18.1486  18.1482  18.1482  18.1482  18.1482
================ ========= ======== ======== ======== ======== ===============

Every order of the RC tree from 1 to 9 was stable and held the total at 18.1482 pJ. The energies
settle at *q* = 5, where every resistor lies within 0.001 pJ of *q* = 6. The Hankel system of
*q* = 10 is singular, so the driver's current shows nine poles of the tree's ten.

RLC tree
--------

The paper's SPICE column of Table 5 is Table 4's RLC column. Each paper column stands beside
icorra's at the same number of poles.

========= ======== ======== ======== ======== ======== ======== ======== ======== ================
resistor  paper    ngspice  paper 2  *q* = 2  paper 6  *q* = 6  paper 9  *q* = 9  *q* = 13 (rule)
========= ======== ======== ======== ======== ======== ======== ======== ======== ================
R1        2.09     2.0838   1.66     1.6565   1.55     1.5505   2.08     2.0838   2.0837
R2        8.28     8.2766   7.41     7.4534   8.28     8.2439   8.28     8.2766   8.2766
R3        1.03     1.0343   1.08     2.4163   1.03     1.0330   1.03     1.0343   1.0343
R4        2.88     2.8751   3.02     6.8889   2.88     2.8711   2.88     2.8751   2.8751
R5        2.10     2.0992   2.21     5.1196   2.10     2.0962   2.10     2.0992   2.0992
R6        0.29     0.2892   0.30     0.7065   0.29     0.2888   0.29     0.2892   0.2892
R7        0.57     0.5709   0.59     1.9244   0.57     0.5712   0.57     0.5709   0.5709
R8        0.01     0.0103   0.01     0.0352   0.01     0.0103   0.01     0.0103   0.0103
R9        0.61     0.6139   0.44     0.3571   0.61     0.2945   0.61     0.6130   0.6137
R10       0.30     0.2950   0.20     0.1666   0.30     0.1362   0.29     0.2928   0.2946
total     18.16    18.1483  16.92    26.7244  17.62    17.0956  18.14    18.1452  18.1477
========= ======== ======== ======== ======== ======== ======== ======== ======== ================

Table 4 prints its totals, and those of the paper's pole columns are sums of the printed values.
The models of *q* = 7 and 8 are unstable, and every other order from 1 to 10 is stable. At *q* = 9
every resistor lies within 0.75% of ngspice (R10), as the paper's nine poles lie within 0.7%. The
totals of *q* = 9 and 10 lie 0.016% and 0.067% below ½ · ΣC · VDD², more than the 0.01% that the
rule allows, and the rule goes on to *q* = 13, whose total lies 0.0025% below. At *q* = 13 every
resistor lies within 0.14% of ngspice (R10).

Against the paper
-----------------

ngspice agrees with Table 4 to its printed digits in both trees. The largest difference is R1 of
the RLC tree, 2.0838 pJ against 2.09, and every other resistor lies within 0.0052 pJ. The topology
that ``doc/wire.rst`` states is the one that reproduces Table 4's RC column.

At nine poles icorra lies within 0.005 pJ of the paper's column for every resistor, which is the
rounding of its printed digits. At two and six
poles the driver's resistor agrees with the paper (1.6565 against 1.66 and 1.5505 against 1.55),
and the branches deep in the tree do not. At *q* = 2 icorra gives R3 to R7 2.2 to 3.3 times the
paper's values, the largest difference being R4's 3.87 pJ, and a total 47% above the balance. At
*q* = 6 icorra gives R9 and R10 less than half the paper's values. icorra fits every branch
current on the two or six poles of the driver's current (design review, finding 14). The paper
does not say how its branch models were formed.
