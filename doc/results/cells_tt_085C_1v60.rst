Cells at tt_085C_1v60 from Magic extraction
===========================================

These figures describe the library ``tt_085C_1v60-extracted`` of the seven cells inv_1, nand2_1,
nor3_1, a21oi_2, xnor2_1, mux2i_1 and buf_8, the library that ``make`` delivers at a corner that
the kit does not ship, as the commit that carries this page builds it. It is characterised by the
method of the Cells manual on netlists that Magic extracts from the kit's layouts, with the header
of sky130_fd_sc_hd__tt_100C_1v80.lib as for ``tt_085C_1v60-plain``. The figures were measured on
the development machine, an 8-core host that ``/proc/cpuinfo`` names AMD EPYC, the cost on eight
cores and on two, and the rest in the CI run of commit 7ec9c88 on two of them (see CI).

Extraction
----------

The netlists are those of ``tt_025C_1v80-extracted``, since Magic's extraction does not depend on
the corner. Their transistors, capacitors and Netgen comparison are given in the page on that
library. In a fresh build folder, ``icorra netlist --corner tt_085C_1v60 --netlist extracted
--build /tmp/fresh8 -j 8`` took 1.27 s by ``/usr/bin/time``, and the same command on two cores
2.57 s.

Cost
----

Run: ``icorra char --corner tt_085C_1v60 --netlist extracted --build /tmp/fresh8 -j 8`` under
``/usr/bin/time``, in the build folder that the extraction above had just written, so that the
cache started empty and no result came from it. The table is the command's usage table. A
transient is one output edge of a switching point, from its DC point, or one still-input point of
two whole input cycles.

========================  =========  ==========  ===========  ===================  ==========
cell                      processes  transients  CPU seconds  largest ngspice RSS  wall time
========================  =========  ==========  ===========  ===================  ==========
sky130_fd_sc_hd__inv_1    7          556         10.8         73.6 MB              30.0 s
sky130_fd_sc_hd__nand2_1  15         1088        26.6         73.9 MB              35.2 s
sky130_fd_sc_hd__nor3_1   28         1731        54.0         74.0 MB              40.6 s
sky130_fd_sc_hd__a21oi_2  36         2745        117.0        74.2 MB              50.8 s
sky130_fd_sc_hd__xnor2_1  25         1464        63.1         74.0 MB              40.1 s
sky130_fd_sc_hd__mux2i_1  39         2924        114.5        74.5 MB              57.0 s
sky130_fd_sc_hd__buf_8    8          524         35.6         74.5 MB              55.7 s
library                   158        11032       421.7        74.5 MB              57.7 s
========================  =========  ==========  ===========  ===================  ==========

The cells share one pool of eight workers, so a cell's wall time includes waiting for the others.
The command took 57.69 s by ``/usr/bin/time``, and with the extraction the library took 59.0 s,
against a target of two minutes on eight cores. Its cell groups are byte for byte those that
``make`` wrote in the project's own build folder.

The same two commands in another fresh folder, ``/tmp/fresh2``, under ``taskset -c 0,1`` with
``-j 2`` ran the same 158 processes and 11032 transients in 478.6 CPU s and 249.3 s of wall time,
251.9 s with the extraction. A CI run held two other cores of the machine meanwhile.

The extracted library runs fewer transients than ``tt_085C_1v60-plain`` (11456), because
refinement added fewer rows and columns to its grids.

Grids
-----

From ``cells/CELL.report`` and ``verify.txt`` that the CI run wrote in
``build/lib/tt_085C_1v60-extracted/``. Each arc starts from the kit's grid of that cell at tt_100C_1v80, and the two
refinement passes add slews and loads where interpolation missed. A conditional group starts from
the same grid as its arc and is refined on its own state's samples.

========  ==========================================  ==================================  ===============
cell      arcs                                        final grids                         max_capacitance
========  ==========================================  ==================================  ===============
inv_1     A-Y                                         11 x 13                             123.1 fF
nand2_1   A-Y, B-Y                                    11 x 13, 11 x 12                    122 fF
nor3_1    A-Y, B-Y, C-Y                               11 x 13 each                        37.46 fF
a21oi_2   A1-Y, A2-Y, B1-Y                            11 x 13, 10 x 12, 11 x 13           117.9 fF
          B1-Y when !A1&!A2, !A1&A2, A1&!A2           11 x 13 each
