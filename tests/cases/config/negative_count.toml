[grid]
reruns = -1

[[library]]
corner = "tt_025C_1v80"
netlist = "plain"
cells = ["sky130_fd_sc_hd__inv_1"]
