Wires
=====

icorra reduces an on-chip wire to a model of a few poles by moment matching, as Section 3 of
"Power Analysis of VLSI Interconnect with RLC Tree Models and Model Reduction" describes. From that
model it gives the 50% delay of the wire's far end, the energy of each resistor by residues
(Theorem 2 of the paper), and the split of the net's energy between driver and wire. A net comes
from a layer of the kit's technology LEF, from a SPICE netlist, or from a SPEF file with a driver
resistance. The wire bench holds each model's delay and energies to ngspice transients, and the
``fig3`` bench holds the energy balance of the paper's RC and RLC trees of Fig. 3.

Networks
--------

A network is an RLC tree. Node 0 is an ideal voltage source that steps from 0 to the amplitude
at time 0. Every other node has a capacitance to ground and one branch from its parent, with a
resistance and an optional inductance. Nodes are numbered so that a parent comes before its
children, and branch *k* ends at node *k* + 1. The first branch, the only one at the source,
stands for the driver, as R1 does in the paper's Fig. 3. Values are held in ohms, henries, farads
and volts.

Layer data
----------

The resistance and capacitance of a wire come from the kit's technology LEF,
``libs.ref/sky130_fd_sc_hd/techlef/``. For a layer of width *W* (the layer's ``WIDTH`` unless
another is given), resistance per length is ``RPERSQ / W`` and capacitance per length is
``CPERSQDIST · W + 2 · EDGECAPACITANCE``. The reader takes li1 and met1 to met5, each of which
must give all four values, and checks that the ``UNITS`` block says picofarads and ohms.

.. list-table::
   :header-rows: 1

   * - RC corner
     - ``SIGNOFF_RES`` and ``SIGNOFF_CAP``
     - file
   * - rc_typical
     - ``typ``
     - ``sky130_fd_sc_hd__nom.tlef``
   * - rc_low
     - ``low``
     - ``sky130_fd_sc_hd__min.tlef``
   * - rc_high
     - ``high``
     - ``sky130_fd_sc_hd__max.tlef``

The two words must be equal. The kit's three files differ only in ``RPERSQ`` and via resistance,
so the corners move a wire's resistance and leave its capacitance unchanged. At its own width,
1 mm of met1 has 892.9 Ω and 84.7 fF at rc_typical.

Ladders
-------

A wire of a layer, width and length becomes a ladder. The driver's resistance runs from the
source to the wire's near end, the wire is cut into *n* segments, and a receiver's input
capacitance is added at the far node. Each segment is five π sections, and each section carries a
fifth of the segment's resistance and puts half of its capacitance at each end. Segment lengths
double from the driver end, so the shortest segment, of length *L* / (2\ :sup:`n` − 1), touches
the driver.

With one segment, the near node holds a tenth of the segment's capacitance and charges through
the driver alone, which gives a strong driver too much of the energy. *n* therefore rises from 1
until the far node's 50% delay and the driver's energy change by less than 0.5% from *n* to
*n* + 1, and is at most 8. Both figures come from the full-order modal solution of the ladder, so
the choice of *n* does not depend on the Padé code. Where the figures never settle, the ladder has
eight segments, the report says "not settled", ``icorra wire`` names the net on standard error
and exits 1 as it does for an order that does not converge, and the bench counts it in
``unconverged_count`` (design review, finding 34).

The modal solution writes the node equations as C v′ = −G v + g u, transforms them to the
symmetric matrix C\ :sup:`−1/2` G C\ :sup:`−1/2`, and takes all its eigenvalues. Each node voltage
is then the amplitude times 1 − Σ a\ :sub:`i` e\ :sup:`−λi t`, its 50% delay follows by bisection,
and a resistor's energy is the double sum over modes of a\ :sub:`i` a\ :sub:`j` / (λ\ :sub:`i` +
λ\ :sub:`j`), scaled by V² / R. It takes RC networks only.

Netlists
--------

``icorra wire --netlist FILE`` reads a network from a SPICE netlist of R, L and C elements and one
source, ``Vname node 0 VALUE`` or ``Vname node 0 DC VALUE``, whose value is the step's amplitude. A
source written as a deck writes a step, ``pwl(0 0 T VALUE)`` with T of at most 1 ps, is read as a
step of VALUE. The moments are those of a step, so a slower rise, a PWL of other points and any
other waveform are refused with a message that says so. The first line is the title. Capacitors run
from a node to ground and add up on one node. A subtree that holds no capacitance carries no
current, so each of its nodes takes the voltage and delay of the node it hangs from, and its
resistors take no energy; a leaf without capacitance and a chain of such nodes are the usual cases
(design review, finding 36). A node without capacitance is merged into its neighbour through the
series branch when exactly one of its subtrees holds capacitance and none hangs from it without,
which also joins a resistor and an inductor in series into one branch. Otherwise it is rejected
with the line of the element into it: with two subtrees that hold capacitance it is a branch point
with no node equation, and a subtree hanging from inside a series branch would need a voltage that
the branch does not model. The branch keeps the elements that
it folds, in order, with the nodes between them. Every element carries the branch's current, so
each resistor takes its own part R / ΣR of the branch's energy, and a driver pin without
capacitance never moves the first wire resistor into the driver (design review, finding 32). A loop, a floating node, a second
source, a non-positive value, a source that drives more than one branch, and a malformed line each
stop the reader with a message that names the file and the element or node.

Moments
-------

