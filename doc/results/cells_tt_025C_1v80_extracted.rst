Cells at tt_025C_1v80 from Magic extraction
===========================================

These figures describe the library ``tt_025C_1v80-extracted`` of the seven cells inv_1, nand2_1,
nor3_1, a21oi_2, xnor2_1, mux2i_1 and buf_8, characterised by the same method as
``tt_025C_1v80-plain`` on netlists that Magic extracts from the kit's layouts, as the commit that
adds this page builds it. They were measured on the development machine, an 8-core Intel Xeon
host at 2.0 GHz, and on the same host restricted to two cores.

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

Run: ``make lib NETLIST=extracted JOBS=8`` with an empty cache, from
``build/lib/tt_025C_1v80-extracted/usage.txt``. A transient is one point of a sweep, in which the
input rises and then falls.

========================  =========  ==========  ===========  ===================  ==========
cell                      processes  transients  CPU seconds  largest ngspice RSS  wall time
========================  =========  ==========  ===========  ===================  ==========
sky130_fd_sc_hd__inv_1    8          359         20.3         74.3 MB              79.0 s
sky130_fd_sc_hd__nand2_1  15         551         40.9         74.0 MB              61.9 s
sky130_fd_sc_hd__nor3_1   29         921         82.0         74.5 MB              90.2 s
sky130_fd_sc_hd__a21oi_2  44         1782        230.5        74.9 MB              127.1 s
sky130_fd_sc_hd__xnor2_1  25         827         104.7        74.4 MB              90.9 s
sky130_fd_sc_hd__mux2i_1  39         1478        181.8        74.2 MB              74.4 s
sky130_fd_sc_hd__buf_8    8          360         78.0         74.8 MB              130.0 s
library                   168        6278        738.3        74.9 MB              131.5 s
========================  =========  ==========  ===========  ===================  ==========

The whole make target, with the extraction and the merge, took 135 s. The extracted library
runs 11% fewer transients than the plain one and costs 30% more CPU time, as each transient of
the extracted netlists carries their capacitors and junctions.

Accuracy
--------

Run: ``make library NETLIST=extracted``, whose ``signoff run signoff/hd_tt_extracted.toml`` ended
``SIGNOFF OPEN``, then ``icorra figures build/signoff/hd_tt_extracted/report.json
build/signoff/hd_tt_extracted/models/reference.tt_025C_1v80.csv``. The kit median is the median
error of every table entry against the kit's table at the same point, in all and for each timing
table; the worst arc is the arcs item of ``signoff`` whose table lies furthest from its fresh
ngspice run.

========  ===========  ==========  =========  =========  ==========  ==========  =================================
cell      kit entries  kit median  cell_rise  cell_fall  rise trans  fall trans  worst arc
========  ===========  ==========  =========  =========  ==========  ==========  =================================
inv_1     936          10.39%      27.02%     3.85%      12.83%      3.82%       0.57% (1.27 ps), delay A-Y fall
                                                                                 between grid points
nand2_1   1100         9.14%       17.58%     5.12%      16.32%      6.88%       2.19% (3.39 ps), delay B-Y fall
                                                                                 between grid points
nor3_1    1816         9.31%       15.37%     2.16%      18.52%      2.11%       4.74% (9.50 ps), delay A-Y rise
                                                                                 between grid points
a21oi_2   2028         3.81%       2.42%      9.47%      1.48%       4.02%       2.30% (1.50 ps), delay A1-Y rise
                                                                                 on a grid point
xnor2_1   1628         1.84%       2.06%      1.39%      2.74%       1.60%       1.99% (0.82 ps), slew B-Y positive
                                                                                 fall between grid points
mux2i_1   1808         4.89%       6.39%      4.24%      6.36%       4.07%       3.31% (9.90 ps), delay S-Y negative
                                                                                 rise on a grid point
buf_8     988          5.92%       9.26%      2.08%      10.49%      5.30%       0.66% (0.74 ps), delay A-X rise
                                                                                 between grid points
library   10304        4.63%
========  ===========  ==========  =========  =========  ==========  ==========  =================================

