[[net]]
name = "tree_and_wire"
netlist = "tests/cases/trees/rc_15.sp"
layer = "met1"
length_um = 20
driver_ohm = 100
