Cells at tt_085C_1v60 from Magic extraction
===========================================

These figures describe the library ``tt_085C_1v60-extracted`` of the seven cells inv_1, nand2_1,
nor3_1, a21oi_2, xnor2_1, mux2i_1 and buf_8, the library that ``make`` delivers at a corner that
the kit does not ship, as the commit that carries this page builds it. It is characterised by the
method of the Cells manual on netlists that Magic extracts from the kit's layouts, with the header
of sky130_fd_sc_hd__tt_100C_1v80.lib as for ``tt_085C_1v60-plain``. The figures were measured on
the development machine, an 8-core host that ``/proc/cpuinfo`` names AMD EPYC, the cost on six of
its cores and on two, and the rest in the CI run of commit 92e39a1 on two others (see CI).

Extraction
----------

The netlists are those of ``tt_025C_1v80-extracted``, since Magic's extraction does not depend on
the corner. Their transistors, capacitors and Netgen comparison are given in the page on that
library. In a fresh build folder, ``icorra netlist --corner tt_085C_1v60 --netlist extracted --build
/tmp/fresh6_43 -j 6`` took 1.44 s by ``/usr/bin/time`` under ``taskset -c 2-7``, and the same
command on two cores 1.80 s.

Cost
----

Run: ``icorra char --corner tt_085C_1v60 --netlist extracted --build
/tmp/fresh43/tt_085C_1v60-extracted -j 6`` under ``/usr/bin/time`` and ``taskset -c 2-7`` at commit
92e39a1, in a build folder that held only a copy of the netlists, so that the cache started empty
and no result came from it. The table is the command's usage table. A transient is one output edge
of a switching point, from its DC point, or one still-input point of two whole input cycles.

========================  =========  ==========  ===========  ===================  ==========
cell                      processes  transients  CPU seconds  largest ngspice RSS  wall time
========================  =========  ==========  ===========  ===================  ==========
sky130_fd_sc_hd__inv_1    7          556         4.4          92.8 MB              19.3 s
sky130_fd_sc_hd__nand2_1  15         936         10.2         93.0 MB              20.2 s
sky130_fd_sc_hd__nor3_1   28         1541        22.4         93.0 MB              22.6 s
sky130_fd_sc_hd__a21oi_2  36         2631        53.4         96.6 MB              29.3 s
sky130_fd_sc_hd__xnor2_1  25         1350        26.2         94.6 MB              24.5 s
sky130_fd_sc_hd__mux2i_1  39         2596        51.2         97.8 MB              32.1 s
sky130_fd_sc_hd__buf_8    8          524         17.8         97.8 MB              32.8 s
library                   158        10134       185.5        97.8 MB              33.4 s
========================  =========  ==========  ===========  ===================  ==========

The cells share one pool of six workers, so a cell's wall time includes waiting for the others.
The command took 33.41 s by ``/usr/bin/time``, and with the extraction the library takes 34.9 s,
against a target of two minutes on eight cores. Its cell groups are byte for byte those that
``make`` wrote in the project's own build folder.

The extraction and characterisation in another fresh folder, ``/tmp/fresh2_43``, on two cores
(``taskset -c 2,3`` and ``-j 2``) ran the same 158 processes and 10134 transients in 186.1 CPU s and
96.73 s of wall time, 98.5 s with the extraction. A CI run held two other cores of the machine
meanwhile.

The extracted library runs fewer transients than ``tt_085C_1v60-plain`` (10794), because
refinement added fewer rows and columns to its grids.

Grids
-----

From ``cells/CELL.report`` and ``verify.txt`` that the CI run wrote in
``build/lib/tt_085C_1v60-extracted/``. Each arc starts from the kit's grid of that cell at
tt_100C_1v80, and the two refinement passes add slews and loads where interpolation missed. A
conditional group starts from the same grid as its arc and is refined on its own state's samples.

========  ==========================================  ==================================  ===============
cell      arcs                                        final grids                         max_capacitance
========  ==========================================  ==================================  ===============
inv_1     A-Y                                         11 x 13                             123.1 fF
nand2_1   A-Y, B-Y                                    10 x 12, 9 x 12                     122 fF
nor3_1    A-Y, B-Y, C-Y                               9 x 13, 9 x 13, 10 x 13             37.46 fF
a21oi_2   A1-Y, A2-Y, B1-Y                            9 x 13, 9 x 12, 11 x 13             117.9 fF
          B1-Y when !A1&!A2, !A1&A2, A1&!A2           11 x 13 each
xnor2_1   A-Y positive and negative, B-Y positive     8 x 8, 8 x 12, 8 x 8, 9 x 12        58.22 fF
          and negative
mux2i_1   A0-Y, A1-Y, S-Y positive and negative       9 x 13, 9 x 13, 7 x 7, 8 x 12       56.59 fF
          A0-Y when !A1&!S, A1&!S, A1-Y when !A0&S,   9 x 13, 10 x 13, 9 x 13, 9 x 13
          A0&S
