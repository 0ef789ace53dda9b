# Negative routing resource limit
cell = "tavel_test_inv"

[pins]
A = "input"
Y = "output"

[generator]
routing_rlimit = -1
