[grid]
refinement_passes = 1
arc_error_pct = 5
arc_error_ps = 2

[[library]]
corner = "tt_025C_1v80"
netlist = "plain"
cells = ["sky130_fd_sc_hd__inv_1"]
