# Placement time of zero
cell = "tavel_test_inv"

[pins]
A = "input"
Y = "output"

[generator]
placement_deterministic_time = 0.0
