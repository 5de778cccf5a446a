Cells
=====

icorra writes one Liberty cell group per cell from ngspice runs of the cell's netlist, and make
merges the groups with a header into one library per corner and netlist kind. Nothing of a
shipped library's tables is copied: the kit's Liberty gives the pins, functions and index grids,
the kit's LEF gives the area, and every value comes from the project's own simulations.

Flow
----

================================  ==================================================================
step                              result
================================  ==================================================================
``icorra netlist``                ``build/netlists/KIND/CELL.spice``, the cell's subcircuit, and
                                  for extracted netlists the Magic and Netgen run folder
                                  ``build/extract/CELL/``
``icorra char``                   ``build/lib/CORNER-KIND/cells/CELL.lib``, ``header.lib``,
                                  ``cells/CELL.report`` and ``usage.txt``
``make lib``                      the merged ``sky130_fd_sc_hd__CORNER.lib`` and ``icorra check``
``signoff run``                   the sign-off of the merged library
================================  ==================================================================

A library is keyed by its corner and its netlist kind, because plain and extracted netlists
differ by more than the arc bound. ``config/sky130_fd_sc_hd.toml`` lists the cells of each library
under ``[[library]]`` with its ``corner`` and ``netlist``, the default ``cells`` of any corner and
kind that no entry lists, and the counts of the method under ``[grid]``. A cell that misses its
bounds is removed from its library's list, which an entry then gives.

``icorra char``, ``icorra netlist`` and ``icorra verify`` print a line on standard error as each
cell ends, with the cell, its transients, its CPU seconds and the cells done of all, such as
``icorra char: sky130_fd_sc_hd__inv_1, 604 transients, 9.5 s CPU, 3 of 7 cells``. A cell whose
results came from the cache shows no transients; the netlist lines give Magic's and Netgen's CPU
time.

Corners
-------

A corner is named as the kit names its Liberty corners, ``tt_085C_1v60`` for the tt process at
85 °C and 1.60 V, with ``n`` before a temperature below zero and ``p`` for a tenth of a degree
(``tt_125p1C_1v80``). ``icorra corners`` lists the corners that the kit ships, with process, supply,
temperature and file, each read from the file's ``operating_conditions``. Given ``--corner NAME``,
or ``--process``, ``--vdd`` and ``--temp``, it also says whether the kit ships that corner and, if
not, which shipped file gives its header. ``--kit`` names another kit under ``$PDK_ROOT``.

Any such corner can be built, ``icorra char --corner tt_070C_1v70`` or ``icorra char --process tt
--vdd 1.7 --temp 70``, with the default cells and the method's counts. A process for which the
kit's model file has no ``.lib`` section, and a supply outside the 1.28 to 1.95 V of the kit's
shipped corners, the range in which the kit itself uses its models, stop the command with the
corner named. The Magic extractions do not depend on the corner and serve every one.

A temperature below -40 °C or above 125 °C is flagged as extrapolated. ``icorra corners`` and ``icorra char`` print the flag on standard error,
``icorra char`` adds it to ``usage.txt``, and the written library's ``comment`` attribute ends with
it. The flag changes nothing in the method.

==============  ==========  ========================  ========================================
corner          netlists    header from               sign-off
==============  ==========  ========================  ========================================
tt_025C_1v80    plain       tt_025C_1v80 (shipped)    ``signoff/hd_tt_plain.toml``
tt_025C_1v80    extracted   tt_025C_1v80 (shipped)    ``signoff/hd_tt_extracted.toml``
tt_085C_1v60    plain       tt_100C_1v80              ``signoff/hd_new.toml``
tt_085C_1v60    extracted   tt_100C_1v80              ``signoff/hd_new_extracted.toml``, the
                                                      delivered library that ``make`` writes
tt_150C_1v80    plain       tt_100C_1v80              none, an extrapolated worked example
==============  ==========  ========================  ========================================

``make example`` writes the last of these, ``build/lib/tt_150C_1v80-plain/``, by the same method.
No locked configuration signs it off and CI does not build it. On the development machine it took
109 s on eight cores with an empty cache (12812 transients, 747 CPU s), and ``icorra check``
passed it. Its ``usage.txt`` and its ``comment`` end with the flag.