Differentiating Kirchhoff's voltage law around each branch gives equation (7) of the paper with
branch currents as unknowns, T j + W j′ + U j″ = b, where W = diag(R), U = diag(L) and b is the
derivative of the source on the driver. For a step, equations (10) to (12) give the moments of
every branch current:

    M\ :sub:`0` = T\ :sup:`−1` B,  M\ :sub:`1` = −T\ :sup:`−1` W M\ :sub:`0`,
    M\ :sub:`i` = −T\ :sup:`−1` (W M\ :sub:`i−1` + U M\ :sub:`i−2`).

In a tree, T\ :sup:`−1` y needs no matrix. A value per node is summed along each path from the
source, and that value times the node's capacitance is summed up each subtree into the branch
above it. M\ :sub:`0` of each branch is therefore the amplitude times its downstream capacitance.
The moments of a node's voltage follow from V(s) = U(s) − Σ (R\ :sub:`k` + s L\ :sub:`k`)
J\ :sub:`k`\ (s) over the branches on its path. icorra models s V(s) divided by the amplitude, whose
first moment is 1 and whose second is minus Elmore's time constant T\ :sub:`D`.

Padé models
-----------

Two kinds of model are fitted at an order *q*. The driver's current, the first branch, gets *q*
poles by equations (13) to (15). Multiplying out equation (14) and matching s\ :sup:`q` to s\
:sup:`2q−1` gives a Hankel system whose row *i* reads Σ\ :sub:`j` d\ :sub:`j` m\ :sub:`q+i−j` = −m\
:sub:`i`. Its solution is the denominator, the first *q* products of the denominator and the moments
are the numerator, the poles are the roots of the denominator, and the residues are N(p) / D′(p).
For an RC network the driver's current is a Stieltjes function of s, so these models are stable at
every order. Every other branch current takes the same poles, with a numerator of its own that
matches its first *q* moments (see Energy). The voltage of each reported node gets its own model by the same
equations, so that *q* = 1 is Elmore's model, with one pole at −1 / T\ :sub:`D` and a 50% delay of
ln 2 · T\ :sub:`D`. The branch moments of an order are computed once, and every model of that order
is fitted from them.

Moments are scaled by the time constant τ = −m\ :sub:`1` / m\ :sub:`0` and by m\ :sub:`0` before
the solve. Moments, the Hankel solve, the roots and the residues are computed with
Boost.Multiprecision on MPFR and Eigen at 32 + 8\ *q* decimal digits. The poles start as the
eigenvalues of the denominator's companion matrix in double precision and are refined together by
Aberth–Ehrlich steps in full precision, real starts kept real and complex ones in conjugate pairs,
until no root moves by more than 10\ :sup:`6−digits` of itself. When two roots meet, a step is not
finite, or 60 steps do not suffice, as for a repeated root, the poles are the eigenvalues of the
companion matrix in full precision, each polished by Newton's method. The Hankel system is singular
when its smallest pivot under full pivoting is below 10\ :sup:`−digits/2` of its largest, and the
model of that order is then not formed. A model with a pole at Re(p) ≥ 0 is unstable. A monic
polynomial whose roots all lie in the left half plane has every coefficient positive, so in the
order search a denominator of *q* ≥ 2 with a coefficient that is not positive marks the model
unstable before any root is found. The multiprecision code is the one translation unit
``src/wire/pade.cpp``.

Delay
-----

The 50% delay of a node is the first time at which its model's step response, Σ (r\ :sub:`i` / p\
:sub:`i`)(e\ :sup:`pi t` − 1), reaches one half. The response is scanned, and the first interval
that crosses is bisected. The scan covers the longer of fifty τ and twenty time constants 1 / \|p\|
of the slowest pole, in steps of a hundredth of τ or a twentieth of the period of the fastest
complex pole, whichever is shorter, and at most 200,000 of them. τ leaves out inductance, so an
inductive line can cross long after it. The unit test's ringing pair at −1e9 ± 1e11j s\ :sup:`−1`
crosses at 10.51 ps by its closed form, past fifty τ at 9.999 ps. A model that does not cross within
the scan has an infinite delay.

Energy
------

The energy of resistor *k* is R\ :sub:`k` ∫ j\ :sub:`k`\ (t)² dt. Branch *k*'s current is modelled
as N\ :sub:`k`\ (s) / D(s) on the denominator D of the driver's model, where N\ :sub:`k` is the
first *q* terms of D(s) times the branch's own moment series, so that the model matches its first
*q* moments. This is the Vandermonde solve for the residues written as a product, and it needs no
distinct poles. Fitting each branch on its own is not done, since internal branches of a long
ladder then have poles in the right half plane at every order (design review, finding 14).

By Theorem 2 of the paper, ∫ j² dt = Σ r\ :sub:`i` Ĵ(−p\ :sub:`i`) over the poles, with r\ :sub:`i`
= N(p\ :sub:`i`) / D′(p\ :sub:`i`) and Ĵ(−p\ :sub:`i`) evaluated as the rational function N / D, in
complex arithmetic. Poles closer than 1e-9 of the larger are taken as one repeated pole, whose term
is the residue of Ĵ(s) Ĵ(−s) there by Theorem 1, read from the series of (s − c)\ :sup:`m` Ĵ(s)
Ĵ(−s) about the cluster's centre c. N\ :sub:`k` is linear in the branch's moments, so icorra forms
once an order the quadratic form whose entries are the cross integrals of the numerators of unit
moment vectors, and each branch then costs *q*\ ² products at 32 + 8\ *q* digits.