The library's kit median is ``signoff``'s figure ``kit_median_error_tt_025C_1v80_extracted_pct``,
against a locked bound of 10%. Every delay and slew item of arcs lies within 5% or 2 ps of
ngspice. The same report lists 10304 kit entries where the plain library's lists 14568, because
the refinement of the extracted tables added fewer points that fall on the kit's grid.

Against the plain library, whose kit median is 9.84%, the extracted netlists bring xnor2_1,
a21oi_2, mux2i_1 and buf_8 much closer to the kit's tables. The rising outputs of inv_1, nand2_1
and nor3_1 move further away: their ``cell_rise`` medians are 27.02%, 17.58% and 15.37% here and
20.15%, 10.35% and 8.87% in the plain library. The cause was not traced.

Verdict
-------

``SIGNOFF OPEN``: lock, liberty (25 of 25), logic (7 of 7) and reference pass, and arcs passes
200 of 202 items. The two open items are the still-input energies of a21oi_2's B1 with A1 and A2
high and nor3_1's C with A high and B low. ``signoff`` takes each edge from the DC point, where a
floating pull-up node has leaked up to VPWR, and finds 4.076 and 2.387 fJ; icorra's tables hold
0.000466 and 0.000908 fJ, the energy of a steadily toggling input. They stand in
``signoff/pending`` as tool rows, with the unit test that stands in for them (see Own checks in
the Cells manual).

Own checks
----------

Run: ``icorra verify --corner tt_025C_1v80 --netlist extracted -j 6`` on the library above.

The 36 leakage states of the seven cells agree with their held transients within 1.0% as printed;
the largest difference is nand2_1's ``!A&!B`` (0.02118 pW written, 0.02097 pW held).

========  ===============  ========================  ======================================
cell      max_capacitance  longest transition there  arc, side state and edge
========  ===============  ========================  ======================================
inv_1     140.9 fF         1493 ps                   A, output rise
nand2_1   139.9 fF         1495 ps                   B when A, output rise
nor3_1    44.83 fF         1493 ps                   C when !A&!B, output rise
a21oi_2   138.8 fF         1495 ps                   B1 when A1&!A2, output rise
xnor2_1   68.67 fF         1494 ps                   B when !A, output rise
mux2i_1   67.8 fF          1495 ps                   A1 when !A0&S, output rise
buf_8     1130 fF          1493 ps                   A, output rise
========  ===============  ========================  ======================================

Mapping
-------

Run: ``make mapping NETLIST=extracted``. The ngspice run of each path uses the extracted netlists.

==========  =====================================  ==========================  =========  =========  =====
design      cells                                  path                        OpenSTA    ngspice    error
==========  =====================================  ==========================  =========  =========  =====
adder4      5 inv_1, 12 nand2_1, 11 xnor2_1        a[0] rise to cout rise      0.8836 ns  0.8894 ns  0.65%
                                                   a[0] fall to cout fall      0.7204 ns  0.7295 ns  1.24%
mux4        19 inv_1, 7 nand2_1, 18 nor3_1         s[1] fall to y[1] fall      0.5075 ns  0.4780 ns  6.16%
                                                   s[1] rise to y[1] rise      0.4307 ns  0.4181 ns  3.02%
==========  =====================================  ==========================  =========  =========  =====

Error histogram
---------------

Run: ``icorra histogram build/signoff/hd_tt_extracted/report.json --out
build/histogram/hd_tt_extracted`` on the report above. Its table is committed as
``histogram_tt_025C_1v80_extracted.txt`` beside this page. Of the 144 timing items, 103 lie
within 0.5% of ngspice, 18 within 1%, 16 within 2%, 5 within 3%, 1 within 4% and 1 within 5%.
The largest error in percent is 4.74% (9.50 ps), nor3_1's A-Y rise delay between grid points, and
the largest in picoseconds is 10.72 ps (2.15%), a21oi_2's A1-Y rise delay between grid points.

CI
--

Run: ``HOME=$(mktemp -d) taskset -c 0,1 .ci/run`` on a clean clone of commit cfd66cb, which
builds and signs off both tt_025C_1v80 libraries. It ended with exit status 0 after 1498 s,
against a budget of 60 minutes, with ``SIGNOFF PASS`` for ``hd_tt_plain`` and ``SIGNOFF OPEN``
for ``hd_tt_extracted``, whose two open items stand in ``signoff/pending``.
