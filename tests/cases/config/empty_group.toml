# Sizing group with no devices
cell = "tavel_test_inv"

[pins]
A = "input"
Y = "output"

[[sizing_group]]
name = "inverter_n"
devices = []