buf_8     A-X                                         11 x 13                             985.8 fF
========  ==========================================  ==================================  ===============

Accuracy
--------

Run: the CI run of commit 92e39a1, whose ``signoff run signoff/hd_new_extracted.toml`` ended
``SIGNOFF OPEN``, then ``icorra figures`` on that run's
``build/signoff/hd_new_extracted/report.json``. The kit ships no table at this corner, so the
reference check does not apply and the figures hold no kit median. The worst arc is the arcs item
of ``signoff`` whose table lies furthest from its fresh ngspice run, among the cell's default and
conditional groups.

========================  =========  =====================================================
cell                      arc items  worst arc
========================  =========  =====================================================
sky130_fd_sc_hd__inv_1    8          0.83% (0.71 ps), slew A-Y rise between grid points
sky130_fd_sc_hd__nand2_1  16         1.07% (0.64 ps), delay B-Y fall between grid points
sky130_fd_sc_hd__nor3_1   24         0.76% (2.07 ps), delay B-Y fall between grid points
sky130_fd_sc_hd__a21oi_2  48         0.89% (0.47 ps), delay B1-Y when !A1&A2 fall between
                                     grid points
sky130_fd_sc_hd__xnor2_1  32         1.35% (3.70 ps), delay A-Y negative fall between grid
                                     points
sky130_fd_sc_hd__mux2i_1  64         1.78% (1.96 ps), delay A1-Y fall between grid points
sky130_fd_sc_hd__buf_8    8          1.59% (2.51 ps), delay A-X rise between grid points
========================  =========  =====================================================

The locked bound is 5% or 2 ps for each arc, on a grid point and between points. No cell missed,
so all seven are in the library and none stands in ``signoff/pending``.

The seven conditional groups, each with eight items, pass. Their worst items are mux2i_1's A1-Y
when A0&S fall delay at 1.06% (1.00 ps) and a21oi_2's B1-Y when !A1&A2 above, and none lies further
than 1.06% from ngspice.

Error histogram
---------------

Run: ``make check`` in the CI run, whose ``icorra histogram
build/signoff/hd_new_extracted/report.json --out build/histogram/hd_new_extracted`` read the
report above. Its table is committed as ``histogram_tt_085C_1v60_extracted.txt`` beside this page,
with one row per arc class, by cell kind, delay or slew, output edge, and grid point or between
points. A conditional group's items count in its cell's rows. Of the 200 timing items, 171 lie
within 0.5% of ngspice, 21 within 1% and 8 within 2%, and none further. On grid points no item
lies more than 0.13% from ngspice.

Between grid points, the points that the tables never simulated, the worst error of each arc
class is the following, in percent and with its arc.

========  ======================  ======================  ======================  ======================
cell      delay rise              delay fall              slew rise               slew fall
========  ======================  ======================  ======================  ======================
inv_1     0.78 A-Y                0.50 A-Y                0.83 A-Y                0.48 A-Y
nand2_1   0.80 B-Y                1.07 B-Y                0.24 B-Y                0.45 B-Y
nor3_1    0.64 A-Y                0.76 B-Y                0.48 C-Y                0.45 B-Y
a21oi_2   0.50 A1-Y               0.89 B1-Y when !A1&A2   0.66 B1-Y when !A1&A2   0.82 B1-Y when !A1&A2
xnor2_1   0.71 B-Y negative       1.35 A-Y negative       0.73 B-Y negative       0.38 B-Y positive
mux2i_1   0.78 A0-Y when A1&!S    1.78 A1-Y               0.55 A1-Y when A0&S     0.53 A1-Y
buf_8     1.59 A-X                0.45 A-X                0.21 A-X                0.34 A-X
========  ======================  ======================  ======================  ======================

The largest in picoseconds is 4.05 ps (0.78%), mux2i_1's A1-Y rise delay between grid points.

Extracted against plain
-----------------------

Run: ``make contrast CORNER=tt_085C_1v60`` in the CI run, that is ``icorra contrast`` of
``tt_085C_1v60-plain`` as the first library and ``tt_085C_1v60-extracted`` as the second. Its
report is committed as ``contrast_tt_085C_1v60.txt`` beside this page, with the largest
difference of each class and the arc, slew and load where it lies. The medians of the extracted
library's entries less the plain one's, in percent of the plain entry, at the grid points that
both tables hold, are the following.

========  =======  ==========  ==========  ===============  ===============
cell      entries  delay rise  delay fall  transition rise  transition fall
========  =======  ==========  ==========  ===============  ===============
inv_1     143      4.78        5.19        4.77             4.38
nand2_1   228      6.37        8.01        7.35             6.59
nor3_1    364      15.95       13.37       17.26            11.95
a21oi_2   368      10.89       10.18       6.60             8.21
xnor2_1   332      18.26       18.68       15.32            9.52
mux2i_1   379      12.93       11.33       9.79             8.44
buf_8     143      14.26       10.07       10.05            13.20
library   1957     12.56       11.26       10.31            8.82
========  =======  ==========  ==========  ===============  ===============

