Cells at tt_025C_1v80 from Magic extraction
===========================================

These figures describe the library ``tt_025C_1v80-extracted`` of the seven cells inv_1, nand2_1,
nor3_1, a21oi_2, xnor2_1, mux2i_1 and buf_8, characterised by the same method as
``tt_025C_1v80-plain`` on netlists that Magic extracts from the kit's layouts, as the commit that
carries this page builds it. Each output edge starts from the DC operating point of the input level
before it. The extraction figures were measured on an 8-core Intel Xeon host at 2.0 GHz. The
others were measured on the development machine, an 8-core host that ``/proc/cpuinfo`` names AMD
EPYC, the cost on six of its cores and the rest in the CI run of commit 92e39a1 on two others (see
CI).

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
/tmp/fresh43/tt_025C_1v80-extracted -j 6`` under ``/usr/bin/time`` and ``taskset -c 2-7`` at commit
92e39a1, in a fresh build folder that held only a copy of the netlists, so that the cache was empty
and no result came from it. The table is the command's usage table. A transient is one output edge
of a point. A point of a switching sweep runs two transients, each from the DC point of the input
level before its edge, and a point of a still-input sweep runs one transient of two whole input
cycles.

========================  =========  ==========  ===========  ===================  ==========
cell                      processes  transients  CPU seconds  largest ngspice RSS  wall time
========================  =========  ==========  ===========  ===================  ==========
sky130_fd_sc_hd__inv_1    8          696         5.9          97.3 MB              26.7 s
sky130_fd_sc_hd__nand2_1  15         1012        12.2         95.8 MB              25.7 s
sky130_fd_sc_hd__nor3_1   28         1617        26.6         96.0 MB              28.0 s
sky130_fd_sc_hd__a21oi_2  44         3383        71.3         99.1 MB              40.8 s
sky130_fd_sc_hd__xnor2_1  25         1616        33.1         97.6 MB              30.8 s
sky130_fd_sc_hd__mux2i_1  39         2748        57.2         98.1 MB              33.0 s
sky130_fd_sc_hd__buf_8    8          668         23.2         99.0 MB              47.0 s
library                   167        11740       229.5        99.1 MB              47.6 s
========================  =========  ==========  ===========  ===================  ==========

The whole command took 47.65 s by ``/usr/bin/time``. The extracted library runs fewer transients
than the plain one and takes less CPU time in all, while each of its transients takes longer on
average.

Accuracy
--------

Run: the CI run of commit 92e39a1, whose ``signoff run signoff/hd_tt_extracted.toml`` ended
``SIGNOFF OPEN``, then ``icorra figures`` on that run's
``build/signoff/hd_tt_extracted/report.json`` and ``models/reference.tt_025C_1v80.csv`` beside it.
The kit median is the median error of every table entry against the kit's table at the same point,
in all and for each timing table, and the entries of a21oi_2 and mux2i_1 include those of their
conditional groups. The worst arc is the arcs item of ``signoff`` whose table lies furthest from
its fresh ngspice run, among the cell's default and conditional groups.

========  ===========  ==========  =========  =========  ==========  ==========  =================================
cell      kit entries  kit median  cell_rise  cell_fall  rise trans  fall trans  worst arc
========  ===========  ==========  =========  =========  ==========  ==========  =================================
inv_1     884          12.25%      30.12%     4.04%      27.87%      1.96%       0.81% (2.15 ps), delay A-Y fall
                                                                                 between grid points
nand2_1   1000         11.71%      20.81%     5.91%      21.30%      7.28%       1.67% (2.69 ps), delay B-Y fall
                                                                                 between grid points
nor3_1    1560         10.76%      17.46%     2.82%      19.93%      2.54%       1.55% (2.80 ps), delay A-Y fall
                                                                                 between grid points
a21oi_2   4576         6.22%       4.91%      8.21%      5.06%       7.07%       1.45% (3.00 ps), delay B1-Y when
                                                                                 A1&!A2 fall between grid points
