# Window one past 1 mm
cell = "tavel_test_inv"

[pins]
A = "input"
Y = "output"

[generator]
routing_window = 1000001
