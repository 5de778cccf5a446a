Cells at tt_025C_1v80 from kit SPICE
====================================

These figures describe the library ``tt_025C_1v80-plain`` of inv_1 and nand2_1, as the commit
that adds this page builds it. They were measured on the development machine, an 8-core AMD EPYC
host, and on the same host restricted to two cores.

Cost
----

Run: ``rm -rf build/cache build/run && make lib JOBS=8``, from ``build/lib/tt_025C_1v80-plain/usage.txt``.
A transient is one point of a sweep, in which the input rises and then falls.

========================  =========  ==========  ===========  ===================  ==========
cell                      processes  transients  CPU seconds  largest ngspice RSS  wall time
========================  =========  ==========  ===========  ===================  ==========
sky130_fd_sc_hd__inv_1    8          421         12.4         71.2 MB              14.3 s
sky130_fd_sc_hd__nand2_1  17         689         26.0         71.4 MB              14.8 s
library                   25         1110        38.5         71.4 MB              15.8 s
========================  =========  ==========  ===========  ===================  ==========

The library takes 15.8 s on eight cores with an empty cache, against a target of one minute, and
no ngspice process grows past 100 MB. After refinement inv_1's arc has 16 slews by 19 loads and
nand2_1's arcs 13 by 17 (A) and 13 by 16 (B); max_capacitance is 141.4 fF and 140.9 fF.

Accuracy
--------

Run: ``signoff run signoff/hd_tt_plain.toml``, then ``icorra figures
build/signoff/hd_tt_plain/report.json build/signoff/hd_tt_plain/models/reference.tt_025C_1v80.csv``.
The kit median is the median error of every table entry against the kit's table at the same
point; the worst arc is the arcs item of ``signoff`` whose table lies furthest from its fresh
ngspice run.

========================  ===========  ==========  =========  ==============================
cell                      kit entries  kit median  arc items  worst arc
========================  ===========  ==========  =========  ==============================
sky130_fd_sc_hd__inv_1    1216         11.21%      8          0.67% (0.47 ps), slew A-Y rise
                                                              between grid points
sky130_fd_sc_hd__nand2_1  1716         7.05%       16         1.15% (4.27 ps), slew A-Y rise
                                                              between grid points
library                   2932         8.54%
========================  ===========  ==========  =========  ==============================

The locked bounds are 25% for the kit median of plain netlists and 5% or 2 ps for each arc.
``signoff`` ends ``SIGNOFF OPEN``: the five cells of the specification that this library does not
hold yet stand in ``signoff/pending``.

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

Run: ``HOME=$(mktemp -d) taskset -c 0,1 .ci/run`` on a clean clone. It ended with exit status 0
and ``SIGNOFF OPEN`` after 321 s, against a budget of 60 minutes; ``signoff``'s fault rebuild took
126 s of that.
