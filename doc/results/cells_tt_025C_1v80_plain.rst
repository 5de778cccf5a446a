Cells at tt_025C_1v80 from kit SPICE
====================================

These figures describe the library ``tt_025C_1v80-plain`` of the seven cells inv_1, nand2_1,
nor3_1, a21oi_2, xnor2_1, mux2i_1 and buf_8, as the commit that adds this page builds it. They
were measured on the development machine, an 8-core Intel Xeon host at 2.0 GHz, and on the same
host restricted to two cores.

Cost
----

Run: ``rm -rf build/cache build/run && make lib JOBS=8``, from ``build/lib/tt_025C_1v80-plain/usage.txt``.
A transient is one point of a sweep, in which the input rises and then falls.

========================  =========  ==========  ===========  ===================  ==========
cell                      processes  transients  CPU seconds  largest ngspice RSS  wall time
========================  =========  ==========  ===========  ===================  ==========
sky130_fd_sc_hd__inv_1    8          421         16.5         74.2 MB              44.2 s
sky130_fd_sc_hd__nand2_1  17         689         34.0         74.5 MB              48.8 s
sky130_fd_sc_hd__nor3_1   30         1013        63.6         74.3 MB              45.6 s
sky130_fd_sc_hd__a21oi_2  44         1857        160.9        75.1 MB              79.9 s
sky130_fd_sc_hd__xnor2_1  30         1045        89.8         74.9 MB              60.0 s
sky130_fd_sc_hd__mux2i_1  47         1686        147.5        74.7 MB              65.6 s
sky130_fd_sc_hd__buf_8    8          372         56.5         75.0 MB              76.6 s
library                   184        7083        568.9        75.1 MB              80.9 s
========================  =========  ==========  ===========  ===================  ==========

The cells share one pool of eight workers, so a cell's wall time includes waiting for the others.
The library takes 80.9 s on eight cores with an empty cache, against a target of two minutes.

Grids
-----

From ``build/lib/tt_025C_1v80-plain/cells/CELL.report`` of the same run. Each arc starts from the
kit's 7 by 7 grid. Its load axis gains max_capacitance where that lies past the kit's last load,
and the two refinement passes add slews and loads where interpolation missed.

========  ==========================================  ==================================  ===============
cell      arcs                                        final grids                         max_capacitance
========  ==========================================  ==================================  ===============
inv_1     A-Y                                         16 x 19                             141.4 fF
nand2_1   A-Y, B-Y                                    13 x 17, 13 x 16                    140.9 fF
nor3_1    A-Y, B-Y, C-Y                               11 x 13, 12 x 15, 13 x 18           46.37 fF
a21oi_2   A1-Y, A2-Y, B1-Y                            11 x 14, 10 x 14, 14 x 20           140.3 fF
xnor2_1   A-Y positive and negative, B-Y positive     9 x 11, 10 x 14, 9 x 11, 13 x 17    69.98 fF
          and negative
mux2i_1   A0-Y, A1-Y, S-Y positive and negative       11 x 14, 11 x 14, 8 x 10, 10 x 14   69.55 fF
buf_8     A-X, on the kit's grid to 5 ns and 5 pF     14 x 19                             1133 fF
========  ==========================================  ==================================  ===============

Accuracy
--------

Run: ``make check``, whose ``signoff run signoff/hd_tt_plain.toml`` ended ``SIGNOFF PASS``, then
``icorra figures build/signoff/hd_tt_plain/report.json
build/signoff/hd_tt_plain/models/reference.tt_025C_1v80.csv``. The kit median is the median error
of every table entry against the kit's table at the same point; the worst arc is the arcs item of
``signoff`` whose table lies furthest from its fresh ngspice run.

========================  ===========  ==========  =========  =====================================
cell                      kit entries  kit median  arc items  worst arc
========================  ===========  ==========  =========  =====================================
sky130_fd_sc_hd__inv_1    1216         11.21%      8          0.67% (0.47 ps), slew A-Y rise
                                                              between grid points
sky130_fd_sc_hd__nand2_1  1716         7.05%       16         1.15% (4.27 ps), slew A-Y rise
                                                              between grid points
sky130_fd_sc_hd__nor3_1   2228         11.20%      24         1.99% (3.08 ps), slew B-Y rise
                                                              between grid points
sky130_fd_sc_hd__a21oi_2  2156         7.10%       24         2.10% (6.33 ps), delay A2-Y rise
                                                              between grid points
sky130_fd_sc_hd__xnor2_1  2236         11.34%      32         2.89% (2.46 ps), delay B-Y positive
                                                              fall on a grid point
sky130_fd_sc_hd__mux2i_1  1952         8.64%       32         2.31% (4.79 ps), delay S-Y positive
                                                              fall between grid points
sky130_fd_sc_hd__buf_8    1064         14.72%      8          1.10% (0.95 ps), delay A-X rise
                                                              between grid points