.. code-block:: text

   tt_150C_1v80 is extrapolated: 150 C lies outside -40 to 125 C

Inputs
------

==================================  ============================================================
input                               use
==================================  ============================================================
kit Liberty of the nearest shipped  header, pins, directions, functions, power pins, footprints,
corner of the same process          outputs' ``power_down_function``, inputs' ``clock`` and
                                    ``max_transition``, and the index of each arc's timing tables
                                    (axis values only)
kit SPICE                           plain netlists, and the port order of extracted ones
kit layout (``mag/CELL.mag``)       extracted netlists, through Magic and ``sky130A.magicrc``
kit CDL                             Netgen's reference for each extraction, with the kit's
                                    ``sky130A_setup.tcl``
kit LEF                             area, from the macro's ``SIZE``
``libs.tech/combined``              the corner's section of ``sky130.lib.spice``
==================================  ============================================================

The nearest shipped corner is the one of the same process closest in supply, then in
temperature. The shipped corners are read from each file's ``operating_conditions``.

Two kinds of the kit's attributes are not written. A cell names no ``driver_waveform_rise`` or
``driver_waveform_fall``, since the library's one unnamed ``normalized_driver_waveform`` serves
every cell. An output has no ``max_transition``, which in the kit is a figure of its own corner
that icorra does not measure. The unit test "every written library carries the kit's footprints,
power-down functions and input limits" holds each cell and pin of the four libraries of ``lib/``
to the kit's.

Netlists
--------

A plain netlist is the cell's subcircuit as the kit's SPICE library writes it. An extracted
netlist comes from the cell's layout. ``icorra netlist --netlist extracted`` runs Magic with the
kit's ``sky130A.magicrc`` on the cell's ``.mag`` in a run folder of its own,
``build/extract/CELL/``, through ``tcl/extract.tcl``: ``extract all``, then ``ext2spice lvs`` and
``ext2spice cthresh 0``, which writes every coupling capacitance and no resistor. This is the
extraction that ``signoff`` calls ``parasitics = "c"``. The extracted devices carry their
junction areas and perimeters (``ad``, ``as``, ``pd``, ``ps``), which the kit's SPICE leaves out.

icorra then prepares the netlist.

* The ports are put in the order of the kit's subcircuit. A port that is missing on either side or
  named twice fails the cell.
* ``#`` is removed from every node name (``a_27_297#`` becomes ``a_27_297``). Two nodes that
  would become one fail the cell.
* Each capacitor's nodes are put in order, the capacitors are sorted by their nodes and numbered
  again, and those of zero value are dropped. Magic writes them in an order that changes from run
  to run, which would change the hash of every deck.

Netgen compares the prepared netlist with the cell's subcircuit in the kit's CDL, with the kit's
setup and ``tcl/compare.tcl``, which leaves out the layout's capacitors. The CDL names its devices
``M`` with the model's short name, so icorra writes them as calls of ``sky130_fd_pr__MODEL``, as
Magic names them. Only a unique match with no property error passes. Netgen merges parallel
devices but not split stacks, and the CDL writes a21oi_2's A1 and A2 pull-down as one stack of
``m=2`` where the layout draws two stacks with a midpoint each. Where the first comparison fails,
a second one takes a schematic in which each series stack whose devices all carry ``m=N`` is
drawn as N stacks of ``m=1``. A cell passes when either matches, and a cell that matches neither
fails. Six cells match the CDL as written, and a21oi_2 matches it with its stacks split.

Header
------

The units, the delay and slew thresholds, ``slew_derate_from_library``,
``default_max_transition``, the names of ``voltage_map`` and ``library_features`` are read from
the kit's header and written back unchanged. The operating conditions, ``nom_voltage``,
``nom_temperature`` and the supply values of ``voltage_map`` are those of the corner. Wire-load
tables are not written. Values are held in SI units inside icorra and converted by the header's
units when written; internal energy is written in the voltage unit squared times the capacitance
unit.

