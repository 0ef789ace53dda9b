# Window passes one past 100
cell = "tavel_test_inv"

[pins]
A = "input"
Y = "output"

[generator]
routing_window_passes = 101
