Cells at tt_085C_1v60 from kit SPICE
====================================

These figures describe the library ``tt_085C_1v60-plain`` of the seven cells inv_1, nand2_1,
nor3_1, a21oi_2, xnor2_1, mux2i_1 and buf_8 at a corner that the kit does not ship, as the commit
that carries this page builds it. The corner lookup was run on an 8-core Intel Xeon host at
2.0 GHz. The other figures were measured on the development machine, an 8-core host that
``/proc/cpuinfo`` names AMD EPYC, the cost and the grids on all eight cores and the rest in the CI
run of commit bbbc625 on two of them (see CI).

Corner
------

Run: ``icorra corners --corner tt_085C_1v60``, which lists the 16 shipped corners and ends with
this line.

.. code-block:: text

   requested tt_085C_1v60 (tt, 1.60 V, 85 C) is not shipped; its header comes from sky130_fd_sc_hd__tt_100C_1v80.lib

Both shipped tt corners lie 0.20 V from the new supply, and tt_100C_1v80 lies nearer in
temperature. The units, thresholds, ``default_max_transition`` of 1.5 ns and the index grids come
from that file, and the operating conditions, ``nom_voltage``, ``nom_temperature`` and supply
values are those of tt_085C_1v60. 85 °C lies within -40 to 125 °C, so nothing is flagged.

Cost
----

Run: ``icorra char --corner tt_085C_1v60 --netlist plain --build /tmp/fresh/tt_085C_1v60-plain -j 8``
under ``/usr/bin/time``, with a fresh build folder that holds only a copy of the netlists, so that
the cache starts empty. The figures are its ``usage.txt``. A transient is one output edge of a
switching point, from its DC point, or one still-input point of two whole input cycles.

========================  =========  ==========  ===========  ===================  ==========
cell                      processes  transients  CPU seconds  largest ngspice RSS  wall time
========================  =========  ==========  ===========  ===================  ==========
sky130_fd_sc_hd__inv_1    8          648         12.3         74.3 MB              40.6 s
sky130_fd_sc_hd__nand2_1  15         1088        26.7         73.8 MB              34.6 s
sky130_fd_sc_hd__nor3_1   28         1731        51.3         74.4 MB              51.6 s
sky130_fd_sc_hd__a21oi_2  39         2911        111.7        74.5 MB              52.0 s
sky130_fd_sc_hd__xnor2_1  25         1616        65.0         74.3 MB              46.6 s
sky130_fd_sc_hd__mux2i_1  39         2876        107.2        74.1 MB              42.0 s
sky130_fd_sc_hd__buf_8    8          586         37.5         74.5 MB              66.1 s
library                   162        11456       411.7        74.5 MB              66.9 s
========================  =========  ==========  ===========  ===================  ==========

The cells share one pool of eight workers, so a cell's wall time includes waiting for the others.
The whole command took 66.93 s by ``/usr/bin/time``.

Before the conditional groups, the same command ran 11434 transients on an 8-core Intel Xeon host
at 2.0 GHz. The 22 more here are the conditional groups' own refinement, all in a21oi_2, as
mux2i_1 ran as many transients as before. The CPU and wall times of the two hosts are not
comparable.

Grids
-----

From ``cells/CELL.report`` of the same run, which equal those that the CI run wrote in
``build/lib/tt_085C_1v60-plain/``. Each arc starts from the kit's grid of that cell at
tt_100C_1v80, and the two refinement passes add slews and loads where interpolation missed. A
conditional group starts from the same grid as its arc and is refined on its own state's samples.

========  ==========================================  ==================================  ===============
cell      arcs                                        final grids                         max_capacitance
========  ==========================================  ==================================  ===============
inv_1     A-Y                                         12 x 16                             123.7 fF
nand2_1   A-Y, B-Y                                    11 x 13, 11 x 12                    123.2 fF
nor3_1    A-Y, B-Y, C-Y                               11 x 13 each                        39.03 fF
a21oi_2   A1-Y, A2-Y, B1-Y                            11 x 13, 9 x 13, 12 x 14            119.4 fF
          B1-Y when !A1&!A2, !A1&A2, A1&!A2           12 x 14, 12 x 15, 12 x 14
xnor2_1   A-Y positive and negative, B-Y positive     8 x 10, 9 x 12, 8 x 10, 11 x 12     59.55 fF
          and negative
