Cells at tt_025C_1v80 from kit SPICE
====================================

These figures describe the library ``tt_025C_1v80-plain`` of the seven cells inv_1, nand2_1,
nor3_1, a21oi_2, xnor2_1, mux2i_1 and buf_8, as the commit that carries this page builds it, with
each output edge starting from the DC operating point of the input level before it. They were
measured on the development machine, an 8-core host that ``/proc/cpuinfo`` names AMD EPYC, the
cost and the grids on six of its cores and every other figure in the CI run of commit 92e39a1 on
two others (see CI).

Cost
----

Run: ``icorra char --corner tt_025C_1v80 --netlist plain
--build /tmp/fresh43/tt_025C_1v80-plain -j 6`` under ``/usr/bin/time`` and ``taskset -c 2-7`` at
commit 92e39a1, in a fresh build folder that held only a copy of the netlists, so that the cache was
empty and no result came from it. The table is the command's usage table. A transient is one output
edge of a point. A point of a switching sweep runs two transients, each from the DC point of the
input level before its edge, and a point of a still-input sweep runs one transient of two whole
input cycles.

========================  =========  ==========  ===========  ===================  ==========
cell                      processes  transients  CPU seconds  largest ngspice RSS  wall time
========================  =========  ==========  ===========  ===================  ==========
sky130_fd_sc_hd__inv_1    8          766         5.9          94.8 MB              25.3 s
sky130_fd_sc_hd__nand2_1  17         1318        13.8         96.3 MB              28.0 s
sky130_fd_sc_hd__nor3_1   30         1863        26.5         98.6 MB              30.8 s
sky130_fd_sc_hd__a21oi_2  44         3405        67.8         102.2 MB             42.6 s
sky130_fd_sc_hd__xnor2_1  30         2012        36.6         100.4 MB             37.9 s
sky130_fd_sc_hd__mux2i_1  49         3292        61.9         100.4 MB             39.5 s
sky130_fd_sc_hd__buf_8    8          744         24.0         102.2 MB             49.5 s
library                   186        13400       236.5        102.2 MB             50.1 s
========================  =========  ==========  ===========  ===================  ==========

The cells share one pool of six workers, so a cell's wall time includes waiting for the others.
The whole command took 50.17 s by ``/usr/bin/time``, within the target of two minutes for the
library on eight cores with an empty cache. Its cell groups are byte for byte those that ``make``
wrote in the project's own build folder.

Grids
-----

From ``cells/CELL.report`` of the same run, which equal those that the CI run wrote in
``build/lib/tt_025C_1v80-plain/``. Each arc starts from the kit's 7 by 7 grid. Its load axis gains
max_capacitance where that lies past the kit's last load, and the two refinement passes add slews
and loads where interpolation missed. A conditional group starts from its arc's extended grid and
is refined on its own state's samples.

========  ==========================================  ==================================  ===============
cell      arcs                                        final grids                         max_capacitance
========  ==========================================  ==================================  ===============
inv_1     A-Y                                         14 x 19                             141.3 fF
nand2_1   A-Y, B-Y                                    13 x 17, 12 x 16                    140.9 fF
nor3_1    A-Y, B-Y, C-Y                               10 x 13, 11 x 14, 13 x 18           46.37 fF
a21oi_2   A1-Y, A2-Y, B1-Y                            10 x 14, 10 x 14, 13 x 18           140.3 fF
          B1-Y when !A1&!A2, !A1&A2, A1&!A2           13 x 18 each
xnor2_1   A-Y positive and negative, B-Y positive     9 x 11, 10 x 14, 9 x 11, 11 x 17    69.98 fF
          and negative
mux2i_1   A0-Y, A1-Y, S-Y positive and negative       10 x 14, 10 x 14, 8 x 9, 10 x 14    69.44 fF
          A0-Y when !A1&!S, A1&!S, A1-Y when !A0&S,   10 x 14, 11 x 17, 10 x 14, 11 x 17
          A0&S
buf_8     A-X, on the kit's grid to 5 ns and 5 pF     14 x 19                             1133 fF
========  ==========================================  ==================================  ===============