xnor2_1   1576         2.71%       2.69%      1.84%      3.45%       2.83%       1.49% (4.56 ps), delay B-Y
                                                                                 negative fall between grid points
mux2i_1   3680         6.76%       9.24%      4.63%      10.49%      4.18%       2.39% (1.94 ps), delay A1-Y when
                                                                                 !A0&S fall between grid points
buf_8     912          4.92%       8.72%      3.04%      10.13%      4.30%       0.74% (2.42 ps), delay A-X fall
                                                                                 between grid points
library   14188        6.20%
========  ===========  ==========  =========  =========  ==========  ==========  =================================

The library's kit median is ``signoff``'s figure ``kit_median_error_tt_025C_1v80_extracted_pct``,
against a locked bound of 10%. Every delay and slew item of arcs lies within 5% or 2 ps of
ngspice. The same report lists fewer kit entries than the plain library's, because every table
entry counts and refinement left 19 of the 25 extracted timing groups with fewer grid points than
the plain one's, 5 with as many and 1 with more (``cells/CELL.report`` of the two cost runs).

Against the plain library, whose kit median is 10.25%, the extracted netlists bring xnor2_1,
a21oi_2, mux2i_1 and buf_8 much closer to the kit's tables. The rising outputs of inv_1, nand2_1
and nor3_1 move further away. Their ``cell_rise`` medians are those above, against 22.60%, 9.63%
and 9.16% in the plain library, and their rise transition medians also lie above the plain
library's. Their ``cell_fall`` medians lie below the plain library's 14.98%, 9.21% and 15.40%.

The rising gap comes from the pull-up's drive in the kit's combined models, not from the
extraction. ``tests/benchmark/inv_1_drive.sh`` at commit 92e39a1 measured inv_1 in ngspice with
``decks/drive_current.sp`` at tt, 25 °C and 1.8 V, its input at a rail and its output held at 0.9
V, and set each current against the one that a table's slope implies. A load C that a current I
takes through half the swing gives a delay slope of VDD / (2I) over load, so I = VDD / (2 ·
slope), here over the two largest loads of the 10 ps row.

.. list-table::
   :header-rows: 1

   * - source
     - cell_rise at 181 fF
     - pull-up current
     - cell_fall at 181 fF
     - pull-down current
   * - ngspice, plain and extracted netlists
     -
     - 109.2 µA
     -
     - 263.0 µA
   * - kit's table
     - 1.0384 ns
     - 160.3 µA
     - 0.6168 ns
     - 270.6 µA
   * - plain library
     - 1.3538 ns
     - 122.1 µA
     - 0.5937 ns
     - 279.5 µA
   * - extracted library
     - 1.3612 ns
     - 122.1 µA
     - 0.5965 ns
     - 280.0 µA

Both netlist kinds give the same currents, since the extraction adds only capacitance. The pull-down
of every source agrees within 7%, while the kit's rising table implies a pull-up 31% stronger than
the project's tables and 47% stronger than the models' current at mid-swing. The estimate is a mean
over the swing, which the mid-swing point does not equal, so the project's tables sit 12% above the
pull-up's DC current and 6% above the pull-down's. The kit's pull-down estimate lies 3% above the
models' current, and its pull-up estimate 47%.

Conditional groups
------------------

Run: the ``icorra figures`` above, whose second table gives the worst arcs item of each
conditional timing group. ``signoff`` judges a group at its own ``when``, with eight items, delay
and slew of either output edge on a grid point and between points.

========  ==================  =====  ==============================================
cell      group               items  worst item
========  ==================  =====  ==============================================
a21oi_2   B1-Y when !A1&!A2   8      0.62% (0.33 ps), delay fall between grid points
a21oi_2   B1-Y when !A1&A2    8      0.64% (4.54 ps), delay rise between grid points
a21oi_2   B1-Y when A1&!A2    8      1.45% (3.00 ps), delay fall between grid points
mux2i_1   A0-Y when !A1&!S    8      0.86% (1.76 ps), delay fall between grid points
mux2i_1   A0-Y when A1&!S     8      1.24% (0.85 ps), delay fall between grid points
mux2i_1   A1-Y when !A0&S     8      2.39% (1.94 ps), delay fall between grid points
mux2i_1   A1-Y when A0&S      8      0.75% (1.06 ps), delay fall between grid points
========  ==================  =====  ==============================================