The driver's energy is that of the first resistor of the first branch and the wire's is the sum
over every other resistor. For a step the resistors take ½ · ΣC · VDD² in all, and the report gives the model's total
against it. The lumped-capacitance estimate puts all of ½ · C · VDD² in the driver and none in the
wire. ``icorra wire`` reports the driver's, the wire's and the total energy, the wire's fraction of
the total beside the lumped estimate's 0%, the lumped estimate's driver energy with its error
against the model's, and each resistor's energy.

Order selection
---------------

Each reported node takes its own order. *q* rises from 1, and an order is usable for a node when
that node's model is stable. The node's *q* is the least usable order whose delay agrees with that
of the next usable order, which in turn agrees with the usable order after it, each pair within
0.5% or 0.2 ps, a tenth of the bench's bound. An order just below one whose Hankel system is
singular for that node is exact and is taken at once. *q* is at most the network's number of
reactive elements and at most 20, and orders up to two beyond that are formed only to confirm one
within it. An infinite delay agrees with no other, so a model that never crosses half the step
cannot settle an order.

One agreement is not enough (design review, finding 30). Pole-zero pairs make the delays of
successive orders rise in steps, and two orders on one step agree on a wrong value. Leaf n107 of
the review's 135-node RC tree gives 140.314 ps at *q* = 2, 140.325 ps at *q* = 3 and 153.931 ps
at *q* = 4 against ngspice's 153.320 ps. A rule of one agreement took *q* = 2, 8.5% low, and the
rule of two takes *q* = 4.

A rule over all reported nodes at once fails on large trees (design review, finding 29). Per-node
Padé models of an RC tree are not always stable, and on the 201 leaves of
``tests/cases/tree500/tree500.sp`` the shared rule found no order above 2 that was usable for all of
them together. It left every leaf at an unconverged *q* = 2, and 22 leaves missed 5% or 2 ps. With
an order per node, every leaf settles between *q* = 2 and 6 and meets the bound. The results page
gives the runs.

A node that meets neither condition by the limit has not converged. ``icorra wire`` then names it
on standard error with its last usable order and exits 1, and the report gives its Elmore delay but
no 50% delay.

The driver's current and the branch energies on its poles take an order of their own by the same
search. An order is usable when the driver's model is stable and gives every energy as a finite
number. Its energies agree with another order's when every resistor's energy lies within 0.5% or
0.002 pJ of the other's, and the accepted order's energies must also total within 0.01% of ½ · ΣC
· VDD². That balance holds exactly for any RC or RLC tree stepped from rest, since every current
is zero at the end, and it keeps a sum of many resistors from drifting where each one alone would
pass. Energies that never settle are reported with their last usable order, and ``icorra wire``
exits 1. When no order of the driver's current is stable, it stops with an error that names the
net, and when the stable orders never give every energy as a finite number it says so.

The driver's current as a waveform takes an order of its own by the same rule on the times at
which it has carried 10%, 50% and 90% of its final charge, each pair within 0.5% or 0.2 ps. The
energies alone cannot choose it, since the total energy of an RLC tree does not depend on L. A
series RLC of 10 Ω, 1 nH and 1 pF once printed its current at the energies' *q* = 1, one real
pole at −1e11 s\ :sup:`−1` with 180 mA at t = 0, where the current starts at zero and peaks at
45.4 mA (design review, finding 33). Its charge times now settle at *q* = 2, the pair −5e9 ±
3.1225e10j s\ :sup:`−1` of the closed form. The report prints the current's poles and residues
only at an order where the current converged, and otherwise says that it did not. This does not
change the exit status.

With inductance the driver's current is no longer a Stieltjes function, and its Padé models can be
unstable at some orders. Such an order is skipped, and the next usable order is the one compared.
Fig. 3's RLC tree has unstable models at *q* = 7 and 8, and its energies settle at *q* = 13 of at
most 19.

RLC trees are where the rule still fails. The early response of a lightly damped node can hold a
spike or a staircase that no usable order up to 20 resolves, and three or more low orders then
agree on a later crossing. Leaf n9 of the generated tree ``rlc_08`` rises to 1.34 V within 10 ps,
falls back below half the step and crosses again at 70 ps; orders 5 to 7 agree on 70.3 to 70.7 ps,
and ngspice's first crossing is at 6.92 ps. Such trees are left out of the wire bench (see
Generated trees).

Reference simulation
--------------------

``decks/wire_step.sp`` drives a network with the same step rising in 1 fs, at reltol 1e-6, and
measures each 50% delay with ``meas trig/targ`` from the source's half swing. Every element of each
branch is written in order, the resistors numbered ``r1``, ``r2`` and on and the inductors ``l1``
and on, so a folded branch keeps its nodes without capacitance. A branch that holds no elements of
its own, as in a ladder, is its resistor with its inductance behind it through an inner node. A
node whose name is no plain SPICE name, such as a SPEF pin ``u1:Y``, is written as ``nodeN_``
after its number. The maximum step is a five-hundredth of the largest time scale of the
measured nodes, and without energies the stop time is four times that scale. A node's time scale is
its Elmore time constant, since an RC tree's 50% delays lie below it, plus the root of L times the
downstream capacitance of each inductive branch on its path.