Accuracy
--------

Run: the CI run of commit 92e39a1, whose ``signoff run signoff/hd_tt_plain.toml`` ended ``SIGNOFF
PASS`` with seven checks passed, among them rebuilt, spec and faults, then ``icorra figures`` on
that run's ``build/signoff/hd_tt_plain/report.json`` and ``models/reference.tt_025C_1v80.csv``
beside it. The kit median is the median error of every table entry against the kit's table at the
same point, and the entries of a21oi_2 and mux2i_1 include those of their conditional groups. The
worst arc is the arcs item of ``signoff`` whose table lies furthest from its fresh ngspice run,
among the cell's default and conditional groups.

========================  ===========  ==========  =========  =====================================
cell                      kit entries  kit median  arc items  worst arc
========================  ===========  ==========  =========  =====================================
sky130_fd_sc_hd__inv_1    1064         13.55%      8          1.86% (0.34 ps), delay A-Y fall
                                                              between grid points
sky130_fd_sc_hd__nand2_1  1652         9.04%       16         1.11% (0.97 ps), delay B-Y rise
                                                              between grid points
sky130_fd_sc_hd__nor3_1   2072         11.58%      24         1.94% (1.13 ps), delay B-Y fall
                                                              between grid points
sky130_fd_sc_hd__a21oi_2  4576         9.15%       48         1.59% (3.19 ps), delay B1-Y when
                                                              A1&!A2 fall between grid points
sky130_fd_sc_hd__xnor2_1  2100         12.18%      32         1.37% (1.58 ps), delay B-Y positive
                                                              rise between grid points
sky130_fd_sc_hd__mux2i_1  4264         8.48%       64         1.58% (1.88 ps), delay S-Y negative
                                                              fall between grid points
sky130_fd_sc_hd__buf_8    1064         14.69%      8          0.95% (0.92 ps), delay A-X rise
                                                              between grid points
library                   16792        10.25%
========================  ===========  ==========  =========  =====================================

The library's kit median is ``signoff``'s own figure ``kit_median_error_tt_025C_1v80_plain_pct``.
The locked bounds are 25% for the kit median of plain netlists and 5% or 2 ps for each arc. All
258 arcs items pass. No cell missed, so all seven are in the library and none stands in
``signoff/pending``.

Conditional groups
------------------

Run: the ``icorra figures`` above, whose second table gives the worst arcs item of each
conditional timing group. ``signoff`` judges a group at its own ``when``, with eight items, delay
and slew of either output edge on a grid point and between points.

========  ==================  =====  ==============================================
cell      group               items  worst item
========  ==================  =====  ==============================================
a21oi_2   B1-Y when !A1&!A2   8      0.80% (0.37 ps), delay fall between grid points
a21oi_2   B1-Y when !A1&A2    8      0.36% (3.13 ps), delay rise between grid points
a21oi_2   B1-Y when A1&!A2    8      1.59% (3.19 ps), delay fall between grid points
mux2i_1   A0-Y when !A1&!S    8      0.94% (1.84 ps), delay fall between grid points
mux2i_1   A0-Y when A1&!S     8      1.49% (0.73 ps), delay fall between grid points
mux2i_1   A1-Y when !A0&S     8      0.90% (0.54 ps), delay fall between grid points
mux2i_1   A1-Y when A0&S      8      1.47% (1.04 ps), delay fall between grid points
========  ==================  =====  ==============================================

All 56 items pass.

Error histogram
---------------

Run: ``make check`` in the CI run, whose ``icorra histogram build/signoff/hd_tt_plain/report.json
--out build/histogram/hd_tt_plain`` read the report of its own signoff run. Its table is committed
as ``histogram_tt_025C_1v80_plain.txt`` beside this page, with one row per cell kind, delay or
slew, output edge, and grid point or between points. A conditional group's items count in its
cell's rows, and the table names the group by its arc and its ``when``, as ``B1-Y@!A1&A2``. Of the
200 timing items, 163 lie within 0.5% of ngspice, 26 within 1% and 11 within 2%, and none further.
The largest error in percent is nor3_1's B-Y fall delay between grid points, given under Accuracy.
The largest in picoseconds is 5.35 ps (1.11%), nand2_1's A-Y rise delay between grid points.

