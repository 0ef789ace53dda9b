# Unknown key inside a sizing group
cell = "tavel_test_inv"

[pins]
A = "input"
Y = "output"

[[sizing_group]]
name = "inverter_n"
devices = ["MN0"]
step = 0.01
