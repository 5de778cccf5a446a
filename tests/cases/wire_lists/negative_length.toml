[[net]]
name = "met1_short"
layer = "met1"
length_um = -20
driver_ohm = 100
