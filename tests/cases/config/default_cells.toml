# a library at tt_025C_1v80 and default cells for any other corner and kind
cells = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]

[[library]]
corner = "tt_025C_1v80"
netlist = "plain"
cells = ["sky130_fd_sc_hd__inv_1"]
