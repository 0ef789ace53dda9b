# Window passes of zero
cell = "tavel_test_inv"

[pins]
A = "input"
Y = "output"

[generator]
routing_window_passes = 0
