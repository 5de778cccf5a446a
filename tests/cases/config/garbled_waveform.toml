[driver_waveform]
points = [[0, 0], [0.2, "half"], [1.2, 1]]

[[library]]
corner = "tt_025C_1v80"
netlist = "plain"
cells = ["sky130_fd_sc_hd__inv_1"]
