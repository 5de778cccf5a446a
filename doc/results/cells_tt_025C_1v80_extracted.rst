Cells at tt_025C_1v80 from Magic extraction
===========================================

These figures describe the library ``tt_025C_1v80-extracted`` of the seven cells inv_1, nand2_1,
nor3_1, a21oi_2, xnor2_1, mux2i_1 and buf_8, characterised by the same method as
``tt_025C_1v80-plain`` on netlists that Magic extracts from the kit's layouts, as the commit that
carries this page builds it. Each output edge starts from the DC operating point of the input level
before it. The figures were measured on the development machine, an 8-core Intel Xeon host at
2.0 GHz.

Extraction
----------

Run: ``icorra netlist --corner tt_025C_1v80 --netlist extracted -j 8``, 3.3 s. The counts and the
sum of the capacitors are those of ``build/netlists/extracted/CELL.spice``.

========  ===========  ==========  ==================  =================================
cell      transistors  capacitors  sum of capacitors   Netgen against the kit's CDL
========  ===========  ==========  ==================  =================================
inv_1     2            15          1.563 fF            match
nand2_1   4            23          1.974 fF            match
nor3_1    6            32          2.601 fF            match
a21oi_2   12           41          4.215 fF            match with the CDL's stacks split
xnor2_1   10           43          4.244 fF            match
mux2i_1   10           63          5.068 fF            match
buf_8     22           21          7.010 fF            match
========  ===========  ==========  ==================  =================================

Each cell has as many transistors as its subcircuit in the kit's SPICE. Set against the netlists
that ``signoff`` extracted for ``parasitics = "c"`` in ``build/signoff/hd_tt_extracted/netlists/``,
every cell has the same devices with the same sizes and junction areas, the same capacitor
values, and the same capacitors between ports. Inner nodes carry other names there and were not
matched one to one.

Cost
----

Run: ``icorra char --corner tt_025C_1v80 --netlist extracted --build
/tmp/fresh/tt_025C_1v80-extracted -j 8``, in a fresh build folder that held only a copy of the
netlists, so that the cache was empty and no result came from it. The table is the command's usage
table. A transient is one output edge of a point. A point of a switching sweep runs two
transients, each from the DC point of the input level before its edge, and a point of a
still-input sweep runs one transient of two whole input cycles.

========================  =========  ==========  ===========  ===================  ==========
cell                      processes  transients  CPU seconds  largest ngspice RSS  wall time
========================  =========  ==========  ===========  ===================  ==========
sky130_fd_sc_hd__inv_1    8          718         19.5         74.1 MB              49.0 s
sky130_fd_sc_hd__nand2_1  15         1088        41.5         74.1 MB              51.8 s
sky130_fd_sc_hd__nor3_1   29         1779        85.0         74.6 MB              73.2 s
sky130_fd_sc_hd__a21oi_2  44         3515        238.9        75.1 MB              110.3 s
sky130_fd_sc_hd__xnor2_1  25         1654        103.3        74.4 MB              65.5 s
sky130_fd_sc_hd__mux2i_1  39         2914        172.2        74.6 MB              73.0 s
sky130_fd_sc_hd__buf_8    8          720         77.4         75.0 MB              105.4 s
library                   168        12388       737.8        75.1 MB              111.5 s
========================  =========  ==========  ===========  ===================  ==========

The whole command took 111.59 s by ``/usr/bin/time``. The extracted library runs fewer transients
than the plain one and takes less CPU time in all, while each of its transients takes longer on
average.

Accuracy
--------

Run: ``make check``, then ``signoff run signoff/hd_tt_extracted.toml`` on the library that it
built, which ended ``SIGNOFF OPEN``, then ``icorra figures build/signoff/hd_tt_extracted/report.json
build/signoff/hd_tt_extracted/models/reference.tt_025C_1v80.csv``. The kit median is the median
error of every table entry against the kit's table at the same point, in all and for each timing
table. The worst arc is the arcs item of ``signoff`` whose table lies furthest from its fresh
ngspice run.

========  ===========  ==========  =========  =========  ==========  ==========  =================================
cell      kit entries  kit median  cell_rise  cell_fall  rise trans  fall trans  worst arc
========  ===========  ==========  =========  =========  ==========  ==========  =================================
inv_1     936          10.37%      27.02%     3.87%      12.77%      3.82%       0.57% (1.27 ps), delay A-Y fall
                                                                                 between grid points
nand2_1   1100         9.11%       17.59%     5.12%      16.28%      6.88%       2.19% (3.39 ps), delay B-Y fall
                                                                                 between grid points
nor3_1    1816         9.76%       16.45%     2.16%      18.39%      2.12%       1.12% (0.51 ps), slew B-Y fall
                                                                                 between grid points
a21oi_2   2028         3.43%       1.81%      9.47%      1.22%       4.03%       0.77% (2.70 ps), delay A2-Y rise
                                                                                 between grid points
