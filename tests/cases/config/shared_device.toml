# One device in two sizing groups
cell = "tavel_test_inv"

[pins]
A = "input"
Y = "output"

[[sizing_group]]
name = "first"
devices = ["MN0"]

[[sizing_group]]
name = "second"
devices = ["MN0"]
