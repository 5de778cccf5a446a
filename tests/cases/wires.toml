# nets of the wire bench; the 10 ohm driver on 5 mm of met1 is the case of the second review's finding 10

[[net]]
name = "li1_20um_1k"
layer = "li1"
length_um = 20
driver_ohm = 1000
load_ff = 1

[[net]]
name = "li1_100um_100"
layer = "li1"
length_um = 100
driver_ohm = 100
load_ff = 2

[[net]]
name = "li1_500um_1k"
layer = "li1"
length_um = 500
driver_ohm = 1000
load_ff = 5

[[net]]
name = "met1_20um_10k"
layer = "met1"
length_um = 20
driver_ohm = 10000
load_ff = 0.5

[[net]]
name = "met1_100um_1k"
layer = "met1"
length_um = 100
driver_ohm = 1000
load_ff = 2

[[net]]
name = "met1_500um_300"
layer = "met1"
length_um = 500
driver_ohm = 300
load_ff = 5

[[net]]
name = "met1_1mm_100"
layer = "met1"
length_um = 1000
driver_ohm = 100
load_ff = 10

[[net]]
name = "met1_2mm_1k"
layer = "met1"
length_um = 2000
driver_ohm = 1000
load_ff = 20

[[net]]
name = "met1_2mm_wide_30"
layer = "met1"
width_um = 0.5
length_um = 2000
driver_ohm = 30
load_ff = 5

[[net]]
name = "met1_5mm_10"
layer = "met1"
length_um = 5000
driver_ohm = 10
load_ff = 2

[[net]]
name = "met1_5mm_100"
layer = "met1"
length_um = 5000
driver_ohm = 100
load_ff = 50

[[net]]
name = "met1_5mm_10k"
layer = "met1"
length_um = 5000
driver_ohm = 10000
load_ff = 5

[[net]]
name = "met2_200um_2k"
layer = "met2"
length_um = 200
driver_ohm = 2000
load_ff = 2

[[net]]
name = "met2_1mm_500"
layer = "met2"
length_um = 1000
driver_ohm = 500
load_ff = 10

[[net]]
name = "met2_3mm_30"
layer = "met2"
length_um = 3000
driver_ohm = 30
load_ff = 5

[[net]]
name = "met3_1mm_100"
layer = "met3"
length_um = 1000
driver_ohm = 100
load_ff = 10

[[net]]
name = "met3_5mm_10"
layer = "met3"
length_um = 5000
driver_ohm = 10
load_ff = 20

[[net]]
name = "met3_5mm_1k"
layer = "met3"
length_um = 5000
driver_ohm = 1000
load_ff = 5

[[net]]
name = "met4_2mm_50"
layer = "met4"
length_um = 2000
driver_ohm = 50
load_ff = 10

[[net]]
name = "met4_5mm_10"
layer = "met4"
length_um = 5000
driver_ohm = 10
load_ff = 1

[[net]]
name = "met5_1mm_10"
layer = "met5"
length_um = 1000
driver_ohm = 10
load_ff = 2

[[net]]
name = "met5_5mm_20"
layer = "met5"
length_um = 5000
driver_ohm = 20
load_ff = 50

[[net]]
name = "met5_5mm_3k"
layer = "met5"
length_um = 5000
driver_ohm = 3000
load_ff = 10

# a branching met2 and met3 net read from SPEF, which holds no driver
[[net]]
name = "spef_bench_tree_500"
spef = "tests/cases/spef/bench_net.spef"
net = "bench_tree"
driver_ohm = 500
