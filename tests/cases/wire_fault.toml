# the net of the second review's finding 10, which the Pade fault test runs alone

[[net]]
name = "met1_5mm_10"
layer = "met1"
length_um = 5000
driver_ohm = 10
load_ff = 2
