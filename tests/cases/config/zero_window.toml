# Window of zero width
cell = "tavel_test_inv"

[pins]
A = "input"
Y = "output"

[generator]
routing_window = 0
