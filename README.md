# icorra

icorra characterises sky130_fd_sc_hd cells with ngspice and writes NLDM Liberty that OpenSTA and Yosys read. It renders SPICE decks from templates in `decks/`, runs whole sweeps inside single ngspice processes on a pool of workers, caches every result under the SHA-256 of its deck, and measures delays, transitions, internal energy, pin capacitance, leakage and max_capacitance on the kit's table grids, refined where bilinear interpolation falls short. An arc with more than one side state gets a conditional timing group for each state, with `when` and `sdf_cond`, before its default group. A library is named by its corner and netlist kind, `plain` for the kit's SPICE netlists or `extracted` for netlists that Magic extracts from the kit's layouts, such as `tt_025C_1v80-extracted`, at a corner that the kit ships or one that it does not, such as `tt_085C_1v60`, and holds inv_1, nand2_1, nor3_1, a21oi_2, xnor2_1, mux2i_1 and buf_8. The method is described in `doc/cells.rst`; wires and ring oscillators are planned in the architecture and are not built yet (see `signoff/pending`).

## Set-up

On a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make` | installs the Debian packages that are missing, builds `icorra`, and writes the default library `build/lib/tt_025C_1v80-plain/sky130_fd_sc_hd__tt_025C_1v80.lib` |
| `make check` | also runs the unit tests under ctest, and for each of the libraries `tt_025C_1v80-plain`, `tt_025C_1v80-extracted` and `tt_085C_1v60-plain` the second simulations of `icorra verify`, the mapping of `tests/cases/mapping/`, `signoff run` on its configuration (`signoff/hd_tt_plain.toml`, `signoff/hd_tt_extracted.toml`, `signoff/hd_new.toml`) and the error histogram of that run, and the nand2_1 fault test on the plain tt_025C_1v80 library |

`make` takes `CORNER`, `NETLIST` (`plain` or `extracted`) and `JOBS` (ngspice processes at once, by default all cores), so `make CORNER=tt_085C_1v60` writes `build/lib/tt_085C_1v60-plain/sky130_fd_sc_hd__tt_085C_1v60.lib`, a corner that the kit does not ship. A corner needs a `[[library]]` list in `config/sky130_fd_sc_hd.toml`, and `make signoff` needs a configuration for it. Installing packages needs root.

`make example` writes `build/lib/tt_150C_1v80-plain/`, a worked example at 150 °C, outside -40 to 125 °C and therefore flagged as extrapolated. No locked configuration signs it off, and CI does not build it.

`lib/` holds the merged library of each configuration that CI signs off, as `make samples` copies it from `build/lib/`. Each file's `comment` names the commands that wrote it, and the `[[rebuilt]]` entry of its configuration compares it with the library just built.

## Tools

| tool | source | use |
|---|---|---|
| g++ 12, CMake, make, toml++, CLI11, OpenSSL, nlohmann-json, Catch2 | Debian packages, installed by `make` | build and unit tests |
| gnuplot | Debian package `gnuplot-nox`, installed by `make` | histogram pictures |
| ngspice 45 | the machine | every simulation; Debian serves only ngspice 44, so the machine's release is required and icorra stops when another one answers |
| `signoff` | the machine | sign-off of every library the project writes |
| OpenSTA (`sta`), Yosys | the machine | read by `signoff`; the mapping step maps with Yosys and ABC and times with OpenSTA; `tcl/time_chain.tcl` times a chain of stages with tied side inputs and its SDF round trip in OpenSTA, as the unit tests do |
| Magic, Netgen | the machine | extraction of the cells' layouts and its comparison with the kit's CDL |
| the sky130A kit under `$PDK_ROOT` | the machine | cell netlists, layouts and CDL, Liberty structure and index grids, LEF sizes, device models, Magic and Netgen set-up |

`signoff run signoff/NAME.toml` ends in one verdict line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason, `SIGNOFF FAIL` that something failed that is not listed, and `SIGNOFF ERROR` that the configuration could not be read.

## Commands

| command | result |
|---|---|
| `icorra corners [--corner C \| --process P --vdd V --temp T]` | the kit's shipped corners, and whether it ships the requested one or which shipped file gives its header; a temperature outside -40 to 125 °C is flagged as extrapolated on standard error |
| `icorra netlist --corner C --netlist plain` | `build/netlists/plain/CELL.spice` for the library's cells |
| `icorra netlist --corner C --netlist extracted [-j N]` | `build/netlists/extracted/CELL.spice` from Magic, with ports in the kit's order and no `#` in node names, each compared by Netgen with the kit's CDL in `build/extract/CELL/`; fails on a mismatch |
| `icorra char --corner C --netlist K [-j N]` | `build/lib/C-K/cells/CELL.lib`, `header.lib`, `usage.txt` |
| `icorra check LIB` | fails when an output's max_capacitance lies past the load axis of its tables |
| `icorra verify --corner C --netlist K` | second simulations of every leakage state and max_capacitance of the written library, in `build/lib/C-K/verify.txt`; fails on a miss |
| `make mapping` | maps `tests/cases/mapping/adder4.v` and `mux4.v` with `abc -liberty` onto the library, times them in OpenSTA and runs `icorra path` on each worst path; fails on any warning, error or foreign cell, or a path that misses ngspice |
| `icorra path NETLIST PATH VECTOR --corner C` | the arrival at every pin of an OpenSTA path of a mapped netlist against one ngspice run of the netlist with the path sensitised by the vector; fails past `--pct` (10%) at the endpoint |
| `icorra compare BEFORE AFTER [--cell CELL]` | the shift of every timing table entry at shared grid points, each timing group matched by related pin, sense and `when` |
| `icorra figures REPORT [REFERENCE]` | per cell kit median and worst arc error from a `signoff` run, then the worst item of each conditional timing group; without signoff's reference CSV, as for a corner that the kit does not ship, the worst arc error alone |
| `icorra histogram REPORT --out DIR` | the arcs items of a `signoff` run by arc class, as `DIR/histogram.txt` and `DIR/histogram.png` |

The cell lists and grid counts are in `config/sky130_fd_sc_hd.toml`. Measured results are in `doc/results/`, and the project's account of the design review is in `doc/design_review.rst`.
