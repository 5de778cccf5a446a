# icorra

icorra characterises sky130_fd_sc_hd cells with ngspice and writes NLDM Liberty that OpenSTA and Yosys read. It renders SPICE decks from templates in `decks/`, runs whole sweeps inside single ngspice processes on a pool of workers, caches every result under the SHA-256 of its deck, and measures delays, transitions, internal energy, pin capacitance, leakage and max_capacitance on the kit's table grids, refined where bilinear interpolation falls short. Every deck of `icorra char`, `verify` and `path` drives its input with the library's driver waveform, a gate's output edge scaled to each table slew, which the header's `normalized_driver_waveform` states and each sign-off configuration gives `signoff`. An arc with more than one side state gets a conditional timing group for each state, with `when` and `sdf_cond`, before its default group. To time tied side inputs in OpenSTA, switch off the edges that the constants disable with `set_disable_timing`, as `tcl/time_chain.tcl` does. Otherwise OpenSTA passes on the slew of another side state, and chains of tied a21oi_2 or xnor2_1 stages come out slower than the path bound allows. A library is named by its corner and netlist kind, `plain` for the kit's SPICE netlists or `extracted` for netlists that Magic extracts from the kit's layouts, such as `tt_025C_1v80-extracted`, at a corner that the kit ships or one that it does not, such as `tt_085C_1v60`, and holds inv_1, nand2_1, nor3_1, a21oi_2, xnor2_1, mux2i_1 and buf_8. The method is described in `doc/cells.rst`.

For on-chip wires, icorra builds RC ladders from the kit's technology LEF, or reads a netlist or a SPEF net with its driver resistance, reduces the network to a few poles by moment matching in variable precision, and gives the 50% delay of each load, each resistor's energy by residues and the split of the net's energy between driver and wire. The wire bench holds delays, energies and split to ngspice at three RC corners, with every leaf and resistor of 40 generated RC and RLC trees at the typical one, and counts the nodes and nets that do not converge, and the `fig3` bench holds the energy balance of the paper's RC and RLC trees of Fig. 3. The method is described in `doc/wire.rst`. Ring oscillators are not built yet (see `signoff/pending`).

## Set-up