A resistor's energy is the integral of (v\ :sub:`a` − v\ :sub:`b`)² / R, a ``let`` vector of the
node voltages across it, by ``meas tran integ``. The deck either integrates every resistor,
``energy0`` for the driver and ``energyK`` for the resistor after it, or the driver as
``driver_energy`` and the sum over every other resistor as ``wire_energy``. With energies the stop
time is at least ten times the larger of two bounds. Σ (R · downstream C + √(L · downstream C))
over the branches bounds the slowest RC mode's time constant, and 2L / R of the least damped
inductive branch is the time constant of a series RLC's ringing envelope, whose energy decays
with L / R. Ten of either leave e\ :sup:`−20` of the energy out. The first bound alone stopped the
review's 5 Ω, 2 nH and 1 pF at 497 ps with 1.155 pJ of the 1.62 pJ of ½ · C · VDD² (design review,
finding 31), and the stop time is now 8 ns. Each energy is also integrated to nine tenths of the
run as ``early_energyK``, and a deck in which any energy grows by more than 0.01% of its value over
the last tenth fails, naming the net. That check stands behind the bound, since a mode of a tree
can be less damped than any one of its branches.

The wire bench runs two decks for a net of a layer. The model's own network, with every resistor
integrated, tests the reduction alone. The finely divided line, which has the model's segments with
100 π sections each, gives the far node's delay and the wire's energy, so those errors cover the
segmentation and the reduction together. A SPEF net or a netlist is its own reference for all three,
and its deck is built from the file's elements as read, each capacitor and resistor on its own
behind the driver's resistor, with the receivers' capacitance where the net takes it, not from the
folded network that the model is fitted on. The bench
matches each resistor of the file to the model's resistor of the same name; a resistor that the
model lacks counts as no energy from the model, and a model resistor that the file lacks is judged
against none. A fault that folds a resistor into the driver again therefore fails on values
(finding 32).

SPEF nets
---------

``icorra wire --spef FILE --net NAME`` reads one ``*D_NET`` of a SPEF file (IEEE 1481). The reader
honours every unit that the standard allows in the header, ``*T_UNIT`` in NS or PS, ``*C_UNIT`` in
PF or FF, ``*R_UNIT`` in OHM or KOHM and ``*L_UNIT`` in HENRY, MH or UH, each with its multiplier,
and resolves ``*NAME_MAP`` indices in nets, pins and nodes. It takes ``*PORTS``, and within a net
``*CONN``, ``*CAP``, ``*RES``, ``*INDUC`` and ``*END``. A pin of ``*CONN`` may carry ``*C``,
``*L``, ``*S`` and ``*D``, ``*CONN`` may give internal nodes' coordinates in ``*N`` entries, and a
``*D_NET`` line may end in a ``*V`` routing confidence. The reader records the load of ``*L`` and
the cell of ``*D``, which the network does not use, and sets the rest aside. Any other keyword, a
reduced net (``*R_NET``, ``*D_PNET``), a min:typ:max triplet, a line with fields missing or
unreadable, or a net without ``*END`` stops the reader with the file and the line. A net that the
file lacks stops it with the file and the net.

A receiver's input capacitance is not part of a SPEF net, and a file whose ``*DESIGN_FLOW`` says
``PIN_CAP NONE``, as OpenRCX writes, gives its load pins no capacitance at all, so such a pin hangs
from the node before it. With ``--liberty LIB``, each load pin of an instance whose cell ``*D``
names takes the ``capacitance`` of its pin, the part of its name after the delimiter, from that
cell of LIB, and a cell or pin that LIB lacks stops the command with its name. Ports and pins
without ``*D`` take none. The report says how many load pins took a receiver and how much, or,
without a library, that the receivers' pin capacitance is left out and how many load pins hold no
capacitance in the file. ``--spef-out`` writes the net without the receivers, which OpenSTA adds
from its own library.

A SPEF net holds the wire and not its driver (design review, finding 12). The driver pin, an ``*I``
pin of direction O or a ``*P`` port of direction I, keeps its own capacitance, and icorra places a
driver resistance, the element ``driver``, between the source and that pin. A driver pin without
capacitance folds into the branch of the first wire resistor, which keeps both elements apart, so
the review's net ``tests/fixtures/wire_review/driver_pin_without_capacitance.spef`` behind 100 Ω
gives the driver 0.002485 pJ, R1 0.02485 pJ and R2 0.005063 pJ, a wire share of 92.33%, as the
review's hand calculation does (0.00249, 0.0249 and 0.00506 pJ). The copy of
``tests/faults/spef_driver_folded.patch``, which folds the two again, gives the driver 0.02734 pJ
and the wire 15.62%. The other pins of ``*CONN`` are the loads and are
reported in their order. A coupling capacitor is grounded at its node on the net, and the report
counts them. The driver resistance is a number, ``--driver OHM``, or comes from a written library's
tables, ``--liberty FILE --driver-cell CELL --driver-pin PIN --driver-edge rise|fall --driver-slew
PS``. The latter takes the cell's ``cell_rise`` or ``cell_fall`` table of its default timing group
from the related pin, interpolates it linearly in slew at each load of its index, fits a
least-squares line over the loads, and divides the slope by ln 2, since a step through a resistor
reaches half its swing on a lumped load at ln 2 · R · C. A slew outside the table's index is an
error. Without either, ``icorra wire`` stops with "net NAME of FILE holds no driver".

``--spef-out FILE`` writes the network that was modelled, without its driver, as one ``*D_NET`` in
``*C_UNIT 1 FF`` and ``*R_UNIT 1 OHM`` with ``*CONN``, ``*CAP``, ``*RES`` and, where a branch has
inductance, ``*INDUC``. A layer wire's driver pin is ``driver:Y`` and its load pin ``load:A``
unless ``--spef-driver-pin`` and ``--spef-load-pin`` name others, and internal nodes are named
``NET:K``, the form that OpenSTA takes. A net read from SPEF keeps its own pins and node names. Every
element behind the driver's resistor is written, and the driver pin is the node behind that
resistor, so a driver pin without capacitance is written with no ``*CAP`` entry and the first wire
resistor after it. The elements that hang without capacitance are written too, each reported pin
among them under its own name. Reading the written net back with the same driver resistance gives
the same network and the same delays.

