Wire share behind kit cells
===========================

Section 2 of "Power Analysis of VLSI Interconnect with RLC Tree Models and Model Reduction" drives
a buffered wire with a step and finds in its Table 3 that the wire's resistance takes about a fifth
of the energy, where the lumped-capacitance estimate gives it none. This page repeats the
measurement on the kit, with sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__buf_8 driving met1 and
met3 wires at rc_typical and tt_025C_1v80.

The figures come from one run of ``tests/benchmark/table3.sh build/table3``, which ``make table3``
runs, at commit 152b5d7 with an empty build folder. The script extracts the two cells with ``icorra netlist --netlist extracted``
and then runs::

    icorra wire share --corner tt_025C_1v80 --netlist extracted --build build/table3 \
        --liberty lib/tt_025C_1v80-extracted/sky130_fd_sc_hd__tt_025C_1v80.lib \
        --driver-cell sky130_fd_sc_hd__inv_1 --driver-cell sky130_fd_sc_hd__buf_8 --driver-pin A \
        --driver-slew 10 --layer met1 --layer met3 --length 100 --length 1000 --length 5000 \
        --load-cell sky130_fd_sc_hd__inv_1 --load-pin A -j 4

ngspice 45 ran every deck, four at a time, and the whole script took 14.2 s.

Nets
----

Each wire has its layer's own width from ``sky130_fd_sc_hd__nom.tlef``. The far end carries one
inv_1 input, 2.4227 fF, the ``capacitance`` of pin A in the library. ΣC is the wire's capacitance
and that load, without the driving cell's own output capacitance.

======= ========= ========= ========== ======== =========
layer   width     length    resistance wire C   ΣC
======= ========= ========= ========== ======== =========
met1    0.14 µm   100 µm    89.3 Ω     8.47 fF  10.90 fF
met1    0.14 µm   1 mm      892.9 Ω    84.74 fF 87.17 fF
met1    0.14 µm   5 mm      4464.3 Ω   423.7 fF 426.1 fF
met3    0.30 µm   100 µm    15.7 Ω     8.57 fF  10.99 fF
met3    0.30 µm   1 mm      156.7 Ω    85.69 fF 88.11 fF
met3    0.30 µm   5 mm      783.3 Ω    428.4 fF 430.9 fF
======= ========= ========= ========== ======== =========

Method
------

Each net and output edge gets three figures of the wire's share, E\ :sub:`wire` / (½ · ΣC ·
VDD²), where E\ :sub:`wire` is the energy of every wire resistor over the edge.

.. list-table::
   :header-rows: 1

   * - column
     - driver
     - network
   * - icorra
     - the Liberty resistance
     - the model of ``icorra wire --layer``, reduced by moment matching, with its energies by
       residues
   * - ngspice resistor
     - the Liberty resistance, a step rising in 1 fs
     - the finely divided line of the wire bench, ``decks/wire_step.sp`` at reltol 1e-6
   * - ngspice cell
     - the cell's extracted netlist, from a ramp on A
     - the same finely divided line without the driver resistor, ``decks/wire_cell.sp`` at
       reltol 1e-4
   * - lumped
     - any
     - ΣC at the driver, which leaves the wire no energy

The Liberty resistance is the least-squares slope of the arc's ``cell_rise`` or ``cell_fall``
table over all its loads at the given slew, divided by ln 2, as ``icorra wire --liberty`` takes it.
The slew is 10 ps, the first point of index_1 in the tables of both cells. It is the nearest that
the library comes to the paper's step at the buffer's input, and as a grid row it needs no
interpolation between rows. The library's slew thresholds are 20% and 80% with a derate of 1, so
the cell's input ramps from rail to rail in 16.67 ps, starting at 20 ps. The finely divided line
has the model's segments, one for every net behind inv_1 and one to three behind buf_8, each of 100
π sections. A linear network dissipates the same in each resistor whether its step rises or falls,
so the resistor driver's deck rises on both edges and the fall row differs only in its resistance.

