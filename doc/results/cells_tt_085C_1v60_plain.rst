Cells at tt_085C_1v60 from kit SPICE
====================================

These figures describe the library ``tt_085C_1v60-plain`` of the seven cells inv_1, nand2_1,
nor3_1, a21oi_2, xnor2_1, mux2i_1 and buf_8 at a corner that the kit does not ship, as the commit
that carries this page builds it. The corner lookup was run on an 8-core Intel Xeon host at
2.0 GHz. The other figures were measured on the development machine, an 8-core host that
``/proc/cpuinfo`` names AMD EPYC, the cost and the grids on six of its cores and the rest in the CI
run of commit 92e39a1 on two others (see CI).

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

Run: ``icorra char --corner tt_085C_1v60 --netlist plain --build /tmp/fresh43/tt_085C_1v60-plain
-j 6`` under ``/usr/bin/time`` and ``taskset -c 2-7`` at commit 92e39a1, with a fresh build folder
that holds only a copy of the netlists, so that the cache starts empty. The figures are its
``usage.txt``. A transient is one output edge of a switching point, from its DC point, or one
still-input point of two whole input cycles.

========================  =========  ==========  ===========  ===================  ==========
cell                      processes  transients  CPU seconds  largest ngspice RSS  wall time
========================  =========  ==========  ===========  ===================  ==========
sky130_fd_sc_hd__inv_1    8          626         4.7          93.1 MB              22.2 s
sky130_fd_sc_hd__nand2_1  15         1012        10.3         90.4 MB              20.2 s
sky130_fd_sc_hd__nor3_1   28         1655        22.0         92.4 MB              22.2 s
sky130_fd_sc_hd__a21oi_2  37         2717        51.5         101.2 MB             30.0 s
sky130_fd_sc_hd__xnor2_1  25         1502        26.0         100.7 MB             28.3 s
sky130_fd_sc_hd__mux2i_1  39         2696        46.9         101.2 MB             31.1 s
sky130_fd_sc_hd__buf_8    8          586         18.3         101.1 MB             34.6 s
library                   160        10794       179.8        101.2 MB             35.1 s
========================  =========  ==========  ===========  ===================  ==========

The cells share one pool of six workers, so a cell's wall time includes waiting for the others.
The whole command took 35.20 s by ``/usr/bin/time``.

Grids
-----

From ``cells/CELL.report`` of the same run, which equal those that the CI run wrote in
``build/lib/tt_085C_1v60-plain/``. Each arc starts from the kit's grid of that cell at
tt_100C_1v80, and the two refinement passes add slews and loads where interpolation missed. A
conditional group starts from the same grid as its arc and is refined on its own state's samples.

========  ==========================================  ==================================  ===============
cell      arcs                                        final grids                         max_capacitance
========  ==========================================  ==================================  ===============
inv_1     A-Y                                         12 x 15                             123.6 fF
nand2_1   A-Y, B-Y                                    11 x 12, 10 x 12                    123.2 fF
nor3_1    A-Y, B-Y, C-Y                               10 x 13, 10 x 13, 11 x 13           39.03 fF
a21oi_2   A1-Y, A2-Y, B1-Y                            10 x 13, 9 x 12, 11 x 13            119.4 fF
          B1-Y when !A1&!A2, !A1&A2, A1&!A2           11 x 13, 12 x 14, 11 x 13
xnor2_1   A-Y positive and negative, B-Y positive     8 x 10, 9 x 12, 8 x 9, 9 x 12       59.53 fF
          and negative
mux2i_1   A0-Y, A1-Y, S-Y positive and negative       9 x 13, 9 x 13, 7 x 7, 9 x 12       58.8 fF
          A0-Y when !A1&!S, A1&!S, A1-Y when !A0&S,   9 x 13, 10 x 13, 9 x 13, 10 x 13
          A0&S
buf_8     A-X                                         12 x 14                             989.8 fF
========  ==========================================  ==================================  ===============

Accuracy
--------

Run: the CI run of commit 92e39a1, whose ``signoff run signoff/hd_new.toml`` ended ``SIGNOFF
OPEN``, then ``icorra figures`` on that run's ``build/signoff/hd_new/report.json``. The kit ships no
table at this corner, so the reference check does not apply and the figures hold no kit median.
The worst arc is the arcs item of ``signoff`` whose table lies furthest from its fresh ngspice
run, among the cell's default and conditional groups.

========================  =========  =====================================================
cell                      arc items  worst arc
========================  =========  =====================================================
sky130_fd_sc_hd__inv_1    8          1.22% (0.71 ps), delay A-Y fall between grid points
sky130_fd_sc_hd__nand2_1  16         1.49% (0.71 ps), delay B-Y fall between grid points
sky130_fd_sc_hd__nor3_1   24         1.09% (2.34 ps), delay B-Y fall between grid points
sky130_fd_sc_hd__a21oi_2  48         1.24% (0.50 ps), delay B1-Y when !A1&A2 fall between
                                     grid points
sky130_fd_sc_hd__xnor2_1  32         1.39% (2.36 ps), delay A-Y positive fall between grid
                                     points
