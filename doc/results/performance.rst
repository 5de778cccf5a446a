Sweep cost with alter
=====================

These figures compare the cost of the four signed-off libraries before and after the sweeps set
each point with ``alter`` instead of ``alterparam`` and ``reset`` (see the simulation section of
``doc/cells.rst``). Both forms were run on the same host, an 8-core host that ``/proc/cpuinfo``
names Intel Xeon at 2.0 GHz, with no other simulation running. The CPU seconds of the other results
pages were measured on an AMD EPYC host and are not comparable with these.

Runs
----

The old form is commit 492f4d9, which is commit 3dd10a5 with the ``--keep-decks`` option of
``icorra char`` added and no change to the decks. The new form is commit 8df896e. For each
library, one after the other, each commit ran

.. code-block:: text

   icorra netlist --corner C --netlist K -j 8
   rm -rf build/cache
   icorra char --corner C --netlist K -j 8 --keep-decks build/decks-C-K

and the figures below are its ``usage.txt``. Then ``tests/benchmark/analysis_share.sh
build/decks-C-K`` ran the first switching sweep of each cell's grid stage again, one deck at a
time, with ngspice's ``rusage time tranpoints`` printed before each ``reset`` and at the end, since a
reset clears ngspice's analysis time and its count of timepoints. The share is ngspice's analysis
time over the process's CPU time, which is the ratio of the transients' own cost to the whole. The
unit test of the summing compares the timepoints of the same two transients with and without
resets, which must agree exactly, rather than their seconds, which follow the machine's load.

Libraries
---------

Both forms ran the same processes and transients, since the refinement chose the same grids.

========================  =========  ==========  ===============  ===============  ==============  ==============
library                   processes  transients  CPU s, old form  CPU s, new form  ms a transient  ms a transient
                                                                                   old form        new form
========================  =========  ==========  ===============  ===============  ==============  ==============
tt_025C_1v80-plain        186        14346       926.1            476.5            64.6            33.2
tt_025C_1v80-extracted    168        12518       804.7            435.2            64.3            34.8
tt_085C_1v60-plain        162        11456       623.8            359.9            54.5            31.4
tt_085C_1v60-extracted    158        11032       658.7            370.0            59.7            33.5
all four                  674        49352       3013.3           1641.6           61.1            33.3
========================  =========  ==========  ===============  ===============  ==============  ==============

The new form takes 54% of the old form's CPU time. Wall times on eight workers went from 137.2,
120.1, 83.8 and 93.3 s to 70.2, 69.7, 56.7 and 54.7 s in the same order. The runs vary from one
to the next on this host: the same commit 8df896e, rebuilding the first three libraries with
``make lib`` and an empty cache, took 406.8, 402.5 and 321.1 CPU s for the same transients.

Analysis share
--------------

Each deck is the cell's first switching sweep of its grid stage by name, 49 points and 98
transients, the same sweep in both forms.

==========  ===================  ===================  ===================  ===================
cell        tt_025C_1v80-plain   tt_025C_1v80-        tt_085C_1v60-plain   tt_085C_1v60-
                                 extracted                                 extracted
            old / new            old / new            old / new            old / new
==========  ===================  ===================  ===================  ===================
inv_1       18.1% / 46.6%        16.9% / 45.2%        16.3% / 40.8%        19.9% / 48.5%
nand2_1     24.4% / 52.8%        27.3% / 57.8%        23.0% / 56.7%        27.4% / 56.3%
nor3_1      34.2% / 69.2%        38.0% / 68.6%        33.3% / 69.9%        38.3% / 66.7%
a21oi_2     42.2% / 80.5%        42.9% / 79.7%        42.2% / 78.4%        45.1% / 81.7%
xnor2_1     41.6% / 77.1%        45.1% / 79.7%        40.8% / 76.1%        45.4% / 81.3%
mux2i_1     38.9% / 76.3%        40.9% / 74.1%        38.2% / 76.7%        39.7% / 79.9%
buf_8       52.0% / 85.8%        52.3% / 86.2%        50.4% / 88.2%        51.8% / 88.4%
seven decks 39.9% / 75.8%        40.8% / 76.4%        38.8% / 75.8%        42.2% / 78.1%
==========  ===================  ===================  ===================  ===================