The cell deck starts from the DC point with the output at the rail that the edge leaves. It
integrates (v\ :sub:`a` − v\ :sub:`b`)² / R over every wire resistor until 1 ns plus twenty times
Σ R · downstream C past the ramp, with the Liberty resistance in the sum, and the run fails unless
the far end has then come within 0.1% of VDD of its final rail. At reltol 1e-3 and 1e-6, and with
a fifth of the largest step, the wire energy of buf_8's fall onto 5 mm of met1 and onto 100 µm of
met1 moved by 0.03% or less from the figures at reltol 1e-4.

Results
-------

Shares are in percent of ½ · ΣC · VDD².

====== ====== ======= ==== ======== ======= ========= ======= ======
cell   layer  length  edge driver Ω icorra  ngspice   ngspice lumped
                                            resistor  cell
====== ====== ======= ==== ======== ======= ========= ======= ======
inv_1  met1   100 µm  rise 10646.5  0.35    0.35      0.38    0
inv_1  met1   100 µm  fall 4639.4   0.81    0.81      0.90    0
inv_1  met1   1 mm    rise 10646.5  2.77    2.78      3.20    0
inv_1  met1   1 mm    fall 4639.4   6.14    6.12      7.58    0
inv_1  met1   5 mm    rise 10646.5  12.22   12.04     14.59   0
inv_1  met1   5 mm    fall 4639.4   23.07   23.36     31.69   0
inv_1  met3   100 µm  rise 10646.5  0.06    0.06      0.07    0
inv_1  met3   100 µm  fall 4639.4   0.14    0.14      0.16    0
inv_1  met3   1 mm    rise 10646.5  0.50    0.50      0.57    0
inv_1  met3   1 mm    fall 4639.4   1.13    1.14      1.37    0
inv_1  met3   5 mm    rise 10646.5  2.38    2.40      2.77    0
inv_1  met3   5 mm    fall 4639.4   5.31    5.30      6.59    0
buf_8  met1   100 µm  rise 1329.3   2.76    2.75      1.55    0
buf_8  met1   100 µm  fall 585.1    6.05    6.01      1.76    0
buf_8  met1   1 mm    rise 1329.3   18.58   18.09     20.57   0
buf_8  met1   1 mm    fall 585.1    32.39   32.45     33.51   0
buf_8  met1   5 mm    rise 1329.3   49.16   49.11     60.75   0
buf_8  met1   5 mm    fall 585.1    66.34   66.34     77.69   0
buf_8  met3   100 µm  rise 1329.3   0.49    0.50      0.27    0
buf_8  met3   100 µm  fall 585.1    1.11    1.12      0.31    0
buf_8  met3   1 mm    rise 1329.3   3.85    3.85      4.07    0
buf_8  met3   1 mm    fall 585.1    8.34    8.27      7.32    0
buf_8  met3   5 mm    rise 1329.3   15.81   16.00     19.40   0
buf_8  met3   5 mm    fall 585.1    29.00   29.39     38.23   0
====== ====== ======= ==== ======== ======= ========= ======= ======

``icorra wire`` with ``--load 2.422683`` and the same library, cell, pin, edge and slew prints the
same wire fraction as the icorra column on all 24 rows, to the two decimals shown.

The model and the finely divided line behind the same resistor agree within 0.1 points on 19 rows.
The largest difference is 0.49 points on buf_8's rise into 1 mm of met1, where the model has one
segment of five π sections, and the others above 0.1 points are the 5 mm rows of inv_1 on met1 and
of buf_8 on met3.

The Liberty resistance does not reproduce the cell. Behind inv_1 the cell gives the wire a larger
share on every net, from 1.09 to 1.36 times the resistor's, the most on the fall into 5 mm of met1.
Behind buf_8 the cell gives the wire 0.28 to 0.56 times the resistor's share on the 100 µm nets and
0.89 times on the fall into 1 mm of met3, and 1.03 to 1.30 times on the other 1 mm and 5 mm nets.

Against the paper
-----------------

The paper's Table 3 gives 20 to 23% of the energy in the wire for its RC model and 29 to 30% for its
RLC model, each for one section of an optimally buffered wire at the 180 nm to 70 nm nodes of its
Table 1. They are quoted for comparison only. The wires here are not optimally buffered, since
their buffer and length were fixed by the list above and not by the paper's equations (4) and (6),
and the RLC column does not apply, since the kit's wires carry no inductance in icorra yet.