sky130_fd_sc_hd__mux2i_1  64         2.16% (1.96 ps), delay A1-Y fall between grid points
sky130_fd_sc_hd__buf_8    8          1.04% (2.72 ps), delay A-X fall between grid points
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
a21oi_2   B1-Y when !A1&!A2   8      0.74% (0.33 ps), slew rise between grid points
a21oi_2   B1-Y when !A1&A2    8      1.24% (0.50 ps), delay fall between grid points
a21oi_2   B1-Y when A1&!A2    8      0.65% (0.77 ps), delay rise between grid points
mux2i_1   A0-Y when !A1&!S    8      0.49% (0.64 ps), delay fall between grid points
mux2i_1   A0-Y when A1&!S     8      0.95% (3.79 ps), delay rise between grid points
mux2i_1   A1-Y when !A0&S     8      0.79% (0.28 ps), slew fall between grid points
mux2i_1   A1-Y when A0&S      8      0.64% (0.69 ps), slew rise between grid points
========  ==================  =====  ==============================================

All 56 items pass.

Error histogram
---------------

Run: ``make check`` in the CI run, whose ``icorra histogram build/signoff/hd_new/report.json --out
build/histogram/hd_new`` read the report above. Its table is committed as
``histogram_tt_085C_1v60_plain.txt`` beside this page, with one row per arc class, by cell kind,
delay or slew, output edge, and grid point or between points. A conditional group's items count in
its cell's rows. Of the 200 timing items, 162 lie within 0.5% of ngspice, 28 within 1%, 9 within
2% and 1 within 3%, and none further. The one past 2% is mux2i_1's A1-Y fall delay between grid
points, given under Accuracy. On grid points no item lies more than 0.10% from ngspice.

Between grid points, the points that the tables never simulated, the worst error of each arc
class is the following, in percent and with its arc.

========  ======================  ======================  ======================  ======================
cell      delay rise              delay fall              slew rise               slew fall
========  ======================  ======================  ======================  ======================
inv_1     0.80 A-Y                1.22 A-Y                0.78 A-Y                0.11 A-Y
nand2_1   0.44 B-Y                1.49 B-Y                0.05 B-Y                0.67 A-Y
nor3_1    0.32 A-Y                1.09 B-Y                0.21 C-Y                0.60 B-Y
a21oi_2   0.66 A1-Y               1.24 B1-Y when !A1&A2   0.99 B1-Y when !A1&A2   0.55 B1-Y when !A1&A2
xnor2_1   0.68 B-Y negative       1.39 A-Y positive       0.77 B-Y negative       0.63 B-Y positive
mux2i_1   0.95 A0-Y when A1&!S    2.16 A1-Y               0.72 A0-Y when A1&!S    0.79 A1-Y when !A0&S
buf_8     0.64 A-X                1.04 A-X                0.16 A-X                0.06 A-X
========  ======================  ======================  ======================  ======================

The largest in picoseconds is 4.22 ps (0.95%), mux2i_1's A1-Y rise delay between grid points.

Own checks
----------

Run: ``make check`` in the CI run, whose ``icorra verify --corner tt_085C_1v60 --netlist plain
-j 2`` wrote ``build/lib/tt_085C_1v60-plain/verify.txt``.

The 36 leakage states of the seven cells agree with their held transients within 0.02% as
printed; the largest difference is nor3_1's ``A&B&!C`` (0.4821 pW written, 0.482 pW held).

========  ===============  ========================  ======================================
cell      max_capacitance  longest transition there  arc, side state and edge
========  ===============  ========================  ======================================
inv_1     123.6 fF         1488 ps                   A, output rise
nand2_1   123.2 fF         1495 ps                   B when A, output rise
nor3_1    39.03 fF         1494 ps                   B when !A&!C, output rise
a21oi_2   119.4 fF         1494 ps                   A2 when A1&!B1, output rise
xnor2_1   59.53 fF         1494 ps                   B when !A, output rise
mux2i_1   58.8 fF          1491 ps                   A1 when !A0&S, output rise
buf_8     989.8 fF         1493 ps                   A, output rise
========  ===============  ========================  ======================================

Mapping
-------

Run: ``make check`` in the CI run, whose ``make library CORNER=tt_085C_1v60 NETLIST=plain`` mapped
both designs on the library above with ``tests/mapping/run.sh`` and ran ``icorra path`` on each
worst path.

==========  ==========================  =========  =========  =====
design      path                        OpenSTA    ngspice    error
==========  ==========================  =========  =========  =====
adder4      a[0] rise to cout rise      0.8459 ns  0.8285 ns  2.10%
            a[0] fall to cout fall      0.7308 ns  0.7056 ns  3.58%
mux4        s[0] fall to y[2] fall      0.4685 ns  0.4513 ns  3.82%
            s[0] rise to y[2] rise      0.4060 ns  0.3899 ns  4.13%
==========  ==========================  =========  =========  =====

Verdict
-------

``SIGNOFF OPEN``. Liberty (25 of 25), logic (7 of 7), arcs (256 of 256), rebuilt and the loaded
chain's spec row pass. The reference check does not apply at this corner, nor the lock check in the
CI's clone. The one open item is the ``ring_period`` row of the specification, which waits for the
ring flow and stands in ``signoff/pending`` as not built.

CI
--

The CI run that gives this page's figures other than the corner lookup, the cost and the grids, and
its time, are described in ``doc/results/cells_tt_085C_1v60.rst``.