In the old form, 48% to 84% of a deck's CPU time lay outside the analyses, most of it in reading
the circuit and the kit's binned models again before every transient. In the new form that part
is 12% to 59%, mostly the start-up of one process, which weighs most in the cells whose
transients are shortest.

Whole kit
---------

The kit's ``sky130_fd_sc_hd__tt_025C_1v80.lib`` holds 334 combinational cells without
three-state outputs, counted as the cells that have a ``function`` and no ``ff``, ``latch``,
``statetable`` or ``three_state``. At a library's CPU seconds over its seven cells and eight cores
kept busy, one corner of the whole kit would take the following. The seven cells are not a sample of the kit's
mix of cells, so this is a projection of the method's cost, not a measurement.

========================  ================  ================  ====================  ====================
library kind              CPU s a cell,     CPU s a cell,     minutes on 8 cores,   minutes on 8 cores,
                          old form          new form          old form              new form
========================  ================  ================  ====================  ====================
tt_025C_1v80-plain        132.3             68.1              92.1                  47.4
tt_025C_1v80-extracted    115.0             62.2              80.0                  43.3
tt_085C_1v60-plain        89.1              51.4              62.0                  35.8
tt_085C_1v60-extracted    94.1              52.9              65.5                  36.8
========================  ================  ================  ====================  ====================

Written values
--------------

The new form simulates the same points, but the input wave's corners now come exactly from the
planned ramps, where the old form passed each ramp through ngspice's ``$&value``, which keeps six
digits, and the time steps that ngspice takes move with the corners at reltol 1e-3. The samples
in ``lib/`` were rebuilt with ``make samples``. Against the samples of commit 3dd10a5:

========================  ==========================  ==========================
library                   timing entries moved,       internal_power entries
                          largest shift               moved, largest shift
========================  ==========================  ==========================
tt_025C_1v80-plain        12201 of 19196, 0.372 ps    1353 of 6794, 0.018 fJ
tt_025C_1v80-extracted    9219 of 15796, 0.175 ps     913 of 5556, 0.018 fJ
tt_085C_1v60-plain        7822 of 13692, 0.326 ps     947 of 5006, 0.016 fJ
tt_085C_1v60-extracted    6932 of 12696, 0.063 ps     766 of 4734, 0.016 fJ
========================  ==========================  ==========================

No leakage value moved. Pin capacitances moved in 2 of 45 entries of each library but
tt_025C_1v80-extracted, by at most 6e-6 fF, and max_capacitance in at most 3 of the 7 outputs,
by at most 0.007 fF, with the last load of those outputs' tables.

The largest relative shift of a timing entry, 1.7e-3, is that of a cell_fall entry of -0.037 ps
in tt_025C_1v80-plain. The unit test "a switching sweep set by alter measures what alterparam and
reset measured" runs three points of nand2_1 A-Y whose ramps ``$&value`` passes whole, so that
both forms simulate the same edges, and holds every figure to 1e-6. The same test on a still sweep misses at one point and stands in ``signoff/pending``.

CI
--

``.ci/run`` ran on a clean clone with an empty HOME, held to two cores by ``taskset -c 0,1``, on
the same host, first for commit 3dd10a5 and then for commit 1450531, which carries the new form
and the rebuilt samples. Both ended with exit 0 and the same verdicts. The table gives the whole
run and the wall time of ``icorra char`` for each library, with the cache that the unit tests
leave.

========================  ======================  ======================
step                      commit 3dd10a5, old     commit 1450531, new
                          form                    form
========================  ======================  ======================
tt_025C_1v80-plain        467.7 s                 210.6 s
tt_025C_1v80-extracted    376.0 s                 249.2 s
tt_085C_1v60-plain        270.5 s                 205.0 s
tt_085C_1v60-extracted    371.1 s                 223.7 s
whole CI                  2963 s                  2201 s
========================  ======================  ======================