xnor2_1   A-Y positive and negative, B-Y positive     8 x 9, 9 x 12, 8 x 9, 9 x 12        58.23 fF
          and negative
mux2i_1   A0-Y, A1-Y, S-Y positive and negative       11 x 13, 11 x 13, 7 x 7, 9 x 12     56.6 fF
          A0-Y when !A1&!S, A1&!S, A1-Y when !A0&S,   11 x 13, 10 x 13, 11 x 13, 10 x 13
          A0&S
buf_8     A-X                                         11 x 13                             985.8 fF
========  ==========================================  ==================================  ===============

Accuracy
--------

Run: the CI run of commit 7ec9c88, whose ``signoff run signoff/hd_new_extracted.toml`` ended
``SIGNOFF OPEN``, then ``icorra figures`` on that run's
``build/signoff/hd_new_extracted/report.json``. The kit ships no table at this corner, so the
reference check does not apply and the figures hold no kit median. The worst arc is the arcs item
of ``signoff`` whose table lies furthest from its fresh ngspice run, among the cell's default and
conditional groups.

========================  =========  =====================================================
cell                      arc items  worst arc
========================  =========  =====================================================
sky130_fd_sc_hd__inv_1    8          0.84% (0.68 ps), slew A-Y fall between grid points
sky130_fd_sc_hd__nand2_1  16         0.94% (0.26 ps), slew B-Y fall between grid points
sky130_fd_sc_hd__nor3_1   24         1.18% (2.73 ps), delay A-Y fall between grid points
sky130_fd_sc_hd__a21oi_2  48         1.26% (0.48 ps), slew B1-Y when !A1&A2 fall between
                                     grid points
sky130_fd_sc_hd__xnor2_1  32         1.42% (0.58 ps), slew A-Y positive fall between
                                     grid points
sky130_fd_sc_hd__mux2i_1  64         0.95% (4.25 ps), delay A0-Y when A1&!S rise between
                                     grid points
sky130_fd_sc_hd__buf_8    8          1.65% (2.56 ps), delay A-X rise between grid points
========================  =========  =====================================================

The locked bound is 5% or 2 ps for each arc, on a grid point and between points. No cell missed,
so all seven are in the library and none stands in ``signoff/pending``.

The seven conditional groups, each with eight items, pass. Their worst items are a21oi_2's B1-Y
when !A1&A2 above, then mux2i_1's A0-Y when A1&!S above, and none lies further than 1.26% from
ngspice.

Error histogram
---------------

Run: ``make check`` in the CI run, whose ``icorra histogram
build/signoff/hd_new_extracted/report.json --out build/histogram/hd_new_extracted`` read the
report above. Its table is committed as ``histogram_tt_085C_1v60_extracted.txt`` beside this page,
with one row per arc class, by cell kind, delay or slew, output edge, and grid point or between
points. A conditional group's items count in its cell's rows. Of the 200 timing items, 161 lie
within 0.5% of ngspice, 31 within 1% and 8 within 2%, and none further. On grid points no item
lies more than 0.19% from ngspice.

Between grid points, the points that the tables never simulated, the worst error of each arc
class is the following, in percent and with its arc.

========  ======================  ======================  ======================  ======================
cell      delay rise              delay fall              slew rise               slew fall
========  ======================  ======================  ======================  ======================
inv_1     0.83 A-Y                0.04 A-Y                0.81 A-Y                0.84 A-Y
nand2_1   0.79 B-Y                0.61 B-Y                0.71 B-Y                0.94 B-Y
nor3_1    0.13 C-Y                1.18 A-Y                0.15 B-Y                0.72 B-Y
a21oi_2   0.73 B1-Y when A1&!A2   0.92 A2-Y               1.06 B1-Y when A1&!A2   1.26 B1-Y when !A1&A2
xnor2_1   0.76 B-Y negative       1.19 B-Y positive       0.83 A-Y positive       1.42 A-Y positive
mux2i_1   0.95 A0-Y when A1&!S    0.48 A1-Y when A0&S     0.85 A0-Y when A1&!S    0.90 A0-Y when A1&!S
buf_8     1.65 A-X                0.53 A-X                1.01 A-X                0.13 A-X
========  ======================  ======================  ======================  ======================

