Design review
=============

The plan was reviewed twice before it was built. The first review found nine faults, which the
architecture took up; the second found four cases, which reached the project with the cell work. Two
later reviews, of the revised wire and ring design and of the per-state tables and the ring flow,
numbered their findings 14 to 23, and the review draws of random trees and of one reviewer's wire
cases and the SPEF that the flow writes gave findings 29 to 36. Faults found in use are listed
last, by the number of the issue that reported them.
This page keeps the project's account of each finding as its part is built: the failing case, how
bad it is, what was done or why nothing was, and the test or run that covers it. A part that is not
built yet stands in ``signoff/pending`` with its reason.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Plain and extracted libraries of one corner share a folder, so each sign-off judges the
       other kind's tables, and a cell dropped from one vanishes from both.
     - high
     - Libraries, cell lists and run folders are keyed by corner and netlist kind
       (``build/lib/tt_025C_1v80-plain/``); each configuration names its own library.
     - the unit test of the configuration keys; CI runs ``hd_tt_plain`` and ``hd_tt_extracted``,
       each on its own library (``build/lib/tt_025C_1v80-plain/`` and ``-extracted/``).
   * - 2
     - The nand2_1 fault looks for an nfet whose drain is Y and gate A, which the kit does not
       have (X3's source is Y), and the longer channel also slows the rise arcs.
     - high
     - The patch picks the one nfet with gate A and a drain or source on Y. The fault test checks
       that exactly one device line changed and reports every entry's shift; moved rise entries
       are a listed miss.
     - the ``[[fault]]`` of ``hd_tt_plain``; ``tests/faults/nand2_long_series_nmos.sh``
   * - 3
     - A negated Padé denominator or residues taken at p crash the wire bench instead of failing
       on a value.
     - high
     - An order is accepted when the next Hankel system is singular, so a single RC is accepted
       at *q* = 1. The bench judges a net with no stable order by its *q* = 1 figures, prints
       ``inf`` for a model that never crosses half the step, and exits non-zero only when a tool
       or an input fails. Ĵ is evaluated as N(s) / D(s), so residues at p divide by the
       denominator at its own roots, which is zero or within rounding of it. The bench prints the
       energies that follow, far off where finite and ``inf`` where the division is by an exact
       zero or the energies never settle, and ``wire_energy`` fails on them.
     - the unit test of a single RC; ``tests/faults/pade_denominator_negated.sh``, in which
       ``icorra wire`` stops naming the net and the bench prints ``inf``; the ``[[fault]]``
       entries of ``signoff/wires.toml`` for the negated denominator and for residues at p, each
       caught on ``wire_energy``
   * - 4
     - The order rule allows about 0.5% on the total energy of Fig. 3, against a 0.1% row.
     - high
     - *q* may reach the network's number of reactive elements, at most 20, and each model is
       fitted at 32 + 8\ *q* digits. The energies' order also needs the total within 0.01% of
       ½ · ΣC · VDD² (finding 30).
     - the unit test that repeats every driver's model of a twelve-node tree at twice the digits;
       the unit test of the energy rule just past each of its limits; the ``fig3`` bench rows of
       ``signoff/wires.toml``, where the RLC tree settles at *q* = 13 of 19 with its total 0.0025%
       from ½ · ΣC · VDD²
   * - 5
     - Ring stages reach past the kit's grids, and OpenSTA's extrapolation there misses ngspice
       by 15% in delay and 36% in transition.
     - high
     - The load axis is extended to max_capacitance before refinement, and ``icorra check``
       fails a library whose max_capacitance passes a table's last load. The extension to the
       rings' loads and slews is not built yet.
     - unit tests of the extension and of ``icorra check``; ``make lib``
   * - 6
     - ABC cannot map onto the six named cells, which hold no inverter.
     - high
     - inv_1 is characterised with the first cells.
     - ``make mapping`` in CI maps two designs with ``abc -liberty`` onto the seven-cell library;
       the unit test on a library without inv_1 holds that ABC aborts
   * - 7
     - With SPEF capacitance read in pF, the closed ring never completes its periods and the
       bench errors instead of failing on a value.
     - high
     - not built yet
     - not built yet
   * - 8
     - A ring that needs a cell left out of the library cannot link.
     - medium
     - not built yet
     - not built yet
   * - 9
     - Through ``.lib``, ngspice start-up alone breaks the CI budget.
     - medium
     - The corner's section is written into each deck as parameters and direct includes, and a
       whole sweep runs in one process.
     - the CI time on two cores, written in the closing note of each issue that adds a flow

Second review
-------------

The second review worked from the plan alone. Each case was run in its shortest form; the decks
are in ``tests/cases/review/``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - failing case
     - measured
     - status
   * - 1
     - The five-section ladder puts about a tenth of the energy in a strong driver, and a bench
       whose reference is the same ladder cannot see it.
     - ``ladder_sections.sp`` on 5 mm of met1 (4464 Ω, 423.7 fF) with a 10 Ω driver: the driver
       takes 10.7% with five sections and 1.70% with 1000, and the five-section wire energy is
       9.1% low on the bench's floor. At 100 Ω and 1 kΩ it is 6.4% and 2.3% low. Fifty uniform
       sections are within 0.6%, two hundred within 0.07%, and the delay moves by less than 0.1%.
       A five-section ladder graded 1:2:4:8:16 toward the driver cuts the error to 1.2% but moves
       the delay by 1.5%.
     - The case holds. A wire is now cut into up to eight segments whose lengths double from the
       driver, until the modal delay and driver energy settle within 0.5%; the 10 Ω, 5 mm met1
       net takes seven, and the bench's reference line has 100 sections a segment, 700 on that
       net. Its delay is within 0.172% of ngspice at each RC corner (``doc/results/wires.rst``).
       The bench's ``split_error_pct`` holds the wire's energy on each net to the finely divided
       line (``doc/results/wires.rst``).
   * - 2
     - The new-corner library and the rings use plain netlists, which lack the layout's
       capacitance, so OpenSTA and ngspice can agree while both are wrong.
     - ``inv1_extracted.sp`` at tt, 1.6 V, 85 °C: a Magic extraction of inv_1 is 4 to 14 ps slower
       than the kit netlist, which is 1.6 to 1.9% at 50 fF, 8 to 14% at 5 fF and 27 to 46% at
       0.5 fF. About half comes from the drain and source geometry, half from the wiring.
     - The case holds, and at light loads it is larger than stated. The delivered library at
       tt_085C_1v60 comes from extracted netlists, is what ``make`` builds, and is signed off by
       ``signoff/hd_new_extracted.toml``, with the plain library kept for the locked checks.
       ``icorra contrast`` sets the two against each other per arc class: at 10 ps and 0.5 fF the
       extracted inv_1's rise delay is 46.4% longer, and the library's median is 12.3% for rise
       delays (CI run of commit 7ec9c88). Not built yet: the ring CSV from extracted cells.
   * - 3
     - A SPEF net carries no driver, so the pin becomes an ideal source and its first wire
       resistor is reported as the driver.
     - ``spef_root.sp`` on the same net: from an ideal source at the pin the total is 0.9·½CV²
       and the first wire resistor takes 0.352 pJ, reported as the driver's; with a 2 kΩ driver
       ahead of the pin that resistor takes 0.137 pJ, the driver 0.417 pJ, and the delay rises
       from 716 ps to 1330 ps.
     - The case holds. ``icorra wire --spef`` places a driver resistance, a number or one from a
       written library's delay table, between the source and the driver pin, and stops naming
       the net without one. The wire bench holds one SPEF net, ``tests/cases/spef/bench_net.spef``
       through 500 Ω.
   * - 4
     - max_capacitance can allow loads past the end of the delay tables, where OpenSTA
       extrapolates.
     - In ``tt_025C_1v80-plain`` max_capacitance is 141.4 fF for inv_1 and 140.9 fF for nand2_1,
       inside the kit's last loads of 181.3 fF and 166.6 fF, so this library does not show it; a
       corner with stronger transistors would.
     - Fixed: the load axis reaches max_capacitance before refinement, and ``icorra check``
       fails any written library whose max_capacitance passes a table's last load.

Review of the revised wire and ring design
------------------------------------------

Findings 14 and 18 of this review are built. Findings 15 to 17 concern the ring flow and come with
it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 14
     - Fitted on its own, an internal branch current of 5 mm of met1 with a 10 Ω driver has a pole
       in the right half plane at every order, and a search of *n* by Padé fits would take hours.
     - high
     - Only the driver's current and the reported nodes' voltages are fitted, *n* comes from the
       double-precision modal solution, and *q* is at most 20. Every other branch current takes
       the driver's poles with a numerator that matches its own first *q* moments.
     - the unit test of the driver's model on that net at seven segments, stable at every order it
       solves from 1 to 20, and the segmentation test, which settles it at seven; the unit test of
       every resistor's energy on that net against the modal solution
   * - 18
     - The CI budget counted three libraries and four configurations.
     - medium
     - The whole CI is measured on two cores in each closing note.
     - the closing note of each issue that adds a flow

Review of the per-state tables
------------------------------

Findings 19 and 23 of the review of the per-state tables and the ring flow concern the cell
libraries and are built. Findings 20 to 22 concern the ring flow and come with it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 19
     - After ``write_sdf`` and ``read_sdf`` a tied mux2i_1 chain takes the default group's delays,
       because the unconditional ``IOPATH`` comes after the COND entries when the default group
       comes first, and overwrites them with no warning.
     - high
     - Every cell lists its conditional groups before the default group. OpenSTA 3.1.0 also
       merges the slews of the groups that constants disable into a tied stage's output, so
       ``tcl/time_chain.tcl`` switches those edges off with ``set_disable_timing``.
     - the unit test of the group order in ``tests/unit/test_units.cpp``; the chain tests of
       ``tests/unit/test_chain.cpp``, which hold a tied chain to the tables and to a fresh
       session that reads the written SDF within 0.1 ps, and show the round trip failing with the
       default group first and the slew of the other state without ``set_disable_timing``
   * - 23
     - A cell whose side states miss would stay in the library with its misses pending, and with
       every mixed ring holding all seven cells no ring would be left to test a conditional group.
     - medium
     - A cell whose groups still miss leaves the library and stands in ``signoff/pending`` by name
       with its measured error. Every group of the three libraries passes ``signoff``'s arcs
       check, so no cell has left it. The ring list, in which each cell appears in at least two rings
       and none needs all seven, comes with the ring flow.
     - the unit test "extracted mux2i_1 A1-Y rise holds both A0 states in the written library";
       ``signoff``'s arcs items of every conditional group in CI

Found by the review draws
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 29
     - With every leaf of a random tree reported, the order rule needed one order at which all
       leaf models were stable. Five of eight trees found none of 2 or more and fell back to
       Elmore for every leaf, marked only "not converged", and 92 of 124 leaves of a 484-node
       tree missed 5% or 2 ps.
     - high
     - Each reported node takes its own order by the rule on its own delay, on moments shared by
       all nodes of an order. A node that does not converge by the order limit is named on
       standard error with its last usable order and ``icorra wire`` exits 1; its delay is never
       printed, and the bench counts it instead of judging it (finding 35). A model that never
       crosses half the step no longer counts as agreeing with the next order.
     - the unit tests of the four leaves of ``tests/cases/tree500/tree500.sp`` and of all 201
       leaves against one ngspice run each; the two-node cases in both orders; the ringing line
       of ``tests/cases/wire_netlist/ringing_line.sp``, which must exit 1 naming its far node
   * - 30
     - Two successive usable orders of a node's model can agree on a wrong delay, since pole-zero
       pairs make the delays of successive orders rise in steps. On 60 random trees at review, 19
       leaves were 5 to 54% off and called converged, and on one RLC tree the energies counted as
       converged with their total 1.01% off ½ · ΣC · VDD².
     - high
     - An order is accepted when it, the next usable order and the one after agree in pairs, and
       the energies also need their total within 0.01% of ½ · ΣC · VDD². The wire bench holds 40
       generated RC and RLC trees with every leaf and resistor judged. Five generated RLC trees
       still had a converged leaf past 5% or 2 ps, so they left the bench and stand in
       ``signoff/pending`` by name with their errors, and the tree leaves and energies that do not
       converge stand there by tree and node.
     - the rule on hand sequences (a step, a sequence that agrees at once, an unstable order
       between agreeing ones, each pair just past its bound); the review's 135-node RC tree and
       five-section RLC tree against one ngspice run, with the stepped leaf beside another in
       both orders; the review's random RLC tree and the five trees left out, as listed misses
   * - 31
     - The energy deck stopped at ten times a sum of R · C and √(L · C) terms, which does not bound
       the decay 2L / R of a lightly damped branch. 5 Ω, 2 nH and 1 pF stopped at 497 ps with 1.155
       pJ of the 1.62 pJ of ½ · C · VDD², and on such a SPEF net the bench failed a correct model
       by 40%.
     - high
     - The stop time also covers ten times 2L / R of every inductive branch, 8 ns on this net, and
       every energy is integrated to nine tenths of the run too; a deck in which one grows by more
       than 0.01% over the last tenth fails, naming the net. The net is in the wire bench.
     - the stop time by hand; the net's deck in ngspice within 0.01% of ½ · C · VDD², and cut to
       497 ps failing; the settling check just past its limit on either of two energies
   * - 32
     - A SPEF driver pin without capacitance folded the first 1 kΩ resistor into the driver, which
       took 0.0264 pJ where the hand calculation gives 0.0025 pJ (wire share 18.5% printed, 92.3%
       true). The bench's reference was built from the same folded network and passed it, and
       ``--spef-out`` dropped the resistor and named an internal node as the driver pin.
     - high
     - A folded branch keeps its elements, and each resistor takes its part R / ΣR of the branch's
       energy, the driver's resistor first. The bench's reference of a SPEF net or netlist is built
       from the file's elements and matched to the model by resistor name. ``--spef-out`` writes
       every element behind the driver's resistor with the original pins. The net is in the wire
       bench, where its driver takes 0.002485 pJ and the wire 92.33%.
     - the net's three energies against the hand values and its SPEF read back to the same
       delays; ``tests/faults/spef_driver_folded.sh``, whose copy folds the resistor again and must
       fail the bench on an energy and on the split
   * - 33
     - The driver current's poles and residues were printed at the energies' order. A series RLC
       of 10 Ω, 1 nH and 1 pF printed one real pole with 180 mA at t = 0, where the current starts
       at zero and peaks near 45 mA.
     - medium
     - The driver's current takes its own order by the rule on the times at which it has carried
       10%, 50% and 90% of its charge, and its poles and residues are printed only at that order,
       or the report says that it did not converge.
     - the series RLC against its closed-form pair and peak; a single RC's charge times; the
       report of a current that did not converge
   * - 34
     - ``--load 50`` with ``--spef`` was accepted and ignored (26.9 ps either way, 52.2 ps with the
       load placed), as were ``--load`` and ``--vdd`` with ``--netlist`` and ``--width -1`` with
       ``--layer``, and an unsettled segmentation printed its figures and exited 0.
     - medium
     - The options of a layer wire are refused by name with a netlist or SPEF net, a value that is
       zero, negative or no number is refused by name, and an unsettled segmentation exits 1 and
       counts in the bench's ``unconverged_count``.
     - command-line tests of each refused option, a zero, a negative and a garbled value and the
       unsettled segmentation; the bench's count with an unsettled segmentation
   * - 35
     - The ``residues_at_p`` fault was caught only because every bench run gave no value, an
       ``inf`` voiding the run, while the energies of the nets that did settle lay far past 5%.
     - medium
     - The bench prints an error only for a node or net that converged, and the q = 1 figures of
       a net whose driver's current is stable at no order, and prints ``unconverged_count``, held
       to zero by the project's own row ``unconverged``. Under the fault no energies balance, so
       none converge, and ``wire_energy`` still fails for want of a value rather than on one; the
       count rises from 27 to 85, but its row already fails on the unconverged tree leaves, so it
       cannot be the fault's row. ``signoff/pending`` lists this.
     - the ``[[fault]]`` entry of ``signoff/wires.toml``; the unit tests of the printed figures and
       of the count
   * - 36
     - The SPEF that the flow's gcd writes through OpenRCX (504 nets, ``PIN_CAP NONE``, names mapped
       and escaped, coupling capacitors) was refused on 114 nets, the clock net among them, because
       a load pin without capacitance ended the tree. The same header means that the receivers'
       pin capacitance is not in the file, and icorra left it out without a word.
     - high
     - A subtree without capacitance hangs from the node it leaves, with that node's voltage and
       no energy, and a bare node is still refused with its line where two subtrees hold
       capacitance or one hangs from inside a series branch. ``--liberty`` gives each receiver
       whose cell ``*D`` names its pin capacitance, and the report says when it is left out. All
       504 nets are read.
     - every net of a trimmed copy of the flow's SPEF read; four of its nets, two also with their
       receivers, in the wire bench; a hanging pin against its parent's delay; a receiver against
       the library's value and a hand net; the forks that are still refused

Found in use
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - issue
     - failing case
     - severity
     - fix
     - covered by
   * - 43
     - OpenSTA timed a nine-stage nand2_1 chain, each stage loaded by 47 inputs, 10.5 to 11.6% fast
       in all four libraries, since tables built on a ramp miss a gate's tail.
     - high
     - Decks drive a gate's output edge.
     - row ``loaded_chain``
   * - 44
     - No written cell carried the kit's footprint, power-down function or inputs' clock and
       max_transition.
     - low
     - The writer takes them from the kit's Liberty.
     - the unit test of the four libraries' attributes