Wire bench
----------

``icorra wire bench`` is the ``[[bench]]`` named ``wire`` in ``signoff/wires.toml``. It reads the
net list ``tests/cases/wires.toml``, takes the RC corner from ``SIGNOFF_RES`` and ``SIGNOFF_CAP``
and the amplitude and temperature from ``SIGNOFF_VDD`` and ``SIGNOFF_TEMP``, models each net,
runs the reference decks on the job pool, and prints one line per value:

.. list-table::
   :header-rows: 1

   * - printed name
     - value
     - row
   * - ``delay_error_pct``
     - 100 · \|model − ngspice\| / max(ngspice, 40 ps), for the far node of a layer wire against
       the finely divided line, and for each load pin of a SPEF net and each leaf of a netlist
       against its own network
     - ``wire_delay``, locked
   * - ``energy_error_pct``
     - 100 · \|model − ngspice\| / max(ngspice, 0.4 pJ), for each resistor against the model's own
       network
     - ``wire_energy``, locked
   * - ``split_error_pct``
     - the same for the wire's energy, per net, against the finely divided line, or a SPEF net's or
       netlist's own network
     - ``wire_split``, locked
   * - ``unconverged_count``
     - reported nodes, nets' energies and segmentations that did not converge by their limits,
       once a run
     - ``unconverged``, the project's own, at most 0

``signoff`` holds every error to its locked row of 5%, which the floors make 5% or 2 ps and 5% or
0.02 pJ. A node or a set of energies that did not converge prints no error and is counted in
``unconverged_count`` instead, so that the run keeps every value that did converge. On a net whose
driver's current is stable at no order the *q* = 1 figures are judged, so that a planted fault in
the Padé solve fails on a value, and are counted as unconverged too. A figure that is not finite,
such as the delay of a *q* = 1 model that never crosses half the step, is left out, and its node or
net is already counted. The bench exits non-zero only when a tool or an input fails. Each net's
segmentation, orders, poles, residues, energies and delays are written to
``build/wire/CORNER/models.txt``, a table of each net's figures to ``build/wire/CORNER/bench.txt``,
each reported node with its order and error to ``build/wire/CORNER/nodes.txt``, and each resistor's
energies to ``build/wire/CORNER/energies.txt``. An unconverged node or net keeps the figures of its
last usable order in these tables. The net table also gives the wire's fraction of the energy from
the model and from ngspice, and the lumped estimate's error in the driver's energy against
ngspice's.

.. list-table::
   :header-rows: 1

   * - key of ``[[net]]``
     - meaning
   * - ``name``
     - the net's name, unique in the list
   * - ``layer``
     - li1 or met1 to met5
   * - ``width_um``
     - width, by default the layer's ``WIDTH``
   * - ``length_um``
     - length
   * - ``driver_ohm``
     - driver resistance
   * - ``load_ff``
     - receiver capacitance at the far node, by default 0
   * - ``spef``, ``net``
     - a SPEF file and its net, in place of ``layer``, ``width_um``, ``length_um`` and ``load_ff``
   * - ``liberty``
     - with ``spef``, a written library whose pin capacitance the receivers take
   * - ``netlist``
     - a netlist of R, L, C and its own step source, alone beside ``name``; every leaf is reported

Generated trees
---------------

Beside the layer wires, the bench's SPEF net, the review's SPEF net whose driver pin has no
capacitance and lightly damped series RLC from ``tests/fixtures/wire_review/``, and four nets of the
flow's gcd from ``tests/fixtures/flow_gcd/``, two of them also with their receivers from the
written tt_025C_1v80 library, the list holds trees that ``tests/cases/trees/generate.py``
wrote once with the fixed seed 35, by ``python3 tests/cases/trees/generate.py tests/cases/trees``:
30 RC trees ``rc_01`` to ``rc_30`` and 15 RLC trees ``rlc_01`` to ``rlc_15`` of 10 to 200 nodes,
each behind a 1.8 V step. Each tree takes a reach, and a node hangs from one of the last *reach*
nodes before it, so a reach of 1 gives a line and a large reach a bushy tree.

.. list-table::
   :header-rows: 1

   * - element
     - RC trees
     - RLC trees
   * - driver resistance
     - 10 Ω to 2 kΩ
     - 10 Ω to 2 kΩ
   * - branch resistance
     - 5 to 400 Ω
     - 2 to 150 Ω, with 0.1 to 2 nH in series
   * - node capacitance
     - 0.5 to 20 fF
     - 0.5 to 20 fF

Values are drawn evenly on a logarithmic scale. A tree carries ideal elements and its own step, so
no RC corner bears on it, and the bench runs the trees at the typical RC corner alone. Every leaf's
delay and every resistor's energy is judged against one ngspice run of the tree, which the far node
alone would not show (design review, finding 30). Five RLC trees, ``rlc_02``, ``rlc_07``,
``rlc_08``, ``rlc_09`` and ``rlc_15``, have a converged leaf past 5% or 2 ps of ngspice. A model
that misses is left out, so these five stand in ``tests/cases/trees_left_out.toml`` instead of the
bench's list, with their errors in ``signoff/pending``, and a unit test that may fail scores them.
The 21 leaves and 6 sets of energies of the other RLC trees that do not converge stand in
``signoff/pending`` by tree and node.