The input edge of every deck of ``icorra char``, ``verify`` and ``path`` is the library's driver
waveform, one shape that each table slew scales. Its points are the ``[driver_waveform]`` of
``config/sky130_fd_sc_hd.toml``, each a time in units of the edge's time between the slew
thresholds and a share of the swing, so that a table slew ``s`` gives an edge whose 20 to 80% time
is ``s * slew_derate_from_library``. A falling edge is the rising one turned over. The header's
``normalized_driver_waveform`` states the edge at every slew of the library's tables, and each
sign-off configuration gives the same points as its ``[models]`` waveform, so that ``signoff``
drives the same edge. A measured transition between the slew thresholds is divided by the derate
before it is written. A configuration without ``[driver_waveform]`` keeps the linear ramp of the
kit's header.

The shape is a gate's output edge. A stage driven by a gate sees a long tail after the edge's 80%
point, and switches later than a linear ramp of the same slew would make it. Tables built on a
ramp therefore time a chain of gates fast, and the more so the heavier the load (see Loaded
chain below). ``tests/benchmark/driver_waveform.sh`` generates the points from the extracted
nand2_1, B high, at tt_025C_1v80 into 116 fF. Starting from a 50 ps ramp, four passes each drive
the cell with the mean shape of its last falling and rising output edges at their own 20 to 80%
time, so that the edge is the one that a stage gives when a like stage drives it. The last two
passes agree within 0.1 ps on a 20 to 80% time of 1169.3 ps. The edge passes 20% at 0.67 units,
50% at 1.15 and 80% at 1.67, and reaches the rail at 3.61 units, 1.94 units after its 80% point,
where a ramp takes 0.33. The unit test "the configuration, the sign-off configurations and the
written libraries hold one driver waveform" holds the three to one another.

Arcs and side states
--------------------