The largest in picoseconds is 4.25 ps (0.95%), mux2i_1's A0-Y rise delay when A1&!S between grid
points.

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
inv_1     143      4.83        4.92        4.48             4.16
nand2_1   275      5.90        7.41        5.96             5.65
nor3_1    429      16.04       12.88       16.55            12.00
a21oi_2   394      10.69       10.07       6.24             7.84
xnor2_1   360      18.14       18.41       15.30            9.51
mux2i_1   443      12.52       10.74       9.75             8.28
buf_8     143      13.82       9.65        9.75             12.73
library   2187     12.28       10.92       10.15            8.62
========  =======  ==========  ==========  ===============  ===============

The entries count each of the four tables of a class once. Every median is positive: the
extracted cells are slower and their edges slower at most grid points. The difference is largest
at the lightest load, 0.5 fF, where the layout capacitance weighs most against the load. There
inv_1's rise delay at 10 ps is 46.4% longer, the upper end of the 27 to 46% that the second design
review measured at that load. At slow inputs and light loads a delay is short, so its difference in
percent grows large, up to 354% for inv_1's fall delay at 1500 ps and 0.5 fF, which is 48.5 ps.
The largest difference in picoseconds is 125.5 ps, nor3_1's B-Y rise delay at 1500 ps and 0.5 fF.

The input pin capacitances of the extracted library are 15.0% (a21oi_2 A1) to 34.2% (nor3_1 B)
larger than those of the plain library, 17.9% for inv_1's A (2.4195 against 2.0525 fF).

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
adder4      5 inv_1, 12 nand2_1, 11 xnor2_1        a[0] rise to cout rise      1.0792 ns  1.0946 ns  1.40%
                                                   a[0] fall to cout fall      0.9167 ns  0.9320 ns  1.64%
mux4        19 inv_1, 7 nand2_1, 18 nor3_1         s[1] fall to y[1] fall      0.6362 ns  0.5909 ns  7.65%
                                                   s[1] rise to y[1] rise      0.5364 ns  0.5182 ns  3.53%
==========  =====================================  ==========================  =========  =========  =====

Verdict
-------

``SIGNOFF OPEN``. Rebuilt, liberty (25 of 25) and logic (7 of 7) pass, the reference check does
not apply at this corner, nor the lock check in the CI's clone, and arcs passes 255 of 256 items.
The open items are two. The ``ring_period`` row of the specification waits for the ring flow and
stands in ``signoff/pending`` as not built. The other is the still-input energy of a21oi_2's B1
with A1 and A2 high, which ``signoff`` measures from the DC point at 3.325 fJ beyond leakage
against the table's 0.000492 fJ, the energy of a steadily toggling input. It stands in
``signoff/pending`` as a tool row, as the same item of ``tt_025C_1v80-extracted`` does (see Own
checks in the Cells manual).

CI
--

Run: ``HOME=$(mktemp -d) taskset -c 2,3 /usr/bin/time -f "ci wall %e s" .ci/run`` in ``/tmp/ci1``, a
clean clone of commit 7ec9c88, which builds and signs off the four libraries. It ended with exit
status 0 after 1593.53 s by ``/usr/bin/time``, against a budget of 60 minutes. The library at
tt_085C_1v60 from extraction added 242.5 s of characterisation on two workers, by the ``all (2
jobs)`` line of its ``icorra char``, with 2 of its 156 sweeps found in the cache that the unit
tests had filled.

========================  ==================  ======================  =================================
library                   characterisation    sweeps from the cache   verdict
========================  ==================  ======================  =================================
tt_025C_1v80-plain        294.5 s             5 of 181                ``SIGNOFF PASS`` (hd_tt_plain)
tt_025C_1v80-extracted    269.2 s             3 of 165                ``SIGNOFF OPEN`` (hd_tt_extracted)
tt_085C_1v60-plain        235.3 s             1 of 161                ``SIGNOFF OPEN`` (hd_new)
tt_085C_1v60-extracted    242.5 s             2 of 156                ``SIGNOFF OPEN`` (hd_new_extracted)
========================  ==================  ======================  =================================

``signoff``'s faults check of ``hd_tt_plain``, which rebuilds nand2_1 with the fault, took 178 s.
Every open item stands in ``signoff/pending``, and each ``[[rebuilt]]`` sample equalled the library
just built. The clone has no ``../shared/lock`` beside it, so its lock check had nothing to compare
and ended not applicable. In the project's own folder it passes.