On a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make` | installs the Debian packages that are missing, builds `icorra`, extracts the cells with Magic, and writes the delivered library `build/lib/tt_085C_1v60-extracted/sky130_fd_sc_hd__tt_085C_1v60.lib` |
| `make check` | also runs the unit tests under ctest, `signoff run signoff/wires.toml`, the Padé and SPEF fold fault tests, and for each of the four libraries below the second simulations of `icorra verify`, the mapping of `tests/cases/mapping/`, `signoff run` on its configuration, whose bench `chain` times a heavily loaded nand2_1 chain in OpenSTA against ngspice (`tests/benchmark/loaded_chain.sh`), and the error histogram of that run, then the comparison of the two libraries at tt_085C_1v60 and the nand2_1 fault test on the plain tt_025C_1v80 library |

Re-characterising at a corner that the kit does not ship is the project's main job, so `make` builds the library that the shuttle team uses, at tt_085C_1v60 from netlists that Magic extracts from the kit's layouts. These carry the layout capacitance that silicon has and the kit's SPICE lacks. `make` takes `CORNER`, `NETLIST` (`plain` or `extracted`) and `JOBS` (ngspice processes at once, by default all cores), and the other libraries are asked for by name.

| library | command | sign-off configuration |
|---|---|---|
| `tt_085C_1v60-extracted` | `make` | `signoff/hd_new_extracted.toml` |
| `tt_085C_1v60-plain` | `make CORNER=tt_085C_1v60 NETLIST=plain` | `signoff/hd_new.toml` |
| `tt_025C_1v80-plain` | `make CORNER=tt_025C_1v80 NETLIST=plain` | `signoff/hd_tt_plain.toml` |
| `tt_025C_1v80-extracted` | `make CORNER=tt_025C_1v80 NETLIST=extracted` | `signoff/hd_tt_extracted.toml` |

Each writes `build/lib/CORNER-NETLIST/sky130_fd_sc_hd__CORNER.lib`, and `make signoff` with the same variables runs its configuration. Any other corner within the kit's models and the 1.28 to 1.95 V of its shipped corners is built the same way with the seven cells, such as `make CORNER=tt_070C_1v70 NETLIST=extracted`; a `[[library]]` entry in `config/sky130_fd_sc_hd.toml` changes the cell list of one library. For such a corner `make signoff` writes `build/signoff/CORNER-NETLIST.toml` with `icorra signoff-config` and runs `signoff` on it. That configuration carries no locked limits of its own, and the two `tool:` items of an extracted library in `signoff/pending` are listed only for the committed configurations, so an extracted library at another corner can end `SIGNOFF FAIL` on them. Installing packages needs root.

`make example` writes `build/lib/tt_150C_1v80-plain/`, a worked example at 150 °C, outside -40 to 125 °C and therefore flagged as extrapolated. No locked configuration signs it off, and CI does not build it.

`lib/` holds the merged library of each configuration that CI signs off, as `make samples` copies it from `build/lib/`. Each file's `comment` names the commands that wrote it, and the `[[rebuilt]]` entry of its configuration compares it with the library just built.

## Tools

| tool | source | use |
|---|---|---|
| g++ 12, CMake, make, toml++, CLI11, OpenSSL, nlohmann-json, Catch2 | Debian packages, installed by `make` | build and unit tests |
| ccache | Debian package, installed by `make` | the patched copies of the fault tests and of `signoff`'s faults, which compile again only what a patch changes |
| Eigen 3.4, Boost.Multiprecision, MPFR | Debian packages `libeigen3-dev`, `libboost-dev`, `libmpfr-dev`, installed by `make` | the wire models' moments, Padé solves and eigenvalues |
| gnuplot | Debian package `gnuplot-nox`, installed by `make` | histogram pictures |
| ngspice 45 | the machine | every simulation; Debian serves only ngspice 44, so the machine's release is required and icorra stops when another one answers |
| `signoff` | the machine | sign-off of every library the project writes |
| OpenSTA (`sta`), Yosys | the machine | read by `signoff`; the mapping step maps with Yosys and ABC and times with OpenSTA; `tcl/time_chain.tcl` times a chain of stages with tied side inputs and its SDF round trip in OpenSTA, as the unit tests do |
| Magic, Netgen | the machine | extraction of the cells' layouts and its comparison with the kit's CDL |
| the sky130A kit under `$PDK_ROOT` | the machine | cell netlists, layouts and CDL, Liberty structure and index grids, LEF sizes, the technology LEF's layer resistance and capacitance, device models, Magic and Netgen set-up |

`signoff run signoff/NAME.toml` ends in one verdict line, and `signoff/wires.toml` runs the wire bench at the rc_typical, rc_low and rc_high corners and the fig3 bench once. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason, `SIGNOFF FAIL` that something failed that is not listed, and `SIGNOFF ERROR` that the configuration could not be read.

## Commands

| command | result |
|---|---|
| `icorra corners [--corner C \| --process P --vdd V --temp T]` | the kit's shipped corners, and whether it ships the requested one or which shipped file gives its header; a temperature outside -40 to 125 °C is flagged as extrapolated on standard error |
| `icorra netlist --corner C --netlist plain` | `build/netlists/plain/CELL.spice` for the library's cells |
| `icorra netlist --corner C --netlist extracted [-j N]` | `build/netlists/extracted/CELL.spice` from Magic, with ports in the kit's order and no `#` in node names, each compared by Netgen with the kit's CDL in `build/extract/CELL/`; fails on a mismatch |
| `icorra char --corner C --netlist K [-j N]` | `build/lib/C-K/cells/CELL.lib`, `header.lib`, `usage.txt`, with a line on standard error as each cell ends; `--process P --vdd V --temp T` gives the corner by its figures; `--keep-decks DIR` also writes every deck of the run to `DIR/JOB.sp`, beside the workers' `.spiceinit` |
| `icorra signoff-config --corner C --netlist K --out FILE` | a sign-off configuration with no limits of its own for a library that no committed configuration judges, as `make signoff` writes it |
| `icorra check LIB` | fails when an output's max_capacitance lies past the load axis of its tables |
| `icorra verify --corner C --netlist K` | second simulations of every leakage state and max_capacitance of the written library, in `build/lib/C-K/verify.txt`; fails on a miss |
| `make mapping` | maps `tests/cases/mapping/adder4.v` and `mux4.v` with `abc -liberty` onto the library, times them in OpenSTA and runs `icorra path` on each worst path; fails on any warning, error or foreign cell, or a path that misses ngspice |
| `icorra path NETLIST PATH VECTOR --corner C` | the arrival at every pin of an OpenSTA path of a mapped netlist against one ngspice run of the netlist with the path sensitised by the vector; fails past `--pct` (10%) at the endpoint; `--from PIN` takes both arrivals from that path pin's, and `--subcircuits FILE` simulates every cell's subcircuit from that file |
| `icorra contrast FIRST SECOND [--out FILE]` | the entries of SECOND's default timing groups against FIRST's at shared grid points, median and largest difference per cell kind, delay or transition and output edge, and both libraries' input pin capacitances; a cell, pin or arc that one library lacks is named. `make contrast CORNER=C` sets the extracted library of a corner against the plain one and gates nothing |
| `icorra compare BEFORE AFTER [--cell CELL]` | the shift of every timing table entry at shared grid points, each timing group matched by related pin, sense and `when` |
| `icorra figures REPORT [REFERENCE]` | per cell kit median and worst arc error from a `signoff` run, then the worst item of each conditional timing group; without signoff's reference CSV, as for a corner that the kit does not ship, the worst arc error alone |
| `icorra wire --layer L --length UM --driver OHM [--load FF]` | the ladder's segments, the driver's poles and residues, each resistor's energy, the driver's and the wire's energy against the lumped estimate, and the far node's own order *q*, 50% delay and Elmore's; `--netlist FILE` reads a network of R, L, C and one step source instead, reported at its slowest leaf, at each `--node`, or at every leaf with `--node leaves`; `--spef FILE --net NAME` reads a SPEF net, which needs `--driver OHM` or a driver cell of a written library (`--liberty`, `--driver-cell`, `--driver-pin`, `--driver-edge`, `--driver-slew`); with `--liberty` its receivers take their pin capacitance from that library, which a `PIN_CAP NONE` file such as the flow's leaves out, and a load pin without capacitance takes the delay of the node it hangs from. `--deck FILE` and `--energy-deck FILE` also write its ngspice reference decks and `--spef-out FILE` its SPEF. The options of a layer wire are refused with a netlist or SPEF net, and a value that is not positive is refused. Nodes and energies that do not converge by *q* = 20, and a segmentation that does not settle, are named on standard error and make the command exit 1 |
| `icorra wire bench` | `delay_error_pct`, `energy_error_pct` and `split_error_pct` of each converged node and net of `tests/cases/wires.toml` against ngspice at the RC corner of `SIGNOFF_RES` and `SIGNOFF_CAP`, the generated trees of `tests/cases/trees/` at the typical corner only, and `unconverged_count`, with each model in `build/wire/CORNER/models.txt`; `make wire-bench` runs it at rc_typical and `make wires` runs `signoff` on it |
| `icorra wire fig3` | `rc_balance_error_pct` and `rlc_balance_error_pct` of the RC and RLC trees of Fig. 3, each from icorra at its reported *q* and from ngspice, after checking both netlists against `tests/cases/fig3_elements.toml`; each resistor's energy at *q* = 2, 6, 9 and the reported *q* beside ngspice's in `build/wire/fig3/energies.txt` |
| `icorra wire share --corner C --netlist K --liberty FILE --driver-cell CELL --driver-pin PIN --driver-slew PS --layer L --length UM --load-cell CELL --load-pin PIN` | the wire's share of the energy, E_wire / (½·ΣC·VDD²), for each cell, layer, length and output edge, from the model behind the Liberty resistance, from ngspice behind that resistance on the finely divided line, and from ngspice behind the cell's own netlist; `make table3` runs it for inv_1 and buf_8 on met1 and met3 (`doc/results/table3.rst`) |
| `icorra histogram REPORT --out DIR` | the arcs items of a `signoff` run by arc class, as `DIR/histogram.txt` and `DIR/histogram.png` |

The cell lists and grid counts are in `config/sky130_fd_sc_hd.toml`. Measured results are in `doc/results/`, and the project's account of the design review is in `doc/design_review.rst`.