The entries count each of the four tables of a class once. Every median is positive: the
extracted cells are slower and their edges slower at most grid points. The difference is largest
at the lightest load, 0.5 fF, where the layout capacitance weighs most against the load. There
inv_1's rise delay at 10 ps is 43.4% longer, near the upper end of the 27 to 46% that the second
design review measured at that load. At slow inputs and light loads a delay is short, so its
difference in percent grows large, up to 261% for inv_1's fall delay at 1500 ps and 0.5 fF, which is
46.8 ps. The largest difference in picoseconds is 124.3 ps, nor3_1's B-Y rise delay at 1500 ps and
0.5 fF.

The input pin capacitances of the extracted library are 15.0% (a21oi_2 A1) to 34.2% (nor3_1 B)
larger than those of the plain library, 17.9% for inv_1's A (2.4193 against 2.0525 fF).

Own checks
----------

Run: ``make check`` in the CI run, whose ``icorra verify --corner tt_085C_1v60 --netlist
extracted -j 2`` checked the library above.

The 36 leakage states of the seven cells agree with their held transients within 0.09% as
printed. The largest difference is xnor2_1's ``A&!B``, with 11.52 pW written and 11.53 pW held.
Each max_capacitance of the table under Grids drives its output to a longest transition between
1483 and 1495 ps, within the 1.5 ns of ``default_max_transition``.

Mapping
-------

Run: ``make check`` in the CI run, whose ``make library CORNER=tt_085C_1v60 NETLIST=extracted``
mapped both designs on the library above with ``tests/mapping/run.sh``. The ngspice run of each
path uses the extracted netlists.

==========  =====================================  ==========================  =========  =========  =====
design      cells                                  path                        OpenSTA    ngspice    error
==========  =====================================  ==========================  =========  =========  =====
adder4      5 inv_1, 12 nand2_1, 11 xnor2_1        a[0] rise to cout rise      1.1226 ns  1.0966 ns  2.37%
                                                   a[0] fall to cout fall      0.9646 ns  0.9348 ns  3.19%
mux4        19 inv_1, 7 nand2_1, 18 nor3_1         s[1] fall to y[1] fall      0.6386 ns  0.6006 ns  6.32%
                                                   s[1] rise to y[1] rise      0.5515 ns  0.5194 ns  6.20%
==========  =====================================  ==========================  =========  =========  =====

Verdict
-------

``SIGNOFF OPEN``. Rebuilt, liberty (25 of 25) and logic (7 of 7) pass, the reference check does
not apply at this corner, nor the lock check in the CI's clone, arcs passes 255 of 256 items and
spec 1 of 2, the loaded chain's row. The open items are two. The ``ring_period`` row of the
specification waits for the ring flow and stands in ``signoff/pending`` as not built. The other is
the still-input energy of a21oi_2's B1 with A1 and A2 high, which ``signoff`` measures from the DC
point at 3.329 fJ beyond leakage against the table's -0.000724 fJ, the energy of a steadily
toggling input. It stands in ``signoff/pending`` as a tool row, as the same item of
``tt_025C_1v80-extracted`` does (see Own checks in the Cells manual).

CI
--

Run: ``taskset -c 0,1 /usr/bin/time -f "ci wall %e s" .ci/run`` under ``env -i`` with an empty
``HOME``, in ``/tmp/ci43``, a clean clone of commit 92e39a1, which builds and signs off the four
libraries. It ended with exit status 0 after 971.90 s by ``/usr/bin/time``, against a budget of 60
minutes. By the ``all (2 jobs)`` line of each library's ``icorra char``, the characterisation took
the following wall time on two workers, with a few sweeps found in the cache that the unit tests
had filled.

========================  ==================  ======================  =================================
library                   characterisation    sweeps from the cache   verdict
========================  ==================  ======================  =================================
tt_025C_1v80-plain        120.0 s             2 of 186                ``SIGNOFF PASS`` (hd_tt_plain)
tt_025C_1v80-extracted    120.9 s             3 of 167                ``SIGNOFF OPEN`` (hd_tt_extracted)
tt_085C_1v60-plain        99.2 s              1 of 160                ``SIGNOFF OPEN`` (hd_new)
tt_085C_1v60-extracted    103.0 s             2 of 158                ``SIGNOFF OPEN`` (hd_new_extracted)
========================  ==================  ======================  =================================

``signoff``'s faults check of ``hd_tt_plain``, which rebuilds nand2_1 with the fault, took 25 s.
Every open item stands in ``signoff/pending``, and each ``[[rebuilt]]`` sample equalled the library
just built. The clone has no ``../shared/lock`` beside it, so its lock check had nothing to compare
and ended not applicable. In the project's own folder it passes.