For each output and input, the side states are the assignments of the other inputs under which
the output depends on that input (the Boolean difference of the output's function). Each side
state has a sense. For each related pin and sense a default ``timing`` group is written, with
``timing_type : combinational`` and no ``when``, as the kit writes them. Where that arc has more
than one side state, one conditional group for each state comes before the default group, with
``when`` and ``sdf_cond`` naming the state (``when : "!A0&S"`` and
``sdf_cond : "A0 == 1'b0 && S == 1'b1"``).

==========  ========================================================  ==============  ===========
cell        related pins, senses and side states                      default groups  conditional
==========  ========================================================  ==============  ===========
inv_1       A negative                                                1               0
nand2_1     A and B negative, one state each                          2               0
nor3_1      A, B and C negative, one state each                       3               0
a21oi_2     A1 and A2 negative with one state each, B1 negative       3               3
            with three (``A1&!A2``, ``!A1&A2``, ``!A1&!A2``)
xnor2_1     A and B each positive with the other high and negative    4               0
            with it low
mux2i_1     A0 and A1 negative with two states each, S positive       4               4
            with ``A0&!A1`` and negative with ``!A0&A1``
buf_8       A positive                                                1               0
==========  ========================================================  ==============  ===========

Each side state is simulated on its own. At every grid point of the default group,
``cell_rise`` is the delay of the side state whose rising output is slowest there, and
``rise_transition`` and the output's ``rise_power`` are that same state's; falling outputs are
treated alike. This is what ``signoff`` holds a table without ``when`` to. The slowest state's
transition is not the longest one: with S high, extracted mux2i_1's rising output at 13.4 ps and
1.07 fF takes 95.4 ps with a 87.2 ps transition when A0 is high and 66.1 ps with 114.4 ps when A0
is low (the unit test "extracted mux2i_1 A1-Y rise holds both A0 states in the written
library"), so the default group alone is 24% short in transition for the second state. A
conditional group holds its own state's samples on a grid of its own, which starts from the
extended grid and is refined on that state's samples alone, so ``signoff`` judges each group at
its own ``when``. OpenSTA takes a tied stage's delay from the group of that state, and its
slew as well once the edges that the constants disable are switched off, as
``tcl/time_chain.tcl`` does.

The conditional groups come before the default group because of how OpenSTA writes and reads
SDF. ``write_sdf`` writes a pin pair's ``IOPATH`` entries so that the unconditional one comes
first only when the default group is last, and ``read_sdf`` lets an unconditional ``IOPATH`` set
every arc of its pin pair, the conditional ones included. With the default group first, the
conditional arcs of a tied chain would take the default's delays after an SDF round trip.

``tcl/time_chain.tcl`` times a chain of stages from one input port to one output port in OpenSTA,
with an input transition and an output load, and optionally reads or writes the chain's SDF.
OpenSTA 3.1.0 takes a stage's delay from the groups that its tied inputs leave enabled, but
merges into the output's slew the slew of every group from the switching input, those that the
constants disable included. In a two-stage mux2i_1 chain of the extracted tt_025C_1v80 library
with A0 tied high, a falling input then leaves the first stage with A0 low's rising slew of
149.5 ps instead of its own 121.0 ps, and the second stage's delay is looked up at that slew. The
script therefore switches off with ``set_disable_timing`` every edge that the constants disable.
``write_sdf`` then writes zero delays for those groups, the unconditional ``IOPATH`` among them,
and the conditional entry of the tied state after it.

=============================  ===================================================================
variable                       meaning
=============================  ===================================================================
``LIB``, ``NETLIST``           the Liberty and the Verilog of the chain
``TOP``                        the chain's module
``INPUT``, ``OUTPUT``          the input port where the edge starts and the output port it reaches
``INPUT_TRANSITION``           the input's slew in ns, set on every input port
``LOAD``                       the output port's load in pF
``PATH_OUT``                   the file of arrivals and slews at the input, each stage's output and
                               the output port, for a rising and a falling input, in the format that
                               ``icorra path`` reads
``TIED``                       optional: input ports held at a level, as ``PORT LEVEL`` pairs,
                               which OpenSTA takes as case analysis
``READ_SDF``, ``WRITE_SDF``    optional: an SDF to read before timing, which must give no warning,
                               and one to write with six digits after timing
=============================  ===================================================================

The unit tests of ``tests/unit/test_chain.cpp`` time the chains of ``tests/cases/chain/`` with it
and hold each arrival and slew to a calculation from the tables in ``src/ring/chain.cpp`` within
0.1 ps. Tying A0 low and high gives each state's own group, a free A0 gives the greatest delay and
the greatest slew of the groups, and a fresh session that reads the written SDF gives the same
arrivals. Two more cases keep the reasons for the design. The same library with its default
group first loses the tied state's delays in the SDF round trip, and a copy of the script without
``set_disable_timing`` passes on the other state's slew.

An output's ``internal_power`` is written once for each related pin, from the default group.
Where a pin has arcs of both senses (xnor2_1's A and B, mux2i_1's S), it is written once for
each sense, and its ``when`` names that sense's side states, so that the two groups never apply
together.

Simulation
----------

A deck is rendered from a template in ``decks/`` by replacing ``{name}`` fields; SPICE
expressions in the templates are quoted with single quotes so that braces stay free for fields.
The corner's section of ``sky130.lib.spice`` is written into the deck as its ``.param`` lines and
``.include`` lines with whole paths, and the cell's subcircuit is written in full, so that a deck
reads the same wherever the project lies.

================================  ==============================================================
template                          use
================================  ==============================================================
``switching.sp``                  a sweep of points of an input that switches the output, each
                                  point two transients from the DC point of either input level
``measure_edge.sp``               delay, transition, supply, load and input charge of one output
                                  edge, and the output at the end of its window
``transient.sp``                  a sweep of points of an input that leaves the output still,
                                  each a transient of two whole input cycles
``measure_energy.sp``             supply, load and input charge of both windows of the second
                                  cycle, and the output at the end of each window
``leakage.sp``                    DC operating point of every input state at gmin 1e-15
``leakage_held.sp``               a transient of every input state held for 100 ns, for
                                  ``icorra verify``
``max_capacitance.sp``            an arc's side states switching into max_capacitance, for
                                  ``icorra verify``
``path.sp``                       a mapped netlist with one path sensitised, for ``icorra path``
================================  ==============================================================

The supply pins of the cell share one source and the ground pins are node 0; side inputs have
DC sources of their own, and the input is an ideal PWL source. The points of a sweep, one
side state's share of a stage, run inside one ngspice process in a ``.control`` loop, so that the
decks and their cache keys do not depend on the number of workers. Each point sets the load
capacitor, the input's PWL vector and the DC levels of the other inputs with ``alter`` on the
instances, from vectors that icorra writes into the deck, and the circuit is read once. The
``reset`` that ``alterparam`` needs would read the circuit and the kit's binned models again
before every transient.

ngspice takes an ``alter`` vector of the wrong length, with a time out of order, or cut short at
a token it cannot read, and runs on. So each point prints with ``print line`` what the instances
hold after its ``alter`` commands (``held_load``, ``held_wave``, ``held_wave_first`` and
``held_wave_second``, and ``held_`` with the pin's name in lower case for a DC level), and icorra
holds every value to the planned one within the 1e-6 that ngspice's six printed decimals allow.
A value that differs, is missing or does not parse stops the sweep with a message that names the
deck and the point. ngspice's warning of PWL time points that do not increase is an error line.

The job pool runs ``-j`` jobs at once, by default one for each core that the process may use. Each worker owns a run folder
under ``build/run/CORNER-KIND/``, each ngspice process runs one thread, and every deck sets
``.option seed=1``. A result is cached in ``build/cache/`` under the SHA-256 of the rendered
deck, of every file that it includes, followed to the end, and of the ngspice version line. Only
complete results are cached.

Each window after an input edge lasts the edge and a settling time. The settling time comes from
a probe run of each arc at the smallest slew and at the smallest and largest loads, as four
times the sum of delay and transition, taken linearly in the load, plus a quarter of the edge.
The largest time step is a fiftieth of the window; breakpoints at the edge's corners and the
truncation error keep the steps short through the edges. A point whose output misses a crossing,
or stands more than 1% of the supply from its rail at the end of a window, is run again with a
settling time four times longer, at most twice. A missing or non-finite measurement after that,
an ngspice error line, a truncated output or a non-zero exit stops the cell with a message that
names the deck, the point and the reason; the deck is kept under ``build/run/.../failed/``, and
``icorra char`` exits non-zero. No failed run gets a value.

Measurements
------------

=====================================  ===========================================================
figure                                 definition
=====================================  ===========================================================
``cell_rise``, ``cell_fall``           input at ``input_threshold_pct`` to output at
                                       ``output_threshold_pct``
``rise_transition``,                   output between the slew thresholds, divided by the derate
``fall_transition``
``internal_power`` of an output        supply energy of the window, less the supply times the
                                       charge delivered to the load on a rising output, less the
                                       mean leakage of the two states over the window
``internal_power`` of an input         supply energy of an input edge that leaves the output still,
                                       less leakage, with ``when`` naming the side state; on the
                                       smallest load and the arc's slews, in the second of two
                                       whole input cycles
``rise_capacitance``,                  charge into the input over the swing, at the smallest slew
``fall_capacitance``                   and load, the greatest over the input's side states
``capacitance``                        mean of the two
``leakage_power``                      supply power of each input state, with ``when``
``cell_leakage_power``                 mean over the states
``max_capacitance``                    the largest load at which the output transition of every
                                       arc and state stays within ``default_max_transition`` at
                                       the smallest slew
=====================================  ===========================================================

Each output edge starts from the DC operating point of the input level before it: a switching
point runs one transient in which the input rises from its DC point and another in which it falls
from its DC point. A series stack can leave an inner node floating after an edge, and the node
keeps the charge of that edge for microseconds. In a21oi_2 at tt_085C_1v60, with A2 high and B1
low, the pull-up node between the A and B1 devices stands at 0.34 V at the DC point with A1 high,
and A1's fall then raises Y in 66.7 ps at a 23 ps slew and 1.27 fF. When A1 rose 0.3 ns before,
the node still holds 0.76 V and the same fall takes 63.1 ps. The DC point is the state after a
long idle, the slowest, and the one that ``signoff`` simulates; a unit test holds icorra's sweep to
it within 0.5% at this point (``tests/cases/decks/edge_after_idle.sp``).

An input that leaves the output still can charge a floating inner node on its first edge, and the
node keeps that charge while the input goes on toggling. In mux2i_1 with A0 and S low, A1's first
cycle draws 0.63 fJ beyond leakage and its third 0.01 fJ. Each still sweep therefore toggles the
input through one whole cycle before the measured one, so that the written energy is that of a
steadily toggling input.

The load's charge is measured through a zero-volt source in series with the load, so that its
integral carries the same numerical error as the supply's and the difference keeps the cell's
own energy at heavy loads. ``max_capacitance`` starts from the grid's transitions, and direct runs
aimed 0.25% under the limit refine it, at most ``capacitance_runs`` of them; the largest simulated
load within the limit is written.

Grids
-----

Each arc starts from the index of the same cell's kit table for that related pin. Where
``max_capacitance`` lies past the last load, the load axis of every table of that output is
extended to it before refinement, so that no allowed load needs extrapolation. ``icorra check``
fails a library in which any output's ``max_capacitance`` lies past the last load of one of its
tables.

A refinement pass simulates the centre of every grid cell, at the arithmetic mean of its slews
and of its loads, which is the point that ``signoff`` probes between grid points. Where bilinear
interpolation of the current tables misses the simulated centre in any of the four timing tables
by more than half of the arc bound (2.5% or 1 ps), the centre's slew row and load column are added
to every table of the arc. The second pass repeats this on the refined grid. A conditional group
is refined the same way on its own grid, against its own state's samples, while the default
group's grid is judged against the slowest state at each centre. Each table is written with its
own ``index_1`` and ``index_2``.

ABC reads a table's own index only where it has as many points as its template's, and aborts
otherwise. The header therefore holds one template for each table size, named by that size
(``delay_template_11x14``, ``power_template_11x14``, ``input_power_template_7``), whose index is
that of the first table of the size in cell order.

Own checks
----------

``signoff`` simulates delays and slews again and compares capacitance, leakage and energy within
a factor of 1.35. icorra compares the figures that it reports with second calculations of its own,
tightly enough to catch a factor of two, a swapped state or a swapped edge.

==========================  ===================================================================
figure                      second calculation
==========================  ===================================================================
pin capacitance             the integral over the input swing of the small-signal input
                            capacitance from AC analyses at 181 DC points, within 3% (unit test
                            on inv_1)
internal power              supply energy of one output edge at the largest kit load with
                            reltol 1e-5, less C·V² of the load from its value, within 10%, and
                            a hand estimate of the cell's own charge (unit test on inv_1)
input internal power        the third of three whole cycles of a toggling input at reltol 1e-5,
                            less leakage: within 0.05 fJ for mux2i_1's A1 with A0 and S low,
                            whose first cycle draws 0.63 fJ, and within 10% for its S with A0
                            and A1 low, both from kit SPICE; within 0.05 fJ for the extracted
                            a21oi_2's B1 with A1 and A2 high and nor3_1's C with A high and B
                            low, at tt_025C_1v80 and at tt_085C_1v60, both in the third cycle
                            with 10 ns half-periods and in the sixteenth with 1 µs
                            half-periods (unit tests,
                            ``tests/cases/decks/input_cycles.sp``, ``input_slow_cycles.sp``)
leakage                     each ``leakage_power`` of the written library against a transient
                            held for 100 ns in the state that its ``when`` names, averaged over
                            the last 10 ns, within 5% (``icorra verify``, every cell)
max_capacitance             every arc and side state of the output driving the written
                            ``max_capacitance`` at the smallest slew of its tables; the longest
                            transition of either edge must lie within 2% under
                            ``default_max_transition`` and at most 0.5% over it
                            (``icorra verify``, every cell), and ``icorra check`` on every
                            written library
interpolation               bilinear tables off the grid and in the last interval
==========================  ===================================================================

``signoff`` starts each edge of a still input from the DC operating point. Where an inner node
floats in one input state, leakage carries it to a rail over milliseconds, and the first edge from
that point moves the node's whole charge once, which a steadily toggling input never does. In the
extracted library at tt_025C_1v80 this puts two items past ``signoff``'s rough comparison:
a21oi_2's B1 with A1 and A2 high and nor3_1's C with A high and B low. Their unit test gives 4.67
and 2.71 fJ in a first cycle from the high DC point, against 0.0008 and 0.0005 fJ in the third
cycle, with the tables at -0.0049 and -0.0003 fJ. At the DC point with the input high the floating
node (``a_27_297`` of a21oi_2, ``a_109_297`` of nor3_1) sits at 1.799 V. Toggling with 1 µs
half-periods the sixteenth cycle still draws only 0.012 fJ for a21oi_2 and 0.008 fJ for nor3_1,
since the node has no time to fill. ``signoff``'s figure is thus that of the first fall after a
long idle, which happens once an idle period and not once a cycle. The kit's tables of these
inputs have no ``when`` and give 0.38 and 0.87 fJ rise plus fall, between the two.

The same holds at tt_085C_1v60, where the DC point leaves a21oi_2's node at 1.575 V and nor3_1's
at 1.566 V of 1.6 V. The unit test gives 3.90 and 2.22 fJ in a first cycle from the high DC
point, against 0.0005 and 0.0003 fJ in the third cycle. There ``signoff`` puts a21oi_2's B1 past
its comparison with 3.329 fJ and passes nor3_1's C, which it judges with A and B high.

These items stand in ``signoff/pending`` as tool rows, and icorra's tables stay as they are,
because a Liberty ``internal_power`` table gives the energy that an input's edges draw in a
running circuit, where the input toggles.

``icorra verify`` reads the written library, not icorra's own results, with the project's
Liberty parser: the state of each leakage value comes from its ``when``, the load from
``max_capacitance`` and the limit, thresholds and derate from the written header. Its decks,
``leakage_held.sp`` and ``max_capacitance.sp``, are separate from those of the characterisation
and run at a tighter tolerance. Its unit tests plant a doubled leakage, leakages of two states
swapped, and a max_capacitance doubled and halved, and each must miss.

The held transient starts at the state's own operating point. A transient that enters the state
from the complementary input state is no second calculation of leakage: between 90 and 100 ns
after the switch, mux2i_1 still draws 9 to 660 times its DC leakage while its internal nodes
settle through subthreshold conduction (``tests/cases/decks/leakage_entered.sp``).

Mapping
-------

``make mapping`` maps ``tests/cases/mapping/adder4.v`` (a 4-bit adder with carry in and out) and
``mux4.v`` (a 4-to-1 multiplexer of 4-bit words) with Yosys, ``synth -flatten`` and ``abc
-liberty`` on the written library (``tcl/map.tcl``), and reads each mapped netlist with the same
library in OpenSTA (``tcl/read_mapped.tcl``). OpenSTA times every input to every output against a
virtual clock, with a 20 ps input transition and a 5 fF load on each output, so that no port lies
below the tables' smallest slew and load. ``tests/mapping/run.sh`` fails when a tool exits
non-zero, when a log holds a line with "warning" or "error", when the mapped netlist holds a cell
that the library lacks or a constant, or when OpenSTA prints no arrival. The one line that it
passes over is ABC's note that a network without flip-flops is combinational. A library that
lacks inv_1 cannot be mapped: ABC aborts, and a unit test holds that this fails.

The worst path of each design is then simulated. ``read_mapped.tcl`` writes the path's pins with
their edges and arrivals, for the reported start edge and for the opposite one through the same
pins. ``icorra path`` reads the mapped netlist strictly as ``write_verilog -noattr`` writes it,
builds one ngspice deck of the library's netlists of every cell, holds the other inputs at the
levels of ``tests/cases/mapping/TOP.vector``, drives the startpoint with the library's driver
waveform at the same slew, rising and then falling, and loads the outputs as OpenSTA did. The vector file holds one section for each
startpoint, under a line ``from STARTPOINT``, since the worst path of a design starts elsewhere
in another library: in ``tt_025C_1v80-plain`` mux4's starts at ``s[0]`` and in
``tt_025C_1v80-extracted`` at ``s[1]``. Each section sets every other input, and a path whose
startpoint has no section fails. It measures every path pin's crossing of the
library's thresholds after the start, and fails where a pin does not switch (the vector does not
sensitise the path) or where the endpoint arrival lies more than 10% from ngspice, which catches
a factor of two or a swapped edge.

Loaded chain
------------

``tests/benchmark/loaded_chain.sh LIBRARY CORNER KIND OUT [SUBCIRCUITS]`` times the chain of
``tests/cases/chain/nand2_fanout47.v`` in OpenSTA and in ngspice. The chain has nine nand2_1
stages, each switching A with B on the port ``high``, and each drives the next stage's A and the
A inputs of 46 more nand2_1 loads whose B is high too. The load of a stage, 116.6 fF in the
extracted libraries, lies under nand2_1's ``max_capacitance``. ``tests/cases/chain/write_chain.sh``
generates the netlist. OpenSTA reads it with ``tcl/time_chain.tcl``, ``high`` held at 1 by case
analysis, a 50 ps input and 2 fF on the output. ``icorra path`` simulates the same chain, with
``high`` at VPWR, and ``--from stage1/Y`` takes the time from stage 2's input to the output, so that
every timed stage is driven by a gate. The script prints ``delay_error_pct`` for a rising and for a
falling input, 100·|STA − ngspice| / ngspice. Each sign-off configuration runs it as its bench
``chain``, with ``signoff``'s netlist of nand2_1 as SUBCIRCUITS, and its row ``loaded_chain`` holds
both figures to the path bound of 10%.

Error histograms
----------------

``icorra histogram REPORT --out DIR`` reads the arcs items of a ``signoff`` report and groups
them by arc class: cell kind, delay or slew, output edge, and on a grid point or between points.
An item's error is the gap from its table value to the closest ngspice value that ``signoff``
gives, in percent of that value, the same rule as ``icorra figures``. For each class it writes the
item count, the median and largest error in percent, the largest in picoseconds, and the counts
in the bins 0 to 0.5, 0.5 to 1, 1 to 2, 2 to 3, 3 to 4 and 4 to 5%, with items over 5% split at
2 ps. The table goes to ``DIR/histogram.txt`` and a stacked bar chart through gnuplot to
``DIR/histogram.png``. It judges nothing, and a report with no arcs section, no timing item, an
item name that does not parse or a value that is not a finite number fails, as does a missing
gnuplot.

Extracted against plain
-----------------------

``icorra contrast FIRST SECOND`` reports how far the second library's tables lie from the first's,
which ``make contrast CORNER=tt_085C_1v60`` uses to show the layout's effect on the delivered
library. It reads the default timing group of each arc, matched by related pin and sense, and
takes the entries at the grid points that both tables hold, since refinement adds rows to each
library on its own. For each cell kind, delay or transition and output edge, and for the whole
library, it writes the number of entries, the median of the second less the first in percent of
the first, and the entry of greatest magnitude in percent and in picoseconds with its arc, slew
and load. It adds the input pin capacitances of both. A cell, pin or arc that one library lacks
is named on an ``unmatched`` line, so that a cell left out of one library is reported and not
passed over. A missing library, a table template not indexed by slew and then load, an input pin
without capacitance, an entry of zero, or two libraries with no shared entry fail. The report
judges nothing.

Samples
-------

``lib/`` holds the merged library of each configuration that CI signs off, as ``make samples``
copies it from ``build/lib/`` after ``make check``: ``tt_025C_1v80-plain``,
``tt_025C_1v80-extracted``, ``tt_085C_1v60-plain`` and ``tt_085C_1v60-extracted``. The library's ``comment`` attribute names
the commands that wrote it. Each configuration lists its sample under ``[[rebuilt]]``, so that
``signoff`` compares it with the library just built and fails where a figure moves by more than 1%
or 0.5 ps. A change of the method that moves a figure therefore takes a new ``make samples``.

Faults
------

``tests/faults/nand2_long_series_nmos.patch`` makes the netlist preparation double ``l`` of the
one nfet of nand2_1 with gate A and a drain or source on Y (X3 in the kit). ``signoff`` plants it
through ``[[fault]]`` in ``signoff/hd_tt_plain.toml`` and expects the A-Y fall delay item of arcs to
fail. ``tests/faults/nand2_long_series_nmos.sh`` applies it to a copy of the project, checks that
exactly one device line changed, characterises the faulty nand2_1, and reports the shift of every
timing table entry at the grid points that both libraries share. Every A-Y ``cell_fall`` entry
must move past the arc bound. Rise entries that move past it are a measured miss of the
expectation that only the fall arc moves, and stand in ``signoff/pending`` with their cause.