All 56 items pass.

Verdict
-------

``SIGNOFF OPEN``. Rebuilt, liberty (25 of 25), logic (7 of 7), reference and the loaded chain's spec
row pass, the lock check does not apply in the CI's clone, and arcs passes 256 of 258 items. The two
open items are the still-input energies of a21oi_2's B1 with A1 and A2 high and nor3_1's C with A
high and B low. ``signoff`` starts each edge of a still input from the DC point, where a floating
pull-up node has leaked up to VPWR, and finds 4.082 and 2.389 fJ beyond leakage and the load's CV2.
icorra's tables hold -0.004898 and -0.000278 fJ, the energy of a steadily toggling input. Both items
stand in ``signoff/pending`` as tool rows, with the unit test that stands in for them (see Own
checks in the Cells manual).

Own checks
----------

Run: ``make check`` in the CI run, whose ``icorra verify --corner tt_025C_1v80 --netlist extracted
-j 2`` checked the library above.

The 36 leakage states of the seven cells agree with their held transients within 1.0% as printed.
The largest difference is nand2_1's ``!A&!B``, with 0.02118 pW written and 0.02097 pW held.

========  ===============  ========================  ======================================
cell      max_capacitance  longest transition there  arc, side state and edge
========  ===============  ========================  ======================================
inv_1     140.9 fF         1493 ps                   A, output rise
nand2_1   139.9 fF         1495 ps                   B when A, output rise
nor3_1    44.82 fF         1493 ps                   C when !A&!B, output rise
a21oi_2   138.8 fF         1495 ps                   A2 when A1&!B1, output rise
xnor2_1   68.67 fF         1494 ps                   B when !A, output rise
mux2i_1   67.35 fF         1486 ps                   A1 when !A0&S, output rise
buf_8     1130 fF          1493 ps                   A, output rise
========  ===============  ========================  ======================================

Mapping
-------

Run: ``make check`` in the CI run, whose ``make library NETLIST=extracted`` mapped both designs on
the library above with ``tests/mapping/run.sh``. The ngspice run of each path uses the extracted
netlists.

==========  =====================================  ==========================  =========  =========  =====
design      cells                                  path                        OpenSTA    ngspice    error
==========  =====================================  ==========================  =========  =========  =====
adder4      5 inv_1, 12 nand2_1, 11 xnor2_1        a[0] rise to cout rise      0.9130 ns  0.8912 ns  2.44%
                                                   a[0] fall to cout fall      0.7580 ns  0.7320 ns  3.56%
mux4        19 inv_1, 7 nand2_1, 18 nor3_1         s[1] fall to y[1] fall      0.5188 ns  0.4863 ns  6.68%
                                                   s[1] rise to y[1] rise      0.4480 ns  0.4191 ns  6.89%
==========  =====================================  ==========================  =========  =========  =====

Error histogram
---------------

Run: ``make check`` in the CI run, whose ``icorra histogram
build/signoff/hd_tt_extracted/report.json --out build/histogram/hd_tt_extracted`` read the report
of its own signoff run. Its table is committed as ``histogram_tt_025C_1v80_extracted.txt`` beside
this page, with a conditional group's items in its cell's rows. Of the 200 timing items, 171 lie
within 0.5% of ngspice, 19 within 1%, 9 within 2% and 1 within 3%, and none further. The largest
error in percent is mux2i_1's A1-Y fall delay when !A0&S between grid points, given under Accuracy
and Conditional groups. The largest in picoseconds is 4.56 ps (1.49%), xnor2_1's B-Y negative fall
delay between grid points, given under Accuracy.

CI
--

The CI run that gives this page's figures other than the extraction, the cost and the drive
currents, and its time, are described in ``doc/results/cells_tt_085C_1v60.rst``.