xnor2_1   1628         1.81%       1.98%      1.09%      2.60%       2.04%       0.89% (2.38 ps), delay B-Y
                                                                                 negative fall between grid points
mux2i_1   1808         4.93%       7.30%      4.27%      5.69%       4.02%       1.63% (4.18 ps), delay S-Y
                                                                                 positive fall between grid points
buf_8     988          5.94%       9.26%      2.07%      10.40%      5.31%       0.66% (0.74 ps), delay A-X rise
                                                                                 between grid points
library   10304        4.54%
========  ===========  ==========  =========  =========  ==========  ==========  =================================

The library's kit median is ``signoff``'s figure ``kit_median_error_tt_025C_1v80_extracted_pct``,
against a locked bound of 10%. Every delay and slew item of arcs lies within 5% or 2 ps of
ngspice. The same report lists fewer kit entries than the plain library's, because every table
entry counts and refinement left each extracted arc with a grid no larger than the plain one's,
and most of them smaller (``build/lib/tt_025C_1v80-extracted/cells/CELL.report``).

Against the plain library, whose kit median is 9.87%, the extracted netlists bring xnor2_1,
a21oi_2, mux2i_1 and buf_8 much closer to the kit's tables. The rising outputs of inv_1, nand2_1
and nor3_1 move further away. Their ``cell_rise`` medians are those above, against 20.17%, 10.35%
and 8.55% in the plain library, and their rise transition medians also lie above the plain
library's. Their ``cell_fall`` medians lie below the plain library's 14.49%, 8.07% and 16.10%.
The runs behind this page do not show a cause.

Verdict
-------

``SIGNOFF OPEN``. Rebuilt, lock, liberty (25 of 25), logic (7 of 7) and reference pass, and arcs
passes 200 of 202 items. The two open items are the still-input energies of a21oi_2's B1 with A1
and A2 high and nor3_1's C with A high and B low. ``signoff`` starts each edge of a still input
from the DC point, where a floating pull-up node has leaked up to VPWR, and finds 4.076 and
2.387 fJ beyond leakage and the load's CV2. icorra's tables hold -0.001424 and 0.002098 fJ, the
energy of a steadily toggling input. Both items stand in ``signoff/pending`` as tool rows, with the
unit test that stands in for them (see Own checks in the Cells manual).

Own checks
----------

Run: ``make check``, whose ``icorra verify --corner tt_025C_1v80 --netlist extracted -j 8``
checked the library above.

The 36 leakage states of the seven cells agree with their held transients within 1.0% as printed.
The largest difference is nand2_1's ``!A&!B``, with 0.02118 pW written and 0.02097 pW held.

========  ===============  ========================  ======================================
cell      max_capacitance  longest transition there  arc, side state and edge
========  ===============  ========================  ======================================
inv_1     140.9 fF         1493 ps                   A, output rise
nand2_1   139.9 fF         1494 ps                   B when A, output rise
nor3_1    44.83 fF         1493 ps                   C when !A&!B, output rise
a21oi_2   138.8 fF         1495 ps                   A2 when A1&!B1, output rise
xnor2_1   68.71 fF         1495 ps                   A when !B, output rise
mux2i_1   67.37 fF         1486 ps                   A1 when !A0&S, output rise
buf_8     1130 fF          1493 ps                   A, output rise
========  ===============  ========================  ======================================

Mapping
-------

Run: ``make check``, whose ``make library NETLIST=extracted`` mapped both designs on the library
above with ``tests/mapping/run.sh``. The ngspice run of each path uses the extracted netlists.

==========  =====================================  ==========================  =========  =========  =====
design      cells                                  path                        OpenSTA    ngspice    error
==========  =====================================  ==========================  =========  =========  =====
adder4      5 inv_1, 12 nand2_1, 11 xnor2_1        a[0] rise to cout rise      0.8855 ns  0.8894 ns  0.44%
                                                   a[0] fall to cout fall      0.7208 ns  0.7295 ns  1.19%
mux4        19 inv_1, 7 nand2_1, 18 nor3_1         s[1] fall to y[1] fall      0.5151 ns  0.4780 ns  7.76%
                                                   s[1] rise to y[1] rise      0.4351 ns  0.4181 ns  4.07%
==========  =====================================  ==========================  =========  =========  =====

Error histogram
---------------

Run: ``make check``, whose ``icorra histogram build/signoff/hd_tt_extracted/report.json --out
build/histogram/hd_tt_extracted`` read the report of its own signoff run. Its table is committed as
``histogram_tt_025C_1v80_extracted.txt`` beside this page. Of the 144 timing items, 125 lie within
0.5% of ngspice, 16 within 1%, 2 within 2% and 1 within 3%, and none further. The largest error in
percent is nand2_1's B-Y fall delay between grid points, given under Accuracy. The largest in
picoseconds is 4.36 ps (0.47%), mux2i_1's S-Y negative rise slew between grid points.

CI
--

The CI time of the current build, which adds the library ``tt_085C_1v60-plain``, is given in
``doc/results/cells_tt_085C_1v60_plain.rst``.
