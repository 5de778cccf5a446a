# generated RLC trees whose converged leaves missed 5% or 2 ps against ngspice, left out of the wire
# bench and scored by a unit test that may fail

[[net]]
name = "tree_rlc_02"
netlist = "tests/cases/trees/rlc_02.sp"

[[net]]
name = "tree_rlc_07"
netlist = "tests/cases/trees/rlc_07.sp"

[[net]]
name = "tree_rlc_08"
netlist = "tests/cases/trees/rlc_08.sp"

[[net]]
name = "tree_rlc_09"
netlist = "tests/cases/trees/rlc_09.sp"

[[net]]
name = "tree_rlc_15"
netlist = "tests/cases/trees/rlc_15.sp"