mux2i_1   A0-Y, A1-Y, S-Y positive and negative       11 x 13, 11 x 13, 7 x 7, 9 x 12     58.81 fF
          A0-Y when !A1&!S, A1&!S, A1-Y when !A0&S,   11 x 13 each
          A0&S
buf_8     A-X                                         12 x 14                             990 fF
========  ==========================================  ==================================  ===============

Accuracy
--------

Run: the CI run of commit bbbc625, whose ``signoff run signoff/hd_new.toml`` ended ``SIGNOFF
OPEN``, then ``icorra figures`` on that run's ``build/signoff/hd_new/report.json``. The kit ships no
table at this corner, so the reference check does not apply and the figures hold no kit median.
The worst arc is the arcs item of ``signoff`` whose table lies furthest from its fresh ngspice
run, among the cell's default and conditional groups.

========================  =========  =====================================================
cell                      arc items  worst arc
========================  =========  =====================================================
sky130_fd_sc_hd__inv_1    8          1.31% (0.42 ps), slew A-Y fall between grid points
sky130_fd_sc_hd__nand2_1  16         0.86% (0.82 ps), delay B-Y rise between grid points
sky130_fd_sc_hd__nor3_1   24         1.28% (2.62 ps), delay A-Y fall between grid points
sky130_fd_sc_hd__a21oi_2  48         3.96% (0.71 ps), slew B1-Y when !A1&A2 fall between
                                     grid points
sky130_fd_sc_hd__xnor2_1  32         1.73% (1.73 ps), delay B-Y negative fall between
                                     grid points
sky130_fd_sc_hd__mux2i_1  64         1.05% (0.63 ps), delay A1-Y when A0&S fall between
                                     grid points
sky130_fd_sc_hd__buf_8    8          1.19% (3.06 ps), delay A-X fall between grid points
========================  =========  =====================================================

The locked bound is 5% or 2 ps for each arc, on a grid point and between points. No cell missed,
so all seven are in the library and none stands in ``signoff/pending``.

Conditional groups
------------------

Run: the ``icorra figures`` above, whose second table gives the worst arcs item of each
conditional timing group. ``signoff`` judges a group at its own ``when``, with eight items, delay
and slew of either output edge on a grid point and between points.

========  ==================  =====  ==============================================
cell      group               items  worst item
========  ==================  =====  ==============================================
a21oi_2   B1-Y when !A1&!A2   8      1.82% (0.61 ps), slew rise between grid points
a21oi_2   B1-Y when !A1&A2    8      3.96% (0.71 ps), slew fall between grid points
a21oi_2   B1-Y when A1&!A2    8      0.72% (0.83 ps), delay rise between grid points
mux2i_1   A0-Y when !A1&!S    8      0.85% (2.70 ps), delay rise between grid points
mux2i_1   A0-Y when A1&!S     8      0.63% (1.30 ps), slew rise between grid points
mux2i_1   A1-Y when !A0&S     8      0.80% (0.84 ps), delay rise between grid points
mux2i_1   A1-Y when A0&S      8      1.05% (0.63 ps), delay fall between grid points
========  ==================  =====  ==============================================

All 56 items pass.

Error histogram
---------------

Run: ``make check`` in the CI run, whose ``icorra histogram build/signoff/hd_new/report.json --out
build/histogram/hd_new`` read the report above. Its table is committed as
``histogram_tt_085C_1v60_plain.txt`` beside this page, with one row per arc class, by cell kind,
delay or slew, output edge, and grid point or between points. A conditional group's items count in
its cell's rows. Of the 200 timing items, 160 lie within 0.5% of ngspice, 26 within 1%, 12 within
2%, 1 within 3% and 1 within 4%, and none further. The two past 2% are the rising and the falling
slew of a21oi_2's B1-Y when !A1&A2 between grid points, each within 1 ps of ngspice. On grid
points no item lies more than 0.24% from ngspice.

Between grid points, the points that the tables never simulated, the worst error of each arc
class is the following, in percent and with its arc.