Own checks
----------

Run: ``make check`` in the CI run, whose ``icorra verify --corner tt_025C_1v80 --netlist plain
-j 2`` checked the library above.

The 36 leakage states of the seven cells agree with their held transients within 0.06% as
printed. The largest difference is nor3_1's ``!A&B&!C``, with 0.179 pW written and 0.1789 pW held.

========  ===============  ========================  ======================================
cell      max_capacitance  longest transition there  arc, side state and edge
========  ===============  ========================  ======================================
inv_1     141.3 fF         1489 ps                   A, output rise
nand2_1   140.9 fF         1494 ps                   B when A, output rise
nor3_1    46.37 fF         1494 ps                   C when !A&!B, output rise
a21oi_2   140.3 fF         1494 ps                   A2 when A1&!B1, output rise
xnor2_1   69.98 fF         1494 ps                   A when !B, output rise
mux2i_1   69.44 fF         1493 ps                   A1 when !A0&S, output rise
buf_8     1133 fF          1493 ps                   A, output rise
========  ===============  ========================  ======================================

``default_max_transition`` is 1500 ps, so at every max_capacitance the longest transition lies
within 0.8% under the limit.

Mapping
-------

Run: ``make check`` in the CI run, whose ``make library NETLIST=plain`` mapped both designs on the
library above with ``tests/mapping/run.sh``. The arrivals are OpenSTA's at the endpoint of each
design's worst path, for the reported start edge and for the opposite one through the same pins,
against ``icorra path``'s ngspice run of the mapped netlist.

==========  =====================================  ==========================  =========  =========  =====
design      cells                                  path                        OpenSTA    ngspice    error
==========  =====================================  ==========================  =========  =========  =====
adder4      5 inv_1, 12 nand2_1, 11 xnor2_1        a[0] rise to cout rise      0.6911 ns  0.6773 ns  2.05%
                                                   a[0] fall to cout fall      0.5759 ns  0.5538 ns  3.99%
mux4        19 inv_1, 7 nand2_1, 18 nor3_1         s[0] fall to y[2] fall      0.3805 ns  0.3669 ns  3.69%
                                                   s[0] rise to y[2] rise      0.3297 ns  0.3155 ns  4.52%
==========  =====================================  ==========================  =========  =========  =====

Along adder4's path of ten stages, no pin's arrival lies more than 23.6 ps from ngspice, as
``build/mapping/tt_025C_1v80-plain/adder4.path.txt`` lists them. Yosys, ABC and OpenSTA printed no
warning or error but ABC's note that a network is combinational.

Fault
-----

Run: ``make check`` in the CI run, whose ``tests/faults/nand2_long_series_nmos.sh`` changes X3 of
nand2_1 from ``l=150000u`` to ``l=0.3`` and leaves the other three devices alone. Entries are
compared at the grid points that the clean and the faulty library share, and the bound is 5% or
2 ps.

=============================  ===================  ===================
arc and table                  entries past bound   of
=============================  ===================  ===================
A-Y cell_fall                  168                  168
A-Y fall_transition            144                  168
A-Y cell_rise                  28                   168
A-Y rise_transition            17                   168
B-Y cell_fall                  142                  154
B-Y fall_transition            133                  154
B-Y cell_rise                  84                   154
B-Y rise_transition            63                   154
=============================  ===================  ===================

Every A-Y fall delay moves, by 5.5 ps at the least. In the signoff run under Accuracy, the faults
check catches the fault on the A-Y fall delay item, where the faulty table gives 718.3 ps at 650.7
ps and 63.29 fF and ngspice 608 ps (``build/signoff/hd_tt_plain/report.json``). The 192 rise entries
that move are the listed miss ``icorra:faults:nand2_long_series_nmos/rise``.

CI
--

The CI run that gives this page's figures other than the cost and the grids, and its time, are
described in ``doc/results/cells_tt_085C_1v60.rst``.