Fig. 3
------

The paper's Section 4 takes the RC tree of Fig. 3, ten resistors and ten capacitors behind a 3.3 V
step through R1, and puts an inductor in series with each resistor but R1 for its RLC tree. The
element values are in ``tests/cases/fig3_elements.toml``, and ``tests/cases/fig3_rc.sp`` and
``tests/cases/fig3_rlc.sp`` hold the two trees. Each capacitor C\ *k* sits at the far end of its
resistor R\ *k*, and the RLC tree writes L\ *k* behind R\ *k* through a node of its own.

The text of the figure names each element and its value but not the nodes it joins. icorra takes
R1 to R8 as one line from the source and R9 and R10 as an arm of two branches from the node of C1,
which is the tree that reproduces the paper's Table 4. The search behind it,
``tests/benchmark/fig3_topology.cpp`` (the target ``fig3_topology``, built on request), keeps each
capacitor at the far end of its resistor, computes the RC energies of every tree of the ten nodes
rooted at the node of C1 with the modal solution, and compares each resistor with Table 4's RC
column. Run at commit b9421ea, it found this tree alone within 0.0053 pJ of every printed value,
inside the rounding of Table 4's two decimals, and the next best 0.049 pJ away. The RLC tree on
the same topology gives Table 4's RLC column to its printed digits in ngspice, as the results page
shows.

``icorra wire fig3`` is the ``[[bench]]`` named ``fig3`` in ``signoff/wires.toml``. It reads both
netlists and checks each against the element list: every resistor and capacitor, and in the RLC
tree every inductor, must appear once with its value to 1e-9, the RC tree must hold no inductor, and
the step must be 3.3 V. A missing, repeated, foreign or changed element stops the bench with the file
and the element. It reduces each tree, runs the energy deck of each in ngspice, and prints

.. list-table::
   :header-rows: 1

   * - printed name
     - value
   * - ``rc_balance_error_pct``
     - 100 · \|ΣE − ½ · ΣC · VDD²\| / (½ · ΣC · VDD²) of the RC tree, from icorra at its reported
       *q* and then from ngspice
   * - ``rlc_balance_error_pct``
     - the same for the RLC tree

Energies that do not converge print ``inf``. The bench simulates no corner, since the trees carry
fixed values, but ``signoff`` starts it once for each corner of the configuration at the same time,
so a start with ``SIGNOFF_CORNER`` set runs its decks in ``build/run/wire-fig3-CORNER``. It writes each tree's model to ``build/wire/fig3/models.txt`` and a table of each
resistor's energy from ngspice, from icorra at *q* = 2, 6 and 9 (``--orders``) and at the reported
*q* to ``build/wire/fig3/energies.txt``, with the stability of each fixed order.

Wire share behind a cell
------------------------

``icorra wire share`` repeats the experiment of the paper's Table 3 on cells of a written library.
For each driving cell, layer, length and output edge it gives the wire's share of the energy,
E\ :sub:`wire` / (½ · ΣC · VDD²) with ΣC the wire's capacitance and the far-end load, three ways.
The model takes the driver resistance from the library as ``--liberty`` does above and reduces the
layer wire as ``icorra wire --layer`` does. ngspice then runs the finely divided line on the model's
segments twice, once behind that resistance with ``decks/wire_step.sp`` and once behind the cell
itself with ``decks/wire_cell.sp``. The second deck takes the cell's netlist of the corner and kind
as ``icorra char`` simulates it, drives its one input with a ramp of the given slew under the
library's thresholds, and integrates every wire resistor until twenty times Σ R · downstream C past
the ramp and a nanosecond more. The run fails when the far end has not then come within 0.1% of
VDD of its rail, and on any ngspice error or missing measurement, naming the deck. The far-end load
is the ``capacitance`` of ``--load-pin`` in the library. A cell with more than one input, a library
whose ``nom_voltage`` or ``nom_temperature`` is not the corner's, and a slew outside the table are
refused.

Commands
--------

.. list-table::
   :header-rows: 1

   * - command
     - result
   * - ``icorra wire --layer L --length UM --driver OHM [--width UM] [--load FF] [--res R --cap C] [--vdd V]``
     - the segmentation, the driver current's order, poles and residues, the energies and their
       split, and the far node's *q*, 50% delay and Elmore's ln 2 · T\ :sub:`D`; exit status 1 when
       a node, the energies or the segmentation did not converge
   * - ``icorra wire --netlist FILE [--node N ...]``
     - the same for a netlist, at the leaf of the largest Elmore delay, at the named nodes, or at
       every leaf with ``--node leaves``
   * - ``icorra wire --spef FILE --net NAME --driver OHM [--liberty LIB]``
     - the same for a SPEF net at each of its load pins, with the receivers' pin capacitance of
       LIB; the driver may instead come from ``--liberty`` with ``--driver-cell``,
       ``--driver-pin``, ``--driver-edge`` and ``--driver-slew``, as it may for a layer wire
   * - ``--deck FILE``, ``--energy-deck FILE`` or ``--spef-out FILE`` with any of these
     - also writes the reference deck of the model's network, the same deck integrating each
       resistor, or the network without its driver as SPEF
   * - ``icorra wire bench [--cases FILE] [-j N]``
     - the bench at the RC corner of the environment, ``typ`` when it is not set
   * - ``icorra wire fig3 [--orders 2,6,9]``
     - the balance of the two trees of Fig. 3 against ngspice, and the table of their energies
   * - ``icorra wire share --corner C --netlist K --liberty FILE --driver-cell CELL --driver-pin PIN --driver-slew PS --layer L --length UM --load-cell CELL --load-pin PIN``
     - the wire's share from the model, from ngspice behind the Liberty resistance and from ngspice
       behind the cell, with the lumped estimate's 0%, for every combination of the repeatable
       options; ``make table3`` runs the page ``doc/results/table3.rst``
   * - ``make wires``
     - ``signoff run signoff/wires.toml``
   * - ``make wire-fault``
     - the Padé and SPEF fold fault tests below

