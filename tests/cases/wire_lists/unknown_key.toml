[[net]]
name = "li1_short"
layer = "li1"
length_um = 20
driver = 100
