# the net of finding 32, which the SPEF fold fault test runs alone

[[net]]
name = "spef_driver_pin_bare_100"
spef = "tests/fixtures/wire_review/driver_pin_without_capacitance.spef"
net = "bare"
driver_ohm = 100