``--width``, ``--length``, ``--load``, ``--vdd``, ``--res`` and ``--cap`` describe a layer wire, and
with ``--netlist`` or ``--spef`` each is refused by name, since a netlist brings its own step and a
SPEF net its own wire and loads. Before, ``--load 50`` on a SPEF net was accepted and ignored, 26.9
ps either way where the load placed gives 52.2 ps (design review, finding 34). A length, width,
load, driver resistance or supply that is zero, negative or no number is refused by name too.

Faults and own checks
---------------------

Three deliberate test bugs are planted by ``signoff`` through the ``[[fault]]`` entries of
``signoff/wires.toml``, each in a copy of the project.

.. list-table::
   :header-rows: 1

   * - patch
     - bug
     - row that must fail
   * - ``tests/faults/pade_denominator_negated.patch``
     - the solved denominator coefficients are negated, so by Descartes' rule a model whose
       denominator had only positive coefficients gets a pole in the right half plane, the driver's
       current of an RC net is stable at no order, and the *q* = 1 model falls instead of rising
     - ``wire_energy``, on the *q* = 1 energies of nets whose driver's current is stable at no order
   * - ``tests/faults/residues_at_p.patch``
     - Theorem 2 evaluates the branch current at p instead of −p, so N(p) / D(p) divides by a
       denominator that vanishes at its own root
     - ``wire_energy``, which is given no value
   * - ``tests/faults/split_drops_wire.patch``
     - the split leaves out every wire resistor, so the wire's energy is zero
     - ``wire_split``

