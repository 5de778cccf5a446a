[[net]]
name = "tree_driven"
netlist = "tests/cases/trees/rc_15.sp"
driver_ohm = 100