library                   14568        9.84%
========================  ===========  ==========  =========  =====================================

The library's kit median is ``signoff``'s own figure ``kit_median_error_tt_025C_1v80_plain_pct``.
The locked bounds are 25% for the kit median of plain netlists and 5% or 2 ps for each arc. No cell
missed, so all seven are in the library and none stands in ``signoff/pending``.

Error histogram
---------------

Run: ``icorra histogram build/signoff/hd_tt_plain/report.json --out build/histogram/hd_tt_plain``
on the report above. Its table is committed as ``histogram_tt_025C_1v80_plain.txt`` beside this
page, with one row per cell kind, delay or slew, output edge, and grid point or between points.
Of the 144 timing items, 105 lie within 0.5% of ngspice, 19 within 1%, 17 within 2% and 3 within
3%, and none further. The largest error in percent is 2.89% (2.46 ps), xnor2_1's B-Y positive fall
delay on a grid point, and the largest in picoseconds is 6.34 ps (2.10%), a21oi_2's A1-Y rise
delay between grid points.

Own checks
----------

Run: ``icorra verify --corner tt_025C_1v80 --netlist plain -j 8`` on the library above, 6.3 s
with the characterisation's cache.

The 36 leakage states of the seven cells agree with their held transients within 0.06% as
printed; the largest difference is nor3_1's ``!A&B&!C`` (0.179 pW written, 0.1789 pW held).

========  ===============  ========================  ======================================
cell      max_capacitance  longest transition there  arc, side state and edge
========  ===============  ========================  ======================================
inv_1     141.4 fF         1489 ps                   A, output rise
nand2_1   140.9 fF         1494 ps                   B when A, output rise
nor3_1    46.37 fF         1494 ps                   A when !B&!C, output rise
a21oi_2   140.3 fF         1494 ps                   A2 when A1&!B1, output rise
xnor2_1   69.98 fF         1494 ps                   A when !B, output rise
mux2i_1   69.55 fF         1496 ps                   A1 when !A0&S, output rise
buf_8     1133 fF          1493 ps                   A, output rise
========  ===============  ========================  ======================================

``default_max_transition`` is 1500 ps, so every max_capacitance lies within 0.8% of the largest
load that meets it.

Mapping
-------

Run: ``make mapping`` on the library above. The arrivals are OpenSTA's at the endpoint of each
design's worst path, for the reported start edge and for the opposite one through the same pins,
against ``icorra path``'s ngspice run of the mapped netlist.

==========  =====================================  ==========================  =========  =========  =====
design      cells                                  path                        OpenSTA    ngspice    error
==========  =====================================  ==========================  =========  =========  =====
adder4      5 inv_1, 12 nand2_1, 11 xnor2_1        a[0] rise to cout rise      0.6694 ns  0.6756 ns  0.92%
                                                   a[0] fall to cout fall      0.5472 ns  0.5513 ns  0.75%
mux4        19 inv_1, 7 nand2_1, 18 nor3_1         s[0] fall to y[0] fall      0.3704 ns  0.3629 ns  2.08%
                                                   s[0] rise to y[0] rise      0.3144 ns  0.3138 ns  0.19%
==========  =====================================  ==========================  =========  =========  =====

Along adder4's path of ten stages, no pin's arrival lies more than 6.2 ps from ngspice. Yosys, ABC
and OpenSTA printed no warning or error but ABC's note that a network is combinational.

Fault
-----

Run: ``tests/faults/nand2_long_series_nmos.sh``, which changes X3 of nand2_1 from
``l=150000u`` to ``l=0.3`` and leaves the other three devices alone. Entries are compared at the
grid points that the clean and the faulty library share; the bound is 5% or 2 ps.

=============================  ===================  ===================
arc and table                  entries past bound   of
=============================  ===================  ===================
A-Y cell_fall                  204                  204
A-Y fall_transition            174                  204
A-Y cell_rise                  28                   204
A-Y rise_transition            27                   204
B-Y cell_fall                  167                  180
B-Y fall_transition            150                  180
B-Y cell_rise                  96                   180
B-Y rise_transition            67                   180
=============================  ===================  ===================

Every A-Y fall delay moves, by 5.2 ps at the least. ``signoff`` catches the fault on its A-Y
fall delay item, which read 170.8 ps against 134.6 ps from ngspice. The 218 rise entries that
move are the listed miss ``icorra:faults:nand2_long_series_nmos/rise``.

CI
--

Run: ``HOME=$(mktemp -d) taskset -c 0,1 .ci/run`` on a clean clone of commit daefab3. It ended
with exit status 0 and ``SIGNOFF PASS`` after 904 s, against a budget of 60 minutes. Of that, the
library took 344 s (668 CPU s on two workers) and ``signoff``'s fault rebuild 244 s. The same run on
three earlier commits of this work took 640 to 863 s on this host.