No energies under ``residues_at_p`` total within 0.01% of ½ · ΣC · VDD², so none converge and the
bench prints no ``energy_error_pct``. ``signoff`` fails ``wire_energy`` for want of a value, not on
one, and ``unconverged_count`` rises from 27 to 85 at the typical corner and from 0 to 24 at the
others (``signoff``'s fault run at commit d237c68). That count cannot catch the fault in a
``[[fault]]`` entry of its own while the unconverged tree leaves make its row fail without the
fault, and ``signoff/pending`` says so.

``tests/faults/spef_driver_folded.sh`` applies ``tests/faults/spef_driver_folded.patch``, with
which a folded branch forgets its elements, to a copy. The bench of
``tests/cases/wire_spef_fault.toml``, the review's net whose driver pin has no capacitance, must
pass on the clean binary and print a resistor energy and the split past 5% on the copy. Each fault
script builds its copy with ``tests/faults/patched_copy.sh`` through ccache, so only the patched
file is compiled again.

``tests/faults/pade_denominator_negated.sh`` applies the first to a copy and requires ``icorra
wire`` to stop with "no stable order up to q = 20" on the 10 Ω, 5 mm met1 net, and the bench to
exit 0, print no ``inf``, judge an energy past 5% and count the far node and the energies as
unconverged.

The unit tests compare a single RC with 0.693 · RC, its moments and ½ · C · V² in the resistor by
hand; hold M\ :sub:`0` of every branch of a twelve-node tree to the amplitude times its downstream
capacitance; hold the reduced delays of that tree to the modal solution, and its full-order poles
and delays to the modal ones to 1e-9; repeat every driver's model of the tree at twice the digits;
check the driver's model on the 10 Ω, 5 mm met1 ladder of seven segments at every order to 20; and
hold the segmentation's count limit, the delay floor, and the readers' errors. The order rule is
held on sequences by hand: a step of two agreeing wrong orders before the settled value, orders
that agree at once, an unstable order between agreeing ones, each pair of agreements just past
0.5% and 0.2 ps, a singular order after one and after two usable ones, and orders past the limit
that confirm one within it. Each of four leaves of the 500-node tree, and each of its 201 leaves,
lies within 5% or 2 ps of one ngspice run of the tree that measures them all, as does every leaf of
the review's 135-node RC tree and five-section RLC tree (``tests/fixtures/wire_review/``). A node's
order and delay are the same whether it is reported alone or with another, in either order, on the
twelve-node tree, on the review's stepped leaf n107 beside a leaf that settles at once, and on the
command line. The bench counts the ringing line's far node once and a single RC not at all, and
prints errors only for what converged. Two listed misses may fail: every converged leaf of the
review's random RLC tree, whose leaf n25 is 5.52% off, and every judged figure of the five
generated RLC trees left out of the bench. A
ringing pair whose crossing lies just past fifty τ gives the delay of its closed form, and the
ringing line of ``tests/cases/wire_netlist/ringing_line.sp``, whose stable models of orders 1 to 7
never agree and whose models from 8 to 20 are all unstable, makes ``icorra wire`` exit 1 naming its
far node. The deck of a netlist with a resistor and an inductor in series reads back as the same
network, and ngspice's delay on it lies within 0.5% of the model's.

For the repairs of findings 31 to 34, the stop time of the lightly damped series RLC is 8 ns by
hand and that of a two-node RC chain ten times its Σ R · downstream C; its energy deck integrates ½
· C · VDD² within 0.01% in ngspice, and the same deck stopped at 497 ps integrates less than 80% of
it and fails the settling check naming the net. The check is held just past 0.01% on either of two
energies and just inside it, with a missing, negative or non-finite measure failing. The series RLC
of 10 Ω, 1 nH and 1 pF settles its current at *q* = 2 on the pair of the closed form to 1e-9, its
model peaks at the closed form's 45.40 mA and 45.2 ps on a 5 fs grid, and it starts at zero; a
single RC's charge times are τ ln(10/9), τ ln 2 and τ ln 10; and the report prints no poles for a
current that did not converge. A folded branch gives its resistors 1/11 and 10/11 of its energy,
the driver's first, and a series list that does not add up fails. A deck built from a file puts the
driver's resistor first and keeps each capacitor. The review's SPEF net behind 100 Ω gives each
resistor's energy within 0.3% of the hand values and the wire share of 92.3%, and its written SPEF
keeps both resistors and pin u1:Y and reads back to the same network and delays. On the command
line, each refused option, a zero and a negative value, a value that is no number and the unsettled
segmentation of 5 mm of met1 behind 1 Ω fail by name.

For finding 36, a stub and a chain without capacitance hang from the node they leave, whose node
they locate, and their resistors come after the branches' with no energy; a fork with two
branches that hold capacitance, the same fork with a stub beside them, and a subtree hanging from
inside a series branch are refused with the line of the element into the node, in a netlist and in
SPEF. A SPEF load pin without capacitance has the delay of its parent node to 1e-12, its resistor
takes no energy, and its written SPEF reads back to the same delay. All 30 nets of the trimmed gcd
SPEF are read, 18 of them with a pin that hangs. The four mux2i_1 receivers of its net160 take the
S pin's capacitance that the library's text gives, the delays equal those of the file's net with
that capacitance placed by hand, and the clock net's clkbuf receivers fail naming the cell. On the
command line the report states the receivers' capacitance with and without a library, and a layer
wire refuses a library without a driver cell.

For the energies, a single RC of 1 Ω, 1 kΩ and 1 MΩ puts ½ · C · VDD² in its resistor to 1e-12.
The square integral of simple, double, triple, nearly repeated (0.5e-9 and 2e-9 apart, on either
side of the limit) and complex poles meets its closed form. Every resistor of a ten-node tree and of
the 10 Ω, 5 mm met1 net in seven segments lies within 5% at *q* = 1 and 1% at the reported *q* of
the modal solution, over the floor of 0.4 pJ, with the totals at ½ · ΣC · VDD². A tree of three
equal arms, whose modes repeat, is exact at its three visible poles. The energy rule is held just
past 0.5% and 0.002 pJ in both orders and just past 0.01% of the balance above and below it, with a
missing balance failing and orders that agree on a total off the balance passed over; the split
and the bench's choice of figures are held by hand,
and ngspice's integrals of each resistor, of the driver and of the wire on the ten-node tree meet
the modal solution within 0.1%.

The SPEF tests read one net written in pF and ns, in fF and µH, and in 10 fF, 0.5 kΩ and mH with a
name map, and require the same network from each; a garbled line fails with its number, a missing
net and a net with no driver pin fail by name, a coupling capacitor is grounded and counted, and the
written SPEF of a layer wire holds r · ℓ and c · ℓ of the layer. A ctest case reads that SPEF into
OpenSTA against ``tests/cases/spef/met1_chain.v``, two inv_1 of the project's library, and requires
the net annotated with no warning. The driver resistance of a written library is checked by hand
on ``tests/cases/driver/``, whose tables' corners all differ, off the grid in slew, in the last
interval and on a row, in two unit systems, with each edge giving its own value and a slew just past
either end failing. Through the command line, inv_1 of the committed tt_025C_1v80 library at 100 ps
drives the bench's SPEF net with 10797.4 Ω rising and 4883.25 Ω falling.

The Fig. 3 tests take a netlist that lacks C5, repeats R3, adds an element, changes R7's value, has
another step, carries inductors as the RC tree or lacks them as the RLC tree, and require each to
stop with the element named; a missing, garbled or repeating element list stops too. Both trees
balance within 0.1% at *q* = 1 and at the reported *q*. Every driver's model of the RLC tree, from
*q* = 1 to 19, keeps its poles, residues and energies at twice the digits, the orders 7 and 8 are
unstable and the rule settles at 11. A series RLC of 10 Ω, 1 nH and 1 pF has the poles and residues
of its closed form and puts ½ · C · VDD² in its resistor. One ngspice run of both trees finds the
RLC total within 0.01% of the RC total, R1 at Table 4's 2.53 and 2.09 pJ, and every resistor of the
reported models within 1% of ngspice over the 0.4 pJ floor, which the balance rows alone could not
show. Three starts of the bench at once, each with its own ``SIGNOFF_CORNER``, all succeed.

The wire share tests fill the cell deck of inv_1 on 100 µm of met1 and count its resistors and
integrals, take a buffer's rising output from a rising input, fail a missing library, cell, pin or
edge, a cell of two inputs, a slew past the index and a garbled, failed or unsettled ngspice output
with the deck's name, and hold a hand-made inverter behind a 5 kΩ wire and 100 fF to the
two-resistor split R\ :sub:`w` / (R\ :sub:`d` + R\ :sub:`w`) on each edge from the model and from
ngspice. The cell deck, with inv_1's transistors replaced by a switch and the driver resistance,
gives the resistor deck's share within 0.5%.