========  ======================  ======================  ======================  ======================
cell      delay rise              delay fall              slew rise               slew fall
========  ======================  ======================  ======================  ======================
inv_1     0.84 A-Y                1.05 A-Y                1.07 A-Y                1.31 A-Y
nand2_1   0.86 B-Y                0.58 B-Y                0.81 B-Y                0.32 B-Y
nor3_1    0.13 C-Y                1.28 A-Y                0.88 B-Y                0.70 A-Y
a21oi_2   0.72 B1-Y when A1&!A2   1.33 B1-Y when !A1&A2   2.62 B1-Y when !A1&A2   3.96 B1-Y when !A1&A2
xnor2_1   0.81 B-Y negative       1.73 B-Y negative       0.48 B-Y negative       0.74 B-Y positive
mux2i_1   0.85 A0-Y when !A1&!S   1.05 A1-Y when A0&S     0.71 A0-Y when !A1&!S   0.77 A1-Y
buf_8     0.69 A-X                1.19 A-X                0.48 A-X                0.03 A-X
========  ======================  ======================  ======================  ======================

The largest in picoseconds is 3.06 ps (1.19%), buf_8's A-X fall delay between grid points.

Own checks
----------

Run: ``make check`` in the CI run, whose ``icorra verify --corner tt_085C_1v60 --netlist plain
-j 2`` wrote ``build/lib/tt_085C_1v60-plain/verify.txt``.

The 36 leakage states of the seven cells agree with their held transients within 0.02% as
printed; the largest difference is nor3_1's ``A&B&!C`` (0.4821 pW written, 0.482 pW held).

========  ===============  ========================  ======================================
cell      max_capacitance  longest transition there  arc, side state and edge
========  ===============  ========================  ======================================
inv_1     123.7 fF         1490 ps                   A, output rise
nand2_1   123.2 fF         1495 ps                   B when A, output rise
nor3_1    39.03 fF         1494 ps                   B when !A&!C, output rise
a21oi_2   119.4 fF         1495 ps                   A2 when A1&!B1, output rise
xnor2_1   59.55 fF         1494 ps                   B when !A, output rise
mux2i_1   58.81 fF         1492 ps                   A1 when !A0&S, output rise
buf_8     990 fF           1493 ps                   A, output rise
========  ===============  ========================  ======================================

Mapping
-------

Run: ``make check`` in the CI run, whose ``make library CORNER=tt_085C_1v60 NETLIST=plain`` mapped
both designs on the library above with ``tests/mapping/run.sh`` and ran ``icorra path`` on each
worst path.

==========  ==========================  =========  =========  =====
design      path                        OpenSTA    ngspice    error
==========  ==========================  =========  =========  =====
adder4      a[0] rise to cout rise      0.8153 ns  0.8265 ns  1.36%
            a[0] fall to cout fall      0.6958 ns  0.7029 ns  1.01%
mux4        s[0] fall to y[0] fall      0.4620 ns  0.4468 ns  3.41%
            s[0] rise to y[0] rise      0.3936 ns  0.3879 ns  1.47%
==========  ==========================  =========  =========  =====

Verdict
-------

``SIGNOFF OPEN``. Liberty (25 of 25), logic (7 of 7), arcs (256 of 256) and rebuilt pass. The
reference check does not apply at this corner, nor the lock check in the CI's clone. The one open
item is the ``ring_period`` row of the specification, which waits for the ring flow and stands in
``signoff/pending`` as not built.

CI
--

Run: ``HOME=$(mktemp -d) taskset -c 0,1 /usr/bin/time -f "ci wall %e s" .ci/run`` in
``/tmp/ci2``, a clean clone of commit bbbc625, which builds and signs off the three libraries
``tt_025C_1v80-plain``, ``tt_025C_1v80-extracted`` and ``tt_085C_1v60-plain``. It ended with exit
status 0 after 1230.65 s by ``/usr/bin/time``, against a budget of 60 minutes. By the
``all (2 jobs)`` lines of its log, the characterisation took 254.8 s, 259.2 s and 224.3 s of wall
time for the three libraries on two workers, with 5, 3 and 1 of their sweeps found in the cache that
the run's earlier steps had filled. ``signoff``'s faults check, which rebuilds nand2_1 with the
fault, took 180 s. The verdicts were ``SIGNOFF PASS`` for ``hd_tt_plain`` and ``SIGNOFF OPEN`` for
``hd_tt_extracted`` and ``hd_new``, with every open item in ``signoff/pending``, and each
``[[rebuilt]]`` sample equal to the library just built. The clone has no ``../shared/lock`` beside
it, so its lock check had nothing to compare and ended not applicable. In the project's own folder
it passes.
